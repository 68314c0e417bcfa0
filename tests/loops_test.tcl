#!/usr/bin/env tclsh
# Tests of the loops bench's probe, margins, states and netlist surgery, on stand-in loops

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases loops]
source [file join $root benches loop_lib.tcl]

source [file join $root tests harness.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_loops_[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]
set points [loop::sweep_points $loop::sweep]
set top_frequency [lindex $loop::sweep 2]

# A script that must fail, and not by a test edit that missed its deck
proc fails {what script} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match "the edit *" $message]} {
            return $message
        }
        return ""
    }
    return "$what was accepted"
}

# A stand-in broken between loop_x and loop_y, probed as the bench probes;
# returns the run's folder
proc probe_run {name case circuit args} {
    set options [dict merge {op {} edits {}} $args]
    set folder [file join $::scratch $name]
    file mkdir $folder
    set deck [loop::probe_deck "loops test $name" [list [file join $::cases $case]] $circuit \
        loop_x loop_y [dict get $options op] $loop::sweep]
    foreach {pattern replacement} [dict get $options edits] {
        if {![regsub -all -line -- $pattern $deck $replacement deck]} {
            error "the edit '$pattern' matches nothing"
        }
    }
    loop::spit [file join $folder deck.sp] $deck
    loop::run [list $folder]
    return $folder
}

proc loop_gain {name case {circuit {}} args} {
    loop::read_probe [file join [probe_run $name $case $circuit {*}$args] probe.dat] $::points
}

proc margins_of {name case {circuit {}}} {
    loop::margins [loop_gain $name $case $circuit]
}

# by hand

# Two poles f1 and f2 and DC gain A: |T| = 1 where
# (1 + x/f1^2) (1 + x/f2^2) = A^2 with x = f^2. Returns {ugf pm}.
proc two_pole {gain f1 f2} {
    set a [expr {1.0/($f1*$f1*$f2*$f2)}]
    set b [expr {1.0/($f1*$f1) + 1.0/($f2*$f2)}]
    set c [expr {1.0 - $gain*$gain}]
    set f [expr {sqrt((-$b + sqrt($b*$b - 4*$a*$c))/(2*$a))}]
    list $f [expr {180 - (atan($f/$f1) + atan($f/$f2))*180/$::pi}]
}

proc two_pole_db {gain f1 f2 f} {
    expr {20*log10($gain/sqrt((1 + ($f/$f1)**2)*(1 + ($f/$f2)**2)))}
}

# Three equal poles and DC gain A: |T| = 1 at f/p = sqrt(A^(2/3) - 1), and the
# phase reaches -180 degrees at f/p = sqrt(3), where |T| = A/8. Returns {pm gm}.
proc three_pole {gain} {
    set ratio [expr {sqrt(pow($gain, 2.0/3) - 1)}]
    list [expr {180 - 3*atan($ratio)*180/$::pi}] [expr {20*log10(8.0/$gain)}]
}

# Tian probe

# An amplifier with input admittance Yin at y and a Norton output (gm, Yout)
# at x has the return ratio gm/(Yin + Yout). The probe's two runs, with 1 V
# from x to y and then 1 A into x, read vx = -(gm + Yin)/S, vy = 1 + vx and
# ip = -Yin/S, where S = Yout + gm + Yin.
test tian_return_ratio {
    set gm {2e-3 0}
    set yin {1e-4 3e-4}
    set yout {5e-5 -1e-4}
    set s [list [expr {[lindex $yout 0] + [lindex $gm 0] + [lindex $yin 0]}] [expr {[lindex $yout 1] + [lindex $yin 1]}]]
    set d [expr {[lindex $s 0]**2 + [lindex $s 1]**2}]
    proc over_s {a s d} {
        list [expr {([lindex $a 0]*[lindex $s 0] + [lindex $a 1]*[lindex $s 1])/$d}] \
             [expr {([lindex $a 1]*[lindex $s 0] - [lindex $a 0]*[lindex $s 1])/$d}]
    }
    set vx [over_s [list [expr {-([lindex $gm 0] + [lindex $yin 0])}] [expr {-[lindex $yin 1]}]] $s $d]
    set vy [list [expr {1 + [lindex $vx 0]}] [lindex $vx 1]]
    set ip [over_s [list [expr {-[lindex $yin 0]}] [expr {-[lindex $yin 1]}]] $s $d]
    set t [loop::tian $vx $vy $ip]
    set sum [list [expr {[lindex $yin 0] + [lindex $yout 0]}] [expr {[lindex $yin 1] + [lindex $yout 1]}]]
    set expected [over_s $gm $sum [expr {[lindex $sum 0]**2 + [lindex $sum 1]**2}]]
    list [near "Re T" [lindex $t 0] [lindex $expected 0] 1e-9] [near "Im T" [lindex $t 1] [lindex $expected 1] 1e-9]
}

# margins, against the hand answers

test two_pole_margin {
    lassign [two_pole 1000 10e3 10e6] ugf pm
    lassign [two_pole 2000 10e3 10e6] - pm_double
    set margins [margins_of two_pole_margin two_pole.spice]
    set problems [list [near "phase margin" [dict get $margins pm] $pm 0.5] \
        [near "unity-gain frequency (MHz)" [expr {[dict get $margins ugf]/1e6}] [expr {$ugf/1e6}] [expr {0.01*$ugf/1e6}]] \
        [near "gain margin bound" [dict get $margins gm] [expr {-[two_pole_db 1000 10e3 10e6 $::top_frequency]}] 0.05] \
        [near "bound flag" [dict get $margins gm_bound] 1 0] \
        [near "gain at 1 kHz (dB)" [dict get $margins dc_db] [two_pole_db 1000 10e3 10e6 1e3] 0.01]]
    # the tolerance must tell a loop of twice the gain apart
    if {abs($pm - $pm_double) < 10*0.5} {
        lappend problems "doubling the gain moves the phase margin by [expr {$pm - $pm_double}] degrees only"
    }
    set problems
}

test two_pole_double_gain {
    lassign [two_pole 2000 10e3 10e6] ugf pm
    set margins [margins_of two_pole_double_gain two_pole.spice ".param gain_scale=2"]
    list [near "phase margin" [dict get $margins pm] $pm 0.5] \
        [near "unity-gain frequency (MHz)" [expr {[dict get $margins ugf]/1e6}] [expr {$ugf/1e6}] [expr {0.01*$ugf/1e6}]]
}

test three_pole_stable {
    lassign [three_pole 4] pm gm
    set margins [margins_of three_pole_stable three_pole.spice]
    list [near "phase margin" [dict get $margins pm] $pm 0.5] [near "gain margin" [dict get $margins gm] $gm 0.1] \
        [near "bound flag" [dict get $margins gm_bound] 0 0]
}

test three_pole_unstable {
    lassign [three_pole 20] pm gm
    set margins [margins_of three_pole_unstable three_pole.spice ".param loop_gain=20"]
    set lines [loop::report unstable [list hg $margins]]
    set problems [list [near "phase margin" [dict get $margins pm] $pm 0.5] [near "gain margin" [dict get $margins gm] $gm 0.1]]
    if {$pm > -20 || $gm > -5} {
        lappend problems "the hand answer ($pm degrees, $gm dB) is not clearly unstable"
    }
    if {![regexp -line {^unstable_pm_deg = (-\S+)$} [join $lines \n] -> printed]} {
        lappend problems "no negative unstable_pm_deg in: [join $lines {; }]"
    } else {
        lappend problems [near "printed phase margin" $printed $pm 0.5]
    }
    set problems
}

# A loop whose gain never reaches one regulates nowhere: no phase margin is
# printed, and the gain margin is the distance of |T|'s peak below one
test no_crossing {
    set margins [margins_of no_crossing two_pole.spice ".param gain_scale=0.0005"]
    set problems [list [near "regulates" [dict get $margins regulates] 0 0] \
        [near "peak against DC gain (dB)" [dict get $margins peak_db] [dict get $margins dc_db] 0.01]]
    set lines [join [loop::report flat [list hg $margins lg $margins]] \n]
    if {[regexp -line {^flat_(pm_deg|ugf_mhz)} $lines]} {
        lappend problems "printed a phase margin: $lines"
    }
    if {![regexp -line {^flat_gm_db = (\S+)$} $lines -> printed]} {
        lappend problems "no gain margin printed: $lines"
    } else {
        lappend problems [near "printed gain margin" $printed [expr {-[dict get $margins dc_db]}] 0.01]
    }
    if {![regexp -line {^flat: no unity-gain crossing in any state \(hg, lg\)} $lines]} {
        lappend problems "no line naming the railed states: $lines"
    }
    set problems
}

test gain_above_one_at_top {
    set rows {}
    for {set k 0} {$k < 5} {incr k} {
        lappend rows [list [expr {1e3*10**$k}] 10.0 -0.1]
    }
    list [fails "a loop gain of 20 dB at the sweep's top" {loop::margins $rows}]
}

test margins_of_positive_loop {
    set rows [loop_gain margins_of_positive_loop positive.spice]
    list [fails "a positive loop's margins" {loop::margins $rows}]
}

# garbled and missing runs

test garbled_case {
    list [fails "a garbled stand-in" {probe_run garbled_case garbled.spice {}}]
}

test missing_probe_data {
    set folder [probe_run missing_probe_data two_pole.spice {} edits {{^wrdata .*$} {}}]
    list [fails "a run without probe.dat" {loop::read_probe [file join $folder probe.dat] $::points}]
}

test missing_current_run {
    list [fails "a run without the current injection's sweep" {
        probe_run missing_current_sweep two_pole.spice {} edits {{^(alter iloop_probe acmag=1)\nac dec .*$} {\1}}
    }] [fails "a current injection with the voltage source still on" {
        probe_run missing_current_alter two_pole.spice {} edits {{^alter vloop_probe acmag=0$} {}}
    }] [fails "a current injection without its current" {
        probe_run missing_current_source two_pole.spice {} edits {{^alter iloop_probe acmag=1$} {}}
    }]
}

test short_sweep {
    set folder [probe_run short_sweep two_pole.spice {} edits {{^ac dec 20 } {ac dec 10 }}]
    list [fails "a sweep of 10 points a decade" {loop::read_probe [file join $folder probe.dat] $::points}]
}

test truncated_probe_data {
    set folder [probe_run truncated_probe_data two_pole.spice {}]
    set path [file join $folder probe.dat]
    set lines [split [string trim [loop::slurp $path]] \n]
    loop::spit $path "[join [lrange $lines 0 end-1] \n]\n[lindex [lindex $lines end] 0] 0.5\n"
    list [fails "a probe.dat with a short last row" {loop::read_probe $path $::points}]
}

# operating point figures

test op_figure_printed {
    set folder [probe_run op_figure_printed follower.spice "VGAIN gain_hi 0 1.2" op {gain_hi_v {v(gain_hi)}}]
    set log [loop::slurp [file join $folder log.txt]]
    list [near "printed gain_hi_v" [loop::figure $log gain_hi_v] 1.2 1e-9]
}

test missing_op_figure {
    list [fails "an operating point figure of a missing inductor" {
        probe_run missing_op_figure two_pole.spice {} op {m1_current_ma {1e3*i(l.xdut.xls.l1)}}
    }]
}

test op_check {
    list [fails "15% high" {loop::near 5.75 5.0 0.1 "M1 current"}] \
        [fails "15% low" {loop::near 4.25 5.0 0.1 "M1 current"}] \
        [fails "a zero reference" {loop::near 0.0 0.0 0.1 "IREF"}] \
        [near "5% low" [loop::near 4.75 5.0 0.1 "M1 current"] 0.05 1e-12] \
        [near "9% high" [loop::near 5.45 5.0 0.1 "M1 current"] 0.09 1e-12]
}

test figure_printed_twice {
    list [fails "a figure printed twice" {loop::figure "iref_ua = 320\niref_ua = 321\n" iref_ua}]
}

# states

proc follower_states {name order} {
    set states {}
    foreach state $order {
        set level [expr {$state eq "hg" ? 1.2 : 0}]
        lappend states $state [margins_of ${name}_$state follower.spice "VGAIN gain_hi 0 $level"]
    }
    return $states
}

foreach {name order} {follower_regulating_state {hg lg} follower_regulating_state_reversed {lg hg}} {
    test $name {
        lassign [two_pole 1000 10e3 10e6] ugf pm
        set states [follower_states $name $order]
        set worst [loop::select $states]
        set lines [join [loop::report follower $states] \n]
        set problems [list [near "phase margin" [dict get $worst pm] $pm 0.5] \
            [near "unity-gain frequency (MHz)" [expr {[dict get $worst ugf]/1e6}] [expr {$ugf/1e6}] [expr {0.01*$ugf/1e6}]]]
        if {[dict get $worst regulating] ne "hg" || [dict get $worst railed] ne "lg"} {
            lappend problems "regulating in '[dict get $worst regulating]', railed in '[dict get $worst railed]'"
        }
        if {![regexp -line {^follower_pm_deg_hg = } $lines] || [regexp -line {_lg = } $lines]} {
            lappend problems "state figures: $lines"
        }
        if {![regexp -line {^follower: margins from hg .*no unity-gain crossing in lg$} $lines]} {
            lappend problems "no line naming the states: $lines"
        }
        set problems
    }
}

# Loop gains of 4 and 2 on three poles: the first is worse in both margins
foreach {name order} {worst_state {strong weak} worst_state_reversed {weak strong}} {
    test $name {
        set states {}
        foreach state $order {
            set gain [expr {$state eq "strong" ? 4 : 2}]
            lappend states $state [margins_of ${name}_$state three_pole.spice ".param loop_gain=$gain"]
        }
        lassign [three_pole 4] pm gm
        set worst [loop::select $states]
        set problems [list [near "phase margin" [dict get $worst pm] $pm 0.5] [near "gain margin" [dict get $worst gm] $gm 0.1]]
        if {[dict get $worst pm_state] ne "strong" || [dict get $worst gm_state] ne "strong"} {
            lappend problems "picked [dict get $worst pm_state] and [dict get $worst gm_state]"
        }
        set problems
    }
}

# The least phase margin and the least gain margin from different states
test worst_margins_apart {
    set a {regulates 1 pm 40.0 gm 20.0 ugf 1e8 gm_bound 0}
    set b {regulates 1 pm 60.0 gm 10.0 ugf 2e8 gm_bound 0}
    set problems {}
    foreach states [list [list a $a b $b] [list b $b a $a]] {
        set worst [loop::select $states]
        lappend problems [near "phase margin" [dict get $worst pm] 40 0] [near "gain margin" [dict get $worst gm] 10 0] \
            [near "unity-gain frequency" [dict get $worst ugf] 1e8 0]
        if {[dict get $worst pm_state] ne "a" || [dict get $worst gm_state] ne "b"} {
            lappend problems "picked [dict get $worst pm_state] and [dict get $worst gm_state]"
        }
    }
    set problems
}

# A follower railed at DC must regulate in its fallback state
test fallback_state {
    set regulating {regulates 1 pm 50.0 gm 15.0 ugf 1e8 gm_bound 0}
    set railed {regulates 0 dc_db -40.0 peak_db -40.0}
    set worst [loop::select [list hg $railed lg $railed edge $regulating] edge]
    set problems [list [near "phase margin" [dict get $worst pm] 50 0]]
    if {[dict get $worst regulating] ne "edge"} {
        lappend problems "regulating in [dict get $worst regulating]"
    }
    set worst [loop::select [list hg $regulating lg $regulating edge $railed] edge]
    if {[dict get $worst regulating] ne "hg lg"} {
        lappend problems "regulating in [dict get $worst regulating] with the fallback railed alone"
    }
    lappend problems [fails "a follower railed in lg and in its fallback" {
        loop::select [list hg $regulating lg $railed edge $railed] edge
    }]
}

# A follower railed in every state: the least distance of |T| below one, in
# both orders
test railed_everywhere {
    set near_one {regulates 0 dc_db -12.0 peak_db -10.0}
    set far {regulates 0 dc_db -40.0 peak_db -40.0}
    set problems {}
    foreach states [list [list hg $far lg $near_one edge $far] [list hg $near_one lg $far edge $far]] {
        set worst [loop::select $states edge]
        lappend problems [near "gain margin" [dict get $worst gm] 10 0]
        if {[dict get $worst pm] ne "" || [dict get $worst regulating] ne ""} {
            lappend problems "a phase margin '[dict get $worst pm]' from '[dict get $worst regulating]'"
        }
        if {[dict get $worst gm_state] ne [lindex $states [lsearch $states $near_one]-1]} {
            lappend problems "gain margin from [dict get $worst gm_state]"
        }
    }
    lappend problems [fails "no state at all" {loop::select {}}]
}

# positive loop

test positive_loop_gain {
    set gain [loop::positive_gain [loop_gain positive_loop_gain positive.spice]]
    list [near "gain" [dict get $gain gain] 0.4 0.004] [near "peak" [dict get $gain peak] 0.4 0.004]
}

test positive_gain_of_negative_loop {
    set rows [loop_gain positive_gain_of_negative_loop two_pole.spice]
    list [fails "a negative loop's positive gain" {loop::positive_gain $rows}]
}

# edge state arithmetic

test edge_lowest_point {
    # a deeper point before the edge is not the edge's
    set rows {{0 1.0 0} {1 0.2 5} {2 1.0 0} {3 0.9 1} {4 0.7 3} {5 0.8 2} {6 1.0 0}}
    set low [loop::lowest $rows 1 2]
    list [near "time" [lindex $low 0] 4 0] [near "current" [lindex $low 2] 3 0] \
        [near "value at 3.5" [loop::value_at $rows 1 3.5] 0.8 1e-12] \
        [fails "a point past the waveform" {loop::value_at $rows 1 7}] \
        [fails "an edge past the waveform" {loop::lowest $rows 1 7}]
}

# netlist surgery

proc find {case cell finder args} {
    set lines [loop::logical_lines [loop::slurp [file join $::cases $case]]]
    lassign [loop::subckt $lines $cell] start end
    lassign [loop::$finder [loop::elements $lines $start $end] {*}$args] fingers gate
    list [lsort [lmap device $fingers {dict get $device name}]] $gate
}

proc expect_found {found names gate} {
    if {[lindex $found 0] ne [lsort $names] || [lindex $found 1] ne $gate} {
        return "found [join [lindex $found 0] {, }] on $gate, not [join [lsort $names] {, }] on $gate"
    }
    return ""
}

proc case_without {case pattern} {
    set text [loop::slurp [file join $::cases $case]]
    if {![regsub -line -- $pattern $text {} text]} {
        error "'$pattern' matches nothing in $case"
    }
    set path [file join $::scratch [file rootname $case]_[clock clicks].spice]
    loop::spit $path $text
    return $path
}

test find_schematic {
    list [expect_found [find cgm_ref_schematic.spice cgm_ref follower_pass VCAS] XMFP fa] \
        [expect_found [find cgm_ref_schematic.spice cgm_ref follower_pass VSTEER] XMFP2 fb] \
        [expect_found [find cgm_ref_schematic.spice cgm_ref beta_k VSS] XMK ngate]
}

test find_renumbered {
    list [expect_found [find cgm_ref_renumbered.spice cgm_ref follower_pass VCAS] {X21 X31 X48 X53} n18] \
        [expect_found [find cgm_ref_renumbered.spice cgm_ref follower_pass VSTEER] {X5 X15 X42 X49} n22] \
        [expect_found [find cgm_ref_renumbered.spice cgm_ref beta_k VSS] X61 n4]
}

test find_replica {
    list [expect_found [find lna_core_fingers.spice lna_core replica_diode IREF VCAS VSS] {X8 X9 X12 X14} IREF] \
        [expect_found [find lna_core_merged.spice lna_core replica_diode IREF VCAS VSS] X5 IREF]
}

test find_missing {
    set cgm [case_without cgm_ref_schematic.spice {^XMFI .*$}]
    set core [case_without lna_core_merged.spice {^X6 .*$}]
    set beta [case_without cgm_ref_schematic.spice {^XR nr .*$}]
    list [fails "a follower without its input device" {find $cgm cgm_ref follower_pass VCAS}] \
        [fails "a replica without its cascode" {find $core lna_core replica_diode IREF VCAS VSS}] \
        [fails "a beta multiplier without its resistor" {find $beta cgm_ref beta_k VSS}]
}

test break_gates {
    set lines [loop::logical_lines [loop::slurp [file join $cases lna_core_fingers.spice]]]
    lassign [loop::subckt $lines lna_core] start end
    lassign [loop::replica_diode [loop::elements $lines $start $end] IREF VCAS VSS] fingers
    set net [loop::fresh_net $lines $start $end xreplica_xr]
    set broken [loop::break_gates $lines $fingers $net]
    set problems {}
    if {$net ne "xreplica_xr_1"} {
        lappend problems "the new net is $net"
    }
    foreach device $fingers {
        set index [dict get $device index]
        set old [regexp -all -inline {\S+} [lindex $lines $index]]
        set new [regexp -all -inline {\S+} [lindex $broken $index]]
        if {[lindex $new 2] ne $net || [lreplace $new 2 2] ne [lreplace $old 2 2]} {
            lappend problems "[lindex $lines $index] became [lindex $broken $index]"
        }
    }
    set changed 0
    foreach old $lines new $broken {
        incr changed [expr {$old ne $new}]
    }
    if {$changed != 4} {
        lappend problems "$changed lines changed, not 4"
    }
    set problems
}

finish $scratch
