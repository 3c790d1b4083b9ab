* bits.sp   Each bit alone between 50-ohm ports, both states, four-bit top

.include spice/tops/badsel.spice
.include benches/bits.inc
.end
