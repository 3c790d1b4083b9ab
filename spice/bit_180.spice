* ----------------------------------------------------------------------------
* bit_180.spice   180-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_180 in out bit vdd vss
xcore  in out m1 m2 sh1 sh2 bit vdd vss  core_180

* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
* Two T sections share the middle arm. Each shunt spiral runs from its
* switch's source to vss and resonates the merged node when the switch is on.
xlsa   in   m1   vss  spiral  w=8u s=2.1u d=72.54u nr=2       $ 0.5965 nH
xlsm   m1   m2   vss  spiral  w=6u s=2.1u d=57.50u nr=3       $ 1.0231 nH
xlsb   m2   out  vss  spiral  w=8u s=2.1u d=72.54u nr=2       $ 0.5965 nH
xlp1   sh1  vss  vss  spiral  w=8u s=2.1u d=77.68u nr=2       $ 0.6443 nH
xlp2   sh2  vss  vss  spiral  w=8u s=2.1u d=77.68u nr=2       $ 0.6443 nH
xlfa   in   vss  vss  spiral  w=5u s=2.1u d=87.49u nr=3       $ 1.6460 nH
xlfb   out  vss  vss  spiral  w=5u s=2.1u d=87.49u nr=3       $ 1.6460 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clm1   m1  vss  12f
clm2   m2  vss  12f
clsh1  sh1 vss  4f
clsh2  sh2 vss  4f
.ends bit_180
