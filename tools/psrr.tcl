source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval psrr {
    variable points 4000
}

# TONE AMPLITUDE
# Least squares of an offset, a straight line and the tone over whole periods, so the slow drift of
# a held output neither leaks into the tone nor takes part of it.
proc psrr::amplitude {table column frequency start stop {reference ""}} {
    variable points
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        error "the window from $start to $stop s holds [format %.4g $periods] periods of $frequency Hz, not a whole number"
    }
    set pi [expr {acos(-1)}]
    set step [expr {($stop - $start) / $points}]
    set normal {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0}}
    set right {0 0 0 0}
    for {set index 0} {$index < $points} {incr index} {
        set time [expr {$start + ($index + 0.5) * $step}]
        set value [waveform::value $table $column $time]
        if {$reference ne ""} {
            set value [expr {$value - [waveform::value $table $reference $time]}]
        }
        set angle [expr {2 * $pi * $frequency * ($time - $start)}]
        set basis [list 1.0 [expr {($time - $start) / ($stop - $start) - 0.5}] [expr {cos($angle)}] [expr {sin($angle)}]]
        for {set row 0} {$row < 4} {incr row} {
            lset right $row [expr {[lindex $right $row] + [lindex $basis $row] * $value}]
            for {set column_index 0} {$column_index < 4} {incr column_index} {
                lset normal $row $column_index [expr {[lindex $normal $row $column_index] + [lindex $basis $row] * [lindex $basis $column_index]}]
            }
        }
    }
    lassign [solve $normal $right] offset slope cosine sine
    return [expr {hypot($cosine, $sine)}]
}

# Gaussian elimination with partial pivoting, for the small normal equations above.
proc psrr::solve {matrix vector} {
    set size [llength $vector]
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            error "the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set swap [lindex $vector $pivot]
        lset vector $pivot [lindex $vector $best]
        lset vector $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc psrr::main {path frequency start stop} {
    set table [waveform::read $path {vop von vdd}]
    set tone [amplitude $table vdd $frequency $start $stop]
    set output [amplitude $table vop $frequency $start $stop von]
    if {$tone <= 0} {
        error "the supply carries no tone at $frequency Hz"
    }
    if {$output <= 0} {
        error "the output carries exactly nothing at $frequency Hz, which no real circuit gives"
    }
    puts [format "tone_mv = %.6g" [expr {$tone * 1e3}]]
    puts [format "output_uv = %.6g" [expr {$output * 1e6}]]
    puts [format "psrr_db = %.6g" [expr {20 * log10($tone / $output)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh psrr.tcl WAVEFORM FREQUENCY START STOP"
        exit 2
    }
    if {[catch {psrr::main {*}$::argv} message]} {
        puts stderr "psrr: $message"
        exit 1
    }
}
