#!/usr/bin/env tclsh
# 300 fixed-seed mismatch samples of the sp bench at tt and slow_hot, summed up in doc/mismatch.rst

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] stats.tcl]

set samples 300
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 6}]
# The schematic by default: a run of 300 samples on the extracted core costs
# about an hour of eight cores, so that one is asked for by name
set extracted [expr {$argc > 0 && [lindex $argv 0] eq "extracted"}]
set netlist [expr {$extracted ? "extracted lna_core, other cells from their schematics" : "schematic netlists (lna_core from its leaves' LVS netlists)"}]
set options [expr {$extracted ? {} : {--schematic}}]

set table {}
foreach corner {tt slow_hot} {
    set result [sim signoff/laclna.toml sp $corner --samples $samples -j $jobs {*}$options]
    set csv [slurp build/signoff/laclna.sim.sp/spec/values.csv]
    spit $out/mismatch_$corner.csv $csv
    set summary [mismatch_summary $csv $corner 11]
    if {[dict get $summary samples] != $samples} {
        error "mismatch: [dict get $summary samples] samples at $corner, not $samples"
    }
    dict with summary {
        lappend table [list $corner [format %.2f $nominal_least] [format %.2f $least] $worst_sample \
            [format %.2f $peak] [format %.2f $spread] [format %.3f $sigma] [format %.3f $sigma_mean] $under]
    }
}

set text "Mismatch\n========\n\n"
append text "S21 in high gain over $samples fixed-seed mismatch samples of the sp bench,\n"
append text "at the five band points, from \`\`make mismatch\`\` (review/mismatch.tcl) on the\n"
append text "$netlist. The spread is the highest less the least S21 over the\n"
append text "nominal run and the samples at that corner. Sigma is taken over every sampled\n"
append text "value, and over each sample's band mean.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
foreach heading {Corner "Nominal least (dB)" "Least (dB)" "Worst sample" "Highest (dB)" "Spread (dB)" "Sigma (dB)" "Sigma of band mean (dB)" "Samples under 11 dB"} {
    append text [expr {$heading eq "Corner" ? "   * - " : "     - "}]$heading\n
}
foreach row $table {
    set first 1
    foreach cell $row {
        append text [expr {$first ? "   * - " : "     - "}]$cell\n
        set first 0
    }
}
spit doc/mismatch[expr {$extracted ? "_extracted" : ""}].rst $text
puts $text
