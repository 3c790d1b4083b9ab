* ----------------------------------------------------------------------------
* bit_fixture.inc   One bit between 50-ohm ports, both states
* ----------------------------------------------------------------------------

.param delay=0

vpin  pin 0 {vdd*delay}
rpin  pin bit 100
vsup  vdd 0 {vdd}

vrf   src 0  dc 0 ac 1
rsrc  src in   50
rload out 0    50

xdut  in out bit vdd 0  bit_under_test

.control
set filetype=binary
set appendwrite
foreach state 0 1
  alterparam delay = $state
  reset
  ac lin 1 13.6e9 13.6e9
  write bit.raw v(in) v(out)
end
.endc
