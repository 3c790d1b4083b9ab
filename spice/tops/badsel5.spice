* ----------------------------------------------------------------------------
* badsel5.spice   Five-bit top as the benches see it
* ----------------------------------------------------------------------------

.include spice/badsel5.spice

.param   bits=5
.csparam bits=5

.subckt dut rfin rfout b0 b1 b2 b3 b4 vdd vss
xtop  rfin rfout b0 b1 b2 b3 b4 vdd vss  badsel5
.ends dut

* ============================================================================
* Bits alone, in pin order
* ============================================================================

.subckt dut_bit0 in out bit vdd vss
xbit  in out bit vdd vss  bit_11
.ends dut_bit0

.subckt dut_bit1 in out bit vdd vss
xbit  in out bit vdd vss  bit5_22
.ends dut_bit1

.subckt dut_bit2 in out bit vdd vss
xbit  in out bit vdd vss  bit5_45
.ends dut_bit2

.subckt dut_bit3 in out bit vdd vss
xbit  in out bit vdd vss  bit5_90
.ends dut_bit3

.subckt dut_bit4 in out bit vdd vss
xbit  in out bit vdd vss  bit5_180
.ends dut_bit4
