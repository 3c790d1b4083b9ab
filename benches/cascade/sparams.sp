* sparams.sp   S-parameters of every state, 13.4 to 13.8 GHz, cascaded-90 variant

.include spice/tops/badsel_cascade.spice
.include benches/sparams.inc
.end
