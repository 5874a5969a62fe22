source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval margins {
    # Signal-path devices of ota, and the nulling replica's sink, which is printed but judged
    # apart: name, stage, gate net, then the drain and source nets in either order, since an
    # extraction may give a finger's source and drain the other way round
    variable devices {
        XM0   first  ntail {tail vss}
        XM1   first  vgp   {dn tail}
        XM2   first  vgn   {dp tail}
        XM3   first  vcn   {xn dn}
        XM4   first  vcn   {xp dp}
        XM5   first  vcp   {xn sn}
        XM6   first  vcp   {xp sp}
        XM7   first  vpl1  {sn vdd}
        XM8   first  vpl1  {sp vdd}
        XM7c  first  cm1   {sn vdd}
        XM8c  first  cm1   {sp vdd}
        XM9   second xp    {vop9 vss}
        XM10  second xn    {von9 vss}
        XM9c  second vcn2  {vop vop9}
        XM10c second vcn2  {von von9}
        XM11  second vpl2  {vop vdd}
        XM12  second vpl2  {von vdd}
        XM11c second cm2   {vop vdd}
        XM12c second cm2   {von vdd}
        XMNz  bias   nsink {vzp vss}
    }
}

# OPERATING POINT
# ngspice's show with altshow set: a line "name:" for each device, then its parameters as
# "name value" lines. Only vds and vdss are kept. show prints question marks for a parameter
# that a device does not have (a resistor's vds), and those are left out.
proc margins::read_points {path} {
    if {![file readable $path]} {
        error "operating-point file $path is missing or unreadable"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set points [dict create]
    set device ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^(\S+):$} $line -> name]} {
            set device [string tolower $name]
            continue
        }
        if {[regexp {^\s+(vds|vdss)\s+(\S+)\s*$} $line -> parameter value]} {
            if {[regexp {^\?+$} $value]} {
                continue
            }
            if {$device eq ""} {
                error "$path, line $number: $parameter before any device"
            }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path, line $number: $parameter of $device is not a number ($value)"
            }
            dict set points $device $parameter $value
        }
    }
    if {![dict size $points]} {
        error "operating-point file $path holds no device"
    }
    return $points
}

# NETLIST
# Every MOS instance of the cell: lower-case name, drain, gate, source and model
proc margins::read_instances {path cell} {
    set cell [string tolower $cell]
    set instances {}
    set inside 0
    set found 0
    foreach statement [netlist::statements $path] {
        set words [lindex $statement 1]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match x* $first] && [regexp {^sg13_lv_[np]mos$} [lindex $words 5]]} {
            lappend instances [list $first {*}[lrange $words 1 3] [lindex $words 5]]
        }
    }
    if {!$found} {
        error "netlist $path has no subckt $cell"
    }
    return $instances
}

# MARGINS
# For each device the smallest Vds minus Vdsat over its fingers, in volts. A device of the
# table that the netlist does not hold, or a finger without its operating point, stops the run.
proc margins::device_margins {points instances prefix} {
    variable devices
    set result {}
    foreach {name stage gate terminals} $devices {
        set worst ""
        foreach instance $instances {
            lassign $instance instance_name drain instance_gate source model
            if {$instance_gate ne $gate || [lsort [list $drain $source]] ne [lsort $terminals]} {
                continue
            }
            set key "n.$prefix.$instance_name.n$model"
            if {![dict exists $points $key vds] || ![dict exists $points $key vdss]} {
                error "no vds and vdss for $key ($name)"
            }
            set vds [dict get $points $key vds]
            set vdss [dict get $points $key vdss]
            set margin [expr {abs($vds) - abs($vdss)}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin [expr {abs($vds)}] [expr {abs($vdss)}]]
            }
        }
        if {$worst eq ""} {
            error "no instance of $name (gate $gate, drain and source [join $terminals { and }])"
        }
        lappend result [list $name $stage {*}$worst]
    }
    return $result
}

proc margins::main {points_path netlist_path cell prefix} {
    set margins [device_margins [read_points $points_path] [read_instances $netlist_path $cell] $prefix]
    set lowest [dict create first "" second ""]
    foreach entry $margins {
        lassign $entry name stage margin vds vdss
        puts [format "margin of %-5s %7.1f mV (Vds %.3f V, Vdsat %.3f V)" $name [expr {$margin * 1e3}] $vds $vdss]
        if {$stage eq "bias"} {
            continue
        }
        if {[dict get $lowest $stage] eq "" || $margin < [lindex [dict get $lowest $stage] 0]} {
            dict set lowest $stage [list $margin $name]
        }
    }
    set overall [lindex [lsort -real -index 0 [dict values $lowest]] 0]
    puts "smallest margin: [lindex $overall 1]"
    puts [format "margin_first_mv = %.2f" [expr {[lindex [dict get $lowest first] 0] * 1e3}]]
    puts [format "margin_second_mv = %.2f" [expr {[lindex [dict get $lowest second] 0] * 1e3}]]
    puts [format "margin_mv = %.2f" [expr {[lindex $overall 0] * 1e3}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 4} {
        puts stderr "usage: tclsh margins.tcl OPERATING_POINTS NETLIST CELL INSTANCE_PATH"
        exit 2
    }
    if {[catch {margins::main {*}$::argv} message]} {
        puts stderr "margins: $message"
        exit 1
    }
}
