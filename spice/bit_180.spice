* ----------------------------------------------------------------------------
* bit_180.spice   180-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_180 in out bit vdd vss
xcore  in out m1 m2 sh1 sh2 bit vdd vss  core_180

* Two T sections share the middle arm. Each shunt spiral runs from its
* switch's source to vss and resonates the merged node when the switch is on.
xlsa   in  m1   spiral  l=0.5964n
xlsm   m1  m2   spiral  l=1.023n
xlsb   m2  out  spiral  l=0.5964n
xlp1   sh1 vss  spiral  l=0.6443n
xlp2   sh2 vss  spiral  l=0.6443n
xlfa   in  vss  spiral  l=1.646n
xlfb   out vss  spiral  l=1.646n

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clm1   m1  vss  12f
clm2   m2  vss  12f
clsh1  sh1 vss  4f
clsh2  sh2 vss  4f
.ends bit_180
