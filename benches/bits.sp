* bits.sp   Each bit alone between 50-ohm ports, both states

.include spice/badsel.spice
.param delay=0 dir=0

vpin  pin 0 {vdd*delay}
vsup  vdd 0 {vdd}

* ============================================================================
* One fixture per bit
* ============================================================================

vp22a  s22a 0  dc 0 ac {1-dir}
vp22b  s22b 0  dc 0 ac {dir}
rp22a  s22a in22   50
rp22b  s22b out22  50
rb22   pin  b22    100
xbit22 in22 out22 b22 vdd 0  bit_22

vp45a  s45a 0  dc 0 ac {1-dir}
vp45b  s45b 0  dc 0 ac {dir}
rp45a  s45a in45   50
rp45b  s45b out45  50
rb45   pin  b45    100
xbit45 in45 out45 b45 vdd 0  bit_45

vp90a  s90a 0  dc 0 ac {1-dir}
vp90b  s90b 0  dc 0 ac {dir}
rp90a  s90a in90   50
rp90b  s90b out90  50
rb90   pin  b90    100
xbit90 in90 out90 b90 vdd 0  bit_90

vp180a  s180a 0  dc 0 ac {1-dir}
vp180b  s180b 0  dc 0 ac {dir}
rp180a  s180a in180   50
rp180b  s180b out180  50
rb180   pin   b180    100
xbit180 in180 out180 b180 vdd 0  bit_180

.control
set filetype=binary
set appendwrite
foreach state 0 1
  foreach direction 0 1
    alterparam delay = $state
    alterparam dir = $direction
    reset
    ac lin 41 13.4e9 13.8e9
    write bits.raw v(in22) v(out22) v(in45) v(out45) v(in90) v(out90) v(in180) v(out180)
  end
end
.endc
.end
