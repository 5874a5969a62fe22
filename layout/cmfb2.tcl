# KIT CHECK
set generators {
    sg13g2::sg13_lv_nmos_defaults sg13g2::sg13_lv_nmos_draw
    sg13g2::sg13_lv_pmos_defaults sg13g2::sg13_lv_pmos_draw
    sg13g2::rhigh_defaults sg13g2::rhigh_draw
    sg13g2::cap_cmim_defaults sg13g2::cap_cmim_draw
    sg13g2::via1_draw sg13g2::via2_draw sg13g2::via3_draw sg13g2::via4_draw sg13g2::via5_draw
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic]} {
    puts stderr "cmfb2.tcl: no IHP SG13G2 kit under PDK_ROOT"
    exit 1
}
foreach generator $generators {
    if {[info commands $generator] eq ""} {
        puts stderr "cmfb2.tcl: $generator is missing, so the kit's magicrc was not loaded"
        exit 1
    }
}

if {[catch {

# HELPERS
source layout/drawing.tcl

# Stream record for the marker cell
proc record {type data} {
    return [binary format SH4 [expr {[string length $data] + 4}] $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

# Magic draws rhigh without its nSD (7/0) and EXTBlock (111/0) layers, so they are written
# into a small cell that Magic reads back read-only and copies into the output as it is.
proc write_markers {path cell rectangles} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set stream [record 0002 [binary format S 600]]
    append stream [record 0102 $stamp] [record 0206 [gds_string $cell]]
    append stream [record 0305 [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]]
    append stream [record 0502 $stamp] [record 0606 [gds_string $cell]]
    foreach rectangle $rectangles {
        lassign $rectangle layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append stream [record 0800 ""] [record 0D02 [binary format S $layer]]
        append stream [record 0E02 [binary format S $datatype]] [record 1003 [binary format I10 $points]]
        append stream [record 1100 ""]
    }
    append stream [record 0700 ""] [record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $stream
    close $file
}

# Bounding box of what the output style would make of a CIF layer in a cell
proc cif_extent {cell layer} {
    load $cell
    select top cell
    feedback clear
    cif see $layer
    set count [feedback count]
    if {$count == 0} {error "no $layer in $cell"}
    set extent {}
    for {set index 1} {$index <= $count} {incr index} {
        feedback find $index
        lassign [box values] x1 y1 x2 y2
        if {$extent eq ""} {
            set extent [list $x1 $y1 $x2 $y2]
        } else {
            lassign $extent a1 b1 a2 b2
            set extent [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
    }
    feedback clear
    return $extent
}

file mkdir build/layout
load cmfb2
units microns

# FLOORPLAN
# One row of devices (tail, sense pair, diodes), the rhigh array above it and the two
# feedforward capacitors on top. Each finger row takes its own generator ring.
# Gate vias sit 0.22 um beyond the finger ends and gate buses 0.97 um beyond the vias. Ring
# metal1 runs 0.51 um outside the outer columns. Both follow the kit's generator.
set tail_x 6.21
set pair_x 15.47
set load_x 23.19
set res_x 13.84
set res_y 20.6
set cap_y 39.5
set cap_left [expr {$res_x - 5.6}]
set cap_right [expr {$res_x + 5.6}]

# TAIL
# Eight 4 um fingers, sources on the even columns
set tail_pitch 1.38
device cmfb2_tail sg13_lv_nmos {w 4 l 1 nf 8 conn_gates 0 guard 1 viasrc 0 viadrn 0 viagate 100 doports 0} $tail_x 0

# SENSE PAIR
# dump A s B cm2 B s A dump: vsense fingers (A) outside, vcm fingers (B) inside, one centroid
set pair_pitch 0.88
device cmfb2_pair sg13_lv_nmos {w 8 l 0.5 nf 4 conn_gates 0 guard 1 viasrc 0 viadrn 0 viagate 100 doports 0} $pair_x 0

# DIODES
# Control diode (C) and dummy diode (D) in one row, C C D D D D C C, sources on the even columns
set load_pitch 0.88
device cmfb2_load sg13_lv_pmos {w 5 l 0.5 nf 8 conn_gates 0 guard 1 viasrc 0 viadrn 0 viagate 100 doports 0} $load_x 0

# AVERAGING RESISTORS
# Each 220 um resistor is ten 22 um segments in series, in the order ABBA five times
device cmfb2_res rhigh {w 0.5 l 22 nx 20 guard 1 vias 0 bar 0 doports 0} $res_x $res_y

# FEEDFORWARD CAPACITORS
device cmfb2_cap cap_cmim {w 8 l 8 doports 0} $cap_left $cap_y
getcell cmfb2_cap child 0 0 parent [snap $cap_right] [snap $cap_y]

# RHIGH MARKERS
set marker_path build/layout/cmfb2_rhigh_markers.gds
lassign [cif_extent cmfb2_res NSD] x1 y1 x2 y2
write_markers $marker_path cmfb2_rhigh_markers [list \
    [list 7 0 $x1 $y1 $x2 $y2] [list 111 0 $x1 $y1 $x2 $y2]]
gds readonly true
gds read $marker_path
gds readonly false
load cmfb2
getcell cmfb2_rhigh_markers child 0 0 parent [snap $res_x] [snap $res_y]

# TAIL WIRING
set vss_columns {}
set s_columns {}
for {set index 0} {$index <= 8} {incr index} {
    set x [column $tail_x $tail_pitch 8 $index]
    if {$index % 2} {lappend s_columns $x} else {lappend vss_columns $x}
}
set tail_gates {}
for {set index 0} {$index < 8} {incr index} {
    lappend tail_gates [finger $tail_x $tail_pitch 8 $index]
}
gates $tail_gates 2.22 3.19
open_gates $tail_gates -2.22
pin nsink m2 [lindex $tail_gates 0] 3.0 [lindex $tail_gates 1] 3.38

# Guard rings of the tail and the pair tie to the vss bus
set tail_ring [expr {[column $tail_x $tail_pitch 8 8] + 0.51}]
set pair_ring [expr {[column $pair_x $pair_pitch 4 0] - 0.51}]
set vss_ties [list [expr {$tail_x - ($tail_ring - $tail_x)}] $tail_ring $pair_ring]
bus 1.0 [lindex $vss_ties 0] $pair_ring [concat $vss_columns $vss_ties]
pin vss m2 [lindex $vss_columns 0] 0.85 [lindex $vss_columns 1] 1.15

# PAIR WIRING
set pair_columns {}
for {set index 0} {$index <= 4} {incr index} {
    lappend pair_columns [column $pair_x $pair_pitch 4 $index]
}
lassign $pair_columns pair_d0 pair_d1 pair_d2 pair_d3 pair_d4
bus -1.0 [lindex $s_columns 0] $pair_d3 [concat $s_columns $pair_d1 $pair_d3]

set pair_a [list [finger $pair_x $pair_pitch 4 0] [finger $pair_x $pair_pitch 4 3]]
set pair_b [list [finger $pair_x $pair_pitch 4 1] [finger $pair_x $pair_pitch 4 2]]
gates $pair_a 4.22 5.19
gates $pair_b -4.22 -5.19
open_gates $pair_a -4.22
open_gates $pair_b 4.22
pin vcm m2 [lindex $pair_b 0] -5.38 [lindex $pair_b 1] -5.0

# DIODE WIRING
set load_columns {}
for {set index 0} {$index <= 8} {incr index} {
    lappend load_columns [column $load_x $load_pitch 8 $index]
}
set load_gates {}
for {set index 0} {$index < 8} {incr index} {
    lappend load_gates [finger $load_x $load_pitch 8 $index]
}
set load_ring [expr {[lindex $load_columns 8] + 0.51}]
set vdd_ties [list [expr {$load_x - ($load_ring - $load_x)}] $load_ring]
set vdd_columns [list [lindex $load_columns 0] [lindex $load_columns 2] [lindex $load_columns 4] \
    [lindex $load_columns 6] [lindex $load_columns 8]]
bus -1.0 [lindex $vdd_ties 0] $load_ring [concat $vdd_columns $vdd_ties]
pin vdd m2 [lindex $load_columns 2] -1.15 [lindex $load_columns 4] -0.85

bus 1.0 $pair_d2 [lindex $load_columns 7] [list $pair_d2 [lindex $load_columns 1] [lindex $load_columns 7]]
bus 2.0 $pair_d0 [lindex $load_columns 5] [list $pair_d0 $pair_d4 [lindex $load_columns 3] [lindex $load_columns 5]]
pin cm2 m2 $pair_d2 0.85 [expr {$pair_d2 + 1.0}] 1.15
tag dump m2 $pair_d0 1.85 [expr {$pair_d0 + 1.0}] 2.15

# Control gates to cm2, dummy gates to dump
set control_gates [list [lindex $load_gates 0] [lindex $load_gates 1] [lindex $load_gates 6] [lindex $load_gates 7]]
set dummy_gates [lrange $load_gates 2 5]
gates $control_gates 2.72 3.69
gates $dummy_gates -2.72 -3.69
open_gates $control_gates -2.72
open_gates $dummy_gates 2.72
set x [lindex $load_gates 1]
rect m3 [expr {$x - 0.15}] 0.85 [expr {$x + 0.15}] 3.84
via 2 $x 1.0
via 2 $x 3.69
set x [lindex $load_gates 3]
rect m3 [expr {$x - 0.15}] -3.84 [expr {$x + 0.15}] 2.15
via 2 $x -3.69
via 2 $x 2.0

# RESISTOR WIRING
# Segment i runs from its bottom head to its top head. A segments: 0 3 4 7 8 11 12 15 16 19,
# B segments: 1 2 5 6 9 10 13 14 17 18. Neighbours join in metal1, the others in metal2.
set head_bottom [expr {$res_y - 11.33}]
set head_top [expr {$res_y + 11.33}]
set segments {}
for {set index 0} {$index < 20} {incr index} {
    lappend segments [expr {$res_x + ($index - 9.5) * 0.98}]
}

proc join_m1 {segments first second y} {
    set x1 [lindex $segments $first]
    set x2 [lindex $segments $second]
    rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.13}] [expr {$x2 + 0.23}] [expr {$y + 0.13}]
}

proc join_m2 {segments first second y} {
    set x1 [lindex $segments $first]
    set x2 [lindex $segments $second]
    via 1 $x1 $y
    via 1 $x2 $y
    rect m2 [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
}

foreach first {0 4 8 12 16} {
    join_m2 $segments $first [expr {$first + 3}] $head_top
    join_m1 $segments [expr {$first + 1}] [expr {$first + 2}] $head_top
}
foreach first {3 7 11 15} {
    join_m1 $segments $first [expr {$first + 1}] $head_bottom
}
foreach first {2 6 10 14} {
    join_m2 $segments $first [expr {$first + 3}] $head_bottom
}
join_m1 $segments 18 19 $head_bottom

# Ring to the tail's vss bus
set x [expr {$res_x - 10.12}]
set y [expr {$res_y - 11.0}]
via 1 $x $y
pad m2 $x $y
via 2 $x $y
rect m3 [expr {$x - 0.15}] 0.85 [expr {$x + 0.15}] [expr {$y + 0.15}]
via 2 $x 1.0

# OUTPUT SIDE
# vop enters segment 0 and von segment 1, both at the bottom heads
set vop_y 7.8
set von_y 7.0
set vsense_y 6.2
set x [lindex $segments 0]
via 1 $x $head_bottom
rect m2 [expr {$x - 0.145}] [expr {$vop_y - 0.2}] [expr {$x + 0.145}] $head_bottom
rect m2 [expr {$x - 0.145}] [expr {$vop_y - 0.2}] [expr {$cap_left + 0.15}] [expr {$vop_y + 0.2}]
via 2 $cap_left $vop_y
pin vop m2 [expr {$x + 0.5}] [expr {$vop_y - 0.15}] [expr {$x + 1.5}] [expr {$vop_y + 0.15}]

set x [lindex $segments 1]
via 1 $x $head_bottom
pad m2 $x $head_bottom
via 2 $x $head_bottom
rect m3 [expr {$x - 0.15}] [expr {$von_y - 0.15}] [expr {$x + 0.15}] [expr {$head_bottom + 0.15}]
via 2 $x $von_y
rect m2 [expr {$x - 0.15}] [expr {$von_y - 0.2}] [expr {$cap_right + 0.15}] [expr {$von_y + 0.2}]
via 2 $cap_right $von_y
pin von m2 [expr {$x + 0.5}] [expr {$von_y - 0.15}] [expr {$x + 1.5}] [expr {$von_y + 0.15}]

# vsense leaves the middle of the bottom join of segments 18 and 19
set x [expr {([lindex $segments 18] + [lindex $segments 19]) / 2.0}]
via 1 $x $head_bottom
rect m2 [expr {$x - 0.145}] [expr {$vsense_y - 0.2}] [expr {$x + 0.145}] $head_bottom
rect m2 [expr {$res_x - 0.15}] [expr {$vsense_y - 0.2}] [expr {$x + 0.145}] [expr {$vsense_y + 0.2}]
rect m2 [expr {$pair_x - 0.15}] 5.19 [expr {$pair_x + 0.15}] $vsense_y
via 2 $res_x $vsense_y

# CAPACITOR WIRING
# Top plates leave through topmetal1 to a landing below each capacitor; the bottom plates
# join across the gap, where vsense comes up.
set landing_y 33.9
foreach x [list $cap_left $cap_right] start [list $vop_y $von_y] {
    rect m6 [expr {$x - 0.82}] [expr {$landing_y - 0.63}] [expr {$x + 0.82}] [expr {$cap_y - 3.3}]
    rect m5 [expr {$x - 0.31}] [expr {$landing_y - 0.31}] [expr {$x + 0.31}] [expr {$landing_y + 0.31}]
    area [expr {$x - 0.31}] [expr {$landing_y - 0.31}] [expr {$x + 0.31}] [expr {$landing_y + 0.31}]
    draw_via 5
    via 4 $x $landing_y
    pad m4 $x $landing_y
    via 3 $x $landing_y
    rect m3 [expr {$x - 0.15}] [expr {$start - 0.15}] [expr {$x + 0.15}] [expr {$landing_y + 0.15}]
}
rect m5 [expr {$cap_left + 4.6}] [expr {$cap_y - 2.0}] [expr {$cap_right - 4.6}] [expr {$cap_y + 2.0}]
via 4 $res_x $cap_y
pad m4 $res_x $cap_y
via 3 $res_x $cap_y
rect m3 [expr {$res_x - 0.15}] [expr {$vsense_y - 0.15}] [expr {$res_x + 0.15}] [expr {$cap_y + 0.15}]

# OUTPUT
select top cell
gds write build/layout/cmfb2.gds

} message]} {
    puts stderr "cmfb2.tcl: $message"
    exit 1
}
quit -noprompt
