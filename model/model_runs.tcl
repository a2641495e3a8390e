#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_runs.tcl  long records of the model at tt
# ----------------------------------------------------------------------------
# Takes the model's parameters from the model bench at tt, runs the records
# in build/model_runs, and writes doc/model_runs.rst. A record that fails is
# written down with its message, and the script then exits non-zero.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]
cd $root

set work   [file join $root build model_runs]
set corner tt
set failed 0

# -schematic runs the transistor benches on the schematics, for a drawn
# block whose layout lags its schematic
switch -- $argv {
    ""           { set view {} }
    "-schematic" { set view {--schematic} }
    default      { puts stderr "usage: model_runs.tcl ?-schematic?"; exit 2 }
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "[lindex $args 0] failed (see [file tail $log])"
    }
}

# One signoff bench at tt, and the folder it ran in
proc bench_at_corner {bench} {
    global work corner view
    run_logged [file join $work signoff_$bench.log] \
        signoff sim signoff/loden.toml $bench --corner $corner --samples 0 -j 1 {*}$view
    return [file join build signoff loden.sim.$bench spec $bench $corner]
}

proc simulate {name top parameters} {
    global root work
    set options {}
    dict for {parameter value} $parameters {
        lappend options -P$top.$parameter=$value
    }
    set image [file join $work $name.vvp]
    run_logged [file join $work ${name}_iverilog.log] iverilog -g2012 -I $work {*}$options \
        -o $image [file join $root model loden.sv] [file join $root benches model $top.sv]
    set here [pwd]
    cd $work
    set status [catch {run_logged [file join $work $name.log] vvp -n $image} message]
    cd $here
    if {$status} {
        error $message
    }
}

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Parameters and transistor runs at tt
# ----------------------------------------------------------------------------

set model_folder [bench_at_corner model]
file copy [file join $model_folder loden_params.svh] $work
set transistor_rejection [params::read_text [file join $model_folder rejection_transistor.txt]]
set loadstep_log [params::read_text [file join [bench_at_corner loadstep] run.log]]
set startup_log [params::read_text [file join [bench_at_corner startup] run.log]]
set refstart_log [params::read_text [file join [bench_at_corner refstart] run.log]]

# ----------------------------------------------------------------------------
# Rejection from 100 Hz to 10 MHz at 5 mA
# ----------------------------------------------------------------------------
# Time step about a thousandth of a period, between 0.1 ns and 5 ns, 100
# samples a period, two periods read after at least 50 us of settling.

set frequencies {100 1e3 1e4 1e5 1e6 1e7}
set rejection_rows {}
set model_curve {}
set transistor_curve {}
foreach frequency $frequencies {
    set period [expr {1.0 / $frequency}]
    set step [expr {min(5e-9, max(0.1e-9, $period / 1000.0))}]
    set decimate [expr {max(1, round($period / 100.0 / $step))}]
    set settle [expr {100 * max(1, int(ceil(50e-6 / $period)))}]
    set name rejection_[format %g $frequency]

    set transistor ""
    foreach line [split $transistor_rejection \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]
            && abs([lindex $line 0] / $frequency - 1.0) < 1e-6} {
            set transistor [lindex $line 1]
        }
    }

    if {[catch {
        simulate $name psrr_tb [dict create tone_hz $frequency update_s $step step_s $step \
            decimate $decimate settle $settle window 200 codes 0]
        file rename -force [file join $work tone_model.txt] [file join $work $name.txt]
        set model [params::rejection_db {*}[params::read_tone [file join $work $name.txt] 0 1] $frequency]
    } message]} {
        lappend rejection_rows [list [format %g $frequency] "failed: $message" $transistor ""]
        set failed 1
        continue
    }
    if {$transistor eq ""} {
        lappend rejection_rows [list [format %g $frequency] [format %.2f $model] "no point" ""]
        set failed 1
        continue
    }
    lappend model_curve $model
    lappend transistor_curve $transistor
    lappend rejection_rows [list [format %g $frequency] [format %.2f $model] \
        [format %.2f $transistor] [format %+.2f [expr {$model - $transistor}]]]
}
if {[llength $model_curve] > 0} {
    lassign [params::worst_difference $model_curve $transistor_curve] worst where
    set worst_text "[format %.2f $worst] dB"
} else {
    set worst_text "none, every point failed"
}

# ----------------------------------------------------------------------------
# Load step, 0.5 to 5 mA and back
# ----------------------------------------------------------------------------

set loadstep_rows {}
if {[catch {
    simulate loadstep loadstep_tb {}
    lassign [params::read_waveform [file join $work loadstep_model.txt]] times values
    set light [params::window $times $values 28e-6 30e-6 mean]
    set heavy [params::window $times $values 58e-6 60e-6 mean]
    set final [params::window $times $values 88e-6 90e-6 mean]
    set undershoot [expr {1e3 * ($light - [params::window $times $values 30e-6 60e-6 min])}]
    set overshoot [expr {1e3 * ([params::window $times $values 60e-6 90e-6 max] - $heavy)}]
    set rise [expr {1e6 * [params::settle_time $times $values $heavy [expr {0.01 * $heavy}] 30e-6 60e-6]}]
    set fall [expr {1e6 * [params::settle_time $times $values $final [expr {0.01 * $final}] 60e-6 90e-6]}]
    set transistor_under [params::figure_values $loadstep_log undershoot_mv]
    set transistor_over [params::figure_values $loadstep_log overshoot_mv]
    set transistor_settle [params::figure_values $loadstep_log settle_us]
    lappend loadstep_rows \
        [list "Undershoot, 0.5 to 5 mA" mV [format %.1f $undershoot] [format %.1f [lindex $transistor_under 0]]] \
        [list "Overshoot, 5 to 0.5 mA" mV [format %.1f $overshoot] [format %.1f [lindex $transistor_over 0]]] \
        [list "Settling to 1%, rising load" us [format %.2f $rise] [format %.2f [lindex $transistor_settle 0]]] \
        [list "Settling to 1%, falling load" us [format %.2f $fall] [format %.2f [lindex $transistor_settle 1]]]
} message]} {
    lappend loadstep_rows [list "Load step" "" "failed: $message" ""]
    set failed 1
}

# ----------------------------------------------------------------------------
# Start-up into 1.4 kohm, 28 kohm and 280 ohm
# ----------------------------------------------------------------------------
# The transistor bench prints two start-ups a load (first and second
# enable); the first of each pair is the same case as the model's.

set startup_rows {}
if {[catch {params::figure_values $startup_log startup_us} transistor_startup]} {
    set transistor_startup {}
}
set index 0
foreach {load current} {1.4e3 "1 mA" 28e3 "50 uA" 280 "5 mA"} {
    set transistor [lindex $transistor_startup [expr {2 * $index}]]
    if {$transistor ne ""} {
        set transistor [format %.2f $transistor]
    } else {
        set transistor "not printed"
    }
    incr index
    if {[catch {
        simulate startup_$index startup_tb [dict create load_ohm $load]
        lassign [params::read_waveform [file join $work startup_model.txt]] times values
        set target [params::window $times $values 28e-6 30e-6 mean]
        set startup [expr {1e6 * [params::settle_time $times $values $target [expr {0.01 * $target}] 1e-6 30e-6]}]
        lappend startup_rows [list "[format %g $load] ohm ($current)" [format %.2f $startup] $transistor]
    } message]} {
        lappend startup_rows [list "[format %g $load] ohm ($current)" "failed: $message" $transistor]
        set failed 1
    }
}

# ----------------------------------------------------------------------------
# Start-up with the reference filter at 1 mA
# ----------------------------------------------------------------------------

set refstart_rows {}
if {[catch {
    lassign [params::figure_values $refstart_log startup_cold_us] transistor_cold transistor_again
    lassign [params::figure_values $refstart_log ref_error_mv] transistor_offset transistor_late_offset
    set transistor_late [params::figure_values $refstart_log startup_late_us]
    set transistor_error [params::figure_values $refstart_log late_error_pct]

    # C_nr at 0 V, then enabled again
    simulate refstart_cold refstart_tb [dict create late 0]
    lassign [params::read_waveform [file join $work refstart_model.txt]] times values
    lassign [params::read_waveform [file join $work refstart_filter.txt]] - offsets
    set settled [params::window $times $values 28e-6 30e-6 mean]
    set band [expr {0.01 * $settled}]
    set again [params::window $times $values 58e-6 60e-6 mean]
    set cold [expr {1e6 * [params::settle_time $times $values $settled $band 10e-9 30e-6]}]
    set cold_again [expr {1e6 * [params::settle_time $times $values $again $band 35e-6 60e-6]}]
    set offset [expr {1e3 * [params::window $times $offsets 28e-6 30e-6 mean]}]

    # late reference, against the cold case's output
    simulate refstart_late refstart_tb [dict create late 1]
    lassign [params::read_waveform [file join $work refstart_model.txt]] times values
    lassign [params::read_waveform [file join $work refstart_filter.txt]] - offsets
    set late [expr {1e6 * ([params::settle_time $times $values $settled $band 20e-6 60e-6] - 10e-6)}]
    set late_error [expr {100 * abs([params::window $times $values 58e-6 60e-6 mean] / $settled - 1)}]
    set late_offset [expr {1e3 * [params::window $times $offsets 58e-6 60e-6 mean]}]

    lappend refstart_rows \
        [list "Start-up to 1%, C_nr at 0 V" us [format %.2f $cold] [format %.2f $transistor_cold]] \
        [list "Start-up to 1%, after 5 us disabled" us [format %.2f $cold_again] [format %.2f $transistor_again]] \
        [list "ref_f less vref at 30 us" mV [format %.2f $offset] [format %.2f $transistor_offset]] \
        [list "Start-up to 1%, late reference" us [format %.2f $late] [format %.2f $transistor_late]] \
        [list "Output error at 60 us, late reference" % [format %.2f $late_error] [format %.2f $transistor_error]] \
        [list "ref_f less vref at 60 us, late reference" mV [format %.2f $late_offset] [format %.2f $transistor_late_offset]]
} message]} {
    lappend refstart_rows [list "Start-up with the reference filter" "" "failed: $message" ""]
    set failed 1
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [join [lmap cell $header width $widths {format %-*s $width $cell}] "  "] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

if {$view eq ""} {
    set blocks "loden_bias, loden_ea and loden_refbuf from their extracted layouts"
} else {
    set blocks "every block from its schematic"
}

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

set text [subst {..
   Generated by model/model_runs.tcl (make model-runs); do not edit.

Model records
=============

These records are too long for CI, so they run on the real-number model
(model/loden.sv) with its parameters taken from the block testbenches at
tt by the model bench. They were written by ``make model-runs`` on commit
$commit. Each transistor figure comes from the same corner, from the
model bench's own AC run for the rejection and from
``signoff sim signoff/loden.toml loadstep``, ``startup`` and ``refstart``
for the rest.
Both the model's parameters and the transistor figures took
$blocks.

1. Supply rejection at 5 mA
---------------------------

The model runs a 10 mV supply tone at each frequency, and the transistor
figure is from AC analysis of the regulator with the same blocks. The
largest difference is $worst_text.

[table {"Frequency (Hz)" "Model (dB)" "Transistors (dB)" "Difference (dB)"} $rejection_rows]

2. Load step
------------

The load steps from 0.5 to 5 mA at 30 us and back at 60 us, with 1 us
edges, as in the loadstep testbench.

[table {Figure Unit Model Transistors} $loadstep_rows]

3. Start-up
-----------

Enable rises at 1 us into 100 pF and a resistor. The start-up time is the
last time the output leaves 1% of its settled value. The model holds the
output low for its enable delay and then slews the pass gate at the
amplifier's full-steer current.

[table {Load "Model (us)" "Transistors (us)"} $startup_rows]

4. Start-up with the reference filter
-------------------------------------

The regulator starts into 1.4 kohm (1 mA) with C_nr at 0 V, as in the
refstart testbench. In the first case enable rises at 10 ns, falls at
30 us and rises again at 35 us, and each start-up time runs from the
enable edge to the last time the output leaves 1% of its value at the end
of that enable. In the second case enable rises at 1 us and the reference
ramps from 0 V at 20 us to 0.9 V at 30 us. Its start-up time runs from
30 us, and both it and the output error at 58 to 60 us are judged against
the first case's output at 28 to 30 us. ref_f less vref is averaged over
the last 2 us of each case. The model's enable is a step, so its times
run from 10 ns and 35 us where the transistors' run from the end of a
1 ns edge.

[table {Figure Unit Model Transistors} $refstart_rows]
}]

set channel [open [file join $root doc model_runs.rst] w]
puts -nonewline $channel $text
close $channel
puts "model_runs: wrote doc/model_runs.rst"
exit $failed
