package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools startup.tcl]
source [file join $here synthetic.tcl]

# Two nodes on a 10 us run, sampled every 10 ns: each moves by an exponential of its own.
proc settling_case {path tau_a tau_b mode} {
    set rows {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-8}]
        lappend rows [list $time [expr {0.6 - 0.6 * exp(-$time / $tau_a)}] \
            [expr {0.45 + 0.3 * exp(-$time / $tau_b)}] $mode]
    }
    synthetic::write $path {time v(vcmin) v(vref1) v(mode)} $rows
}

# KNOWN ANSWERS
test startup-known {0.6 V settling with 0.5 us reaches 5 mV at 0.5 ln(120) us} -body {
    settling_case [set path [makeFile {} s.txt]] 0.5e-6 0.1e-6 1.2
    lassign [startup::settled [waveform::read $path {mode vcmin vref1}]] latest slowest
    list [expr {abs($latest * 1e6 - 0.5 * log(120)) < 0.011}] $slowest
} -result {1 vcmin}

test startup-worst-order-1 {the slower node wins when it comes first} -body {
    settling_case [set path [makeFile {} s.txt]] 0.8e-6 0.1e-6 0
    lindex [startup::settled [waveform::read $path {mode}]] 1
} -result vcmin

test startup-worst-order-2 {the slower node wins when it comes second} -body {
    settling_case [set path [makeFile {} s.txt]] 0.1e-6 0.8e-6 0
    lassign [startup::settled [waveform::read $path {mode}]] latest slowest
    list [expr {abs($latest * 1e6 - 0.8 * log(60)) < 0.011}] $slowest
} -result {1 vref1}

test startup-mode {a run whose applied mode differs from the pin gives no figure} -body {
    settling_case [set path [makeFile {} s.txt]] 0.1e-6 0.1e-6 0
    startup::main $path 1 {vcmin vref1}
} -returnCodes error -match glob -result {*applied mode is 0*lowrate asked for 1*}

test startup-unsettled {a node still moving at the end gives no figure} -body {
    settling_case [set path [makeFile {} s.txt]] 5e-6 0.1e-6 0
    startup::main $path 0 {vcmin vref1}
} -returnCodes error -match glob -result {*vcmin still moves*}

test startup-mode-written-as-real {lowrate given as 1.0 is the mode 1} -body {
    settling_case [set path [makeFile {} s.txt]] 0.1e-6 0.1e-6 1.2
    startup::main $path 1.0 {vcmin vref1}
} -output "slowest node: vcmin\napplied_mode = 1\nready_us = 0.47\n"

# BAD INPUT
test startup-missing-file {a missing file stops with its name} -body {
    startup::main [file join $here cases no_such_startup.txt] 0 {vcmin}
} -returnCodes error -match glob -result {*no_such_startup.txt is missing*}

test startup-empty-file {an empty file stops} -body {
    startup::main [file join $here cases empty.txt] 0 {vcmin}
} -returnCodes error -match glob -result {*empty.txt is empty*}

test startup-missing-node {a node asked for and not in the file stops} -body {
    settling_case [set path [makeFile {} s.txt]] 0.1e-6 0.1e-6 0
    startup::main $path 0 {vcmin tail}
} -returnCodes error -match glob -result {*has no column tail*}

test startup-bad-mode {lowrate other than 0 or 1 stops} -body {
    startup::main [file join $here cases empty.txt] 2 {vcmin}
} -returnCodes error -match glob -result {*lowrate must be 0 or 1*}

cleanupTests
