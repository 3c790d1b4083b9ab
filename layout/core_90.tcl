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
# Inverter and supplies
# ============================================================================

source [file join [file dirname [info script]] t_driver.tcl]

# vss: guard rings of the switches joined at their top and bottom edges
set bridge_outer [expr {$series_x - [ring_half $series_count] + 0.26}]
set bridge_inner [expr {[ring_half $shunt_count] - 0.26}]
foreach y [list [expr {-$ring_metal - 0.16}] $ring_metal] {
    rect metal1 -$bridge_outer $y -$bridge_inner [expr {$y + 0.16}]
    rect metal1 $bridge_inner  $y $bridge_outer  [expr {$y + 0.16}]
}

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
