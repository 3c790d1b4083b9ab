# ----------------------------------------------------------------------------
# core_90.tcl   T core of the 90-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set cell core_90
load $cell

# ============================================================================
# Sizes
# ============================================================================

set series_width   10      ;# 21 fingers of 10 um, 210 um in all
set series_count   21
set shunt_width    10      ;# 12 fingers of 10 um, 120 um in all
set shunt_count    12
set series_gate    3.29    ;# rhigh lengths at w = 0.5 um, no bend
set shunt_gate     5.75
set pmos_width     4       ;# 2 fingers, 8 um in all
set pmos_count     2
set nmos_width     4
set bypass         26      ;# cap_cmim side
set ring_gap       1.0     ;# between the guard rings of the switches
set resistor_gap   0.9     ;# guard ring to rhigh implants
set plate_inner    0.82    ;# via rows of a 10 um finger, from its centre
set plate_outer    4.765

# Generated switches: fingers at a 0.51 um pitch, guard ring pSD 0.69 um
# past the outer contact columns and 0.77 um past the finger ends, ring
# Metal1 from 0.51 to 0.67 um past the finger ends
proc ring_half  {count} { return [expr {$count * 0.255 + 0.69}] }
proc plate_half {count} { return [expr {$count * 0.255 + 0.1}] }
set ring_metal [expr {$series_width / 2.0 + 0.51}]

set ring_high [expr {$series_width / 2.0 + 0.77}]
set series_x  [expr {[ring_half $shunt_count] + $ring_gap \
    + [ring_half $series_count]}]
set edge      [expr {$series_x + [ring_half $series_count]}]

# ============================================================================
# Switches
# ============================================================================

# The shunt switch M3 stands on x = 0 and M2 mirrors M1 about it. Every
# switch has its drain vias (mid) on the lower half of its fingers.
device M3 sg13_lv_nmos 0 0 0 w $shunt_width l 0.13 nf $shunt_count \
    guard 1 conn_gates 1 viadrn +40 viasrc -40
device M1 sg13_lv_nmos 0 [expr {-$series_x}] 0 w $series_width l 0.13 \
    nf $series_count guard 1 conn_gates 1 viadrn +40 viasrc -40
device M2 sg13_lv_nmos h $series_x 0 w $series_width l 0.13 \
    nf $series_count guard 1 conn_gates 1 viadrn +40 viasrc -40

# ============================================================================
# RF plates
# ============================================================================

# Metal2 on the via rows, doubled in Metal3. The mid plate runs under all
# three switches, and in and out run on to the side edges.
set series_plate [plate_half $series_count]
set shunt_plate  [plate_half $shunt_count]
set plate(mid) [list [expr {-$series_x - $series_plate}] -$plate_outer \
    [expr {$series_x + $series_plate}] -$plate_inner]
set plate(in)  [list -$edge $plate_inner \
    [expr {-$series_x + $series_plate}] $plate_outer]
set plate(out) [list [expr {$series_x - $series_plate}] $plate_inner \
    $edge $plate_outer]
set plate(shm) [list -$shunt_plate $plate_inner $shunt_plate $plate_outer]

foreach net {mid in out shm} {
    lassign $plate($net) x1 y1 x2 y2
    via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
        [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# ============================================================================
# Gate resistors
# ============================================================================

set resistor_top [expr {-$ring_high - $resistor_gap}]
set r1 [resistor R1 [expr {-$series_x}] $resistor_top $series_gate]
set r2 [resistor R2 $series_x $resistor_top $series_gate]
set r3 [resistor R3 0 $resistor_top $shunt_gate]

# Lower gate strap of each switch straight down to the upper pad
set gate_strap [expr {-$series_width / 2.0 - 0.12}]
foreach x [list [expr {-$series_x}] $series_x 0] {
    rect metal2 [expr {$x - 0.18}] [expr {[lindex $r1 0] - 0.185}] \
        [expr {$x + 0.18}] $gate_strap
}

# ============================================================================
# Control bus
# ============================================================================

set ctl_high [expr {[lindex $r3 1] - 0.185}]
set ctl_low  [expr {$ctl_high - 0.4}]
foreach {x ends} [list [expr {-$series_x}] $r1 $series_x $r2 0 $r3] {
    rect metal2 [expr {$x - 0.18}] $ctl_low [expr {$x + 0.18}] \
        [expr {[lindex $ends 1] + 0.185}]
}

# ============================================================================
# Bypass cap
# ============================================================================

# Flush with the right edge and over the gate resistors, whose nets are
# quiet, to save area
set cap_x [expr {$edge - $bypass / 2.0 - 0.6}]
set cap_y [expr {$resistor_top - $bypass / 2.0 - 0.6}]
device C1 cap_cmim 0 $cap_x $cap_y w $bypass l $bypass

# ============================================================================
# Inverter
# ============================================================================

# MP1 and MN1 side by side under the control bus, the vdd stack outside MP1.
# Both have drain vias on the lower half and source vias on the upper half.
set well_half [expr {$pmos_count * 0.255 + 0.97}]
set stack_x   [expr {-$edge + 0.82}]
set pmos_x    [expr {$stack_x + 0.82 + 0.6 + $well_half}]
set nmos_x    [expr {$pmos_x + $well_half + 1.0 + 0.945}]
set inv_y     [expr {$ctl_low - 0.8 - $pmos_width / 2.0 - 1.05}]
device MP1 sg13_lv_pmos 0 $pmos_x $inv_y w $pmos_width l 0.13 \
    nf $pmos_count guard 1 conn_gates 1 viadrn +40 viasrc -40
device MN1 sg13_lv_nmos 0 $nmos_x $inv_y w $nmos_width l 0.13 nf 1 \
    guard 1 conn_gates 1 viadrn +40 viasrc -40

# Via rows of the generated devices cover 40 % of the finger
set pmos_outer [expr {$pmos_width / 2.0 - 0.235}]
set pmos_inner [expr {$pmos_outer - 0.4 * ($pmos_width - 0.14)}]
set nmos_outer [expr {$nmos_width / 2.0 - 0.235}]
set nmos_inner [expr {$nmos_outer - 0.4 * ($nmos_width - 0.14)}]
set first_drain  [expr {$pmos_x - $pmos_count * 0.255}]
set last_source  [expr {$pmos_x + (($pmos_count - 1) | 1) * 0.51 \
    - $pmos_count * 0.255}]

# Drains to ctl, up the gap between the two devices
set riser [expr {($pmos_x + $well_half + $nmos_x - 0.945) / 2.0}]
rect metal2 [expr {$first_drain - 0.1}] [expr {$inv_y - $pmos_outer}] \
    [expr {$nmos_x - 0.155}] [expr {$inv_y - $pmos_inner}]
rect metal2 [expr {$riser - 0.2}] [expr {$inv_y - $pmos_outer}] \
    [expr {$riser + 0.2}] $ctl_high
rect metal2 [expr {min($riser - 0.2, -$series_x - 0.18)}] $ctl_low \
    [expr {$series_x + 0.18}] $ctl_high

# Lower gate straps down to the bit bus. The upper strap of MN1 is left
# alone, so it is grown to the Metal2 minimum area.
set bit_high [expr {$inv_y - max($pmos_width / 2.0 + 1.05, \
    $nmos_width / 2.0 + 0.77) - 0.3}]
set bit_low  [expr {$bit_high - 0.4}]
rect metal2 [expr {$pmos_x - 0.2}] $bit_low [expr {$nmos_x + 0.2}] $bit_high
foreach {x width} [list $pmos_x $pmos_width $nmos_x $nmos_width] {
    rect metal2 [expr {$x - 0.2}] $bit_low [expr {$x + 0.2}] \
        [expr {$inv_y - $width / 2.0 - 0.12}]
}
rect metal2 [expr {$nmos_x - 0.4}] \
    [expr {$inv_y + $nmos_width / 2.0 + 0.12}] [expr {$nmos_x + 0.4}] \
    [expr {$inv_y + $nmos_width / 2.0 + 0.32}]

# ============================================================================
# Supplies
# ============================================================================

# vdd: MP1 sources and n-tap ring to a stack up to the top plate of C1
stack $stack_x $inv_y 1.0 1 6
rect metal2 $stack_x [expr {$inv_y + $pmos_inner}] [expr {$last_source + 0.1}] \
    [expr {$inv_y + $pmos_inner + 0.4}]
rect metal1 $stack_x [expr {$inv_y - 0.3}] \
    [expr {$pmos_x - $pmos_count * 0.255 - 0.43}] [expr {$inv_y + 0.3}]
rect metal6 [expr {$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$cap_x - $bypass / 2.0 + 1.5}] [expr {$inv_y + 0.82}]

# vss: guard rings of the switches joined at their top and bottom edges
set bridge_outer [expr {$series_x - [ring_half $series_count] + 0.26}]
set bridge_inner [expr {[ring_half $shunt_count] - 0.26}]
foreach y [list [expr {-$ring_metal - 0.16}] $ring_metal] {
    rect metal1 -$bridge_outer $y -$bridge_inner [expr {$y + 0.16}]
    rect metal1 $bridge_inner  $y $bridge_outer  [expr {$y + 0.16}]
}

# vss: MN1 source and p-tap ring up a Metal1 strap to the ring of M1
set strap_x [expr {$nmos_x + 1.65}]
set source_low [expr {$inv_y + $nmos_inner}]
rect metal2 [expr {$nmos_x + 0.155}] $source_low [expr {$nmos_x + 1.35}] \
    [expr {$source_low + 0.4}]
via 1 [expr {$nmos_x + 0.85}] $source_low [expr {$nmos_x + 1.3}] \
    [expr {$source_low + 0.4}]
rect metal1 [expr {$nmos_x + 0.8}] [expr {$source_low - 0.05}] \
    [expr {$strap_x + 0.3}] [expr {$source_low + 0.45}]
rect metal1 [expr {$strap_x - 0.3}] [expr {$source_low - 0.05}] \
    [expr {$strap_x + 0.3}] -$ring_metal

# vss: bottom plate of C1 down a stack and up a Metal1 strap to the ring of M3
set ground_x [expr {$cap_x - $bypass / 2.0 + 3.0}]
set ground_y [expr {($resistor_top + $ctl_high) / 2.0}]
stack $ground_x $ground_y 1.0 1 5
rect metal1 [expr {$ground_x - 0.3}] $ground_y [expr {$ground_x + 0.3}] \
    -$ring_metal

# ============================================================================
# Pins and output
# ============================================================================

foreach net {in out mid shm} {
    pin $net metal3 {*}$plate($net)
}
pin bit metal2 [expr {$pmos_x - 0.2}] $bit_low [expr {$nmos_x + 0.2}] $bit_high
pin vdd metal6 [expr {$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$stack_x + 0.82}] [expr {$inv_y + 0.82}]
pin vss metal1 [expr {$strap_x - 0.3}] [expr {$resistor_top - 0.6}] \
    [expr {$strap_x + 0.3}] $resistor_top

select top cell
gds write $cell
quit -noprompt
