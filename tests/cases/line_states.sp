* line_states.sp   Matched lines of known delay through the sparams bench

.param   bits=5
.csparam bits=5
.param   vdd=1.2

* state n lags state 0 by n x 11.25 degrees at 13.6 GHz
.subckt dut rfin rfout b0 b1 b2 b3 b4 vdd vss
tline  rfin vss rfout vss  z0=50 td={(30 + 11.25*code)/360/13.6e9}
.ends dut

.include benches/sparams.inc
.end
