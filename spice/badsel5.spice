* ----------------------------------------------------------------------------
* badsel5.spice   Five-bit phase shifter, bits in cascade
* ----------------------------------------------------------------------------

.include spice/spiral.spice
.include spice/bit_11.spice

* The 11.25-degree bit sits at rfout, where its reflection costs least
.subckt badsel5 rfin rfout b0 b1 b2 b3 b4 vdd vss
xbit22   rfin n1    b1 vdd vss  bit5_22
xbit180  n1   n2    b4 vdd vss  bit5_180
xbit90   n2   n3    b3 vdd vss  bit5_90
xbit45   n3   n4    b2 vdd vss  bit5_45
xbit11   n4   rfout b0 vdd vss  bit_11
.ends badsel5

* Own bits around the shared cores. Only the spirals differ from the
* four-bit top's, and they recentre each step in the 32-state cascade.

.subckt bit5_22 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_22

* pi arm and end spirals
xls    in   out  vss  spiral  w=13u s=2.1u d=79.85u nr=1      $ 0.1747 nH
xlpa   in   sha  vss  spiral  w=4u s=2.1u d=86.72u nr=5       $ 4.3336 nH
xlpb   out  shb  vss  spiral  w=4u s=2.1u d=86.72u nr=5       $ 4.3336 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit5_22

.subckt bit5_180 in out bit vdd vss
xcore  in out m1 m2 sh1 sh2 bit vdd vss  core_180

* Two T sections share the middle arm. Each shunt spiral runs from its
* switch's source to vss and resonates the merged node when the switch is on.
xlsa   in   m1   vss  spiral  w=8u s=2.1u d=73.37u nr=2       $ 0.6042 nH
xlsm   m1   m2   vss  spiral  w=6u s=2.1u d=58.20u nr=3       $ 1.0362 nH
xlsb   m2   out  vss  spiral  w=8u s=2.1u d=73.37u nr=2       $ 0.6042 nH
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
.ends bit5_180

.subckt bit5_90 in out bit vdd vss
xcore  in out mid shm bit vdd vss  core_90

* T arms, shunt spiral from the switch's source to vss, port spirals
xlsa   in   mid  vss  spiral  w=8u s=2.1u d=64.08u nr=2       $ 0.5195 nH
xlsb   mid  out  vss  spiral  w=8u s=2.1u d=64.08u nr=2       $ 0.5195 nH
xlp    shm  vss  vss  spiral  w=8u s=2.1u d=71.53u nr=2       $ 0.5872 nH
xlfa   in   vss  vss  spiral  w=6u s=2.1u d=55.67u nr=3       $ 0.9890 nH
xlfb   out  vss  vss  spiral  w=6u s=2.1u d=55.67u nr=3       $ 0.9890 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clmid  mid vss  12f
clshm  shm vss  4f
.ends bit5_90

.subckt bit5_45 in out bit vdd vss
xcore  in out sha shb bit vdd vss  core_45

* pi arm and end spirals
xls    in   out  vss  spiral  w=12u s=2.1u d=126.62u nr=1     $ 0.3054 nH
xlpa   in   sha  vss  spiral  w=5u s=2.1u d=73.37u nr=4       $ 2.3309 nH
xlpb   out  shb  vss  spiral  w=5u s=2.1u d=73.37u nr=4       $ 2.3309 nH

* spiral leads and wires to the next bit
clin   in  vss  10.5f
clout  out vss  10.5f
clsha  sha vss  4f
clshb  shb vss  4f
.ends bit5_45
