* ----------------------------------------------------------------------------
* badsel_cascade.spice   Four-bit shifter, 180 degrees as two 90-degree bits
* ----------------------------------------------------------------------------

.include spice/spiral.spice
.include spice/bit_22.spice
.include spice/bit_45.spice
.include spice/bit_90.spice

* The 180-degree bit of the product is replaced by two whole 90-degree
* sections on b3, each with its own drawn core_90 and inverter
.subckt badsel_cascade rfin rfout b0 b1 b2 b3 vdd vss
xbit22   rfin n1    b0 vdd vss  bit_22
xhalfa   n1   na    b3 vdd vss  half_90
xhalfb   na   n2    b3 vdd vss  half_90b
xbit90   n2   n3    b2 vdd vss  bit_90
xbit45   n3   rfout b1 vdd vss  bit_45
.ends badsel_cascade

* First half of the 180-degree step: the 90-degree bit's core with its own spirals
.subckt half_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.85u nr=2       $ 0.5264 nH
xlsb   mid  out  vss  spiral  w=8u s=2.1u d=64.85u nr=2       $ 0.5264 nH
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=71.53u nr=2       $ 0.5872 nH
xlfa   in   vss  vss  spiral  w=5u s=2.1u d=110.98u nr=3      $ 2.1635 nH
xlfb   out  vss  vss  spiral  w=6u s=2.1u d=60.82u nr=3       $ 1.0856 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends half_90

* Second half, on the same core with spirals of its own
.subckt half_90b in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.85u nr=2       $ 0.5264 nH
xlsb   mid  out  vss  spiral  w=8u s=2.1u d=64.85u nr=2       $ 0.5264 nH
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=71.53u nr=2       $ 0.5872 nH
xlfa   in   vss  vss  spiral  w=6u s=2.1u d=60.82u nr=3       $ 1.0856 nH
xlfb   out  vss  vss  spiral  w=5u s=2.1u d=110.98u nr=3      $ 2.1635 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends half_90b
