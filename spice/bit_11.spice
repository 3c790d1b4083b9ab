* ----------------------------------------------------------------------------
* bit_11.spice   11.25-degree bit: shunt switch and spiral to vss
* ----------------------------------------------------------------------------

* The signal passes straight through. The branch is inductive with the
* switch on and capacitive through its off-capacitance with it off.
.subckt bit_11 in out bit vdd vss
xcore  in sh bit vdd vss  core_11

xlsh   sh   vss  vss  spiral  w=6u s=2.1u d=56.26u nr=3       $ 0.9999 nH

* line through the bit, 30 um of 6 um TopMetal2
rline  in   tap  0.05
lline  tap  out  25p

* spiral lead and wire to the port
clin   in  vss  10.5f
clsh   sh  vss  4f
.ends bit_11
