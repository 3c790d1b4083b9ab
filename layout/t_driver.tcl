# ----------------------------------------------------------------------------
# t_driver.tcl   Inverter, control bus and driver supplies of a T core
# ----------------------------------------------------------------------------

# Sourced by core_90.tcl and core_180.tcl once the gate resistors, the
# control bus straps and C1 are placed

# ============================================================================
# Inverter
# ============================================================================

# vdd stack, MP1 and MN1 side by side under the control bus. Both devices
# have drain vias on the lower half and source vias on the upper half.
set well_half [expr {$pmos_count * 0.255 + 0.97}]
set stack_x   [expr {$driver_left + 0.82}]
set pmos_x    [expr {$stack_x + 0.82 + 0.6 + $well_half}]
set nmos_x    [expr {$pmos_x + $well_half + 1.0 + 0.945}]
set inv_half  [expr {max($pmos_width / 2.0 + 1.05, $nmos_width / 2.0 + 0.77)}]
set inv_y     [expr {$ctl_low - 0.8 - $inv_half}]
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

# ============================================================================
# Control bus
# ============================================================================

rect metal2 [expr {min($riser - 0.2, $bus_left)}] $ctl_low $bus_right $ctl_high

# Lower gate straps down to the bit bus. The upper strap of MN1 is left
# alone, so it is grown to the Metal2 minimum area.
set bit_high [expr {$inv_y - $inv_half - 0.3}]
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

# vss: MN1 source and p-tap ring onto the driver strap, a Metal3 bar that
# runs over the inverter and clear of the vdd stack to the left vss column.
# It carries no RF current, which returns along the ground bars.
set strap_x       [expr {$nmos_x + 1.9}]
set source_low    [expr {$inv_y + $nmos_inner}]
set driver_ground [expr {$inv_y + 1.5}]
rect metal2 [expr {$nmos_x + 0.155}] [expr {$source_low - 0.05}] \
    [expr {$strap_x}] [expr {$source_low + 0.45}]
via 1 [expr {$nmos_x + 0.85}] $source_low [expr {$nmos_x + 1.3}] \
    [expr {$source_low + 0.4}]
rect metal1 [expr {$nmos_x + 0.8}] [expr {$source_low - 0.05}] \
    [expr {$nmos_x + 1.35}] [expr {$source_low + 0.45}]
via 2 [expr {$nmos_x + 0.3}] $source_low [expr {$strap_x - 0.05}] \
    [expr {$source_low + 0.4}]
rect metal3 [expr {$nmos_x + 0.25}] [expr {$source_low - 0.05}] $strap_x \
    [expr {$driver_ground + 0.5}]
rect metal3 [expr {$west + 0.05}] [expr {$driver_ground - 0.5}] \
    [expr {$cap_x + 1.05}] [expr {$driver_ground + 0.5}]
