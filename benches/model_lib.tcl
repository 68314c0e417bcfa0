# Arithmetic of the model bench: waveforms, envelopes, fits and figures

namespace eval model {
    variable benches [file dirname [file normalize [info script]]]
}

# complex numbers as {re im}

proc model::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        error "model: division by a zero phasor"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc model::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc model::db {a} { expr {20*log10([cabs $a])} }
proc model::degrees {a} { expr {atan2([lindex $a 1], [lindex $a 0])*180/acos(-1)} }

proc model::slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc model::spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# power and amplitude on 50 ohms
proc model::dbm_amplitude {dbm} { expr {sqrt(2*50*pow(10, ($dbm - 30)/10.0))} }
proc model::amplitude_dbm {amplitude} { expr {10*log10($amplitude*$amplitude/(2*50)) + 30} }

proc model::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "model: $what is not a finite number: '$text'"
    }
    return $text
}

# wrdata with wr_singlescale and wr_vecnames: a header naming the scale and
# the columns, then rows of numbers
proc model::read_table {path scale columns} {
    if {![file readable $path]} {
        error "model: no data file $path"
    }
    set file [open $path]
    set header [regexp -all -inline {\S+} [gets $file]]
    if {$header ne [concat $scale $columns]} {
        close $file
        error "model: $path does not hold $scale and [join $columns {, }] (header '$header')"
    }
    set rows {}
    set line_number 1
    while {[gets $file line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $columns] + 1} {
            close $file
            error "model: $path line $line_number has [llength $line] fields"
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach value $fields {
            number $value "$path line $line_number"
        }
        lappend rows $fields
    }
    close $file
    if {[llength $rows] == 0} {
        error "model: $path holds no data"
    }
    return $rows
}

proc model::read_waveforms {path columns} {
    set rows [read_table $path time $columns]
    if {[llength $rows] < 2} {
        error "model: $path holds no waveform"
    }
    return $rows
}

# Phasor of each whole tone period, V = (2/P) sum v exp(-j w t), for every
# column, from rows linearized at points_per_period points a period
proc model::period_phasors {rows frequency points_per_period} {
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {abs($step*$frequency*$points_per_period - 1) > 1e-6} {
        error "model: the waveform is not sampled at $points_per_period points a tone period"
    }
    set columns [expr {[llength [lindex $rows 0]] - 1}]
    set periods [expr {[llength $rows]/$points_per_period}]
    set omega [expr {2*acos(-1)*$frequency}]
    set result {}
    for {set period 0} {$period < $periods} {incr period} {
        set sums [lrepeat $columns {0.0 0.0}]
        for {set point 0} {$point < $points_per_period} {incr point} {
            set row [lindex $rows [expr {$period*$points_per_period + $point}]]
            set phase [expr {$omega*[lindex $row 0]}]
            set c [expr {cos($phase)}]
            set s [expr {sin($phase)}]
            for {set column 0} {$column < $columns} {incr column} {
                set v [lindex $row [expr {$column + 1}]]
                lassign [lindex $sums $column] re im
                lset sums $column [list [expr {$re + $v*$c}] [expr {$im - $v*$s}]]
            }
        }
        set phasors {}
        foreach sum $sums {
            lappend phasors [list [expr {2.0*[lindex $sum 0]/$points_per_period}] [expr {2.0*[lindex $sum 1]/$points_per_period}]]
        }
        lappend result $phasors
    }
    return $result
}

# Transducer gain of each period, output over the incident wave (half the EMF)
proc model::period_gains {phasors} {
    set gains {}
    foreach pair $phasors {
        lassign $pair source output
        lappend gains [cdiv $output [list [expr {[lindex $source 0]/2}] [expr {[lindex $source 1]/2}]]]
    }
    return $gains
}

# Nelder-Mead simplex on a command that maps a point (a list) to a cost, for a
# fixed number of iterations, from a start point and per-coordinate steps
proc model::minimise {cost start steps iterations} {
    set n [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [{*}$cost $point]
    }

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set best [lindex $order 0]
        set worst [lindex $order end]
        set second [lindex $order end-1]

        # centroid of all but the worst
        set centroid [lrepeat $n 0.0]
        foreach index $order {
            if {$index == $worst} continue
            for {set i 0} {$i < $n} {incr i} {
                lset centroid $i [expr {[lindex $centroid $i] + [lindex $simplex $index $i]/double($n)}]
            }
        }
        set worst_point [lindex $simplex $worst]
        set reflected [model::along $centroid $worst_point -1.0]
        set reflected_value [{*}$cost $reflected]

        if {$reflected_value < [lindex $values $best]} {
            set expanded [model::along $centroid $worst_point -2.0]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex $worst $expanded
                lset values $worst $expanded_value
            } else {
                lset simplex $worst $reflected
                lset values $worst $reflected_value
            }
        } elseif {$reflected_value < [lindex $values $second]} {
            lset simplex $worst $reflected
            lset values $worst $reflected_value
        } else {
            set contracted [model::along $centroid $worst_point 0.5]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values $worst]} {
                lset simplex $worst $contracted
                lset values $worst $contracted_value
            } else {
                # shrink towards the best
                set best_point [lindex $simplex $best]
                for {set index 0} {$index <= $n} {incr index} {
                    if {$index == $best} continue
                    set point [model::along $best_point [lindex $simplex $index] 0.5]
                    lset simplex $index $point
                    lset values $index [{*}$cost $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $simplex $best] [lindex $values $best]]
}

# centroid + factor*(point - centroid)
proc model::along {centroid point factor} {
    set result {}
    foreach c $centroid p $point {
        lappend result [expr {$c + $factor*($p - $c)}]
    }
    return $result
}

# Band shape: H(f) = G exp(j phi) / prod (1 + j 2 Q (f - F)/F), Q = 0 absent
proc model::resonators {f resonances} {
    set shape {1.0 0.0}
    foreach {frequency q} $resonances {
        if {$q == 0} continue
        set shape [cdiv $shape [list 1.0 [expr {2*$q*($f - $frequency)/$frequency}]]]
    }
    return $shape
}

proc model::band_gain {f gain_db phase_degrees resonances} {
    set magnitude [expr {pow(10, $gain_db/20.0)}]
    set phase [expr {$phase_degrees*acos(-1)/180}]
    cmul [list [expr {$magnitude*cos($phase)}] [expr {$magnitude*sin($phase)}]] [resonators $f $resonances]
}

# Best constant G for a resonator shape: the mean of log(H/shape), with the
# phase unwrapped from the first point
proc model::constant_gain {points resonances} {
    set sum_db 0.0
    set sum_phase 0.0
    set previous {}
    foreach {f h} $points {
        set ratio [cdiv $h [resonators $f $resonances]]
        set phase [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]
        if {$previous ne ""} {
            set pi [expr {acos(-1)}]
            while {$phase - $previous > $pi} { set phase [expr {$phase - 2*$pi}] }
            while {$phase - $previous < -$pi} { set phase [expr {$phase + 2*$pi}] }
        }
        set previous $phase
        set sum_db [expr {$sum_db + [db $ratio]}]
        set sum_phase [expr {$sum_phase + $phase}]
    }
    set count [expr {[llength $points]/2}]
    set phase_degrees [expr {$sum_phase/$count*180/acos(-1)}]
    set phase_degrees [expr {$phase_degrees - 360*round($phase_degrees/360.0)}]
    list [expr {$sum_db/$count}] $phase_degrees
}

# Squared log error of a shape with its best G: (ln|ratio|)^2 + (phase)^2
proc model::band_cost {points point} {
    lassign $point f1 log_q1 f2 log_q2
    if {$f1 < 1.0 || $f1 > 4.0 || $f2 < 1.0 || $f2 > 4.0 || abs($log_q1) > 4 || abs($log_q2) > 4} {
        return 1e9
    }
    set resonances [list [expr {$f1*1e9}] [expr {exp($log_q1)}] [expr {$f2*1e9}] [expr {exp($log_q2)}]]
    lassign [constant_gain $points $resonances] gain_db phase_degrees
    set cost 0.0
    foreach {f h} $points {
        set ratio [cdiv [band_gain $f $gain_db $phase_degrees $resonances] $h]
        set cost [expr {$cost + pow(log([cabs $ratio]), 2) + pow(atan2([lindex $ratio 1], [lindex $ratio 0]), 2)}]
    }
    return $cost
}

# Fit of two resonances to {f H ...}; returns a dict of gain_db phase_degrees
# resonances and the worst magnitude error on the fit points
proc model::fit_band {points} {
    if {[llength $points] < 10} {
        error "model: a band fit needs at least five points"
    }
    set peak_f 0
    set peak 0
    foreach {f h} $points {
        if {[cabs $h] > $peak} {
            set peak [cabs $h]
            set peak_f $f
        }
    }
    set peak_ghz [expr {$peak_f/1e9}]
    set best {}
    set best_cost 1e99
    foreach offset {-0.3 0.0 0.3} {
        foreach q2 {2.0 5.0} {
            set start [list [expr {$peak_ghz + $offset}] 0.0 $peak_ghz [expr {log($q2)}]]
            lassign [minimise [list model::band_cost $points] $start {0.1 0.5 0.05 0.5} 400] point cost
            if {$cost < $best_cost} {
                set best $point
                set best_cost $cost
            }
        }
    }
    lassign $best f1 log_q1 f2 log_q2
    set resonances [list [expr {$f1*1e9}] [expr {exp($log_q1)}] [expr {$f2*1e9}] [expr {exp($log_q2)}]]
    lassign [constant_gain $points $resonances] gain_db phase_degrees
    set worst 0.0
    foreach {f h} $points {
        set error [expr {abs([db [band_gain $f $gain_db $phase_degrees $resonances]] - [db $h])}]
        set worst [expr {max($worst, $error)}]
    }
    dict create gain_db $gain_db phase_degrees $phase_degrees resonances $resonances worst_db $worst
}

# AM-AM law in dB at input amplitude A:
#   g(A) = [1 + 2p (A/A_ip3)^2 + (A/A_sat)^(2p)]^(-1/(2p))
proc model::compression_db {amplitude iip3_amplitude saturation_amplitude knee} {
    set sum [expr {1 + 2*$knee*pow($amplitude/$iip3_amplitude, 2) + pow($amplitude/$saturation_amplitude, 2*$knee)}]
    expr {-10.0/$knee*log10($sum)}
}

# Input power at which the law is 1 dB down, by bisection in dBm
proc model::law_p1db {iip3_dbm saturation_dbm knee} {
    set iip3 [dbm_amplitude $iip3_dbm]
    set saturation [dbm_amplitude $saturation_dbm]
    set low -80.0
    set high 40.0
    if {[compression_db [dbm_amplitude $high] $iip3 $saturation $knee] > -1} {
        error "model: the law is not 1 dB down by $high dBm"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high)/2}]
        if {[compression_db [dbm_amplitude $middle] $iip3 $saturation $knee] > -1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2}
}

# IIP3 is offset above the saturation power, or fixed in dBm with "fixed"
proc model::compression_cost {levels offset fixed point} {
    lassign $point saturation_dbm log_knee
    if {abs($log_knee) > 6} {
        return 1e9
    }
    set knee [expr {1 + exp($log_knee)}]
    set saturation [dbm_amplitude $saturation_dbm]
    set iip3 [dbm_amplitude [expr {$fixed eq "fixed" ? $offset : $saturation_dbm + $offset}]]
    set cost 0.0
    foreach {reference_amplitude reference_db} [lrange $levels 0 1] break
    set reference_law [compression_db $reference_amplitude $iip3 $saturation $knee]
    foreach {amplitude gain_db} $levels {
        set law [expr {[compression_db $amplitude $iip3 $saturation $knee] - $reference_law}]
        set cost [expr {$cost + pow($law - ($gain_db - $reference_db), 2)}]
    }
    return $cost
}

# Fit of the saturation and knee to {dBm gain_db ...}, small-signal level
# first, with IIP3 held offset_db above the saturation power, or at offset_db
# itself with "fixed"
proc model::fit_compression {points offset_db {fixed ""}} {
    if {[llength $points] < 8} {
        error "model: a compression fit needs a reference and three more levels"
    }
    set levels {}
    set strongest -1e9
    foreach {dbm gain_db} $points {
        lappend levels [dbm_amplitude $dbm] $gain_db
        set strongest [expr {max($strongest, $dbm)}]
    }
    set best {}
    set best_cost 1e99
    foreach start_saturation [list $strongest [expr {$strongest + 10}]] {
        foreach start_knee {-1.0 1.0} {
            lassign [minimise [list model::compression_cost $levels $offset_db $fixed] [list $start_saturation $start_knee] {2.0 0.5} 300] point cost
            if {$cost < $best_cost} {
                set best $point
                set best_cost $cost
            }
        }
    }
    lassign $best saturation_dbm log_knee
    set knee [expr {1 + exp($log_knee)}]
    set iip3_dbm [expr {$fixed eq "fixed" ? $offset_db : $saturation_dbm + $offset_db}]
    dict create saturation_dbm $saturation_dbm knee $knee iip3_dbm $iip3_dbm \
        rms_db [expr {sqrt($best_cost/([llength $points]/2))}] \
        p1db_dbm [law_p1db $iip3_dbm $saturation_dbm $knee]
}

proc model::indices {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

proc model::mean_gain {gains} {
    if {[llength $gains] == 0} {
        error "model: no periods to average"
    }
    set sum {0.0 0.0}
    foreach gain $gains {
        set sum [cadd $sum $gain]
    }
    list [expr {[lindex $sum 0]/[llength $gains]}] [expr {[lindex $sum 1]/[llength $gains]}]
}

# Gain of each level of a stepped tone, from the second half of its periods,
# as {dBm gain_db ...}
proc model::level_gains {gains dbms periods} {
    if {[llength $gains] < [llength $dbms]*$periods} {
        error "model: the stepped tone holds [llength $gains] periods, not [expr {[llength $dbms]*$periods}]"
    }
    set result {}
    set k 0
    foreach dbm $dbms {
        set from [expr {$k*$periods + $periods/2}]
        set to [expr {($k + 1)*$periods - 1}]
        lappend result $dbm [db [mean_gain [lrange $gains $from $to]]]
        incr k
    }
    return $result
}

# Delay and time constant of one edge from per-period gains: the 10% and 90%
# crossings of the amplitude's move, each read at the middle of its period
proc model::edge_timing {gains edge_period next_period before after period} {
    set amplitudes {}
    foreach gain $gains {
        lappend amplitudes [cabs $gain]
    }
    set mean_before 0.0
    foreach a [lrange $amplitudes [expr {$edge_period - $before}] [expr {$edge_period - 1}]] {
        set mean_before [expr {$mean_before + $a/$before}]
    }
    set mean_after 0.0
    foreach a [lrange $amplitudes [expr {$next_period - $after}] [expr {$next_period - 1}]] {
        set mean_after [expr {$mean_after + $a/$after}]
    }
    set move [expr {$mean_after - $mean_before}]
    if {abs($move) < 0.05*abs($mean_before)} {
        error "model: the gain does not move at the edge of period $edge_period"
    }
    set crossings {}
    set from $edge_period
    foreach share {0.1 0.9} {
        set found 0
        for {set k $from} {$k < $next_period} {incr k} {
            set progress [expr {([lindex $amplitudes $k] - $mean_before)/$move}]
            if {$progress >= $share} {
                set previous [expr {([lindex $amplitudes [expr {$k - 1}]] - $mean_before)/$move}]
                set fraction [expr {$previous < $share ? ($share - $previous)/($progress - $previous) : 0.0}]
                lappend crossings [expr {($k - 1 + 0.5 + $fraction)*$period}]
                set from $k
                set found 1
                break
            }
        }
        if {!$found} {
            error "model: the gain never reaches [expr {$share*100}]% of its move after the edge of period $edge_period"
        }
    }
    lassign $crossings t10 t90
    set tau [expr {max(0.0, ($t90 - $t10)/log(9))}]
    set delay [expr {max(0.0, $t10 - $tau*log(10.0/9) - $edge_period*$period)}]
    list $delay $tau
}

proc model::fit_switching {gains fall_period rise_period end_period period} {
    lassign [edge_timing $gains $fall_period $rise_period 20 20 $period] to_lg_delay to_lg_tau
    lassign [edge_timing $gains $rise_period $end_period 20 20 $period] to_hg_delay to_hg_tau
    dict create to_lg_delay $to_lg_delay to_lg_tau $to_lg_tau to_hg_delay $to_hg_delay to_hg_tau $to_hg_tau
}

# Delay and time constant of the wake from M1's current after EN's rising edge,
# rows of {seconds amps} from the edge on: the 10% and 90% crossings of its rise
# to the last row, as for a gain-pin edge
proc model::fit_wake {rows} {
    if {[llength $rows] < 10} {
        error "model: the wake run holds [llength $rows] points"
    }
    set settled [lindex $rows end 1]
    set start [lindex $rows 0 1]
    set move [expr {$settled - $start}]
    if {$settled <= 0.0 || $move < 0.5*$settled} {
        error "model: M1's current does not rise after EN's edge ($start A to $settled A)"
    }
    set crossings {}
    foreach share {0.1 0.9} {
        set previous [lindex $rows 0]
        set found 0
        foreach row [lrange $rows 1 end] {
            lassign $previous t0 i0
            lassign $row t1 i1
            set p0 [expr {($i0 - $start)/$move}]
            set p1 [expr {($i1 - $start)/$move}]
            if {$p1 >= $share && $p0 < $share} {
                lappend crossings [expr {$t0 + ($t1 - $t0)*($share - $p0)/($p1 - $p0)}]
                set found 1
                break
            }
            set previous $row
        }
        if {!$found} {
            error "model: M1's current never crosses [expr {$share*100}]% of its rise after EN's edge"
        }
    }
    lassign $crossings t10 t90
    set tau [expr {max(0.0, ($t90 - $t10)/log(9))}]
    set delay [expr {max(0.0, $t10 - $tau*log(10.0/9))}]
    dict create delay $delay tau $tau
}

# IIP3 above the law's saturation power for each mode
proc model::read_third_order {path} {
    if {![file readable $path]} {
        error "model: no third-order file $path"
    }
    set result {}
    set file [open $path]
    set line_number 0
    while {[gets $file line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || [lindex $line 0] ni {hg lg}} {
            close $file
            error "model: $path line $line_number is not 'mode offset_db'"
        }
        dict set result [lindex $line 0] [number [lindex $line 1] "$path line $line_number"]
    }
    close $file
    foreach mode {hg lg} {
        if {![dict exists $result $mode]} {
            error "model: $path has no offset for $mode"
        }
    }
    return $result
}

# parameter file

proc model::band_parameters {prefix fit} {
    lassign [dict get $fit resonances] f1 q1 f2 q2
    list ${prefix}_GAIN_DB [dict get $fit gain_db] ${prefix}_PHASE_DEG [dict get $fit phase_degrees] \
        ${prefix}_F1_HZ $f1 ${prefix}_Q1 $q1 ${prefix}_F2_HZ $f2 ${prefix}_Q2 $q2
}

proc model::parameters {band nf compression switching wake} {
    set result {LAW_HZ 2.44e9}
    foreach mode {hg lg} prefix {HG LG} {
        set law [dict get $compression $mode]
        lappend result {*}[band_parameters $prefix [dict get $band $mode]] \
            ${prefix}_NF_DB [dict get $nf $mode] \
            ${prefix}_IIP3_DBM [dict get $law iip3_dbm] ${prefix}_ISAT_DBM [dict get $law saturation_dbm] \
            ${prefix}_KNEE [dict get $law knee]
    }
    lappend result TO_LG_DELAY_S [dict get $switching to_lg_delay] TO_LG_TAU_S [dict get $switching to_lg_tau] \
        TO_HG_DELAY_S [dict get $switching to_hg_delay] TO_HG_TAU_S [dict get $switching to_hg_tau] \
        WAKE_DELAY_S [dict get $wake delay] WAKE_TAU_S [dict get $wake tau]
}

# The short bench fits the band alone; the rest is set to have no effect on
# a small tone
proc model::short_parameters {band} {
    set result {LAW_HZ 2.44e9}
    foreach mode {hg lg} prefix {HG LG} {
        lappend result {*}[band_parameters $prefix [dict get $band $mode]] \
            ${prefix}_NF_DB 0.0 ${prefix}_IIP3_DBM 100.0 ${prefix}_ISAT_DBM 100.0 ${prefix}_KNEE 1.0
    }
    lappend result TO_LG_DELAY_S 0.0 TO_LG_TAU_S 0.0 TO_HG_DELAY_S 0.0 TO_HG_TAU_S 0.0 \
        WAKE_DELAY_S 0.0 WAKE_TAU_S 0.0
}

proc model::parameter_file {parameters corner short} {
    set text "// laclna model parameters at corner $corner, written by benches/model.tcl from its transistor runs\n"
    if {$short} {
        append text "// Band shape only: noise, compression, the mode switch and the wake are not fitted and have no effect.\n"
    }
    foreach {name value} $parameters {
        number $value $name
        append text "localparam real $name = [format %.10e $value];\n"
    }
    return $text
}

# Icarus results

proc model::read_results {path} {
    if {![file readable $path]} {
        error "model: the model run wrote no results ($path)"
    }
    set results {}
    set ended 0
    set file [open $path]
    set line_number 0
    while {[gets $file line] >= 0} {
        incr line_number
        if {$ended} {
            close $file
            error "model: $path goes on after its end"
        }
        switch -- [lindex $line 0] {
            band {
                if {[llength $line] != 5} { close $file; error "model: $path line $line_number is garbled" }
                lappend results [list band [lindex $line 1] [number [lindex $line 2] $path] [number [lindex $line 3] $path]]
            }
            compression - sweep {
                if {[llength $line] != 4} { close $file; error "model: $path line $line_number is garbled" }
                lappend results [list [lindex $line 0] [lindex $line 1] [number [lindex $line 2] $path] [number [lindex $line 3] $path]]
            }
            twotone {
                if {[llength $line] != 7} { close $file; error "model: $path line $line_number is garbled" }
                lappend results [list twotone [lindex $line 1] [number [lindex $line 2] $path] \
                    [lmap value [lrange $line 3 end] {number $value $path}]]
            }
            window {
                if {[llength $line] != 3} { close $file; error "model: $path line $line_number is garbled" }
                lappend results [list window [lindex $line 1] {} [number [lindex $line 2] $path]]
            }
            end {
                set ended 1
            }
            default {
                close $file
                error "model: $path line $line_number is garbled"
            }
        }
    }
    close $file
    if {!$ended} {
        error "model: $path has no end, so the model run stopped early"
    }
    return $results
}

# The gain of one result; value is empty for a window
proc model::result {results kind mode value} {
    foreach entry $results {
        lassign $entry entry_kind entry_mode entry_value gain
        if {$entry_kind ne $kind || $entry_mode ne $mode} continue
        if {$value eq "" && $entry_value eq ""} {
            return $gain
        }
        if {$value ne "" && $entry_value ne "" && abs($entry_value - $value) <= 1e-6*max(1.0, abs($value))} {
            return $gain
        }
    }
    error "model: no $kind result for $mode [string trim $value]"
}

proc model::least_band_gain {results mode frequencies} {
    set least {}
    foreach frequency $frequencies {
        set gain [result $results band $mode $frequency]
        if {$least eq "" || $gain < $least} {
            set least $gain
        }
    }
    return $least
}

# The largest difference by magnitude, from {name difference ...}
proc model::worst {differences} {
    if {[llength $differences] == 0} {
        error "model: no differences to compare"
    }
    set worst_name {}
    set worst_value 0.0
    foreach {name value} $differences {
        if {$worst_name eq "" || abs($value) > abs($worst_value)} {
            set worst_name $name
            set worst_value $value
        }
    }
    list $worst_name $worst_value
}

proc model::sweep {results mode} {
    set points {}
    foreach entry $results {
        lassign $entry kind entry_mode dbm gain
        if {$kind eq "sweep" && $entry_mode eq $mode} {
            lappend points $dbm $gain
        }
    }
    return $points
}

# Input power 1 dB below the small-signal gain at the carrier, interpolated
# along the model's own sweep at the carrier
proc model::sweep_p1db {results mode {carrier 2.44e9}} {
    set reference [result $results band $mode $carrier]
    set points [sweep $results $mode]
    if {[llength $points] < 4} {
        error "model: no power sweep for $mode"
    }
    set previous {}
    foreach {dbm gain} $points {
        set drop [expr {$reference - $gain}]
        if {$drop >= 1.0} {
            if {$previous eq ""} {
                error "model: the $mode sweep starts past its 1 dB point"
            }
            lassign $previous previous_dbm previous_drop
            return [expr {$previous_dbm + ($dbm - $previous_dbm)*(1.0 - $previous_drop)/($drop - $previous_drop)}]
        }
        set previous [list $dbm $drop]
    }
    error "model: the $mode sweep never reaches its 1 dB point"
}

# model bench, from the transistor figures on

proc model::read_transistor {path} {
    if {![file readable $path]} {
        error "model: no transistor figures $path"
    }
    set data [dict create band {} nf {} sequence {} window {} period {} level {} wake {}]
    set file [open $path]
    set line_number 0
    set counts {band 6 nf 3 sequence 5 window 4 period 4 level 5 wake 3}
    while {[gets $file line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set kind [lindex $line 0]
        if {![dict exists $counts $kind] || [llength $line] != [dict get $counts $kind]} {
            close $file
            error "model: $path line $line_number is garbled"
        }
        set where "$path line $line_number"
        switch -- $kind {
            band {
                lassign $line - mode frequency re im use
                if {$mode ni {hg lg} || $use ni {fit held}} {
                    close $file
                    error "model: $where is garbled"
                }
                dict lappend data band [list $mode [number $frequency $where] [list [number $re $where] [number $im $where]] $use]
            }
            nf {
                dict set data nf [lindex $line 1] [number [lindex $line 2] $where]
            }
            sequence {
                dict set data sequence [lmap value [lrange $line 1 end] {number $value $where}]
            }
            window {
                dict lappend data window [lindex $line 1] [number [lindex $line 2] $where] [number [lindex $line 3] $where]
            }
            period {
                dict lappend data period [list [number [lindex $line 2] $where] [number [lindex $line 3] $where]]
            }
            level {
                lassign $line - mode dbm gain_db use
                if {$mode ni {hg lg} || $use ni {fit held}} {
                    close $file
                    error "model: $where is garbled"
                }
                dict lappend data level [list $mode [number $dbm $where] [number $gain_db $where] $use]
            }
            wake {
                dict set data wake [dict create delay [number [lindex $line 1] $where] tau [number [lindex $line 2] $where]]
            }
        }
    }
    close $file
    return $data
}

proc model::band_points {data mode use} {
    set points {}
    foreach entry [dict get $data band] {
        lassign $entry entry_mode frequency h entry_use
        if {$entry_mode eq $mode && $entry_use eq $use} {
            lappend points $frequency $h
        }
    }
    return $points
}

# Fits the model to the transistor figures, writes its parameter file into
# folder, runs it in Icarus against the held-out figures, and returns the
# figures and the compression curves
proc model::evaluate {transistor_path third_order_path model_source folder corner short} {
    variable benches
    set testbench [file join $benches model_tb.sv]
    set data [read_transistor $transistor_path]

    # band shape
    foreach mode {hg lg} {
        set points [band_points $data $mode fit]
        if {[llength $points] < 20} {
            error "model: $transistor_path holds too few $mode band points to fit"
        }
        dict set band $mode [fit_band $points]
        if {[llength [band_points $data $mode held]] == 0} {
            error "model: $transistor_path holds no held-out $mode band point"
        }
    }

    if {$short} {
        set parameters [short_parameters $band]
    } else {
        foreach mode {hg lg} {
            if {![dict exists $data nf $mode]} {
                error "model: $transistor_path holds no noise figure for $mode"
            }
        }
        if {[llength [dict get $data sequence]] != 4} {
            error "model: $transistor_path holds no gain-pin sequence"
        }
        lassign [dict get $data sequence] period fall_period rise_period end_period
        set gains [dict get $data period]
        if {[llength $gains] < $end_period} {
            error "model: $transistor_path holds [llength $gains] tone periods, not $end_period"
        }
        set switching [fit_switching $gains $fall_period $rise_period $end_period $period]

        set third_order [read_third_order $third_order_path]
        foreach mode {hg lg} {
            set fit_points {}
            set levels($mode) {}
            foreach entry [dict get $data level] {
                lassign $entry entry_mode dbm gain_db use
                if {$entry_mode ne $mode} continue
                lappend levels($mode) $dbm $gain_db $use
                if {$use eq "fit"} {
                    lappend fit_points $dbm $gain_db
                }
            }
            if {[llength $levels($mode)] == 0 || [llength $fit_points] == [llength $levels($mode)]/3*2} {
                error "model: $transistor_path holds no held-out $mode compression level"
            }
            dict set compression $mode [fit_compression $fit_points [dict get $third_order $mode]]
        }
        if {[dict size [dict get $data wake]] == 0} {
            error "model: $transistor_path holds no wake timing"
        }
        set parameters [model::parameters $band [dict get $data nf] $compression $switching [dict get $data wake]]
    }

    file mkdir $folder
    set file [open [file join $folder laclna_params.svh] w]
    puts -nonewline $file [parameter_file $parameters $corner $short]
    close $file

    # stimulus
    set stimulus {}
    foreach mode {hg lg} {
        foreach {frequency h} [band_points $data $mode held] {
            lappend stimulus "band $mode $frequency"
        }
    }
    if {!$short} {
        foreach mode {hg lg} {
            foreach {dbm gain_db use} $levels($mode) {
                lappend stimulus "compression $mode $dbm"
            }
        }
        lappend stimulus "sweep hg -25 0 0.1" "sweep lg -20 8 0.1"
        lappend stimulus "sequence -40 [expr {$fall_period*$period}] [expr {$rise_period*$period}] [expr {$end_period*$period}]"
        foreach {name from to} [dict get $data window] {
            lappend stimulus "window $name [expr {$from*$period}] [expr {$to*$period}]"
        }
    }
    set file [open [file join $folder stimulus.txt] w]
    puts $file [join $stimulus \n]
    close $file

    # Icarus
    file delete [file join $folder results.txt]
    exec iverilog -g2012 -I $folder -o [file join $folder tb.vvp] $model_source $testbench 2>@1
    exec vvp -n [file join $folder tb.vvp] +stimulus=[file join $folder stimulus.txt] \
        +results=[file join $folder results.txt] > [file join $folder vvp.log] 2>@1
    set results [read_results [file join $folder results.txt]]

    # figures
    set band_edges {2.4e9 2.42e9 2.44e9 2.46e9 2.48e9 2.4835e9}
    set figures [list s21_hg_db [format %.4f [least_band_gain $results hg $band_edges]]]
    if {$short} {
        return [dict create figures $figures curves {}]
    }

    set errors {}
    set band_errors {}
    foreach mode {hg lg} {
        foreach {frequency h} [band_points $data $mode held] {
            set error [expr {[result $results band $mode $frequency] - [db $h]}]
            lappend errors "band $mode $frequency" $error
            if {$frequency >= 2.4e9 - 1 && $frequency <= 2.4835e9 + 1} {
                lappend band_errors "band $mode $frequency" $error
            }
        }
    }
    foreach {name from to} [dict get $data window] {
        set transistor [db [mean_gain [lrange $gains $from [expr {$to - 1}]]]]
        set error [expr {[result $results window $name {}] - $transistor}]
        lappend errors "window $name" $error
        lappend band_errors "window $name" $error
    }
    lassign [worst $errors] worst_name worst_error
    lassign [worst $band_errors] band_worst_name band_worst_error
    puts stderr "model: largest difference at $worst_name, [format %.4f $worst_error] dB"
    lappend figures s21_error_db [format %.4f [expr {abs($worst_error)}]] \
        s21_error_band_db [format %.4f [expr {abs($band_worst_error)}]]

    set curves [list "mode,pin_dbm,transistor_gain_db,model_gain_db"]
    foreach mode {hg lg} {
        foreach {dbm gain_db use} $levels($mode) {
            set model_gain [result $results compression $mode $dbm]
            if {$use eq "held"} {
                lappend figures compression_error_${mode}_db [format %.4f [expr {abs($model_gain - $gain_db)}]]
            }
            lappend curves "$mode,$dbm,[format %.4f $gain_db],[format %.4f $model_gain]"
        }
        foreach {dbm gain_db} [sweep $results $mode] {
            lappend curves "$mode,$dbm,,[format %.4f $gain_db]"
        }
        lappend figures p1db_${mode}_dbm [format %.3f [sweep_p1db $results $mode]]
    }
    dict create figures $figures curves "[join $curves \n]\n"
}

# Input IIP3 per tone from the four output amplitudes {im3_low low high
# im3_high} at an input power per tone: from the weaker tone and the
# stronger third-order product
proc model::two_tone_iip3 {dbm amplitudes} {
    lassign $amplitudes im3_low low high im3_high
    set fundamental [expr {min($low, $high)}]
    set im3 [expr {max($im3_low, $im3_high)}]
    if {$fundamental <= 0 || $im3 <= 0} {
        error "model: a two-tone output without a tone or a product"
    }
    expr {$dbm + 20*log10($fundamental/$im3)/2}
}
