* ----------------------------------------------------------------------------
* bit_90.spice   90-degree bit: core, spirals and wire loads
* ----------------------------------------------------------------------------

.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in  mid  spiral  l=0.475n
xlsb   mid out  spiral  l=0.475n
xlp    shm vss  spiral  l=0.435n
xlfa   in  vss  spiral  l=3.149n
xlfb   out vss  spiral  l=3.149n

* wiring inside the core
xwire  in out mid shm vss  wires_core_90

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends bit_90

* ============================================================================
* Estimated wiring inside the drawn core
* ============================================================================

* Dropped from bit_90 once core_90 is extracted, because extraction then
* carries this wiring. The leads above stay in every bench.
.subckt wires_core_90 in out mid shm vss
cin    in  vss  3f
cout   out vss  3f
cmid   mid vss  3f
cshm   shm vss  2f
.ends wires_core_90
