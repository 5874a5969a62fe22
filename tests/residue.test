package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools residue.tcl]
source [file join $here synthetic_residue.tcl]

proc figures_of {conversions} {
    set path [makeFile {} residue_case.txt]
    synthetic::residue $path $conversions
    return [residue::figures [residue::conversions [waveform::read $path $residue::columns]]]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

# KNOWN ANSWERS
test residue-known-1 {an error of +0.5 mV at D = +2 reads 0.05 %FS} -body {
    set figures [figures_of {{vin 0.3 vr 0.5 halves 6 vout 0.2005 role 0}}]
    near [dict get $figures err_pct] 0.05
} -result 1

test residue-known-2 {D comes from the halves on vrefp: three halves is D = -1} -body {
    set conversion [lindex [residue::conversions [waveform::read [synthetic::residue [makeFile {} r.txt] \
        {{vin -0.1 vr 0.5 halves 3 vout 0.1 role 0}}] $residue::columns]] 0]
    list [dict get $conversion level] [near [dict get $conversion ideal] 0.1] [near [dict get $conversion error_pct] 0.0]
} -result {-1 1 1}

test residue-known-3 {a negative error is reported by its magnitude} -body {
    set figures [figures_of {{vin -0.45 vr 0.5 halves 1 vout -0.3008 role 0}}]
    near [dict get $figures err_pct] 0.08
} -result 1

test residue-reference-drop {a perfect stage on a reference that dropped 1.24 mV reads no error} -body {
    set vr [expr {0.5 - 0.00124}]
    set figures [figures_of [list [list vin 0.48 vr $vr halves 7 vout [expr {1.92 - 3 * $vr}] role 0] \
        [list vin -0.48 vr $vr halves 1 vout [expr {-1.92 + 3 * $vr}] role 0]]]
    expr {[dict get $figures err_pct] < 1e-9}
} -result 1

test residue-reference-drop-read {the same stage judged against 0.5 V would read 0.372 %FS} -body {
    set vr [expr {0.5 - 0.00124}]
    set figures [figures_of [list [list vin 0.48 vr 0.5 halves 7 vout [expr {1.92 - 3 * $vr}] role 0]]]
    near [dict get $figures err_pct] 0.372
} -result 1

test residue-read-before-kick {the kick from 90 % of the p2e fall on is not read} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0}}]
    expr {[dict get $figures err_pct] < 1e-9}
} -result 1

test residue-read-after-ring {a p2e that rings below 98 % early in the hold is read at its fall} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 ring 1} {vin 0.2 vr 0.5 halves 5 vout 0.3 role 0 ring 1}}]
    list [expr {[dict get $figures err_pct] < 1e-9}] [llength [residue::conversions [waveform::read \
        [synthetic::residue [makeFile {} ring.txt] {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 ring 1}}] $residue::columns]]]
} -result {1 1}

test residue-read-after-overshoot {a p1e that overshoots above the level of p2e leaves the read where it was} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 overshoot 1} {vin 0.2 vr 0.5 halves 5 vout 0.3 role 0}}]
    expr {[dict get $figures err_pct] < 1e-9}
} -result 1

# OFFSET AND SPREAD
test residue-offset-spread {errors of +0.3 and +0.1 %FS are an offset of 0.2 and a spread of 0.1} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.097 role 0} {vin 0.2 vr 0.5 halves 5 vout 0.301 role 0}}]
    list [near [dict get $figures offset_pct] 0.2] [near [dict get $figures spread_pct] 0.1] [near [dict get $figures err_pct] 0.3]
} -result {1 1 1}

test residue-offset-roles {overrange and warm-up conversions stay out of the offset} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.09 role 3} {vin 0.1 vr 0.5 halves 5 vout -0.099 role 0} {vin 0.6 vr 0.5 halves 7 vout 0.92 role 2}}]
    list [near [dict get $figures offset_pct] 0.1] [near [dict get $figures spread_pct] 0.0]
} -result {1 1}

# WORST OF SEVERAL, BOTH ORDERS
test residue-worst-order-1 {worst error first} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.0995 role 0} {vin 0.2 vr 0.5 halves 5 vout 0.3002 role 0}}]
    near [dict get $figures err_pct] 0.05
} -result 1

test residue-worst-order-2 {worst error last} -body {
    set figures [figures_of {{vin 0.2 vr 0.5 halves 5 vout 0.3002 role 0} {vin 0.1 vr 0.5 halves 5 vout -0.0995 role 0}}]
    near [dict get $figures err_pct] 0.05
} -result 1

test residue-full-scale {fs_err_pct takes only the full-scale steps, err_pct takes them too} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.0993 role 0}
        {vin -0.5 vr 0.5 halves 1 vout -0.4998 role 1} {vin 0.5 vr 0.5 halves 7 vout 0.5001 role 1}}]
    list [near [dict get $figures fs_err_pct] 0.02] [near [dict get $figures err_pct] 0.07]
} -result {1 1}

test residue-full-scale-order {the same full-scale steps in the other order} -body {
    set figures [figures_of {{vin 0.5 vr 0.5 halves 7 vout 0.5001 role 1}
        {vin -0.5 vr 0.5 halves 1 vout -0.4998 role 1} {vin 0.1 vr 0.5 halves 5 vout -0.0993 role 0}}]
    list [near [dict get $figures fs_err_pct] 0.02] [near [dict get $figures err_pct] 0.07]
} -result {1 1}

test residue-overrange {an overrange conversion is printed apart and never judged} -body {
    set figures [figures_of {{vin 0.6 vr 0.5 halves 7 vout 0.89 role 2} {vin 0.1 vr 0.5 halves 5 vout -0.0999 role 0}}]
    list [near [dict get $figures overrange_err_pct] 1.0] [near [dict get $figures err_pct] 0.01]
} -result {1 1}

test residue-warm-up {a warm-up conversion after reset is printed apart and never judged} -body {
    set figures [figures_of {{vin 0.25 vr 0.5 halves 6 vout 0.03 role 3} {vin 0.1 vr 0.5 halves 5 vout -0.0999 role 0}}]
    list [near [dict get $figures err_pct] 0.01] [dict exists $figures warm_up_err_pct]
} -result {1 0}

# LEFTOVER AT THE SAMPLING INSTANT
test residue-leftover-known {an output difference of -0.05 mV at the p1e fall reads 0.05 mV} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 leftover -0.00005}}]
    list [near [dict get $figures leftover_mv] 0.05] [near [dict get $figures err_pct] 0.0]
} -result {1 1}

test residue-leftover-order-1 {worst leftover first} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 leftover 0.0003}
        {vin 0.2 vr 0.5 halves 5 vout 0.3 role 0 leftover -0.0001}}]
    near [dict get $figures leftover_mv] 0.3
} -result 1

test residue-leftover-order-2 {worst leftover last} -body {
    set figures [figures_of {{vin 0.2 vr 0.5 halves 5 vout 0.3 role 0 leftover -0.0001}
        {vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 leftover -0.0003}}]
    near [dict get $figures leftover_mv] 0.3
} -result 1

# OUTPUT COMMON MODE AT THE READS
test residue-common-known {a common mode 12 mV above vcm, rising at 0.5 mV/ns, reads 12 mV and 0.5 mV/ns} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 common 0.012 common_slope 5e5}}]
    list [expr {abs([dict get $figures cm_offset_mv] - 12.0) < 0.01}] [near [dict get $figures cm_slope_mv_ns] 0.5] \
        [expr {[dict get $figures err_pct] < 1e-9}]
} -result {1 1 1}

test residue-common-below {a common mode below vcm and falling reads by its magnitude} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 common -0.004 common_slope -2e5}}]
    list [expr {abs([dict get $figures cm_offset_mv] - 4.0) < 0.01}] [near [dict get $figures cm_slope_mv_ns] 0.2]
} -result {1 1}

test residue-common-order-1 {worst common mode and slope first} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 common 0.02 common_slope 1e6}
        {vin 0.2 vr 0.5 halves 5 vout 0.3 role 1 common -0.003 common_slope 1e5}}]
    list [expr {abs([dict get $figures cm_offset_mv] - 20.0) < 0.02}] [near [dict get $figures cm_slope_mv_ns] 1.0]
} -result {1 1}

test residue-common-order-2 {worst common mode and slope last} -body {
    set figures [figures_of {{vin 0.2 vr 0.5 halves 5 vout 0.3 role 1 common -0.003 common_slope 1e5}
        {vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 common 0.02 common_slope -1e6}}]
    list [expr {abs([dict get $figures cm_offset_mv] - 20.0) < 0.02}] [near [dict get $figures cm_slope_mv_ns] 1.0]
} -result {1 1}

test residue-common-warm-up {the warm-up and overrange conversions stay out of the common-mode figures} -body {
    set figures [figures_of {{vin 0.1 vr 0.5 halves 5 vout -0.1 role 3 common 0.05 common_slope 3e6}
        {vin 0.1 vr 0.5 halves 5 vout -0.1 role 0 common 0.001 common_slope 1e4}
        {vin 0.6 vr 0.5 halves 7 vout 0.9 role 2 common -0.04 common_slope -2e6}}]
    list [expr {abs([dict get $figures cm_offset_mv] - 1.0) < 0.01}] [near [dict get $figures cm_slope_mv_ns] 0.01]
} -result {1 1}

# BAD INPUT
test residue-missing-file {a missing file stops with its name} -body {
    residue::main [file join $here cases no_such_waveform.txt]
} -returnCodes error -match glob -result {*no_such_waveform.txt is missing*}

test residue-empty-file {an empty file stops with its name} -body {
    residue::main [file join $here cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty*}

test residue-missing-column {a file without von stops} -body {
    residue::main [file join $here cases residue_missing_column.txt]
} -returnCodes error -match glob -result {*residue_missing_column.txt has no column von*}

test residue-garbled-row {a short row stops with its line} -body {
    residue::main [file join $here cases residue_garbled.txt]
} -returnCodes error -match glob -result {*residue_garbled.txt, line 4*}

test residue-nan {a nan stops} -body {
    residue::main [file join $here cases residue_nan.txt]
} -returnCodes error -match glob -result {*residue_nan.txt, line 3*not a number*}

test residue-no-conversion {a run with no p2e fall gives no figure} -body {
    set path [makeFile {} none.txt]
    synthetic::write $path {time v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)} \
        {{0 0.6 0.6 0.85 0.35 0.6 0.6 1.2 0 0 0 0 0 0 0 0 0 0} {1e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 0 0 0 0 0 0 0 0 0 0}
         {2e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 0 0 0 0 0 0 0 0 0 0}}
    residue::main $path
} -returnCodes error -match glob -result {*none.txt: no conversion was found*}

test residue-no-sample {a run whose p1e never falls gives no figure and names the file} -body {
    set path [makeFile {} no_sample.txt]
    synthetic::write $path {time v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)} \
        {{0 0.6 0.6 0.85 0.35 0.6 0.6 1.2 0 0 0 0 0 0 0 0 0 0} {1e-9 0.6 0.6 0.85 0.35 0.6 0.6 1.2 1.2 0 0 0 0 0 0 0 0 0}
         {2e-9 0.6 0.6 0.85 0.35 0.6 0.6 1.2 0 0 0 0 0 0 0 0 0 0}}
    residue::main $path
} -returnCodes error -match glob -result {*no_sample.txt: no conversion was found*}

test residue-short-p2e {a p2e fall with no high level a nanosecond before it gives no figure} -body {
    set path [makeFile {} short_p2e.txt]
    synthetic::write $path {time v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role) v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)} \
        {{0 0.6 0.6 0.85 0.35 0.6 0.6 1.2 0 0 0 0 0 0 0 0 0 0} {1e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 0 0 0 0 0 0 0 0 0 0}
         {2e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 0 0 0 0 0 0 0 0 0 0} {2.2e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 1.2 0 0 0 0 0 0 0 0 0}
         {2.4e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 0 0 0 0 0 0 0 0 0 0} {4e-9 0.6 0.6 0.85 0.35 0.6 0.6 0 0 0 0 0 0 0 0 0 0 0}}
    residue::main $path
} -returnCodes error -match glob -result {*short_p2e.txt: p2e falls at * with no high level a nanosecond before*}

test residue-command-exit {the command exits non-zero on a missing file} -body {
    set code [catch {exec tclsh [file join $here .. tools residue.tcl] [file join $here cases no_such_waveform.txt]} message]
    list $code [string match "*no_such_waveform.txt*" $message]
} -result {1 1}

cleanupTests
