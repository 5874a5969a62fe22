package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools merge_fingers.tcl]
set output [file join [temporaryDirectory] merged.spice]

proc merge {source} {
    exec tclsh $::tool [file join $::here cases $source] $::output
    set channel [open $::output]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $lines
}

test fingers-joined {fingers on the same nets and size become one instance, swapped ones too} -body {
    merge fingers_small.spice
} -result {{* pair, extracted by Magic} {.subckt pair vdd vss a b y} {X5 y vss cap_cmim l=10u w=10u} {C0 a y 1.5f} {X0 vss a y vss sg13_lv_nmos ad=1.45e-12 as=9.5e-13 pd=8.91333e-06 ps=5.38e-06 w=5u l=1u pre_layout=0 m=3} {X3 vdd b y vdd sg13_lv_pmos ad=1.2e-12 as=1.2e-12 pd=6.4e-06 ps=6.4e-06 w=6u l=0.5u pre_layout=0 m=1} {X4 vss a y vss sg13_lv_nmos ad=1.7e-12 as=9.5e-13 pd=1.068e-05 ps=5.38e-06 w=5u l=0.5u pre_layout=0 m=1} {.ends pair}}

test fingers-missing-file {a missing netlist stops with its name} -body {
    exec tclsh $tool [file join $here cases no_such_netlist.spice] $output
} -returnCodes error -match glob -result {*no_such_netlist.spice: no such file*}

test fingers-bad-value {an unreadable value stops with the file's name} -body {
    exec tclsh $tool [file join $here cases fingers_bad_value.spice] $output
} -returnCodes error -match glob -result {*fingers_bad_value.spice: cannot read the value '0.95q'*}

test fingers-no-subckt {a file without a subcircuit stops} -body {
    exec tclsh $tool [file join $here cases empty.txt] $output
} -returnCodes error -match glob -result {*empty.txt: no .subckt*}

file delete $output
cleanupTests
