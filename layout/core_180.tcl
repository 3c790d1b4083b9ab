# ----------------------------------------------------------------------------
# core_180.tcl   Two-T core of the 180-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] t_common.tcl]
set cell core_180
load $cell

# ============================================================================
# Sizes
# ============================================================================

set unit_width     10      ;# finger of every switch unit
set series_count   10      ;# M1, M3: on resistance of the outer arms
set middle_count   9       ;# M2: the middle arm, nearest to resonance
set shunt_count    9       ;# M4, M5: off-capacitance, the shunt capacitors
set series_gate    5.28    ;# rhigh at w = 0.5 um, tau 2.5 ns on 10 units
set middle_gate    5.88    ;# tau 2.5 ns on 9 units
set shunt_gate     5.88    ;# tau 2.5 ns on 9 units
set pmos_width     4       ;# 3 fingers, 12 um in all
set pmos_count     3
set nmos_width     6
set bypass         26      ;# cap_cmim side, 1.01 pF

# ============================================================================
# Switches
# ============================================================================

# M2 stands on x = 0, with M1 and M4 to its left and M3 and M5 mirroring
# them. The nets turn with the core about its centre: m1 runs on the drain
# plates of M4, M1 and M2 and m2 on the source plates of M2, M3 and M5, so
# in and sh1 sit on source plates and out and sh2 on drain plates.
set m2 [switch_row M2 0 $unit_width $middle_count]
set input_x [next_row 0 $middle_count $series_count -1]
set output_x [next_row 0 $middle_count $series_count 1]
set m1 [switch_row M1 $input_x $unit_width $series_count]
set m3 [switch_row M3 $output_x $unit_width $series_count]
set m4 [switch_row M4 [next_row $input_x $series_count $shunt_count -1] \
    $unit_width $shunt_count]
set m5 [switch_row M5 [next_row $output_x $series_count $shunt_count 1] \
    $unit_width $shunt_count]

# m1 and m2 in Metal3 from row to row
bridge $m4 $m1 drain
bridge $m1 $m2 drain
bridge $m2 $m3 source
bridge $m3 $m5 source

# ============================================================================
# Ground
# ============================================================================

set frame [ground_frame [list $m4 $m1 $m2 $m3 $m5]]
set west  [dict get $frame west]

# ============================================================================
# Gate resistors
# ============================================================================

set resistor_top [expr {-[dict get $frame outer] - 0.4}]
set r1 [gate_resistor R1 $m1 $resistor_top $series_gate]
set r2 [gate_resistor R2 $m2 $resistor_top $middle_gate]
set r3 [gate_resistor R3 $m3 $resistor_top $series_gate]
set r4 [gate_resistor R4 $m4 $resistor_top $shunt_gate]
set r5 [gate_resistor R5 $m5 $resistor_top $shunt_gate]
lassign [control_straps [list $m1 $r1 $m2 $r2 $m3 $r3 $m4 $r4 $m5 $r5]] \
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
pin out metal3 {*}[dict get $m3 drain]
pin m1  metal3 {*}[dict get $m1 drain]
pin m2  metal3 {*}[dict get $m3 source]
pin sh1 metal3 {*}[dict get $m4 source]
pin sh2 metal3 {*}[dict get $m5 drain]
pin bit metal2 [expr {$pmos_x - 0.2}] $bit_low [expr {$nmos_x + 0.2}] $bit_high
pin vdd metal6 [expr {$stack_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$stack_x + 0.82}] [expr {$inv_y + 0.82}]
vss_columns $frame [expr {$driver_ground - 0.5}]

select top cell
gds write $cell
quit -noprompt
