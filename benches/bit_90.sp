* bit_90.sp   90-degree bit alone, for its core's sign-off

.include spice/spiral.spice
.include spice/bit_90.spice

.subckt bit_under_test in out bit vdd vss
xbit in out bit vdd vss bit_90
.ends bit_under_test

.include benches/bit_fixture.inc
.end
