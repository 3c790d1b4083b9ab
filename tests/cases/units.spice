* Hand-written case for tests/test_readings.py: three single-finger units on
* one gate fed by one rhigh, the middle one drawn the other way round, and an
* inverter that drives the resistor and must stay as it is.
.subckt core_units in out bit vdd vss
X0 in g1 out vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u
+ pre_layout=0 rfmode=1
X1 out g1 in vss sg13_lv_nmos ad=1.5p pd=9.5u as=2.5p ps=15.5u w=10u l=0.13u pre_layout=0 rfmode=1
X2 g1 ctl vss rhigh l=3.44u w=0.5u
X3 in g1 out vss sg13_lv_nmos ad=1.7p pd=10u as=3.1p ps=18u w=10u l=0.13u pre_layout=0 rfmode=1
X4 vdd bit ctl vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 vss bit ctl vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 in out 5.1f
Cw1 g1 vss 2.2e-16
.ends
