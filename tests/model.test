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
# Pass device slope factor
# ----------------------------------------------------------------------------
# In deep weak inversion gm over current is 1 / (n Ut), whatever the heavy
# point, so a light point there has a closed-form slope factor.

set thermal [expr {8.617333e-5 * 300.15}]

test slope-weak-inversion {gm over current of 1/(1.6 Ut) far below threshold gives n of 1.6} -body {
    set light 1e-12
    format %.3f [params::slope_factor $thermal 0.4 5e-3 27e-3 $light \
        [expr {$light / (1.6 * $thermal)}]]
} -result 1.600

test slope-round-trip {the gm that n 1.45 gives at 80 uA is fitted back to 1.45} -body {
    set gm [params::light_gm 1.45 $thermal 0.4 5e-3 27e-3 80e-6]
    format %.4f [params::slope_factor $thermal 0.4 5e-3 27e-3 80e-6 $gm]
} -result 1.4500

test slope-order {a lower gm at the light point gives a higher slope factor} -body {
    set high [params::slope_factor $thermal 0.4 5e-3 27e-3 80e-6 1.0e-3]
    set low [params::slope_factor $thermal 0.4 5e-3 27e-3 80e-6 1.4e-3]
    expr {$high > $low + 0.3}
} -result 1

test slope-beyond-weak-inversion {gm over current above 1/Ut fails} -body {
    params::slope_factor $thermal 0.4 5e-3 27e-3 80e-6 [expr {80e-6 / (0.9 * $thermal)}]
} -returnCodes error -match glob -result {no slope factor from 1.0 to 3.0 gives gm *}

test slope-negative-gm {a negative gm fails} -body {
    params::slope_factor $thermal 0.4 5e-3 27e-3 80e-6 -1.2e-3
} -returnCodes error -result {pass device figure '-1.2e-3' is not a positive number}

test slope-empty {an empty figure fails} -body {
    params::slope_factor $thermal 0.4 5e-3 27e-3 "" 1.2e-3
} -returnCodes error -result {pass device figure '' is not a positive number}

test slope-points-swapped {a light current above the heavy one fails} -body {
    params::slope_factor $thermal 0.4 80e-6 1.2e-3 5e-3 27e-3
} -returnCodes error -result {light current 5e-3 is not below 80e-6}

# ----------------------------------------------------------------------------
# Amplifier large-signal curve
# ----------------------------------------------------------------------------
# amplifier_curve.txt is gm 60 uS saturating at 1.7 uA with knee 3 when
# sourcing and at 2.0 uA with knee 6 when sinking, every 5 mV.

test saturate-known {at the limit a knee of 2 gives the limit over root 2, either sign} -body {
    list [format %.4f [expr {[params::saturate 2e-6 2e-6 2.0] * 1e6}]] \
         [format %.4f [expr {[params::saturate -2e-6 2e-6 2.0] * 1e6}]] \
         [format %.4f [expr {[params::saturate 1e-9 2e-6 2.0] * 1e9}]] \
         [format %.4f [expr {[params::saturate 1e-3 2e-6 30.0] * 1e6}]]
} -result {1.4142 -1.4142 1.0000 2.0000}

test curve-read {the curve is read as errors and currents} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    list [llength $errors] [format %.3f [lindex $errors 0]] \
         [format %.4f [expr {[lindex $currents end] * 1e6}]]
} -result {61 -0.150 1.6962}

test knee-known {knees of 3 when sourcing and 6 when sinking are fitted} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    list [format %.3f [params::knee_fit $errors $currents 60e-6 1.7e-6 1]] \
         [format %.3f [params::knee_fit $errors $currents 60e-6 2.0e-6 -1]]
} -result {3.000 6.000}

test knee-mirrored {the curve mirrored about zero swaps the knees} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    set mirrored_errors [lreverse [lmap error $errors {expr {-$error}}]]
    set mirrored_currents [lreverse [lmap current $currents {expr {-$current}}]]
    list [format %.3f [params::knee_fit $mirrored_errors $mirrored_currents 60e-6 2.0e-6 1]] \
         [format %.3f [params::knee_fit $mirrored_errors $mirrored_currents 60e-6 1.7e-6 -1]]
} -result {6.000 3.000}

test knee-curve-error {the fitted curve follows the sweep within 1 pA} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    set fitted [params::saturated_curve $errors 60e-6 1.7e-6 3.0 2.0e-6 6.0]
    expr {[lindex [params::worst_difference $fitted $currents] 0] < 1e-12}
} -result 1

test knee-swapped-sign {a curve of the wrong sign fails} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    params::knee_fit $errors [lmap current $currents {expr {-$current}}] 60e-6 1.7e-6 1
} -returnCodes error -match glob -result {curve reaches * on side 1, not half of its limit *}

test knee-hard-clip {a hard clip runs the knee to the end of its range} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    set clipped [lmap error $errors {expr {max(-2.0e-6, min(1.7e-6, 60e-6 * $error))}}]
    params::knee_fit $errors $clipped 60e-6 1.7e-6 1
} -returnCodes error -match glob -result {knee on side 1 runs to the end of its range *}

test knee-one-side {a sweep that never sinks fails on the sink side} -body {
    lassign [params::read_curve [case amplifier_curve.txt]] errors currents
    params::knee_fit [lrange $errors 30 end] [lrange $currents 30 end] 60e-6 2.0e-6 -1
} -returnCodes error -result {curve holds 0 points on side -1, fewer than 4}

test curve-garbled {a curve line with two columns fails} -body {
    params::read_curve [case amplifier_curve_garbled.txt]
} -returnCodes error -match glob -result {garbled curve line *}

test curve-missing {a missing curve fails} -body {
    params::read_curve [case no_such_curve.txt]
} -returnCodes error -match glob -result {cannot read *}

test curve-out-of-order {errors that do not rise fail} -body {
    set lines [lreverse [split [string trim [read_case amplifier_curve.txt]] \n]]
    params::read_curve [makeFile [join $lines \n] curve_reversed.txt]
} -cleanup {
    removeFile curve_reversed.txt
} -returnCodes error -match glob -result {curve errors do not rise at *}

# ----------------------------------------------------------------------------
# Reference filter bypass
# ----------------------------------------------------------------------------
# model_refbuf_window.txt ramps the pin 10 mV above ref and back, then below
# and back, 0.2 mV a sample, with the gate at 1.8 V while open and 0 V while
# closed. Above, it closes past 3.8 mV and opens below 3.2 mV, chattering
# shut once more at 2.8 mV; below, it closes past 5.0 mV and opens below
# 3.4 mV. Each edge falls halfway between two samples.

proc window_edges {name} {
    return [params::bypass_edges [case $name] 1.8]
}

proc millivolts {values} {
    return [lmap value $values {format %.2f [expr {1e3 * $value}]}]
}

test bypass-edges-known {edges are interpolated to half the supply, in time order} -body {
    lmap edge [window_edges model_refbuf_window.txt] {
        list [lindex $edge 0] [millivolts [lindex $edge 1]]
    }
} -result {{close 3.90} {open 3.10} {close 2.90} {open 2.70} {close -5.10} {open -3.30}}

test bypass-thresholds-chatter {a side closes at its first edge and opens at its last} -body {
    list [millivolts [params::bypass_thresholds [window_edges model_refbuf_window.txt] 1]] \
         [millivolts [params::bypass_thresholds [window_edges model_refbuf_window.txt] -1]]
} -result {{3.90 2.70} {5.10 3.30}}

test window-wider-side {the wider side is taken, whichever side comes first} -body {
    list [millivolts [params::window_thresholds [window_edges model_refbuf_window.txt]]] \
         [millivolts [params::window_thresholds [window_edges model_refbuf_window_below_first.txt]]]
} -result {{5.10 3.30} {5.10 3.30}}

test window-mirrored {the ramp mirrored about zero still gives the wider side} -body {
    set mirrored [lmap edge [window_edges model_refbuf_window.txt] {
        list [lindex $edge 0] [expr {-[lindex $edge 1]}]
    }]
    list [millivolts [params::bypass_thresholds $mirrored 1]] \
         [millivolts [params::window_thresholds $mirrored]]
} -result {{5.10 3.30} {5.10 3.30}}

test regulation-known {fb closes the bypass 35.0 mV below ref and lets go at 34.6 mV} -body {
    millivolts [params::bypass_thresholds \
        [params::bypass_edges [case model_refbuf_regulation.txt] 1.8] -1]
} -result {35.00 34.60}

test regulation-one-side {a regulation ramp has no window above ref} -body {
    params::window_thresholds [params::bypass_edges [case model_refbuf_regulation.txt] 1.8]
} -returnCodes error -result {bypass never closes on side 1}

test bypass-never-opens {a ramp cut while the bypass is closed fails} -body {
    set lines [lrange [split [string trim [read_case model_refbuf_window.txt]] \n] 0 59]
    params::bypass_thresholds [params::bypass_edges \
        [makeFile [join $lines \n] refbuf_cut.txt] 1.8] 1
} -cleanup {
    removeFile refbuf_cut.txt
} -returnCodes error -result {bypass never opens again on side 1}

test bypass-wrong-supply {a gate that never reaches half the supply fails} -body {
    params::bypass_edges [case model_refbuf_regulation.txt] 4.0
} -returnCodes error -match glob -result {bypass gate in * never crosses 2 V}

test bypass-time-order {samples out of time order fail} -body {
    set lines [lreverse [split [string trim [read_case model_refbuf_regulation.txt]] \n]]
    params::bypass_edges [makeFile [join $lines \n] refbuf_reversed.txt] 1.8
} -cleanup {
    removeFile refbuf_reversed.txt
} -returnCodes error -match glob -result {bypass samples are not in time order at *}

test bypass-garbled {a line with three columns fails} -body {
    params::bypass_edges [case model_refbuf_garbled.txt] 1.8
} -returnCodes error -match glob -result {garbled bypass line *}

test bypass-missing {a missing ramp fails} -body {
    params::bypass_edges [case no_such_refbuf.txt] 1.8
} -returnCodes error -match glob -result {cannot read *}

test bypass-side {a side other than 1 or -1 fails} -body {
    params::bypass_thresholds [window_edges model_refbuf_window.txt] 0
} -returnCodes error -result {side must be 1 or -1, got '0'}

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
