# ----------------------------------------------------------------------------
# pi_core.tcl   Drawing of a pi core from its size block
# ----------------------------------------------------------------------------

# Sourced by core_22.tcl and core_45.tcl after they set cell and sizes

# ============================================================================
# Floor plan
# ============================================================================

set ring_gap       1.0     ;# between the guard rings of the switches
set bus_low        -0.5    ;# ground bus, up to the rings' lower Metal1 side
set bus_high       0.26
set resistor_top   -0.9    ;# pSD of the resistors, clear of the rings' pSD
set inverter_x     1.6     ;# MP1 at -x, MN1 at +x
set stack_x        4.5     ;# vdd stack at -x, vss stack at +x

# ============================================================================
# Switches
# ============================================================================

# M3 mirrors M2 about the axis of M1 (x = 0). The drain halves carry in,
# sha and shb as in the schematic, so the larger outer source junctions
# stay off the shunt nodes.
set shunt_x [expr {($series_width + $shunt_width) / 2.0 + 1.54 + $ring_gap}]
set m1 [place_switch M1 270  0         0 $series_width $series_count]
set m2 [place_switch M2 270  -$shunt_x 0 $shunt_width  $shunt_count]
set m3 [place_switch M3 270h $shunt_x  0 $shunt_width  $shunt_count]
set top [expr {max([dict get $m1 top], [dict get $m2 top]) + 0.5}]

# RF straps to the top edge
foreach {net switch side} {in m1 left out m1 right sha m2 left shb m3 right} {
    lassign [dict get [set $switch] $side] x1 y1 x2 y2
    rect metal2 $x1 $y1 $x2 $top
    pin $net metal2 $x1 [expr {$top - 0.5}] $x2 $top
}

# ============================================================================
# Ground bus
# ============================================================================

set ring_edge [expr {$shunt_x + $shunt_width / 2.0 + 0.67}]
rect metal1 -$ring_edge $bus_low $ring_edge $bus_high
foreach {switch side} {m2 right m3 left} {
    lassign [dict get [set $switch] $side] x1 y1 x2 y2
    rect metal2 $x1 [expr {$bus_low + 0.05}] $x2 $y2
    via 1 [expr {$x1 + 0.05}] [expr {$bus_low + 0.1}] [expr {$x2 - 0.05}] \
        [expr {$bus_high - 0.1}]
}

# ============================================================================
# Gate resistors
# ============================================================================

# R2 and R3 hang under the outer gate straps, and R1 stands between the
# bypass cap and R3
set r2_x [dict get $m2 gate_left]
set r3_x [dict get $m3 gate_right]
set r1_x [expr {($bypass / 2.0 + 0.6 + $r3_x - 0.43) / 2.0}]
set r1 [resistor R1 $r1_x $resistor_top $series_gate]
set r2 [resistor R2 $r2_x $resistor_top $shunt_gate]
set r3 [resistor R3 $r3_x $resistor_top $shunt_gate]
set pad_y [lindex $r1 0]

# Each gate line covers its whole strap, whose edge is notched at the contacts
foreach {x switch} [list [dict get $m1 gate_left] $m1 \
        [dict get $m1 gate_right] $m1 $r2_x $m2 $r3_x $m3] {
    rect metal2 [expr {$x - 0.145}] [expr {$pad_y - 0.185}] \
        [expr {$x + 0.145}] [expr {2 * [dict get $switch centre] - 0.69}]
}
rect metal2 [expr {[dict get $m1 gate_left] - 0.145}] [expr {$pad_y - 0.185}] \
    [expr {$r1_x + 0.18}] [expr {$pad_y + 0.185}]

# ============================================================================
# Bypass cap
# ============================================================================

# Metal5 plate level with the resistor tops, its tab up to the ground bus
set cap_y      [expr {$resistor_top - $bypass / 2.0 - 0.6}]
set cap_bottom [expr {$cap_y - $bypass / 2.0 - 0.6}]
device C1 cap_cmim 0 0 $cap_y w $bypass l $bypass
foreach level {1 2 3 4} {
    via $level -0.6 [expr {$bus_low + 0.1}] 0.6 [expr {$bus_high - 0.1}]
}
rect metal5 -0.65 [expr {$resistor_top - 1.0}] 0.65 [expr {$bus_high - 0.05}]

# ============================================================================
# Control bus
# ============================================================================

set ctl_high [expr {min([lindex $r2 1] + 0.185, $cap_bottom - 1.0)}]
set ctl_low  [expr {$ctl_high - 0.37}]
rect metal2 [expr {$r2_x - 0.18}] $ctl_low [expr {$r3_x + 0.18}] $ctl_high
foreach {x ends} [list $r1_x $r1 $r2_x $r2 $r3_x $r3] {
    rect metal2 [expr {$x - 0.18}] $ctl_low [expr {$x + 0.18}] \
        [expr {[lindex $ends 1] + 0.185}]
}

# ============================================================================
# Inverter
# ============================================================================

# The drains step out past the upper gate pad, which grows to the Metal2
# minimum area. Each source ties to its own ring.
set well_half [expr {$pmos_width / 2.0 + 0.955}]
set inv_y     [expr {$ctl_low - 0.6 - $well_half}]
device MP1 sg13_lv_pmos 0 -$inverter_x $inv_y w $pmos_width l 0.13 nf 1 guard 1
device MN1 sg13_lv_nmos 0  $inverter_x $inv_y w $nmos_width l 0.13 nf 1 guard 1

set bit_high [expr {$inv_y - $well_half - 0.3}]
set bit_low  [expr {$bit_high - 0.4}]
rect metal2 [expr {-$inverter_x - 0.1}] $bit_low [expr {$inverter_x + 0.1}] $bit_high
foreach {x width} [list -$inverter_x $pmos_width $inverter_x $nmos_width] {
    set pad [expr {$width / 2.0 + 0.22}]
    rect metal2 [expr {$x - 1.0}] [expr {$inv_y - 0.2}] [expr {$x - 0.155}] \
        [expr {$inv_y + 0.2}]
    rect metal2 [expr {$x - 1.0}] $inv_y [expr {$x - 0.6}] $ctl_high
    rect metal2 [expr {$x - 0.1}] [expr {$inv_y + $pad - 0.145}] \
        [expr {$x + 0.1}] [expr {$inv_y + $pad + 0.6}]
    rect metal2 [expr {$x - 0.1}] $bit_high [expr {$x + 0.1}] \
        [expr {$inv_y - $pad}]
    rect metal1 [expr {$x + 0.125}] [expr {$inv_y - 0.2}] \
        [expr {$x + 0.845}] [expr {$inv_y + 0.2}]
}

# ============================================================================
# Supplies
# ============================================================================

# vdd from the top plate down to the n-tap ring of MP1
stack -$stack_x $inv_y 1.0 1 6
rect metal1 -$stack_x [expr {$inv_y - 0.3}] [expr {-$inverter_x - 0.7}] \
    [expr {$inv_y + 0.3}]
rect metal6 [expr {-$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {-$stack_x + 0.82}] [expr {$cap_y - $bypass / 2.0 + 1.5}]

# vss from the bottom plate down to the p-tap ring of MN1
stack $stack_x $inv_y 1.0 1 5
rect metal1 [expr {$inverter_x + 0.7}] [expr {$inv_y - 0.3}] $stack_x \
    [expr {$inv_y + 0.3}]
rect metal5 [expr {$stack_x - 0.5}] [expr {$inv_y - 0.55}] \
    [expr {$stack_x + 0.5}] [expr {$cap_bottom + 1.0}]

# ============================================================================
# Pins and output
# ============================================================================

pin bit metal2 [expr {-$inverter_x - 0.1}] $bit_low [expr {$inverter_x + 0.1}] \
    $bit_high
pin vdd metal6 [expr {-$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {-$stack_x + 0.82}] [expr {$inv_y + 0.82}]
pin vss metal1 -4.0 $bus_low -2.0 [expr {$bus_low + 0.4}]

select top cell
gds write $cell
quit -noprompt
