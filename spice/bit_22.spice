* ----------------------------------------------------------------------------
* bit_22.spice   22.5-degree bit: core, spirals and wire loads
* ----------------------------------------------------------------------------

.subckt bit_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22

* pi arm and end spirals
xls    in  out  spiral  l=0.1965n
xlpa   in  sha  spiral  l=3.681n
xlpb   out shb  spiral  l=3.681n

* wiring inside the core
xwire  in out sha shb vss  wires_core_22

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit_22

* ============================================================================
* Estimated wiring inside the drawn core
* ============================================================================

* Dropped from bit_22 once core_22 is extracted, because extraction then
* carries this wiring. The leads above stay in every bench.
.subckt wires_core_22 in out sha shb vss
cin    in  vss  3f
cout   out vss  3f
csha   sha vss  2f
cshb   shb vss  2f
.ends wires_core_22
