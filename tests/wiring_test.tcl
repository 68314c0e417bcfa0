#!/usr/bin/env tclsh
# Tests of layout/wiring_cap.tcl on small hand-written extractions

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases wiring]
set script [file join $root layout wiring_cap.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_wiring_[pid]]
file mkdir $scratch

source [file join $root tests harness.tcl]

# Runs the script; returns its exit code, its output, and the nets and shares it printed
proc wiring {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    set totals {}
    set shares {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) to (\S+) (\S+) fF of (\S+) fF$} $line -> net other shared total]} {
            dict set shares "$net $other" $shared
        } elseif {[regexp {^(\S+)\s+([-0-9.]+)$} $line -> net value]} {
            dict set totals $net $value
        }
    }
    dict create code $code output $output totals $totals shares $shares
}

proc expect_total {result net answer} {
    if {![dict exists $result totals $net]} {
        return "no row for $net"
    }
    set value [dict get $result totals $net]
    if {abs($value - $answer) > 0.05} {
        return "$net reads $value fF, not $answer fF"
    }
    return ""
}

proc expect_share {result net other answer} {
    if {![dict exists $result shares "$net $other"]} {
        return "no share of $net to $other"
    }
    set value [dict get $result shares "$net $other"]
    if {abs($value - $answer) > 0.05} {
        return "$net to $other reads $value fF, not $answer fF"
    }
    return ""
}

proc refused {result pattern} {
    if {[dict get $result code] == 0} {
        return "exited 0: [dict get $result output]"
    }
    if {![string match -nocase *$pattern* [dict get $result output]]} {
        return "the message does not say '$pattern': [dict get $result output]"
    }
    return ""
}

# Each coupling capacitor counts on both of its nets, so doubling or dropping
# a side moves one of these by its whole value
test known_totals {
    set r [wiring [file join $cases known.spice]]
    list [expr {[dict get $r code] == 0 ? "" : "exited [dict get $r code]"}] \
        [expect_total $r X 353.5] [expect_total $r VDDS 146.0] [expect_total $r A 34.0] \
        [expect_total $r B 42.0] [expect_total $r VSS 23.5]
}

test ground_has_no_row {
    set r [wiring [file join $cases known.spice]]
    expr {[dict exists $r totals 0] ? "ground got a row" : ""}
}

test share_both_orders {
    set r [wiring [file join $cases known.spice] -share X VDDS -share VDDS X]
    list [expect_share $r X VDDS 146.0] [expect_share $r VDDS X 146.0]
}

# SPICE nets are case-blind, and the netlist's first spelling is printed
test share_case_blind {
    set r [wiring [file join $cases known.spice] -share x vdds]
    expect_share $r X VDDS 146.0
}

test share_of_unrelated_nets {
    set r [wiring [file join $cases known.spice] -share A VDDS]
    expect_share $r A VDDS 0.0
}

test share_to_missing_net {
    refused [wiring [file join $cases known.spice] -share X VDD] "touches net VDD"
}

test missing_netlist {
    refused [wiring [file join $scratch none.spice]] "cannot read"
}

test garbled_value {
    refused [wiring [file join $cases garbled.spice]] "line 4"
}

test capacitor_without_value {
    refused [wiring [file join $cases short_line.spice]] "line 4"
}

test netlist_without_capacitors {
    refused [wiring [file join $cases devices_only.spice]] "no C element"
}

test bad_arguments {
    refused [wiring [file join $cases known.spice] -share X] "usage"
}

finish $scratch
