* ----------------------------------------------------------------------------
* switching.inc   Output phase settling after the word steps to all ones and back
* ----------------------------------------------------------------------------

* Each hold runs 16 ns, so that a settle time past the 10 ns limit still
* shows; at ss_cold the phase rests within 0.1 degree of final by 9 ns.
.param start=1n hold=16n
.csparam tstop={start+2*hold}

* all five pins together through 100 ohm each
vword word 0  pulse(0 {vdd} {start} 100p 100p {hold-100p} {4*hold})
rb0   word b0 100
rb1   word b1 100
rb2   word b2 100
rb3   word b3 100
rb4   word b4 100
vsup  vdd 0 {vdd}

* -10 dBm available at 13.6 GHz into 50-ohm ports
vrf   s1 0     sin(0 0.2 13.6g)
rsrc  s1 rfin  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.options method=trap reltol=1e-4

.control
set filetype=binary
save v(rfout) v(word)
tran 1.2p $&tstop
write switching.raw v(rfout) v(word)
.endc
