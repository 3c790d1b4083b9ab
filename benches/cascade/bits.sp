* bits.sp   Each bit alone between 50-ohm ports, both states, cascaded-90 variant

.include spice/tops/badsel_cascade.spice
.include benches/bits.inc
.end
