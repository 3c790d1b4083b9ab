* bits.sp   Each bit alone between 50-ohm ports, both states, five-bit top

.include spice/tops/badsel5.spice
.include benches/bits.inc
.end
