# Drawing primitives of the layout scripts

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Draw a via centred on x y; stretch n or e lengthens both metals that way
proc via {level x y {stretch ""}} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    if {$level == 1 && $stretch ne ""} {
        paint via1
        foreach side [dict get {n {n s} e {e w}} $stretch] {
            box grow $side 0.05um
        }
        paint m1
        paint m2
    } else {
        sky130::via${level}_draw
    }
}

# Draw a metal1 pad of a via's size centred on x y
# A gate contact's own pad is under the minimum metal1 area at short L.
proc pad {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Generate a kit device
proc generate {type params} {
    magic::gencell_makecell sky130::$type {*}$params
}

# Place a generated cell with its origin at x y
proc place {inst gencell x y {orientation ""}} {
    box values 0 0 0 0
    getcell $gencell {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $inst
}

# Place a kit device of fixed layout with its lower left corner at the box
# Such devices (the bipolars) come from the kit's own cells, which the
# gencell wrapper leaves empty, so their draw procedure is called here.
proc fixed {inst type params} {
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    identify $inst
}

# Ring centre line of a generated cell, relative to its origin
proc ring_box {gencell} {
    lmap value [cellname list property $gencell FIXED_BBOX] {magic::i2u $value}
}

# Fingers of a MOS device placed at cx y
# The kit generator puts a contact strip beside each finger and a gate
# contact above and below it, each finger on its own diffusion. nets holds
# the left strip, right strip and gate of each finger in turn. Each finger
# is returned as its centre x, both strips' x, the upper and lower gate
# contacts' y, and its three nets.
proc mos_fingers {type params cx y nets} {
    set full [dict merge {nf 1} $params]
    dict with full {}
    set pitch [expr {$l + 0.86}]
    set strip [expr {$l / 2.0 + 0.145}]
    set above [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set fingers {}
    for {set finger 0} {$finger < $nf} {incr finger} {
        set fx [expr {$cx + ($finger - ($nf - 1) / 2.0) * $pitch}]
        lappend fingers [list $fx [expr {$fx - $strip}] [expr {$fx + $strip}] \
            [expr {$y + $w / 2.0 + $above}] [expr {$y - $w / 2.0 - $above}] \
            [lrange $nets [expr {3 * $finger}] [expr {3 * $finger + 2}]]]
    }
    return $fingers
}

# Place a poly resistor from its ring's left edge x1 and bottom y1
# The segments stand side by side, joined in series alternately at the top
# and the bottom, so that an even count puts both ends at the bottom.
# Returns both ends, the ring corner and the ring's right and top.
proc resistor {inst x1 y1 params} {
    dict with params {}
    if {$segments % 2} {
        error "an even number of segments keeps both ends at the bottom"
    }
    set length [expr {double($l) / $segments}]
    set gencell [generate sky130_fd_pr__res_high_po_0p35 \
        [list l $length nx $segments guard 1 viagb 100]]
    lassign [ring_box $gencell] rx1 ry1 rx2 ry2
    set x [expr {$x1 - $rx1}]
    set y [expr {$y1 - $ry1}]
    place $inst $gencell $x $y

    # Join the segments; pitch and end contact centre follow the kit generator
    set pitch 0.83
    set end [expr {$length / 2.0 + 0.9975}]
    for {set column 0} {$column < $segments - 1} {incr column} {
        set column_x [expr {$x + ($column - ($segments - 1) / 2.0) * $pitch}]
        set side [expr {$column % 2 ? -1 : 1}]
        hwire m1 [expr {$y + $side * $end}] [expr {$column_x - 0.125}] \
            [expr {$column_x + $pitch + 0.125}] 0.3
    }
    set first [expr {$x - ($segments - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($segments - 1) / 2.0 * $pitch}]
    return [list [list $first [expr {$y - $end}]] [list $last [expr {$y - $end}]] \
        [list [expr {$x + $rx1}] [expr {$y + $ry1}]] [expr {$x + $rx2}] \
        [expr {$y + $ry2}]]
}

# Label a net on metal3 over x1 to x2 at height y
proc label_net {net x1 x2 y} {
    box values [um $x1] [um [expr {$y - 0.1}]] [um $x2] [um [expr {$y + 0.1}]]
    label $net e metal3
}

# Label the ports at the right edge in the schematic's order
# port_y gives the height of each port's metal3 track.
proc label_ports {ports port_y edge} {
    set index 1
    foreach net $ports {
        label_net $net [expr {$edge - 0.3}] $edge [dict get $port_y $net]
        port make $index
        incr index
    }
}

# Write the cell to GDS and report its size
proc write_cell {cell out} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    puts [format "$cell: %.2f x %.2f um" [magic::i2u [expr {$x2 - $x1}]] \
        [magic::i2u [expr {$y2 - $y1}]]]
    gds write $out/$cell.gds
    puts "$cell: wrote $out/$cell.gds"
}
