* ----------------------------------------------------------------------------
* bit_45.spice   45-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_45 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_45

* pi arm and end spirals
* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
xls    in   out  vss  spiral  w=12u s=2.1u d=125.79u nr=1     $ 0.3030 nH
xlpa   in   sha  vss  spiral  w=5u s=2.1u d=73.37u nr=4       $ 2.3309 nH
xlpb   out  shb  vss  spiral  w=5u s=2.1u d=73.37u nr=4       $ 2.3309 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit_45
