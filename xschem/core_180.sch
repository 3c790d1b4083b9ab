v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_180   180-degree bit switches, gate resistors and driver} 0 -520 0 0 0.5 0.5 {}
T {Each switch repeats a 10 um single-finger unit on the RF card, as drawn
in its own substrate ring, so that the kit reads it as sign-off does} 0 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M1[9:0]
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
C {devices/lab_pin.sym} 120 -170 0 0 {name=l3 lab=m1}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 lab=vss}
T {series switch, input arm
10 x 10 um units, 6.0 ohm on,
13 fF off, and 18 fF of
drain-source metal once drawn} 40 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M2[8:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l5 lab=m1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l6 lab=g2}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l7 lab=m2}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l8 lab=vss}
T {series switch, middle arm
9 x 10 um units, 6.6 ohm on,
12 fF off: its arm is nearest
to parallel resonance} 400 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=M3[9:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l9 lab=m2}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l10 lab=g3}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l12 lab=vss}
T {series switch, output arm
same as M1} 760 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 0 {name=M4[8:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l14 lab=g4}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l15 lab=sh1}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l16 lab=vss}
T {shunt switch, first T
9 x 10 um units, 6.6 ohm on, 12 fF off
drain on m1, spiral from sh1 to vss:
its two junctions pull the step
opposite ways across the corners} 1120 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -200 0 0 {name=M5[8:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 1560 -230 0 0 {name=l17 lab=m2}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l18 lab=g5}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l19 lab=sh2}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l20 lab=vss}
T {shunt switch, second T
same as M4} 1480 -330 0 0 0.25 0.25 {}
T {gate resistors, tau = Rg Cg of 2.5 ns each on the extracted devices
as in core_90, so the 180-degree bit settles in the function bench holds} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 80 0 0 {name=R1
w=0.5e-6
l=5.28e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 50 0 0 {name=l21 lab=ctl}
C {devices/lab_pin.sym} 100 110 0 0 {name=l22 lab=g1}
T {17.4k for 144 fF} 120 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 460 80 0 0 {name=R2
w=0.5e-6
l=5.88e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 460 50 0 0 {name=l23 lab=ctl}
C {devices/lab_pin.sym} 460 110 0 0 {name=l24 lab=g2}
T {19.3k for 129 fF} 480 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 820 80 0 0 {name=R3
w=0.5e-6
l=5.28e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 50 0 0 {name=l25 lab=ctl}
C {devices/lab_pin.sym} 820 110 0 0 {name=l26 lab=g3}
T {17.4k for 144 fF} 840 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1180 80 0 0 {name=R4
w=0.5e-6
l=5.88e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l27 lab=ctl}
C {devices/lab_pin.sym} 1180 110 0 0 {name=l28 lab=g4}
T {19.3k for 129 fF} 1200 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1540 80 0 0 {name=R5
w=0.5e-6
l=5.88e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1540 50 0 0 {name=l29 lab=ctl}
C {devices/lab_pin.sym} 1540 110 0 0 {name=l30 lab=g5}
T {19.3k for 129 fF} 1560 120 0 0 0.25 0.25 {}
T {driver and bypass} 1920 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -260 0 0 {name=MP1
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -230 0 0 {name=l31 lab=ctl}
C {devices/lab_pin.sym} 1940 -260 0 0 {name=l32 lab=bit}
C {devices/lab_pin.sym} 1980 -290 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -140 0 0 {name=MN1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -170 0 0 {name=l35 lab=ctl}
C {devices/lab_pin.sym} 1940 -140 0 0 {name=l36 lab=bit}
C {devices/lab_pin.sym} 1980 -110 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1980 -140 0 0 {name=l38 lab=vss}
T {6/12 um: 0.68 pF of gates
behind 4.5k of rhigh} 2020 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2220 -200 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l40 lab=vss}
T {26 x 26 um, 1.01 pF bypass} 2260 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 2660 -320 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 2660 -290 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 2660 -260 0 0 {name=p3 lab=m1}
C {devices/iopin.sym} 2660 -230 0 0 {name=p4 lab=m2}
C {devices/iopin.sym} 2660 -200 0 0 {name=p5 lab=sh1}
C {devices/iopin.sym} 2660 -170 0 0 {name=p6 lab=sh2}
C {devices/ipin.sym} 2660 -140 0 0 {name=p7 lab=bit}
C {devices/iopin.sym} 2660 -110 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 2660 -80 0 0 {name=p9 lab=vss}
