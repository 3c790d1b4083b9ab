* spiral_bits.spice   Two bits with spirals for the deck edit tests

.subckt bit_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22
xls    in   out  vss  spiral  w=12u s=2.1u d=25.18u nr=2      $ 0.2142 nH
xlpa   in   sha  vss  spiral  w=4u s=2.1u d=61.11u nr=6
clin   in  vss  10.5f
.ends bit_22

.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.32u nr=2
xlsb   mid  out  vss  spiral  w=8u s=2.1u d=64.32u nr=2
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=31.61u nr=3
clmid  mid vss  12f
.ends bit_90

.subckt core_22 in out sha shb bit vdd vss
xls    in  out  vss  spiral  w=1u
.ends core_22
