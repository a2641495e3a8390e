#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl  benches at the crossings outside the five corners
# ----------------------------------------------------------------------------

set root      [file normalize [file join [file dirname [info script]] ..]]
set work      build/crossings
set output    doc/crossings.rst
set cores     [exec nproc]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# name  process  vdd  temp  passives

set crossings {
    ff_cold_hv      ff  1.95  -40  typical
    ff_hot_lv       ff  1.7    85  typical
    ss_cold_hv      ss  1.95  -40  typical
    sf_hot_lv       sf  1.7    85  typical
    sf_cold_hv      sf  1.95  -40  typical
    fs_cold_hv      fs  1.95  -40  typical
    ss_cold_low_rc  ss  1.7   -40  low
    sf_cold_low_rc  sf  1.7   -40  low
    ff_hot_high_rc  ff  1.95   85  high
}

set corners {tt ss_cold ss_hot ff_hot fs_hot}

set benches {regulation noise dropout stability psrr loadstep startup refstart quiescent trim}

# Cases outside the specification's load step, held to the load step's limit
set extra_benches {release supply_ramp}
set extra_config {
[[bench]]
name = "release"
deck = "benches/extra/release.sp"

[[bench]]
name = "supply_ramp"
deck = "benches/extra/supply_ramp.sp"
as_printed = ["ramp_overshoot_mv", "ramp_settle_us"]

[[spec]]
name   = "release_overshoot"
figure = "release.release_overshoot_mv"
max    = 250
unit   = "mV"
about  = "Overshoot, load release 5 mA to 50 uA in 1 us (load step limit)"

[[spec]]
name   = "release_settling"
figure = "release.release_settle_us"
max    = 10
unit   = "us"
about  = "Settling to 1% after the load release (load step limit)"

[[spec]]
name   = "ramp_overshoot"
figure = "supply_ramp.ramp_overshoot_mv"
max    = 250
unit   = "mV"
about  = "Output overshoot, supply ramp 0 to vdd in 100, 10 or 2 us, enable high (load step limit)"

[[spec]]
name   = "ramp_settling"
figure = "supply_ramp.ramp_settle_us"
max    = 20
unit   = "us"
about  = "Output within 1% after a supply ramp of 100, 10 or 2 us ends, enable high (start-up limit)"
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rows of signoff's own table.md, as lists of cells
proc table_rows {path} {
    if {![file exists $path]} {
        error "no table at $path: the run did not finish"
    }
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {![string match "|*|" $line] || [string match "|---*" $line]} {
            continue
        }
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq "Row"} {
            continue
        }
        if {[llength $cells] != 8} {
            error "unexpected line in $path: $line"
        }
        lappend rows $cells
    }
    if {[llength $rows] == 0} {
        error "no rows in $path"
    }
    return $rows
}

# signoff sim exits non-zero where a row is missed or not measured, which
# its table records, so only a run that left no table is an error.
proc run_corner {config corner names out} {
    global cores
    set log $out.log
    file delete -force $out
    if {[catch {exec signoff sim $config {*}$names --corner $corner \
                    -j $cores --samples 0 --out $out >& $log}]} {
        puts "crossings: signoff sim reported a failure at $corner, see $log"
    }
    return [table_rows [file join $out spec table.md]]
}

# ----------------------------------------------------------------------------
# Configuration with the crossings added
# ----------------------------------------------------------------------------

cd $root
file mkdir $work

set commit [string trim [exec git rev-parse --short HEAD]]
set dirty  [string trim [exec git status --porcelain --untracked-files=no]]
set commit_text $commit
if {$dirty ne ""} {
    append commit_text " with uncommitted changes"
}

set limits [read_text signoff/loden.limits.toml]
foreach {name process vdd temp passives} $crossings {
    append limits "\n\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\"\n"
    append limits "vdd     = $vdd\ntemp    = $temp\n"
    if {$passives ne "typical"} {
        append limits "res     = \"$passives\"\ncap     = \"$passives\"\n"
    }
}
write_text $work/crossings.limits.toml $limits

set config [read_text signoff/loden.toml]
set include {include = "signoff/loden.limits.toml"}
if {[string first $include $config] < 0} {
    error "signoff/loden.toml does not include signoff/loden.limits.toml"
}
set config [string map [list $include "include = \"$work/crossings.limits.toml\""] $config]
append config $extra_config
write_text $work/loden.toml $config

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set crossing_names [lmap {name process vdd temp passives} $crossings {set name}]

foreach corner $crossing_names {
    puts "crossings: $corner"
    set results($corner) [run_corner $work/loden.toml $corner \
                              [concat $benches $extra_benches] $work/$corner]
}
foreach corner $corners {
    puts "extra cases: $corner"
    set extra($corner) [run_corner $work/loden.toml $corner \
                            $extra_benches $work/extra_$corner]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Worst value of each row at each corner, marked where signoff judged it missed
proc collect {resultName corners} {
    upvar 1 $resultName results
    set order {}
    foreach corner $corners {
        foreach cells $results($corner) {
            lassign $cells about limit worst unit where least greatest status
            if {![info exists limits($about)]} {
                lappend order $about
                set limits($about) "$limit $unit"
            }
            if {[string match "met*" $status]} {
                set cell($about,$corner) $worst
            } elseif {[string match "missed*" $status]} {
                set cell($about,$corner) "$worst (missed)"
            } else {
                set cell($about,$corner) "$worst ($status)"
            }
        }
    }
    set table {}
    foreach about $order {
        set row [list $about $limits($about)]
        foreach corner $corners {
            if {[info exists cell($about,$corner)]} {
                lappend row $cell($about,$corner)
            } else {
                lappend row "not run"
            }
        }
        lappend table $row
    }
    return $table
}

proc list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach value $row {
            append text [expr {$first ? "   * - " : "     - "}] $value \n
            set first 0
        }
    }
    return $text
}

set crossing_rows {}
foreach {name process vdd temp passives} $crossings {
    lappend crossing_rows [list $name $process "$vdd V" "$temp C" $passives]
}

set text ".. ---------------------------------------------------------------------------
.. crossings.rst  Loden at the crossings outside the five corners
.. ---------------------------------------------------------------------------
.. Generated by tools/crossings.tcl (make crossings). Do not edit.

=========================
Loden at the crossings
=========================

1. Runs
=======

The figures below come from \`\`make crossings\`\` on commit $commit_text.
It ran \`\`signoff sim\`\` once for each crossing, with the crossing
added to a copy of the locked corners, on every regulator testbench and on
two cases outside the specified load step. Mismatch samples were left out.
Each value is the worst that the testbench printed at that crossing, and a
value marked missed is one that signoff judged outside its limit. The
amplifier and bias are simulated as in signoff/loden.toml, from their
extracted layouts where the layout key is set.

The crossings are listed below.

[list_table {Name Process Supply Temperature Passives} $crossing_rows]
2. Figures at the crossings
===========================

Every row of the testbenches is given against its limit at each crossing.

[list_table [concat {Row Limit} $crossing_names] [collect results $crossing_names]]
3. Cases outside the load step at the five corners
==================================================

The load release from 5 mA to 50 uA and the supply ramp with enable held
high are held to the load step's limits, which the specification sets for
the 0.5 to 5 mA step only.

[list_table [concat {Row Limit} $corners] [collect extra $corners]]"

write_text $output $text
puts "crossings: wrote $output"
