package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools gates2spice.tcl]
set cells [file join $here cases kit_cells_small.spice]

test gates-order {pins follow the kit's order and the supplies close each line} -body {
    lrange [split [gates2spice::convert [file join $here cases gates_small.v] $cells] \n] 1 end
} -result {{.subckt pair a y z_1 z_0 vdd vss} {xfirst z_0 a vdd vss sg13g2_inv_1} {xsecond y z_0 a vdd vss sg13g2_nand2_1} {xthird z_1 z_0 vdd vss sg13g2_buf_1} {.ends pair}}

test gates-unknown-cell {a cell that the kit lacks stops} -body {
    gates2spice::convert [file join $here cases gates_unknown_cell.v] $cells
} -returnCodes error -match glob -result {*sg13g2_no_such_cell*not in the kit*}

test gates-missing-file {a missing netlist stops with its name} -body {
    gates2spice::convert [file join $here cases no_such_gates.v] $cells
} -returnCodes error -match glob -result {*no_such_gates.v is missing*}

test gates-empty-file {an empty netlist stops} -body {
    gates2spice::convert [file join $here cases empty.txt] $cells
} -returnCodes error -match glob -result {*holds no module*}

cleanupTests
