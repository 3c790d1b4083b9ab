* mismatch.sp   Phase of the 180-degree state, one mismatch sample, cascaded-90 variant

.include spice/tops/badsel_cascade.spice
.include benches/mismatch.inc
.end
