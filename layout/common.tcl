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
# Ringed single-finger units
# ============================================================================

# Each unit is one finger inside its own substrate ring, so the kit's RF
# card reads the drawn switch exactly as sign-off simulates it. Neighbours
# stand one ring pitch apart, so that the side stripes of their rings
# coincide and every finger has a tap stripe on each side. The fingers run
# along y. Drain vias sit on the lower half of each finger and source vias
# on the upper half (viadrn +40, viasrc -40), so one plate over each half
# joins every unit of the array.
set unit_pitch 1.53

# Places count units of one finger width with the first unit's centre at
# x and the array's centre at y, and returns the array's extent, the drain
# and source plates, the y of the gate bars and the ring stripes. With
# orient v every unit is turned upside down, so that the row mirrors an
# upright one about a horizontal axis and the drain plate is the upper one.
proc place_units {name x y width count {orient 0}} {
    set unit [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l 0.13 \
        nf 1 guard 1 conn_gates 1 viadrn +40 viasrc -40]
    load $::cell
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set centre [expr {$x + $index * $::unit_pitch}]
        box values 0 0 0 0
        getcell $unit $orient child 0 0 parent [on_grid $centre] [on_grid $y]
        identify ${name}_$index
        lappend units $centre
    }
    set last  [expr {$x + ($count - 1) * $::unit_pitch}]
    set outer [expr {$width / 2.0 - 0.23}]
    set inner 0.82
    set drain  [list [expr {$x - 0.355}] [expr {$y - $outer}] \
        [expr {$last + 0.355}] [expr {$y - $inner}]]
    set source [list [expr {$x - 0.355}] [expr {$y + $inner}] \
        [expr {$last + 0.355}] [expr {$y + $outer}]]
    if {$orient eq "v"} {
        lassign [list $source $drain] drain source
    }
    return [dict create units $units left [expr {$x - 0.765}] \
        right [expr {$last + 0.765}] drain $drain source $source \
        gate_top [expr {$y + $width / 2.0 + 0.22}] \
        gate_bottom [expr {$y - $width / 2.0 - 0.22}] \
        ring_top [expr {$y + $width / 2.0 + 0.59}] \
        ring_bottom [expr {$y - $width / 2.0 - 0.59}]]
}
