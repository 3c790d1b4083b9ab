# ----------------------------------------------------------------------------
# pi_core.tcl   Drawing of a pi core from its size block
# ----------------------------------------------------------------------------

# Sourced by core_22.tcl and core_45.tcl after they set cell and sizes

# ============================================================================
# Floor plan
# ============================================================================

# The three unit rows are stacked along y with their first units at x = 0.
# M1 is centred on the core's axis y = 0, M2 lies below it and M3 above it
# as its mirror image, so in, sha and the lower vss pin mirror out, shb and
# the upper one. The RF nets leave on the left edge. The gates leave on the
# right, across the ground spine, to the resistors and the driver.
set bar            2.0     ;# ground bar beyond a ring, and bridge between rows
set rf_edge        -1.5    ;# RF pins, just clear of the ring implant
set spine_width    3.0
set line_half      0.185   ;# gate and control lines, 0.37 um
set pad_gap        1.2     ;# inner pads of R2 and R3, off the axis

set series_half [expr {$series_width / 2.0 + 0.67}]
set shunt_half  [expr {$shunt_width / 2.0 + 0.67}]
set shunt_y     [expr {$series_half + $bar + $shunt_half}]
set array_top   [expr {$shunt_y + $shunt_half + $bar}]

# ============================================================================
# Switches
# ============================================================================

set m1 [place_units M1 0 0 $series_width $series_count]
set m2 [place_units M2 0 [expr {-$shunt_y}] $shunt_width $shunt_count]
set m3 [place_units M3 0 $shunt_y $shunt_width $shunt_count v]

set ring_end [expr {max([dict get $m1 right], [dict get $m2 right]) + 0.08}]
set spine_x  [expr {$ring_end + 1.3}]
set spine_right [expr {$spine_x + $spine_width}]

# Metal2 stays on the via rows and a Metal3 plate joins them. A Metal2
# plate over the half would also cover the other terminal's contact
# column, which added 0.12 fF per unit between drain and source.
proc plate {switch terminal} {
    lassign [dict get $switch $terminal] x1 y1 x2 y2
    set column [expr {$terminal eq "drain" ? -0.255 : 0.255}]
    foreach unit [dict get $switch units] {
        set x [expr {$unit + $column}]
        via 2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] \
            [expr {$y2 - 0.05}]
    }
    rect metal3 $x1 $y1 $x2 $y2
}

foreach switch {m1 m2 m3} {
    plate [set $switch] drain
    plate [set $switch] source
}

# RF plates run on to the left edge in Metal3 alone, so that no stub
# covers the contact column of the first unit
set rf [dict create in [dict get $m1 drain] out [dict get $m1 source] \
    sha [dict get $m2 source] shb [dict get $m3 source]]
dict for {net box} $rf {
    lassign $box x1 y1 x2 y2
    rect metal3 $rf_edge $y1 $x1 $y2
}

# The outer plates of the shunts are vss. Metal3 to Metal5 carry them over
# the gate bar into the ground bar and the pin beyond the ring.
foreach {switch side} {m2 -1 m3 1} {
    lassign [dict get [set $switch] drain] x1 y1 x2 y2
    foreach level {3 4} {
        via $level [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] \
            [expr {$y2 - 0.1}]
    }
    set ring [expr {$side * ($shunt_y + $shunt_half)}]
    foreach level {3 4 5} {
        rect metal$level $x1 [expr {min($y1, $ring)}] $x2 [expr {max($y2, $ring)}]
    }
}

# ============================================================================
# Ground bars and spine
# ============================================================================

# Band of stacked metals from metal1 up to metal top, a via array between
# each pair. Metal1 also covers the ring stripes at its ends.
proc band {x1 y1 x2 y2 top {stripe_low 0} {stripe_high 0}} {
    rect metal1 $x1 [expr {$y1 - $stripe_low}] $x2 [expr {$y2 + $stripe_high}]
    for {set level 2} {$level <= $top} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level 1} {$level < $top} {incr level} {
        via $level [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] \
            [expr {$y2 - 0.1}]
    }
}

set band_left [expr {[dict get $m1 left] - 0.08}]
set lower_ring [expr {-$shunt_y + $shunt_half}]
band $band_left [expr {-$array_top}] $spine_right [expr {-$shunt_y - $shunt_half}] \
    5 0 0.16
band $band_left $lower_ring $spine_right -$series_half 4 0.16 0.16
band $band_left $series_half $spine_right [expr {-$lower_ring}] 4 0.16 0.16
band $band_left [expr {$shunt_y + $shunt_half}] $spine_right $array_top 5 0.16 0

# The spine joins the bars on every metal up to Metal5. Its Metal2 is cut
# where the gate lines cross.
set gaps [lsort -real [list [expr {-$shunt_y}] 0 $shunt_y]]
foreach level {1 3 4 5} {
    rect metal$level $spine_x [expr {-$array_top}] $spine_right $array_top
}
foreach level {3 4} {
    via $level [expr {$spine_x + 0.1}] [expr {-$array_top + 0.1}] \
        [expr {$spine_right - 0.1}] [expr {$array_top - 0.1}]
}
set low [expr {-$array_top}]
foreach high [concat $gaps $array_top] {
    set end [expr {$high == $array_top ? $high : $high - $line_half - 0.3}]
    foreach level {1 2} {
        via $level [expr {$spine_x + 0.1}] [expr {$low + 0.1}] \
            [expr {$spine_right - 0.1}] [expr {$end - 0.1}]
    }
    set low [expr {$high + $line_half + 0.3}]
}

# ============================================================================
# Gates
# ============================================================================

# Both gate bars of a row end in a joiner beyond its right ring stripe
foreach switch {m1 m2 m3} {
    set joiner [expr {[dict get [set $switch] right] + 0.3}]
    set first  [lindex [dict get [set $switch] units] 0]
    foreach end {gate_top gate_bottom} {
        set y [dict get [set $switch] $end]
        rect metal2 [expr {$first - 0.255}] [expr {$y - 0.145}] \
            [expr {$joiner + 0.3}] [expr {$y + 0.145}]
    }
    rect metal2 $joiner [expr {[dict get [set $switch] gate_bottom] - 0.145}] \
        [expr {$joiner + 0.3}] [expr {[dict get [set $switch] gate_top] + 0.145}]
    dict set $switch joiner $joiner
}

# R2 and R3 share the first column, each with its gate pad next to the
# axis, and R1 stands in the second with its gate pad on the axis
set jog_x     [expr {$spine_right + 0.6}]
set column1   [expr {$jog_x + 1.2}]
set column2   [expr {$column1 + 1.6}]
set ctl_x     [expr {$column2 + 1.2}]
set r1 [resistor R1 $column2 0.37 $series_gate]
set r2 [resistor R2 $column1 [expr {-$pad_gap + 0.37}] $shunt_gate]
set r3 [resistor R3 $column1 [expr {$pad_gap + $shunt_gate + 0.85}] $shunt_gate]
if {[lindex $r2 1] > [lindex $r1 1] - 0.8} {
    error "R2 is too short to pass under R1 to the control line"
}

proc hline {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - $::line_half}] \
        [expr {max($x1, $x2) + 0.18}] [expr {$y + $::line_half}]
}
proc vline {x y1 y2} {
    rect metal2 [expr {$x - 0.18}] [expr {min($y1, $y2) - $::line_half}] \
        [expr {$x + 0.18}] [expr {max($y1, $y2) + $::line_half}]
}

hline [dict get $m1 joiner] $column2 0
foreach {switch pad} [list m2 [lindex $r2 0] m3 [lindex $r3 1]] {
    set y [expr {([dict get [set $switch] gate_top] + \
        [dict get [set $switch] gate_bottom]) / 2.0}]
    hline [dict get [set $switch] joiner] $jog_x $y
    vline $jog_x $y $pad
    hline $jog_x $column1 $pad
}

# ============================================================================
# Control line
# ============================================================================

set ctl_ends [list [lindex $r1 1] [lindex $r2 1] [lindex $r3 0]]
hline $column2 $ctl_x [lindex $r1 1]
hline $column1 $ctl_x [lindex $r2 1]
hline $column1 $ctl_x [lindex $r3 0]

# ============================================================================
# Bypass cap and inverter
# ============================================================================

# The cap stands in the top right corner over the resistors, and the
# inverter under it. Both return to the lower vss pin by their own Metal5
# strap. The cap's Metal5 plate, wider than 10 um, keeps 0.8 um from the
# spine beside it, over the kit's 0.6 um for such a plate (Mn.f); the two
# are one vss polygon, joined by the strap below the cap.
set cap_half   [expr {$bypass / 2.0 + 0.6}]
set inverter_x [expr {$spine_right + 0.8 + $cap_half}]
set cap_y      [expr {$array_top - 0.2 - $cap_half}]
set cap_bottom [expr {$cap_y - $cap_half}]
device C1 cap_cmim 0 $inverter_x $cap_y w $bypass l $bypass

set ctl_y      [expr {$cap_bottom - 1.0 - $line_half}]
set ctl_high   [expr {$ctl_y + $line_half}]
set ctl_low    [expr {$ctl_y - $line_half}]
set well_half  [expr {$pmos_width / 2.0 + 0.955}]
set inv_y      [expr {$ctl_low - 0.6 - $well_half}]
set pmos_x     [expr {$inverter_x - 1.6}]
set nmos_x     [expr {$inverter_x + 1.6}]
set stack_x    4.5
device MP1 sg13_lv_pmos 0 $pmos_x $inv_y w $pmos_width l 0.13 nf 1 guard 1
device MN1 sg13_lv_nmos 0 $nmos_x $inv_y w $nmos_width l 0.13 nf 1 guard 1

lappend ctl_ends $ctl_y
hline $ctl_x [expr {$nmos_x - 0.78}] $ctl_y
vline $ctl_x [tcl::mathfunc::min {*}$ctl_ends] [tcl::mathfunc::max {*}$ctl_ends]

# The drains step out past the upper gate pad, which grows to the Metal2
# minimum area. Each source ties to its own ring.
set bit_high [expr {$inv_y - $well_half - 0.3}]
set bit_low  [expr {$bit_high - 0.4}]
rect metal2 [expr {$pmos_x - 0.1}] $bit_low [expr {$nmos_x + 0.1}] $bit_high
foreach {x width} [list $pmos_x $pmos_width $nmos_x $nmos_width] {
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

# vdd from the top plate down to the n-tap ring of MP1
set vdd_x [expr {$inverter_x - $stack_x}]
stack $vdd_x $inv_y 1.0 1 6
rect metal1 $vdd_x [expr {$inv_y - 0.3}] [expr {$pmos_x - 0.7}] \
    [expr {$inv_y + 0.3}]
rect metal6 [expr {$vdd_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$vdd_x + 0.82}] [expr {$cap_bottom + 1.5}]

# vss from the p-tap ring of MN1 and the bottom plate down to the far end
# of the lower pin
set vss_x [expr {$inverter_x + $stack_x}]
stack $vss_x $inv_y 1.0 1 5
rect metal1 [expr {$nmos_x + 0.7}] [expr {$inv_y - 0.3}] $vss_x \
    [expr {$inv_y + 0.3}]
rect metal5 [expr {$vss_x - 0.5}] [expr {-$array_top}] \
    [expr {$vss_x + 0.5}] [expr {$cap_bottom + 1.0}]
rect metal5 $spine_right [expr {-$array_top}] [expr {$vss_x + 0.5}] \
    [expr {-$array_top + $bar}]

# ============================================================================
# Pins and output
# ============================================================================

dict for {net box} $rf {
    lassign $box x1 y1 x2 y2
    pin $net metal3 $rf_edge $y1 [expr {$rf_edge + 0.5}] $y2
}
pin bit metal2 [expr {$pmos_x - 0.1}] $bit_low [expr {$nmos_x + 0.1}] $bit_high
pin vdd metal6 [expr {$vdd_x - 0.82}] [expr {$inv_y - 0.82}] \
    [expr {$vdd_x + 0.82}] [expr {$inv_y + 0.82}]
pin vss metal5 $band_left [expr {-$array_top}] [expr {$vss_x + 0.5}] \
    [expr {-$array_top + $bar}]
pin vss metal5 $band_left [expr {$array_top - $bar}] $spine_right $array_top

select top cell
gds write $cell
quit -noprompt
