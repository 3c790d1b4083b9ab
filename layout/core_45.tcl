# ----------------------------------------------------------------------------
# core_45.tcl   Pi core of the 45-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set cell core_45
load $cell

# ============================================================================
# Sizes
# ============================================================================

set series_width   10      ;# 10 units of 10 um, 6.0 ohm on, 13 fF off
set series_count   10
set shunt_width    10      ;# 3 units of 10 um, 17 fF off with the junction
set shunt_count    3
set series_gate    2.71    ;# rhigh at w = 0.5 um, 9.1k for 1.3 ns
set shunt_gate     9.26    ;# 30.3k for 1.3 ns
set pmos_width     4       ;# inverter into 0.23 pF of gates
set nmos_width     2
set bypass         20      ;# cap_cmim side, 0.60 pF

source [file join [file dirname [info script]] pi_core.tcl]
