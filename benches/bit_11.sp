* bit_11.sp   11.25-degree bit alone, for its core's sign-off

.include spice/spiral.spice
.include spice/bit_11.spice

.subckt bit_under_test in out bit vdd vss
xbit in out bit vdd vss bit_11
.ends bit_under_test

.include benches/bit_fixture.inc
.end
