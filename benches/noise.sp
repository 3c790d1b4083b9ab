* noise.sp   Noise figure of every state at 13.6 GHz, four-bit top

.include spice/tops/badsel.spice
.include benches/noise.inc
.end
