# ----------------------------------------------------------------------------
# flow.test  cases for the figures of the OpenROAD flow
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# Log folder of a run, with the flow's own file names
proc run_folder {finish route} {
    set folder [makeDirectory flow_run]
    file copy -force [case $finish] [file join $folder 6_report.json]
    file copy -force [case $route] [file join $folder 5_2_route.json]
    return $folder
}

# Exit status and every line of the command, stdout and stderr together
proc command {folder} {
    set script [file join $::here .. flow flow.tcl]
    set status [catch {exec tclsh $script -logs $folder 2>@1} output]
    return [list $status $output]
}

# ----------------------------------------------------------------------------
# Known run
# ----------------------------------------------------------------------------

test known-figures {a finished run gives its worst slacks and final violations} -body {
    flow::figures [case flow_finish.json] [case flow_route.json]
} -result {setup 9.81903 hold 8.42979 violations 3}

test known-report {the figures are printed as three name = value lines} -body {
    flow::report [flow::figures [case flow_finish.json] [case flow_route.json]]
} -output "setup_slack_ns = 9.8190\nhold_slack_ns = 8.4298\nroute_violations = 3\n"

test known-command {the command prints the figures of a log folder} -setup {
    set folder [run_folder flow_finish.json flow_route.json]
} -body {
    command $folder
} -cleanup {
    removeDirectory flow_run
} -result {0 {setup_slack_ns = 9.8190
hold_slack_ns = 8.4298
route_violations = 3}}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

test worst-either-corner {the lower slack wins whichever corner holds it} -body {
    set slow_worse {
        finish__timing__setup__ws__corner:slow -0.25
        finish__timing__setup__ws__corner:fast  0.40
        finish__timing__setup__ws              -0.25
    }
    set fast_worse {
        finish__timing__setup__ws              -0.25
        finish__timing__setup__ws__corner:fast -0.25
        finish__timing__setup__ws__corner:slow  0.40
    }
    list [flow::worst_slack $slow_worse setup {slow fast} case] \
         [flow::worst_slack $slow_worse setup {fast slow} case] \
         [flow::worst_slack $fast_worse setup {slow fast} case] \
         [flow::worst_slack $fast_worse setup {fast slow} case]
} -result {-0.25 -0.25 -0.25 -0.25}

test worst-hold-and-setup-apart {setup and hold each take their own worst corner} -body {
    set timing [flow::read_metrics [case flow_finish.json]]
    list [flow::worst_slack $timing setup {fast slow} case] \
         [flow::worst_slack $timing hold {fast slow} case]
} -result {9.81903 8.42979}

test corners-disagree {corner slacks that miss the flow's worst slack fail} -body {
    flow::worst_slack {
        finish__timing__hold__ws__corner:slow 0.30
        finish__timing__hold__ws__corner:fast 0.20
        finish__timing__hold__ws              0.05
    } hold {slow fast} case
} -returnCodes error -match glob -result {*worst hold slack of 0.05 ns, the corners 0.20 ns}

test unconstrained {a corner with no constrained path fails} -body {
    flow::worst_slack {
        finish__timing__setup__ws__corner:slow 1e+30
        finish__timing__setup__ws__corner:fast 1e+30
        finish__timing__setup__ws              1e+30
    } setup {slow fast} case
} -returnCodes error -match glob -result {*no constrained setup path at the slow corner}

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test missing-file {a missing metrics file fails} -body {
    flow::figures [case no_such_report.json] [case flow_route.json]
} -returnCodes error -match glob -result {metrics file * does not exist}

test garbled-file {a truncated metrics file fails} -body {
    flow::figures [case flow_garbled.json] [case flow_route.json]
} -returnCodes error -match glob -result {*is not a JSON object}

test missing-corner {a finish report without the fast corner fails} -setup {
    set path [makeFile {{"finish__timing__setup__ws": 1.0, "finish__timing__setup__ws__corner:slow": 1.0}} slow_only.json]
} -body {
    flow::worst_slack [flow::read_metrics $path] setup {slow fast} $path
} -cleanup {
    removeFile slow_only.json
} -returnCodes error -match glob -result {*has no finish__timing__setup__ws__corner:fast}

test text-slack {a slack given as text fails} -body {
    flow::worst_slack {
        finish__timing__setup__ws__corner:slow N/A
        finish__timing__setup__ws__corner:fast 1.0
        finish__timing__setup__ws              1.0
    } setup {slow fast} case
} -returnCodes error -match glob -result {*gives finish__timing__setup__ws__corner:slow as N/A, not a number}

test fractional-violations {a violation count that is not a whole number fails} -setup {
    set path [makeFile {{"detailedroute__route__drc_errors": 2.5}} fraction.json]
} -body {
    flow::figures [case flow_finish.json] $path
} -cleanup {
    removeFile fraction.json
} -returnCodes error -match glob -result {*gives 2.5 routing violations}

test command-no-figures {the command prints no figure and exits non-zero on a garbled file} -setup {
    set folder [run_folder flow_finish.json flow_garbled.json]
} -body {
    lassign [command $folder] status output
    list $status [regexp {=} $output] [string match "*is not a JSON object*" $output]
} -cleanup {
    removeDirectory flow_run
} -result {1 0 1}

test command-missing-run {the command fails on a folder with no run} -body {
    lassign [command [case no_such_run]] status output
    list $status [regexp {=} $output]
} -result {1 0}

cleanupTests
