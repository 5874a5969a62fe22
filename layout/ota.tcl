# SIZES
# Finger width and length in um and finger count of every device of spice/ota.spice (the
# schematic's w is the finger width times the count). Resistors and capacitors give w, l, 1.
set size {
    XM1    {1.5  0.2  31}
    XM2    {1.5  0.2  31}
    XM0    {10   1    62}
    XM3    {5    1    31}
    XM4    {5    1    31}
    XM5    {5    0.5  31}
    XM6    {5    0.5  31}
    XM7    {6.45 0.5  20}
    XM8    {6.45 0.5  20}
    XM7c   {6.45 0.5  12}
    XM8c   {6.45 0.5  12}
    XM7d   {6.45 0.5  4}
    XM7dc  {5    0.5  4}
    XMrn   {4    1    4}
    XMrp   {8    1    4}
    XMcn   {4    1    4}
    XMcp   {8    1    4}
    XMi1n  {2    0.13 2}
    XMi1p  {4    0.13 2}
    XM9    {1    0.13 20}
    XM10   {1    0.13 20}
    XM9c   {5    0.5  20}
    XM10c  {5    0.5  20}
    XM11   {10   1    10}
    XM12   {10   1    10}
    XM11c  {5    0.5  10}
    XM12c  {5    0.5  10}
    XMzp   {4    0.3  7}
    XMzn   {4    0.3  7}
    XMB0   {2    1    1}
    XMB1   {2    1    1}
    XMPc   {2    1    1}
    XMB2   {2    1    1}
    XMB3   {2    1    3}
    XMPs   {2    1    4}
    XMg1   {1    0.13 1}
    XMg2   {1    0.13 1}
    XMg3   {1    0.13 1}
    XMi2n  {0.5  0.13 1}
    XMi2p  {1    0.13 1}
    XMPt   {2    1    1}
    XM1t   {1.5  0.2  1}
    XMT0   {10   1    1}
    XMPk   {2    1    1}
    XMK0   {4    1    1}
    XMP1   {2    1    1}
    XM1r   {1.5  0.2  1}
    XMS1   {2    1    2}
    XMP3   {2    1    1}
    XM3r   {5    1    1}
    XMS3   {2    1    2}
    XMN5   {4    1    1}
    XM5r   {5    0.5  1}
    XMS5   {2    1    2}
    XMP8   {2    1    1}
    XM9cr  {5    0.5  1}
    XMS8   {2    1    2}
    XMP6   {2    1    1}
    XM9cx  {5    0.5  1}
    XM9r   {1    0.13 1}
    XMP7   {2    1    2}
    XM9zc  {5    0.5  1}
    XM9z   {1    0.13 1}
    XMzr   {4    0.3  1}
    XMNz   {4    1    1}
    XMN7c  {5    1    1}
    XMN7   {4    1    1}
    XM7r   {6.45 0.5  1}
    XM7rc  {5    0.5  1}
    XMN11c {5    1    1}
    XMN11  {4    1    1}
    XM11r  {10   1    1}
    XR1    {0.5  10.9 1}
    XR3    {0.5  22.2 1}
    XR5    {0.5  14   1}
    XR8    {0.5  13   1}
    XCcp   {25.8 25.8 1}
    XCcn   {25.8 25.8 1}
    XCvcm  {45   45   1}
    XCvcn  {15   15   1}
    XCvcp  {15   15   1}
    XCvcn2 {15   15   1}
    XCvz   {15   15   1}
    XCpl1  {15   15   1}
    XCpl2  {15   15   1}
}

# TERMINALS
# MOS: type, drain, gate, source, bulk. Resistors and capacitors: their two nets, the top
# plate first.
set pin {
    XM1    {n dn vgp tail vss}
    XM2    {n dp vgn tail vss}
    XM0    {n tail ntail vss vss}
    XM3    {n xn vcn dn vss}
    XM4    {n xp vcn dp vss}
    XM5    {p xn vcp sn vdd}
    XM6    {p xp vcp sp vdd}
    XM7    {p sn vpl1 vdd vdd}
    XM8    {p sp vpl1 vdd vdd}
    XM7c   {p sn cm1 vdd vdd}
    XM8c   {p sp cm1 vdd vdd}
    XM7d   {p cm1d cm1 vdd vdd}
    XM7dc  {p cm1 vcp cm1d vdd}
    XMrn   {n xp rst xn vss}
    XMrp   {p xp rstb xn vdd}
    XMcn   {n mp rst mn vss}
    XMcp   {p mp rstb mn vdd}
    XMi1n  {n rstb rst vss vss}
    XMi1p  {p rstb rst vdd vdd}
    XM9    {n vop9 xp vss vss}
    XM10   {n von9 xn vss vss}
    XM9c   {n vop vcn2 vop9 vss}
    XM10c  {n von vcn2 von9 vss}
    XM11   {p vop vpl2 vdd vdd}
    XM12   {p von vpl2 vdd vdd}
    XM11c  {p vop cm2 vdd vdd}
    XM12c  {p von cm2 vdd vdd}
    XMzp   {p xp vzp mp xp}
    XMzn   {p xn vzp mn xn}
    XMB0   {n ibias ibias vss vss}
    XMB1   {n pcon ibias vss vss}
    XMPc   {p pcon pcon vdd vdd}
    XMB2   {n psig ibias vss vss}
    XMB3   {n psig nhigh vss vss}
    XMPs   {p psig psig vdd vdd}
    XMg1   {n ibias lowrateb nhigh vss}
    XMg2   {p ibias lowrate nhigh vdd}
    XMg3   {n nhigh lowrate vss vss}
    XMi2n  {n lowrateb lowrate vss vss}
    XMi2p  {p lowrateb lowrate vdd vdd}
    XMPt   {p ntail psig vdd vdd}
    XM1t   {n ntail vcmin ts vss}
    XMT0   {n ts ntail vss vss}
    XMPk   {p nsink psig vdd vdd}
    XMK0   {n nsink nsink vss vss}
    XMP1   {p vcmin psig vdd vdd}
    XM1r   {n vcmin vcmin vshift vss}
    XMS1   {p vshift pcon vdd vdd}
    XMP3   {p vcn psig vdd vdd}
    XM3r   {n vcn vcn vcsh vss}
    XMS3   {p vcsh pcon vdd vdd}
    XMN5   {n vcp nsink vss vss}
    XM5r   {p vcp vcp vpsh vdd}
    XMS5   {n vpsh ibias vss vss}
    XMP8   {p vcn2 psig vdd vdd}
    XM9cr  {n vcn2 vcn2 vcsh2 vss}
    XMS8   {p vcsh2 pcon vdd vdd}
    XMP6   {p vref1 psig vdd vdd}
    XM9cx  {n vref1 vcn2 r9 vss}
    XM9r   {n r9 vref1 vss vss}
    XMP7   {p vrefz psig vdd vdd}
    XM9zc  {n vrefz vcn2 r9z vss}
    XM9z   {n r9z vrefz vss vss}
    XMzr   {p vrefz vzp vzp vrefz}
    XMNz   {n vzp nsink vss vss}
    XMN7c  {n vpl1 vcn k7 vss}
    XMN7   {n k7 nsink vss vss}
    XM7r   {p p7 vpl1 vdd vdd}
    XM7rc  {p vpl1 vcp p7 vdd}
    XMN11c {n vpl2 vcn k11 vss}
    XMN11  {n k11 nsink vss vss}
    XM11r  {p vpl2 vpl2 vdd vdd}
    XR1    {vshift vss}
    XR3    {vcsh vss}
    XR5    {vdd vpsh}
    XR8    {vcsh2 vss}
    XCcp   {mp vop}
    XCcn   {mn von}
    XCvcm  {vcmin vss}
    XCvcn  {vcn vss}
    XCvcp  {vcp vdd}
    XCvcn2 {vcn2 vss}
    XCvz   {vzp vss}
    XCpl1  {vpl1 vdd}
    XCpl2  {vpl2 vdd}
}

set ports {vdd vss vgp vgn vop von xp xn vcmin vref1 nsink cm1 cm2 ibias lowrate rst}
set output build/layout/ota.gds

# KIT
# Without the kit's technology and generators Magic would still start, so stop here with a
# message and no GDS.
set generators {
    sg13g2::sg13_lv_nmos_defaults sg13g2::sg13_lv_nmos_draw
    sg13g2::sg13_lv_pmos_defaults sg13g2::sg13_lv_pmos_draw
    sg13g2::rppd_defaults sg13g2::rppd_draw
    sg13g2::cap_cmim_defaults sg13g2::cap_cmim_draw
    sg13g2::subconn_draw
}
set kit_problems {}
if {![info exists ::env(PDK_ROOT)]} {
    lappend kit_problems "PDK_ROOT is not set"
} elseif {![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic]]} {
    lappend kit_problems "no IHP SG13G2 kit under $::env(PDK_ROOT)"
}
foreach generator $generators {
    if {[info procs $generator] eq ""} {
        lappend kit_problems "generator $generator is not loaded"
    }
}
if {[catch {tech name} technology] || $technology ne "ihp-sg13g2"} {
    lappend kit_problems "technology ihp-sg13g2 is not loaded"
}
if {[llength $kit_problems] > 0} {
    puts stderr "ota.tcl: [join $kit_problems {; }]"
    exit 1
}

if {[catch {

catch {random seed 1}
units microns
drc off

# GEOMETRY
# Metal3 tracks run along the rows and Metal4 spines across them. Metal5 carries the plates and
# the feeders of the capacitors and resistors, TopMetal1 the top plates.
set track_width 0.3
set power_track_width 0.6
set track_space 0.3
set spine_width 0.3
set spine_pitch 0.6
set power_spine_width 2.0
set feeder_width 1.0
set row_space 0.8
set break_space 0.3
set tap_height 1.0
set tap_space 0.6
set tap_overhang 1.0
set gate_overhang 0.18
set power_nets {vss vdd}

# PRIMITIVES
proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layer_bbox {layer} {
    select clear
    box values -200um -200um 200um 200um
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Each generator draws at the origin of the cell being edited, so every device geometry gets a
# cell of its own and is placed as instances. The top cell is flattened before it is written.
proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc mos_cell {type w l} {
    global device_top
    set name [string map {. p} "ota_dev_${type}mos_w${w}_l${l}"]
    if {![info exists device_top($name)]} {
        new_cell $name
        set generator sg13g2::sg13_lv_${type}mos
        ${generator}_draw [dict merge [${generator}_defaults] [list w $w l $l nf 1 m 1 \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
        set device_top($name) [lindex [layer_bbox ${type}diff] 3]
        set contact [layer_bbox pc]
        set offset [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0 - $device_top($name)}]
        if {abs($offset - 0.22) > 0.001} {
            error "$name: gate contact [format %.3f $offset] um above the diffusion, the pads assume 0.22"
        }
        set overhang [expr {$device_top($name) - $w - [lindex [layer_bbox poly] 1]}]
        if {abs($overhang - $::gate_overhang) > 0.001} {
            error "$name: gate ends [format %.3f $overhang] um below the diffusion, the tracks assume $::gate_overhang"
        }
        load ota_work
    }
    return $name
}

proc rppd_cell {w l} {
    global poly_extent
    set name [string map {. p} "ota_dev_rppd_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        new_cell $name
        sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l m 1 nx 1 \
            guard 0 bar 0 vias 0 doports 0]]
        set extent {}
        foreach layer {pres poly pc} {
            lassign [layer_bbox $layer] x1 y1 x2 y2
            if {$x2 - $x1 < 0.01} {
                continue
            }
            if {$extent eq ""} {
                set extent [list $x1 $y1 $x2 $y2]
            } else {
                lassign $extent a1 b1 a2 b2
                set extent [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                    [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
            }
        }
        set poly_extent($name) $extent
        load ota_work
    }
    return $name
}

# Magic writes rppd without its EXTBlock (111/0), so that layer goes into a small cell of
# its own, which Magic reads back read-only and copies into the output unchanged.
proc gds_record {type data} {
    return [binary format SH4 [expr {[string length $data] + 4}] $type]$data
}

proc gds_text {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

proc write_marker_cell {path cell rectangles} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set stream [gds_record 0002 [binary format S 600]]
    append stream [gds_record 0102 $stamp] [gds_record 0206 [gds_text $cell]]
    append stream [gds_record 0305 [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]]
    append stream [gds_record 0502 $stamp] [gds_record 0606 [gds_text $cell]]
    foreach rectangle $rectangles {
        lassign $rectangle layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append stream [gds_record 0800 ""] [gds_record 0D02 [binary format S $layer]]
        append stream [gds_record 0E02 [binary format S $datatype]]
        append stream [gds_record 1003 [binary format I10 $points]] [gds_record 1100 ""]
    }
    append stream [gds_record 0700 ""] [gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $stream
    close $file
}

proc cmim_cell {w l} {
    set name [string map {. p} "ota_dev_cmim_w${w}_l${l}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        new_cell $name
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx 1 ny 1 \
            doports 0]]
        load ota_work
    }
    return $name
}

# Substrate and well ties as strips, with the kit's own tap for the substrate.
proc tap_strip {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$type eq "n"} {
        sg13g2::subconn_draw
    } else {
        paint nsc
        rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    }
}

# FINGER SEQUENCES
# A token is {DEVICE SD} or {DEVICE DS} (source or drain on the left), {dummy} (a finger with
# every terminal on the diffusion net beside it) or {gap UM} (a wider break, between wells).
proc fingers {device count {first SD}} {
    set tokens {}
    set orient $first
    for {set index 0} {$index < $count} {incr index} {
        lappend tokens [list $device $orient]
        set orient [expr {$orient eq "SD" ? "DS" : "SD"}]
    }
    return $tokens
}

proc mirror_token {token swap} {
    lassign $token device orient
    if {$device eq "dummy" || $device eq "gap"} {
        return $token
    }
    if {[dict exists $swap $device]} {
        set device [dict get $swap $device]
    }
    return [list $device [expr {$orient eq "SD" ? "DS" : "SD"}]]
}

# A row that is mirror-symmetric about the axis with the A and B sides of every pair swapped in
# the mirror image, with middle on the axis and a dummy at each end. pairs holds {A B count},
# count fingers of each side in this row. Two-finger units share their drain; an odd finger of
# A sits next to the middle. Each block of units on the left half goes to A or B. Every choice
# is first weighed in finger pitches (a change of side where A and B share no node costs a
# break, counted as one finger), and the best 256 are planned in full. The one whose A fingers
# centre nearest the axis is kept, with the fewest changes of side among equals.
proc mirrored {pairs middle {block 1}} {
    global pin
    set swap {}
    set singles {}
    set slots {}
    foreach pair $pairs {
        lassign $pair a b count
        dict set swap $a $b
        dict set swap $b $a
        if {$count % 2} {
            lappend singles $a
        }
        set units [expr {$count / 2}]
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend slots [list [expr {($unit + 0.5) / $units}] $a $b]
        }
    }
    set slots [lsort -real -index 0 $slots]

    # blocks from the axis outward
    set blocks {}
    set current {}
    foreach slot $slots {
        lassign $slot key a b
        if {[llength $current] > 0 && ([lindex $current 0] ne $a || [lindex $current 2] == $block)} {
            lappend blocks $current
            set current {}
        }
        if {[llength $current] == 0} {
            set current [list $a $b 0]
        }
        lset current 2 [expr {[lindex $current 2] + 1}]
    }
    if {[llength $current] > 0} {
        lappend blocks $current
    }

    set start [expr {[llength $middle] / 2.0}]
    set base {}
    foreach pair $pairs {
        dict set base [lindex $pair 0] 0.0
        dict set base [lindex $pair 1] 0.0
    }
    foreach single $singles {
        dict set base $single [expr {[dict get $base $single] + $start + 0.5}]
        set start [expr {$start + 1.0}]
    }

    set count [llength $blocks]
    if {$count > 16} {
        error "[llength $blocks] blocks in one mirrored row are too many to weigh; raise its block"
    }
    set candidates {}
    for {set choice 0} {$choice < (1 << $count)} {incr choice} {
        set sum $base
        set position $start
        set previous ""
        set changes 0
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $blocks $index] a b units
            set side [expr {($choice >> $index) & 1 ? $b : $a}]
            if {$previous ne "" && $previous ne $side} {
                incr changes
                if {[lindex [dict get $pin $previous] 3] ne [lindex [dict get $pin $side] 3]} {
                    set position [expr {$position + 1.0}]
                }
            }
            set weight [expr {2.0 * $units * ($position + $units)}]
            dict set sum $side [expr {[dict get $sum $side] + $weight}]
            set position [expr {$position + 2.0 * $units}]
            set previous $side
        }
        set error 0.0
        foreach pair $pairs {
            lassign $pair a b
            set error [expr {$error + abs([dict get $sum $a] - [dict get $sum $b])}]
        }
        lappend candidates [list $error $changes $choice]
    }

    # the distances above count fingers only, so the best few are weighed on the real row
    set best {}
    foreach candidate [lrange [lsort -real -index 0 $candidates] 0 255] {
        lassign $candidate estimate changes choice
        set tokens [mirrored_tokens $blocks $singles $middle $swap $choice]
        set xs {}
        foreach finger [dict get [plan_row $tokens] fingers] {
            dict lappend xs [dict get $finger device] [dict get $finger x]
        }
        set error 0.0
        foreach pair $pairs {
            set total 0.0
            foreach x [dict get $xs [lindex $pair 0]] {
                set total [expr {$total + $x}]
            }
            set error [expr {$error + abs($total / [llength [dict get $xs [lindex $pair 0]]])}]
        }
        set error [snap $error]
        if {$best eq "" || $error < [lindex $best 0] - 1e-6
                || (abs($error - [lindex $best 0]) < 1e-6 && $changes < [lindex $best 1])} {
            set best [list $error $changes $tokens]
        }
    }
    return [lindex $best 2]
}

proc mirrored_tokens {blocks singles middle swap choice} {
    set left {}
    for {set index [expr {[llength $blocks] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $blocks $index] a b units
        set side [expr {($choice >> $index) & 1 ? $b : $a}]
        set left [concat $left [fingers $side [expr {2 * $units}]]]
    }
    foreach single [lreverse $singles] {
        lappend left [list $single SD]
    }
    set right {}
    foreach token [lreverse $left] {
        lappend right [mirror_token $token $swap]
    }
    return [concat [list dummy] $left $middle $right [list dummy]]
}

# DIFFERENTIAL NETS
# The two halves of each pair, the one on the left of the axis first, the pairs whose wiring
# costs most phase margin first (xp and xn set the second pole).
set differential {{xp xn} {vop von} {mp mn} {dp dn} {sp sn} {vop9 von9} {vgn vgp}}

# Nets that switch at every conversion or with the rate
set switching {rst rstb lowrate lowrateb nhigh}

# Tracks of a row from the top: a guard on the supply, then each half of each pair followed by
# a guard, then the other nets. Every half thus runs between two guards, and the stripes and
# stubs of both halves are drawn to the farther of their two tracks, so that each half sees
# what its partner sees.
proc track_order {nets guard} {
    set order [list $guard]
    set paired {}
    foreach pair $::differential {
        lassign $pair p n
        if {[lsearch $nets $p] >= 0 && [lsearch $nets $n] >= 0} {
            lappend order $p $guard $n $guard
            lappend paired $p $n
        }
    }
    foreach net $nets {
        if {[lsearch $paired $net] < 0 && $net ne $guard} {
            lappend order $net
        }
    }
    return $order
}

proc track_positions {order} {
    set ys {}
    set y -0.3
    set last_width 0
    foreach net $order {
        set width [track_width $net]
        if {$last_width > 0} {
            set y [expr {$y - $last_width / 2.0 - $::track_space - $width / 2.0}]
        }
        lappend ys [snap $y]
        set last_width $width
    }
    return $ys
}

proc gate_side {y width gate_end} {
    if {$y - $width / 2.0 >= $gate_end} {
        return over
    }
    if {$y + $width / 2.0 <= $gate_end - $::track_space} {
        return beyond
    }
    return edge
}

# Where the gates of a row move, both halves of a pair run over the gates or both beyond their
# ends. With the dp track over the ends of the input gates and dn beyond them, vgn coupled onto
# dp 77 aF more than vgp onto dn. A pair that would straddle the ends moves down behind one
# more guard. A net whose contacts reach equally far on both sides of the axis (fillers, the
# tail of the input pair) goes above that guard if the row has one.
proc clear_gate_ends {order guard gate_end fillers} {
    set index 0
    while {$index < [llength $order]} {
        set net [lindex $order $index]
        set other [lsearch $order [partner $net]]
        if {[partner $net] eq "" || $other < $index} {
            incr index
            continue
        }
        set ys [track_positions $order]
        set width [track_width $net]
        if {[gate_side [lindex $ys $index] $width $gate_end] eq
                [gate_side [lindex $ys $other] $width $gate_end]} {
            incr index
            continue
        }
        set filler ""
        foreach later [lrange $order $index end] {
            if {[lsearch $fillers $later] >= 0} {
                set filler $later
                break
            }
        }
        if {$filler ne ""} {
            set at [lsearch -start $index $order $filler]
            set order [linsert [lreplace $order $at $at] $index $filler $guard]
        } else {
            set order [linsert $order $index $guard]
        }
    }
    return $order
}

proc partner {net} {
    foreach pair $::differential {
        set index [lsearch $pair $net]
        if {$index >= 0} {
            return [lindex $pair [expr {1 - $index}]]
        }
    }
    return ""
}

# ROW PLANNING
# Fingers are laid left to right. Neighbours with the same net, size and well share their
# diffusion contact; any other neighbour is set apart by a break. The generator puts a contact
# centre 0.19 um and the diffusion end 0.34 um from the gate edge. Coordinates are relative to
# the row axis and to the top edge of the diffusion.
proc plan_row {tokens} {
    global size pin break_space tap_space tap_height tap_overhang

    set list {}
    set gap ""
    foreach token $tokens {
        lassign $token device orient
        if {$device eq "gap"} {
            set gap $orient
            continue
        }
        if {$device eq "dummy"} {
            lappend list [dict create dummy 1 gap $gap]
        } else {
            lassign [dict get $pin $device] type drain gate source bulk
            lassign [dict get $size $device] w l
            if {$orient eq "SD"} {
                set left $source
                set right $drain
            } else {
                set left $drain
                set right $source
            }
            lappend list [dict create dummy 0 gap $gap device $device type $type w $w l $l \
                gate $gate left $left right $right bulk $bulk]
        }
        set gap ""
    }

    # a dummy takes the size and net of the finger beside it
    set count [llength $list]
    for {set index 0} {$index < $count} {incr index} {
        set finger [lindex $list $index]
        if {![dict get $finger dummy]} {
            continue
        }
        if {$index == 0} {
            set neighbour [lindex $list 1]
            set net [dict get $neighbour left]
        } else {
            set neighbour [lindex $list [expr {$index - 1}]]
            set net [dict get $neighbour right]
        }
        foreach key {type w l bulk} {
            dict set finger $key [dict get $neighbour $key]
        }
        dict set finger device dummy
        dict set finger gate $net
        dict set finger left $net
        dict set finger right $net
        dict set finger side [expr {$index == 0 ? "left" : "right"}]
        lset list $index $finger
    }

    # positions
    set x 0.0
    set previous {}
    set placed {}
    foreach finger $list {
        set l [dict get $finger l]
        if {$previous ne ""} {
            set pl [dict get $previous l]
            set shared [expr {[dict get $finger gap] eq ""
                && [dict get $previous right] eq [dict get $finger left]
                && [dict get $previous w] == [dict get $finger w] && $pl == $l
                && [dict get $previous type] eq [dict get $finger type]
                && [dict get $previous bulk] eq [dict get $finger bulk]}]
            if {$shared} {
                set x [expr {$x + $pl / 2.0 + 0.19 + $l / 2.0 + 0.19}]
            } else {
                set space [dict get $finger gap]
                if {$space eq ""} {
                    set space $break_space
                }
                set x [expr {$x + $pl / 2.0 + 0.34 + $space + $l / 2.0 + 0.34}]
            }
        }
        dict set finger x [snap $x]
        lappend placed $finger
        set previous $finger
    }
    set shift [snap [expr {-([dict get [lindex $placed 0] x] + [dict get [lindex $placed end] x]) / 2.0}]]

    # contacts, gates and well groups
    set contacts {}
    set gates {}
    set groups {}
    set fingers {}
    set group {}
    foreach finger $placed {
        set x [expr {[dict get $finger x] + $shift}]
        dict set finger x $x
        lappend fingers $finger
        set l [dict get $finger l]
        set w [dict get $finger w]
        foreach side {left right} sign {-1 1} {
            set cx [snap [expr {$x + $sign * ($l / 2.0 + 0.19)}]]
            dict set contacts [format %.3f $cx] [list $cx [dict get $finger $side] $w]
        }
        if {![dict get $finger dummy]} {
            lappend gates [list $x [dict get $finger gate]]
        }
        set x1 [expr {$x - $l / 2.0 - 0.34}]
        set x2 [expr {$x + $l / 2.0 + 0.34}]
        set bulk [dict get $finger bulk]
        if {[dict size $group] > 0 && [dict get $group bulk] eq $bulk} {
            dict set group x2 $x2
            dict set group w [expr {max([dict get $group w], $w)}]
        } else {
            if {[dict size $group] > 0} {
                lappend groups $group
            }
            set group [dict create bulk $bulk type [dict get $finger type] x1 $x1 x2 $x2 w $w]
        }
    }
    lappend groups $group

    # vertical layout: S/D tracks downward from the diffusion top, gate tracks above the pads
    set deepest 0.0
    foreach finger $fingers {
        set deepest [expr {max($deepest, [dict get $finger w])}]
    }
    set tap_top [expr {-$deepest - $tap_space}]
    set tap_bottom [expr {$tap_top - $tap_height}]

    set sd_nets {}
    foreach group $groups {
        if {[lsearch $sd_nets [dict get $group bulk]] < 0} {
            lappend sd_nets [dict get $group bulk]
        }
    }
    foreach contact [dict values $contacts] {
        set net [lindex $contact 1]
        if {[lsearch $sd_nets $net] < 0} {
            lappend sd_nets $net
        }
    }
    set gate_nets {}
    foreach gate $gates {
        if {[lsearch $gate_nets [lindex $gate 1]] < 0} {
            lappend gate_nets [lindex $gate 1]
        }
    }

    set type [dict get [lindex $fingers 0] type]
    set guard [expr {$type eq "n" ? "vss" : "vdd"}]

    set order [track_order $sd_nets $guard]
    set moving 0
    foreach net $gate_nets {
        if {[partner $net] ne "" || [lsearch $::switching $net] >= 0} {
            set moving 1
        }
    }
    if {$moving} {
        set shallowest $deepest
        foreach finger $fingers {
            set shallowest [expr {min($shallowest, [dict get $finger w])}]
        }
        set spans {}
        foreach contact [dict values $contacts] {
            lassign $contact cx net
            if {![dict exists $spans $net]} {
                dict set spans $net [list $cx $cx]
            }
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $cx)}] [expr {max($high, $cx)}]]
        }
        set fillers {}
        dict for {net span} $spans {
            lassign $span low high
            if {$net ne $guard && [partner $net] eq "" && $low < 0 && abs($low + $high) < 0.01} {
                lappend fillers $net
            }
        }
        set order [clear_gate_ends $order $guard [expr {-$shallowest - $::gate_overhang}] $fillers]
    }

    # a second track of a net is a guard only, joined at the supply spines
    set sd_tracks {}
    set guards {}
    foreach net $order y [track_positions $order] {
        if {[dict exists $sd_tracks $net] || [lsearch $sd_nets $net] < 0} {
            lappend guards $y
        } else {
            dict set sd_tracks $net $y
        }
    }
    set bottom [expr {min($tap_bottom, $y - [track_width [lindex $order end]] / 2.0)}]

    set gate_tracks {}
    set y 0.77
    set last_width 0
    foreach net [track_order $gate_nets $guard] {
        set width [track_width $net]
        if {$last_width > 0} {
            set y [expr {$y + $last_width / 2.0 + $::track_space + $width / 2.0}]
        }
        if {[dict exists $gate_tracks $net] || [lsearch $gate_nets $net] < 0} {
            lappend guards [snap $y]
        } else {
            dict set gate_tracks $net [snap $y]
        }
        set last_width $width
    }
    set top [expr {$last_width > 0 ? $y + $last_width / 2.0 : 0.47}]

    if {$type eq "p"} {
        set bottom [expr {min($bottom, $tap_bottom - 0.4)}]
        set top [expr {max($top, 0.31)}]
    }
    set half 0.0
    foreach group $groups {
        set half [expr {max($half, -[dict get $group x1] + $tap_overhang + 0.4,
                                   [dict get $group x2] + $tap_overhang + 0.4)}]
    }

    return [dict create type $type fingers $fingers contacts [dict values $contacts] \
        gates $gates groups $groups sd_tracks $sd_tracks gate_tracks $gate_tracks guards $guards \
        tap_top $tap_top tap_bottom $tap_bottom top $top bottom $bottom half $half]
}

proc track_width {net} {
    expr {[lsearch $::power_nets $net] >= 0 ? $::power_track_width : $::track_width}
}

# ROW DRAWING
# Every diffusion contact carries a Metal2 stripe from its top down to its net's track, with
# Via1 wherever the two overlap, and every gate a pad with a Metal2 stub up to its net's track.
# Stripes stop at their tracks, which lie over the diffusion where it is wide enough, to keep
# the drain wiring short. A dummy's gate is tied to its outer contact in Metal1.
proc add_track {net y width x} {
    global tracks
    set key "$net [format %.3f $y]"
    if {![dict exists $tracks $key]} {
        dict set tracks $key [dict create net $net y $y width $width xs {}]
    }
    dict with tracks $key {
        lappend xs $x
    }
}

proc draw_row {name plan yt} {
    global device_top nwell_rects finger_log
    dict with plan {}

    # devices
    foreach finger $fingers {
        set cell [mos_cell [dict get $finger type] [dict get $finger w] [dict get $finger l]]
        place $cell [dict get $finger x] [expr {$yt - $device_top($cell)}]
        lappend finger_log [list [dict get $finger device] [dict get $finger x] \
            [expr {$yt - [dict get $finger w] / 2.0}]]
    }

    # wells and ties
    set tap_center [expr {$yt + ($tap_top + $tap_bottom) / 2.0}]
    set tap_ranges {}
    foreach group $groups {
        set bulk [dict get $group bulk]
        set x1 [expr {[dict get $group x1] - $::tap_overhang}]
        set x2 [expr {[dict get $group x2] + $::tap_overhang}]
        tap_strip $type $x1 [expr {$yt + $tap_bottom}] $x2 [expr {$yt + $tap_top}]
        lappend tap_ranges [list $x1 $x2 $bulk]
        set track_y [expr {$yt + [dict get $sd_tracks $bulk]}]
        foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
            square via1 $x $tap_center 0.1
            set y1 [expr {min($tap_center, $track_y) - 0.15}]
            set y2 [expr {max($tap_center, $track_y, $y1 + 0.6) + 0.15}]
            rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            square via2 $x $track_y 0.1
            add_track $bulk $track_y [track_width $bulk] $x
        }
        if {$type eq "p"} {
            set well [list [expr {$x1 - 0.4}] [expr {$yt + $tap_bottom - 0.4}] \
                [expr {$x2 + 0.4}] [expr {$yt + 0.31}]]
            rect nwell {*}$well
            lappend nwell_rects [list $name $bulk {*}$well]
        }
    }

    foreach guard_y $guards {
        set net [expr {$type eq "n" ? "vss" : "vdd"}]
        add_track $net [expr {$yt + $guard_y}] [track_width $net] 0.0
    }

    # source and drain stripes
    foreach contact $contacts {
        lassign $contact cx net w
        set via_bottom [expr {$yt - $w + 0.12}]
        set via_top [expr {$yt - 0.18}]
        set track_y [expr {$yt + [dict get $sd_tracks $net]}]
        set reach $track_y
        set other [partner $net]
        if {$other ne "" && [dict exists $sd_tracks $other]} {
            set reach [expr {min($reach, $yt + [dict get $sd_tracks $other])}]
        }
        set stripe_bottom [expr {$reach - 0.15}]
        foreach range $tap_ranges {
            lassign $range x1 x2 bulk
            if {$bulk eq $net && $cx > $x1 && $cx < $x2} {
                set stripe_bottom [expr {min($stripe_bottom, $tap_center - 0.15)}]
                square via1 $cx $tap_center 0.1
            }
        }
        set via_bottom [expr {max($via_bottom, $stripe_bottom + 0.045)}]
        rect via1 [expr {$cx - 0.1}] $via_bottom [expr {$cx + 0.1}] $via_top
        rect m2 [expr {$cx - 0.1}] $stripe_bottom [expr {$cx + 0.1}] [expr {$via_top + 0.045}]
        square via2 $cx $track_y 0.1
        add_track $net $track_y [track_width $net] $cx
    }

    # gates
    set pad [expr {$yt + 0.22}]
    foreach gate $gates {
        lassign $gate gx net
        set track_y [expr {$yt + [dict get $gate_tracks $net]}]
        set reach $track_y
        set other [partner $net]
        if {$other ne "" && [dict exists $gate_tracks $other]} {
            set reach [expr {max($reach, $yt + [dict get $gate_tracks $other])}]
        }
        rect m1 [expr {$gx - 0.15}] [expr {$pad - 0.105}] [expr {$gx + 0.15}] [expr {$pad + 0.25}]
        square via1 $gx $pad 0.1
        rect m2 [expr {$gx - 0.1}] [expr {$pad - 0.145}] [expr {$gx + 0.1}] [expr {$reach + 0.15}]
        square via2 $gx $track_y 0.1
        add_track $net $track_y [track_width $net] $gx
    }
    foreach finger $fingers {
        if {![dict get $finger dummy]} {
            continue
        }
        set x [dict get $finger x]
        set sign [expr {[dict get $finger side] eq "left" ? -1 : 1}]
        set cx [expr {$x + $sign * ([dict get $finger l] / 2.0 + 0.19)}]
        rect m1 [expr {$cx - $sign * 0.13}] [expr {$pad - 0.105}] [expr {$x - $sign * 0.15}] [expr {$pad + 0.25}]
        rect m1 [expr {$cx - 0.13}] [expr {$yt - 0.2}] [expr {$cx + 0.13}] [expr {$pad + 0.25}]
    }
}

# A row whose right half is the left half mirrored, with the devices in swap exchanged. A device
# that joins the two halves itself (a reset switch) keeps its orientation instead, so that the
# nets of the halves trade places in the mirror image.
proc symmetric {left middle {swap {}}} {
    set right {}
    foreach token [lreverse $left] {
        lassign $token device orient
        if {$device eq "dummy" || [dict exists $swap $device]} {
            lappend right [mirror_token $token $swap]
        } else {
            lappend right $token
        }
    }
    return [concat $left $middle $right]
}

proc count {device} {
    lindex [dict get $::size $device] 2
}

proc half {device} {
    set fingers [count $device]
    if {$fingers % 2} {
        error "$device: [count $device] fingers do not split into two mirrored halves"
    }
    expr {$fingers / 2}
}

# FLOORPLAN
# Rows from the bottom: NMOS bias, tail, input pair, NMOS cascodes, second stage and the reset
# switches, then the PMOS reset switches, nulling devices, cascodes, loads, second-stage loads
# and PMOS bias. Every device on xp and xn sits within a few rows of the NMOS and PMOS
# boundary, so their spines stay short. Every row is centred on one axis. A row's space is its
# distance to the row below where the default is not enough (wells of other nets need 1.8 um).
set rows {}
proc row {name tokens {space ""}} {
    lappend ::rows [list $name $tokens $space]
}

row nbias_mirror [concat dummy [fingers XMS5 [count XMS5]] [fingers XMB1 [count XMB1]] \
    [fingers XMB0 [count XMB0] DS] [fingers XMB2 [count XMB2]] [fingers XMB3 [count XMB3] DS] \
    dummy {{gap 1.0}} [fingers XMg3 [count XMg3]] [fingers XMg1 [count XMg1] SD] \
    [fingers XMi2n [count XMi2n] DS] [fingers XMi1n [count XMi1n]]]
row nbias_sink [concat dummy [fingers XMN5 1] [fingers XMN7 1 DS] [fingers XMK0 1] \
    [fingers XMNz 1 DS] [fingers XMN11 1] dummy]
set tail_units [expr {[half XM0] / 2}]
row tail_lower [mirrored [list [list XM0 XM0 [expr {[half XM0] - $tail_units}]]] [fingers XMT0 1]]
row tail_upper [mirrored [list [list XM0 XM0 $tail_units]] {}]
row input_pair [mirrored [list [list XM1 XM2 [count XM1]]] \
    [concat [fingers XM1t 1 DS] [fingers XM1r 1]]]
row ncascode_lower [mirrored [list [list XM3 XM4 [expr {[count XM3] - [count XM3] / 2}]]] \
    [fingers XM3r 1] 2]
row ncascode_upper [mirrored [list [list XM3 XM4 [expr {[count XM3] / 2}]]] \
    [concat [fingers XMN7c 1] [fingers XMN11c 1]] 2]
row second_stage [mirrored [list [list XM9 XM10 [count XM9]]] \
    [concat [fingers XM9r 1] [fingers XM9z 1 DS]]]
row second_cascode [mirrored [list [list XM9c XM10c [count XM9c]]] \
    [concat [fingers XM9cr 1] [fingers XM9cx 1] [fingers XM9zc 1]]]
row nreset [symmetric [concat dummy [fingers XMcn [half XMcn]] [fingers XMrn [half XMrn]]] {}]
row preset [symmetric [concat dummy [fingers XMcp [half XMcp]] [fingers XMrp [half XMrp]]] {}]
row nulling [symmetric [concat dummy [fingers XMzp [count XMzp]]] \
    [list {gap 5.0} {XMzr SD} {gap 5.0}] {XMzp XMzn}] 2.0
row pcascode_lower [mirrored [list [list XM5 XM6 [expr {[count XM5] - [count XM5] / 2}]]] \
    [concat [fingers XM5r 1] [fingers XM7rc 1]] 2] 2.0
row pcascode_upper [mirrored [list [list XM5 XM6 [expr {[count XM5] / 2}]]] \
    [fingers XM7dc [count XM7dc]] 2]
row load_lower [mirrored [list [list XM7 XM8 [half XM7]] [list XM7c XM8c [half XM7c]]] \
    [fingers XM7r 1]]
row load_upper [mirrored [list [list XM7 XM8 [half XM7]] [list XM7c XM8c [half XM7c]]] \
    [fingers XM7d [count XM7d]]]
row second_control [mirrored [list [list XM11c XM12c [count XM11c]]] {}]
row second_load [mirrored [list [list XM11 XM12 [count XM11]]] [fingers XM11r 1]]
row pbias [concat dummy [fingers XMS1 [count XMS1]] [fingers XMP1 1] [fingers XMPt 1 DS] \
    [fingers XMS3 [count XMS3]] [fingers XMPs [count XMPs]] [fingers XMS8 [count XMS8]] \
    [fingers XMPc 1] [fingers XMP3 1 DS] [fingers XMP7 [count XMP7]] [fingers XMP8 1] \
    [fingers XMP6 1 DS] [fingers XMPk 1] dummy {{gap 1.0}} [fingers XMg2 1] \
    [fingers XMi2p 1 DS] [fingers XMi1p [count XMi1p]]]

# Rows whose wells on vdd are joined into one
set vdd_well_runs {
    {pcascode_lower pcascode_upper load_lower load_upper second_control second_load pbias}
}

# SPINES
# Metal4 spines from the axis outward, the pairs first, each at the same distance on both sides
# with its first net on the left, and those of the compensation capacitors outermost, under
# their plates. A vss spine on either side shields the pairs from the other nets outside them,
# where those of the capacitors and resistors take the right side, so that no Metal5 feeder
# crosses a pair's spines.
set spine_order [concat {{vgn vgp} {dp dn} {sp sn} {vop9 von9} {xp xn} {mp mn} {vop von}} {
    vcn vcp vcn2 vpl1 vpl2 vzp vcmin vshift vcsh vpsh vcsh2 vref1 vrefz ntail ts nsink psig
    pcon ibias cm1 cm1d cm2 r9 r9z k7 p7 k11
}]

# The tail follows the common mode of the inputs, so its spine runs on the axis, where it
# couples onto both halves alike.
set axis_spine tail
set right_spines {vcn vcp vcn2 vpl1 vpl2 vzp vcmin vshift vcsh vpsh vcsh2}

# Switching nets have two spines, mirrored about the axis and outside the gate tracks of the
# input pair. Every differential row is mirrored with its halves exchanged, so the two spines
# couple equally onto both halves. One spine over the pair lay above the gate stubs of one half
# only and coupled rst onto vgp 24 aF more than onto vgn. Their pitch is wider than that of the
# band to keep their load low, and a vss shield keeps the reset edges off the rate controls.
set twin_spines {nhigh lowrateb lowrate vss rstb rst}
set twin_clearance 1.2
set twin_pitch 1.2

# CAPACITORS AND RESISTORS
# Decoupling capacitors stand in a column right of the rows with the level-shift resistors
# above them, the compensation pair above the rows on either side of the axis.
set decoupling {XCvcm XCvcn XCvcn2 XCvz XCvcp XCpl1 XCpl2}
set level_shift {XR1 XR8 XR3 XR5}

# BUILD
cellname create ota_work
load ota_work
set tracks {}
set nwell_rects {}
set finger_log {}

set plans {}
set array_half 0.0
foreach row $rows {
    lassign $row name tokens space
    set plan [plan_row $tokens]
    dict set plans $name $plan
    set array_half [expr {max($array_half, [dict get $plan half])}]
}
set array_half [snap [expr {$array_half + 0.5}]]

# rows, bottom up
set y_top 0.0
set row_y {}
foreach row $rows {
    lassign $row name tokens space
    set plan [dict get $plans $name]
    if {[dict size $row_y] == 0} {
        set yt [snap [expr {-[dict get $plan bottom]}]]
    } else {
        if {$space eq ""} {
            set space $row_space
        }
        set yt [snap [expr {$y_top + $space - [dict get $plan bottom]}]]
    }
    dict set row_y $name $yt
    draw_row $name $plan $yt
    puts [format "row %-15s diffusion top at %7.2f um, %d fingers" $name $yt [llength [dict get $plan fingers]]]
    set y_top [expr {$yt + [dict get $plan top]}]
}
set array_top [snap $y_top]

# joined vdd wells
foreach run $vdd_well_runs {
    set previous {}
    foreach name $run {
        set bbox {}
        foreach well $nwell_rects {
            lassign $well owner bulk x1 y1 x2 y2
            if {$owner ne $name || $bulk ne "vdd"} {
                continue
            }
            if {$bbox eq ""} {
                set bbox [list $x1 $y1 $x2 $y2]
            } else {
                lassign $bbox bx1 by1 bx2 by2
                set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                    [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
        }
        if {$bbox eq ""} {
            error "row $name has no vdd well to join"
        }
        if {$previous ne ""} {
            lassign $previous px1 py1 px2 py2
            lassign $bbox bx1 by1 bx2 by2
            rect nwell [expr {max($px1, $bx1)}] $py2 [expr {min($px2, $bx2)}] $by1
        }
        set previous $bbox
    }
}

# which nets need a spine
set track_count {}
foreach key [dict keys $tracks] {
    dict incr track_count [dict get $tracks $key net]
}
set block_nets {}
foreach device [concat {XCcp XCcn} $decoupling $level_shift] {
    foreach net [dict get $pin $device] {
        if {[lsearch $power_nets $net] < 0 && [lsearch $block_nets $net] < 0} {
            lappend block_nets $net
        }
    }
}
set needs_spine {}
dict for {net number} $track_count {
    if {[lsearch $power_nets $net] < 0 && ($number > 1 || [lsearch $block_nets $net] >= 0)} {
        lappend needs_spine $net
    }
}
foreach net $block_nets {
    if {[lsearch $needs_spine $net] < 0} {
        lappend needs_spine $net
    }
}

set spine_x [dict create $axis_spine 0.0]
set shields {}
set next_left 1
set next_right 1
set listed [list $axis_spine]
foreach entry $spine_order {
    if {[llength $entry] == 2} {
        lassign $entry left right
        lappend listed $left $right
        if {[lsearch $needs_spine $left] < 0 && [lsearch $needs_spine $right] < 0} {
            continue
        }
        set slot [expr {max($next_left, $next_right)}]
        set next_left [expr {$slot + 1}]
        set next_right [expr {$slot + 1}]
        dict set spine_x $left [snap [expr {-$slot * $spine_pitch}]]
        dict set spine_x $right [snap [expr {$slot * $spine_pitch}]]
        continue
    }
    lappend listed $entry
    if {[lsearch $needs_spine $entry] < 0} {
        continue
    }
    if {[llength $shields] == 0} {
        set slot [expr {max($next_left, $next_right)}]
        set shields [list [snap [expr {-$slot * $spine_pitch}]] [snap [expr {$slot * $spine_pitch}]]]
        set next_left [expr {$slot + 1}]
        set next_right [expr {$slot + 1}]
    }
    if {[lsearch $right_spines $entry] >= 0} {
        set side right
    } else {
        set side [expr {$next_right <= $next_left ? "right" : "left"}]
    }
    if {$side eq "right"} {
        dict set spine_x $entry [snap [expr {$next_right * $spine_pitch}]]
        incr next_right
    } else {
        dict set spine_x $entry [snap [expr {-$next_left * $spine_pitch}]]
        incr next_left
    }
}

# twin spines, beyond the ends of the input gate tracks
set input_edge 0.0
foreach gate [dict get $plans input_pair gates] {
    set input_edge [expr {max($input_edge, abs([lindex $gate 0]) + 0.2)}]
}
set band [expr {max($next_left, $next_right) * $spine_pitch}]
set x [expr {max($band, $spine_pitch * ceil(($input_edge + $twin_clearance + $spine_width / 2.0)
    / $spine_pitch))}]
set twin_x {}
foreach net $twin_spines {
    if {$net eq "vss"} {
        lappend shields [snap [expr {-$x}]] [snap $x]
    } elseif {[lsearch $needs_spine $net] >= 0} {
        dict set spine_x $net [snap [expr {-$x}]]
        dict set twin_x $net [snap $x]
    } else {
        continue
    }
    lappend listed $net
    set band $x
    set x [expr {$x + $twin_pitch}]
}

foreach net $needs_spine {
    if {[lsearch $listed $net] < 0} {
        error "net $net needs a spine but has no place in spine_order"
    }
}
if {$band + 1.0 > $array_half} {
    error "the spine band (+-[format %.1f $band] um) is wider than the rows"
}
set power_x [dict create vss [expr {$array_half + 1.5}] vdd [expr {$array_half + 4.0}]]
set spine_points {}
foreach net [concat [dict keys $spine_x] $power_nets] {
    dict set spine_points $net {}
}

# Metal5 shapes by net, to be checked against each other before writing
set m5_shapes {}
proc m5 {net x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    lappend ::m5_shapes [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# A Metal5 feeder from x along y to the net's spine, or to the nearer power spine
set feeders {}
proc feeder {net x y} {
    lappend ::feeders [list $net $x $y]
}

proc spine_of {net x} {
    if {[lsearch $::power_nets $net] >= 0} {
        set edge [dict get $::power_x $net]
        return [expr {$x < 0 ? -$edge : $edge}]
    }
    return [dict get $::spine_x $net]
}

# TopMetal1 from a top plate to a Metal5 island with one TopVia1
proc top_plate_island {net x y} {
    square via5 $x $y 0.31
    m5 $net [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# compensation pair
lassign [dict get $size XCcp] cc_w cc_l
set cell [cmim_cell $cc_w $cc_l]
set cc_island_y [expr {$array_top + 1.8}]
set cc_y [snap [expr {$array_top + 4.5 + 0.6 + $cc_l / 2.0}]]
foreach device {XCcp XCcn} sign {-1 1} {
    lassign [dict get $pin $device] top bottom
    set cx [snap [expr {$sign * ($cc_w / 2.0 + 0.6 + 0.5)}]]
    place $cell $cx $cc_y
    set plate [list [expr {$cx - $cc_w / 2.0 - 0.6}] [expr {$cc_y - $cc_l / 2.0 - 0.6}] \
        [expr {$cx + $cc_w / 2.0 + 0.6}] [expr {$cc_y + $cc_l / 2.0 + 0.6}]]
    lappend m5_shapes [list $bottom {*}$plate]
    foreach net [list $top $bottom] {
        set x [dict get $spine_x $net]
        if {$x < [lindex $plate 0] + 2.0 || $x > [lindex $plate 2] - 2.0} {
            error "spine of $net at $x um is not under $device"
        }
    }
    dict lappend spine_points $bottom [list $cc_y m5]
    set x [dict get $spine_x $top]
    top_plate_island $top $x $cc_island_y
    rect m6 [expr {$x - 0.82}] [expr {$cc_island_y - 0.82}] [expr {$x + 0.82}] \
        [expr {$cc_y - $cc_l / 2.0 + 1.5}]
    dict lappend spine_points $top [list $cc_island_y m5]
}

# decoupling column
set column_x [expr {$array_half + 6.0}]
set y 0.0
foreach device $decoupling {
    lassign [dict get $size $device] w l
    lassign [dict get $pin $device] top bottom
    set cell [cmim_cell $w $l]
    set cx [snap [expr {$column_x + 1.64 + 1.0 + 0.6 + $w / 2.0}]]
    set cy [snap [expr {$y + 0.6 + $l / 2.0}]]
    place $cell $cx $cy
    set plate_left [expr {$cx - $w / 2.0 - 0.6}]
    lappend m5_shapes [list $bottom $plate_left [expr {$cy - $l / 2.0 - 0.6}] \
        [expr {$cx + $w / 2.0 + 0.6}] [expr {$cy + $l / 2.0 + 0.6}]]
    set island_x [expr {$column_x + 0.82}]
    set island_y [snap [expr {$cy + $l / 2.0 - 2.0}]]
    top_plate_island $top $island_x $island_y
    rect m6 [expr {$island_x - 0.82}] [expr {$island_y - 0.82}] \
        [expr {$cx - $w / 2.0 + 1.5}] [expr {$island_y + 0.82}]
    feeder $top $island_x $island_y
    feeder $bottom [expr {$plate_left + 0.5}] [snap [expr {$cy - $l / 2.0 + 2.0}]]
    set y [expr {$y + $l + 1.2 + 1.5}]
}
set column_top $y

# Level-shift resistors above the column, each bar starting above the top of the one before, so
# that no feeder passes over a resistor body. Magic extracts a body as a node of its own that
# only capacitors reach, and wires over it leave the transient with attofarad couplings that
# stalled ngspice.
set bar_x [expr {$column_x + 1.0}]
set bar_bottom [expr {$column_top + 1.0}]
set terminal_y {}
set extblock {}
foreach device $level_shift {
    lassign [dict get $size $device] w l
    lassign [dict get $pin $device] upper lower
    set cell [rppd_cell $w $l]
    set cy [snap [expr {$bar_bottom + 0.6 + $l / 2.0}]]
    place $cell $bar_x $cy
    lassign $poly_extent($cell) x1 y1 x2 y2
    lappend extblock [list 111 0 [expr {$bar_x + $x1 - 0.18}] [expr {$cy + $y1 - 0.18}] \
        [expr {$bar_x + $x2 + 0.18}] [expr {$cy + $y2 + 0.18}]]
    foreach net [list $upper $lower] sign {1 -1} {
        set ty [snap [expr {$cy + $sign * ($l / 2.0 + 0.28)}]]
        foreach other $terminal_y {
            if {abs($other - $ty) < 2.0} {
                error "$device: terminal at $ty um is too close to another at $other um"
            }
        }
        lappend terminal_y $ty
        rect m1 [expr {$bar_x - 0.23}] [expr {$ty - 0.15}] [expr {$bar_x + 0.23}] [expr {$ty + 0.15}]
        square via1 $bar_x $ty 0.1
        square m2 $bar_x $ty 0.2
        square via2 $bar_x $ty 0.1
        square m3 $bar_x $ty 0.2
        square via3 $bar_x $ty 0.1
        square m4 $bar_x $ty 0.2
        square via4 $bar_x $ty 0.1
        feeder $net $bar_x $ty
    }
    set bar_x [expr {$bar_x + 2.5}]
    set bar_bottom [expr {$cy + $l / 2.0 + 0.6 + 1.5}]
}

# feeders
foreach entry $feeders {
    lassign $entry net x y
    set target [spine_of $net $x]
    set half [expr {$feeder_width / 2.0}]
    set overhang $half
    if {[lsearch $power_nets $net] >= 0} {
        set overhang [expr {$power_spine_width / 2.0}]
        dict lappend spine_points $net [list $y m5 $target]
    } else {
        dict lappend spine_points $net [list $y m5]
    }
    set x1 [expr {$x < $target ? $x - $half : $target - $overhang}]
    set x2 [expr {$x < $target ? $target + $overhang : $x + $half}]
    m5 $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# no two Metal5 shapes of different nets closer than the wide-metal space
set count_m5 [llength $m5_shapes]
for {set i 0} {$i < $count_m5} {incr i} {
    lassign [lindex $m5_shapes $i] net1 ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count_m5} {incr j} {
        lassign [lindex $m5_shapes $j] net2 bx1 by1 bx2 by2
        if {$net1 eq $net2} {
            continue
        }
        if {$ax1 < $bx2 + 0.6 && $bx1 < $ax2 + 0.6 && $ay1 < $by2 + 0.6 && $by1 < $ay2 + 0.6} {
            error "Metal5 of $net1 and $net2 meet near ([format %.1f $ax1], [format %.1f $ay1])"
        }
    }
}

# tracks, each reaching its net's spine
dict for {key track} $tracks {
    dict with track {}
    set xs [lsort -real $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[lsearch $power_nets $net] >= 0} {
        set edge [dict get $power_x $net]
        set x1 [expr {-$edge - $power_spine_width / 2.0 + 0.2}]
        set x2 [expr {$edge + $power_spine_width / 2.0 - 0.2}]
        dict lappend spine_points $net [list $y m3 [expr {-$edge}]] [list $y m3 $edge]
    } elseif {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set x1 [expr {min($x1, $sx)}]
        set x2 [expr {max($x2, $sx)}]
        if {[dict exists $twin_x $net]} {
            set x2 [expr {max($x2, [dict get $twin_x $net])}]
        }
        dict lappend spine_points $net [list $y m3]
    }
    if {$x2 - $x1 < 0.4} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.2}]
        set x2 [expr {$x1 + 0.4}]
    }
    rect m3 [expr {$x1 - 0.2}] [expr {$y - $width / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $width / 2.0}]
}

# spines
dict for {net points} $spine_points {
    if {[llength $points] == 0} {
        continue
    }
    set ys {}
    foreach point $points {
        lappend ys [lindex $point 0]
    }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {[lindex $ys end] + 0.3}]
    if {[lsearch $power_nets $net] >= 0} {
        set edge [dict get $power_x $net]
        set half [expr {$power_spine_width / 2.0}]
        foreach x [list [expr {-$edge}] $edge] {
            rect m4 [expr {$x - $half}] [expr {$y1 - 0.5}] [expr {$x + $half}] [expr {$y2 + 0.5}]
        }
        foreach point $points {
            lassign $point y layer x
            set via [expr {$layer eq "m3" ? "via3" : "via4"}]
            rect $via [expr {$x - $half + 0.2}] [expr {$y - 0.2}] [expr {$x + $half - 0.2}] [expr {$y + 0.2}]
        }
    } else {
        set xs [list [dict get $spine_x $net]]
        if {[dict exists $twin_x $net]} {
            lappend xs [dict get $twin_x $net]
        }
        foreach x $xs {
            rect m4 [expr {$x - $spine_width / 2.0}] $y1 [expr {$x + $spine_width / 2.0}] $y2
            foreach point $points {
                lassign $point y layer
                square [expr {$layer eq "m3" ? "via3" : "via4"}] $x $y 0.1
            }
        }
    }
}

# shields, joined to every vss track they cross
set vss_ys {}
dict for {key track} $tracks {
    if {[dict get $track net] eq "vss"} {
        lappend vss_ys [dict get $track y]
    }
}
set vss_ys [lsort -real $vss_ys]
foreach x $shields {
    rect m4 [expr {$x - $spine_width / 2.0}] [expr {[lindex $vss_ys 0] - 0.3}] \
        [expr {$x + $spine_width / 2.0}] [expr {$array_top - 0.5}]
    foreach y $vss_ys {
        square via3 $x $y 0.1
    }
}

# PORTS
foreach net $ports {
    if {[lsearch $power_nets $net] >= 0} {
        set x [expr {-[dict get $power_x $net]}]
        set ys {}
        foreach point [dict get $spine_points $net] {
            lappend ys [lindex $point 0]
        }
        set y [lindex [lsort -real $ys] 0]
        set layer m4
    } elseif {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set y [lindex [lsort -real -index 0 [dict get $spine_points $net]] 0 0]
        set layer m4
    } else {
        set found {}
        dict for {key track} $tracks {
            if {[dict get $track net] eq $net} {
                set found $track
                break
            }
        }
        if {$found eq ""} {
            error "port $net has no metal"
        }
        set x [lindex [lsort -real [dict get $found xs]] 0]
        set y [dict get $found y]
        set layer m3
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    select area label
    port make
    select clear
}

# CHECKS
# Every finger of the size table is drawn once. The centroids of the matched pairs go to the
# log.
set drawn {}
foreach entry $finger_log {
    lassign $entry device x y
    if {$device ne "dummy"} {
        dict lappend drawn $device [list $x $y]
    }
}
dict for {device dims} $size {
    if {[string match XR* $device] || [string match XC* $device]} {
        continue
    }
    set placed [expr {[dict exists $drawn $device] ? [llength [dict get $drawn $device]] : 0}]
    if {$placed != [lindex $dims 2]} {
        error "$device: $placed fingers drawn, [lindex $dims 2] in the size table"
    }
}
proc centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        set sx [expr {$sx + [lindex $point 0]}]
        set sy [expr {$sy + [lindex $point 1]}]
    }
    list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]
}
foreach {a b} {XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8 XM7c XM8c XM9 XM10 XM9c XM10c XM11 XM12
               XM11c XM12c XMzp XMzn} {
    lassign [centroid [dict get $drawn $a]] ax ay
    lassign [centroid [dict get $drawn $b]] bx by
    puts [format "centroid %-5s %+7.3f um, %-5s %+7.3f um from the axis, heights %+.3f um apart" \
        $a $ax $b $bx [expr {$ay - $by}]]
}

# OUTPUT
select clear
flatten ota
file mkdir [file dirname $output]
set marker_path [file rootname $output]_rppd_markers.gds
write_marker_cell $marker_path ota_rppd_markers $extblock
gds readonly true
gds read $marker_path
gds readonly false
load ota
place ota_rppd_markers 0 0
gds write $output
select top cell
lassign [select bbox] x1 y1 x2 y2
select clear
puts [format "ota: %.1f um by %.1f um, written to %s" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $output]

} message]} {
    puts stderr "ota.tcl: $message"
    exit 1
}
quit -noprompt
