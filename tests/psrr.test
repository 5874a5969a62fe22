package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools psrr.tcl]
source [file join $here synthetic.tcl]

# A 10 mV, 1 MHz tone on vdd and an output tone of a given differential amplitude on a drifting
# common mode and a drifting differential offset, 2.5 us sampled every 1 ns.
proc tone_case {path output_amplitude {phase 0.7}} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set index 0} {$index <= 2500} {incr index} {
        set time [expr {$index * 1e-9}]
        set tone [expr {sin(2 * $pi * 1e6 * $time)}]
        set drift [expr {0.002 * $time / 2.5e-6}]
        set half [expr {$output_amplitude / 2 * sin(2 * $pi * 1e6 * $time + $phase) + $drift / 2}]
        lappend rows [list $time [expr {0.6 + $half + 0.01 * $tone}] [expr {0.6 - $half + 0.01 * $tone}] \
            [expr {1.2 + 0.01 * $tone}]]
    }
    synthetic::write $path {time v(vop) v(von) v(vdd)} $rows
}

# KNOWN ANSWERS
test psrr-known {50 uV of differential output for a 10 mV tone is 46.02 dB} -body {
    tone_case [set path [makeFile {} p.txt]] 50e-6
    set table [waveform::read $path {vop von vdd}]
    set tone [psrr::amplitude $table vdd 1e6 0.5e-6 2.5e-6]
    set output [psrr::amplitude $table vop 1e6 0.5e-6 2.5e-6 von]
    list [format %.3f [expr {$tone * 1e3}]] [format %.2f [expr {$output * 1e6}]] \
        [format %.2f [expr {20 * log10($tone / $output)}]]
} -result {10.000 50.00 46.02}

test psrr-common-mode {a common-mode tone alone is not differential output} -body {
    tone_case [set path [makeFile {} p.txt]] 1e-7
    set table [waveform::read $path {vop von vdd}]
    expr {[psrr::amplitude $table vop 1e6 0.5e-6 2.5e-6 von] < 2e-7}
} -result 1

test psrr-window {a window of 1.5 periods is refused} -body {
    tone_case [set path [makeFile {} p.txt]] 50e-6
    psrr::main $path 1e6 0.5e-6 2.0e-6
} -returnCodes error -match glob -result {*not a whole number*}

# BAD INPUT
test psrr-missing-file {a missing file stops with its name} -body {
    psrr::main [file join $here cases no_such_psrr.txt] 1e6 0 1e-6
} -returnCodes error -match glob -result {*no_such_psrr.txt is missing*}

test psrr-missing-column {a file without vdd stops} -body {
    psrr::main [file join $here cases residue_missing_column.txt] 1e6 0 1e-6
} -returnCodes error -match glob -result {*has no column von*}

test psrr-garbled {a garbled row stops} -body {
    psrr::main [file join $here cases psrr_garbled.txt] 1e6 0 1e-6
} -returnCodes error -match glob -result {*line 4*}

cleanupTests
