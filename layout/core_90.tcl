# ----------------------------------------------------------------------------
# core_90.tcl   T core of the 90-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] t_common.tcl]
set cell core_90
load $cell

# ============================================================================
# Sizes
# ============================================================================

set unit_width     10      ;# finger of every switch unit
set series_count   12      ;# M1, M2: on resistance of the arms
set shunt_count    9       ;# M3: off-capacitance, the T's shunt capacitor
set series_gate    4.4     ;# rhigh at w = 0.5 um, tau 2.5 ns on 12 units
set shunt_gate     5.9     ;# tau 2.5 ns on 9 units
set pmos_width     4       ;# 2 fingers, 8 um in all
set pmos_count     2
set nmos_width     4
set bypass         26      ;# cap_cmim side, 1.01 pF

# ============================================================================
# Switches
# ============================================================================

# M3 stands on x = 0 and M2 mirrors M1 about it. Every row has mid on its
# drain plate, under the fingers, and in, shm and out on the source plates.
set m3 [switch_row M3 0 $unit_width $shunt_count]
set m1 [switch_row M1 [next_row 0 $shunt_count $series_count -1] \
    $unit_width $series_count]
set m2 [switch_row M2 [next_row 0 $shunt_count $series_count 1] \
    $unit_width $series_count]

# mid in Metal3 from row to row
bridge $m1 $m3 drain
bridge $m3 $m2 drain

# ============================================================================
# Ground
# ============================================================================

set frame [ground_frame [list $m1 $m3 $m2]]
set west  [dict get $frame west]

# ============================================================================
# Gate resistors
# ============================================================================

set resistor_top [expr {-[dict get $frame outer] - 0.4}]
set r1 [gate_resistor R1 $m1 $resistor_top $series_gate]
set r2 [gate_resistor R2 $m2 $resistor_top $series_gate]
set r3 [gate_resistor R3 $m3 $resistor_top $shunt_gate]
lassign [control_straps [list $m1 $r1 $m2 $r2 $m3 $r3]] \
    ctl_low ctl_high bus_left bus_right

# ============================================================================
# Bypass cap and driver
# ============================================================================

# C1 on the axis under the resistors, whose nets are quiet
set cap_x 0
set cap_y [expr {-[dict get $frame outer] - 1.0 - $bypass / 2.0 - 0.6}]
device C1 cap_cmim 0 $cap_x $cap_y w $bypass l $bypass

set driver_left [expr {$west + $column_width + 0.3}]
source [file join [file dirname [info script]] t_driver.tcl]

# vss: bottom plate of C1 down a stack on the axis onto the driver strap
stack $cap_x $driver_ground 2.0 3 5

# ============================================================================
# Pins and output
# ============================================================================

pin in  metal3 {*}[dict get $m1 source]
pin out metal3 {*}[dict get $m2 source]
pin mid metal3 {*}[dict get $m3 drain]
pin shm metal3 {*}[dict get $m3 source]
pin bit metal2 [expr {$pmos_x - 0.2}] $bit_low [expr {$nmos_x + 0.2}] $bit_high
pin vdd metal6 [expr {$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$stack_x + 0.82}] [expr {$inv_y + 0.82}]
vss_columns $frame [expr {$driver_ground - 0.5}]

select top cell
gds write $cell
quit -noprompt
