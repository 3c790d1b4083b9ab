* linearity.sp   Output power against input power steps at 13.6 GHz

.include spice/badsel.spice

* State 15 alone, the worst of the 16 at tt in the make compression record
* (2.21 dBm against 11.85 for state 0); state 11 lies 0.16 dB above.
.param code=15
* The staircase stops at +8 dBm, well past the compression point, because
* on the RF card each step near compression costs about a minute.
.param start_dbm=-10 step_db=1 steps=19 hold=3n ramp=100p
.csparam tstop={steps*hold}

* pins through 100 ohm, code 0 to 15 on b3 b2 b1 b0
vb0   p0 0  {vdd*(code-2*floor(code/2))}
vb1   p1 0  {vdd*(floor(code/2)-2*floor(code/4))}
vb2   p2 0  {vdd*(floor(code/4)-2*floor(code/8))}
vb3   p3 0  {vdd*floor(code/8)}
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
vsup  vdd 0 {vdd}

* available power in dBm, a staircase that climbs over the last ramp of each hold
bdbm  dbm 0  v = {start_dbm} + {step_db} * (floor(time/{hold})
+     + min(max((time - floor(time/{hold})*{hold} - {hold} + {ramp})/{ramp}, 0), 1))

* 50-ohm source of that power at 13.6 GHz, 50-ohm load
brf   s1 0     v = 2*sqrt(0.1*pwr(10, v(dbm)/10)) * sin(2*pi*13.6e9*time)
rsrc  s1 rfin  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 vdd 0 badsel

.options method=trap reltol=1e-4

.control
set filetype=binary
save v(dbm) v(s1) v(rfout)
tran 1.8p $&tstop
write linearity.raw v(dbm) v(s1) v(rfout)
.endc
.end
