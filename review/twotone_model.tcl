#!/usr/bin/env tclsh
# The AM-AM law's third-order term from the transistors' two-tone IIP3 at tt,
# and the model's IIP3 beside it at tt and at the corners of least and most gain

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches model_lib.tcl]

if {[llength $argv] != 2} {
    error "twotone: usage: twotone_model.tcl TRANSISTOR_IIP3 MODEL_RUNS"
}
lassign $argv transistor_path runs
set runs [file normalize $runs]
set corners {tt slow_hot fast_cold}
set spacing 5e6
set carrier 2.4375e9
set out [file join $root build twotone model]
file delete -force $out
file mkdir $out

# Transistor IIP3 by mode: {pin_dbm iip3_dbm ...}, lowest level first
proc read_transistor_iip3 {path} {
    if {![file readable $path]} {
        error "twotone: no transistor two-tone results $path (make twotone-transistor)"
    }
    set result {}
    set line_number 0
    foreach line [split [model::slurp $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 3] eq {mode pin_dbm gain_db iip3_dbm}} continue
        if {[llength $fields] < 4 || [lindex $fields 0] ni {hg lg}} {
            error "twotone: $path line $line_number is garbled"
        }
        lassign $fields mode pin gain iip3
        dict lappend result $mode [model::number $pin "$path line $line_number"] \
            [model::number $iip3 "$path line $line_number"]
    }
    foreach mode {hg lg} {
        if {![dict exists $result $mode]} {
            error "twotone: $path has no $mode level"
        }
        dict set result $mode [lsort -real -stride 2 -index 0 [dict get $result $mode]]
    }
    return $result
}

proc write_offsets {path offsets note} {
    set text "# IIP3 above the AM-AM law's saturation power, in dB, for each gain mode.\n"
    append text "# Written by review/twotone_model.tcl (make twotone): $note\n"
    foreach mode {hg lg} {
        append text "$mode [format %.3f [dict get $offsets $mode]]\n"
    }
    model::spit $path $text
}

# The model's IIP3 at each tone level, from its own parameter file
proc model_iip3 {folder parameters levels} {
    global root carrier spacing
    file mkdir $folder
    set lines {}
    foreach mode {hg lg} {
        foreach {pin iip3} [dict get $levels $mode] {
            lappend lines "twotone $mode $pin $spacing"
        }
    }
    model::spit [file join $folder stimulus.txt] "[join $lines \n]\n"
    exec iverilog -g2012 -I [file dirname $parameters] -P model_tb.CARRIER_HZ=$carrier \
        -o [file join $folder tb.vvp] [file join $root model laclna.sv] [file join $root benches model_tb.sv] 2>@1
    exec vvp -n [file join $folder tb.vvp] +stimulus=[file join $folder stimulus.txt] \
        +results=[file join $folder results.txt] > [file join $folder vvp.log] 2>@1
    set result {}
    foreach entry [model::read_results [file join $folder results.txt]] {
        lassign $entry kind mode pin amplitudes
        if {$kind eq "twotone"} {
            dict lappend result $mode $pin [model::two_tone_iip3 $pin $amplitudes]
        }
    }
    return $result
}

set transistor [read_transistor_iip3 $transistor_path]
set offsets_path [file join $root model third_order.txt]

# Offsets: start from 15 dB and move each mode's offset by the model's miss
# at the lowest tone level, until both are within 0.05 dB, in at most eight
# rounds
set tt_figures [file join $runs tt transistor.txt]
set offsets {hg 15.0 lg 15.0}
set converged 0
for {set round 1} {$round <= 8 && !$converged} {incr round} {
    set scratch [file join $root build twotone rounds offsets.txt]
    file mkdir [file dirname $scratch]
    write_offsets $scratch $offsets "round $round"
    set fit [file join $out round_$round fit]
    model::evaluate $tt_figures $scratch [file join $root model laclna.sv] $fit tt 0
    set model [model_iip3 [file join $out round_$round twotone] [file join $fit laclna_params.svh] $transistor]
    set misses {}
    set converged 1
    foreach mode {hg lg} {
        set miss [expr {[lindex [dict get $transistor $mode] 1] - [lindex [dict get $model $mode] 1]}]
        lappend misses $mode [format %.3f $miss]
        if {abs($miss) > 0.05} {
            set converged 0
            dict set offsets $mode [expr {[dict get $offsets $mode] + $miss}]
        }
    }
    puts "twotone: round $round, offsets [dict map {mode value} $offsets {format %.3f $value}], model IIP3 short by $misses dB"
}
if {!$converged} {
    error "twotone: the model's IIP3 did not come within 0.05 dB of the transistors' in eight rounds"
}
write_offsets $offsets_path $offsets "fitted at tt so that the model's two-tone IIP3 at the lowest tone level meets the extracted transistors' (build/twotone/transistor.txt, review/twotone.sp)"

# the model at three corners with those offsets
set rows {}
foreach corner $corners {
    set fit [file join $out $corner fit]
    set evaluation [model::evaluate [file join $runs $corner transistor.txt] $offsets_path \
        [file join $root model laclna.sv] $fit $corner 0]
    set model [model_iip3 [file join $out $corner twotone] [file join $fit laclna_params.svh] $transistor]
    set figures [dict get $evaluation figures]
    foreach mode {hg lg} {
        foreach {pin iip3} [dict get $model $mode] {transistor_pin transistor_iip3} [dict get $transistor $mode] {
            set transistor_text [expr {$corner eq "tt" ? [format %.2f $transistor_iip3] : "not run"}]
            lappend rows [list $corner $mode [format %.2f $pin] [format %.2f $iip3] $transistor_text \
                [dict get $figures p1db_${mode}_dbm]]
        }
    }
}

set text "Two-tone IIP3\n=============\n\n"
append text "Two tones 5 MHz apart (2.435 and 2.440 GHz) drive the amplifier from 50 ohms. The\n"
append text "transistor figures come from one transient per mode and level (220 ns of settling, then a\n"
append text "200 ns window) on the extracted\n"
append text "lna_core at tt (review/twotone.sp, `make twotone-transistor`); the transistors were not\n"
append text "run at the other corners. The model's AM-AM law has its third-order term set so that its\n"
append text "two-tone IIP3 at tt meets the transistors' at the lower tone level (model/third_order.txt,\n"
append text "written by review/twotone_model.tcl), and the same offset above the law's saturation power\n"
append text "is used at every corner. IIP3 is per tone, from the weaker fundamental and the stronger\n"
append text "third-order product. The model was fitted to the transistor figures of the model bench at\n"
append text "each corner ([file tail $runs]/CORNER/transistor.txt) and run in Icarus.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
append text "   * - Corner\n     - Mode\n     - Tone level (dBm)\n     - IIP3, model (dBm)\n     - IIP3, transistors (dBm)\n     - P1dB, model (dBm)\n"
foreach row $rows {
    append text "   * - [join $row "\n     - "]\n"
}
model::spit [file join $root doc twotone.rst] $text
puts "twotone: wrote model/third_order.txt and doc/twotone.rst"
