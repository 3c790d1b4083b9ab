* noise.sp   Noise figure of the 16 states at 13.6 GHz

.include spice/badsel.spice
.param code=0

* pins through 100 ohm, code 0 to 15 on b3 b2 b1 b0
vb0   p0 0  {vdd*(code-2*floor(code/2))}
vb1   p1 0  {vdd*(floor(code/2)-2*floor(code/4))}
vb2   p2 0  {vdd*(floor(code/4)-2*floor(code/8))}
vb3   p3 0  {vdd*floor(code/8)}
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
vsup  vdd 0 {vdd}

* Source and load are noiseless, so inoise is what the shifter adds
vsrc  s1 0     dc 0 ac 1
rsrc  s1 rfin  50 noisy=0
rload rfout 0  50 noisy=0

xdut  rfin rfout b0 b1 b2 b3 vdd 0 badsel

.control
set filetype=binary
set appendwrite
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  noise v(rfout) vsrc lin 1 13.6e9 13.6e9
  write noise.raw inoise_spectrum onoise_spectrum
end
.endc
.end
