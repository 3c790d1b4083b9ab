* ----------------------------------------------------------------------------
* bit_11.spice   11.25-degree bit: shunt switch and spiral to vss
* ----------------------------------------------------------------------------

* The signal passes straight through. The branch is inductive with the
* switch on and capacitive through its off-capacitance with it off.
.subckt bit_11 in out bit vdd vss
xcore  in sh bit vdd vss  core_11
vthru  in out  dc 0

xlsh   sh   vss  vss  spiral  w=6u s=2.1u d=76.92u nr=3       $ 1.4000 nH

* spiral lead and wire to the port
clin   in  vss  10.5f
clsh   sh  vss  4f
.ends bit_11
