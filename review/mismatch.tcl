#!/usr/bin/env tclsh
# 300 fixed-seed mismatch samples of the sp bench at tt, slow_hot and
# fast_cold (the highest step), on the schematic netlists and on the extracted
# core, S21 and the step summed up in doc/mismatch.rst

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] stats.tcl]

set samples 300
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 6}]
set corners {tt slow_hot fast_cold}

proc list_table {headings rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $headings] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}]$cell\n
            set first 0
        }
    }
    return $text
}

# signoff sim exits 1 when a row misses, and the schematic's low-gain S22 at
# fast_cold does (the off-core parts are tuned for the extracted core), so a
# run counts when it ended with its closing line and wrote its values; the
# rows it missed are listed under the tables
proc sample_run {config bench corner args} {
    set command [list signoff sim $config $bench --corner $corner {*}$args]
    puts "review: [join $command]"
    catch {exec {*}$command 2>@1} result
    if {![regexp -line {^Not a sign-off\.} $result]} {
        puts $result
        error "mismatch: $bench at $corner did not finish"
    }
    return $result
}

set missed {}
set s21_rows {}
set step_rows {}
foreach netlist {schematic extracted} {
    set options [expr {$netlist eq "schematic" ? {--schematic} : {}}]
    foreach corner $corners {
        set out_dir build/signoff/mismatch_${netlist}_$corner
        set result [sample_run signoff/laclna.toml sp $corner --samples $samples -j $jobs --out $out_dir {*}$options]
        foreach line [split $result \n] {
            if {[regexp {^row (\S+), (missed|not measured)[^:]*: (.*)$} $line -> row verdict detail]} {
                lappend missed "$netlist, $corner: row $row $verdict: $detail"
            }
        }
        set csv [slurp $out_dir/spec/values.csv]
        spit $out/mismatch_${netlist}_$corner.csv $csv

        set summary [mismatch_summary $csv $corner 11]
        if {[dict get $summary samples] != $samples} {
            error "mismatch: [dict get $summary samples] samples at $corner, not $samples"
        }
        dict with summary {
            lappend s21_rows [list $netlist $corner [format %.2f $nominal_least] [format %.2f $least] \
                $least_sample [format %.2f $peak] [format %.2f $spread] [format %.3f $sigma] \
                [format %.3f $sigma_mean] $outside]
        }

        # the step from the same samples: the sp bench runs the row
        # step_mismatch_fast_cold at the corner that --corner names
        set summary [mismatch_summary $csv $corner 8 12 step step_mismatch_fast_cold]
        if {[dict get $summary samples] != $samples} {
            error "mismatch: [dict get $summary samples] step samples at $corner, not $samples"
        }
        dict with summary {
            lappend step_rows [list $netlist $corner \
                "[format %.2f $nominal_least] to [format %.2f $nominal_peak]" \
                [format %.2f $least] $least_sample [format %.2f $peak] $peak_sample \
                [format %.2f $spread] [format %.3f $sigma] [format %.3f $sigma_mean] $outside]
        }
    }
}

set text "Mismatch\n========\n\n"
append text "$samples fixed-seed mismatch samples of the sp bench at each corner, from\n"
append text "\`\`make mismatch\`\` (review/mismatch.tcl), on the schematic netlists (lna_core\n"
append text "from its leaves' LVS netlists, cgm_ref and lmatch from their sheets) and on\n"
append text "the drawn cells as signed: lna_core, cgm_ref and lmatch extracted, their\n"
append text "parallel fingers merged into m, with the top level from spice/laclna.spice.\n"
append text "Each instance of the merged extraction takes one width and one length draw\n"
append text "for all the fingers that its m stands for. Values are taken at the five band\n"
append text "points. The spread is the highest less the least value over the nominal run\n"
append text "and the samples at that corner. Sigma is taken over every sampled value, and\n"
append text "over each sample's band mean. signoff's values.csv keeps each distinct value of\n"
append text "a sample once, so two band points that print the same figure count once.\n\n"
append text "S21 in high gain\n----------------\n\n"
append text [list_table {Netlist Corner "Nominal least (dB)" "Least (dB)" "Worst sample" "Highest (dB)" "Spread (dB)" "Sigma (dB)" "Sigma of band mean (dB)" "Samples under 11 dB"} $s21_rows]
append text "\nThe step between the gain modes\n-------------------------------\n\n"
append text "The specification holds the step to 10 +- 2 dB. The sampled values come from\n"
append text "the sp bench's row step_mismatch_fast_cold, run at each corner of the table.\n\n"
append text [list_table {Netlist Corner "Nominal (dB)" "Least (dB)" "Its sample" "Highest (dB)" "Its sample" "Spread (dB)" "Sigma (dB)" "Sigma of band mean (dB)" "Samples outside 8 to 12 dB"} $step_rows]
append text "\nRows that the same runs missed (signoff sim's own lines):\n\n"
if {[llength $missed] == 0} {
    append text "- none\n"
}
foreach line $missed {
    append text "- $line\n"
}
spit doc/mismatch.rst $text
puts $text
