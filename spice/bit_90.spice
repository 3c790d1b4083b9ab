* ----------------------------------------------------------------------------
* bit_90.spice   90-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.32u nr=2       $ 0.5217 nH
xlsb   mid  out  vss  spiral  w=8u s=2.1u d=64.32u nr=2       $ 0.5217 nH
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=71.53u nr=2       $ 0.5872 nH
xlfa   in   vss  vss  spiral  w=6u s=2.1u d=55.67u nr=3       $ 0.9890 nH
xlfb   out  vss  vss  spiral  w=6u s=2.1u d=55.67u nr=3       $ 0.9890 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends bit_90
