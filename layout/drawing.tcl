proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures only warn about a box that is too small, so the size is checked here
proc via {level x y} {
    set x [snap $x]
    set y [snap $y]
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {[box width] < 0.1995 || [box height] < 0.1995} {error "via$level box at $x $y is too small"}
    draw_via $level
}

# The kit's via procedures read the box in internal units
proc draw_via {level} {
    set saved [units]
    units internal
    if {$level == 1} {
        sg13g2::via1_draw vert
    } else {
        sg13g2::via${level}_draw
    }
    units {*}$saved
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc device {name generator parameters x y} {
    set parameters [dict merge [sg13g2::${generator}_defaults] $parameters]
    cellname create $name
    pushstack $name
    sg13g2::${generator}_draw $parameters
    popstack
    getcell $name child 0 0 parent [snap $x] [snap $y]
}

proc pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Inner net named for probes
proc tag {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# Horizontal metal2 bus at height y, with a via1 down to every listed metal1 column
proc bus {y x1 x2 columns} {
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.2}] [expr {$x2 + 0.15}] [expr {$y + 0.2}]
    foreach x $columns {via 1 $x $y}
}

# Metal2 stubs from the gate pads of a finger row to a gate bus
proc gates {xs pad_y bus_y} {
    foreach x $xs {
        rect m2 [expr {$x - 0.14}] [expr {min($pad_y, $bus_y)}] [expr {$x + 0.14}] [expr {max($pad_y, $bus_y)}]
    }
    rect m2 [expr {[lindex $xs 0] - 0.14}] [expr {$bus_y - 0.2}] [expr {[lindex $xs end] + 0.14}] [expr {$bus_y + 0.2}]
}

# The generator puts a via on both gate ends. An end that stays open gets more metal2 for
# the minimum area.
proc open_gates {xs pad_y} {
    set outward [expr {$pad_y > 0 ? 0.4 : -0.4}]
    foreach x $xs {
        rect m2 [expr {$x - 0.14}] [expr {min($pad_y, $pad_y + $outward)}] [expr {$x + 0.14}] [expr {max($pad_y, $pad_y + $outward)}]
    }
}

proc column {x pitch fingers index} {
    return [expr {$x + ($index - $fingers / 2.0) * $pitch}]
}

proc finger {x pitch fingers index} {
    return [expr {$x + ($index - $fingers / 2.0 + 0.5) * $pitch}]
}
