#!/usr/bin/env tclsh
# Tests of the model bench's arithmetic, fits and figures, on signals with known answers

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases model_bench]
source [file join $root benches model_lib.tcl]

source [file join $root tests harness.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_model_bench_[pid]]
file mkdir $scratch

proc fails {what script} {
    if {[catch {uplevel 1 $script} message]} {
        return ""
    }
    return "$what was accepted"
}

proc write {name text} {
    set path [file join $::scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

set pi [expr {acos(-1)}]
set carrier 2.44e9
set period [expr {1/$carrier}]

# A source EMF of amplitude 2A and phase a, an output of amplitude B and
# phase b, at 128 points a period
proc tone_rows {periods source_amplitude source_phase output_amplitude output_phase} {
    global pi carrier
    set rows {}
    set step [expr {1/($carrier*128)}]
    for {set n 0} {$n <= $periods*128} {incr n} {
        set t [expr {$n*$step}]
        set w [expr {2*$pi*$carrier*$t}]
        lappend rows [list $t [expr {2*$source_amplitude*cos($w + $source_phase)}] \
            [expr {$output_amplitude*cos($w + $output_phase)}]]
    }
    return $rows
}

# envelopes

test period_gain_known_tone {
    # 0.01 V incident, 0.05 V out, 30 degrees ahead: 13.98 dB at +30 degrees
    set gains [model::period_gains [model::period_phasors [tone_rows 4 0.01 0.2 0.05 [expr {0.2 + $pi/6}]] $carrier 128]]
    set problems {}
    if {[llength $gains] != 4} {
        lappend problems "[llength $gains] periods, not 4"
    }
    foreach gain $gains {
        lappend problems [near "gain" [model::db $gain] [expr {20*log10(5.0)}] 1e-6]
        lappend problems [near "phase" [model::degrees $gain] 30 1e-6]
    }
    set problems
}

test period_gain_lagging_tone {
    set gains [model::period_gains [model::period_phasors [tone_rows 2 0.02 0 0.01 [expr {-$pi/4}]] $carrier 128]]
    list [near "gain" [model::db [lindex $gains 0]] [expr {20*log10(0.5)}] 1e-6] \
        [near "phase" [model::degrees [lindex $gains 0]] -45 1e-6]
}

test period_phasors_wrong_sampling {
    set rows [tone_rows 2 0.01 0 0.01 0]
    set coarse {}
    foreach {row other} $rows {
        lappend coarse $row
    }
    fails "a waveform at 64 points a period" {model::period_phasors $coarse $carrier 128}
}

test level_gains_second_half {
    # each level settles from 0 dB in its first half; the second half holds the level's gain
    set gains {}
    foreach level_db {10 8 5} {
        for {set k 0} {$k < 10} {incr k} {
            set db [expr {$k < 5 ? 0.0 : $level_db}]
            lappend gains [list [expr {pow(10, $db/20.0)}] 0.0]
        }
    }
    set result [model::level_gains $gains {-30 -10 -5} 10]
    list [near "first level" [dict get $result -30] 10 1e-9] [near "second level" [dict get $result -10] 8 1e-9] \
        [near "third level" [dict get $result -5] 5 1e-9] \
        [fails "a stepped tone short of its levels" {model::level_gains [lrange $gains 0 25] {-30 -10 -5} 10}]
}

# mode switch

# Amplitude a period: before, then after an edge at edge_period a delay and
# a first-order move to after with time constant tau, read at mid-period
proc switched {gains_name edge_period next_period before after delay tau} {
    upvar 1 $gains_name gains
    global period
    for {set k [llength $gains]} {$k < $next_period} {incr k} {
        set t [expr {($k + 0.5)*$period - $edge_period*$period - $delay}]
        set a [expr {$t <= 0 ? $before : $after + ($before - $after)*exp(-$t/$tau)}]
        lappend gains [list $a 0.0]
    }
}

test switching_known_edges {
    set gains {}
    switched gains 0 40 5.0 5.0 0 1e-9
    switched gains 40 140 5.0 1.6 3.0e-9 1.5e-9
    switched gains 140 180 1.6 5.0 0.6e-9 0.3e-9
    set timing [model::fit_switching $gains 40 140 180 $period]
    list [near "delay to low gain" [dict get $timing to_lg_delay] 3.0e-9 0.1e-9] \
        [near "time constant to low gain" [dict get $timing to_lg_tau] 1.5e-9 0.15e-9] \
        [near "delay to high gain" [dict get $timing to_hg_delay] 0.6e-9 0.1e-9] \
        [near "time constant to high gain" [dict get $timing to_hg_tau] 0.3e-9 0.15e-9]
}

test switching_no_move {
    set gains {}
    switched gains 0 180 5.0 5.0 0 1e-9
    fails "a sequence whose gain never moves" {model::fit_switching $gains 40 140 180 $period}
}

# band shape

proc synthetic_band {frequencies gain_db phase resonances} {
    set points {}
    foreach f $frequencies {
        lappend points $f [model::band_gain $f $gain_db $phase $resonances]
    }
    return $points
}

test band_fit_two_resonances {
    set resonances {3.1e9 1.6 2.2e9 2.3}
    set fit_grid {}
    set held_grid {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {2.2e9 + $k*10e6}]
        if {$k % 2} {lappend fit_grid $f} else {lappend held_grid $f}
    }
    set fit [model::fit_band [synthetic_band $fit_grid 16.8 124.5 $resonances]]
    set problems {}
    foreach {f h} [synthetic_band $held_grid 16.8 124.5 $resonances] {
        set model [model::band_gain $f [dict get $fit gain_db] [dict get $fit phase_degrees] [dict get $fit resonances]]
        lappend problems [near "gain at $f" [model::db $model] [model::db $h] 0.01]
        lappend problems [near "phase at $f" [model::degrees [model::cdiv $model $h]] 0 0.1]
    }
    set problems
}

test band_fit_mirrored_resonance_shows {
    # the same resonance mirrored about 2.5 GHz moves the held-out gain by more than 0.3 dB
    set grid {}
    for {set k 0} {$k <= 60} {incr k} {lappend grid [expr {2.2e9 + $k*10e6}]}
    set fit [model::fit_band [synthetic_band $grid 14 0 {2.3e9 4.0 0 0}]]
    set mirrored [model::band_gain 2.7e9 14 0 {2.3e9 4.0 0 0}]
    set model [model::band_gain 2.7e9 [dict get $fit gain_db] [dict get $fit phase_degrees] [dict get $fit resonances]]
    set direct [model::band_gain 2.3e9 14 0 {2.3e9 4.0 0 0}]
    list [near "fitted gain at 2.7 GHz" [model::db $model] [model::db $mirrored] 0.01] \
        [expr {abs([model::db $direct] - [model::db $mirrored]) > 0.3 ? "" : "the mirror does not show"}]
}

test band_fit_too_few_points {
    fails "a band fit on four points" {model::fit_band [synthetic_band {2.3e9 2.4e9 2.5e9 2.6e9} 10 0 {2.4e9 2 0 0}]}
}

# compression law

test law_p1db_cubic_alone {
    # knee 1 and no saturation: 1 + 2 x = 10^0.1, so P1dB = IIP3 - 8.879 dB
    near "P1dB" [model::law_p1db 0 100 1] [expr {10*log10((pow(10, 0.1) - 1)/2)}] 0.001
}

test compression_fit_known_law {
    set points {}
    foreach dbm {-30 -20 -17 -15 -12 -10 -8} {
        lappend points $dbm [expr {13.7 + [model::compression_db [model::dbm_amplitude $dbm] \
            [model::dbm_amplitude 5.0] [model::dbm_amplitude -10.0] 1.9]}]
    }
    set fit [model::fit_compression $points 15.0]
    list [near "saturation" [dict get $fit saturation_dbm] -10.0 0.1] [near "knee" [dict get $fit knee] 1.9 0.04] \
        [near "IIP3" [dict get $fit iip3_dbm] 5.0 0.1] [near "rms" [dict get $fit rms_db] 0 0.005]
}

test compression_fit_too_few_levels {
    fails "a compression fit on two levels" {model::fit_compression {-30 13.7 -10 12.7} 15}
}

# picking the worst

test worst_both_orders {
    set problems {}
    foreach differences {{a 0.3 b -0.5 c 0.1} {c 0.1 b -0.5 a 0.3}} {
        lassign [model::worst $differences] name value
        if {$name ne "b" || $value != -0.5} {
            lappend problems "worst of $differences is $name $value"
        }
    }
    foreach differences {{a 0.5 b -0.3} {b -0.3 a 0.5}} {
        lassign [model::worst $differences] name value
        if {$name ne "a"} {
            lappend problems "worst of $differences is $name"
        }
    }
    lappend problems [fails "no differences" {model::worst {}}]
}

test least_band_gain_both_orders {
    set problems {}
    foreach results {
        {{band hg 2.40e9 13.9 0} {band hg 2.48e9 13.6 0}}
        {{band hg 2.48e9 13.6 0} {band hg 2.40e9 13.9 0}}
    } {
        lappend problems [near "least gain" [model::least_band_gain $results hg {2.4e9 2.48e9}] 13.6 1e-9]
    }
    lappend problems [fails "a missing band point" {model::least_band_gain [lindex $results 0] hg {2.4e9 2.44e9}}]
}

test sweep_p1db_interpolated {
    # 1 dB down halfway between -10 (0.8 dB down) and -9 dBm (1.2 dB down)
    set results {{band lg 2.44e9 4.0 0} {sweep lg -12 4.0} {sweep lg -11 3.6} {sweep lg -10 3.2} {sweep lg -9 2.8} {sweep lg -8 2.0}}
    list [near "P1dB" [model::sweep_p1db $results lg] -9.5 1e-9] \
        [fails "a sweep that never compresses" {model::sweep_p1db {{band lg 2.44e9 4.0 0} {sweep lg -12 4.0} {sweep lg -11 3.9} {sweep lg -10 3.8} {sweep lg -9 3.7}} lg}]
}

# inputs that must fail

test read_table_missing_file {
    fails "a missing file" {model::read_table [file join $scratch no_such_file] frequency {s21_re s21_im}}
}

test read_table_garbled {
    set problems {}
    set header " frequency s21_re s21_im\n"
    lappend problems [fails "a wrong header" {model::read_table [write wrong_header " frequency s21_im s21_re\n 2.4e9 1 2\n"] frequency {s21_re s21_im}}]
    lappend problems [fails "nan" {model::read_table [write nan "$header 2.4e9 nan 2\n"] frequency {s21_re s21_im}}]
    lappend problems [fails "a short row" {model::read_table [write short_row "$header 2.4e9 1\n"] frequency {s21_re s21_im}}]
    lappend problems [fails "a header alone" {model::read_table [write header_only $header] frequency {s21_re s21_im}}]
    lappend problems [fails "two points in one number" {model::read_table [write two_points "$header 2.4e9 1.2.3 2\n"] frequency {s21_re s21_im}}]
    set rows [model::read_table [write good "$header 2.4e9 1.5 -2e-3\n"] frequency {s21_re s21_im}]
    if {$rows ne {{2.4e9 1.5 -2e-3}}} {
        lappend problems "a good table reads '$rows'"
    }
    set problems
}

test read_results_garbled {
    list [fails "results without an end" {model::read_results [write no_end "band hg 2.4e9 13.9 120\n"]}] \
        [fails "a garbled result" {model::read_results [write garbled "band hg 2.4e9 13.9\nend\n"]}] \
        [fails "results after the end" {model::read_results [write after_end "end\nwindow lg 4.1\n"]}] \
        [fails "missing results" {model::read_results [file join $scratch no_results]}]
}

test read_third_order_garbled {
    list [fails "a file without lg" {model::read_third_order [write only_hg "hg 15\n"]}] \
        [fails "a word for a number" {model::read_third_order [write word "hg 15\nlg high\n"]}] \
        [fails "a missing file" {model::read_third_order [file join $scratch no_third_order]}] \
        [near "hg offset" [dict get [model::read_third_order [write good_third "# offsets\nhg 12.5\nlg 14\n"]] hg] 12.5 0]
}

test read_transistor_garbled {
    list [fails "an unknown kind" {model::read_transistor [write unknown "gain hg 13\n"]}] \
        [fails "a band point without its use" {model::read_transistor [write no_use "band hg 2.4e9 1 2\n"]}] \
        [fails "a level of no mode" {model::read_transistor [write no_mode "level xg -10 13 fit\n"]}]
}

# wake timing

# M1's current after EN's edge as a single pole behind a delay, on a 5 ns grid
proc wake_rows {delay tau final} {
    set rows {}
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k*5e-9}]
        set current [expr {$t <= $delay ? 1e-9 : 1e-9 + $final*(1 - exp(-($t - $delay)/$tau))}]
        lappend rows [list $t $current]
    }
    return $rows
}

test fit_wake_known_pole {
    set fit [model::fit_wake [wake_rows 60e-9 150e-9 5e-3]]
    list [near "delay" [dict get $fit delay] 60e-9 3e-9] [near "tau" [dict get $fit tau] 150e-9 3e-9]
}

test fit_wake_other_pole {
    # a short delay and a long pole, so a swap of the two reads far off
    set fit [model::fit_wake [wake_rows 10e-9 400e-9 3e-3]]
    list [near "delay" [dict get $fit delay] 10e-9 5e-9] [near "tau" [dict get $fit tau] 400e-9 8e-9]
}

test fit_wake_garbled {
    set flat {}
    foreach row [wake_rows 60e-9 150e-9 5e-3] {
        lappend flat [list [lindex $row 0] 5e-3]
    }
    list [fails "a current that never rises" {model::fit_wake $flat}] \
        [fails "a dead reference" {model::fit_wake [wake_rows 60e-9 150e-9 0.0]}] \
        [fails "too few points" {model::fit_wake [lrange [wake_rows 60e-9 150e-9 5e-3] 0 3]}] \
        [fails "a wake line without its time constant" {model::read_transistor [write no_tau "wake 5e-8\n"]}]
}

# The whole fit and model run on transistor figures of the extracted core
# at tt, with the model as built and with its band shape or its mode switch
# removed by a planted bug

proc evaluate_with {name patch} {
    global root cases scratch
    set source [file join $root model laclna.sv]
    if {$patch ne ""} {
        set folder [file join $scratch $name]
        file mkdir [file join $folder model]
        file copy -force $source [file join $folder model laclna.sv]
        exec patch -s -d $folder -p1 -i [file join $cases $patch]
        set source [file join $folder model laclna.sv]
    }
    model::evaluate [file join $cases transistor_tt.txt] [file join $cases third_order.txt] $source \
        [file join $scratch $name run] tt 0
}

proc figure {evaluation name} {
    dict get [dict get $evaluation figures] $name
}

test evaluate_model_as_built {
    set evaluation [evaluate_with as_built ""]
    list [expr {[figure $evaluation s21_error_db] < 0.2 ? "" : "s21_error_db is [figure $evaluation s21_error_db]"}] \
        [near "least high-gain S21" [figure $evaluation s21_hg_db] 13.636 0.02]
}

test evaluate_without_band_shape {
    set error [figure [evaluate_with no_band_shape no_band_shape.patch] s21_error_db]
    expr {$error > 1.0 ? "" : "a model without its band shape reads s21_error_db = $error"}
}

test evaluate_without_mode_switch {
    set error [figure [evaluate_with no_mode_switch no_mode_switch.patch] s21_error_db]
    expr {$error > 1.0 ? "" : "a model without its mode switch reads s21_error_db = $error"}
}

finish $scratch
