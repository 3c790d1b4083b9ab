* ----------------------------------------------------------------------------
* bit_22.spice   22.5-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22

* pi arm and end spirals
* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
xls    in   out  vss  spiral  w=13u s=2.1u d=95.04u nr=1      $ 0.2142 nH
xlpa   in   sha  vss  spiral  w=4u s=2.1u d=86.72u nr=5       $ 4.3336 nH
xlpb   out  shb  vss  spiral  w=4u s=2.1u d=86.72u nr=5       $ 4.3336 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit_22
