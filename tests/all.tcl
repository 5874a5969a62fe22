package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join $here .. build tests]
file mkdir $scratch
set report [file join $scratch tcltest_report.txt]
file delete $report
configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $report {*}$argv
set failed [runAllTests]

set handle [open $report r]
set text [read $handle]
close $handle
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
    puts "tcltest printed no totals"
    exit 1
}
puts "tcltest: $passed passed, $failures failed, $skipped skipped"
exit [expr {$failed || $failures || $total == 0}]
