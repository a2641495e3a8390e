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

# Columns "time vdd time vout" as ngspice's wrdata writes them, kept where
# from <= time < to
proc params::read_tone {path from to} {
    set text [read_text $path]
    set times {}
    set supply {}
    set output {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "garbled tone line '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "garbled tone line '$line'"
            }
        }
        lassign $line time vdd time_again vout
        if {$time != $time_again} {
            error "tone columns out of step at '$line'"
        }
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
