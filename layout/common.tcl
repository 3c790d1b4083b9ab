# ----------------------------------------------------------------------------
# common.tcl   Paint, via, device and pin helpers for the cores
# ----------------------------------------------------------------------------

# Every coordinate is in um, snapped to the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# ============================================================================
# Vias
# ============================================================================

# Magic cuts a via box 5 nm inside its edge (100 nm for TopVia1), so a box
# under 0.2 um holds no cut. The metals grow 50 nm past the box for the end
# rule, and TopMetal1 grows 0.32 um to enclose TopVia1 by 0.42 um.
proc via {level x1 y1 x2 y2} {
    set upper [expr {$level + 1}]
    set grow  [expr {$level == 5 ? 0.32 : 0.05}]
    rect metal$level [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] \
        [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal$upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
        [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect via$level $x1 $y1 $x2 $y2
}

# Square stack of vias from metal $from up to metal $to
proc stack {x y size from to} {
    set half [expr {$size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        via $level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ============================================================================
# Kit devices
# ============================================================================

# The kit's generator draws each device centred on its own origin, and
# leaves its own cell in edit, so the core is loaded again before placing
proc device {name type orient x y args} {
    set generated [magic::gencell_makecell sg13g2::$type {*}$args]
    load $::cell
    box values 0 0 0 0
    getcell $generated $orient child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
}

# Switch turned so that its fingers run along x, with the bottom of its
# guard ring at y. Orientation 270 puts the drain half on the left, and
# 270h mirrors it. Each half of the fingers carries its own source or
# drain vias (viasrc -40, viadrn +40), so a plate over each half joins
# them. Returns the centre, the top of the ring, the two plates and the
# x of the two gate straps.
#
# Contacts cover 70 % of each finger (diffcov 70), because the Metal1
# between neighbouring source and drain fingers is most of the wiring
# capacitance, and full contacts raise the drain-source part by a third.
# The generator then leaves the vias past the contacts on bare Metal1
# (V1.c), so each via half gets Metal1 of contact width.
proc place_switch {name orient x y width count} {
    set across [expr {$count * 0.255}]
    set centre [expr {$y + $across + 0.69}]
    device $name sg13_lv_nmos $orient $x $centre w $width l 0.13 nf $count \
        guard 1 conn_gates 1 viadrn +40 viasrc -40 diffcov 70
    set outer [expr {$width / 2.0 - 0.235}]
    set inner [expr {0.1 * $width + 0.18}]
    set low   [expr {$centre - $across - 0.1}]
    set high  [expr {$centre + $across + 0.1}]
    set gate  [expr {$width / 2.0 + 0.22}]

    for {set finger 0} {$finger <= $count} {incr finger} {
        set row  [expr {$centre + ($finger - $count / 2.0) * 0.51}]
        set side [expr {(($finger % 2 == 1) == ($orient eq "270")) ? -1 : 1}]
        rect metal1 [expr {$x + $side * $outer}] [expr {$row - 0.13}] \
            [expr {$x + $side * $inner}] [expr {$row + 0.13}]
    }

    return [dict create centre $centre top [expr {$centre + $across + 0.69}] \
        left  [list [expr {$x - $outer}] $low [expr {$x - $inner}] $high] \
        right [list [expr {$x + $inner}] $low [expr {$x + $outer}] $high] \
        gate_left [expr {$x - $gate}] gate_right [expr {$x + $gate}]]
}

# Straight rhigh with the top of its pSD at y. Returns the y of the
# centres of its upper and lower end pads.
proc resistor {name x y length} {
    set centre [expr {$y - $length / 2.0 - 0.61}]
    device $name rhigh 0 $x $centre w 0.5 l $length bar 0 guard 0
    return [list [expr {$centre + $length / 2.0 + 0.24}] \
        [expr {$centre - $length / 2.0 - 0.24}]]
}

# ============================================================================
# Pins
# ============================================================================

proc pin {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}

# ============================================================================
# Generated switch outline
# ============================================================================

# Generated switches: fingers at a 0.51 um pitch, guard ring pSD 0.69 um
# past the outer contact columns and 0.77 um past the finger ends, ring
# Metal1 from 0.51 to 0.67 um past the finger ends
proc ring_half  {count} { return [expr {$count * 0.255 + 0.69}] }
proc plate_half {count} { return [expr {$count * 0.255 + 0.1}] }
