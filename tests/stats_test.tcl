#!/usr/bin/env tclsh
# Tests of review/stats.tcl, the mismatch summary of review/mismatch.tcl, on
# small hand-written values.csv files

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases stats]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_stats_[pid]]
file mkdir $scratch

source [file join $root tests harness.tcl]
source [file join $root review stats.tcl]

proc case {name} {slurp [file join $::cases $name]}

# A figure against its known answer within a tolerance
proc summary_near {summary key answer {tolerance 1e-9}} {
    set value [dict get $summary $key]
    if {abs($value - $answer) > $tolerance} {
        return "$key is $value, not $answer"
    }
}

proc fails {what body} {
    if {![catch {uplevel 1 $body}]} {
        return "$what did not fail"
    }
}

# Samples {13, 15} and {10, 12}: mean 12.5, sigma sqrt(13/3); band means 14
# and 11, sigma sqrt(4.5); nominal 14 to 14.5, so the spread runs 10 to 15
test s21_known_answer {
    set summary [mismatch_summary [case two_samples.csv] tt 11]
    list [summary_near $summary samples 2] [summary_near $summary sigma [expr {sqrt(13.0/3)}]] \
        [summary_near $summary sigma_mean [expr {sqrt(4.5)}]] [summary_near $summary least 10] \
        [summary_near $summary least_sample 1] [summary_near $summary peak 15] [summary_near $summary peak_sample 0] \
        [summary_near $summary nominal_least 14] [summary_near $summary nominal_peak 14.5] \
        [summary_near $summary spread 5] [summary_near $summary outside 1]
}

# The same samples in the other order keep the same least and peak samples
test s21_samples_swapped {
    set text [case two_samples.csv]
    set text [string map {"tt sample 0" "tt sample X" "tt sample 1" "tt sample 0"} $text]
    set text [string map {"tt sample X" "tt sample 1"} $text]
    set summary [mismatch_summary $text tt 11]
    list [summary_near $summary least_sample 0] [summary_near $summary peak_sample 1] [summary_near $summary least 10] \
        [summary_near $summary peak 15]
}

# The step, 10 +- 2 dB: sample 1 at 12.5 is the only one outside
test step_outside_band {
    set summary [mismatch_summary [case two_samples.csv] tt 8 12 step step_mismatch_fast_cold]
    list [summary_near $summary samples 3] [summary_near $summary outside 1] [summary_near $summary least 9] \
        [summary_near $summary least_sample 0] [summary_near $summary peak 12.5] [summary_near $summary peak_sample 1] \
        [summary_near $summary sigma [expr {sqrt(((9-31.5/3)**2 + (12.5-31.5/3)**2 + (10-31.5/3)**2)/2)}]] \
        [summary_near $summary spread 3.5]
}

# Only the corner asked for counts: slow_hot's sample at 9 dB stays out of tt
test other_corner_apart {
    set tt [mismatch_summary [case two_samples.csv] tt 11]
    set slow_hot [mismatch_summary [case two_samples.csv] slow_hot 11]
    list [summary_near $tt least 10] [summary_near $slow_hot samples 2] [summary_near $slow_hot least 9] \
        [summary_near $slow_hot outside 1] [summary_near $slow_hot nominal_least 13]
}

test no_nominal_fails {
    fails "a corner with no nominal run" {mismatch_summary [case two_samples.csv] fast_cold 11}
}

test garbled_value_fails {
    fails "a value that is no number" {mismatch_summary [case garbled.csv] tt 11}
}

test short_line_fails {
    fails "a line of four fields" {mismatch_summary [case short_line.csv] tt 11}
}

test missing_header_fails {
    fails "a file with no header" {mismatch_summary [join [lrange [split [case two_samples.csv] \n] 1 end] \n] tt 11}
}

test empty_fails {
    fails "an empty file" {mismatch_summary "" tt 11}
}

test missing_file_fails {
    fails "a missing file" {mismatch_summary [case no_such_file.csv] tt 11}
}

finish $scratch
