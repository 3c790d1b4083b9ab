v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_22   22.5-degree bit switches, gate resistors and driver} 0 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M1[1:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 lab=vss}
T {series switch across the pi arm
2 x 10 um units, 30 ohm on, 2.5 fF off:
the arm spiral carries the step, and
a wider switch adds junction that
overshoots the pi shunt C} 40 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M2[1:0]
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l5 lab=sha}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l6 lab=g2}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l8 lab=vss}
T {shunt switch, port side
2 x 8 um units, 38 ohm on, 2.0 fF off
9.2 fF with its junction} 400 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=M3[1:0]
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l9 lab=shb}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l10 lab=g3}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l12 lab=vss}
T {shunt switch, output side
same as M2} 760 -330 0 0 0.25 0.25 {}
T {switch figures: switches_22 bench at tt, extracted} 0 -420 0 0 0.25 0.25 {}
T {gate resistors, tau = Rg Cg of 1.3 ns each} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 80 0 0 {name=R1
w=0.5e-6
l=13.95e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 50 0 0 {name=l13 lab=ctl}
C {devices/lab_pin.sym} 100 110 0 0 {name=l14 lab=g1}
T {45.5k for 29 fF} 120 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 460 80 0 0 {name=R2
w=0.5e-6
l=17.1e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 460 50 0 0 {name=l15 lab=ctl}
C {devices/lab_pin.sym} 460 110 0 0 {name=l16 lab=g2}
T {55.7k for 23 fF} 480 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 820 80 0 0 {name=R3
w=0.5e-6
l=17.1e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 50 0 0 {name=l17 lab=ctl}
C {devices/lab_pin.sym} 820 110 0 0 {name=l18 lab=g3}
T {55.7k for 23 fF} 840 120 0 0 0.25 0.25 {}
T {driver and bypass} 1200 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -260 0 0 {name=MP1
l=0.13u
w=2u
ng=1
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
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l23 lab=ctl}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l24 lab=bit}
C {devices/lab_pin.sym} 1260 -110 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1260 -140 0 0 {name=l26 lab=vss}
T {1/2 um: 0.08 pF of gates
behind 8.1k of rhigh} 1300 -200 0 0 0.25 0.25 {}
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
C {devices/iopin.sym} 1940 -320 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 1940 -290 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 1940 -260 0 0 {name=p3 lab=sha}
C {devices/iopin.sym} 1940 -230 0 0 {name=p4 lab=shb}
C {devices/ipin.sym} 1940 -200 0 0 {name=p5 lab=bit}
C {devices/iopin.sym} 1940 -170 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 1940 -140 0 0 {name=p7 lab=vss}
