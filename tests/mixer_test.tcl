#!/usr/bin/env tclsh
# Tests of the mixer bench on an ideal gain block and an ideal linear mixer

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

source [file join $root tests harness.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_mixer_tests_[pid]]
file mkdir $scratch
source [file join $root tests benches.tcl]


# complex numbers as {re im}

proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# stand-in values

set lo_frequency 2.44e9
set band_hertz {2.4e9 2.42e9 2.44e9 2.46e9 2.4835e9}
set bench_kelvin 300.15

# Values of gain_block.spice and linear_mixer.spice, with overrides as
# name=value in plain numbers
proc standin {overrides} {
    set values [dict create input_r 60.0 output_r 100.0 gain_high 5.0 gain_low 2.0 \
        mixer_r 2000.0 mixer_c 50e-15 conversion 1.0 bb_r 1000.0 bb_c 1e-12]
    foreach override $overrides {
        lassign [split $override =] name value
        dict set values $name $value
    }
    return $values
}

# Mixer's input admittance, parallel to that of output_r for port 2
proc mixer_admittance {values hertz} {
    list [expr {1.0/[dict get $values mixer_r]}] \
         [expr {2*acos(-1)*$hertz*[dict get $values mixer_c]}]
}

# MXIN over the open-circuit voltage behind output_r
proc output_divider {values hertz} {
    set load [c/ {1 0} [mixer_admittance $values $hertz]]
    c/ $load [c+ $load [list [dict get $values output_r] 0]]
}

# RFIN over the source EMF
proc input_share {values} {
    set r [dict get $values input_r]
    expr {$r/($r + 50.0)}
}

# MXIN over the source EMF/2, in dB
proc mxin_gain_db {values gain hertz} {
    expr {20*log10(2*$gain*[input_share $values]*[cabs [output_divider $values $hertz]])}
}

# Baseband I and Q magnitude over the source EMF/2: conversion times MXIN's
# amplitude halves in the low-pass, in dB
proc conversion_db {values gain} {
    expr {[mxin_gain_db $values $gain $::lo_frequency] + 20*log10([dict get $values conversion]/2.0)}
}

# Noise figure over a 290 K source: input_r and output_r add their noise at
# the bench's temperature, the stand-in at MXIN is noiseless
proc noise_figure_db {values gain} {
    dict with values {}
    set share [input_share $values]
    set added [expr {50.0/$input_r + $output_r/(50.0*($gain*$share)**2)}]
    expr {10*log10(1 + $::bench_kelvin/290.0*$added)}
}

proc s11_db {values} {
    set r [dict get $values input_r]
    expr {20*log10(abs($r - 50.0)/($r + 50.0))}
}

# The gain block is one-way, so mu is 1/|S22| at MXIN; least over the wide
# sweep, 100 points a decade from 0.1 to 10 GHz: {mu ghz}
proc least_mu {values} {
    set least {}
    for {set k 0} {$k <= 200} {incr k} {
        set hertz [expr {1e8*10**($k/100.0)}]
        set admittance [c+ [mixer_admittance $values $hertz] [list [expr {1.0/[dict get $values output_r]}] 0]]
        set z22 [c/ {1 0} $admittance]
        set s22 [c/ [c+ $z22 {-50 0}] [c+ $z22 {50 0}]]
        set mu [expr {1.0/[cabs $s22]}]
        if {$least eq "" || $mu < [lindex $least 0]} {
            set least [list $mu [expr {$hertz/1e9}]]
        }
    }
    return $least
}

# runs

# The bench with gain_block.spice (or another case) as laclna_mx and
# linear_mixer.spice (or another case) as mixer_ref. run_bench replaces only
# spice/laclna.spice, so the macro's case goes in after the title line and the
# bench's include of spice/laclna_mx.spice is dropped. tau_bb=2n holds states
# of 43 LO periods, seven measured time constants of the stand-in's 1 ns
# low-pass within them with room; lgnd=1f keeps the return out of the known
# answer.
proc run_mixer {name args} {
    set options [dict merge [list macro mixer/gain_block.spice mixer mixer/linear_mixer.spice \
        params {} edits {}] $args]
    set mixer [file join $::cases [dict get $options mixer]]
    set edits [concat [list {^\.include \S+/spice/laclna_mx\.spice$} "" \
        {^\.include \S+/benches/mixer_ref\.spice$} ".include $mixer"] [dict get $options edits]]
    run_bench $name mixer [dict get $options macro] insert 1 \
        params [concat {lgnd=1f tau_bb=2n} [dict get $options params]] edits $edits
}

# A copy of linear_mixer.spice with other ports in the pairs' places
proc mixer_ports {name ports} {
    case_copy $name mixer/linear_mixer.spice {^\.subckt mixer_ref MXIN IP IN QP QN } \
        ".subckt mixer_ref MXIN $ports "
}

# A line of the log that matches pattern, for a refusal for the right reason
proc logged {result pattern} {
    if {![regexp -line -- $pattern [dict get $result log]]} {
        return "no line of the log matches '$pattern'"
    }
    return ""
}

set mixer_figures {conv_hg_db conv_lg_db conv_step_db standin_r_ohm standin_c_ff standin_r_lg_ohm
    standin_c_lg_ff standin_gain_db tran_gain_db gain_match_db standin_gain_lg_db tran_gain_lg_db
    nf_hg_db s11_hg_db s11_lg_db band_spread_db mu_hg mu_hg_ghz mu_lg mu_lg_ghz tau_hg_ns tau_lg_ns
    power_hg_mw power_lg_mw band_gain_hg_db band_nf_hg_db}
set conversion_figures {conv_hg_db conv_lg_db conv_step_db}

# Conversion figures against the stand-in's: 0.01 dB, far inside a factor of
# 2 (6 dB) and a swapped step
proc expect_conversion {result values} {
    set high [conversion_db $values [dict get $values gain_high]]
    set low [conversion_db $values [dict get $values gain_low]]
    list [expect $result conv_hg_db 1 $high 0.01] [expect $result conv_lg_db 1 $low 0.01] \
        [expect $result conv_step_db 1 [expr {$high - $low}] 0.01]
}

# known answer

# 5 times RFIN (60 of 110 parts of the EMF) into 100 ohm and 2 kohm parallel
# 50 fF: 8.27 dB in high gain, 0.31 dB in low gain. The measured tau counts
# whole LO periods, so it lies within one of the low-pass's 1 ns.
test mixer_conversion {
    set values [standin {}]
    set r [run_mixer mixer_conversion]
    concat [list [clean $r]] [expect_conversion $r $values] \
        [list [expect $r tau_hg_ns 1 1.0 [expr {1e9/$lo_frequency}]]]
}

# The stand-in read from MXIN's fundamentals, and the gain to MXIN of the
# transient and of the small-signal run on that stand-in
test mixer_standin {
    set values [standin {}]
    set r [run_mixer mixer_standin]
    set problems [list [clean $r]]
    foreach figure {standin_r_ohm standin_r_lg_ohm} {
        lappend problems [expect $r $figure 1 2000 4]
    }
    foreach figure {standin_c_ff standin_c_lg_ff} {
        lappend problems [expect $r $figure 1 50 0.1]
    }
    set high [mxin_gain_db $values [dict get $values gain_high] $lo_frequency]
    set low [mxin_gain_db $values [dict get $values gain_low] $lo_frequency]
    lappend problems [expect $r tran_gain_db 1 $high 0.01] [expect $r standin_gain_db 1 $high 0.01] \
        [expect $r tran_gain_lg_db 1 $low 0.01] [expect $r standin_gain_lg_db 1 $low 0.01] \
        [expect $r gain_match_db 1 0 0.01]
}

# S11, noise figure, band gain and mu with the stand-in on MXIN
test mixer_small_signal {
    set values [standin {}]
    set r [run_mixer mixer_small_signal]
    set problems [list [clean $r]]
    lappend problems [expect $r s11_hg_db 1 [s11_db $values] 0.01] [expect $r s11_lg_db 1 [s11_db $values] 0.01] \
        [expect $r nf_hg_db 1 [noise_figure_db $values [dict get $values gain_high]] 0.01]
    set gains {}
    foreach hertz $band_hertz {
        lappend gains [mxin_gain_db $values [dict get $values gain_high] $hertz]
    }
    set printed [expr {[dict exists $r figures band_gain_hg_db] ? [dict get $r figures band_gain_hg_db] : {}}]
    if {[llength $printed] != 5} {
        lappend problems "band_gain_hg_db printed [llength $printed] times, not 5"
    } else {
        foreach value $printed gain $gains hertz $band_hertz {
            if {![string is double -strict $value] || abs($value - $gain) > 0.01} {
                lappend problems "band gain at [expr {$hertz/1e9}] GHz is $value dB, not $gain within 0.01"
            }
        }
    }
    set spread [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
    lappend problems [expect $r band_spread_db 1 $spread 0.001]
    lassign [least_mu $values] mu ghz
    foreach mode {hg lg} {
        lappend problems [expect $r mu_$mode 1 $mu [expr {0.002*$mu}]] [expect $r mu_${mode}_ghz 1 $ghz 1e-4]
    }
    set problems
}

# Conversion rising at the edge, and no step at all
foreach {name overrides} {mixer_step_reversed {gain_high=2 gain_low=5} mixer_no_step {gain_high=3 gain_low=3}} {
    test $name {
        set r [run_mixer $name params $overrides]
        concat [list [clean $r]] [expect_conversion $r [standin $overrides]]
    }
}

# I and Q pairs swapped, and the I pair inverted: the same magnitude
foreach {name ports} {mixer_iq_swapped {QP QN IP IN} mixer_i_inverted {IN IP QP QN}} {
    test $name {
        set straight [run_mixer ${name}_straight]
        set r [run_mixer $name mixer [mixer_ports $name $ports]]
        set problems [list [clean $straight] [clean $r]]
        foreach figure $conversion_figures {
            set values [expr {[dict exists $straight figures $figure] ? [dict get $straight figures $figure] : {}}]
            if {[llength $values] != 1} {
                lappend problems "the straight run printed $figure [llength $values] times"
            } else {
                lappend problems [expect $r $figure 1 [lindex $values 0] 0.001]
            }
        }
        concat $problems [expect_conversion $r [standin {}]]
    }
}

# unsettled runs

# A 100 ns low-pass still rises by about 0.8 dB between the high state's
# last two four-period averages
test mixer_baseband_drifting {
    set r [run_mixer mixer_baseband_drifting params {bb_c=100e-12}]
    list [refused $r $mixer_figures] \
        [logged $r {^Error: (the high-gain baseband (has not settled|does not settle|does not decay)|seven measured baseband time constants)}]
}

# A 2.5 ns low-pass moves 0.01 dB there, within the 0.02 dB, but its measured
# tau of six LO periods, seven times over, takes 42 of the 35 periods before
# the averages
test mixer_baseband_slow {
    set r [run_mixer mixer_baseband_slow params {bb_c=2.5e-12}]
    list [refused $r $mixer_figures] [logged $r {^Error: seven measured baseband time constants do not fit}]
}

test mixer_short_transient {
    set r [run_mixer mixer_short_transient edits {{^(\.tran \S+) \{2\*state_periods\*lo_period\}} {\1 {(2*state_periods - 1)*lo_period}}}]
    list [refused $r $mixer_figures] [logged $r {^Error: the transient does not hold two whole states}]
}

# garbled inputs

test mixer_garbled_macro {
    set r [run_mixer mixer_garbled_macro macro mixer/garbled.spice]
    list [refused $r $mixer_figures]
}

test mixer_garbled_mixer {
    set r [run_mixer mixer_garbled_mixer mixer mixer/garbled.spice]
    list [refused $r $mixer_figures]
}

finish $scratch
