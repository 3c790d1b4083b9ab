* ----------------------------------------------------------------------------
* bit_22.spice   22.5-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22

* pi arm and end spirals
xls    in  out  spiral  l=0.2142n
xlpa   in  sha  spiral  l=4.333n
xlpb   out shb  spiral  l=4.333n

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit_22
