* ----------------------------------------------------------------------------
* bit_180.spice   180-degree bit: core, spirals and wire loads
* ----------------------------------------------------------------------------

.subckt bit_180 in out bit vdd vss
xcore  in out m1 m2 sh1 sh2 bit vdd vss  core_180

* Two T sections share the middle arm. Each shunt spiral runs from its
* switch's source to vss and resonates the merged node when the switch is on.
xlsa   in  m1   spiral  l=0.6245n
xlsm   m1  m2   spiral  l=0.9593n
xlsb   m2  out  spiral  l=0.6245n
xlp1   sh1 vss  spiral  l=0.5651n
xlp2   sh2 vss  spiral  l=0.5651n
xlfa   in  vss  spiral  l=2.375n
xlfb   out vss  spiral  l=2.375n

* wiring inside the core
xwire  in out m1 m2 sh1 sh2 vss  wires_core_180

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clm1   m1  vss  12f
clm2   m2  vss  12f
clsh1  sh1 vss  4f
clsh2  sh2 vss  4f
.ends bit_180

* ============================================================================
* Estimated wiring inside the drawn core
* ============================================================================

* Dropped from bit_180 once core_180 is extracted, because extraction then
* carries this wiring. The leads above stay in every bench.
.subckt wires_core_180 in out m1 m2 sh1 sh2 vss
cin    in  vss  3f
cout   out vss  3f
cm1    m1  vss  3f
cm2    m2  vss  3f
csh1   sh1 vss  2f
csh2   sh2 vss  2f
.ends wires_core_180
