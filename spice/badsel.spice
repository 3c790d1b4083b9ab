* ----------------------------------------------------------------------------
* badsel.spice   Four-bit phase shifter, bits in cascade
* ----------------------------------------------------------------------------

.include spice/spiral.spice
.include spice/bit_22.spice
.include spice/bit_45.spice
.include spice/bit_90.spice
.include spice/bit_180.spice

* Small bits face the ports, because they match best
.subckt badsel rfin rfout b0 b1 b2 b3 vdd vss
xbit22   rfin n1    b0 vdd vss  bit_22
xbit180  n1   n2    b3 vdd vss  bit_180
xbit90   n2   n3    b2 vdd vss  bit_90
xbit45   n3   rfout b1 vdd vss  bit_45
.ends badsel
