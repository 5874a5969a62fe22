source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval residue {
    variable columns {vinp vinn vrefp vrefn vop von p1e p2e role
        dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7}
    variable roles {0 judged 1 full_scale 2 overrange 3 warm_up}
    # The benches' vcm pin, which carries no current
    variable vcm 0.6
    # Span before each read over which the output common mode's slope is taken
    variable slope_span 1e-9
    # Span before each p2e fall at which its high level is taken
    variable plateau_span 1e-9
}

# READ POINT
# The last crossing of 98 % of p2e's level a nanosecond before the given fall of p2e, on the way
# down to it.
proc residue::read_point {table fall} {
    variable plateau_span
    set plateau_time [expr {$fall - $plateau_span}]
    if {$plateau_time < [lindex [dict get $table time] 0]} {
        error "p2e falls at [format %.4g $fall] s, less than a nanosecond into the run"
    }
    set top [expr {0.98 * [waveform::value $table p2e $plateau_time]}]
    set read {}
    foreach crossing [waveform::crossings $table p2e $top fall] {
        if {$crossing > $plateau_time && $crossing <= $fall} {
            set read $crossing
        }
    }
    if {$read eq ""} {
        error "p2e falls at [format %.4g $fall] s with no high level a nanosecond before"
    }
    return $read
}

# CONVERSIONS
# Each p1e fall is a sampling instant, where vin and vr are read at the stage's pins, so a drop
# of the references under the ladder's current is no error of the stage. The residue is read
# where the next p2e fall begins (98 % of the logic level): the next stage's switch feeds its
# gate edge through to the outputs from the first part of that edge on, and that kick is the
# next stage's error. The 98 % are of p2e's own level a nanosecond before it passes the logic
# level, because a driven p2e overshoots and rings about its top early in the hold. D is read at
# the same instant from the p-side halves on vrefp. The output common mode is read there too,
# with its slope over the nanosecond before, because the next stage samples it with the residue.
proc residue::conversions {table} {
    variable roles
    variable vcm
    variable slope_span
    set high [waveform::maximum $table p1e]
    set logic_level [expr {$high / 2.0}]
    set samples [waveform::crossings $table p1e $logic_level fall]
    set falls [waveform::crossings $table p2e $logic_level fall]

    set found {}
    foreach sample $samples {
        set fall {}
        foreach time $falls {
            if {$time > $sample} {
                set fall $time
                break
            }
        }
        if {$fall eq ""} {
            break
        }
        set read [read_point $table $fall]
        set vin [expr {[waveform::value $table vinp $sample] - [waveform::value $table vinn $sample]}]
        set vr [expr {[waveform::value $table vrefp $sample] - [waveform::value $table vrefn $sample]}]
        set halves 0
        foreach half {0 1 2 3 4 5 6 7} {
            if {[waveform::value $table dacp$half $read] > $logic_level} {
                incr halves
            }
        }
        set level [expr {$halves - 4}]
        set vout [expr {[waveform::value $table vop $read] - [waveform::value $table von $read]}]
        set leftover [expr {[waveform::value $table vop $sample] - [waveform::value $table von $sample]}]
        set common [expr {([waveform::value $table vop $read] + [waveform::value $table von $read]) / 2.0}]
        set earlier [expr {$read - $slope_span}]
        set common_before [expr {([waveform::value $table vop $earlier] + [waveform::value $table von $earlier]) / 2.0}]
        set ideal [expr {4.0 * $vin - $level * $vr}]
        set role_value [expr {round([waveform::value $table role $sample])}]
        if {![dict exists $roles $role_value]} {
            error "conversion at [format %.4g $sample] s has role $role_value, which is none of [dict keys $roles]"
        }
        lappend found [dict create sample $sample read $read vin $vin vr $vr level $level vout $vout \
            ideal $ideal leftover $leftover error_pct [expr {($vout - $ideal) * 100.0}] role [dict get $roles $role_value] \
            common_offset [expr {$common - $vcm}] common_slope [expr {($common - $common_before) / $slope_span}]]
    }
    if {![llength $found]} {
        error "no conversion was found (no p1e fall followed by a p2e fall)"
    }
    return $found
}

# FIGURES
# err_pct is the worst magnitude over every judged conversion, fs_err_pct over the full-scale
# steps alone. Overrange and warm-up conversions are only printed, and so is the leftover
# output difference at each sampling instant. offset_pct is the mean error of the judged
# conversions and spread_pct their worst distance from it: an amplifier offset moves every
# residue alike, which the later stages' redundancy takes as an offset of the whole converter.
# cm_offset_mv and cm_slope_mv_ns are the worst output common mode at the reads, from vcm and
# in mV/ns, over the judged conversions and full-scale steps.
proc residue::figures {conversions} {
    set worst -1
    set worst_full_scale -1
    set worst_overrange -1
    set worst_leftover 0.0
    set worst_common 0.0
    set worst_slope 0.0
    set judged {}
    foreach conversion $conversions {
        set worst_leftover [expr {max($worst_leftover, abs([dict get $conversion leftover]))}]
        if {[dict get $conversion role] in {judged full_scale}} {
            set worst_common [expr {max($worst_common, abs([dict get $conversion common_offset]))}]
            set worst_slope [expr {max($worst_slope, abs([dict get $conversion common_slope]))}]
        }
        set size [expr {abs([dict get $conversion error_pct])}]
        switch [dict get $conversion role] {
            overrange {
                set worst_overrange [expr {max($worst_overrange, $size)}]
            }
            warm_up {
            }
            full_scale {
                set worst [expr {max($worst, $size)}]
                set worst_full_scale [expr {max($worst_full_scale, $size)}]
                lappend judged [dict get $conversion error_pct]
            }
            default {
                set worst [expr {max($worst, $size)}]
                lappend judged [dict get $conversion error_pct]
            }
        }
    }
    if {$worst < 0} {
        error "no conversion is judged"
    }
    set figures [dict create err_pct $worst leftover_mv [expr {$worst_leftover * 1e3}]]
    set offset [expr {[tcl::mathop::+ {*}$judged] / double([llength $judged])}]
    set spread 0.0
    foreach error $judged {
        set spread [expr {max($spread, abs($error - $offset))}]
    }
    dict set figures offset_pct $offset
    dict set figures spread_pct $spread
    dict set figures cm_offset_mv [expr {$worst_common * 1e3}]
    dict set figures cm_slope_mv_ns [expr {$worst_slope * 1e-6}]
    if {$worst_full_scale >= 0} {
        dict set figures fs_err_pct $worst_full_scale
    }
    if {$worst_overrange >= 0} {
        dict set figures overrange_err_pct $worst_overrange
    }
    return $figures
}

proc residue::main {path} {
    variable columns
    set table [waveform::read $path $columns]
    if {[catch {conversions $table} conversions]} {
        error "$path: $conversions"
    }
    set index 0
    foreach conversion $conversions {
        puts [format "conversion %2d %-10s vin %8.2f mV  vr %8.3f mV  D %+d  residue %8.3f mV  ideal %8.3f mV  error %+.4f %%FS  leftover %+.4f mV  cm %+.2f mV  cm slope %+.3f mV/ns" \
            [incr index] [dict get $conversion role] [expr {[dict get $conversion vin] * 1e3}] \
            [expr {[dict get $conversion vr] * 1e3}] [dict get $conversion level] \
            [expr {[dict get $conversion vout] * 1e3}] [expr {[dict get $conversion ideal] * 1e3}] \
            [dict get $conversion error_pct] [expr {[dict get $conversion leftover] * 1e3}] \
            [expr {[dict get $conversion common_offset] * 1e3}] [expr {[dict get $conversion common_slope] * 1e-6}]]
    }
    dict for {name value} [figures $conversions] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh residue.tcl WAVEFORM"
        exit 2
    }
    if {[catch {residue::main [lindex $::argv 0]} message]} {
        puts stderr "residue: $message"
        exit 1
    }
}
