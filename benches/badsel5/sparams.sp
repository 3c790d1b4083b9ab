* sparams.sp   S-parameters of every state, 13.4 to 13.8 GHz, five-bit top

.include spice/tops/badsel5.spice
.include benches/sparams.inc
.end
