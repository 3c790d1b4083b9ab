* ----------------------------------------------------------------------------
* mismatch.inc   Phase of the 180-degree state, one mismatch sample
* ----------------------------------------------------------------------------

.param code=0

* pins through 100 ohm, only the top bit moves
vb0   p0 0  {vdd*(code-2*floor(code/2))}
vb1   p1 0  {vdd*(floor(code/2)-2*floor(code/4))}
vb2   p2 0  {vdd*(floor(code/4)-2*floor(code/8))}
vb3   p3 0  {vdd*(floor(code/8)-2*floor(code/16))}
vb4   p4 0  {vdd*floor(code/16)}
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
rb4   p4 b4 100
vsup  vdd 0 {vdd}

* 50-ohm ports
vp1   s1 0  dc 0 ac 1
rp1   s1 rfin  50
rp2   rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.control
set filetype=binary
set appendwrite
save v(rfout)
let half = 2^(bits-1)
foreach code 0 $&half
  alterparam code = $code
  reset
  ac lin 1 13.6e9 13.6e9
  write mismatch.raw v(rfout)
end
.endc
