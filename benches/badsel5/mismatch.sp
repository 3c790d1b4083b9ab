* mismatch.sp   Phase of the 180-degree state, one mismatch sample, five-bit top

.include spice/tops/badsel5.spice
.include benches/mismatch.inc
.end
