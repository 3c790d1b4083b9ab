# ----------------------------------------------------------------------------
# core_22.tcl   Pi core of the 22.5-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set cell core_22
load $cell

# ============================================================================
# Sizes
# ============================================================================

set series_width   10      ;# 2 units of 10 um, 30 ohm on, 2.5 fF off
set series_count   2
set shunt_width    8       ;# 2 units of 8 um, 9.2 fF off with the junction
set shunt_count    2
set series_gate    13.95   ;# rhigh at w = 0.5 um, 45.5k for 1.3 ns
set shunt_gate     17.1    ;# 55.7k for 1.3 ns
set pmos_width     2       ;# inverter into 0.08 pF of gates
set nmos_width     1
set bypass         20      ;# cap_cmim side, 0.60 pF

source [file join [file dirname [info script]] pi_core.tcl]
