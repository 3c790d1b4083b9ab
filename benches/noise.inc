* ----------------------------------------------------------------------------
* noise.inc   Noise figure of every state at 13.6 GHz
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

* Source and load are noiseless, so inoise is what the shifter adds
vsrc  s1 0     dc 0 ac 1
rsrc  s1 rfin  50 noisy=0
rload rfout 0  50 noisy=0

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.control
set filetype=binary
set appendwrite
let state = 0
while state < 2^bits
  * alter, not alterparam and reset: every reset of the extracted
  * netlist keeps about 80 MB, 5 GB over the 64 runs of the five-bit top
  alter vb0 dc = level*(state - 2*floor(state/2))
  alter vb1 dc = level*(floor(state/2) - 2*floor(state/4))
  alter vb2 dc = level*(floor(state/4) - 2*floor(state/8))
  alter vb3 dc = level*(floor(state/8) - 2*floor(state/16))
  alter vb4 dc = level*floor(state/16)
  noise v(rfout) vsrc lin 1 13.6e9 13.6e9
  write noise.raw inoise_spectrum onoise_spectrum
  let state = state + 1
end
.endc
