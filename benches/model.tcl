#!/usr/bin/env tclsh
# laclna model bench: transistor runs at one corner, the model's fit, and the model in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_lib.tcl]

set short [expr {$argv eq "--short"}]
if {!$short && [llength $argv] > 0} {
    error "model: usage: model.tcl ?--short?"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set"
    }
}
set run [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)

set carrier 2.44e9
set period [expr {1/$carrier}]
set points_per_period 128

# compression levels in dBm, small-signal reference first; the sixth is held
# out of the fit
set levels(hg) {-30 -20 -17 -15 -13.5 -12 -10 -8}
set levels(lg) {-22 -12.5 -9.5 -7.5 -6 -4.5 -2.5 -0.5}
set held_out 5
set level_periods 10

# gain-pin sequence of model_tone.sp, in tone periods
set fall_period 40
set rise_period 140
set end_period 180
set windows {hg_first 20 40 lg 120 140 hg_again 160 180}

# A deck of benches/ with the corner's models and cells in place of the
# amplifier's include line
proc write_deck {template folder {more {}}} {
    global root env
    set text [model::slurp [file join $root benches $template]]
    set line {.include $ROOT/spice/laclna.spice}
    set at [string first $line $text]
    if {$at < 0 || [string first $line $text [expr {$at + 1}]] >= 0} {
        error "model: $template has no single include of the amplifier"
    }
    set includes ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $root/spice/laclna.spice"
    set text [string replace $text $at [expr {$at + [string length $line] - 1}] $includes]
    set text [string map [list {$ROOT} $root] $text]
    foreach {old new} $more {
        set at [string first $old $text]
        if {$at < 0} {
            error "model: $template has no '$old'"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    file mkdir $folder
    model::spit [file join $folder deck.sp] $text
}

# Series sources that step the tone's EMF up at whole periods
proc write_levels {path dbms periods} {
    set lines {}
    set previous 0.0
    set node 0
    set count [llength $dbms]
    for {set k 0} {$k < $count} {incr k} {
        set emf [expr {2*[model::dbm_amplitude [lindex $dbms $k]]}]
        set next [expr {$k == $count - 1 ? "src" : "src_$k"}]
        lappend lines "VLEVEL$k $next $node sin(0 [expr {$emf - $previous}] {tone_frequency} {[expr {$k*$periods}]*tone_period})"
        set previous $emf
        set node $next
    }
    lappend lines ".param run_periods=[expr {$count*$periods}]"
    model::spit $path "[join $lines \n]\n"
}

# ngspice runs side by side, one thread each; each must end cleanly
proc run_decks {folders} {
    set channels {}
    foreach folder $folders {
        set command "cd '$folder' && exec ngspice -b deck.sp > log.txt 2>&1"
        lappend channels $folder [open |[list sh -c $command] r] [clock seconds]
    }
    set failed {}
    foreach {folder channel started} $channels {
        read $channel
        if {[catch {close $channel}]} {
            lappend failed [file tail $folder]
        }
        puts stderr "model: [file tail $folder] collected after [expr {[clock seconds] - $started}] s"
    }
    foreach folder $folders {
        set log [model::slurp [file join $folder log.txt]]
        if {[regexp -line {^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted} $log found]} {
            lappend failed "[file tail $folder] ($found)"
        }
        # The figures stand then only if the reference started (the model's
        # high-gain row shows it), so the log says so.
        if {[regexp -line {^Note: Transient op started} $log]} {
            puts stderr "model: [file tail $folder] reached its operating point only through ngspice's transient fallback"
        }
    }
    if {[llength $failed]} {
        error "model: ngspice failed in [join $failed {, }]"
    }
}

# transistor runs

set decks {}
write_deck model_band.sp [file join $run band]
lappend decks [file join $run band]
if {!$short} {
    write_deck model_noise.sp [file join $run noise]
    write_deck model_tone.sp [file join $run tone]
    write_deck model_wake.sp [file join $run wake]
    foreach mode {hg lg} {
        set folder [file join $run compression_$mode]
        set gain_level [expr {$mode eq "hg" ? "{vdd}" : "0"}]
        write_deck model_compression.sp $folder [list {.param gain_level={vdd}} ".param gain_level=$gain_level"]
        write_levels [file join $folder levels.inc] $levels($mode) $level_periods
    }
    lappend decks [file join $run noise] [file join $run tone] [file join $run wake] \
        [file join $run compression_hg] [file join $run compression_lg]
}
run_decks $decks

# transistor figures, reduced to a file of their own

set lines [list "# laclna transistor figures at corner $corner, reduced by benches/model.tcl from its runs"]
foreach mode {hg lg} {
    set rows [model::read_table [file join $run band band_$mode] frequency {s21_re s21_im s11_db s22_db}]
    if {[llength $rows] != 61} {
        error "model: band_$mode holds [llength $rows] points, not 61"
    }
    set edge [model::read_table [file join $run band edge_$mode] frequency {s21_re s21_im s11_db s22_db}]
    if {[llength $edge] != 1 || abs([lindex $edge 0 0] - 2.4835e9) > 1} {
        error "model: edge_$mode does not hold 2.4835 GHz alone"
    }
    set index 0
    foreach row $rows {
        lassign $row frequency re im
        lappend lines "band $mode $frequency $re $im [expr {$index % 2 ? "fit" : "held"}]"
        incr index
    }
    lassign [lindex $edge 0] frequency re im
    lappend lines "band $mode $frequency $re $im held"
}

if {!$short} {
    set log [model::slurp [file join $run noise log.txt]]
    foreach mode {hg lg} {
        if {![regexp -line "^nf_$mode = (\\S+)\$" $log -> value]} {
            error "model: the noise run printed no nf_$mode"
        }
        lappend lines "nf $mode [model::number $value nf_$mode]"
    }

    set rows [model::read_waveforms [file join $run tone tone.dat] {v(src) v(rfout)}]
    set gains [model::period_gains [model::period_phasors $rows $carrier $points_per_period]]
    if {[llength $gains] < $end_period} {
        error "model: the tone sequence holds [llength $gains] periods, not $end_period"
    }
    lappend lines "sequence $period $fall_period $rise_period $end_period"
    foreach {name from to} $windows {
        lappend lines "window $name $from $to"
    }
    set index 0
    foreach gain [lrange $gains 0 [expr {$end_period - 1}]] {
        lappend lines "period $index [lindex $gain 0] [lindex $gain 1]"
        incr index
    }

    # M1's current from EN's rising edge at 4 us of model_wake.sp
    set edge 4e-6
    set rows {}
    foreach row [model::read_waveforms [file join $run wake wake.dat] {i(l.xdut.xls.l1)}] {
        lassign $row t current
        if {$t >= $edge} {
            lappend rows [list [expr {$t - $edge}] $current]
        }
    }
    set wake [model::fit_wake $rows]
    lappend lines "wake [dict get $wake delay] [dict get $wake tau]"

    foreach mode {hg lg} {
        set rows [model::read_waveforms [file join $run compression_$mode compression.dat] {v(src) v(rfout)}]
        set gains [model::period_gains [model::period_phasors $rows $carrier $points_per_period]]
        set index 0
        foreach {dbm gain_db} [model::level_gains $gains $levels($mode) $level_periods] {
            lappend lines "level $mode $dbm $gain_db [expr {$index == $held_out ? "held" : "fit"}]"
            incr index
        }
    }
}
set transistor [file join $run transistor.txt]
model::spit $transistor "[join $lines \n]\n"

# fit, model run and figures

set evaluation [model::evaluate $transistor [file join $root model third_order.txt] [file join $root model laclna.sv] \
    [file join $run model] $corner $short]
if {!$short} {
    model::spit [file join $run compression.csv] [dict get $evaluation curves]
}
foreach {name value} [dict get $evaluation figures] {
    puts "$name = $value"
}
