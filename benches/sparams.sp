* sparams.sp   S-parameters of every state, 13.4 to 13.8 GHz, four-bit top

.include spice/tops/badsel.spice
.include benches/sparams.inc
.end
