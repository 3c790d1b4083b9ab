v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_11   11.25-degree bit shunt switch, gate resistor and driver} 0 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M1[5:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 lab=sig}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l3 lab=sh}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 lab=vss}
T {shunt switch, spiral from sh to vss
6 x 10 um units
on: spiral alone, off: Coff in series} 40 -330 0 0 0.25 0.25 {}
T {gate resistor, tau = Rg Cg of 1.3 ns} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 80 0 0 {name=R1
w=0.5e-6
l=4.56e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 50 0 0 {name=l13 lab=ctl}
C {devices/lab_pin.sym} 100 110 0 0 {name=l14 lab=g1}
T {15.1k for 86 fF} 120 120 0 0 0.25 0.25 {}
T {driver and bypass} 1200 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -260 0 0 {name=MP1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -230 0 0 {name=l19 lab=ctl}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l20 lab=bit}
C {devices/lab_pin.sym} 1260 -290 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -140 0 0 {name=MN1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l23 lab=ctl}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l24 lab=bit}
C {devices/lab_pin.sym} 1260 -110 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l26 lab=vss}
T {2/4 um: same driver as the
other cores} 1300 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l28 lab=vss}
T {20 x 20 um, 0.60 pF bypass} 1540 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1940 -320 0 0 {name=p1 lab=sig}
C {devices/iopin.sym} 1940 -290 0 0 {name=p2 lab=sh}
C {devices/ipin.sym} 1940 -260 0 0 {name=p3 lab=bit}
C {devices/iopin.sym} 1940 -230 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1940 -200 0 0 {name=p5 lab=vss}
