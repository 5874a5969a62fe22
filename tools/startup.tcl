source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval startup {
    variable band 0.005
}

# SETTLING
# Every column but time and mode is a bias or common-mode node. The figure is the last instant
# at which any of them lies outside the band around its own final value.
proc startup::settled {table} {
    variable band
    set times [dict get $table time]
    set duration [lindex $times end]
    set latest 0.0
    set slowest ""
    foreach node [dict keys $table] {
        if {$node in {time mode}} {
            continue
        }
        set values [dict get $table $node]
        set final [lindex $values end]
        set last_out 0.0
        foreach time $times value $values {
            if {abs($value - $final) > $band} {
                set last_out $time
            }
        }
        if {$last_out > $latest} {
            set latest $last_out
            set slowest $node
        }
    }
    if {$slowest eq "" && [dict size $table] <= 2} {
        error "the waveform holds no node to watch"
    }
    if {$latest > 0.8 * $duration} {
        error "$slowest still moves in the last fifth of the run, so its final value is unknown"
    }
    return [list $latest $slowest]
}

# The applied mode must be the one that the pin asked for, or the wrong bias was started.
proc startup::check_mode {table lowrate} {
    set applied [expr {[lindex [dict get $table mode] end] > 0.3 ? 1 : 0}]
    if {$applied != $lowrate} {
        error "the applied mode is $applied at the end of the run, and lowrate asked for $lowrate"
    }
    return $applied
}

proc startup::main {path lowrate nodes} {
    if {![string is double -strict $lowrate] || ($lowrate != 0 && $lowrate != 1)} {
        error "lowrate must be 0 or 1, not '$lowrate'"
    }
    set lowrate [expr {int($lowrate)}]
    set table [waveform::read $path [list mode {*}$nodes]]
    set applied [check_mode $table $lowrate]
    lassign [settled $table] latest slowest
    puts "slowest node: $slowest"
    puts [format "applied_mode = %d" $applied]
    puts [format "ready_us = %.6g" [expr {$latest * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 3} {
        puts stderr "usage: tclsh startup.tcl WAVEFORM LOWRATE NODE..."
        exit 2
    }
    if {[catch {startup::main [lindex $::argv 0] [lindex $::argv 1] [lrange $::argv 2 end]} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
