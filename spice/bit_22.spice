* ----------------------------------------------------------------------------
* bit_22.spice   22.5-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22

* pi arm and end spirals
* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
xls    in   out  vss  spiral  w=12u s=2.1u d=25.18u nr=2      $ 0.2142 nH
xlpa   in   sha  vss  spiral  w=4u s=2.1u d=61.11u nr=6       $ 4.3333 nH
xlpb   out  shb  vss  spiral  w=4u s=2.1u d=61.11u nr=6       $ 4.3333 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit_22
