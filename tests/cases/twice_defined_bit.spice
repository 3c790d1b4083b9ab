* twice_defined_bit.spice   Bit of the same name with another value

.subckt bit in out vss
rarm in out 200
.ends bit
