* noise.sp   Noise figure of every state at 13.6 GHz, cascaded-90 variant

.include spice/tops/badsel_cascade.spice
.include benches/noise.inc
.end
