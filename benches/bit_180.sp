* bit_180.sp   180-degree bit alone, for its core's sign-off

.include spice/spiral.spice
.include spice/bit_180.spice

.subckt bit_under_test in out bit vdd vss
xbit in out bit vdd vss bit_180
.ends bit_under_test

.include benches/bit_fixture.inc
.end
