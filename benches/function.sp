* function.sp   Phase of the 16 codes, Gray order, in transient

.include spice/badsel.spice
.param hold=8n
.csparam tstop={16*hold}

* Gray-order word on b3 b2 b1 b0 through 100 ohm
vb0   p0 0  pulse(0 {vdd} {hold}   100p 100p {2*hold-100p} {4*hold})
vb1   p1 0  pulse(0 {vdd} {2*hold} 100p 100p {4*hold-100p} {8*hold})
vb2   p2 0  pulse(0 {vdd} {4*hold} 100p 100p {8*hold-100p} {16*hold})
vb3   p3 0  pulse(0 {vdd} {8*hold} 100p 100p {8*hold}      {32*hold})
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
vsup  vdd 0 {vdd}

* -10 dBm available at 13.6 GHz into 50-ohm ports
vrf   s1 0     sin(0 0.2 13.6g)
rsrc  s1 rfin  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 vdd 0 badsel

* Gear steps of 1.8 ps read the 180-degree states 3 degrees late; trapezoidal
* steps of 1.2 ps come within 0.7 degree of the AC phases.
.options method=trap reltol=1e-4

.control
set filetype=binary
save v(rfout) v(p0) v(p1) v(p2) v(p3)
tran 1.2p $&tstop
write function.raw v(rfout) v(p0) v(p1) v(p2) v(p3)
.endc
.end
