* ----------------------------------------------------------------------------
* bit_90.spice   90-degree bit: drawn core, spirals and leads
* ----------------------------------------------------------------------------

.subckt bit_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* T arms, shunt spiral from the switch's source to vss, port spirals.
* The port spirals are all but open at 50 nH, and stay only until the
* spirals are retuned on the extracted core.
xlsa   in  mid  spiral  l=0.483n
xlsb   mid out  spiral  l=0.483n
xlp    shm vss  spiral  l=0.488n
xlfa   in  vss  spiral  l=50n
xlfb   out vss  spiral  l=50n

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends bit_90
