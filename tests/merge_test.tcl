#!/usr/bin/env tclsh
# Tests of layout/merge_fingers.tcl on small netlists and on the extracted core

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases merge]
set script [file join $root layout merge_fingers.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_merge_[pid]]
file mkdir $scratch

source [file join $root tests harness.tcl]
source [file join $root tests benches.tcl]

# Runs the script into a fresh output; returns its exit code, its output, whether
# it wrote a file, the file's lines and its instances (name -> nodes, model and
# parameters as numbers where they read as one).
proc merge {name args} {
    set output [file join $::scratch $name.spice]
    file delete $output
    set code [catch {exec tclsh $::script {*}$args $output 2>@1} printed]
    set result [dict create code $code printed $printed written [file exists $output] lines {} instances {}]
    if {![file exists $output]} {
        return $result
    }
    set lines [split [slurp $output] \n]
    dict set result lines $lines
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        set model_index [lsearch -glob $fields sg13_*]
        if {$model_index < 0} {
            continue
        }
        set parameters {}
        foreach field [lrange $fields [expr {$model_index + 1}] end] {
            lassign [split $field =] key value
            dict set parameters $key [number $value]
        }
        dict set result instances [lindex $fields 0] [dict create \
            nodes [lrange $fields 1 [expr {$model_index - 1}]] model [lindex $fields $model_index] parameters $parameters]
    }
    return $result
}

proc number {text} {
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^([-+0-9.eE]+)([pu]?)$} $text -> mantissa suffix] && [string is double -strict $mantissa]} {
        return [expr {$mantissa*[dict get {"" 1.0 p 1e-12 u 1e-6} $suffix]}]
    }
    return $text
}

proc exited_cleanly {result} {
    expr {[dict get $result code] == 0 ? "" : "exited non-zero: [dict get $result printed]"}
}

# The junction of an instance on one net, read from whichever side that net is on
proc junction {result name net kind} {
    set instance [dict get $result instances $name]
    lassign [dict get $instance nodes] drain gate source
    set side [expr {$drain eq $net ? "d" : ($source eq $net ? "s" : "")}]
    if {$side eq ""} {
        error "$name has no drain or source on $net"
    }
    set key [expr {$kind eq "area" ? "a$side" : "p$side"}]
    dict get $instance parameters $key
}

proc expect_value {label value answer} {
    if {![string is double -strict $value] || abs($value - $answer) > 1e-4*abs($answer)} {
        return "$label reads $value, not $answer"
    }
    return ""
}

# Every transistor instance with its m, against the expected set
proc expect_counts {result counts} {
    set found {}
    dict for {name instance} [dict get $result instances] {
        set parameters [dict get $instance parameters]
        dict set found $name [expr {[dict exists $parameters m] ? [dict get $parameters m] : "none"}]
    }
    if {[lsort -stride 2 $found] ne [lsort -stride 2 $counts]} {
        return "instances and m read '$found', not '$counts'"
    }
    return ""
}

proc refused {result pattern} {
    set problems {}
    if {[dict get $result code] == 0} {
        lappend problems "exited 0: [dict get $result printed]"
    } elseif {![string match -nocase *$pattern* [dict get $result printed]]} {
        lappend problems "the message does not say '$pattern': [dict get $result printed]"
    }
    if {[dict get $result written]} {
        lappend problems "an output was written"
    }
    return $problems
}

# Group G: A holds 0.2, 0.4 and 0.3 pF of area and B holds 0.6, 1.0 and 0.8,
# so an unswapped mean (0.5 on the drain) or a sum (0.9) is caught.
# Group H begins with a finger written B to A and ends on a continuation line.
test means_both_orientations {
    set r [merge both_ways [file join $cases both_ways.spice]]
    if {[dict get $r code] != 0} {
        error [exited_cleanly $r]
    }
    list [expect_counts $r {X1 3 X4 2}] \
        [expr {[dict get $r instances X1 nodes] eq {A G B VSS} ? "" : "X1 is written [dict get $r instances X1 nodes]"}] \
        [expr {[dict get $r instances X4 nodes] eq {B H A VSS} ? "" : "X4 is written [dict get $r instances X4 nodes]"}] \
        [expect_value "X1 area on A" [junction $r X1 A area] 0.3e-12] \
        [expect_value "X1 area on B" [junction $r X1 B area] 0.8e-12] \
        [expect_value "X1 perimeter on A" [junction $r X1 A perimeter] [expr {5.0e-6/3}]] \
        [expect_value "X1 perimeter on B" [junction $r X1 B perimeter] [expr {13.0e-6/3}]] \
        [expect_value "X4 area on B" [junction $r X4 B area] 0.7e-12] \
        [expect_value "X4 area on A" [junction $r X4 A area] 0.2e-12] \
        [expect_value "X4 perimeter on B" [junction $r X4 B perimeter] 4.1e-6] \
        [expect_value "X4 perimeter on A" [junction $r X4 A perimeter] 1.3e-6] \
        [expect_value "X1 width" [dict get $r instances X1 parameters w] 2e-6]
}

test other_lines_unchanged {
    set r [merge both_ways_lines [file join $cases both_ways.spice]]
    set problems [list [exited_cleanly $r]]
    foreach line {{XC1 A VSS cap_cmim w=10u l=10u} {C1 A B 1.5f} {.subckt pair A B G H VSS} {.ends pair}} {
        if {$line ni [dict get $r lines]} {
            lappend problems "'$line' is not passed through"
        }
    }
    if {![string match "*6 instances in, 3 out*" [dict get $r printed]]} {
        lappend problems "the summary reads '[dict get $r printed]'"
    }
    set problems
}

# -ng sums what m averages, so the same fingers give three times the areas
test ng_sums_both_orientations {
    set r [merge both_ways_ng -ng [file join $cases both_ways.spice]]
    if {[dict get $r code] != 0} {
        error [exited_cleanly $r]
    }
    set x1 [dict get $r instances X1 parameters]
    list [expect_value "X1 ng" [dict get $x1 ng] 3] [expect_value "X1 width" [dict get $x1 w] 6e-6] \
        [expr {[dict exists $x1 m] ? "X1 carries m" : ""}] \
        [expect_value "X1 area on A" [junction $r X1 A area] 0.9e-12] \
        [expect_value "X1 area on B" [junction $r X1 B area] 2.4e-12] \
        [expect_value "X4 area on B" [junction $r X4 B area] 1.4e-12] \
        [expect_value "X4 perimeter on A" [junction $r X4 A perimeter] 2.6e-6]
}

# X1 and X3 share l but not X2 and X5's, X4 and X6 differ in w, and the zero
# junctions of X7 and X9 (as), X11 (ad) and X12 (as, written B to A) keep them apart
test unequal_groups_stay_apart {
    set r [merge two_groups [file join $cases two_groups.spice]]
    if {[dict get $r code] != 0} {
        error [exited_cleanly $r]
    }
    list [expect_counts $r {X1 2 X2 2 X4 1 X6 1 X7 2 X8 2 X11 1 X12 1}] \
        [expect_value "X7 ad" [dict get $r instances X7 parameters ad] 0.53e-12] \
        [expr {[dict get $r instances X7 parameters as] == 0 ? "" : "X7 as is not zero"}] \
        [expr {[dict get $r instances X12 parameters as] == 0 ? "" : "X12 as is not zero"}] \
        [expect_value "X11 as" [dict get $r instances X11 parameters as] 0.38e-12] \
        [expect_value "X2 l" [dict get $r instances X2 parameters l] 0.26e-6] \
        [expect_value "X6 w" [dict get $r instances X6 parameters w] 4e-6]
}

test few_nodes_refused {
    refused [merge few_nodes [file join $cases few_nodes.spice]] "four nodes"
}

test no_length_refused {
    refused [merge no_length [file join $cases no_length.spice]] "no l"
}

test bare_word_refused {
    refused [merge bare_word [file join $cases bare_word.spice]] "nqs"
}

test no_subckt_refused {
    refused [merge no_subckt [file join $cases no_subckt.spice]] "no .subckt"
}

test empty_file_refused {
    refused [merge empty [file join $cases empty.spice]] "empty"
}

test missing_file_refused {
    refused [merge missing [file join $cases no_such_netlist.spice]] "cannot read"
}

# The whole amplifier at tt with the core finger by finger and merged. The
# build's netlists must be there, because a skipped comparison would pass.
proc amplifier_case {name core} {
    set lines [list "* laclna with lna_core from [file tail $core]"]
    foreach path {spice/inductor_q10.spice build/netlist/cgm_ref.spice build/netlist/lmatch.spice
                  spice/laclna.spice benches/board.spice} {
        set file [file join $::root $path]
        if {![file exists $file]} {
            error "$path is missing (make netlist)"
        }
        lappend lines ".include $file"
    }
    lappend lines ".include $core"
    set path [file join $::scratch $name.spice]
    spit $path [join $lines \n]\n
    return $path
}

test merged_s21_matches_fingers {
    set fingers [file join $root build extracted lna_core_dummies.spice]
    if {![file exists $fingers]} {
        error "build/extracted/lna_core_dummies.spice is missing (make extracted)"
    }
    set merged [merge core_merged $fingers]
    if {[dict get $merged code] != 0} {
        error [exited_cleanly $merged]
    }
    set problems {}
    if {[dict size [dict get $merged instances]] >= 50} {
        lappend problems "the merged core still holds [dict size [dict get $merged instances]] instances"
    }
    set finger_run [run_bench core_fingers sp [amplifier_case core_fingers $fingers] kit 1]
    set merged_run [run_bench core_merged sp [amplifier_case core_merged_case [file join $scratch core_merged.spice]] kit 1]
    lappend problems [clean $finger_run] [clean $merged_run]
    foreach figure {s21_hg_db s21_lg_db} {
        set reference [expr {[dict exists $finger_run figures $figure] ? [dict get $finger_run figures $figure] : {}}]
        if {[llength $reference] != 5} {
            lappend problems "$figure printed [llength $reference] times finger by finger, not 5"
            continue
        }
        foreach value $reference {
            if {![string is double -strict $value] || $value < 0} {
                lappend problems "$figure = '$value' finger by finger"
            }
        }
        set values [expr {[dict exists $merged_run figures $figure] ? [dict get $merged_run figures $figure] : {}}]
        if {[llength $values] != 5} {
            lappend problems "$figure printed [llength $values] times merged, not 5"
            continue
        }
        foreach value $values answer $reference {
            if {![string is double -strict $value] || abs($value - $answer) > 0.001} {
                lappend problems "$figure reads $value merged and $answer finger by finger"
            }
        }
    }
    set problems
}

finish $scratch
