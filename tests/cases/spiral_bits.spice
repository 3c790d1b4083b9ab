* spiral_bits.spice   Two bits with spirals for the deck edit tests

.subckt spiral a b l=0.5n
l1 a n {l}
r1 n b {2*3.14159265*13.6e9*l/15}
.ends spiral

.subckt bit_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22
xls    in  out  spiral  l=0.2142n
xlpa   in  sha  spiral  l=4.333n
clin   in  vss  10.5f
.ends bit_22

.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90
xls    in  mid  spiral  l=0.5217n
xlp    shm vss  spiral  l=0.5872n
clmid  mid vss  12f
.ends bit_90

.subckt core_22 in out sha shb bit vdd vss
xls    in  out  spiral  l=1n
.ends core_22
