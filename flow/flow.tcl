#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl  stock OpenROAD flow on loden_trim and its figures
# ----------------------------------------------------------------------------

package require json

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable logs    logs/sky130hd/loden_trim/base
}

# ----------------------------------------------------------------------------
# Running the flow
# ----------------------------------------------------------------------------

proc flow::run {work} {
    variable root
    global env

    set flow_home /opt/orfs/flow
    if {[info exists env(FLOW_HOME)]} {
        set flow_home $env(FLOW_HOME)
    }

    # Stale results from an earlier run must not be read as this run's
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    # The flow's make must not inherit the options of a calling make
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }

    set log [file join $work flow.log]
    set command [list make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$command >& $log}]
    cd $here
    if {$failed} {
        error "the flow failed, see $log"
    }
}

# ----------------------------------------------------------------------------
# Reading the flow's metrics
# ----------------------------------------------------------------------------

proc flow::read_metrics {path} {
    if {![file exists $path]} {
        error "metrics file $path does not exist"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel

    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"
        || [catch {json::json2dict $text} metrics]} {
        error "metrics file $path is not a JSON object"
    }
    return $metrics
}

proc flow::number {metrics key path} {
    if {![dict exists $metrics $key]} {
        error "metrics file $path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "metrics file $path gives $key as $value, not a number"
    }
    return $value
}

# Worst of the corners' own slacks for setup or hold
proc flow::worst_slack {metrics check corners path} {
    set worst ""
    foreach corner $corners {
        set slack [number $metrics finish__timing__${check}__ws__corner:$corner $path]

        # OpenSTA reports an unbounded slack (1e30) where no path is constrained
        if {$slack >= 1e20} {
            error "metrics file $path has no constrained $check path at the $corner corner"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }

    # A different worst over all of the flow's corners means that it timed a
    # corner that is not read here
    set overall [number $metrics finish__timing__${check}__ws $path]
    if {abs($overall - $worst) > 0.001} {
        error "metrics file $path gives a worst $check slack of $overall ns, the corners $worst ns"
    }
    return $worst
}

proc flow::figures {finish route} {
    variable corners
    set timing [read_metrics $finish]
    set routing [read_metrics $route]

    set violations [number $routing detailedroute__route__drc_errors $route]
    if {![string is entier -strict $violations] || $violations < 0} {
        error "metrics file $route gives $violations routing violations"
    }

    return [dict create \
        setup [worst_slack $timing setup $corners $finish] \
        hold [worst_slack $timing hold $corners $finish] \
        violations $violations]
}

proc flow::report {figures} {
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold]]
    puts [format "route_violations = %d" [dict get $figures violations]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# -work DIR runs the flow there (default $SIGNOFF_DIR, else build/flow), and
# -logs DIR only reads the figures of a finished run's log folder.

proc flow::main {argv} {
    variable root
    variable logs
    global env

    set work ""
    set folder ""
    foreach {option value} $argv {
        switch -- $option {
            -work { set work $value }
            -logs { set folder $value }
            default { error "usage: flow.tcl ?-work DIR? ?-logs DIR?" }
        }
    }

    if {$folder eq ""} {
        if {$work eq "" && [info exists env(SIGNOFF_DIR)]} {
            set work $env(SIGNOFF_DIR)
        } elseif {$work eq ""} {
            set work [file join $root build flow]
        }
        set work [file normalize $work]
        run $work
        set folder [file join $work $logs]
    }

    report [figures [file join $folder 6_report.json] [file join $folder 5_2_route.json]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
