#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_bench.tcl  model parameters, model and transistor rejection
# ----------------------------------------------------------------------------
# Runs from the project root under signoff, with the corner's models in
# SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST, and works in SIGNOFF_DIR.
# Every figure line goes to stdout; tool output goes to logs in SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set work   $::env(SIGNOFF_DIR)
set supply $::env(SIGNOFF_VDD)
set temp   $::env(SIGNOFF_TEMP)

set tone_hz   10e3
set window    {100e-6 500e-6}

# ----------------------------------------------------------------------------
# Block testbenches
# ----------------------------------------------------------------------------
# Each deck is the corner header, the cells, the top level and one body from
# benches/model, with the regulator's operating point as parameters.

proc run_deck {body names {parameters {}}} {
    global root work
    set deck [file join $work $body.sp]
    set channel [open $deck w]
    puts $channel "* loden model block testbench $body"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root netlist loden.spice]"
    dict for {name value} $parameters {
        puts $channel ".param $name=$value"
    }
    set source [open [file join $root benches model $body.sp] r]
    puts $channel [read $source]
    close $source
    close $channel

    set log [file join $work $body.log]
    set status [catch {exec -ignorestderr ngspice -b $deck >& $log} message]
    set text [read_file $log]
    if {$status} {
        fail "ngspice failed on $body (see $log)"
    }
    foreach line [split $text \n] {
        if {[string match -nocase "error*" [string trim $line]]} {
            fail "ngspice reported '[string trim $line]' in $body"
        }
    }
    if {[catch {params::figures $text $names} figures]} {
        fail "$body: $figures"
    }
    return $figures
}

proc read_file {path} {
    if {[catch {params::read_text $path} text]} {
        fail $text
    }
    return $text
}

cd $work

set regulator [run_deck regulator {vout_v pg_v fb_v ref_v ref_f_v}]
set operating_point [dict create \
    vout_op [dict get $regulator vout_v] \
    pg_op   [dict get $regulator pg_v] \
    fb_op   [dict get $regulator fb_v]]

# the curve is read from a file, so a stale one must not stand in for it
file delete -force [file join $work amplifier_curve.txt]
set amplifier [run_deck amplifier \
    {gm_ea_s pole_ea_hz go_ea_s c_ea_f gsup_ea_s source_current_a sink_current_a pg_min_v} \
    $operating_point]
set injection [run_deck injection {c_inj_f pole_inj_hz} $operating_point]

# the ramps are read from files, so stale ones must not stand in for them
foreach file {refbuf_window.txt refbuf_regulation.txt} {
    file delete -force [file join $work $file]
}
set refbuf [run_deck refbuf \
    {bypass_open_v bypass_closed_v r_nr_ohm c_nr_f c_ref_sup_f r_switch_ohm} \
    $operating_point]
set enable [run_deck enable {t_enable_s} $operating_point]
set compensation [run_deck compensation {rz_ohm cc_f}]

set tap_names {r_divider_ohm}
for {set tap 0} {$tap < 16} {incr tap} {
    lappend tap_names ratio_tap$tap
}
set divider [run_deck divider $tap_names $operating_point]
set ratios {}
for {set tap 0} {$tap < 16} {incr tap} {
    lappend ratios [dict get $divider ratio_tap$tap]
}
if {[catch {params::trim_rule $ratios} rule]} {
    fail "divider: $rule"
}

# pass current at the 50 uA load, divider included
set light_current [expr {50e-6 + [dict get $regulator vout_v] / [dict get $divider r_divider_ohm]}]
set pass [run_deck pass \
    {i_pass_a vsg_pass_v gm_p_s gds_p_s cgs_p_f cgd_p_f cdg_p_f cdb_p_f i_pass_light_a
     gm_p_light_s} \
    [dict merge $operating_point [dict create i_light $light_current]]]

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

set vout_op [dict get $regulator vout_v]
set thermal [expr {8.617333e-5 * ($temp + 273.15)}]
if {[catch {params::slope_factor $thermal [expr {$supply - $vout_op}] \
        [dict get $pass i_pass_a] [dict get $pass gm_p_s] \
        [dict get $pass i_pass_light_a] [dict get $pass gm_p_light_s]} slope]} {
    fail "pass: $slope"
}

# the bypass must be open at the operating point and closed with fb at vss,
# or the figures read from those states are not the ones named
if {[dict get $refbuf bypass_open_v] < 0.9 * $supply
    || [dict get $refbuf bypass_closed_v] > 0.1 * $supply} {
    fail "refbuf: bypass gate [dict get $refbuf bypass_open_v] V open and\
          [dict get $refbuf bypass_closed_v] V closed, not near the supply and vss"
}
if {[catch {
    set bypass_window [params::window_thresholds \
        [params::bypass_edges [file join $work refbuf_window.txt] $supply]]
    set bypass_regulation [params::bypass_thresholds \
        [params::bypass_edges [file join $work refbuf_regulation.txt] $supply] -1]
} message]} {
    fail "refbuf: $message"
}
# The regulation comparator has no hysteresis; its two edges on the ramp
# straddle its threshold by its delay, so the threshold is their mean.
set regulation_v [expr {0.5 * ([lindex $bypass_regulation 0] + [lindex $bypass_regulation 1])}]

if {[catch {
    lassign [params::read_curve [file join $work amplifier_curve.txt]] errors currents
    set gm [dict get $amplifier gm_ea_s]
    set source [dict get $amplifier source_current_a]
    set sink [dict get $amplifier sink_current_a]
    set knee_source [params::knee_fit $errors $currents $gm $source 1]
    set knee_sink [params::knee_fit $errors $currents $gm $sink -1]
    set fitted [params::saturated_curve $errors $gm $source $knee_source $sink $knee_sink]
    set curve_error [lindex [params::worst_difference $fitted $currents] 0]
} message]} {
    fail "amplifier curve: $message"
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# The amplifier's offset is taken against the pin, so that it holds the
# filter's own drop from leakage through R_nr, which the model's ref_f
# does not have.
set offset [expr {[dict get $regulator fb_v] - [dict get $regulator ref_v]}]

set model [dict create \
    gm_ea_s       [dict get $amplifier gm_ea_s] \
    pole_ea_hz    [dict get $amplifier pole_ea_hz] \
    go_ea_s       [dict get $amplifier go_ea_s] \
    c_ea_f        [dict get $amplifier c_ea_f] \
    gsup_ea_s     [dict get $amplifier gsup_ea_s] \
    offset_ea_v   $offset \
    source_ea_a   [dict get $amplifier source_current_a] \
    sink_ea_a     [dict get $amplifier sink_current_a] \
    knee_source   $knee_source \
    knee_sink     $knee_sink \
    pg_min_v      [dict get $amplifier pg_min_v] \
    pg_ea_v       [dict get $regulator pg_v] \
    vdd_ea_v      $supply \
    t_enable_s    [dict get $enable t_enable_s] \
    c_inj_f       [dict get $injection c_inj_f] \
    pole_inj_hz   [dict get $injection pole_inj_hz] \
    i_pass_a      [dict get $pass i_pass_a] \
    vsg_pass_v    [dict get $pass vsg_pass_v] \
    vsd_pass_v    [expr {$supply - $vout_op}] \
    gm_p_s        [dict get $pass gm_p_s] \
    gds_p_s       [dict get $pass gds_p_s] \
    cgs_p_f       [dict get $pass cgs_p_f] \
    cgd_p_f       [dict get $pass cgd_p_f] \
    cdg_p_f       [dict get $pass cdg_p_f] \
    cdb_p_f       [dict get $pass cdb_p_f] \
    n_pass        $slope \
    temp_c        $temp \
    r_nr_ohm      [dict get $refbuf r_nr_ohm] \
    c_nr_f        [dict get $refbuf c_nr_f] \
    c_ref_sup_f   [dict get $refbuf c_ref_sup_f] \
    r_switch_ohm  [dict get $refbuf r_switch_ohm] \
    window_close_v [lindex $bypass_window 0] \
    window_open_v [lindex $bypass_window 1] \
    regulation_v  $regulation_v \
    cc_f          [dict get $compensation cc_f] \
    rz_ohm        [dict get $compensation rz_ohm] \
    r_divider_ohm [dict get $divider r_divider_ohm] \
    ratio_code0   [lindex $rule 0] \
    ratio_step    [lindex $rule 1] \
    c_load_f      100e-12]
params::write_include [file join $work loden_params.svh] $supply $model

# ----------------------------------------------------------------------------
# Model under the supply tone
# ----------------------------------------------------------------------------

set image [file join $work psrr_tb.vvp]
if {[catch {exec iverilog -g2012 -I $work -o $image \
        [file join $root model loden.sv] [file join $root benches model psrr_tb.sv] \
        >& [file join $work iverilog.log]}]} {
    fail "iverilog failed (see iverilog.log)"
}
if {[catch {exec vvp -n $image >& [file join $work vvp.log]}]} {
    fail "vvp failed (see vvp.log)"
}

# model samples hold the window alone, the transistor run holds all of it
set rejection [dict create]
foreach {run file span} [list model tone_model.txt {0 1} \
                             transistor tone_transistor.txt $window] {
    if {[catch {params::rejection_db {*}[params::read_tone [file join $work $file] {*}$span] \
            $tone_hz} decibels]} {
        fail "$run tone: $decibels"
    }
    dict set rejection $run $decibels
}

# ----------------------------------------------------------------------------
# Trim direction of the model
# ----------------------------------------------------------------------------

set codes [dict create]
foreach line [split [read_file [file join $work codes.txt]] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
        || ![string is double -strict [lindex $line 1]]} {
        fail "garbled line '$line' in codes.txt"
    }
    dict set codes [lindex $line 0] [lindex $line 1]
}
foreach code {-8 0 7} {
    if {![dict exists $codes $code]} {
        fail "model output at code $code is missing"
    }
}
set nominal [dict get $codes 0]
set trim_up   [expr {100.0 * ([dict get $codes 7] / $nominal - 1.0)}]
set trim_down [expr {100.0 * (1.0 - [dict get $codes -8] / $nominal)}]

set psrr_model [dict get $rejection model]
set psrr_transistor [dict get $rejection transistor]
puts "psrr_model_db = [format %.3f $psrr_model]"
puts "psrr_transistor_db = [format %.3f $psrr_transistor]"
puts "psrr_error_db = [format %.3f [expr {abs($psrr_model - $psrr_transistor)}]]"
puts "trim_up_pct = [format %.3f $trim_up]"
puts "trim_down_pct = [format %.3f $trim_down]"
puts "n_pass = [format %.4f $slope]"
puts "knee_source = [format %.3f $knee_source]"
puts "knee_sink = [format %.3f $knee_sink]"
puts "amplifier_curve_error_na = [format %.1f [expr {1e9 * $curve_error}]]"
puts "c_inj_pf = [format %.4f [expr {1e12 * [dict get $injection c_inj_f]}]]"
puts "pole_inj_mhz = [format %.3f [expr {1e-6 * [dict get $injection pole_inj_hz]}]]"
puts "ref_drop_uv = [format %.2f [expr {1e6 * ([dict get $regulator ref_v] - [dict get $regulator ref_f_v])}]]"
# R_nr as simulated: ngspice's gmin of 1e-12 S across each of the four
# junctions on ref caps it near 250 Gohm, far below the pseudo-resistor's
# own (20 Tohm at tt in a run with gmin at 1e-18 S). The transistor runs
# that the model is compared with have the same gmin.
puts "r_nr_gohm = [format %.1f [expr {1e-9 * [dict get $refbuf r_nr_ohm]}]]"
puts "c_nr_pf = [format %.2f [expr {1e12 * [dict get $refbuf c_nr_f]}]]"
puts "c_ref_sup_ff = [format %.2f [expr {1e15 * [dict get $refbuf c_ref_sup_f]}]]"
puts "r_switch_kohm = [format %.3f [expr {1e-3 * [dict get $refbuf r_switch_ohm]}]]"
puts "window_close_mv = [format %.3f [expr {1e3 * [lindex $bypass_window 0]}]]"
puts "window_open_mv = [format %.3f [expr {1e3 * [lindex $bypass_window 1]}]]"
puts "regulation_mv = [format %.2f [expr {1e3 * $regulation_v}]]"
