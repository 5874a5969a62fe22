package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools coupling.tcl]
source $tool

proc case {name} {
    return [file join $::here cases $name]
}

# The figures that the report prints, as a dict
proc figures_of {netlist cell pairs switching} {
    set figures [dict create]
    foreach line [coupling::report [case $netlist] $cell $pairs $switching] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# The worst net of one pair, as {net mirror onto_a onto_b af} with the capacitances rounded to 0.01 aF
proc worst_of {netlist cell pairs switching index which} {
    set worst [dict get [lindex [coupling::reduce [case $netlist] $cell $pairs $switching] $index] $which]
    set found [list [dict get $worst net] [dict get $worst mirror]]
    foreach key {onto_a onto_b af} {
        lappend found [format %.2f [dict get $worst $key]]
    }
    return $found
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-9}]
}

# The command's exit code and what it printed
proc run {args} {
    if {[catch {exec tclsh $::tool {*}$args} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

# VALUES
test coupling-values {plain floats and the SPICE scale letters f p n u m a, either case} -body {
    set found {}
    foreach {text expected} {3.074e-17 3.074e-17 1.5f 1.5e-15 2P 2e-12 3n 3e-9 4u 4e-6 5m 5e-3
        6a 6e-18 .5 0.5 7 7.0} {
        lappend found [near [expr {[coupling::farads $text] / $expected}] 1.0]
    }
    list [lsort -unique $found] [coupling::farads 0]
} -result {1 0.0}

test coupling-values-refused {meg, hexadecimal, nan, inf, overflow and a negative value are refused} -body {
    set found {}
    foreach text {1meg 0x10 nan inf 1e999 -2f 1.5q f 1.2.3 {}} {
        lappend found [catch {coupling::farads $text}]
    }
    lsort -unique $found
} -result 1

# KNOWN ASYMMETRY
test coupling-known {vdd gives 30 aF over every net and clkb 22 aF over the switching ones} -body {
    set figures [figures_of coupling_small.spice amp {inp:inn outp:outn} {clk clkb sw}]
    list [near [dict get $figures amp_inp_inn_af] 30.0] [near [dict get $figures amp_inp_inn_switching_af] 22.0]
} -result {1 1}

test coupling-known-halves {the worst nets with their capacitance onto each half, a first} -body {
    list [worst_of coupling_small.spice amp {inp:inn outp:outn} {clk clkb sw} 0 all] \
        [worst_of coupling_small.spice amp {inp:inn outp:outn} {clk clkb sw} 0 switching]
} -result {{vdd vdd 100.00 70.00 30.00} {clkb clkb 10.00 32.00 22.00}}

test coupling-known-output {the printed lines, each figure once, no = in the readable lines} -body {
    run [case coupling_small.spice] amp {inp:inn outp:outn} {clk clkb sw}
} -result {0 {amp inp/inn: largest difference 30.00 aF from vdd (100.00 aF onto inp, 70.00 aF onto inn); switching nets 22.00 aF from clkb
amp outp/outn: largest difference 15.00 aF from inn (5.00 aF onto outp, inp 20.00 aF onto outn); switching nets 0.00 aF
amp_inp_inn_af = 30.000
amp_inp_inn_switching_af = 22.000
amp_outp_outn_af = 15.000
amp_outp_outn_switching_af = 0.000}}

test coupling-no-switching {with no switching net given, no switching figure is printed} -body {
    dict keys [figures_of coupling_small.spice amp {inp:inn} {}]
} -result {amp_inp_inn_af}

test coupling-quiet-switching {a switching net on a device line alone gives 0} -body {
    set figures [figures_of coupling_small.spice amp {inp:inn} {sw}]
    near [dict get $figures amp_inp_inn_switching_af] 0.0
} -result 1

test coupling-other-cell {another cell of the file, with other values on the same nets, is not read} -body {
    set figures [figures_of coupling_small.spice decoy {inp:inn} {clk}]
    near [dict get $figures decoy_inp_inn_switching_af] 998.0
} -result 1

# BOTH ORDERS
test coupling-halves-swapped {b:a gives the figures of a:b, with the halves' capacitances exchanged} -body {
    set figures [figures_of coupling_small.spice amp {inn:inp outn:outp} {clk clkb sw}]
    list [near [dict get $figures amp_inn_inp_af] 30.0] [near [dict get $figures amp_inn_inp_switching_af] 22.0] \
        [near [dict get $figures amp_outn_outp_af] 15.0] \
        [worst_of coupling_small.spice amp {inn:inp outn:outp} {clk clkb sw} 0 switching]
} -result {1 1 1 {clkb clkb 32.00 10.00 22.00}}

test coupling-nodes-swapped {every capacitor's nets swapped, lines reversed, upper case: the same figures} -body {
    set swapped [figures_of coupling_swapped.spice amp {inp:inn outp:outn} {clk clkb sw}]
    list [expr {$swapped eq [figures_of coupling_small.spice amp {inp:inn outp:outn} {clk clkb sw}]}] \
        [near [dict get $swapped amp_inp_inn_af] 30.0] [near [dict get $swapped amp_inp_inn_switching_af] 22.0]
} -result {1 1 1}

test coupling-worst-first {the worst switching net first in name and line order, both orders of the halves} -body {
    list [worst_of coupling_order.spice first {a:b} {x y} 0 switching] \
        [worst_of coupling_order.spice first {b:a} {y x} 0 switching]
} -result {{x x 9.00 1.00 8.00} {x x 1.00 9.00 8.00}}

test coupling-worst-last {the worst switching net last in name and line order, both orders of the halves} -body {
    list [worst_of coupling_order.spice last {a:b} {x y} 0 switching] \
        [worst_of coupling_order.spice last {b:a} {y x} 0 switching]
} -result {{y y 1.00 9.00 8.00} {y y 9.00 1.00 8.00}}

# MIRRORED PAIR NETS
test coupling-mirror {a pair net is held to its partner: inn onto outp against inp onto outn, 15 aF} -body {
    worst_of coupling_small.spice amp {inp:inn outp:outn} {} 1 all
} -result {inn inp 5.00 20.00 15.00}

test coupling-mirror-unlisted {without the pair outp:outn, outp is held to itself and gives 45 aF} -body {
    list [worst_of coupling_small.spice amp {inp:inn} {} 0 all] \
        [near [dict get [figures_of coupling_small.spice amp {inp:inn} {}] amp_inp_inn_af] 45.0]
} -result {{outp outp 50.00 5.00 45.00} 1}

test coupling-mirror-swapped {the mirrored figure with the halves of both pairs given b:a} -body {
    worst_of coupling_small.spice amp {outn:outp inn:inp} {} 0 all
} -result {inp inn 20.00 5.00 15.00}

# BAD INPUT
test coupling-missing-file {a missing netlist stops with its name} -body {
    coupling::report [case no_such_netlist.spice] amp {inp:inn} {}
} -returnCodes error -match glob -result {*no_such_netlist.spice is missing*}

test coupling-missing-cell {a cell that the file does not hold stops} -body {
    coupling::report [case coupling_small.spice] nosuch {inp:inn} {}
} -returnCodes error -match glob -result {*coupling_small.spice holds no cell nosuch}

test coupling-missing-pair-net {a pair net on no line of the cell stops} -body {
    coupling::report [case coupling_small.spice] amp {inp:nosuch} {}
} -returnCodes error -match glob -result {pair net nosuch is on no line of cell amp*}

test coupling-missing-switching-net {a switching net on no line of the cell stops, even if another cell has it} -body {
    coupling::report [case coupling_small.spice] amp {inp:inn} {clk stray}
} -returnCodes error -match glob -result {switching net stray is on no line of cell amp*}

test coupling-garbled {capacitor lines with 3 or 5 fields or a value that is no number stop, with their line} -body {
    set found {}
    foreach cell {short long letters hexadecimal} {
        lappend found [catch {coupling::report [case coupling_bad.spice] $cell {a:b} {}} message] \
            [regexp {coupling_bad.spice, line \d+: capacitor c1} $message]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test coupling-negative {a negative capacitance stops} -body {
    coupling::report [case coupling_bad.spice] negative {a:b} {}
} -returnCodes error -match glob -result {*line 12: capacitor c1: '-2f' is a negative capacitance}

test coupling-infinite {a capacitance that overflows stops} -body {
    coupling::report [case coupling_bad.spice] infinite {a:b} {}
} -returnCodes error -match glob -result {*line 15: capacitor c1: '1e999' is not a finite capacitance}

test coupling-bad-pairs {malformed PAIRS entries stop} -body {
    set found {}
    foreach pairs {inp-inn inp:inp {inp:inn inn:outn} inp:inn:outp {} "\{inp:inn"} {
        lappend found [catch {coupling::report [case coupling_small.spice] amp $pairs {}}]
    }
    set found
} -result {1 1 1 1 1 1}

test coupling-command-exit {the command exits 1 with a message on stderr when it fails, 2 on a wrong call} -body {
    list [lindex [run [case no_such_netlist.spice] amp inp:inn {}] 0] \
        [string match "coupling: *no_such_netlist.spice*" [lindex [run [case no_such_netlist.spice] amp inp:inn {}] 1]] \
        [lindex [run [case coupling_bad.spice] short a:b {}] 0] \
        [lindex [run [case coupling_small.spice] amp inp:inn] 0]
} -result {1 1 1 2}

cleanupTests
