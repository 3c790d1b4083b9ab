* ----------------------------------------------------------------------------
* badsel_cascade.spice   Two-section variant as the benches see it
* ----------------------------------------------------------------------------

.include spice/badsel_cascade.spice

.param   bits=4
.csparam bits=4

* b4 has no bit here, so it ends on its pin resistor
.subckt dut rfin rfout b0 b1 b2 b3 b4 vdd vss
xtop  rfin rfout b0 b1 b2 b3 vdd vss  badsel_cascade
.ends dut

* ============================================================================
* Bits alone, in pin order
* ============================================================================

.subckt dut_bit0 in out bit vdd vss
xbit  in out bit vdd vss  bit_22
.ends dut_bit0

.subckt dut_bit1 in out bit vdd vss
xbit  in out bit vdd vss  bit_45
.ends dut_bit1

.subckt dut_bit2 in out bit vdd vss
xbit  in out bit vdd vss  bit_90
.ends dut_bit2

* The two sections together, both on the pin
.subckt dut_bit3 in out bit vdd vss
xhalfa  in   mid  bit vdd vss  half_90
xhalfb  mid  out  bit vdd vss  half_90b
.ends dut_bit3

* Stand-in for the missing fifth bit, a plain through line. The post
* reads only the first bits fixtures.
.subckt dut_bit4 in out bit vdd vss
rthru  in out 1
.ends dut_bit4
