# ----------------------------------------------------------------------------
# core_11.tcl   Shunt switch core of the 11.25-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] t_common.tcl]
set cell core_11
load $cell

# ============================================================================
# Sizes
# ============================================================================

set unit_width     10      ;# finger of every switch unit
set shunt_count    6       ;# M1: off-capacitance against the 1.0 nH spiral
set shunt_gate     4.56    ;# rhigh at w = 0.5 um, tau 1.3 ns on 6 units
set pmos_width     4       ;# 2 fingers, 8 um in all
set pmos_count     2
set nmos_width     4
set bypass         20      ;# cap_cmim side

# ============================================================================
# Switch
# ============================================================================

# sig on the drain plate under the fingers, sh on the source plate
set m1 [switch_row M1 0 $unit_width $shunt_count]

# ============================================================================
# Ground
# ============================================================================

set frame [ground_frame [list $m1]]
set west  [dict get $frame west]

# ============================================================================
# Gate resistor
# ============================================================================

set resistor_top [expr {-[dict get $frame outer] - 0.4}]
set r1 [gate_resistor R1 $m1 $resistor_top $shunt_gate]
lassign [control_straps [list $m1 $r1]] ctl_low ctl_high bus_left bus_right

# ============================================================================
# Bypass cap and driver
# ============================================================================

# The row is narrower than the driver, so the driver stands west of the
# gate strap and C1 east of it (widths as t_driver.tcl places them)
set well_half    [expr {$pmos_count * 0.255 + 0.97}]
set driver_width [expr {1.64 + 2 * $well_half + 1.945 + 1.9}]
set driver_left  [expr {-0.5 - $driver_width - 0.3}]
set cap_x [expr {1.0 + $bypass / 2.0}]
set cap_y [expr {-[dict get $frame outer] - 1.0 - $bypass / 2.0 - 0.6}]
device C1 cap_cmim 0 $cap_x $cap_y w $bypass l $bypass

source [file join [file dirname [info script]] t_driver.tcl]

stack $cap_x $driver_ground 2.0 3 5

# ============================================================================
# Pins
# ============================================================================

pin sig metal3 {*}[dict get $m1 drain]
pin sh  metal3 {*}[dict get $m1 source]
pin bit metal2 [expr {$pmos_x - 0.2}] $bit_low [expr {$nmos_x + 0.2}] $bit_high
pin vdd metal6 [expr {$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$stack_x + 0.82}] [expr {$inv_y + 0.82}]
vss_columns $frame [expr {$driver_ground - 0.5}]

select top cell
gds write $cell
quit -noprompt
