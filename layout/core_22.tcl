# ----------------------------------------------------------------------------
# core_22.tcl   Pi core of the 22.5-degree bit
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
set cell core_22
load $cell

# ============================================================================
# Sizes
# ============================================================================

set series_width   10      ;# 10 fingers of 10 um, 100 um in all
set series_count   10
set shunt_width    8       ;# 2 fingers of 8 um, 16 um in all
set shunt_count    2
set series_gate    3.44    ;# rhigh lengths at w = 0.5 um, no bend
set shunt_gate     21.5
set pmos_width     2
set nmos_width     1
set bypass         20      ;# cap_cmim side

source [file join [file dirname [info script]] pi_core.tcl]
