# ----------------------------------------------------------------------------
# model.test  cases for the model parameter script
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model params.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-known {figures are read by name among other lines} -body {
    set figures [params::figures [read_case model_figures.txt] {i_pass_a gm_p_s}]
    list [dict get $figures i_pass_a] [dict get $figures gm_p_s]
} -result {0.00502976 0.027163}

test figures-missing {a wanted figure that is not printed fails} -body {
    params::figures [read_case model_figures.txt] {i_pass_a gds_p_s}
} -returnCodes error -result {figure gds_p_s is missing}

test figures-garbled {an empty value fails} -body {
    params::figures [read_case model_figures_garbled.txt] {i_pass_a vsg_pass_v}
} -returnCodes error -result {figure vsg_pass_v is not a number: ''}

test figures-twice {a figure printed twice fails} -body {
    params::figures "a = 1\na = 2\n" {a}
} -returnCodes error -result {figure a is printed twice}

test figure-values-order {a figure printed once a load keeps its order} -body {
    params::figure_values "startup_us = 8.7\nx = 1\nstartup_us = 9.3\n" startup_us
} -result {8.7 9.3}

test figure-values-missing {a figure never printed fails} -body {
    params::figure_values "x = 1\n" startup_us
} -returnCodes error -result {figure startup_us is missing}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

test window-known {mean, min and max of a window} -body {
    lassign [params::read_waveform [case model_step.txt]] times values
    list [format %.4f [params::window $times $values 0 1e-6 mean]] \
         [params::window $times $values 1e-6 4e-6 min] \
         [params::window $times $values 2e-6 6e-6 max]
} -result {1.4000 1.30 1.40}

test window-empty {a window with no samples fails} -body {
    lassign [params::read_waveform [case model_step.txt]] times values
    params::window $times $values 7e-6 8e-6 mean
} -returnCodes error -result {no samples from 7e-6 to 8e-6}

test settle-known {settling within 1% is timed from the edge} -body {
    lassign [params::read_waveform [case model_step.txt]] times values
    format %.2e [params::settle_time $times $values 1.40 0.014 1e-6 6e-6]
} -result 2.00e-06

test settle-band-order {a wider band settles no later} -body {
    lassign [params::read_waveform [case model_step.txt]] times values
    list [format %.2e [params::settle_time $times $values 1.40 0.05 1e-6 6e-6]] \
         [format %.2e [params::settle_time $times $values 1.40 0.004 1e-6 6e-6]]
} -result {1.00e-06 3.00e-06}

test settle-never {a waveform still outside the band at the end fails} -body {
    lassign [params::read_waveform [case model_step.txt]] times values
    params::settle_time $times $values 1.40 0.014 1e-6 3e-6
} -returnCodes error -result {not settled within 0.014 of 1.40 by 3e-6}

test waveform-garbled {a garbled waveform line fails} -body {
    params::read_waveform [case model_step_garbled.txt]
} -returnCodes error -match glob -result {garbled waveform line *}

# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

test tone-known {10 mV in and 0.1 mV out give 40 dB} -body {
    lassign [params::read_tone [case model_tone.txt] 0 1] times supply output
    list [format %.6f [expr {[params::tone_amplitude $times $supply 10e3] * 1e3}]] \
         [format %.3f [params::rejection_db $times $supply $output 10e3]]
} -result {10.000000 40.000}

test tone-window {a window of half the samples keeps one period} -body {
    lassign [params::read_tone [case model_tone.txt] 0 100e-6] times supply output
    list [llength $times] [format %.6f [expr {[params::tone_amplitude $times $output 10e3] * 1e3}]]
} -result {20 0.100000}

test tone-partial-period {a window of one and a half periods fails} -body {
    lassign [params::read_tone [case model_tone.txt] 0 150e-6] times supply output
    params::tone_amplitude $times $supply 10e3
} -returnCodes error -result {tone window holds 1.500 periods, not a whole number}

test tone-wrong-frequency {the tone is not found at twice its frequency} -body {
    lassign [params::read_tone [case model_tone.txt] 0 1] times supply output
    expr {[params::tone_amplitude $times $supply 20e3] < 1e-9}
} -result 1

test tone-garbled {a garbled line fails} -body {
    params::read_tone [case model_tone_garbled.txt] 0 1
} -returnCodes error -match glob -result {garbled tone line *}

test tone-missing {a missing file fails} -body {
    params::read_tone [case no_such_tone.txt] 0 1
} -returnCodes error -match glob -result {cannot read *}

# ----------------------------------------------------------------------------
# Trim rule
# ----------------------------------------------------------------------------

proc falling_ratios {} {
    set ratios {}
    for {set tap 0} {$tap < 16} {incr tap} {
        lappend ratios [expr {0.658 - 0.002 * $tap}]
    }
    return $ratios
}

test trim-rule-known {ratio at code 0 is sel8, step is the mean per code} -body {
    lassign [params::trim_rule [falling_ratios]] nominal step
    list [format %.4f $nominal] [format %.5f $step]
} -result {0.6420 0.00200}

test trim-rule-reversed {a ratio that rises with the select index fails} -body {
    params::trim_rule [lreverse [falling_ratios]]
} -returnCodes error -result {tap ratio does not fall from sel0 to sel1}

test trim-rule-short {fifteen ratios fail} -body {
    params::trim_rule [lrange [falling_ratios] 0 14]
} -returnCodes error -result {divider needs 16 tap ratios, got 15}

# ----------------------------------------------------------------------------
# Worst difference
# ----------------------------------------------------------------------------

test worst-either-order {the worst difference is found with the curves in either order} -body {
    list [params::worst_difference {40.0 30.0 12.0} {39.5 33.0 12.5}] \
         [params::worst_difference {39.5 33.0 12.5} {40.0 30.0 12.0}]
} -result {{3.0 1} {3.0 1}}

test worst-last-point {the worst difference at the last point is found} -body {
    params::worst_difference {1.0 2.0 3.0} {1.0 2.0 7.0}
} -result {4.0 2}

test worst-length {curves of unequal length fail} -body {
    params::worst_difference {1.0 2.0} {1.0}
} -returnCodes error -result {curves differ in length: 2 and 1}

cleanupTests
