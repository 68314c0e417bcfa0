#!/usr/bin/env tclsh
# Conversion gain of laclna_mx at the sixteen channel centres, tt, in doc/lo_sweep.rst

source [file join [file dirname [info script]] common.tcl]

set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 4}]
set deck [slurp benches/mixer.sp]

# IEEE 802.15.4 channels 11 to 26 in the 2.4 GHz band: 2405 + 5 (k - 11) MHz
set channels {}
for {set channel 11} {$channel <= 26} {incr channel} {
    set mhz [expr {2405 + 5*($channel - 11)}]
    set name lo_channel$channel
    spit $out/$name.sp [edit $deck [list \
        ".param lo_frequency=2.44g" ".param lo_frequency=${mhz}e6" \
        "let lo_frequency = 2.44e9" "let lo_frequency = ${mhz}e6"]]
    lappend channels $channel $mhz $name
}

set text "# Written by review/lo_sweep.tcl\ninclude = \"signoff/laclna_mx.toml\"\nname = \"laclna_mx_lo_sweep\"\n"
foreach {channel mhz name} $channels {
    append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$out/$name.sp\"\n"
}
spit $out/lo_sweep.toml $text

# runs side by side, each in its own folder
set rows {}
set queue $channels
while {[llength $queue] > 0} {
    set batch [lrange $queue 0 [expr {3*$jobs - 1}]]
    set queue [lrange $queue [expr {3*$jobs}] end]
    set running {}
    foreach {channel mhz name} $batch {
        set log $out/$name.log
        set command [list signoff sim $out/lo_sweep.toml $name --corner tt --samples 0 -j 1 \
            --out build/signoff/$name]
        puts "review: [join $command]"
        lappend running $channel $mhz $name $log [open [list | {*}$command >& $log] r]
    }
    foreach {channel mhz name log channel_file} $running {
        catch {close $channel_file}
        set line [figure_line [slurp $log] $name tt]
        foreach figure {conv_hg_db conv_lg_db conv_step_db} {
            if {![regexp "\[ ,:\]$figure=(\[-0-9.e+\]+)" $line -> value]} {
                error "lo_sweep: no $figure at channel $channel"
            }
            set $figure $value
        }
        lappend rows [list $channel $mhz [format %.2f $conv_hg_db] [format %.2f $conv_lg_db] [format %.2f $conv_step_db]]
    }
}

set text "LO across the channels\n======================\n\n"
append text "Conversion gain of laclna_mx through the reference mixer (benches/mixer.sp)\n"
append text "with the LO and the -40 dBm tone at each channel centre, at tt, from\n"
append text "\`\`tclsh review/lo_sweep.tcl\`\` (lna_core and cgm_ref extracted and merged,\n"
append text "lmix from its sheet).\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
foreach row [linsert $rows 0 {Channel "Centre (MHz)" "High gain (dB)" "Low gain (dB)" "Step (dB)"}] {
    set first 1
    foreach cell $row {
        append text [expr {$first ? "   * - " : "     - "}]$cell\n
        set first 0
    }
}
spit doc/lo_sweep.rst $text
puts $text
