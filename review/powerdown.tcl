#!/usr/bin/env tclsh
# Power-down review runs: EN beside a GAIN_HI edge, supply ramps with EN high,
# and the power-down current at the hot fast crossing, in build/review/powerdown.txt

source [file join [file dirname [info script]] common.tcl]

set wake [slurp benches/wake.sp]
set startup [slurp benches/startup.sp]

# EN's edges in wake.sp, from its state_time of 2 us: high from the zero state,
# low at 2, 6 and 10 us, high at 4, 8 and the measured edge at 12 us
set en_edges {2e-6 0 4e-6 1 6e-6 0 8e-6 1 10e-6 0 12e-6 1}

# GAIN_HI as a PWL that follows EN (or its inverse) shifted by offset seconds,
# with 1 ns edges like EN's
proc gain_pwl {offset inverse} {
    global en_edges
    set level [expr {$inverse ? 0 : 1}]
    set points [list 0 "[expr {$level}]*{vdd}"]
    foreach {at value} $en_edges {
        set value [expr {$inverse ? 1 - $value : $value}]
        set t [expr {$at + $offset}]
        lappend points [format %.6e $t] "[expr {1 - $value}]*{vdd}" \
            [format %.6e [expr {$t + 1e-9}]] "$value*{vdd}"
    }
    set text "VGAIN gain_drive 0 pwl("
    foreach {t v} $points {
        append text "$t {$v} "
    }
    string map {"*{vdd}" "*vdd"} "[string trimright $text])"
}

set pd_benches {}
foreach {name offset inverse} {
    wake_gain_before_en -3e-9 0
    wake_gain_after_en 3e-9 0
    wake_gain_opposite_before -3e-9 1
    wake_gain_opposite_after 3e-9 1
} {
    spit $out/$name.sp [edit $wake [list "VGAIN gain_drive 0 {vdd}" [gain_pwl $offset $inverse]]]
    lappend pd_benches $name $out/$name.sp
}

# supply ramps of 10 ns and 1 ms with EN tied to the supply; the 1 ms ramp
# runs at a 100 ns step limit, because a 1 us limit stopped on a too small
# time step while the reference snapped on
spit $out/startup_ramp10n.sp [edit $startup {".param ramp_time=20u" ".param ramp_time=10n"}]
spit $out/startup_ramp1m.sp [edit $startup {".param ramp_time=20u" ".param ramp_time=1m" "{tone_start} 10n uic" "{tone_start} 100n uic"}]
lappend pd_benches startup_ramp10n $out/startup_ramp10n.sp startup_ramp1m $out/startup_ramp1m.sp

# EN left at VDD/2, as an undriven or slow pin would sit: both EN inverters conduct
spit $out/powerdown_en_half.sp [edit [slurp benches/powerdown.sp] {"REN en 0 1k" "VEN en_half 0 pwl(0 0 {ramp_time} {vdd/2})\nREN en_half en 1k"}]
lappend pd_benches powerdown_en_half $out/powerdown_en_half.sp

# A 5 ns low glitch on EN ending at the measured edge, with EN high from the
# start before it: the supply current's last time outside 2% of its settled
# value after the glitch, and the tone's gain 1 us after it. The glitch keeps
# the current on before the edge, so the deck's check that the current
# follows EN is taken out of this copy.
spit $out/wake_en_glitch.sp [edit $wake {
    "VEN en_drive 0 pwl(0 {vdd} {state_time} {vdd} {state_time + 1n} 0\n+ {2*state_time} 0 {2*state_time + 1n} {vdd} {3*state_time} {vdd} {3*state_time + 1n} 0\n+ {4*state_time} 0 {4*state_time + 1n} {vdd} {5*state_time} {vdd} {5*state_time + 1n} 0\n+ {edge_time} 0 {edge_time + 1n} {vdd})"
    "VEN en_drive 0 pwl(0 {vdd} {edge_time - 6n} {vdd} {edge_time - 5n} 0 {edge_time} 0 {edge_time + 1n} {vdd})"
    "if off_current gt 0.5*settled_current\n  let follows = 0\nend"
    "* (the check that the current follows EN is left out of this copy)"
}]
lappend pd_benches wake_en_glitch $out/wake_en_glitch.sp

# ff, 1.32 V at 85 C, where leakage peaks
lappend pd_benches powerdown_hot benches/powerdown.sp
spit $out/powerdown.toml [extended_config powerdown {{fast_hot ff 1.32 85 bcs}} $pd_benches]

set pd_runs {}
foreach {name deck} $pd_benches {
    switch -glob $name {
        powerdown_hot {lappend pd_runs $name {fast_hot tt slow_hot}}
        powerdown_en_half {lappend pd_runs $name {tt fast_cold}}
        wake_en_glitch {lappend pd_runs $name {tt slow_cold fast_cold}}
        startup_ramp1m {lappend pd_runs $name {tt slow_cold}}
        default {lappend pd_runs $name {tt slow_hot slow_cold fast_cold}}
    }
}

# Runs side by side, eight at a time, each in its own folder
set pd_summary {}
set jobs {}
foreach {bench corners} $pd_runs {
    foreach corner $corners {
        lappend jobs $bench $corner
    }
}
while {[llength $jobs] > 0} {
    set batch [lrange $jobs 0 15]
    set jobs [lrange $jobs 16 end]
    set channels {}
    foreach {bench corner} $batch {
        set log $out/powerdown_${bench}_$corner.log
        set command [list signoff sim $out/powerdown.toml $bench --corner $corner --samples 0 \
            --out build/signoff/powerdown_${bench}_$corner]
        puts "review: [join $command]"
        lappend channels $bench $corner $log [open [list | {*}$command >& $log] w]
    }
    foreach {bench corner log channel} $channels {
        if {[catch {close $channel}]} {
            lappend pd_summary "$bench $corner: failed (log in $log)"
        } else {
            lappend pd_summary [figure_line [slurp $log] $bench $corner]
        }
    }
}
spit $out/powerdown.txt "[join $pd_summary \n]\n"
puts [join $pd_summary \n]
