* idle.sp   Static supply current in every state, four-bit top

.include spice/tops/badsel.spice
.include benches/idle.inc
.end
