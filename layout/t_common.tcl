# ----------------------------------------------------------------------------
# t_common.tcl   Switch rows, ground bars and vss columns of the T cores
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ============================================================================
# Clearances
# ============================================================================

set strap_inner   0.16     ;# gate strap over an end ring stripe, inward
set strap_outer   0.2      ;# and outward, 0.25 um clear of the plates (Mn.e)
set strap_space   0.3      ;# wide ground metal to a gate strap (Mn.e, 0.24)
set row_gap       2.4      ;# end ring stripe to end ring stripe of two rows
set bar_width     2.0      ;# ground bars, Metal2 to Metal5
set column_width  2.4      ;# vss columns at the ends, Metal2 to Metal5

# Half length of a row, end ring stripe to its centre
proc row_half {count} {
    return [expr {$count * $::unit_pitch / 2.0}]
}

# Centre of the row that follows a row of count units at x, to the right
# for a side of 1 and to the left for -1
proc next_row {x count next side} {
    return [expr {$x + $side * ([row_half $count] + $::row_gap + [row_half $next])}]
}

# ============================================================================
# Switch rows
# ============================================================================

# Row of ringed units centred on x, fingers along y about y = 0. The gate
# bars at both finger ends and a strap over each end ring stripe close a
# Metal2 frame round the plates, and both plates are doubled in Metal3.
proc switch_row {name x width count} {
    set first [expr {$x - ($count - 1) * $::unit_pitch / 2.0}]
    set row [place_units $name $first 0 $width $count]
    dict set row centre $x

    set left   [dict get $row left]
    set right  [dict get $row right]
    set top    [dict get $row gate_top]
    set bottom [dict get $row gate_bottom]
    foreach y [list $top $bottom] {
        rect metal2 [expr {$left - $::strap_outer}] [expr {$y - 0.145}] \
            [expr {$right + $::strap_outer}] [expr {$y + 0.145}]
    }
    foreach {x1 x2} [list \
            [expr {$left - $::strap_outer}] [expr {$left + $::strap_inner}] \
            [expr {$right - $::strap_inner}] [expr {$right + $::strap_outer}]] {
        rect metal2 $x1 [expr {$bottom - 0.145}] $x2 [expr {$top + 0.145}]
    }

    foreach plate {drain source} {
        lassign [dict get $row $plate] x1 y1 x2 y2
        via 2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    return $row
}

# Metal3 from a plate of one row to the same plate of the row on its right,
# over both end straps and the ground between the rows
proc bridge {left right plate} {
    lassign [dict get $left $plate] x1 y1 x2 y2
    rect metal3 $x2 $y1 [lindex [dict get $right $plate] 0] $y2
}

# rhigh under the centre of a row, its upper pad strapped up to the lower
# gate bar through a notch in the Metal2 of the ground bar. Returns the
# y of the centres of its upper and lower pads.
proc gate_resistor {name row top length} {
    set x [dict get $row centre]
    set pads [resistor $name $x $top $length]
    rect metal2 [expr {$x - 0.18}] [expr {[lindex $pads 0] - 0.185}] \
        [expr {$x + 0.18}] [expr {[dict get $row gate_bottom] + 0.145}]
    return $pads
}

# ============================================================================
# Ground
# ============================================================================

# Bar from x1 to x2 between y1 and y2 on Metal1 to Metal5, with a via
# array between each pair. Metal2 and the via1 and via2 arrays leave a
# notch round each gate strap that crosses the bar at one of the x in
# notches.
proc ground_bar {x1 y1 x2 y2 {notches {}}} {
    rect metal1 $x1 $y1 $x2 $y2
    set edges [list $x1]
    foreach x [lsort -real $notches] {
        lappend edges [expr {$x - 0.18 - $::strap_space}] \
            [expr {$x + 0.18 + $::strap_space}]
    }
    lappend edges $x2
    foreach {a b} $edges {
        foreach level {1 2} {
            via $level [expr {$a + 0.05}] [expr {$y1 + 0.05}] \
                [expr {$b - 0.05}] [expr {$y2 - 0.05}]
        }
    }
    foreach level {3 4} {
        via $level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# Metal1 and Metal2 between the end ring stripes of two neighbouring rows,
# under the Metal3 bridges of the RF plates
proc ground_gap {left right y1 y2} {
    set x1 [dict get $left right]
    set x2 [dict get $right left]
    rect metal1 $x1 $y1 $x2 $y2
    via 1 [expr {$x1 + $::strap_outer + $::strap_space + 0.05}] \
        [expr {$y1 + 0.05}] \
        [expr {$x2 - $::strap_outer - $::strap_space - 0.05}] \
        [expr {$y2 - 0.05}]
}

# Bars over and under a list of rows, Metal1 and Metal2 between them and a
# vss column at each end, out to the full bar height. The bottom bar lets
# the gate strap of every row through. Returns the x of the outer edges of
# the columns (west, east) and the y of the bars' inner and outer edges.
proc ground_frame {rows} {
    set first [lindex $rows 0]
    set last  [lindex $rows end]
    set ring_top  [dict get $first ring_top]
    set inner [expr {$ring_top + 0.08}]
    set outer [expr {$inner + $::bar_width}]
    set reach [expr {$::strap_outer + $::strap_space + $::column_width}]
    set west  [expr {[dict get $first left] - $reach}]
    set east  [expr {[dict get $last right] + $reach}]

    set notches {}
    foreach row $rows {
        lappend notches [dict get $row centre]
    }
    ground_bar $west $inner $east $outer
    ground_bar $west -$outer $east -$inner $notches

    # Metal1 of the bars down onto the ring stripes
    rect metal1 $west [expr {$ring_top - 0.08}] $east $inner
    rect metal1 $west -$inner $east [expr {-$ring_top + 0.08}]

    foreach left [lrange $rows 0 end-1] right [lrange $rows 1 end] {
        ground_gap $left $right -$inner $inner
    }

    foreach {x1 ring} [list $west [dict get $first left] \
            [expr {$east - $::column_width}] [dict get $last right]] {
        set x2 [expr {$x1 + $::column_width}]
        ground_bar $x1 -$outer $x2 $outer
        rect metal1 [expr {min($x1, $ring)}] -$outer [expr {max($x2, $ring)}] \
            $outer
    }
    return [dict create west $west east $east inner $inner outer $outer]
}

# Both vss columns go on down to y on Metal3 to Metal5, to meet the driver
# strap, and carry a vss pin on Metal5 over their full height
proc vss_columns {frame y} {
    set outer [dict get $frame outer]
    foreach x1 [list [dict get $frame west] \
            [expr {[dict get $frame east] - $::column_width}]] {
        set x2 [expr {$x1 + $::column_width}]
        foreach level {3 4} {
            via $level [expr {$x1 + 0.05}] [expr {$y + 0.05}] \
                [expr {$x2 - 0.05}] [expr {-$outer - 0.05}]
        }
        pin vss metal5 $x1 $y $x2 $outer
    }
}

# Lower pad of each gate resistor down to the control bus, which runs
# under the lowest pad. Takes row and pads pairs, and returns the bus's
# lower and upper y and its left and right x.
proc control_straps {pairs} {
    set lowest {}
    foreach {row pads} $pairs {
        lappend lowest [lindex $pads 1]
    }
    set high [expr {[tcl::mathfunc::min {*}$lowest] - 0.185}]
    set low  [expr {$high - 0.4}]
    set xs {}
    foreach {row pads} $pairs {
        set x [dict get $row centre]
        lappend xs $x
        rect metal2 [expr {$x - 0.18}] $low [expr {$x + 0.18}] \
            [expr {[lindex $pads 1] + 0.185}]
    }
    return [list $low $high [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]]
}
