source [file join [file dirname [file normalize [info script]]] residue.tcl]

namespace eval model_params {}

# LOOP
# The crossover is the first fall of the loop gain through 0 dB, interpolated in log frequency,
# and the phase there comes from the same interpolation.
proc model_params::crossover {table} {
    set frequencies [dict get $table scale]
    set gains [dict get $table loop_db]
    set phases [dict get $table loop_deg]
    if {[lindex $gains 0] <= 0} {
        error "the loop gain is below 0 dB at [lindex $frequencies 0] Hz"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] \
        p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            # Unwrap the step between the two points before interpolating.
            set p1 [expr {$p1 - 360.0 * round(($p1 - $p0) / 360.0)}]
            return [list $frequency [expr {$p0 + $share * ($p1 - $p0)}]]
        }
    }
    error "the loop gain never falls through 0 dB"
}

# The differential loop is negative feedback, so its return ratio starts near 0 degrees and the
# margin is 180 degrees plus its phase at the crossover, within one revolution.
proc model_params::phase_margin {table} {
    lassign [crossover $table] frequency phase
    set start [lindex [dict get $table loop_deg] 0]
    set nominal [expr {360.0 * round($start / 360.0)}]
    if {abs($start - $nominal) > 30} {
        error "the loop starts at [format %.1f $start] degrees, not near 0"
    }
    set turn [expr {$phase - $nominal}]
    return [expr {180.0 + $turn - 360.0 * ceil($turn / 360.0)}]
}

# The second pole of the two-pole loop wu / (s (1 + s / p2)) with the same crossover and margin.
proc model_params::second_pole {crossover margin} {
    if {$margin <= 0 || $margin >= 90} {
        error "a phase margin of [format %.2f $margin] degrees has no two-pole equivalent"
    }
    return [expr {$crossover * tan($margin * acos(-1) / 180.0)}]
}

# LARGE-SIGNAL GAIN
# A 1 V differential output swing, 0.5 V each way, over the input step that produces it.
proc model_params::large_signal_gain {table} {
    set inputs [dict get $table scale]
    set outputs [dict get $table vout_dm]
    foreach level {-0.5 0.5} {
        set found {}
        foreach x0 [lrange $inputs 0 end-1] x1 [lrange $inputs 1 end] y0 [lrange $outputs 0 end-1] y1 [lrange $outputs 1 end] {
            if {($y0 - $level) * ($y1 - $level) <= 0 && $y1 != $y0} {
                set found [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
                break
            }
        }
        if {$found eq ""} {
            error "the output never reaches $level V in the large-signal sweep"
        }
        lappend crossings $found
    }
    set span [expr {abs([lindex $crossings 1] - [lindex $crossings 0])}]
    if {$span == 0} {
        error "the large-signal sweep gives no input span"
    }
    return [expr {20.0 * log10(1.0 / $span)}]
}

# SLEW
# The steepest slope of each full-scale hold, taken over 0.5 ns while the output lies between 10
# and 90 % of its swing, which leaves out the switching kick at the start of the hold. The
# slowest polarity is the slew.
proc model_params::slew {table {window 0.5e-9}} {
    set high [waveform::maximum $table p2e]
    set starts [waveform::crossings $table p2e [expr {$high / 2.0}] rise]
    set slowest {}
    foreach conversion [residue::conversions $table] {
        if {[dict get $conversion role] ne "full_scale"} {
            continue
        }
        set read [dict get $conversion read]
        set start {}
        foreach time $starts {
            if {$time < $read} {
                set start $time
            }
        }
        if {$start eq ""} {
            error "the hold read at [format %.4g $read] s has no start"
        }
        set first [differential $table $start]
        set last [differential $table $read]
        set swing [expr {$last - $first}]
        if {abs($swing) < 0.1} {
            error "the hold read at [format %.4g $read] s swings only [format %.3g $swing] V"
        }
        set steepest 0.0
        set times [dict get $table time]
        foreach time $times {
            if {$time - $window / 2 < $start || $time + $window / 2 > $read} {
                continue
            }
            set share [expr {([differential $table $time] - $first) / $swing}]
            if {$share < 0.1 || $share > 0.9} {
                continue
            }
            set slope [expr {([differential $table [expr {$time + $window / 2}]] \
                - [differential $table [expr {$time - $window / 2}]]) / $window}]
            set steepest [expr {max($steepest, abs($slope))}]
        }
        if {$steepest == 0.0} {
            error "the hold read at [format %.4g $read] s has no point between 10 and 90 % of its swing"
        }
        if {$slowest eq "" || $steepest < $slowest} {
            set slowest $steepest
        }
    }
    if {$slowest eq ""} {
        error "the step run holds no full-scale conversion"
    }
    return [expr {$slowest * 1e-6}]
}

proc model_params::differential {table time} {
    return [expr {[waveform::value $table vop $time] - [waveform::value $table von $time]}]
}

# OFFSET
# The mean error of the full-scale holds, in mV at the output. A gain error moves the two
# polarities apart and leaves the mean alone.
proc model_params::offset {table} {
    set figures [residue::figures [residue::conversions $table]]
    if {![dict exists $figures fs_err_pct]} {
        error "the step run holds no full-scale conversion"
    }
    return [expr {10.0 * [dict get $figures offset_pct]}]
}

# PARAMETERS
# beta is the loop gain over the amplifier's own gain from its gates, so the gate capacitance
# counts in it. Their ratio moves by up to 3 dB between 10 kHz and 10 MHz, and the static error of
# the stage follows the ratio at the low end, so beta is read at the first point of the sweep.
# The sampling capacitance is read at 1 MHz.
proc model_params::reduce {loop transfer step noise_uv} {
    lassign [crossover $loop] frequency
    set margin [phase_margin $loop]
    set beta [expr {pow(10.0, ([lindex [dict get $loop loop_db] 0] - [lindex [dict get $loop forward_db] 0]) / 20.0)}]
    if {$beta <= 0 || $beta >= 1} {
        error "the feedback factor [format %.4g $beta] lies outside 0 to 1"
    }
    if {![string is double -strict $noise_uv] || $noise_uv <= 0} {
        error "the hold noise '$noise_uv' is no positive number"
    }
    return [dict create \
        a0_db [large_signal_gain $transfer] \
        beta $beta \
        crossover_mhz [expr {$frequency * 1e-6}] \
        pole2_mhz [expr {[second_pole $frequency $margin] * 1e-6}] \
        phase_margin_deg $margin \
        slew_v_per_us [slew $step] \
        offset_mv [offset $step] \
        noise_uv $noise_uv \
        cs_ff [expr {8.0 * [waveform::value $loop unit_ff 1e6 scale]}]]
}

# The ladder's differential thresholds at the nominal 0.5 V reference span, lowest first.
proc model_params::ideal_thresholds {} {
    return {threshold_1_mv -312.5 threshold_2_mv -187.5 threshold_3_mv -62.5
        threshold_4_mv 62.5 threshold_5_mv 187.5 threshold_6_mv 312.5}
}

proc model_params::write {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%s = %.8g" $name $value]
    }
    close $handle
}
