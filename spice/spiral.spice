* ----------------------------------------------------------------------------
* spiral.spice   Lumped spiral inductor, Q of 15 at 13.6 GHz
* ----------------------------------------------------------------------------

.subckt spiral a b l=0.5n
l1 a n {l}
r1 n b {2*3.14159265*13.6e9*l/15}
.ends spiral
