# ----------------------------------------------------------------------------
# logic.test  cases for the trim logic count reader
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic logic_bench.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# ----------------------------------------------------------------------------
# Known counts
# ----------------------------------------------------------------------------

test counts-function {the function log gives its checks and failures} -body {
    logic_bench::read_counts [case logic_function.txt] {checks failures}
} -result {checks 129 failures 2}

test counts-reset {the reset log gives its cases and unknown bits} -body {
    logic_bench::read_counts [case logic_reset.txt] {cases unknowns}
} -result {cases 256 unknowns 3}

test totals-sum {figures sum over the RTL and gate logs} -body {
    logic_bench::totals [list [case logic_function.txt] [case logic_function.txt]] \
        [list [case logic_reset.txt] [case logic_reset.txt]]
} -result {failures 4 reset_unknowns 6}

test counts-no-equals-space {a count without spaces round the equals sign is read} -setup {
    set path [makeFile "checks=129\nfailures=0\n" tight.log]
} -body {
    logic_bench::read_counts $path {checks failures}
} -cleanup {
    removeFile tight.log
} -result {checks 129 failures 0}

# ----------------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------------

test garbled-count {a garbled count line fails} -body {
    logic_bench::read_counts [case logic_garbled.txt] {checks failures}
} -returnCodes error -match glob -result {*garbled count line: failures = 2 of 129}

test negative-count {a negative count fails} -setup {
    set path [makeFile "checks = 129\nfailures = -1\n" negative.log]
} -body {
    logic_bench::read_counts $path {checks failures}
} -cleanup {
    removeFile negative.log
} -returnCodes error -match glob -result {*garbled count line*}

test missing-log {a missing log fails} -body {
    logic_bench::totals [list [case no_such_logic.txt]] [list [case logic_reset.txt]]
} -returnCodes error -match glob -result {log * does not exist}

test missing-count {a log without its failures line fails} -setup {
    set path [makeFile "checks = 129\n" cut_short.log]
} -body {
    logic_bench::read_counts $path {checks failures}
} -cleanup {
    removeFile cut_short.log
} -returnCodes error -match glob -result {*has no failures line}

test repeated-count {a second failures line fails} -setup {
    set path [makeFile "checks = 129\nfailures = 0\nfailures = 3\n" twice.log]
} -body {
    logic_bench::read_counts $path {checks failures}
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*second failures line}

test no-checks {a bench that ran no checks fails} -setup {
    set path [makeFile "checks = 0\nfailures = 0\n" empty_run.log]
} -body {
    logic_bench::totals [list $path] {}
} -cleanup {
    removeFile empty_run.log
} -returnCodes error -match glob -result {*ran no checks}

test command-fails {the command exits non-zero and prints no figure without a folder} -body {
    set script [file join $::here .. benches logic logic_bench.tcl]
    set status [catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output]
    list $status [regexp {=} $output]
} -result {1 0}

cleanupTests
