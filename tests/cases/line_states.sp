* line_states.sp   Matched lines of known delay through the sparams bench

.param   bits=5
.csparam bits=5
.param   vdd=1.2

* Each pin puts a line of 11.25 x 2^k degrees at 13.6 GHz in the path, so
* state n lags state 0 by n x 11.25 degrees
.subckt dut rfin rfout b0 b1 b2 b3 b4 vdd vss
tfix   rfin vss n0 vss  z0=50 td={30/360/13.6e9}
xstep0 n0 n1    b0 vss  step  td={11.25/360/13.6e9}
xstep1 n1 n2    b1 vss  step  td={22.5/360/13.6e9}
xstep2 n2 n3    b2 vss  step  td={45/360/13.6e9}
xstep3 n3 n4    b3 vss  step  td={90/360/13.6e9}
xstep4 n4 rfout b4 vss  step  td={180/360/13.6e9}
.ends dut

* a line with its pin high, a through path with it low. The paths are
* conductances steered by the pin, because an ideal switch keeps its old
* state from one operating point to the next.
.subckt step a b ctl vss td=1p
.func on(v) {1e6/(1 + exp(200*(0.6 - v))) + 1e-12}
bin    a  d1  i = v(a, d1)*on(v(ctl))
tline  d1 vss d2 vss  z0=50 td={td}
bout   d2 b   i = v(d2, b)*on(v(ctl))
bthru  a  b   i = v(a, b)*on(1.2 - v(ctl))
.ends step

.include benches/sparams.inc
.end
