# ----------------------------------------------------------------------------
# noise_budget.test  cases for the noise budget
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools noise_budget.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------------
# Known densities
# ----------------------------------------------------------------------------

test density-1ohm {4kT times 1 ohm at 300 K is 0.129 nV/rtHz} -body {
    format %.3f [expr {[noise_budget::density 1.0 300.0] * 1e9}]
} -result 0.129

test density-scales {a 4 kohm resistor has 64 times the density of 1 ohm} -body {
    near [noise_budget::density 4096.0 300.0] [expr {64 * [noise_budget::density 1.0 300.0]}] 1e-12
} -result 1

test equivalent-resistance-inverse {equivalent resistance undoes the density} -body {
    set power [expr {[noise_budget::density 2200.0 358.15] ** 2 * 99990.0}]
    format %.3f [noise_budget::equivalent_resistance $power 358.15 99990.0]
} -result 2200.000

# ----------------------------------------------------------------------------
# Summing
# ----------------------------------------------------------------------------

test two-equal-sources {two equal sources give the square root of 2} -body {
    set result [noise_budget::budget [case two_equal.txt] 300.0]
    set single [expr {sqrt(1e-10)}]
    format %.6f [expr {sqrt([dict get $result total]) / $single}]
} -result [format %.6f [expr {sqrt(2.0)}]]

test two-equal-one-group {both pair devices land in the pair group} -body {
    set result [noise_budget::budget [case two_equal.txt] 300.0]
    dict keys [dict get $result groups]
} -result pair

# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

test rank-either-order {unequal contributors rank alike in either input order} -body {
    set first [noise_budget::budget [case unequal_large_first.txt] 300.0]
    set last  [noise_budget::budget [case unequal_large_last.txt] 300.0]
    list [noise_budget::rank [dict get $first devices]] [noise_budget::rank [dict get $last devices]]
} -result {{x1.xcore.xea.xm1 x1.xcore.xdiv.xr3 rref} {x1.xcore.xea.xm1 x1.xcore.xdiv.xr3 rref}}

test rank-swapped-values {swapping the values swaps the ranking} -body {
    list [noise_budget::rank {a 4.0 b 1.0}] [noise_budget::rank {b 1.0 a 4.0}] \
         [noise_budget::rank {a 1.0 b 4.0}] [noise_budget::rank {b 4.0 a 1.0}]
} -result {{a b} {a b} {b a} {b a}}

test groups-mirror-not-pair {the second-stage mirror M10 is not taken for the pair device M1} -body {
    list [noise_budget::group_of x1.xcore.xea.xm1] [noise_budget::group_of x1.xcore.xea.xm10] \
         [noise_budget::group_of x1.xcore.xea.xrl2a]
} -result {pair second_stage_servo load}

test path-extracted {an extracted device keeps its own number} -body {
    list [noise_budget::device_path onoise_total_r.x1.xcore.xea.x22.x0.rbody] \
         [noise_budget::device_path onoise_total.m.x1.xcore.xea.x4.msky130_fd_pr__nfet_01v8_lvt] \
         [noise_budget::device_path onoise_total_r.x1.xcore.xdiv.xr3.x0.rhead] \
         [noise_budget::device_path onoise_total_rref]
} -result {x1.xcore.xea.x22 x1.xcore.xea.x4 x1.xcore.xdiv.xr3 rref}

test groups-extracted {devices numbered by extraction form their own group} -body {
    list [noise_budget::group_of x1.xcore.xea.x41] [noise_budget::group_of x1.xcore.xea.x0.x0] \
         [noise_budget::group_of x1.xcore.xea.xm10] [noise_budget::group_of x1.xcore.xea.xrs9]
} -result {drawn_amplifier drawn_amplifier second_stage_servo second_stage_servo}

test groups-feed-forward {the feed-forward branch is its own group, apart from the second stage and the bias} -body {
    list [noise_budget::group_of x1.xcore.xea.xmsx] [noise_budget::group_of x1.xcore.xea.xrsn] \
         [noise_budget::group_of x1.xcore.xea.xmrgb] [noise_budget::group_of x1.xcore.xea.xrs10] \
         [noise_budget::group_of x1.xcore.xbias.xm3] [noise_budget::group_of x1.xcore.xbias.x12]
} -result {feed_forward feed_forward feed_forward second_stage_servo bias_and_trim bias_and_trim}

test groups-reference-filter {the reference filter and the bench's noisy reference are one group, the 1 kohm stays with the divider} -body {
    list [noise_budget::group_of x1.xcore.xref.xmr1] [noise_budget::group_of x1.xcore.xref.x7] \
         [noise_budget::group_of rnoise_ref] [noise_budget::group_of rref]
} -result {reference_filter reference_filter reference_filter divider}

test report-group-noise {each group's output noise is printed in uVrms: 4e-10 V^2 is 20 uVrms} -body {
    noise_budget::report [noise_budget::budget [case unequal_large_first.txt] 300.0]
} -match glob -output {*vn_divider_uvrms = 20.0000*}

test groups-divider {the divider and the reference resistor share one group} -body {
    set result [noise_budget::budget [case unequal_large_first.txt] 300.0]
    format %.3e [dict get $result groups divider]
} -result 4.000e-10

# ----------------------------------------------------------------------------
# Referral through the closed-loop gain
# ----------------------------------------------------------------------------

test refer-known {1.3e-9 V^2 at the output is 23.17 uVrms at the reference} -body {
    set result [noise_budget::budget [case unequal_large_first.txt] 300.0]
    format %.2f [expr {sqrt([dict get $result input]) * 1e6}]
} -result 23.17

test refer-swapped-gain {a swapped gain misses the known input noise} -body {
    noise_budget::budget [case gain_swapped.txt] 300.0
} -returnCodes error -match glob -result {closed-loop gain 0.6427 is below 1*}

test refer-swapped-product {multiplying by the gain would read 4 times high} -body {
    set wrong [expr {1.3e-9 * 1.556 * 1.556}]
    near [noise_budget::refer_to_input 1.3e-9 1.556] $wrong 0.5
} -result 0

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

test missing-file {a missing noise file fails} -body {
    noise_budget::budget [case no_such_noise_file.txt] 300.0
} -returnCodes error -match glob -result {noise file * does not exist}

test garbled-line {a garbled line fails} -body {
    noise_budget::budget [case garbled.txt] 300.0
} -returnCodes error -match glob -result {*unparsed line*}

test missing-total {a file without the simulator's total fails} -setup {
    set path [makeFile "closed_loop_gain = 1.556\nf_low = 10\nf_high = 100000\n" no_total.txt]
} -body {
    noise_budget::budget $path 300.0
} -cleanup {
    removeFile no_total.txt
} -returnCodes error -match glob -result {*has no onoise_total}

test command-fails {the command exits non-zero on a missing file} -body {
    set script [file join $::here .. tools noise_budget.tcl]
    list [catch {exec tclsh $script -file [case no_such_noise_file.txt] -temp 27} message] \
         [string match "*does not exist*" $message]
} -result {1 1}

cleanupTests
