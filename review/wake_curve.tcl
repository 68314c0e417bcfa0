#!/usr/bin/env tclsh
# Wake-up curves at tt and slow_cold on the schematic, into build/curves/wake_CORNER.txt

source [file join [file dirname [info script]] common.tcl]

set config $out/wake_curve.toml
spit $config [extended_config wake_curve {} {wake_curve review/wake_curve.sp}]
file mkdir build/curves

# Both corners at once, one ngspice each; the extracted core would take about
# an hour of CPU for 1.25 us of tone, so the curve is the schematic's
set runs {}
foreach corner {tt slow_cold} {
    set log $out/wake_curve_$corner.log
    set command [list signoff sim $config wake_curve --corner $corner --schematic --samples 0 \
        --out build/signoff/wake_curve_$corner]
    puts "wake_curve: [join $command]"
    lappend runs $corner $log [open [list | {*}$command >& $log] w]
}
foreach {corner log channel} $runs {
    if {[catch {close $channel}]} {
        error "wake_curve: the run at $corner failed (log in $log)"
    }
    set found [glob -nocomplain build/signoff/wake_curve_$corner/spec/wake_curve/$corner/wake_curve.txt]
    if {[llength $found] != 1} {
        error "wake_curve: the run at $corner wrote no wake_curve.txt"
    }
    file copy -force [lindex $found 0] build/curves/wake_$corner.txt
    puts "wake_curve: build/curves/wake_$corner.txt"
}
