* switching.sp   Output phase settling after the word steps to all ones and back, five-bit top

.include spice/tops/badsel5.spice
.include benches/switching.inc
.end
