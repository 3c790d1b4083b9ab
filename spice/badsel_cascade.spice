* ----------------------------------------------------------------------------
* badsel_cascade.spice   Four-bit shifter, 180 degrees as two T sections
* ----------------------------------------------------------------------------

.include spice/spiral.spice
.include spice/bit_22.spice
.include spice/bit_45.spice
.include spice/bit_90.spice

* The 180-degree bit of the product is replaced by two T sections on b3,
* each with its own drawn core_90 and inverter
.subckt badsel_cascade rfin rfout b0 b1 b2 b3 vdd vss
xbit22   rfin n1    b0 vdd vss  bit_22
xhalfa   n1   na    b3 vdd vss  half_90
xhalfb   na   n2    b3 vdd vss  half_90b
xbit90   n2   n3    b2 vdd vss  bit_90
xbit45   n3   rfout b1 vdd vss  bit_45
.ends badsel_cascade

* The sections share the step unequally, about 38 and 136 degrees at tt,
* because a short first section loses less in the reference state

* First section, short arms
.subckt half_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in   mid  vss  spiral  w=11u s=2.1u d=142.35u nr=1     $ 0.3572 nH
xlsb   mid  out  vss  spiral  w=19u s=2.1u d=40.71u nr=1      $ 0.0800 nH
xlp    shm  vss  vss  spiral  w=6u s=2.1u d=54.73u nr=3       $ 0.9715 nH
xlfa   in   vss  vss  spiral  w=4u s=2.1u d=104.35u nr=4      $ 3.5030 nH
xlfb   out  vss  vss  spiral  w=7u s=2.1u d=96.73u nr=2       $ 0.8434 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends half_90

* Second section, the larger share of the step
.subckt half_90b in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* Each spiral is the kit's octagonal cell with the least capacitance that
* still reaches a Q of 15 by its own skin-depth estimate.
* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in   mid  vss  spiral  w=7u s=2.1u d=105.63u nr=2      $ 0.9346 nH
xlsb   mid  out  vss  spiral  w=7u s=2.1u d=84.43u nr=2       $ 0.7205 nH
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=76.50u nr=2       $ 0.6333 nH
xlfa   in   vss  vss  spiral  w=6u s=2.1u d=56.39u nr=3       $ 1.0023 nH
xlfb   out  vss  vss  spiral  w=6u s=2.1u d=65.72u nr=3       $ 1.1794 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends half_90b
