# ----------------------------------------------------------------------------
# params.tcl  figures, tones and parameters for the Loden model
# ----------------------------------------------------------------------------

namespace eval params {
    variable pi 3.141592653589793
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc params::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Figures printed by a deck
# ----------------------------------------------------------------------------
# Every "name = value" line is read. A wanted name that is missing, printed
# twice or not a number is an error, because a failed meas in ngspice can
# leave a stale or empty value behind.

# Name and value of each "name = value" line wanted, in order, values
# checked as numbers
proc params::named_values {text names} {
    set pairs {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.*?)\s*$} $line -> name value]
            || $name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        lappend pairs $name [expr {double($value)}]
    }
    return $pairs
}

proc params::figures {text names} {
    set found [dict create]
    foreach {name value} [named_values $text $names] {
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing"
        }
    }
    return $found
}

# Every value printed under one name, in order, for decks that print a
# figure once a load
proc params::figure_values {text name} {
    set values {}
    foreach {- value} [named_values $text [list $name]] {
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "figure $name is missing"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------
# One bin of a Fourier sum over a whole number of periods, with the mean
# removed. times must be evenly spaced.

proc params::tone_amplitude {times values frequency} {
    variable pi
    set count [llength $times]
    if {$count < 8 || $count != [llength $values]} {
        error "tone needs at least 8 samples of time and value, got $count and [llength $values]"
    }
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$spacing <= 0} {
        error "tone samples are not in time order"
    }
    set periods [expr {$count * $spacing * $frequency}]
    if {abs($periods - round($periods)) > 0.01 || round($periods) < 1} {
        error "tone window holds [format %.3f $periods] periods, not a whole number"
    }

    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]

    set in_phase 0.0
    set quadrature 0.0
    foreach time $times value $values {
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set in_phase [expr {$in_phase + ($value - $mean) * cos($angle)}]
        set quadrature [expr {$quadrature + ($value - $mean) * sin($angle)}]
    }
    return [expr {2.0 / $count * hypot($in_phase, $quadrature)}]
}

# Rows of two vectors against one scale, as ngspice's wrdata writes them
# ("x a x b"), each returned as {x a b}
proc params::wrdata_pairs {path what} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "garbled $what line '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "garbled $what line '$line'"
            }
        }
        lassign $line x a x_again b
        if {$x != $x_again} {
            error "$what columns out of step at '$line'"
        }
        lappend rows [list $x $a $b]
    }
    return $rows
}

# Columns "time vdd time vout", kept where from <= time < to
proc params::read_tone {path from to} {
    set times {}
    set supply {}
    set output {}
    foreach row [wrdata_pairs $path tone] {
        lassign $row time vdd vout
        if {$time >= $from && $time < $to} {
            lappend times $time
            lappend supply $vdd
            lappend output $vout
        }
    }
    return [list $times $supply $output]
}

# Rejection in dB of a supply tone at the output
proc params::rejection_db {times supply output frequency} {
    set ripple_in [tone_amplitude $times $supply $frequency]
    set ripple_out [tone_amplitude $times $output $frequency]
    if {$ripple_in <= 0 || $ripple_out <= 0} {
        error "tone not found in the samples"
    }
    return [expr {20.0 * log10($ripple_in / $ripple_out)}]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Columns "time value" of a waveform file
proc params::read_waveform {path} {
    set text [read_text $path]
    set times {}
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "garbled waveform line '$line'"
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    if {[llength $times] < 2} {
        error "waveform $path holds fewer than two samples"
    }
    return [list $times $values]
}

# mean, min or max of the samples with from <= time <= to
proc params::window {times values from to kind} {
    set kept {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend kept $value
        }
    }
    if {[llength $kept] == 0} {
        error "no samples from $from to $to"
    }
    switch -- $kind {
        mean    { return [expr {[tcl::mathop::+ {*}$kept] / [llength $kept]}] }
        min     { return [tcl::mathfunc::min {*}$kept] }
        max     { return [tcl::mathfunc::max {*}$kept] }
        default { error "unknown window statistic $kind" }
    }
}

# Time after from when the value last leaves target +- band before to; from
# itself if it never leaves. A value still outside at the end has not
# settled.
proc params::settle_time {times values target band from to} {
    set last $from
    set outside 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        set outside [expr {abs($value - $target) > $band}]
        if {$outside} {
            set last $time
        }
    }
    if {$outside} {
        error "not settled within $band of $target by $to"
    }
    return [expr {$last - $from}]
}

# ----------------------------------------------------------------------------
# Pass device slope factor
# ----------------------------------------------------------------------------
# The forward and reverse EKV currents of model/loden.sv, which fits its
# current, gm and gds at 5 mA for a given slope factor. The slope factor is
# the one that also gives the measured gm at a second, light current, with
# the same source-drain voltage.

proc params::ekv {x} {
    if {$x > 60.0} {
        return [expr {0.25 * $x * $x}]
    }
    return [expr {log(1.0 + exp(0.5 * $x)) ** 2}]
}

proc params::ekv_slope {x} {
    if {$x > 60.0} {
        return [expr {0.5 * $x}]
    }
    return [expr {log(1.0 + exp(0.5 * $x)) / (1.0 + exp(-0.5 * $x))}]
}

# Drain current and gm times n Ut, both over the specific current, at
# forward level x
proc params::ekv_current {x reverse_shift} {
    return [expr {[ekv $x] - [ekv [expr {$x - $reverse_shift}]]}]
}

proc params::ekv_gm {x reverse_shift} {
    return [expr {[ekv_slope $x] - [ekv_slope [expr {$x - $reverse_shift}]]}]
}

# Bisection for the forward level at which quantity (a procedure of the
# level) equals target. Levels from -40 to 200 must bracket it.
proc params::forward_level {quantity target reverse_shift} {
    set low -40.0
    set high 200.0
    set rising [expr {[$quantity $high $reverse_shift] > [$quantity $low $reverse_shift]}]
    foreach bound [list $low $high] sign {-1 1} {
        if {($sign * ([$quantity $bound $reverse_shift] - $target) < 0) == $rising} {
            error "no forward level gives [format %.6g $target]"
        }
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([$quantity $middle $reverse_shift] < $target) == $rising} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc params::gm_over_current {x reverse_shift} {
    return [expr {[ekv_gm $x $reverse_shift] / [ekv_current $x $reverse_shift]}]
}

# gm at the light current for slope factor n, the device fitted at the
# heavy current
proc params::light_gm {n thermal vsd current gm light_current} {
    set shift [expr {$vsd / $thermal}]
    set heavy [forward_level gm_over_current [expr {$gm / $current * $n * $thermal}] $shift]
    set spec [expr {$current / [ekv_current $heavy $shift]}]
    set light [forward_level ekv_current [expr {$light_current / $spec}] $shift]
    return [expr {$spec * [ekv_gm $light $shift] / ($n * $thermal)}]
}

proc params::slope_factor {thermal vsd current gm light_current light_gm} {
    foreach value [list $thermal $vsd $current $gm $light_current $light_gm] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pass device figure '$value' is not a positive number"
        }
    }
    if {$light_current >= $current} {
        error "light current $light_current is not below $current"
    }

    # gm at the light current falls as n rises
    set low 1.0
    set high 3.0
    foreach bound [list $low $high] sign {1 -1} {
        if {[catch {light_gm $bound $thermal $vsd $current $gm $light_current} model]
            || $sign * ($model - $light_gm) < 0} {
            error "no slope factor from $low to $high gives gm [format %.4g $light_gm] at [format %.4g $light_current] A"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[light_gm $middle $thermal $vsd $current $gm $light_current] > $light_gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ----------------------------------------------------------------------------
# Amplifier large-signal curve
# ----------------------------------------------------------------------------
# The model saturates its drive x (gm times the error, at DC) as
#   x / (1 + |x / limit|^knee)^(1/knee)
# with the full-steer current as the limit on each side. The knee of each
# side is fitted to the DC sweep by least squares.

# Columns "fb error fb current" of a DC sweep
proc params::read_curve {path} {
    set errors {}
    set currents {}
    foreach row [wrdata_pairs $path curve] {
        lassign $row sweep error current
        if {[llength $errors] > 0 && $error <= [lindex $errors end]} {
            error "curve errors do not rise at '$row'"
        }
        lappend errors $error
        lappend currents $current
    }
    if {[llength $errors] < 8} {
        error "curve $path holds [llength $errors] points, fewer than 8"
    }
    return [list $errors $currents]
}

proc params::saturate {drive limit knee} {
    set ratio [expr {abs($drive) / $limit}]
    if {$ratio < 1.0} {
        return [expr {$drive / (1.0 + $ratio ** $knee) ** (1.0 / $knee)}]
    }
    set sign [expr {$drive < 0 ? -1.0 : 1.0}]
    return [expr {$sign * $limit / (1.0 + $ratio ** -$knee) ** (1.0 / $knee)}]
}

# Sum of squared differences on one side (1 source, -1 sink)
proc params::knee_residual {errors currents gm limit side knee} {
    set sum 0.0
    foreach error $errors current $currents {
        if {$side * $error <= 0} {
            continue
        }
        set model [saturate [expr {$side * $gm * $error}] $limit $knee]
        set sum [expr {$sum + ($model - $side * $current) ** 2}]
    }
    return $sum
}

# Knee of one side, by golden-section search on the log of the knee from
# 1 to 30; a knee at either end means the curve is not of this form
proc params::knee_fit {errors currents gm limit side} {
    if {$side != 1 && $side != -1} {
        error "side must be 1 (source) or -1 (sink), got '$side'"
    }
    if {$gm <= 0 || $limit <= 0} {
        error "gm and limit must be positive, got $gm and $limit"
    }
    set count 0
    set drive 0.0
    set current 0.0
    foreach error $errors value $currents {
        if {$side * $error > 0} {
            incr count
            if {$side * $error > $drive} {
                set drive [expr {$side * $error}]
                set current [expr {$side * $value}]
            }
        }
    }
    if {$count < 4} {
        error "curve holds $count points on side $side, fewer than 4"
    }
    if {$current < 0.5 * $limit} {
        error "curve reaches [format %.3g $current] A on side $side, not half of its limit [format %.3g $limit] A"
    }

    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.0
    set high [expr {log(30.0)}]
    set first [expr {$high - $golden * ($high - $low)}]
    set second [expr {$low + $golden * ($high - $low)}]
    set first_sum [knee_residual $errors $currents $gm $limit $side [expr {exp($first)}]]
    set second_sum [knee_residual $errors $currents $gm $limit $side [expr {exp($second)}]]
    for {set step 0} {$step < 80} {incr step} {
        if {$first_sum < $second_sum} {
            set high $second
            set second $first
            set second_sum $first_sum
            set first [expr {$high - $golden * ($high - $low)}]
            set first_sum [knee_residual $errors $currents $gm $limit $side [expr {exp($first)}]]
        } else {
            set low $first
            set first $second
            set first_sum $second_sum
            set second [expr {$low + $golden * ($high - $low)}]
            set second_sum [knee_residual $errors $currents $gm $limit $side [expr {exp($second)}]]
        }
    }
    set knee [expr {exp(0.5 * ($low + $high))}]
    if {$knee < 1.01 || $knee > 29.0} {
        error "knee on side $side runs to the end of its range ([format %.3f $knee])"
    }
    return $knee
}

# Model curve at each error of the sweep
proc params::saturated_curve {errors gm source source_knee sink sink_knee} {
    set currents {}
    foreach error $errors {
        if {$error >= 0} {
            lappend currents [saturate [expr {$gm * $error}] $source $source_knee]
        } else {
            lappend currents [saturate [expr {$gm * $error}] $sink $sink_knee]
        }
    }
    return $currents
}

# ----------------------------------------------------------------------------
# Divider trim rule
# ----------------------------------------------------------------------------
# Tap ratios by select index. The output rises with the signed code, so the
# ratio must fall from sel0 to sel15. Returns the ratio at code 0 (sel8)
# and the mean step per code.

proc params::trim_rule {ratios} {
    if {[llength $ratios] != 16} {
        error "divider needs 16 tap ratios, got [llength $ratios]"
    }
    for {set tap 1} {$tap < 16} {incr tap} {
        if {[lindex $ratios $tap] >= [lindex $ratios [expr {$tap - 1}]]} {
            error "tap ratio does not fall from sel[expr {$tap - 1}] to sel$tap"
        }
    }
    set step [expr {([lindex $ratios 0] - [lindex $ratios 15]) / 15.0}]
    return [list [lindex $ratios 8] $step]
}

# ----------------------------------------------------------------------------
# Reference filter bypass
# ----------------------------------------------------------------------------
# The bypass gate byp_b is low while the switch across R_nr is closed. A
# ramp of the compared difference (the pin against ref, or fb against ref)
# is written with the gate as "time difference time gate". Where the gate
# crosses half the supply, the difference (interpolated) is a threshold: a
# falling gate closes the switch, a rising one opens it.

# Edges of the gate in time order, each {close|open difference}
proc params::bypass_edges {path supply} {
    if {![string is double -strict $supply] || $supply <= 0} {
        error "supply '$supply' is not a positive number"
    }
    set half [expr {0.5 * $supply}]
    set edges {}
    set last {}
    foreach row [wrdata_pairs $path bypass] {
        lassign $row time difference gate
        if {$last ne ""} {
            lassign $last last_time last_difference last_gate
            if {$time <= $last_time} {
                error "bypass samples are not in time order at $time"
            }
            if {($last_gate - $half) * ($gate - $half) < 0} {
                set share [expr {($half - $last_gate) / ($gate - $last_gate)}]
                lappend edges [list [expr {$gate < $last_gate ? "close" : "open"}] \
                    [expr {$last_difference + $share * ($difference - $last_difference)}]]
            }
        }
        set last $row
    }
    if {[llength $edges] == 0} {
        error "bypass gate in $path never crosses [format %g $half] V"
    }
    return $edges
}

# Thresholds on one side (1 for a positive difference, -1 for a negative
# one), as magnitudes {close open}: the first closing edge, and the last
# opening edge, past any chatter as the switch lets go
proc params::bypass_thresholds {edges side} {
    if {$side != 1 && $side != -1} {
        error "side must be 1 or -1, got '$side'"
    }
    set close {}
    set open {}
    foreach edge $edges {
        lassign $edge kind difference
        if {$side * $difference <= 0} {
            continue
        }
        if {$kind eq "close" && $close eq ""} {
            set close [expr {abs($difference)}]
        } elseif {$kind eq "open" && $close ne ""} {
            set open [expr {abs($difference)}]
        }
    }
    if {$close eq ""} {
        error "bypass never closes on side $side"
    }
    if {$open eq ""} {
        error "bypass never opens again on side $side"
    }
    return [list $close $open]
}

# Window thresholds of the wider side, which leaves the larger residual on
# C_nr for R_nr to settle
proc params::window_thresholds {edges} {
    set above [bypass_thresholds $edges 1]
    set below [bypass_thresholds $edges -1]
    if {[lindex $below 0] > [lindex $above 0]} {
        return $below
    }
    return $above
}

# ----------------------------------------------------------------------------
# Worst difference of two curves
# ----------------------------------------------------------------------------
# Returns the largest absolute difference and its index.

proc params::worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "curves differ in length: [llength $first] and [llength $second]"
    }
    set worst -1.0
    set where -1
    set index 0
    foreach a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $worst} {
            set worst $difference
            set where $index
        }
        incr index
    }
    return [list $worst $where]
}

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
# Writes the include file that the model testbenches read: the supply of
# the corner and one .name(value) a parameter.

proc params::write_include {path supply parameters} {
    set lines [list "// generated by model/model_bench.tcl from the block testbenches" \
                   "`define LODEN_VDD $supply"]
    set assignments {}
    dict for {name value} $parameters {
        lappend assignments [format ".%s(%.9g)" $name $value]
    }
    lappend lines "`define LODEN_PARAMS [join $assignments {, }]"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
