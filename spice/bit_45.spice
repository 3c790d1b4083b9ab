* ----------------------------------------------------------------------------
* bit_45.spice   45-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_45 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_45

* pi arm and end spirals
xls    in  out  spiral  l=0.303n
xlpa   in  sha  spiral  l=2.331n
xlpb   out shb  spiral  l=2.331n

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit_45
