* ----------------------------------------------------------------------------
* cores.spice   Model cores: Verilog-A switches in the drawn topology
* ----------------------------------------------------------------------------

* The switch cards (.model CORE_GATE badsel_switch) and the wiring_CORE
* subcircuits are written per corner by badsel.model from the block benches.
* The bypass capacitor is left out, because the bench holds vdd.

.model inverter badsel_driver rout=1k

* ============================================================================
* 11.25 degrees: one shunt switch from the line to its spiral
* ============================================================================

.subckt core_11 sig sh bit vdd vss
n1      sig  g1  sh   vss  ctl  core_11_g1
ndriver bit  ctl vdd  vss  inverter
xwiring sig sh bit vdd vss ctl g1  wiring_core_11
.ends core_11

* ============================================================================
* 22.5 degrees: series switch, two shunt switches
* ============================================================================

.subckt core_22 in out sha shb bit vdd vss
n1      in   g1  out  vss  ctl  core_22_g1
n2      sha  g2  vss  vss  ctl  core_22_g2
n3      shb  g3  vss  vss  ctl  core_22_g3
ndriver bit  ctl vdd  vss  inverter
xwiring in out sha shb bit vdd vss ctl g1 g2 g3  wiring_core_22
.ends core_22

* ============================================================================
* 45 degrees
* ============================================================================

.subckt core_45 in out sha shb bit vdd vss
n1      in   g1  out  vss  ctl  core_45_g1
n2      sha  g2  vss  vss  ctl  core_45_g2
n3      shb  g3  vss  vss  ctl  core_45_g3
ndriver bit  ctl vdd  vss  inverter
xwiring in out sha shb bit vdd vss ctl g1 g2 g3  wiring_core_45
.ends core_45

* ============================================================================
* 90 degrees: inner-node T
* ============================================================================

.subckt core_90 in out mid shm bit vdd vss
n1      in   g1  mid  vss  ctl  core_90_g1
n2      mid  g2  out  vss  ctl  core_90_g2
n3      mid  g3  shm  vss  ctl  core_90_g3
ndriver bit  ctl vdd  vss  inverter
xwiring in out mid shm bit vdd vss ctl g1 g2 g3  wiring_core_90
.ends core_90

* ============================================================================
* 180 degrees: two inner-node T sections
* ============================================================================

.subckt core_180 in out m1 m2 sh1 sh2 bit vdd vss
n1      in   g1  m1   vss  ctl  core_180_g1
n2      m1   g2  m2   vss  ctl  core_180_g2
n3      m2   g3  out  vss  ctl  core_180_g3
n4      m1   g4  sh1  vss  ctl  core_180_g4
n5      m2   g5  sh2  vss  ctl  core_180_g5
ndriver bit  ctl vdd  vss  inverter
xwiring in out m1 m2 sh1 sh2 bit vdd vss ctl g1 g2 g3 g4 g5  wiring_core_180
.ends core_180
