#!/usr/bin/env tclsh
# Tests of the benches' own arithmetic, with stand-in circuits in place of the amplifier

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

source [file join $root tests harness.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_tests_[pid]]
file mkdir $scratch

# complex numbers as {re im}

proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc conj {a} { list [lindex $a 0] [expr {-[lindex $a 1]}] }

# two-port networks as ABCD matrices {A B C D}

proc series {z} { list {1 0} $z {0 0} {1 0} }
proc shunt {z} { list {1 0} {0 0} [c/ {1 0} $z] {1 0} }
proc cascade {args} {
    set m [list {1 0} {0 0} {0 0} {1 0}]
    foreach n $args {
        lassign $m a b c d
        lassign $n e f g h
        set m [list [c+ [c* $a $e] [c* $b $g]] [c+ [c* $a $f] [c* $b $h]] \
                    [c+ [c* $c $e] [c* $d $g]] [c+ [c* $c $f] [c* $d $h]]]
    }
    return $m
}

# S-parameters in 50 ohms, as a dict of s11 s12 s21 s22
proc sparams {m} {
    lassign $m a b c d
    set z0 {50 0}
    set bz [c/ $b $z0]
    set cz [c* $c $z0]
    set den [c+ [c+ $a $bz] [c+ $cz $d]]
    set det [c- [c* $a $d] [c* $b $c]]
    dict create s11 [c/ [c- [c+ $a $bz] [c+ $cz $d]] $den] \
                s12 [c/ [c* {2 0} $det] $den] \
                s21 [c/ {2 0} $den] \
                s22 [c/ [c- [c+ $bz $d] [c+ $a $cz]] $den]
}

proc mu {s} {
    dict with s {}
    set delta [c- [c* $s11 $s22] [c* $s12 $s21]]
    expr {(1 - [cabs $s11]**2) / ([cabs [c- $s22 [c* $delta [conj $s11]]]] + [cabs [c* $s12 $s21]])}
}

proc reactance {kind value hertz} {
    set w [expr {2*acos(-1)*$hertz}]
    expr {$kind eq "L" ? [list 0 [expr {$w*$value}]] : [list 0 [expr {-1/($w*$value)}]]}
}

# The 6.02 dB T pad of the cases with the bench's return inductance under its
# shunt arm, then an element in series with RFOUT.
proc pad_network {hertz kind value {lgnd 0.1e-9}} {
    set arm [c+ [list [expr {200.0/3}] 0] [reactance L $lgnd $hertz]]
    cascade [series [list [expr {50.0/3}] 0]] [shunt $arm] [series [list [expr {50.0/3}] 0]] \
        [series [reactance $kind $value $hertz]]
}

# The wide sweep of the sp deck: 100 points a decade from 0.1 to 10 GHz
proc wide_grid {} {
    for {set k 0} {$k <= 200} {incr k} {
        lappend grid [expr {1e8 * 10**($k/100.0)}]
    }
    return $grid
}

# Least mu over the wide grid: {mu ghz |s12| |s22|}
proc least_mu {kind value} {
    set least {}
    foreach hertz [wide_grid] {
        set s [sparams [pad_network $hertz $kind $value]]
        set m [mu $s]
        if {$least eq "" || $m < [lindex $least 0]} {
            set least [list $m [expr {$hertz/1e9}] [cabs [dict get $s s12]] [cabs [dict get $s s22]]]
        }
    }
    return $least
}

source [file join $root tests benches.tcl]

set band_ghz {2.4 2.42 2.44 2.46 2.4835}
set sp_figures {s21_hg_db s21_lg_db step_db s11_hg_db s11_lg_db s22_hg_db s22_lg_db mu_hg mu_lg}

# sp

test sp_pad_6db {
    set r [run_bench sp_pad_6db sp pad_6db.spice params {lgnd=1f}]
    set problems [list [clean $r]]
    lappend problems [expect $r s21_hg_db 5 -6.0206 0.05] [expect $r s21_lg_db 5 -6.0206 0.05]
    lappend problems [expect $r step_db 5 0 0.01]
    foreach figure {s11_hg_db s11_lg_db s22_hg_db s22_lg_db} {
        lappend problems [expect_below $r $figure 5 -60]
    }
    lappend problems [expect $r mu_hg 1 4 0.001] [expect $r mu_lg 1 4 0.001]
    set values [expr {[dict exists $r figures band_ghz] ? [dict get $r figures band_ghz] : {}}]
    if {[llength $values] != 5} {
        lappend problems "band_ghz printed [llength $values] times"
    } else {
        foreach value $values ghz $band_ghz {
            if {abs($value - $ghz) > 1e-4} {
                lappend problems "band point $value GHz, expected $ghz"
            }
        }
    }
    set problems
}

test sp_pad_step {
    set r [run_bench sp_pad_step sp pad_step.spice params {lgnd=1f}]
    list [clean $r] [expect $r s21_hg_db 5 -6.0206 0.05] [expect $r s21_lg_db 5 -9.5424 0.05] \
        [expect $r step_db 5 3.5218 0.05] [expect $r s22_lg_db 5 -9.5424 0.05]
}

foreach {name kind value end} {sp_mu_least_at_low_end C 20e-12 0.1 sp_mu_least_at_high_end L 2e-9 10} {
    test $name {
        lassign [least_mu $kind $value] least ghz s12 s22
        set problems {}
        if {abs($ghz - $end) > 1e-6} {
            lappend problems "the stand-in's least mu lies at $ghz GHz, not at $end GHz"
        }
        set r [run_bench $name sp pad_mu_[expr {$kind eq "C" ? "low" : "high"}].spice]
        lappend problems [clean $r]
        foreach mode {hg lg} {
            lappend problems [expect $r mu_$mode 1 $least [expr {0.002*$least}]] \
                [expect $r mu_${mode}_ghz 1 $end 1e-4] \
                [expect $r mu_${mode}_s12_mag 1 $s12 [expr {0.002*$s12}]] \
                [expect $r mu_${mode}_s22_mag 1 $s22 [expr {0.002*$s22}]]
        }
        set problems
    }
}

test sp_m1_current {
    set r [run_bench sp_m1_current sp m1_current.spice params {lgnd=1f}]
    list [clean $r] [expect $r m1_current_ma 1 4.5 0.045] [expect $r s21_hg_db 5 -6.0206 0.05] \
        [expect_below $r s11_pd_db 5 -60]
}

test sp_missing_source_inductor {
    set case [case_copy sp_missing_source_inductor m1_current.spice {^XLs .*$} {RS S VSS 1}]
    set r [run_bench sp_missing_source_inductor sp $case]
    list [refused $r [concat $sp_figures m1_current_ma s11_pd_db]]
}

# S11 with EN low on a stand-in that opens its input when EN is low
test sp_s11_enable_low {
    set r [run_bench sp_s11_enable_low sp enable_open_input.spice params {lgnd=1f}]
    list [clean $r] [expect_below $r s11_hg_db 5 -60] [expect $r s11_pd_db 5 0 0.01]
}

# The whole amplifier from its schematics, with their wire-load estimates
proc schematic_case {name} {
    set lines [list "* laclna from its schematics"]
    foreach path {spice/inductor_q10.spice build/netlist/cgm_ref.spice build/netlist/lmatch.spice
                  build/netlist/lna_cascode.spice build/netlist/lna_steer.spice
                  build/netlist/lna_replica.spice spice/lna_core.spice spice/laclna.spice
                  benches/board.spice} {
        set file [file join $::root $path]
        if {![file exists $file]} {
            error "$path is missing (make netlist lvs-netlist)"
        }
        lappend lines ".include $file"
    }
    set path [file join $::scratch $name.spice]
    spit $path [join $lines \n]\n
    return $path
}

# With EN held low the reference is off, so M1's current reads far below the
# 3.8 to 5.4 mA of the corners and a row bound from them fails.
test sp_reference_held_off {
    set case [schematic_case sp_reference_held_off]
    set on [run_bench sp_reference_on sp $case kit 1]
    set off [run_bench sp_reference_held_off sp $case kit 1 edits {{^VEN en_drive 0 .*$} {VEN en_drive 0 0}}]
    set problems [list [clean $on] [clean $off] [expect_below $off m1_current_ma 1 0.04]]
    set values [expr {[dict exists $on figures m1_current_ma] ? [dict get $on figures m1_current_ma] : {}}]
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]] || [lindex $values 0] < 3} {
        lappend problems "with EN high m1_current_ma reads '$values'"
    }
    set problems
}

test sp_missing_port {
    set r [run_bench sp_missing_port sp pad_6db.spice edits {{^VPORT2 .*$} {}}]
    list [refused $r $sp_figures]
}

test sp_missing_band_sweep {
    set r [run_bench sp_missing_band_sweep sp pad_6db.spice edits {{^  sp lin .*$} {}}]
    list [refused $r $sp_figures]
}

test sp_garbled_case {
    set r [run_bench sp_garbled_case sp pad_garbled.spice]
    list [refused $r $sp_figures]
}

# noise, against F = 1 + 3 T / 290 K of a matched pad with a power loss of 4

foreach temp {27 85 -40} {
    test noise_pad_6db_at_$temp {
        set nf [expr {10*log10(1 + 3*($temp + 273.15)/290)}]
        set r [run_bench noise_pad_6db_at_$temp noise pad_6db.spice temp $temp params {lgnd=1f}]
        list [clean $r] [expect $r nf_hg_db 5 $nf 0.02]
    }
}

test noise_pad_12db {
    set nf [expr {10*log10(1 + 15*300.15/290)}]
    set r [run_bench noise_pad_12db noise pad_12db.spice params {lgnd=1f}]
    list [clean $r] [expect $r nf_hg_db 5 $nf 0.02]
}

test noise_missing_analysis {
    set r [run_bench noise_missing_analysis noise pad_6db.spice edits {{^noise v\(rfout\).*$} {}}]
    list [refused $r nf_hg_db]
}

# power

test power_10mw {
    set r [run_bench power_10mw power pad_power.spice]
    list [clean $r] [expect $r p_hg_mw 1 10.0 0.02]
}

test power_missing_run {
    set r [run_bench power_missing_run power pad_power.spice edits {{^run$} {}}]
    list [refused $r p_hg_mw]
}

test power_empty_window {
    set r [run_bench power_empty_window power pad_power.spice edits {{^let average_from = .*$} {let average_from = 2e-6}}]
    list [refused $r p_hg_mw]
}

test power_window_past_run {
    set r [run_bench power_window_past_run power pad_power.spice \
        edits {{^let average_from = .*$} {let average_from = 3e-6} {^let average_to = .*$} {let average_to = 4e-6}}]
    list [refused $r p_hg_mw]
}

# function

set function_figures {gain_hg_db gain_lg_db step_db}

test function_pad_6db {
    set r [run_bench function_pad_6db function pad_6db.spice params {lgnd=1f}]
    list [clean $r] [expect $r gain_hg_db 2 -6.0206 0.1] [expect $r gain_lg_db 1 -6.0206 0.1] \
        [expect $r step_db 1 0 0.02]
}

test function_pad_12db {
    set r [run_bench function_pad_12db function pad_12db.spice params {lgnd=1f}]
    list [clean $r] [expect $r gain_hg_db 2 -12.0412 0.1] [expect $r gain_lg_db 1 -12.0412 0.1]
}

test function_pad_step {
    set r [run_bench function_pad_step function pad_step.spice params {lgnd=1f}]
    list [clean $r] [expect $r gain_hg_db 2 -6.0206 0.1] [expect $r gain_lg_db 1 -9.5424 0.1] \
        [expect $r step_db 1 3.5218 0.1]
}

# The series 2 nH turns the phase, so this holds the measure to |S21| and not
# to one quadrature.
test function_reactive_pad {
    set s21 [expr {20*log10([cabs [dict get [sparams [pad_network 2.44e9 L 2e-9]] s21]])}]
    set r [run_bench function_reactive_pad function pad_mu_high.spice]
    list [clean $r] [expect $r gain_hg_db 2 $s21 0.02] [expect $r gain_lg_db 1 $s21 0.02]
}

test function_missing_linearize {
    set r [run_bench function_missing_linearize function pad_6db.spice edits {{^linearize .*$} {}}]
    list [refused $r $function_figures]
}

test function_short_transient {
    set r [run_bench function_short_transient function pad_6db.spice \
        edits {{^(\.tran \S+) \{3\*state_periods\*tone_period\}} {\1 {(3*state_periods - 10)*tone_period}}}]
    list [refused $r $function_figures]
}

test function_garbled_case {
    set r [run_bench function_garbled_case function pad_garbled.spice]
    list [refused $r $function_figures]
}

# A high-to-low GAIN_HI edge of 1 ns through the 10 ns high-pass of vcas_dip.spice
proc vcas_dip_mv {gain} {
    expr {1e3*$gain*1.2*10*(1 - exp(-0.1))}
}

test function_vcas_dip {
    set r [run_bench function_vcas_dip function vcas_dip.spice params {lgnd=1f}]
    list [clean $r] [expect $r vcas_dip_mv 1 [vcas_dip_mv 0.1] 0.5] [expect $r gain_lg_db 1 -6.0206 0.1]
}

test function_vcas_steady {
    set r [run_bench function_vcas_steady function vcas_dip.spice params {lgnd=1f vcas_dip_gain=0}]
    list [clean $r] [expect $r vcas_dip_mv 1 0 0.01]
}

# VCAS lifted at the edge reads no dip, not a negative one
test function_vcas_lift {
    set r [run_bench function_vcas_lift function vcas_dip.spice params {lgnd=1f vcas_dip_gain=-0.1}]
    list [clean $r] [expect $r vcas_dip_mv 1 0 0.01]
}

test function_without_vcas {
    set case [case_copy function_without_vcas pad_6db.spice {^RVCAS .*$} {}]
    set r [run_bench function_without_vcas function $case params {lgnd=1f}]
    list [refused $r [concat $function_figures vcas_dip_mv]]
}

# powerdown, against the 5 uA that powerdown_leak.spice draws with EN low

set powerdown_figures {pd_current_ua}

test powerdown_leak_5ua {
    set r [run_bench powerdown_leak_5ua powerdown powerdown_leak.spice]
    list [clean $r] [expect $r pd_current_ua 1 5.0 0.05]
}

test powerdown_enable_high {
    set r [run_bench powerdown_enable_high powerdown powerdown_leak.spice edits {{^REN en 0 1k$} {REN vsup en 1k}}]
    list [clean $r] [expect $r pd_current_ua 1 0 0.001]
}

test powerdown_missing_run {
    set r [run_bench powerdown_missing_run powerdown powerdown_leak.spice edits {{^run$} {}}]
    list [refused $r $powerdown_figures]
}

test powerdown_window_in_ramp {
    set r [run_bench powerdown_window_in_ramp powerdown powerdown_leak.spice params {ramp_time=9u}]
    list [refused $r $powerdown_figures]
}

test powerdown_garbled_case {
    set r [run_bench powerdown_garbled_case powerdown pad_garbled.spice]
    list [refused $r $powerdown_figures]
}

# wake, on single-pole supply currents. The pole charges and discharges with
# its time constant through the bench's EN sequence (high, low, high, low,
# high, low, 2 us each), the settled value is its mean over the last 0.1 us of
# the 5 us after the edge, and the answer is where it last leaves 2% of that.
proc wake_time_us {tau} {
    set level 0.0
    foreach high {1 0 1 0 1 0} {
        set decay [expr {exp(-2e-6/$tau)}]
        set level [expr {$high ? 1 - (1 - $level)*$decay : $level*$decay}]
    }
    set settled [expr {1 - (1 - $level)*$tau/0.1e-6*(exp(-4.9e-6/$tau) - exp(-5e-6/$tau))}]
    # half of the 1 ns edge
    expr {1e6*$tau*log((1 - $level)/(1 - 0.98*$settled)) + 0.5e-3}
}

set wake_figures {wake_time_us wake_settled_ma wake_gain_db}

# A run that prints no wake time, either by refusing or by a note, with the
# tone's gain still printed when it ran through
proc no_wake_time {r} {
    if {[dict get $r code] != 0 || [llength [dict get $r errors]] > 0} {
        return [refused $r $::wake_figures]
    }
    set problems {}
    if {[dict exists $r figures wake_time_us]} {
        lappend problems "wake_time_us = [dict get $r figures wake_time_us] was printed"
    }
    if {![dict exists $r figures wake_gain_db]} {
        lappend problems "no wake_gain_db"
    }
    return $problems
}


test wake_pole_0.2us {
    set answer [wake_time_us 0.2e-6]
    set r [run_bench wake_pole_0.2us wake wake_pole.spice params {lgnd=1f}]
    list [clean $r] [expect $r wake_time_us 1 $answer [expr {0.01*$answer}]] \
        [expect $r wake_settled_ma 1 1.0 0.001] [expect $r wake_gain_db 1 -6.0206 0.1]
}

# A slow wake reads its own slow answer, well over the 1 us row.
test wake_pole_1us {
    set answer [wake_time_us 1e-6]
    set r [run_bench wake_pole_1us wake wake_pole.spice params {lgnd=1f wake_tau=1u}]
    set problems [list [clean $r] [expect $r wake_time_us 1 $answer [expr {0.01*$answer}]]]
    if {$answer < 3} {
        lappend problems "the 1 us pole's answer is $answer us"
    }
    set problems
}

test wake_never_settles {
    set r [run_bench wake_never_settles wake wake_drifting.spice params {lgnd=1f}]
    list [refused $r $wake_figures]
}

test wake_pole_5us {
    set r [run_bench wake_pole_5us wake wake_pole.spice params {lgnd=1f wake_tau=5u}]
    no_wake_time $r
}

# An amplifier that ignores EN gets no wake time, so the row fails by its
# missing figure, while the tone's gain is still printed for its own row.
test wake_no_enable {
    set r [run_bench wake_no_enable wake wake_no_enable.spice params {lgnd=1f}]
    no_wake_time $r
}

test wake_no_tone {
    set r [run_bench wake_no_tone wake wake_no_tone.spice params {lgnd=1f}]
    if {[dict get $r code] != 0 || [llength [dict get $r errors]] > 0} {
        return [refused $r wake_gain_db]
    }
    list [expect_below $r wake_gain_db 1 -100]
}

test wake_missing_tone_run {
    set r [run_bench wake_missing_tone_run wake wake_pole.spice edits {{^alterparam tone_on=1$} {}} params {lgnd=1f}]
    list [refused $r $wake_figures]
}

test wake_garbled_case {
    set r [run_bench wake_garbled_case wake pad_garbled.spice]
    list [refused $r $wake_figures]
}

# startup, on the kit's devices

test startup_leak_25pct {
    set r [run_bench startup_leak_25pct startup pad_ref_25pct.spice kit 1 params {lgnd=1f}]
    list [clean $r] [expect $r gain_hg_db 2 -6.0206 0.1] [expect $r startup_leak_pct 2 25 0.25]
}

# A second run that cannot start must not print the first run's figures again.
test startup_second_run_broken {
    set r [run_bench startup_second_run_broken startup pad_ref_25pct.spice kit 1 \
        edits [list {^    alterparam zero_state=1$} "    alterparam zero_state=1\n    alterparam settle_time=-30u"]]
    set problems [list]
    if {[dict get $r code] == 0 && [llength [dict get $r errors]] == 0} {
        lappend problems "ngspice ran without an error"
    }
    foreach figure {gain_hg_db startup_leak_pct} {
        set values [expr {[dict exists $r figures $figure] ? [dict get $r figures $figure] : {}}]
        if {[llength [lsearch -all -regexp $values {^[-+0-9.]}]] > 1} {
            lappend problems "$figure was printed for the second run: $values"
        }
    }
    set problems
}

test startup_without_start_device {
    set r [run_bench startup_without_start_device startup pad_ref_no_start.spice kit 1]
    list [refused $r {gain_hg_db startup_leak_pct}]
}

test startup_without_reference {
    set r [run_bench startup_without_reference startup pad_6db.spice kit 1]
    list [refused $r {gain_hg_db startup_leak_pct}]
}

# replica ratio, on stand-in cores whose M1 current is a multiple of IREF

test replica_ratio_16 {
    set r [run_bench replica_ratio_16 replica_ratio core_ratio_16.spice insert 1]
    list [clean $r] [expect $r replica_ratio 1 16 0.01]
}

test replica_ratio_swapped {
    set r [run_bench replica_ratio_swapped replica_ratio core_ratio_swapped.spice insert 1]
    list [clean $r] [expect $r replica_ratio 1 -16 0.01]
}

test replica_ratio_dead_reference {
    set r [run_bench replica_ratio_dead_reference replica_ratio core_ratio_dead.spice insert 1 \
        edits {{^\.param iref_dc=.*$} {.param iref_dc=0}}]
    list [refused $r {replica_ratio}]
}

test replica_ratio_garbled_case {
    set r [run_bench replica_ratio_garbled_case replica_ratio pad_garbled.spice insert 1]
    list [refused $r {replica_ratio}]
}

# the shorted dummies of an extracted netlist

proc dummy_junctions {name case} {
    set output [file join $::scratch $name.spice]
    set code [catch {exec tclsh [file join $::root layout dummy_junctions.tcl] $case $output 2>@1} log]
    set lines [expr {[file exists $output] ? [split [string trim [exec cat $output]] \n] : {}}]
    dict create code $code log $log lines $lines
}

test dummy_junctions_lumped_area {
    set r [dummy_junctions dummy_junctions_lumped_area [file join $cases extracted_dummies.spice]]
    set lines [dict get $r lines]
    set problems {}
    if {[dict get $r code] != 0} {lappend problems "exited with an error: [dict get $r log]"}
    if {![string match "*1 of 2 shorted dummies*" [dict get $r log]]} {lappend problems "said [dict get $r log]"}
    if {![string match "X0 x x x VSS * ad=0.68p pd=4.68u as=0 ps=0 *" [lindex $lines 2]]} {
        lappend problems "first dummy reads '[lindex $lines 2]'"
    }
    foreach index {3 4} {
        if {![string match "* as=0.38p ps=2.38u *" [lindex $lines $index]]} {
            lappend problems "a finger changed: '[lindex $lines $index]'"
        }
    }
    if {[llength $lines] != 8} {lappend problems "[llength $lines] lines, not 8"}
    set problems
}

test dummy_junctions_missing_file {
    set r [dummy_junctions dummy_junctions_missing_file [file join $cases no_such_netlist.spice]]
    expr {[dict get $r code] != 0 ? "" : "a missing netlist passed"}
}

test dummy_junctions_no_dummy {
    set r [dummy_junctions dummy_junctions_no_dummy [file join $cases pad_6db.spice]]
    expr {[dict get $r code] != 0 ? "" : "a netlist with no dummy passed"}
}

# laclna_mx repeats laclna's top level line for line except the output cell,
# so every element line must match once that cell is set aside
proc top_elements {path subckt} {
    set lines {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt $subckt " $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {$inside && [regexp {^[A-Za-z]} $line]} {
            lappend lines $line
        }
    }
    error "no subcircuit $subckt in $path"
}

test mx_top_follows_laclna {
    set product [top_elements [file join $root spice laclna.spice] laclna]
    set mixer [top_elements [file join $root spice laclna_mx.spice] laclna_mx]
    set problems {}
    if {[llength [lsearch -all -regexp $product {^xmatch }]] != 1} {
        lappend problems "laclna has no single xmatch"
    }
    if {[llength [lsearch -all -regexp $mixer {^xmix }]] != 1} {
        lappend problems "laclna_mx has no single xmix"
    }
    set product [lsearch -all -inline -not -regexp $product {^xmatch }]
    set mixer [lsearch -all -inline -not -regexp $mixer {^xmix }]
    if {$product ne $mixer} {
        lappend problems "laclna_mx's top level differs from laclna's"
    }
    set problems
}

test mx_top_follows_laclna_catches_a_change {
    set copy [file join $scratch laclna_mx_changed.spice]
    spit $copy [string map {{XCdec3 VDD VSS cap_cmim w=75u} {XCdec3 VDD VSS cap_cmim w=70u}} \
        [slurp [file join $root spice laclna_mx.spice]]]
    set product [top_elements [file join $root spice laclna.spice] laclna]
    set mixer [top_elements $copy laclna_mx]
    set product [lsearch -all -inline -not -regexp $product {^xmatch }]
    set mixer [lsearch -all -inline -not -regexp $mixer {^xmix }]
    expr {$product eq $mixer ? "a changed decap went unnoticed" : ""}
}

finish $scratch
