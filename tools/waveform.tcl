namespace eval waveform {}

# READ
# The file is ngspice's wrdata output with wr_singlescale and wr_vecnames set: one header line of
# vector names, then one row of numbers a point. Names are taken in lower case without v(). The
# first column is the sweep's scale. A transient names it time; for another sweep (frequency, a
# swept source) give the name to file it under, such as scale.
proc waveform::read {path columns {scale time}} {
    if {![file readable $path]} {
        error "waveform file $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform file $path is empty or holds fewer than two rows"
    }

    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        regsub {^v\((.*)\)$} [string tolower $word] {\1} word
        lappend names $word
    }
    if {$scale ne "time"} {
        set names [lreplace $names 0 0 $scale]
    }
    foreach column [list $scale {*}$columns] {
        if {$column ni $names} {
            error "waveform file $path has no column $column (it has: [join $names {, }])"
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set width [llength $names]
    set number 1
    set previous -inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "waveform file $path, line $number: [llength $fields] fields where the header has $width"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "waveform file $path, line $number: '$field' is not a number"
            }
            dict lappend table $name $field
        }
        set point [lindex $fields [lsearch -exact $names $scale]]
        if {$point < $previous} {
            error "waveform file $path, line $number: $scale runs backwards"
        }
        set previous $point
    }
    return $table
}

# SAMPLE
# Linear interpolation of a column at one point of the scale, by bisection on the scale column.
proc waveform::value {table column time {scale time}} {
    set times [dict get $table $scale]
    set values [dict get $table $column]
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        error "$scale $time lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# EDGES
# Times where a column crosses a level, interpolated; direction is rise or fall.
proc waveform::crossings {table column level direction} {
    set found {}
    set times [dict get $table time]
    set values [dict get $table $column]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc waveform::maximum {table column} {
    return [tcl::mathfunc::max {*}[dict get $table $column]]
}
