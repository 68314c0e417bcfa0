#!/usr/bin/env tclsh
# Tests of the edge bench and of the low-gain settling in the function bench, on stand-ins

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

source [file join $root tests harness.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_edge_tests_[pid]]
file mkdir $scratch
source [file join $root tests benches.tcl]

# GAIN_HI edges of the benches, as {start volts}: 1.2 V, 1 ns long
set edge_ramp 1e-9

# Response at time t to the bench's GAIN_HI edges, from the integral of a
# stand-in's unit step response: a ramp of dv over edge_ramp gives
# dv/edge_ramp times the difference of the integral across the ramp.
proc ramp_response {integral t edges} {
    set sum 0.0
    foreach {start dv} $edges {
        set x [expr {$t - $start}]
        if {$x <= 0} {
            continue
        }
        set early [expr {[{*}$integral $x] - ($x > $::edge_ramp ? [{*}$integral [expr {$x - $::edge_ramp}]] : 0.0)}]
        set sum [expr {$sum + $dv/$::edge_ramp*$early}]
    }
    return $sum
}

# Integral of the step response across the resistor of a series RLC
# (band-pass), for the voltage across r per volt of step
proc band_pass_integral {r l c x} {
    set alpha [expr {$r/(2.0*$l)}]
    set omega [expr {sqrt(1.0/($l*$c) - $alpha*$alpha)}]
    set decay [expr {exp(-$alpha*$x)}]
    expr {$r/($l*$omega)*($omega - $decay*($alpha*sin($omega*$x) + $omega*cos($omega*$x)))/($alpha*$alpha + $omega*$omega)}
}

# Integral of the capacitor's step response in a series RLC (low-pass)
proc low_pass_integral {r l c x} {
    set alpha [expr {$r/(2.0*$l)}]
    set omega [expr {sqrt(1.0/($l*$c) - $alpha*$alpha)}]
    set decay [expr {exp(-$alpha*$x)}]
    set norm [expr {$alpha*$alpha + $omega*$omega}]
    set cosine [expr {($decay*($omega*sin($omega*$x) - $alpha*cos($omega*$x)) + $alpha)/$norm}]
    set sine [expr {($omega - $decay*($alpha*sin($omega*$x) + $omega*cos($omega*$x)))/$norm}]
    expr {$x - $cosine - $alpha/$omega*$sine}
}

# Integral of a first-order lag's step response
proc lag_integral {tau x} {
    expr {$x - $tau*(1 - exp(-$x/$tau))}
}

# edge bench

# Times of the edge bench and its 10 ps samples
set lead_time 20e-9
set state_time 120e-9
set sample_step 10e-12
set follower_edges [list $lead_time -1.2 [expr {$lead_time + $state_time}] 1.2]

# Stand-in values of followers_ringing.spice, with overrides as name=value
proc follower_params {overrides} {
    set params [dict create steer_gain 0.2 steer_shift 0.02 steer_r 100 cas_gain 0.05 cas_r 140]
    foreach override $overrides {
        lassign [split $override =] name value
        dict set params $name $value
    }
    return $params
}

# VSTEER or VCAS of followers_ringing.spice at time t
proc follower_volts {node params t} {
    dict with params {}
    if {$node eq "vsteer"} {
        set ring [ramp_response [list band_pass_integral $steer_r 500e-9 25e-12] $t $::follower_edges]
        set lag [expr {1.2 + [ramp_response [list lag_integral 1e-9] $t $::follower_edges]}]
        return [expr {1 + $steer_gain*$ring - $steer_shift*(1 - $lag/1.2)}]
    }
    set ring [ramp_response [list band_pass_integral $cas_r 1e-6 50e-12] $t $::follower_edges]
    expr {1 + $cas_gain*$ring}
}

# The edge bench's figures of one follower, taken from its sampled stand-in
# waveform: dict of dip_mv overshoot_mv settle_ns hg_swing_mv hg_settle_ns
proc follower_figures {node params} {
    set count [expr {round(($::lead_time + 2*$::state_time)/$::sample_step)}]
    for {set k 0} {$k < $count} {incr k} {
        lappend wave [follower_volts $node $params [expr {$k*$::sample_step}]]
    }
    set window [expr {round(10e-9/$::sample_step)}]
    set lead_last [expr {round($::lead_time/$::sample_step) - 1}]
    set low_last [expr {round(($::lead_time + $::state_time)/$::sample_step) - 1}]
    set ranges [list [list 0 $lead_last] [list [expr {$lead_last + 1}] $low_last] [list [expr {$low_last + 1}] [expr {$count - 1}]]]

    foreach range $ranges {
        lassign $range first last
        set tail [lrange $wave [expr {$last - $window + 1}] $last]
        lappend final [expr {[tcl::mathop::+ {*}$tail]/[llength $tail]}]
    }
    foreach state {1 2} {
        lassign [lindex $ranges $state] first last
        set settle($state) 0
        for {set k $first} {$k <= $last} {incr k} {
            if {abs([lindex $wave $k] - [lindex $final $state]) > 2e-3} {
                set settle($state) [expr {($k - $first + 1)*$::sample_step*1e9}]
            }
        }
    }

    lassign [lindex $ranges 1] first last
    set low [lrange $wave $first $last]
    set lowest [tcl::mathfunc::min {*}$low]
    set after [lrange $low [lsearch -exact $low $lowest] end]
    set dip [expr {max(0, [lindex $final 0] - $lowest)*1e3}]
    set overshoot [expr {max(0, [tcl::mathfunc::max {*}$after] - [lindex $final 1])*1e3}]

    lassign [lindex $ranges 2] first last
    set swing 0
    foreach value [lrange $wave $first $last] {
        set swing [expr {max($swing, abs($value - [lindex $final 1]))}]
    }
    dict create dip_mv $dip overshoot_mv $overshoot settle_ns $settle(1) \
        hg_swing_mv [expr {$swing*1e3}] hg_settle_ns $settle(2)
}

# A line of the log that matches pattern, for a refusal for the right reason
proc logged {result pattern} {
    if {![regexp -line -- $pattern [dict get $result log]]} {
        return "no line of the log matches '$pattern'"
    }
    return ""
}

set edge_figures {}
foreach node {vcas vsteer} {
    foreach figure {dip_mv overshoot_mv settle_ns hg_swing_mv hg_settle_ns} {
        lappend edge_figures ${node}_$figure
    }
}

# Printed figures against the stand-in's own: millivolts within 1% and
# 0.3 mV, settling within 0.3 ns
proc expect_followers {result overrides} {
    set problems {}
    set params [follower_params $overrides]
    foreach node {vcas vsteer} {
        dict for {figure value} [follower_figures $node $params] {
            set tolerance [expr {[string match *_ns $figure] ? 0.3 : 0.01*$value + 0.3}]
            lappend problems [expect $result ${node}_$figure 1 $value $tolerance]
        }
    }
    return $problems
}

test edge_ringing {
    set r [run_bench edge_ringing edge edge/followers_ringing.spice]
    concat [list [clean $r]] [expect_followers $r {}]
}

# Hand values of the same stand-in: a dip of 107 mV plus the 20 mV shift and
# a first overshoot of 0.305 of the dip for VSTEER, 32.6 mV and 0.167 for VCAS
test edge_ringing_by_hand {
    set r [run_bench edge_ringing_by_hand edge edge/followers_ringing.spice]
    list [clean $r] [expect $r vsteer_dip_mv 1 127 3] [expect $r vsteer_overshoot_mv 1 [expr {0.305*107}] 2] \
        [expect $r vcas_dip_mv 1 32.6 1] [expect $r vcas_overshoot_mv 1 [expr {0.167*32.6}] 0.5]
}

# Lifted at the high-to-low edge: the dip is the second peak and the
# overshoot the third
test edge_swapped_sign {
    set overrides {steer_gain=-0.2 cas_gain=-0.05}
    set r [run_bench edge_swapped_sign edge edge/followers_ringing.spice params $overrides]
    concat [list [clean $r]] [expect_followers $r $overrides]
}

# VSTEER moved more than VCAS at one edge and less at the other, so that the
# figures of one follower cannot be read off the other
test edge_followers_apart {
    set overrides {steer_gain=0.02 steer_shift=0 cas_gain=0.2}
    set r [run_bench edge_followers_apart edge edge/followers_ringing.spice params $overrides]
    concat [list [clean $r]] [expect_followers $r $overrides]
}

# A ring that decays over microseconds never settles within a state
test edge_never_settles {
    set r [run_bench edge_never_settles edge edge/followers_ringing.spice params {steer_r=2 steer_gain=2}]
    list [refused $r $edge_figures] [logged $r {^Error: vsteer (moves|does not settle)}]
}

# A low-gain shift of VSTEER of 100 mV that drifts in with 100 ns still moves
# over the state's last windows
test edge_drifting {
    set case [case_copy edge_drifting edge/followers_ringing.spice {^CLAG lag VSS 1p$} {CLAG lag VSS 100p}]
    set r [run_bench edge_drifting edge $case params {steer_shift=0.1}]
    list [refused $r $edge_figures] [logged $r {^Error: vsteer (moves|does not settle)}]
}

test edge_without_vsteer {
    set case [case_copy edge_without_vsteer edge/followers_ringing.spice {^BVSTEER .*$} {}]
    set r [run_bench edge_without_vsteer edge $case]
    list [refused $r $edge_figures] [logged $r {^Error: no linearized vsteer}]
}

test edge_short_transient {
    set r [run_bench edge_short_transient edge edge/followers_ringing.spice \
        edits {{^(\.tran \S+) \{run_end\}} {\1 {run_end - 30n}}}]
    list [refused $r $edge_figures] [logged $r {^Error: the transient is short}]
}

test edge_garbled_case {
    set r [run_bench edge_garbled_case edge pad_garbled.spice]
    list [refused $r $edge_figures]
}

# function: low-gain settling

set tone_frequency 2.44e9
set state_periods 130

# Low-gain settling of a gain stand-in, from its gain in dB at time t (the
# command gain_db), by the function bench's rule: a dict of settle_ns and
# overshoot_db, or of told 0 when the low state is too short to tell.
proc low_gain_figures {gain_db} {
    set pi [expr {acos(-1)}]
    set period [expr {1.0/$::tone_frequency}]
    set low_from [expr {$::state_periods*$period}]
    set window_re 0.0
    set window_im 0.0
    set window_source 0.0
    for {set p 0} {$p < $::state_periods} {incr p} {
        set out_re 0.0
        set out_im 0.0
        set source_im 0.0
        for {set j 0} {$j < 128} {incr j} {
            set t [expr {$low_from + ($p*128 + $j)*$period/128}]
            set phase [expr {2*$pi*$::tone_frequency*$t}]
            set amplitude [expr {10**([{*}$gain_db $t]/20.0)}]
            set out_re [expr {$out_re + $amplitude*sin($phase)*cos($phase)}]
            set out_im [expr {$out_im + $amplitude*sin($phase)*sin($phase)}]
            set source_im [expr {$source_im + sin($phase)*sin($phase)}]
        }
        lappend gains [expr {20*log10(hypot($out_re, $out_im)/$source_im)}]
        if {$p >= $::state_periods - 32} {
            set window_re [expr {$window_re + $out_re}]
            set window_im [expr {$window_im + $out_im}]
            set window_source [expr {$window_source + $source_im}]
        }
    }
    set final [expr {20*log10(hypot($window_re, $window_im)/$window_source)}]

    set settled 0
    set reached -1
    for {set p 0} {$p < $::state_periods} {incr p} {
        set gain [lindex $gains $p]
        if {abs($gain - $final) > 0.2} {
            set settled [expr {$p + 1}]
        }
        if {$reached < 0 && $gain <= $final} {
            set reached $p
        }
    }
    set overshoot [expr {max(0, [tcl::mathfunc::max {*}[lrange $gains $reached end]] - $final)}]
    set late_first [expr {[tcl::mathop::+ {*}[lrange $gains end-31 end-16]]/16.0}]
    set late_second [expr {[tcl::mathop::+ {*}[lrange $gains end-15 end]]/16.0}]
    if {$settled > $::state_periods - 32 || abs($late_second - $late_first) > 0.05} {
        return [dict create told 0]
    }
    dict create told 1 settle_ns [expr {$settled*$period*1e9}] overshoot_db $overshoot
}

set gain_edges [list [expr {$state_periods/$tone_frequency}] -1.2]

# Gain in dB of gain_lag.spice and gain_ringing.spice, from the high state
proc lag_gain_db {low step tau t} {
    expr {$low + $step*(1.2 + [ramp_response [list lag_integral $tau] $t $::gain_edges])/1.2}
}

proc ringing_gain_db {low step t} {
    expr {$low + $step*(1.2 + [ramp_response [list low_pass_integral 277.3 1e-6 2.416e-12] $t $::gain_edges])/1.2}
}

set lg_figures {lg_settle_ns lg_overshoot_db}

# Printed figures against the stand-in's own: settling within one tone
# period (0.41 ns), overshoot within 0.03 dB
proc expect_low_gain {result gain_db} {
    set expected [low_gain_figures $gain_db]
    if {![dict get $expected told]} {
        return [list "the stand-in itself does not settle within the low state"]
    }
    list [expect $result lg_settle_ns 1 [dict get $expected settle_ns] 0.42] \
        [expect $result lg_overshoot_db 1 [dict get $expected overshoot_db] 0.03]
}

# 6 dB through 4 ns: 6 exp(-t/4 ns) = 0.2 dB about 14 ns after the edge
test function_lg_lag {
    set r [run_bench function_lg_lag function edge/gain_lag.spice params {lgnd=1f}]
    concat [list [clean $r] [expect $r gain_lg_db 1 -6 0.02] [expect $r lg_settle_ns 1 14 1]] \
        [expect_low_gain $r {lag_gain_db -6 6 4e-9}]
}

# Overshoot of the second peak, 4 dB times 0.5 squared; the first peak lies
# below the final gain
test function_lg_ringing {
    set r [run_bench function_lg_ringing function edge/gain_ringing.spice params {lgnd=1f}]
    concat [list [clean $r] [expect $r lg_overshoot_db 1 1 0.05]] [expect_low_gain $r {ringing_gain_db -6 4}]
}

# Gain rising into the low state: the first peak, 2 dB, is the overshoot
test function_lg_ringing_swapped {
    set r [run_bench function_lg_ringing_swapped function edge/gain_ringing.spice params {lgnd=1f step_db=-4}]
    concat [list [clean $r] [expect $r lg_overshoot_db 1 2 0.1]] [expect_low_gain $r {ringing_gain_db -6 -4}]
}

# Gain rising into the low state without a ring has no overshoot
test function_lg_lag_swapped {
    set r [run_bench function_lg_lag_swapped function edge/gain_lag.spice params {lgnd=1f step_db=-6}]
    concat [list [clean $r] [expect $r lg_overshoot_db 1 0 0.01]] [expect_low_gain $r {lag_gain_db -6 -6 4e-9}]
}

# A 40 ns lag has not settled in the 53 ns low state: the bench prints its
# gains and no settling figure
test function_lg_too_short {
    set r [run_bench function_lg_too_short function edge/gain_lag.spice params {lgnd=1f lag_c=40p}]
    set problems [list [clean $r]]
    foreach {figure count} {gain_hg_db 2 gain_lg_db 1 step_db 1 vcas_dip_mv 1} {
        set values [expr {[dict exists $r figures $figure] ? [dict get $r figures $figure] : {}}]
        if {[llength $values] != $count || [lsearch -not -regexp $values {^[-+0-9.eE]+$}] >= 0} {
            lappend problems "$figure reads '$values'"
        }
    }
    if {[dict get [low_gain_figures {lag_gain_db -6 6 40e-9}] told]} {
        lappend problems "the stand-in itself settles within the low state"
    }
    foreach figure $lg_figures {
        if {[dict exists $r figures $figure]} {
            lappend problems "$figure = [dict get $r figures $figure] was printed"
        }
    }
    if {![string match "*too short to tell*" [dict get $r log]]} {
        lappend problems "no note of the short state"
    }
    set problems
}

test function_lg_missing_linearize {
    set r [run_bench function_lg_missing_linearize function edge/gain_lag.spice edits {{^linearize .*$} {}}]
    list [refused $r $lg_figures] [logged $r {^Error: the transient}]
}

test function_lg_garbled_case {
    set r [run_bench function_lg_garbled_case function pad_garbled.spice]
    list [refused $r $lg_figures]
}

finish $scratch
