# ----------------------------------------------------------------------------
# core_180.tcl   Two-T core of the 180-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set cell core_180
load $cell

# ============================================================================
# Sizes
# ============================================================================

set series_width   10      ;# M1, M3: 14 fingers of 10 um, 140 um in all
set series_count   14
set middle_count   12      ;# M2: 12 fingers, 120 um
set shunt_width    10      ;# 15 fingers of 10 um, 150 um in all
set shunt_count    15
set series_gate    4.93    ;# rhigh lengths at w = 0.5 um, no bend
set middle_gate    5.75
set shunt_gate     4.6
set pmos_width     4       ;# 3 fingers, 12 um in all
set pmos_count     3
set nmos_width     6
set bypass         26      ;# cap_cmim side
set ring_gap       1.0     ;# between the guard rings of the switches
set resistor_gap   0.9     ;# guard ring to rhigh implants
set plate_inner    0.82    ;# via rows of a 10 um finger, from its centre
set plate_outer    4.765

set ring_metal [expr {$series_width / 2.0 + 0.51}]

set finger_half [expr {$series_width / 2.0 + 0.77}]
set ring_high   [expr {max($finger_half, [ring_half $middle_count])}]
set shunt_x     [expr {$finger_half + $ring_gap + [ring_half $shunt_count]}]
set series_x    [expr {$shunt_x + [ring_half $shunt_count] + $ring_gap \
    + [ring_half $series_count]}]
set edge        [expr {$series_x + [ring_half $series_count]}]

# ============================================================================
# Switches
# ============================================================================

# M2 is turned so that its drain and source halves face the two T sections,
# and stands on x = 0. M3 mirrors M1 and M5 mirrors M4 about it. The other
# switches have their drain vias (m1, m2) on the lower half of the fingers.
device M2 sg13_lv_nmos 90 0 0 w $series_width l 0.13 nf $middle_count \
    guard 1 conn_gates 1 viadrn +40 viasrc -40
foreach {name orient x width count} [list \
        M1 0 [expr {-$series_x}] $series_width $series_count \
        M3 h $series_x           $series_width $series_count \
        M4 0 [expr {-$shunt_x}]  $shunt_width  $shunt_count \
        M5 h $shunt_x            $shunt_width  $shunt_count] {
    device $name sg13_lv_nmos $orient $x 0 w $width l 0.13 nf $count \
        guard 1 conn_gates 1 viadrn +40 viasrc -40
}

# ============================================================================
# RF plates
# ============================================================================

# Metal2 on the via rows, doubled in Metal3. In and out run on to the side
# edges. The m1 and m2 plates join the lower halves of a series and a shunt
# switch and continue in Metal3 alone over the gate strap of M2 onto its
# halves, which get plates of their own.
set series_plate [plate_half $series_count]
set shunt_plate  [plate_half $shunt_count]
set middle_plate [plate_half $middle_count]
set plate(in)  [list [expr {-$edge}] $plate_inner \
    [expr {-$series_x + $series_plate}] $plate_outer]
set plate(sh1) [list [expr {-$shunt_x - $shunt_plate}] $plate_inner \
    [expr {-$shunt_x + $shunt_plate}] $plate_outer]
set plate(m1)  [list [expr {-$series_x - $series_plate}] -$plate_outer \
    [expr {-$shunt_x + $shunt_plate}] -$plate_inner]
set plate(m1x) [list -$plate_outer -$middle_plate -$plate_inner $middle_plate]
foreach {net mirror} {out in sh2 sh1 m2 m1 m2x m1x} {
    lassign $plate($mirror) x1 y1 x2 y2
    set plate($net) [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

foreach net {in out sh1 sh2 m1 m2 m1x m2x} {
    lassign $plate($net) x1 y1 x2 y2
    via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
        [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Metal3 bridges over the side straps of M2
rect metal3 [lindex $plate(m1) 2] -$plate_outer -$plate_inner -$plate_inner
rect metal3 $plate_inner -$plate_outer [lindex $plate(m2) 0] -$plate_inner

# ============================================================================
# Gate resistors
# ============================================================================

set resistor_top [expr {-$ring_high - $resistor_gap}]
set r1 [resistor R1 [expr {-$series_x}] $resistor_top $series_gate]
set r2 [resistor R2 0 $resistor_top $middle_gate]
set r3 [resistor R3 $series_x $resistor_top $series_gate]
set r4 [resistor R4 [expr {-$shunt_x}] $resistor_top $shunt_gate]
set r5 [resistor R5 $shunt_x $resistor_top $shunt_gate]
set pad_high [expr {[lindex $r1 0] + 0.185}]
set pad_low  [expr {[lindex $r1 0] - 0.185}]

# Lower gate strap of each upright switch straight down to the upper pad
set gate_strap [expr {-$series_width / 2.0 - 0.12}]
foreach x [list [expr {-$series_x}] $series_x [expr {-$shunt_x}] $shunt_x] {
    rect metal2 [expr {$x - 0.18}] $pad_low [expr {$x + 0.18}] $gate_strap
}

# Both side straps of M2 down to a bar over the upper pad of R2
set side_strap [expr {$series_width / 2.0 + 0.22}]
foreach x [list [expr {-$side_strap}] $side_strap] {
    rect metal2 [expr {$x - 0.1}] $pad_low [expr {$x + 0.1}] \
        [expr {-$middle_count * 0.255 + 0.1}]
}
rect metal2 [expr {-$side_strap - 0.1}] $pad_low [expr {$side_strap + 0.1}] \
    $pad_high

# ============================================================================
# Control bus
# ============================================================================

set ctl_high [expr {[lindex $r1 1] - 0.185}]
set ctl_low  [expr {$ctl_high - 0.4}]
foreach {x ends} [list [expr {-$series_x}] $r1 0 $r2 $series_x $r3 \
        [expr {-$shunt_x}] $r4 $shunt_x $r5] {
    rect metal2 [expr {$x - 0.18}] $ctl_low [expr {$x + 0.18}] \
        [expr {[lindex $ends 1] + 0.185}]
}

# ============================================================================
# Bypass cap
# ============================================================================

# Centred under M2 and over the gate resistors, whose nets are quiet, to
# save area
set cap_x 0
set cap_y [expr {$resistor_top - $bypass / 2.0 - 0.6}]
device C1 cap_cmim 0 $cap_x $cap_y w $bypass l $bypass

# ============================================================================
# Inverter and supplies
# ============================================================================

source [file join [file dirname [info script]] t_driver.tcl]

# vss: guard rings of the switches joined at their top and bottom edges
set gaps [list \
    [expr {$series_x - [ring_half $series_count] + 0.26}] \
    [expr {$shunt_x + [ring_half $shunt_count] - 0.26}] \
    [expr {$shunt_x - [ring_half $shunt_count] + 0.26}] \
    [expr {$finger_half - 0.26}]]
foreach {outer inner} $gaps {
    foreach y [list [expr {-$ring_metal - 0.16}] $ring_metal] {
        rect metal1 -$outer $y -$inner [expr {$y + 0.16}]
        rect metal1 $inner  $y $outer  [expr {$y + 0.16}]
    }
}

# vss: bottom plate of C1 down a stack and up a Metal1 strap to the ring
# bridge between M2 and M5
set ground_x [expr {$finger_half + $ring_gap / 2.0}]
set ground_y [expr {($resistor_top + $ctl_high) / 2.0}]
stack $ground_x $ground_y 1.0 1 5
rect metal1 [expr {$ground_x - 0.3}] $ground_y [expr {$ground_x + 0.3}] \
    -$ring_metal

# ============================================================================
# Pins and output
# ============================================================================

foreach net {in out m1 m2 sh1 sh2} {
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
