* idle.sp   Static supply current in every state, cascaded-90 variant

.include spice/tops/badsel_cascade.spice
.include benches/idle.inc
.end
