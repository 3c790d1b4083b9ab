# ----------------------------------------------------------------------------
# core_45.tcl   Pi core of the 45-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set cell core_45
load $cell

# ============================================================================
# Sizes
# ============================================================================

set series_width   10      ;# 20 fingers of 10 um, 200 um in all
set series_count   20
set shunt_width    10      ;# 4 fingers of 10 um, 40 um in all
set shunt_count    4
set series_gate    1.72    ;# rhigh lengths at w = 0.5 um, no bend
set shunt_gate     8.58
set pmos_width     4
set nmos_width     2
set bypass         20      ;# cap_cmim side

source [file join [file dirname [info script]] pi_core.tcl]
