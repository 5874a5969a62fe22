package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools margins.tcl]

# CASE WRITER
# One finger of every signal-path device at Vds 0.3 V and Vdsat 0.2 V, each an instance of its
# own in subckt ota, plus a resistor whose vds show prints as question marks. extra adds
# fingers as {name drain gate source vds vdss}; skip leaves devices out; points replaces the
# operating-point text.
proc write_case {{extra {}} {skip {}} {points ""}} {
    set netlist ".subckt ota vdd vss vgp vgn vop von xp xn\n"
    set text "n.xa.x99.nr1:\n    model              = xa.x99:rppd\n        vds             ?????????\n"
    set index 0
    foreach {name stage gate terminals} $margins::devices {
        if {$name in $skip} {
            continue
        }
        lassign $terminals drain source
        set model [expr {$gate in {vcp vpl1 cm1 vpl2 cm2} ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        append netlist "X$index $drain $gate $source vss $model w=1u l=1u\n"
        append text "n.xa.x$index.n$model:\n    model              = xa.x$index:psp\n        vds              0.3\n       vdss              0.2\n"
        incr index
    }
    foreach finger $extra {
        lassign $finger name drain gate source vds vdss
        append netlist "X$name $drain $gate $source vss sg13_lv_nmos w=1u\n+ l=1u\n"
        append text "n.xa.x$name.nsg13_lv_nmos:\n        vds              $vds\n       vdss              $vdss\n"
    }
    append netlist "X98 a b c vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    if {$points ne ""} {
        set text $points
    }
    return [list [makeFile $text margins_points.txt] [makeFile $netlist margins_cell.spice]]
}

proc run_case {args} {
    lassign [write_case {*}$args] points netlist
    return [margins::device_margins [margins::read_points $points] [margins::read_instances $netlist ota] xa]
}

proc margin_of {margins name} {
    foreach entry $margins {
        if {[lindex $entry 0] eq $name} {
            return [format %.4f [lindex $entry 2]]
        }
    }
    return missing
}

# KNOWN ANSWERS
test margins-known {Vds 0.3 V over Vdsat 0.2 V is a margin of 100 mV for every device} -body {
    set margins [run_case]
    list [llength $margins] [margin_of $margins XM0] [margin_of $margins XM12c] [margin_of $margins XMNz]
} -result {20 0.1000 0.1000 0.1000}

test margins-pmos-sign {a PMOS finger printed with negative Vds and Vdsat reads by magnitude} -body {
    margin_of [run_case {{extra vop vpl2 vdd -0.25 -0.21}}] XM11
} -result {0.0400}

test margins-triode {a finger below Vdsat reads a negative margin} -body {
    margin_of [run_case {{extra vop9 xp vss 0.18 0.2}}] XM9
} -result {-0.0200}

# DRAIN AND SOURCE IN EITHER ORDER
test margins-swapped-terminals {a finger extracted with source and drain swapped still counts} -body {
    margin_of [run_case {{extra tail vcn dn 0.25 0.2}}] XM3
} -result {0.1000}

test margins-swapped-is-found {the swapped finger is the one that sets the worst} -body {
    margin_of [run_case {{extra dn vcn xn 0.25 0.2}}] XM3
} -result {0.0500}

# WORST OF SEVERAL FINGERS, BOTH ORDERS
test margins-worst-first {the worst finger read first} -body {
    margin_of [run_case {{a dn vgp tail 0.21 0.2} {b dn vgp tail 0.26 0.2}}] XM1
} -result {0.0100}

test margins-worst-last {the worst finger read last} -body {
    margin_of [run_case {{b dn vgp tail 0.26 0.2} {a dn vgp tail 0.21 0.2}}] XM1
} -result {0.0100}

test margins-figures {the figures give each stage's smallest margin and the overall one, without the sink} -body {
    lassign [write_case {{a vop9 xp vss 0.23 0.2} {b sn vpl1 vdd 0.26 0.2} {c vzp nsink vss 0.1 0.2}}] points netlist
    set output [exec tclsh [file join $::here .. tools margins.tcl] $points $netlist ota xa]
    list [regexp {margin_first_mv = 60.00} $output] [regexp {margin_second_mv = 30.00} $output] \
        [regexp {margin_mv = 30.00} $output] [regexp {smallest margin: XM9} $output]
} -result {1 1 1 1}

# BAD INPUT
test margins-missing-device {a device of the table that the netlist lacks stops the run} -body {
    run_case {} {XM10c}
} -returnCodes error -match glob -result {no instance of XM10c*}

test margins-missing-point {a finger without its operating point stops the run} -body {
    run_case {} {} "n.xa.x0.nsg13_lv_nmos:\n        vds 0.3\n       vdss 0.2\n"
} -returnCodes error -match glob -result {no vds and vdss for n.xa.x1.*}

test margins-garbled-value {a value that is not a number stops with its line} -body {
    run_case {} {} "n.xa.x0.nsg13_lv_nmos:\n        vds 0.3\n       vdss 0.2x\n"
} -returnCodes error -match glob -result {*margins_points.txt, line 3: vdss of n.xa.x0.nsg13_lv_nmos is not a number*}

test margins-nan {a nan stops} -body {
    run_case {} {} "n.xa.x0.nsg13_lv_nmos:\n        vds nan\n       vdss 0.2\n"
} -returnCodes error -match glob -result {*line 2: vds of n.xa.x0.nsg13_lv_nmos is not a number*}

test margins-empty-points {an operating-point file with no device stops} -body {
    run_case {} {} "\n"
} -returnCodes error -match glob -result {*holds no device*}

test margins-missing-file {a missing operating-point file stops with its name} -body {
    margins::read_points [file join $here cases no_such_points.txt]
} -returnCodes error -match glob -result {*no_such_points.txt is missing*}

test margins-missing-cell {a netlist without the cell stops} -body {
    lassign [write_case] points netlist
    margins::read_instances $netlist cmfb1
} -returnCodes error -match glob -result {*has no subckt cmfb1*}

test margins-command-exit {the command exits non-zero on a missing file} -body {
    set code [catch {exec tclsh [file join $here .. tools margins.tcl] [file join $here cases no_such_points.txt] x ota xa} message]
    list $code [string match "*no_such_points.txt*" $message]
} -result {1 1}

cleanupTests
