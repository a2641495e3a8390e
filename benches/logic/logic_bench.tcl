#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_bench.tcl  trim logic testbenches on RTL and gates
# ----------------------------------------------------------------------------

namespace eval logic_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Design sources after the binding, and Icarus defines, of each netlist
    variable netlists {
        rtl   {rtl/loden_trim.sv}
        gates {build/trim/loden_trim.v CELLS/primitives.v CELLS/sky130_fd_sc_hd.v}
    }
    variable defines {
        rtl   {}
        gates {-DFUNCTIONAL -DUNIT_DELAY=#1}
    }

    variable benches {
        function benches/logic/loden_trim_tb.sv
        reset    benches/logic/loden_trim_reset_tb.sv
    }
}

# ----------------------------------------------------------------------------
# Count lines
# ----------------------------------------------------------------------------

# Values of "name = integer" lines in a simulation log
proc logic_bench::read_counts {path names} {
    if {![file exists $path]} {
        error "log $path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set counts [dict create]
    set lineno 0
    foreach line $lines {
        incr lineno
        set line [string trim $line]
        foreach name $names {
            if {![regexp "^$name\\M" $line]} {
                continue
            }
            if {![regexp "^$name *= *(\[0-9\]+)\$" $line -> value]} {
                error "$path:$lineno: garbled count line: $line"
            }
            if {[dict exists $counts $name]} {
                error "$path:$lineno: second $name line"
            }
            dict set counts $name [scan $value %d]
        }
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "log $path has no $name line"
        }
    }
    return $counts
}

# Figures summed over the function and reset logs
proc logic_bench::totals {function_logs reset_logs} {
    set failures 0
    foreach path $function_logs {
        set counts [read_counts $path {checks failures}]
        if {[dict get $counts checks] == 0} {
            error "log $path ran no checks"
        }
        incr failures [dict get $counts failures]
    }
    set unknowns 0
    foreach path $reset_logs {
        set counts [read_counts $path {cases unknowns}]
        if {[dict get $counts cases] == 0} {
            error "log $path ran no cases"
        }
        incr unknowns [dict get $counts unknowns]
    }
    return [dict create failures $failures reset_unknowns $unknowns]
}

# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

# Compiles and runs one bench on one netlist, and returns its log
proc logic_bench::simulate {work netlist bench} {
    variable root
    variable netlists
    variable defines
    variable benches
    global env

    if {[info exists env(PDK_ROOT)]} {
        set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    } else {
        set cells /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    }
    set sources [list [dict get $benches $bench] benches/logic/${netlist}_dut.sv]
    foreach source [dict get $netlists $netlist] {
        lappend sources [string map [list CELLS $cells] $source]
    }
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            error "$path does not exist"
        }
        lappend paths $path
    }

    set name      ${netlist}_$bench
    set program   [file join $work $name.vvp]
    set build_log [file join $work ${name}_compile.log]
    set run_log   [file join $work $name.log]
    file delete $program $run_log

    set command [list iverilog -g2012 {*}[dict get $defines $netlist] -o $program {*}$paths]
    set channel [open $build_log w]
    puts $channel $command
    close $channel
    if {[catch {exec {*}$command >>& $build_log}]} {
        error "compile of $name failed, see $build_log"
    }
    if {[catch {exec vvp -n $program >& $run_log}]} {
        error "simulation of $name failed, see $run_log"
    }
    return $run_log
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc logic_bench::main {argv} {
    global env
    set work ""
    foreach {option value} $argv {
        switch -- $option {
            -dir { set work $value }
            default { error "usage: logic_bench.tcl ?-dir FOLDER?" }
        }
    }
    if {$work eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "no -dir given and SIGNOFF_DIR is not set"
        }
        set work $env(SIGNOFF_DIR)
    }
    file mkdir $work
    set work [file normalize $work]

    set function_logs {}
    set reset_logs {}
    foreach netlist {rtl gates} {
        lappend function_logs [simulate $work $netlist function]
        lappend reset_logs [simulate $work $netlist reset]
    }

    set figures [totals $function_logs $reset_logs]
    puts "failures = [dict get $figures failures]"
    puts "reset_unknowns = [dict get $figures reset_unknowns]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
