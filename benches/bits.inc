* ----------------------------------------------------------------------------
* bits.inc   Each bit of the top alone between 50-ohm ports, both states
* ----------------------------------------------------------------------------

.param delay=0 dir=0

vpin  pin 0 {vdd*delay}
vsup  vdd 0 {vdd}

* ============================================================================
* One fixture a pin, b0 first
* ============================================================================

vp0a  s0a 0  dc 0 ac {1-dir}
vp0b  s0b 0  dc 0 ac {dir}
rp0a  s0a in0   50
rp0b  s0b out0  50
rbit0 pin bit0  100
xbit0 in0 out0 bit0 vdd 0  dut_bit0

vp1a  s1a 0  dc 0 ac {1-dir}
vp1b  s1b 0  dc 0 ac {dir}
rp1a  s1a in1   50
rp1b  s1b out1  50
rbit1 pin bit1  100
xbit1 in1 out1 bit1 vdd 0  dut_bit1

vp2a  s2a 0  dc 0 ac {1-dir}
vp2b  s2b 0  dc 0 ac {dir}
rp2a  s2a in2   50
rp2b  s2b out2  50
rbit2 pin bit2  100
xbit2 in2 out2 bit2 vdd 0  dut_bit2

vp3a  s3a 0  dc 0 ac {1-dir}
vp3b  s3b 0  dc 0 ac {dir}
rp3a  s3a in3   50
rp3b  s3b out3  50
rbit3 pin bit3  100
xbit3 in3 out3 bit3 vdd 0  dut_bit3

vp4a  s4a 0  dc 0 ac {1-dir}
vp4b  s4b 0  dc 0 ac {dir}
rp4a  s4a in4   50
rp4b  s4b out4  50
rbit4 pin bit4  100
xbit4 in4 out4 bit4 vdd 0  dut_bit4

.control
set filetype=binary
set appendwrite
save v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4)
foreach state 0 1
  foreach direction 0 1
    alterparam delay = $state
    alterparam dir = $direction
    reset
    ac lin 41 13.4e9 13.8e9
    write bits.raw v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4)
  end
end
.endc
