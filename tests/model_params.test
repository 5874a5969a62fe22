package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools model_bench.tcl]
source [file join $here synthetic.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# A loop table as loop.sp writes it, from a return ratio given as a Tcl body of f that returns
# the real and imaginary parts, times a sign.
proc loop_table {name body {sign 1}} {
    set rows {}
    for {set point 0} {$point <= 280} {incr point} {
        set f [expr {1e3 * pow(10.0, $point / 40.0)}]
        lassign [apply [list f $body] $f] real imaginary
        set real [expr {$sign * $real}]
        set imaginary [expr {$sign * $imaginary}]
        set magnitude [expr {hypot($real, $imaginary)}]
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}] \
            [expr {20.0 * log10($magnitude / 0.2)}] 125.0]
    }
    set path [makeFile {} $name]
    synthetic::write $path {frequency loop_db loop_deg forward_db unit_ff} $rows
    return [waveform::read $path {loop_db loop_deg forward_db unit_ff} scale]
}

# T0 / ((1 + j f / f1) (1 + j f / f2)) as real and imaginary parts
proc poles {t0 f1 f2} {
    return [format {
        set a [expr {1.0 - $f * $f / (%g * %g)}]
        set b [expr {$f / %g + $f / %g}]
        set d [expr {$a * $a + $b * $b}]
        list [expr {%g * $a / $d}] [expr {-%g * $b / $d}]
    } $f1 $f2 $f1 $f2 $t0 $t0]
}

# An open-loop sweep of the input offset from -2 to 2 mV, the output clipped at 0.6 V.
proc transfer_table {name gain} {
    set rows {}
    for {set point -1000} {$point <= 1000} {incr point} {
        set input [expr {$point * 2e-6}]
        set output [expr {max(-0.6, min(0.6, $gain * $input))}]
        lappend rows [list $input $output]
    }
    set path [makeFile {} $name]
    synthetic::write $path {v-sweep vout_dm} $rows
    return [waveform::read $path {vout_dm} scale]
}

# Full-scale holds of 50 ns each: p1e falls at 20.3 ns, p2e is high from 25 ns to its fall at
# 45.2 ns. The output first kicks 40 mV the wrong way for 0.1 ns, then ramps from 0 at the given
# slew (V/us) and stays at vout.
proc step_table {name holds} {
    set names {time v(vinp) v(vinn) v(vrefp) v(vrefn) v(vop) v(von) v(p1e) v(p2e) v(role)
        v(dacp0) v(dacp1) v(dacp2) v(dacp3) v(dacp4) v(dacp5) v(dacp6) v(dacp7)}
    set rows {}
    set start 0.0
    foreach hold $holds {
        lassign $hold vin halves vout slew
        set ramp_ns [expr {abs($vout) / ($slew * 1e-3)}]
        set kick [expr {$vout > 0 ? -0.04 : 0.04}]
        set points [list 0.0 0 1.2 0 20.2 0 1.2 0 20.4 0 0 0 24.9 0 0 0 25.0 0 0 1.2 25.05 $kick 0 1.2 25.1 0 0 1.2]
        for {set step 1} {$step <= 100} {incr step} {
            set time [expr {25.1 + $ramp_ns * $step / 100.0}]
            lappend points $time [expr {$vout * $step / 100.0}] 0 1.2
        }
        lappend points 45.2 $vout 0 1.2 45.4 $vout 0 0 46.0 0 0 0 49.9 0 0 0
        foreach {time_ns output p1e p2e} $points {
            set row [list [expr {($start + $time_ns) * 1e-9}] [expr {0.6 + $vin / 2}] [expr {0.6 - $vin / 2}] \
                0.85 0.35 [expr {0.6 + $output / 2}] [expr {0.6 - $output / 2}] $p1e $p2e 1]
            for {set half 0} {$half < 8} {incr half} {
                lappend row [expr {$p2e > 0 && $half < $halves ? 1.2 : 0}]
            }
            lappend rows $row
        }
        set start [expr {$start + 50.0}]
    }
    set path [makeFile {} $name]
    synthetic::write $path $names $rows
    return [waveform::read $path $residue::columns]
}

# LOOP
test model-crossover-one-pole {a one-pole loop of 60 dB from 100 kHz crosses at 100 MHz} -body {
    set loop [loop_table one_pole.txt {
        set d [expr {1.0 + ($f / 1e5) ** 2}]
        list [expr {1000.0 / $d}] [expr {-1000.0 * $f / 1e5 / $d}]
    }]
    lassign [model_params::crossover $loop] frequency phase
    list [near $frequency 1e8 0.005] [near $phase -89.94 0.001]
} -result {1 1}

test model-second-pole-one-pole {a one-pole loop has no second pole} -body {
    set loop [loop_table one_pole_margin.txt {
        set d [expr {1.0 + ($f / 1e5) ** 2}]
        list [expr {1000.0 / $d}] [expr {-1000.0 * $f / 1e5 / $d}]
    }]
    lassign [model_params::crossover $loop] frequency
    model_params::second_pole $frequency [model_params::phase_margin $loop]
} -returnCodes error -match glob -result {*has no two-pole equivalent*}

test model-two-pole {poles at 100 kHz and 250 MHz with 60 dB cross at 93.6 MHz with 69.4 degrees} -body {
    set loop [loop_table two_pole.txt [poles 1000.0 1e5 2.5e8]]
    lassign [model_params::crossover $loop] frequency
    set margin [model_params::phase_margin $loop]
    list [near $frequency 93.646e6 0.003] [near $margin 69.41 0.003] \
        [near [model_params::second_pole $frequency $margin] 2.5e8 0.01]
} -result {1 1 1}

test model-inverted-loop {the same loop with its sign turned is positive feedback and gives no margin} -body {
    model_params::phase_margin [loop_table inverted.txt [poles 1000.0 1e5 2.5e8] -1]
} -returnCodes error -match glob -result {*starts at 179.4 degrees, not near 0*}

test model-low-loop {a loop below 0 dB from the start has no crossover} -body {
    model_params::crossover [loop_table low.txt [poles 0.5 1e5 2.5e8]]
} -returnCodes error -match glob -result {*below 0 dB*}

test model-beta {beta is the loop gain over the forward gain at the low end} -body {
    set loop [loop_table beta.txt [poles 1000.0 1e5 2.5e8]]
    set transfer [transfer_table beta_transfer.txt -1e4]
    set step [step_table beta_step.txt {{-0.5 1 -0.5 200} {0.5 7 0.5 200}}]
    near [dict get [model_params::reduce $loop $transfer $step 500] beta] 0.2 1e-6
} -result 1

test model-sampling-capacitance {eight halves of 125 fF are 1 pF} -body {
    set loop [loop_table unit.txt [poles 1000.0 1e5 2.5e8]]
    set transfer [transfer_table unit_transfer.txt -1e4]
    set step [step_table unit_step.txt {{-0.5 1 -0.5 200} {0.5 7 0.5 200}}]
    near [dict get [model_params::reduce $loop $transfer $step 500] cs_ff] 1000.0 1e-9
} -result 1

# LARGE-SIGNAL GAIN
test model-gain-inverting {an inverting gain of 10000 is 80 dB} -body {
    near [model_params::large_signal_gain [transfer_table inverting.txt -1e4]] 80.0 1e-4
} -result 1

test model-gain-sign {the same gain with the other sign is 80 dB too} -body {
    near [model_params::large_signal_gain [transfer_table noninverting.txt 1e4]] 80.0 1e-4
} -result 1

test model-gain-double {twice the gain reads 6 dB more} -body {
    near [model_params::large_signal_gain [transfer_table double.txt -2e4]] 86.0206 1e-4
} -result 1

test model-gain-short {an output that never reaches 0.5 V gives no gain} -body {
    model_params::large_signal_gain [transfer_table short.txt -100]
} -returnCodes error -match glob -result {*never reaches*}

# SLEW
test model-slew-known {a ramp of 200 V/us after a 40 mV kick reads 200 V/us} -body {
    near [model_params::slew [step_table slew.txt {{-0.5 1 -0.5 200} {0.5 7 0.5 200}}]] 200.0 0.01
} -result 1

test model-slew-order-1 {the slower polarity is the slew, slower first} -body {
    near [model_params::slew [step_table slew_1.txt {{-0.5 1 -0.5 150} {0.5 7 0.5 300}}]] 150.0 0.01
} -result 1

test model-slew-order-2 {the slower polarity is the slew, slower last} -body {
    near [model_params::slew [step_table slew_2.txt {{0.5 7 0.5 300} {-0.5 1 -0.5 150}}]] 150.0 0.01
} -result 1

test model-slew-none {a run with no swing gives no slew} -body {
    model_params::slew [step_table flat.txt {{0.0 4 0.0 200}}]
} -returnCodes error -match glob -result {*swings only*}

# OFFSET
test model-offset-known {errors of +0.2 and +0.4 mV are an offset of +0.3 mV} -body {
    near [model_params::offset [step_table offset.txt {{-0.5 1 -0.4998 200} {0.5 7 0.5004 200}}]] 0.3 1e-6
} -result 1

test model-offset-sign {errors of -0.2 and -0.4 mV are an offset of -0.3 mV} -body {
    near [model_params::offset [step_table offset_negative.txt {{0.5 7 0.4998 200} {-0.5 1 -0.5004 200}}]] -0.3 1e-6
} -result 1

# BAD INPUT
test model-missing-table {a missing table stops with its name} -body {
    waveform::read [file join $here cases no_such_loop.txt] {loop_db} scale
} -returnCodes error -match glob -result {*no_such_loop.txt is missing*}

test model-garbled-table {a short row stops with its line} -body {
    waveform::read [file join $here cases model_loop_garbled.txt] {loop_db loop_deg forward_db unit_ff} scale
} -returnCodes error -match glob -result {*model_loop_garbled.txt, line 3*}

test model-nan-table {a nan stops} -body {
    waveform::read [file join $here cases model_loop_nan.txt] {loop_db loop_deg forward_db unit_ff} scale
} -returnCodes error -match glob -result {*model_loop_nan.txt, line 3*not a number*}

test model-missing-column {a loop table without its phase stops} -body {
    waveform::read [file join $here cases model_loop_missing_column.txt] {loop_db loop_deg forward_db unit_ff} scale
} -returnCodes error -match glob -result {*has no column loop_deg*}

test model-noise-missing {a noise run that printed nothing gives no parameters} -body {
    model_bench::printed "No. of Data Rows : 1\nout_uv = nan\n" out_uv noise
} -returnCodes error -match glob -result {*noise printed no number for out_uv*}

# MODEL
# The model under the sequencer, with the step test only.
proc run_model {parameters} {
    set folder [makeDirectory model]
    if {![file exists [file join $folder stage_model_tb.vvp]]} {
        exec iverilog -g2012 -s stage_model_tb -o [file join $folder stage_model_tb.vvp] \
            [file join $::here .. rtl sequencer.sv] [file join $::here .. model stage_model.sv] \
            [file join $::here .. model stage_model_tb.sv]
    }
    return [exec vvp -n [file join $folder stage_model_tb.vvp] +stage_params=$parameters +test=step +noiseless]
}

test model-static-error {A0 of 60 dB and beta 0.2 leave 0.5 V / 201 short, 0.2488 %FS} -body {
    regexp -line {^err_pct = (\S+)} [run_model [file join $here cases model_low_gain.params]] -> error
    near $error 0.24876 0.001
} -result 1

test model-missing-parameter {a file without the slew stops the model and names both} -body {
    set code [catch {run_model [file join $here cases model_missing_slew.params]} message]
    list $code [string match "*slew_v_per_us is missing from*model_missing_slew.params*" $message]
} -result {1 1}

test model-nan-parameter {a nan second pole stops the model and names it} -body {
    set code [catch {run_model [file join $here cases model_nan_pole.params]} message]
    list $code [string match "*pole2_mhz in*model_nan_pole.params is not a finite number*" $message]
} -result {1 1}

removeDirectory model
cleanupTests
