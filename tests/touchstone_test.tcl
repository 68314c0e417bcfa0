#!/usr/bin/env tclsh
# Tests of review/touchstone.sp and its converter, with stand-in two-ports in place of the amplifier

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set converter [file join $root review touchstone.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_touchstone_[pid]]
file mkdir $scratch

source [file join $root tests harness.tcl]

# The deck with the amplifier replaced by a case, as the sign-off tool would
# give it, run by ngspice in its own folder. Returns the folder.
proc run_deck {name case args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [slurp [file join $::root review touchstone.sp]]
    set include {.include $ROOT/spice/laclna.spice}
    set at [string first $include $text]
    if {$at < 0} {
        error "touchstone.sp does not include $include"
    }
    set text [string replace $text $at [expr {$at + [string length $include] - 1}] \
        ".include [file join $::cases $case]"]
    set text [board_adapter $text [file join $::cases $case]]
    foreach {pattern replacement} $args {
        if {![regsub -all -line -- $pattern $text $replacement text]} {
            error "the edit '$pattern' matches nothing in touchstone.sp"
        }
    }

    # The return inductance is cut to 1 fH so that the pads read their own
    # values up to 10 GHz.
    set lines [split [string trimright $text] \n]
    set body [lsearch -all -inline -not -exact [lrange $lines 1 end] .end]
    set deck [concat [list [lindex $lines 0] ".temp 27" ".option seed=1" ".param vdd=1.2"] \
        $body [list ".param lgnd=1f" .end]]
    spit [file join $folder deck.sp] [join $deck \n]\n
    spit [file join $folder .spiceinit] "set num_threads=1\n"

    set here [pwd]
    cd $folder
    catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b deck.sp >& run.log}
    cd $here
    return $folder
}

# Runs the converter; returns {code output-text messages}
proc convert {output data} {
    set command [list tclsh $::converter convert -comment "stand-in" $output {*}$data]
    set code [catch {exec {*}$command 2>@1} messages]
    set text [expr {[file exists $output] ? [slurp $output] : ""}]
    list $code $text $messages
}

proc convert_mode {folder mode} {
    set output [file join $folder $mode.s2p]
    convert $output [list [file join $folder touchstone_${mode}_wide.txt] [file join $folder touchstone_${mode}_band.txt]]
}

# A Touchstone v1 file read on its own: a dict of problems, comments and
# points, each point {hertz {s11 re im} {s21 ...} {s12 ...} {s22 ...}}
proc parse_touchstone {text} {
    set problems {}
    set comments {}
    set points {}
    set option ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "!"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        if {[string index $line 0] eq "#"} {
            set option $line
            continue
        }
        if {$option eq ""} {
            lappend problems "a data line comes before the option line"
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            lappend problems "a data line has [llength $fields] fields"
            break
        }
        lassign $fields hertz a b c d e f g h
        lappend points [list $hertz [list $a $b] [list $c $d] [list $e $f] [list $g $h]]
    }
    if {$option ne "# Hz S RI R 50"} {
        lappend problems "the option line reads '$option'"
    }
    dict create problems $problems comments $comments points $points
}

proc decibels {pair} {
    expr {20*log10(max(hypot([lindex $pair 0], [lindex $pair 1]), 1e-30))}
}

# The grid: 201 points from 0.1 to 10 GHz and 601 on 2.3 to 2.6 GHz, increasing,
# with both band edges on it
proc grid_problems {points} {
    set problems {}
    if {[llength $points] != 802} {
        lappend problems "[llength $points] points, not 802"
    }
    foreach edge {2.4e9 2.4835e9} {
        if {[lsearch -exact -real -index 0 $points $edge] < 0} {
            lappend problems "no point at the band edge $edge Hz"
        }
    }
    set last 0
    foreach point $points {
        if {[lindex $point 0] <= $last} {
            lappend problems "the frequency [lindex $point 0] Hz is out of order"
            break
        }
        set last [lindex $point 0]
    }
    if {[llength $points] > 0 && (abs([lindex $points 0 0] - 1e8) > 1 || abs([lindex $points end 0] - 1e10) > 1)} {
        lappend problems "the sweep runs from [lindex $points 0 0] to [lindex $points end 0] Hz"
    }
    return $problems
}

# Every point's S-parameters against expected values {re im} within a tolerance
proc value_problems {points expected tolerance} {
    set problems {}
    foreach point $points {
        foreach name {s11 s21 s12 s22} pair [lrange $point 1 end] {
            lassign [dict get $expected $name] re im
            if {abs([lindex $pair 0] - $re) > $tolerance || abs([lindex $pair 1] - $im) > $tolerance} {
                lappend problems "$name = $pair at [lindex $point 0] Hz, expected $re $im"
                break
            }
        }
        if {[llength $problems] > 0} {
            break
        }
    }
    return $problems
}

# known answers

test pad_6db {
    set folder [run_deck pad_6db pad_6db.spice]
    set problems {}
    foreach mode {hg lg} {
        lassign [convert_mode $folder $mode] code text messages
        if {$code != 0} {
            lappend problems "$mode: the converter failed: $messages"
            continue
        }
        set file [parse_touchstone $text]
        lappend problems {*}[dict get $file problems] {*}[grid_problems [dict get $file points]]
        if {[lsearch -glob [dict get $file comments] "Generated by review/touchstone.tcl"] < 0} {
            lappend problems "$mode: no comment names the script"
        }
        foreach point [dict get $file points] {
            lassign $point hertz s11 s21 s12 s22
            foreach name {s21 s12} {
                if {abs([decibels [set $name]] + 6.0206) > 0.01} {
                    lappend problems "$mode: $name = [decibels [set $name]] dB at $hertz Hz"
                }
            }
            foreach name {s11 s22} {
                if {[decibels [set $name]] >= -40} {
                    lappend problems "$mode: $name = [decibels [set $name]] dB at $hertz Hz"
                }
            }
        }
    }
    lrange $problems 0 5
}

set one_way {s11 {0.33333 0} s21 {0.5 0} s12 {0 0} s22 {-0.33333 0}}

test one_way {
    set folder [run_deck one_way one_way_6db.spice]
    set problems {}
    foreach mode {hg lg} {
        lassign [convert_mode $folder $mode] code text messages
        if {$code != 0} {
            lappend problems "$mode: the converter failed: $messages"
            continue
        }
        set points [dict get [parse_touchstone $text] points]
        lappend problems {*}[grid_problems $points] {*}[value_problems $points $one_way 0.001]
    }
    set problems
}

# The same stand-in with the deck's port numbers exchanged must fail the
# known answer, so that a swap in the deck or the converter cannot pass.
test ports_swapped_show {
    set folder [run_deck ports_swapped one_way_6db.spice {portnum 1 } {portnum X } {portnum 2 } {portnum 1 } {portnum X } {portnum 2 }]
    lassign [convert_mode $folder hg] code text messages
    set points [dict get [parse_touchstone $text] points]
    set problems {}
    if {$code != 0 || [llength $points] == 0} {
        lappend problems "the converter failed: $messages"
    }
    set swapped [value_problems $points {s11 {-0.33333 0} s21 {0 0} s12 {0.5 0} s22 {0.33333 0}} 0.001]
    if {[llength $swapped] > 0} {
        lappend problems "the swapped deck does not read as swapped: $swapped"
    }
    if {[llength [value_problems $points $one_way 0.001]] == 0} {
        lappend problems "the swapped deck passes the known answer"
    }
    set problems
}

# High gain reads -6.02 dB and low gain -9.54 dB, so that swapped modes show
test modes_in_order {
    set folder [run_deck modes pad_step.spice]
    set problems {}
    foreach mode {hg lg} expected {-6.0206 -9.5424} {
        lassign [convert_mode $folder $mode] code text messages
        if {$code != 0} {
            lappend problems "$mode: the converter failed: $messages"
            continue
        }
        foreach point [dict get [parse_touchstone $text] points] {
            set s21 [decibels [lindex $point 2]]
            if {abs($s21 - $expected) > 0.01} {
                lappend problems "$mode: S21 = $s21 dB at [lindex $point 0] Hz, expected $expected dB"
                break
            }
        }
    }
    set problems
}

# failures

# A stale output stands in the way of every failure, and must be gone after it
proc refused {name data} {
    set output [file join $::scratch $name.s2p]
    spit $output "stale\n"
    lassign [convert $output $data] code text messages
    set problems {}
    if {$code == 0} {
        lappend problems "the converter accepted it"
    }
    if {[file exists $output]} {
        lappend problems "$output was left behind"
    }
    if {![string match "touchstone: *" $messages]} {
        lappend problems "no clear message: $messages"
    }
    return $problems
}

set good [run_deck good pad_6db.spice]
set good_wide [file join $good touchstone_hg_wide.txt]
set good_lines [split [string trimright [slurp $good_wide]] \n]

proc garbled {name lines} {
    set path [file join $::scratch $name.txt]
    spit $path [join $lines \n]\n
    refused $name [list $path $::good_wide]
}

test missing_file {
    refused missing_file [list $good_wide [file join $scratch no_such_data.txt]]
}

test empty_file {
    garbled empty_file {}
}

test header_only {
    garbled header_only [lrange $good_lines 0 0]
}

test wrong_columns {
    garbled wrong_columns [lreplace $good_lines 0 0 [string map {S_1_2 S_2_1} [lindex $good_lines 0]]]
}

test truncated_row {
    set row [regexp -all -inline {\S+} [lindex $good_lines 50]]
    garbled truncated_row [lreplace $good_lines 50 50 [join [lrange $row 0 end-1]]]
}

test no_number {
    garbled no_number [lreplace $good_lines 50 50 [regsub {^(\s*\S+\s+)\S+} [lindex $good_lines 50] {\1-1.2.3e}]]
}

test not_finite {
    garbled not_finite [lreplace $good_lines 50 50 [regsub {^(\s*\S+\s+)\S+} [lindex $good_lines 50] {\1nan}]]
}

test out_of_order {
    garbled out_of_order [lreplace $good_lines 50 51 [lindex $good_lines 51] [lindex $good_lines 50]]
}

test garbled_case {
    set folder [run_deck garbled_case pad_garbled.spice]
    refused garbled_case [list [file join $folder touchstone_hg_wide.txt] [file join $folder touchstone_hg_band.txt]]
}

finish $scratch
