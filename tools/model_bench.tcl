source [file join [file dirname [file normalize [info script]]] model_params.tcl]

namespace eval model_bench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}

proc model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this through signoff's command bench"
    }
    return $::env($name)
}

# DECKS
# A deck of bench/ (named without .sp, such as model/loop) gets the corner's header and the
# bench's cells after its title line, and its own includes are written out in place, because it
# runs in the bench's folder. The sequencer
# runs from a build of its own there: ngspice lowers the case of a path in sim_args, so a short
# relative one is given.
proc model_bench::expand {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            lappend text {*}[expand [file normalize [file join [file dirname $path] $included]]]
        } else {
            regsub {sim_args=\["\$ROOT/build/rtl/sequencer\.vvp"\]} $line {sim_args=["./sequencer.vvp"]} line
            lappend text $line
        }
    }
    return $text
}

proc model_bench::write_deck {name folder} {
    variable root
    set lines [expand [file join $root bench $name.sp]]
    set text [list [lindex $lines 0] \
        ".include \"[environment SIGNOFF_HEADER]\"" \
        ".include \"[environment SIGNOFF_NETLIST]\""]
    lappend text {*}[lrange $lines 1 end]
    if {[string match *sequencer.vvp* $text]} {
        exec iverilog -g2012 -s sequencer_cosim -o [file join $folder sequencer.vvp] \
            [file join $root rtl sequencer.sv] >& [file join $folder sequencer_iverilog.log]
    }
    set deck [file join $folder [file tail $name].sp]
    set handle [open $deck w]
    puts $handle [join $text \n]
    close $handle
    return $deck
}

# Any ngspice error voids the run, as in signoff's own decks.
proc model_bench::simulate {name folder} {
    set deck [write_deck $name $folder]
    set log [file join $folder [file tail $name].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set pattern {(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|measure.*failed}
    if {[regexp -line $pattern $text found]} {
        error "$name: ngspice reported '[string trim $found]', see $log"
    }
    if {$status} {
        error "$name: ngspice exited with an error, see $log"
    }
    return $text
}

# A value that a deck printed as 'name = number'.
proc model_bench::printed {text name deck} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]
        || [string match -nocase *nan* $value]} {
        error "$deck printed no number for $name"
    }
    return $value
}

# BLOCK RUNS
proc model_bench::parameters {folder} {
    simulate model/loop $folder
    set loop [waveform::read [file join $folder loop.txt] {loop_db loop_deg forward_db unit_ff} scale]
    set transfer [waveform::read [file join $folder transfer.txt] {vout_dm} scale]
    simulate amp_step $folder
    set step [waveform::read [file join $folder amp_step.txt] $residue::columns]
    set noise [printed [simulate model/noise $folder] out_uv noise]

    set parameters [model_params::reduce $loop $transfer $step $noise]
    dict set parameters temp_c [environment SIGNOFF_TEMP]
    foreach {name value} [model_params::ideal_thresholds] {
        dict set parameters $name $value
    }
    model_params::write [file join $folder stage.params] $parameters
    return $parameters
}

# MODEL
proc model_bench::run_model {folder parameters_file test args} {
    variable root
    set program [file join $folder stage_model_tb.vvp]
    if {![file exists $program]} {
        exec iverilog -g2012 -s stage_model_tb -o $program [file join $root rtl sequencer.sv] \
            [file join $root model stage_model.sv] [file join $root model stage_model_tb.sv] >& [file join $folder iverilog.log]
    }
    set log [file join $folder model_$test.log]
    if {[catch {exec vvp -n $program +stage_params=$parameters_file +test=$test {*}$args >& $log}]} {
        error "the model's $test test failed, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

proc model_bench::model_figures {folder tests} {
    set parameters_file [file join $folder stage.params]
    set figures [dict create]
    if {"step" in $tests} {
        set step [run_model $folder $parameters_file step +noiseless]
        dict set figures err_pct [printed $step err_pct "the model's step test"]
    }
    if {"sine" in $tests} {
        set sine [run_model $folder $parameters_file sine]
        dict set figures sndr_db [printed $sine sndr_db "the model's sine test"]
    }
    return $figures
}

# TRANSISTOR STAGE
proc model_bench::stage_figures {folder} {
    simulate model/stage_steps $folder
    set table [waveform::read [file join $folder stage_steps.txt] $residue::columns]
    set conversions [residue::conversions $table]
    foreach conversion $conversions {
        puts [format "transistor conversion %-10s vin %8.2f mV  D %+d  residue %9.4f mV  error %+.5f %%FS" \
            [dict get $conversion role] [expr {[dict get $conversion vin] * 1e3}] [dict get $conversion level] \
            [expr {[dict get $conversion vout] * 1e3}] [dict get $conversion error_pct]]
    }
    set figures [residue::figures $conversions]
    if {![dict exists $figures fs_err_pct]} {
        error "stage_steps holds no full-scale conversion"
    }
    return $figures
}

proc model_bench::show {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc model_bench::main {bench} {
    if {$bench ni {model agreement}} {
        error "unknown bench $bench (model or agreement)"
    }
    set folder [environment SIGNOFF_DIR]
    environment SIGNOFF_NETLIST
    set parameters [parameters $folder]
    dict for {name value} $parameters {
        show $name $value
    }
    switch $bench {
        model {
            set model [model_figures $folder {step sine}]
            show err_pct [dict get $model err_pct]
            show sndr_db [dict get $model sndr_db]
        }
        agreement {
            set model [model_figures $folder step]
            set stage [stage_figures $folder]
            set model_err [dict get $model err_pct]
            set stage_err [dict get $stage fs_err_pct]
            show model_err_pct $model_err
            show stage_err_pct $stage_err
            show stage_offset_pct [dict get $stage offset_pct]
            show delta_pct [expr {abs($model_err - $stage_err)}]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh model_bench.tcl model|agreement"
        exit 2
    }
    if {[catch {model_bench::main [lindex $::argv 0]} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
