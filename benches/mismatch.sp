* mismatch.sp   Phase of the 180-degree state, one mismatch sample, four-bit top

.include spice/tops/badsel.spice
.include benches/mismatch.inc
.end
