* ----------------------------------------------------------------------------
* sparams.inc   S-parameters of every state, 13.4 to 13.8 GHz
* ----------------------------------------------------------------------------

.param code=0 dir=0

* pins through 100 ohm, the code on b4 b3 b2 b1 b0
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

* 50-ohm ports, driven one at a time
vp1   s1 0  dc 0 ac {1-dir}
vp2   s2 0  dc 0 ac {dir}
rp1   s1 rfin  50
rp2   s2 rfout 50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.control
set filetype=binary
set appendwrite
let state = 0
while state < 2^bits
  let direction = 0
  while direction < 2
    alterparam code = $&state
    alterparam dir = $&direction
    reset
    ac lin 41 13.4e9 13.8e9
    write sparams.raw v(rfin) v(rfout)
    let direction = direction + 1
  end
  let state = state + 1
end
.endc
