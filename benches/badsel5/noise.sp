* noise.sp   Noise figure of every state at 13.6 GHz, five-bit top

.include spice/tops/badsel5.spice
.include benches/noise.inc
.end
