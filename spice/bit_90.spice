* ----------------------------------------------------------------------------
* bit_90.spice   90-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in  mid  spiral  l=0.5217n
xlsb   mid out  spiral  l=0.5217n
xlp    shm vss  spiral  l=0.5872n
xlfa   in  vss  spiral  l=0.9889n
xlfb   out vss  spiral  l=0.9889n

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends bit_90
