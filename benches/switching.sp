* switching.sp   Output phase settling after the word steps to all ones and back, four-bit top

.include spice/tops/badsel.spice
.include benches/switching.inc
.end
