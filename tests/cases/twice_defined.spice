* twice_defined.spice   Top whose bit is defined twice

.include tests/cases/twice_defined_bit.spice

.subckt top in out vss
xbit in out vss bit
.ends top

.subckt bit in out vss
rarm in out 100
.ends bit
