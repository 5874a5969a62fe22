# KIT CHECK
set generators {
    sg13g2::sg13_lv_nmos_defaults sg13g2::sg13_lv_nmos_draw
    sg13g2::sg13_lv_pmos_defaults sg13g2::sg13_lv_pmos_draw
    sg13g2::via1_draw sg13g2::via2_draw
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic]} {
    puts stderr "cmfb1.tcl: no IHP SG13G2 kit under PDK_ROOT"
    exit 1
}
foreach generator $generators {
    if {[info commands $generator] eq ""} {
        puts stderr "cmfb1.tcl: $generator is missing, so the kit's magicrc was not loaded"
        exit 1
    }
}

if {[catch {

# HELPERS
source layout/drawing.tcl

file mkdir build/layout
load cmfb1
units microns

# FLOORPLAN
# One row: the two tails, the xp pair, the xn pair and the dummy diode. Each finger row
# takes its own generator ring.
# Gate vias sit 0.22 um beyond the finger ends and gate buses 0.97 um beyond the vias. Ring
# metal1 runs 0.51 um outside the outer columns. Both follow the kit's generator.
set tail_x 6.21
set p1_x 15.47
set p2_x 20.97
set diode_x 26.95

# TAILS
# XM5 (E) and XM6 (F) as E E F F F F E E, sources on the even columns
set tail_pitch 1.38
device cmfb1_tail sg13_lv_nmos {w 4 l 1 nf 8 conn_gates 0 guard 1 viasrc 0 viadrn 0 viagate 100 doports 0} $tail_x 0

# SENSE PAIRS
# dump A s B cm1 B s A dump in each: signal fingers (A) outside, vref1 fingers (B) inside
set pair_pitch 0.88
device cmfb1_pair sg13_lv_nmos {w 10 l 0.5 nf 4 conn_gates 0 guard 1 viasrc 0 viadrn 0 viagate 100 doports 0} $p1_x 0
getcell cmfb1_pair child 0 0 parent [snap $p2_x] 0

# DUMMY DIODE
set diode_pitch 0.88
device cmfb1_diode sg13_lv_pmos {w 6.45 l 0.5 nf 4 conn_gates 0 guard 1 viasrc 0 viadrn 0 viagate 100 doports 0} $diode_x 0

# TAIL WIRING
set tail_columns {}
for {set index 0} {$index <= 8} {incr index} {
    lappend tail_columns [column $tail_x $tail_pitch 8 $index]
}
set tail_gates {}
for {set index 0} {$index < 8} {incr index} {
    lappend tail_gates [finger $tail_x $tail_pitch 8 $index]
}
gates $tail_gates 2.22 3.19
open_gates $tail_gates -2.22
pin nsink m2 [lindex $tail_gates 0] 3.0 [lindex $tail_gates 1] 3.38

# PAIR WIRING
foreach name {p1 p2} {
    set x [set ${name}_x]
    set columns {}
    for {set index 0} {$index <= 4} {incr index} {
        lappend columns [column $x $pair_pitch 4 $index]
    }
    set ${name}_columns $columns
    set ${name}_a [list [finger $x $pair_pitch 4 0] [finger $x $pair_pitch 4 3]]
    set ${name}_b [list [finger $x $pair_pitch 4 1] [finger $x $pair_pitch 4 2]]
    set ${name}_rings [list [expr {[lindex $columns 0] - 0.51}] [expr {[lindex $columns 4] + 0.51}]]
}

# Every ptap ring ties to the vss bus, which crosses both pairs
set tail_rings [list [expr {[lindex $tail_columns 0] - 0.51}] [expr {[lindex $tail_columns 8] + 0.51}]]
set vss_columns {}
foreach index {0 2 4 6 8} {lappend vss_columns [lindex $tail_columns $index]}
bus 1.3 [lindex $tail_rings 0] [lindex $p2_rings 1] [concat $vss_columns $tail_rings $p1_rings $p2_rings]
pin vss m2 [lindex $vss_columns 0] 1.15 [lindex $vss_columns 1] 1.45

# Pair sources and cm1
bus 0.0 [lindex $tail_columns 1] [lindex $p1_columns 3] \
    [list [lindex $tail_columns 1] [lindex $tail_columns 7] [lindex $p1_columns 1] [lindex $p1_columns 3]]
bus -1.3 [lindex $tail_columns 3] [lindex $p2_columns 3] \
    [list [lindex $tail_columns 3] [lindex $tail_columns 5] [lindex $p2_columns 1] [lindex $p2_columns 3]]
bus 3.5 [lindex $p1_columns 2] [lindex $p2_columns 2] [list [lindex $p1_columns 2] [lindex $p2_columns 2]]
pin cm1 m2 [lindex $p1_columns 2] 3.35 [expr {[lindex $p1_columns 2] + 1.0}] 3.65

# Gates
gates $p1_a 5.22 6.19
gates $p2_a 5.22 6.19
gates [concat $p1_b $p2_b] -5.22 -6.19
open_gates [concat $p1_a $p2_a] -5.22
open_gates [concat $p1_b $p2_b] 5.22
pin xp m2 [lindex $p1_a 0] 6.0 [lindex $p1_a 1] 6.38
pin xn m2 [lindex $p2_a 0] 6.0 [lindex $p2_a 1] 6.38
pin vref1 m2 [lindex $p1_b 1] -6.38 [lindex $p2_b 0] -6.0

# DIODE WIRING
# The gates drop straight onto the dump bus below their pads
set diode_columns {}
for {set index 0} {$index <= 4} {incr index} {
    lappend diode_columns [column $diode_x $diode_pitch 4 $index]
}
set diode_gates {}
for {set index 0} {$index < 4} {incr index} {
    lappend diode_gates [finger $diode_x $diode_pitch 4 $index]
}
set diode_rings [list [expr {[lindex $diode_columns 0] - 0.51}] [expr {[lindex $diode_columns 4] + 0.51}]]
bus -1.3 [lindex $diode_rings 0] [lindex $diode_rings 1] \
    [concat [lindex $diode_columns 0] [lindex $diode_columns 2] [lindex $diode_columns 4] $diode_rings]
pin vdd m2 [lindex $diode_columns 0] -1.45 [lindex $diode_columns 2] -1.15

bus 2.5 [lindex $p1_columns 0] [lindex $diode_gates end] [list \
    [lindex $p1_columns 0] [lindex $p1_columns 4] [lindex $p2_columns 0] [lindex $p2_columns 4] \
    [lindex $diode_columns 1] [lindex $diode_columns 3]]
tag dump m2 [lindex $p1_columns 0] 2.35 [expr {[lindex $p1_columns 0] + 1.0}] 2.65
foreach x $diode_gates {
    rect m2 [expr {$x - 0.14}] 2.5 [expr {$x + 0.14}] 3.445
}
open_gates $diode_gates -3.445

# OUTPUT
select top cell
gds write build/layout/cmfb1.gds

} message]} {
    puts stderr "cmfb1.tcl: $message"
    exit 1
}
quit -noprompt
