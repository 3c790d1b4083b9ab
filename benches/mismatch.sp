* mismatch.sp   Phase of the 180-degree state, one mismatch sample

.include spice/badsel.spice
.param code=0

* pins through 100 ohm, only b3 moves
vb0   b0 0  0
vb1   b1 0  0
vb2   b2 0  0
vb3   p3 0  {vdd*code/8}
rb3   p3 b3 100
vsup  vdd 0 {vdd}

* 50-ohm ports
vp1   s1 0  dc 0 ac 1
rp1   s1 rfin  50
rp2   rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 vdd 0 badsel

.control
set filetype=binary
set appendwrite
foreach code 0 8
  alterparam code = $code
  reset
  ac lin 1 13.6e9 13.6e9
  write mismatch.raw v(rfout)
end
.endc
.end
