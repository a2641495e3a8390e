#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise_budget.tcl  output noise budget by contributor
# ----------------------------------------------------------------------------

namespace eval noise_budget {
    variable boltzmann 1.380649e-23

    # Contributor groups, first match wins. Device paths are matched without
    # the analysis prefix, for example x1.xcore.xea.xm1. Magic numbers the
    # devices of an extracted amplifier (x0, x1, ...), so the drawn amplifier
    # is one group there, and the groups inside it are filled only by a
    # schematic run.
    variable groups {
        pair                {*xea.xm1 *xea.xm2}
        load                {*xea.xrl*}
        drawn_amplifier     {*xea.x[0-9]*}
        feed_forward        {*xea.xcx* *xea.xmcg *xea.xmrg* *xea.xmlv* *xea.xrzg *xea.xmcz
                             *xea.xms[xnr]* *xea.xrs[xnr] *xea.xmoff*}
        second_stage_servo  {*xea.*}
        reference_filter    {*xref.* rnoise_ref*}
        divider             {*xdiv.* rref*}
        bias_and_trim       {*xbias.* *xtrim.*}
        pass_and_rest       {*}
    }
}


# Real-valued counterpart of dict incr
proc noise_budget::add_to {dictName key amount} {
    upvar 1 $dictName store
    if {[dict exists $store $key]} {
        dict set store $key [expr {[dict get $store $key] + $amount}]
    } else {
        dict set store $key [expr {double($amount)}]
    }
}

# ----------------------------------------------------------------------------
# Physics
# ----------------------------------------------------------------------------

# Voltage noise density of a resistor, V/rtHz
proc noise_budget::density {ohms kelvin} {
    variable boltzmann
    return [expr {sqrt(4.0 * $boltzmann * $kelvin * $ohms)}]
}

# Resistor whose thermal noise over the band equals the given power
proc noise_budget::equivalent_resistance {power kelvin band_hz} {
    variable boltzmann
    return [expr {$power / (4.0 * $boltzmann * $kelvin * $band_hz)}]
}

# Uncorrelated powers add
proc noise_budget::total_power {powers} {
    set sum 0.0
    foreach power $powers {
        set sum [expr {$sum + $power}]
    }
    return $sum
}

# Output power referred to the reference input through the closed-loop gain
proc noise_budget::refer_to_input {power gain} {
    if {$gain < 1.0} {
        error "closed-loop gain $gain is below 1: a regulator's gain from its reference is 1/beta, so the gain is inverted or garbled"
    }
    return [expr {$power / ($gain * $gain)}]
}

# Names ordered by falling power, ties by name
proc noise_budget::rank {contributions} {
    set pairs {}
    dict for {name power} $contributions {
        lappend pairs [list $name $power]
    }
    set pairs [lsort -index 0 -ascii $pairs]
    set pairs [lsort -index 1 -real -decreasing $pairs]
    return [lmap pair $pairs {lindex $pair 0}]
}

# ----------------------------------------------------------------------------
# Reading the simulator's file
# ----------------------------------------------------------------------------

# Lines of "name = value" from ngspice's print and echo
proc noise_budget::read_file {path} {
    if {![file exists $path]} {
        error "noise file $path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set lineno 0
    foreach line $lines {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp "^(\[^ =\]+) *= *($number)\$" $line -> name value]} {
            error "$path:$lineno: unparsed line: $line"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "noise file $path holds no values"
    }
    return $values
}

# Integrated output power of each device, V^2
#
# ngspice names a device's total onoise_total.m.PATH (MOS) or
# onoise_total_r.PATH (resistors, bench resistors onoise_total_rNAME), and
# adds its generators (.id, .1overf, _thermal) under longer names. An entry
# that extends another entry is one of its generators and is dropped.
proc noise_budget::device_powers {values} {
    set totals {}
    dict for {name value} $values {
        if {[string match onoise_total?* $name]} {
            lappend totals $name
        }
    }
    set totals [lsort $totals]

    set devices [dict create]
    foreach name $totals {
        set parent 0
        foreach other $totals {
            if {$other ne $name && [string length $other] < [string length $name]
                && [string first $other $name] == 0
                && [string index $name [string length $other]] in {. _}} {
                set parent 1
                break
            }
        }
        if {$parent} {
            continue
        }
        set path [device_path $name]
        add_to devices $path [dict get $values $name]
    }
    return $devices
}

# Instance path of a device from its ngspice noise name
proc noise_budget::device_path {name} {
    set path [string range $name [string length onoise_total] end]
    set path [string trimleft $path ._]
    set kind ""
    regexp {^([a-z])\.(.*)$} $path -> kind path

    # The kit's devices are subcircuits holding one primitive, and the
    # poly resistors a numbered instance with head and body. Only that one
    # level is taken off, because an extracted device is itself numbered.
    set parts [split $path .]
    if {[llength $parts] > 1} {
        set parts [lrange $parts 0 end-1]
        if {$kind eq "r" && [llength $parts] > 1 && [regexp {^x[0-9]+$} [lindex $parts end]]} {
            set parts [lrange $parts 0 end-1]
        }
    }
    return [join $parts .]
}

proc noise_budget::group_of {path} {
    variable groups
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {
                return $group
            }
        }
    }
    return other
}

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

proc noise_budget::budget {path kelvin} {
    set values [read_file $path]
    foreach key {onoise_total closed_loop_gain f_low f_high} {
        if {![dict exists $values $key]} {
            error "noise file $path has no $key"
        }
    }
    set gain [dict get $values closed_loop_gain]
    set band [expr {[dict get $values f_high] - [dict get $values f_low]}]
    if {$band <= 0} {
        error "noise file $path has an empty band"
    }

    set devices [device_powers $values]
    if {[dict size $devices] == 0} {
        error "noise file $path has no device contributions"
    }
    set total [total_power [dict values $devices]]
    set simulated [dict get $values onoise_total]
    if {abs($total - $simulated) > 0.01 * $simulated} {
        error "device contributions sum to $total V^2, the simulator's total is $simulated V^2"
    }

    set shares [dict create]
    dict for {device power} $devices {
        set group [group_of $device]
        add_to shares $group $power
    }

    return [dict create gain $gain band $band kelvin $kelvin total $total \
        input [refer_to_input $total $gain] devices $devices groups $shares]
}

proc noise_budget::report {result} {
    set gain   [dict get $result gain]
    set band   [dict get $result band]
    set kelvin [dict get $result kelvin]
    set total  [dict get $result total]

    puts [format "vn_sum_uvrms = %.4f" [expr {sqrt($total) * 1e6}]]
    puts [format "vn_input_uvrms = %.4f" [expr {sqrt([dict get $result input]) * 1e6}]]
    puts [format "closed_loop_gain = %.5f" $gain]
    puts [format "req_total_ohm = %.1f" [equivalent_resistance [dict get $result input] $kelvin $band]]

    dict for {group power} [dict get $result groups] {
        set input [refer_to_input $power $gain]
        puts [format "share_%s_pct = %.2f" $group [expr {100.0 * $power / $total}]]
        puts [format "vn_%s_uvrms = %.4f" $group [expr {sqrt($power) * 1e6}]]
        puts [format "req_%s_ohm = %.1f" $group [equivalent_resistance $input $kelvin $band]]
    }

    set devices [dict get $result devices]
    set place 0
    puts "# rank  device                                   share   Req at the reference input"
    foreach device [lrange [rank $devices] 0 14] {
        incr place
        set power [dict get $devices $device]
        puts [format "# %4d  %-40s %5.1f%%  %.4g ohm" $place $device \
            [expr {100.0 * $power / $total}] \
            [equivalent_resistance [refer_to_input $power $gain] $kelvin $band]]
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc noise_budget::main {argv} {
    global env
    set path ""
    set celsius ""
    foreach {option value} $argv {
        switch -- $option {
            -file { set path $value }
            -temp { set celsius $value }
            default { error "usage: noise_budget.tcl ?-file PATH? ?-temp CELSIUS?" }
        }
    }
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "no -file given and SIGNOFF_DIR is not set"
        }
        set path [file join $env(SIGNOFF_DIR) noise_contrib.txt]
    }
    if {$celsius eq ""} {
        if {![info exists env(SIGNOFF_TEMP)]} {
            error "no -temp given and SIGNOFF_TEMP is not set"
        }
        set celsius $env(SIGNOFF_TEMP)
    }
    report [budget $path [expr {$celsius + 273.15}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise_budget::main $argv} message]} {
        puts stderr "noise_budget: $message"
        exit 1
    }
}
