#!/usr/bin/env tclsh
# Design-review runs: bench variants written into build/review, run by signoff sim

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/review
file mkdir $out

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Replaces each old line exactly once, so a bench that has moved on fails here
proc edit {text pairs} {
    foreach {old new} $pairs {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "review: '$old' is not in the bench exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

# top-level variants: the supply decap
set top [slurp spice/laclna.spice]
set decap_lines {}
foreach line [split $top \n] {
    if {[regexp {^XCdec[0-9]+ VDD VSS} $line]} {lappend decap_lines $line}
}
if {[llength $decap_lines] == 0} {error "review: no supply decap found in spice/laclna.spice"}
proc top_with_decap {top new_lines} {
    set lines {}
    set placed 0
    foreach line [split $top \n] {
        if {[regexp {^XCdec[0-9]+ VDD VSS} $line]} {
            if {!$placed} {lappend lines {*}$new_lines}
            set placed 1
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}
spit $out/laclna_decap10p.spice [top_with_decap $top {"XCdec1 VDD VSS cap_cmim w=81.6u l=81.6u m=1"}]
set fifty {}
for {set k 1} {$k <= 6} {incr k} {lappend fifty "XCdec$k VDD VSS cap_cmim w=75u l=75u m=1"}
spit $out/laclna_decap50p.spice [top_with_decap $top $fifty]

# bench variants
set sp [slurp benches/sp.sp]
set include {.include $ROOT/spice/laclna.spice}
set benches {}
foreach decap {10p 50p built} {
    foreach supply {1ohm 1ohm_1nh} {
        set pairs {}
        if {$decap ne "built"} {
            lappend pairs $include ".include \$ROOT/$out/laclna_decap$decap.spice"
        }
        if {$supply eq "1ohm"} {
            lappend pairs "LSUP vsup_wire vdd 1n" "LSUP vsup_wire vdd 1f"
        }
        set name sp_decap${decap}_$supply
        spit $out/$name.sp [edit $sp $pairs]
        lappend benches $name
    }
}
spit $out/sp_supply2ohm.sp [edit $sp {"RSUP vsup vsup_wire 1" "RSUP vsup vsup_wire 2"}]
lappend benches sp_supply2ohm
foreach {name value} {sp_vss_return0 1f sp_vss_return0p2n 0.2n} {
    spit $out/$name.sp [edit $sp [list ".param lgnd=0.1n" ".param lgnd=$value"]]
    lappend benches $name
}

# configuration: the locked corners and the crossings
set config {# Written by review/review.tcl
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "design-review runs of the RF amplifier"

[spice]
include = ["spice/inductor_q10.spice"]

[library]
cells = ["lna_cascode", "lna_steer", "lna_replica", "cgm_ref", "lmatch"]
schematic = "build/netlist/{cell}.spice"
bench = "op_listing"
reason = "an RF leaf has no logic"

[[cell]]
name = "lmatch"
schematic = ["build/netlist/lmatch.spice", "spice/inductor_q10.spice"]
}
foreach {name process vdd temp passives} {
    tt tt 1.2 27 typ
    slow_hot ss 1.08 85 wcs
    slow_cold ss 1.08 -40 wcs
    fast_cold ff 1.32 -40 bcs
    fast_hot_low ff 1.08 85 bcs
    fast_cold_wcs ff 1.32 -40 wcs
    slow_cold_bcs ss 1.08 -40 bcs
} {
    append config "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$passives ne "typ"} {
        append config "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
    }
}
append config "\n\[\[bench\]\]\nname = \"op_listing\"\ndeck = \"review/op_listing.sp\"\n"
append config "\n\[\[bench\]\]\nname = \"startup\"\ndeck = \"benches/startup.sp\"\n"
foreach name $benches {
    append config "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$out/$name.sp\"\n"
}
spit $out/review.toml $config

# runs: bench, corners, extra arguments
set runs {}
foreach name $benches {
    if {$name eq "sp_supply2ohm"} {
        lappend runs $name {tt slow_hot slow_cold fast_cold} {}
    } else {
        lappend runs $name {tt} {}
    }
}
lappend runs op_listing {tt slow_hot slow_cold fast_cold} {}
lappend runs sp_decapbuilt_1ohm_1nh {tt} {--at vdd=1.08,1.2,1.32}
lappend runs startup {fast_hot_low fast_cold_wcs slow_cold_bcs} {}

set summary {}
foreach {bench corners extra} $runs {
    foreach corner $corners {
        set command [list signoff sim $out/review.toml $bench --corner $corner --samples 0 --schematic {*}$extra]
        puts "review: [join $command]"
        if {[catch {exec {*}$command 2>@1} result]} {
            puts $result
            error "review: $bench at $corner failed"
        }
        foreach line [split $result \n] {
            if {[string match "$bench $corner*:*" $line]} {
                lappend summary $line
            }
        }
    }
}
spit $out/summary.txt "[join $summary \n]\n"
puts [join $summary \n]
