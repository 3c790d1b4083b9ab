* idle.sp   Static supply current in every state, five-bit top

.include spice/tops/badsel5.spice
.include benches/idle.inc
.end
