v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_90   90-degree bit switches, gate resistors and driver} 0 -520 0 0 0.5 0.5 {}
T {Each switch repeats a 10 um single-finger unit on the RF card, as drawn
in its own substrate ring, so that the kit reads it as sign-off does} 0 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M1[11:0]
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
C {devices/lab_pin.sym} 120 -170 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l4 lab=vss}
T {series switch, input arm
12 x 10 um units, 5.0 ohm on,
16 fF off, and 22 fF of
drain-source metal once drawn} 40 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 0 {name=M2[11:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l6 lab=g2}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l8 lab=vss}
T {series switch, output arm
same as M1} 400 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=M3[8:0]
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1 pre_layout=0"
}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l10 lab=g3}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l11 lab=shm}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l12 lab=vss}
T {shunt switch of the T
9 x 10 um units, 6.6 ohm on, 12 fF off
drain on mid, spiral from shm to vss:
its two junctions pull the step
opposite ways across the corners} 760 -330 0 0 0.25 0.25 {}
T {gate resistors, tau = Rg Cg of 2.5 ns each on the extracted devices
longer than the small bits to cut the gate-path loss} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 100 80 0 0 {name=R1
w=0.5e-6
l=4.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 50 0 0 {name=l13 lab=ctl}
C {devices/lab_pin.sym} 100 110 0 0 {name=l14 lab=g1}
T {14.6k for 172 fF} 120 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 460 80 0 0 {name=R2
w=0.5e-6
l=4.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 460 50 0 0 {name=l15 lab=ctl}
C {devices/lab_pin.sym} 460 110 0 0 {name=l16 lab=g2}
T {14.6k for 172 fF} 480 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 820 80 0 0 {name=R3
w=0.5e-6
l=5.9e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 50 0 0 {name=l17 lab=ctl}
C {devices/lab_pin.sym} 820 110 0 0 {name=l18 lab=g3}
T {19.4k for 129 fF} 840 120 0 0 0.25 0.25 {}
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
T {4/8 um: 0.47 pF of gates
behind 4.3k of rhigh} 1300 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l28 lab=vss}
T {26 x 26 um, 1.01 pF bypass} 1540 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1940 -320 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 1940 -290 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 1940 -260 0 0 {name=p3 lab=mid}
C {devices/iopin.sym} 1940 -230 0 0 {name=p4 lab=shm}
C {devices/ipin.sym} 1940 -200 0 0 {name=p5 lab=bit}
C {devices/iopin.sym} 1940 -170 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 1940 -140 0 0 {name=p7 lab=vss}
