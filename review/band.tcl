#!/usr/bin/env tclsh
# The model's gain, noise figure and P1dB at the IEEE 802.15.4 channel centres

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches model_lib.tcl]

if {[llength $argv] != 1} {
    error "band: usage: band.tcl MODEL_RUNS (a folder of CORNER/transistor.txt)"
}
set runs [file normalize [lindex $argv 0]]
set corners {tt slow_hot fast_cold}
set out [file join $root build band]
file delete -force $out
file mkdir $out

proc parameter {path name} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line "^localparam real $name = (\\S+);\$" $text -> value]} {
        error "band: $path has no $name"
    }
    return $value
}

set channels {}
for {set channel 11} {$channel <= 26} {incr channel} {
    lappend channels $channel [expr {(2405 + 5*($channel - 11))*1e6}]
}

set csv [list "corner,channel,frequency_mhz,gain_hg_db,gain_lg_db,nf_hg_db,nf_lg_db,p1db_hg_dbm,p1db_lg_dbm"]
foreach corner $corners {
    set transistor [file join $runs $corner transistor.txt]
    set fit_folder [file join $out $corner fit]
    puts "band: fitting the model to $transistor"
    model::evaluate $transistor [file join $root model third_order.txt] [file join $root model laclna.sv] \
        $fit_folder $corner 0
    set parameters [file join $fit_folder laclna_params.svh]
    set nf(hg) [parameter $parameters HG_NF_DB]
    set nf(lg) [parameter $parameters LG_NF_DB]

    foreach {channel frequency} $channels {
        set folder [file join $out $corner channel_$channel]
        file mkdir $folder
        set file [open [file join $folder stimulus.txt] w]
        puts $file "band hg $frequency\nband lg $frequency\nsweep hg -25 0 0.2\nsweep lg -20 8 0.2"
        close $file
        exec iverilog -g2012 -I $fit_folder -P model_tb.CARRIER_HZ=$frequency -o [file join $folder tb.vvp] \
            [file join $root model laclna.sv] [file join $root benches model_tb.sv] 2>@1
        exec vvp -n [file join $folder tb.vvp] +stimulus=[file join $folder stimulus.txt] \
            +results=[file join $folder results.txt] > [file join $folder vvp.log] 2>@1
        set results [model::read_results [file join $folder results.txt]]
        set row [list $corner $channel [expr {round($frequency/1e6)}]]
        foreach mode {hg lg} {
            lappend row [format %.2f [model::result $results band $mode $frequency]]
        }
        lappend row [format %.2f $nf(hg)] [format %.2f $nf(lg)]
        foreach mode {hg lg} {
            lappend row [format %.2f [model::sweep_p1db $results $mode $frequency]]
        }
        lappend csv [join $row ,]
    }
    puts "band: $corner done"
}

set file [open [file join $out band.csv] w]
puts $file [join $csv \n]
close $file

# doc/band.rst
set text "Model across the channels\n=========================\n\n"
append text "The real-number model was fitted by benches/model.tcl to its transistor runs on the\n"
append text "extracted lna_core at each corner (transistor figures in [file tail $runs]/CORNER/transistor.txt),\n"
append text "then run in Icarus at the sixteen IEEE 802.15.4 channel centres by review/band.tcl\n"
append text "(`make band`). Gain is the small-signal gain of a tone at the channel centre, and P1dB the\n"
append text "input power at which the model's gain there is 1 dB down. The model's noise figure is one\n"
append text "number per mode, taken from .noise at 2.44 GHz, so it is the same at every channel.\n\n"
foreach corner $corners {
    append text "$corner\n[string repeat - [string length $corner]]\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text "   * - Channel\n     - MHz\n     - Gain, high (dB)\n     - Gain, low (dB)\n     - NF, high (dB)\n     - NF, low (dB)\n     - P1dB, high (dBm)\n     - P1dB, low (dBm)\n"
    foreach line [lrange $csv 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne $corner} continue
        append text "   * - [join [lrange $fields 1 end] "\n     - "]\n"
    }
    append text "\n"
}
set file [open [file join $root doc band.rst] w]
puts -nonewline $file $text
close $file
puts "band: wrote doc/band.rst and [file join $out band.csv]"
