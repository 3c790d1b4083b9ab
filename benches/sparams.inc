* ----------------------------------------------------------------------------
* sparams.inc   S-parameters of every state, 13.4 to 13.8 GHz
* ----------------------------------------------------------------------------

.csparam level={vdd}

* pins through 100 ohm, the code on b4 b3 b2 b1 b0, set by alter below
vb0   p0 0  dc 0
vb1   p1 0  dc 0
vb2   p2 0  dc 0
vb3   p3 0  dc 0
vb4   p4 0  dc 0
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
rb4   p4 b4 100
vsup  vdd 0 {vdd}

* 50-ohm ports, driven one at a time
vp1   s1 0  dc 0 ac 1
vp2   s2 0  dc 0 ac 0
rp1   s1 rfin  50
rp2   s2 rfout 50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.control
set filetype=binary
set appendwrite
save v(rfin) v(rfout)
let state = 0
while state < 2^bits
  * alter, not alterparam and reset: every reset of the extracted
  * netlist keeps about 80 MB, 5 GB over the 64 runs of the five-bit top
  alter vb0 dc = level*(state - 2*floor(state/2))
  alter vb1 dc = level*(floor(state/2) - 2*floor(state/4))
  alter vb2 dc = level*(floor(state/4) - 2*floor(state/8))
  alter vb3 dc = level*(floor(state/8) - 2*floor(state/16))
  alter vb4 dc = level*floor(state/16)
  let direction = 0
  while direction < 2
    alter vp1 ac = 1 - direction
    alter vp2 ac = direction
    ac lin 41 13.4e9 13.8e9
    write sparams.raw v(rfin) v(rfout)
    let direction = direction + 1
  end
  let state = state + 1
end
.endc
