* ----------------------------------------------------------------------------
* idle.inc   Static supply current in every state
* ----------------------------------------------------------------------------

.param hold=40n window=5n
.csparam hold={hold} window={window} tstop={pow(2, bits)*hold}

* every code in turn on b4 b3 b2 b1 b0, through 100 ohm
vb0   p0 0  pulse(0 {vdd} {hold}    100p 100p {hold-100p}    {2*hold})
vb1   p1 0  pulse(0 {vdd} {2*hold}  100p 100p {2*hold-100p}  {4*hold})
vb2   p2 0  pulse(0 {vdd} {4*hold}  100p 100p {4*hold-100p}  {8*hold})
vb3   p3 0  pulse(0 {vdd} {8*hold}  100p 100p {8*hold-100p}  {16*hold})
vb4   p4 0  pulse(0 {vdd} {16*hold} 100p 100p {16*hold-100p} {32*hold})
rb0   p0 b0 100
rb1   p1 b1 100
rb2   p2 b2 100
rb3   p3 b3 100
rb4   p4 b4 100
vsup  vdd 0 {vdd}

* quiet 50-ohm ports
rsrc  rfin  0  50
rload rfout 0  50

xdut  rfin rfout b0 b1 b2 b3 b4 vdd 0 dut

.options method=gear reltol=1e-4

.control
save i(vsup)
tran 100p $&tstop

* average at the end of each hold
let worst = -1e30
let failures = 0
let state = 0
while state < 2^bits
  let stop = (state + 1) * hold
  let start = stop - window

  * Each measure writes to meas.log, so that the log carries the figure
  * alone, and starts from a sentinel that a failed measure leaves in place.
  let current = 1e30
  meas tran current avg i(vsup) from=$&start to=$&stop > meas.log
  if current > 1e29
    let failures = failures + 1
  else
    let supply = -current * 1e6
    echo state $&state supply $&supply uA
    if supply > worst
      let worst = supply
    end
  end
  let state = state + 1
end

if failures > 0
  echo supply_current_ua = failed
else
  let supply_current_ua = worst
  print supply_current_ua
end
.endc
