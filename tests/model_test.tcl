#!/usr/bin/env tclsh
# Unit tests of the real-number model model/laclna.sv in Icarus Verilog

set root [file normalize [file join [file dirname [info script]] ..]]
set model [file join $root model laclna.sv]
set benches [file join $root tests model]
set cases [file join $root tests cases model]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_model_test_[pid]]
file mkdir $scratch

set sample_s 0.1e-9
set carrier_hz 2.44e9
set boltzmann 1.380649e-23

set passed 0
set failed 0

# complex numbers as {re im}

proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc cdeg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }

# Error of a measured against an expected complex gain: {dB degrees}
proc gain_error {measured expected} {
    set ratio [c/ $measured $expected]
    list [expr {20*log10([cabs $ratio])}] [cdeg $ratio]
}

# parameter files

# A case's parameter file as a dict of name -> value. Every line must be blank,
# a comment or one real localparam.
proc read_params {case} {
    set path [file join $::cases $case laclna_params.svh]
    set file [open $path]
    set text [read $file]
    close $file
    set params [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(//.*)?$} $line]} {
            continue
        }
        if {![regexp {^\s*localparam\s+real\s+([A-Z0-9_]+)\s*=\s*(\S+)\s*;\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path: unparsed line '$line'"
        }
        dict set params $name $value
    }
    return $params
}

# H_m(f) of the band shape
proc response {params mode hertz} {
    set magnitude [expr {10**([dict get $params ${mode}_GAIN_DB]/20.0)}]
    set phase [expr {[dict get $params ${mode}_PHASE_DEG] * acos(-1)/180}]
    set h [list [expr {$magnitude*cos($phase)}] [expr {$magnitude*sin($phase)}]]
    foreach k {1 2} {
        set f [dict get $params ${mode}_F${k}_HZ]
        set q [dict get $params ${mode}_Q${k}]
        if {$q > 0} {
            set h [c/ $h [list 1.0 [expr {2*$q*($hertz - $f)/$f}]]]
        }
    }
    return $h
}

proc dbm_to_volts {dbm} { expr {sqrt(2*50*10**(($dbm - 30)/10.0))} }

# g(A) of the AM-AM law
proc compression {params mode amplitude} {
    set p [dict get $params ${mode}_KNEE]
    set ip3 [dbm_to_volts [dict get $params ${mode}_IIP3_DBM]]
    set sat [dbm_to_volts [dict get $params ${mode}_ISAT_DBM]]
    expr {(1 + 2*$p*($amplitude/$ip3)**2 + ($amplitude/$sat)**(2*$p))**(-1/(2.0*$p))}
}

# Input power of the law's 1 dB point, by bisection
proc p1db {params mode} {
    set low -100.0
    set high 50.0
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high)/2}]
        if {20*log10([compression $params $mode [dbm_to_volts $middle]]) > -1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high)/2}
}

# Icarus runs

# Runs a command in the scratch folder: {code output}
proc run {args} {
    set here [pwd]
    cd $::scratch
    set code 0
    if {[catch {exec timeout 600 {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    cd $here
    list $code $output
}

# Compiles the model and a testbench against a case's parameter folder: {code output}
proc compile {name folder bench args} {
    run iverilog -g2012 -I $folder {*}$args -o [file join $::scratch $name.vvp] \
        $::model [file join $::benches $bench.sv]
}

# A clean compile or run: exit code 0, and no error or warning printed
proc clean {what result} {
    lassign $result code output
    if {$code != 0} {
        problem "$what exited with $code: [string range $output 0 400]"
        return 0
    }
    if {[regexp -nocase -line {^.*(error|warning|fatal).*$} $output line]} {
        problem "$what printed '$line'"
        return 0
    }
    return 1
}

proc simulate {name args} {
    run vvp -n [file join $::scratch $name.vvp] {*}$args
}

# The lines of a run's output that begin with a word, as lists of fields, which
# must be count lines of numbers
proc lines_of {output word count} {
    set found {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $word} {
            foreach field [lrange $fields 1 end] {
                if {![string is double -strict $field]} {
                    error "unparsed line '$line'"
                }
            }
            lappend found [lrange $fields 1 end]
        }
    }
    if {[llength $found] != $count} {
        error "[llength $found] '$word' lines printed, not $count"
    }
    return $found
}

# test records

proc problem {text} { lappend ::problems $text }
proc note {text} { lappend ::notes $text }

proc test {name body} {
    set ::problems {}
    set ::notes {}
    set start [clock milliseconds]
    if {[catch {uplevel 1 $body} message]} {
        problem "the test could not run: $message"
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start)/1000.0}]]
    if {[llength $::problems] == 0} {
        incr ::passed
        puts "PASS $name ([join [concat $::notes [list "$seconds s"]] {, }])"
    } else {
        incr ::failed
        regsub -all {\s*\n\s*} [join $::problems {; }] { / } reason
        puts "FAIL $name: $reason"
    }
    flush stdout
}

# known complex gain

set offsets_mhz {-300 -250 -120 -40 0 40 120 250 300}
set gain_build [compile tone_gain [file join $cases gain] tone_tb]

foreach {mode level} {HG 1 LG 0} {
    test gain_[string tolower $mode] {
        set gain_params [read_params gain]
        if {[clean "iverilog" $gain_build]} {
            set worst_db 0
            set worst_deg 0
            set measured {}
            foreach offset $offsets_mhz {
                set hertz [expr {$carrier_hz + $offset*1e6}]
                set result [simulate tone_gain +offset_hz=[expr {$offset*1e6}] +first_dbm=-70 +step_db=0 \
                    +points=1 +gain_hi=$level +settle=600 +measure=200]
                if {![clean "vvp at $offset MHz" $result]} {
                    continue
                }
                lassign [lindex [lines_of [lindex $result 1] point 1] 0] dbm ratio_i ratio_q spread
                if {$spread > 1e-9} {
                    problem "no steady phasor at $offset MHz (sample-to-sample change $spread)"
                }
                set ratio [list $ratio_i $ratio_q]
                dict set measured $offset $ratio
                lassign [gain_error $ratio [response $gain_params $mode $hertz]] error_db error_deg
                if {abs($error_db) > 0.05 || abs($error_deg) > 0.5} {
                    problem [format "at %+d MHz off by %.4f dB and %.3f deg" $offset $error_db $error_deg]
                }
                set worst_db [expr {max($worst_db, abs($error_db))}]
                set worst_deg [expr {max($worst_deg, abs($error_deg))}]
            }
            note [format "worst %.4f dB, %.3f deg" $worst_db $worst_deg]

            # Each wrong resonance (mirrored about the carrier, Q doubled or halved)
            # must miss the measured gain by more than the tolerance at some offset.
            foreach k {1 2} {
                set f [dict get $gain_params ${mode}_F${k}_HZ]
                set q [dict get $gain_params ${mode}_Q${k}]
                foreach {wrong name value} [list mirrored ${mode}_F${k}_HZ [expr {2*$carrier_hz - $f}] \
                        doubled ${mode}_Q${k} [expr {2*$q}] halved ${mode}_Q${k} [expr {$q/2}]] {
                    set other [dict replace $gain_params $name $value]
                    set caught 0
                    dict for {offset ratio} $measured {
                        lassign [gain_error $ratio [response $other $mode [expr {$carrier_hz + $offset*1e6}]]] error_db error_deg
                        if {abs($error_db) > 0.05 || abs($error_deg) > 0.5} {
                            set caught 1
                        }
                    }
                    if {!$caught} {
                        problem "resonance $k $wrong would pass"
                    }
                }
            }
        }
    }
}

# known compression law

set flat_build [compile tone_flat [file join $cases flat] tone_tb]

foreach {mode level} {HG 1 LG 0} {
    test compression_[string tolower $mode] {
        set flat_params [read_params flat]
        if {[clean "iverilog" $flat_build]} {
            set solved [p1db $flat_params $mode]
            set first [expr {$solved - 20.5}]
            set result [simulate tone_flat +offset_hz=10e6 +first_dbm=$first +step_db=1 +points=32 \
                +gain_hi=$level +settle=20 +measure=20]
            if {[clean vvp $result]} {
                set points [lines_of [lindex $result 1] point 32]
                set linear [response $flat_params $mode $carrier_hz]
                set worst_db 0
                set worst_deg 0
                set read_back {}
                set previous {}
                set wider_ip3 [dict replace $flat_params ${mode}_IIP3_DBM [expr {[dict get $flat_params ${mode}_IIP3_DBM] + 3}]]
                set wider_sat [dict replace $flat_params ${mode}_ISAT_DBM [expr {[dict get $flat_params ${mode}_ISAT_DBM] + 3}]]
                set caught_ip3 0
                set caught_sat 0
                foreach point $points {
                    lassign $point dbm ratio_i ratio_q
                    set amplitude [dbm_to_volts $dbm]
                    lassign [gain_error [list $ratio_i $ratio_q] $linear] measured_db error_deg
                    set law_db [expr {20*log10([compression $flat_params $mode $amplitude])}]
                    set error_db [expr {$measured_db - $law_db}]
                    if {abs($error_db) > 0.02 || abs($error_deg) > 0.5} {
                        problem [format "at %.2f dBm off by %.4f dB and %.3f deg" $dbm $error_db $error_deg]
                    }
                    set worst_db [expr {max($worst_db, abs($error_db))}]
                    set worst_deg [expr {max($worst_deg, abs($error_deg))}]
                    if {abs($measured_db - 20*log10([compression $wider_ip3 $mode $amplitude])) > 0.02} {
                        set caught_ip3 1
                    }
                    if {abs($measured_db - 20*log10([compression $wider_sat $mode $amplitude])) > 0.02} {
                        set caught_sat 1
                    }

                    # 1 dB point between the two points around it
                    if {$read_back eq "" && $previous ne "" && $measured_db <= -1} {
                        lassign $previous previous_dbm previous_db
                        set read_back [expr {$previous_dbm + (-1 - $previous_db)/($measured_db - $previous_db)*($dbm - $previous_dbm)}]
                    }
                    set previous [list $dbm $measured_db]
                }
                if {!$caught_ip3 || !$caught_sat} {
                    problem "a law with IIP3 or ISAT 3 dB higher would pass"
                }
                if {$read_back eq ""} {
                    problem "the gain never fell by 1 dB"
                } elseif {abs($read_back - $solved) > 0.1} {
                    problem [format "1 dB point read back at %.3f dBm, solved at %.3f dBm" $read_back $solved]
                } else {
                    note [format "1 dB point %.3f dBm, read back %+.3f dB" $solved [expr {$read_back - $solved}]]
                }
                note [format "worst %.1e dB, %.1e deg over 32 levels" $worst_db $worst_deg]
            }
        }
    }
}

# noise

set noise_builds [dict create]
foreach seed {1 2} {
    dict set noise_builds $seed [compile noise_$seed [file join $cases noise] noise_tb -Pnoise_tb.SEED=$seed]
}
set noise_runs [dict create]

# One noise run of 200000 samples, or the same run again: {power mean_i mean_q output}
proc noise_run {seed level {again 0}} {
    set key $seed,$level
    if {!$again && [dict exists $::noise_runs $key]} {
        return [dict get $::noise_runs $key]
    }
    if {![clean "iverilog for SEED $seed" [dict get $::noise_builds $seed]]} {
        return {}
    }
    set result [simulate noise_$seed +gain_hi=$level +samples=200000 +shown=8]
    if {![clean "vvp for SEED $seed" $result]} {
        return {}
    }
    set output [lindex $result 1]
    lines_of $output sample 8
    set power [lindex [lines_of $output power 1] 0 0]
    lassign [lindex [lines_of $output mean 1] 0] mean_i mean_q
    set run [list $power $mean_i $mean_q [lsearch -all -inline -regexp [split $output \n] {^(sample|power|mean) }]]
    if {!$again} {
        dict set ::noise_runs $key $run
    }
    return $run
}

foreach {mode level} {HG 1 LG 0} {
    test noise_[string tolower $mode] {
        set noise_params [read_params noise]
        set run [noise_run 1 $level]
        if {$run ne ""} {
            lassign $run power mean_i mean_q
            set factor [expr {10**([dict get $noise_params ${mode}_NF_DB]/10.0)}]
            set gain [cabs [response $noise_params $mode $carrier_hz]]
            set expected [expr {100*$boltzmann*290*($factor - 1)/$sample_s * $gain**2}]
            set error [expr {$power/$expected - 1}]
            if {abs($error) > 0.03} {
                problem [format "mean |out|^2 %.4e, expected %.4e (%+.2f%%)" $power $expected [expr {100*$error}]]
            }
            set rms [expr {sqrt($expected/2)}]
            foreach name {mean_i mean_q} {
                if {abs([set $name]) > 0.01*$rms} {
                    problem [format "%s %.3e is more than 1%% of the rms %.3e" $name [set $name] $rms]
                }
            }
            note [format "power %+.3f%%, means %.3f%% and %.3f%% of the rms" [expr {100*$error}] \
                [expr {100*$mean_i/$rms}] [expr {100*$mean_q/$rms}]]
        }
    }
}

test noise_same_seed {
    set first [noise_run 1 1]
    set again [noise_run 1 1 1]
    if {$first ne "" && $again ne ""} {
        if {[lindex $first 3] ne [lindex $again 3]} {
            problem "a second run with SEED 1 printed other values"
        } else {
            note "[llength [lindex $first 3]] printed lines equal"
        }
    }
}

test noise_other_seed {
    set noise_params [read_params noise]
    set first [noise_run 1 1]
    set other [noise_run 2 1]
    if {$first ne "" && $other ne ""} {
        set same 0
        foreach line [lindex $first 3] other_line [lindex $other 3] {
            if {$line eq $other_line} {
                incr same
            }
        }
        if {$same > 0} {
            problem "$same of [llength [lindex $first 3]] printed lines equal under SEED 1 and 2"
        }
        set expected [expr {100*$boltzmann*290*(10**([dict get $noise_params HG_NF_DB]/10.0) - 1)/$sample_s}]
        set error [expr {[lindex $other 0]/$expected - 1}]
        if {abs($error) > 0.03} {
            problem [format "SEED 2 power off by %+.2f%%" [expr {100*$error}]]
        }
        note [format "SEED 2 power %+.3f%%" [expr {100*$error}]]
    }
}

# mode switch

set switch_edges_ns {20.03 60.07 90.013 95.021 110.011 111.5}
set switch_stop_ns 130

# w(t) after the edges of gain_hi from a start level, with the switch times of a dict
proc expected_weight {params start edges_ns t} {
    set from $start
    set to $start
    set at 0.0
    set hold 0.0
    set tau 0.0
    set level $start
    foreach edge_ns $edges_ns {
        set edge [expr {$edge_ns*1e-9}]
        if {$edge > $t} {
            break
        }
        set from [weight_at $from $to $at $hold $tau $edge]
        set level [expr {!$level}]
        set to $level
        set at $edge
        set direction [expr {$level ? "TO_HG" : "TO_LG"}]
        set hold [dict get $params ${direction}_DELAY_S]
        set tau [dict get $params ${direction}_TAU_S]
    }
    weight_at $from $to $at $hold $tau $t
}

proc weight_at {from to at hold tau t} {
    set settle [expr {$t - $at - $hold}]
    if {$settle <= 0} {
        return $from
    }
    if {$tau == 0} {
        return $to
    }
    expr {$to + ($from - $to)*exp(-$settle/$tau)}
}

# Output amplitude for a weight, with both mode paths linear
proc switch_amplitude {params amplitude w} {
    set high [response $params HG $::carrier_hz]
    set low [response $params LG $::carrier_hz]
    set sum [list [expr {$w*[lindex $high 0] + (1 - $w)*[lindex $low 0]}] \
                  [expr {$w*[lindex $high 1] + (1 - $w)*[lindex $low 1]}]]
    expr {$amplitude*[cabs $sum]}
}

# Samples whose amplitude misses the expected one by more than 1%, also against
# the expected amplitudes one sample earlier and later: {misses worst_error worst_sample}
proc switch_misses {params start samples amplitude} {
    set misses 0
    set worst 0
    set worst_sample {}
    foreach sample $samples {
        lassign $sample n out_i out_q
        set t [expr {$n*$::sample_s}]
        set measured [expr {hypot($out_i, $out_q)}]
        set nearby {}
        foreach shift {0 -1 1} {
            lappend nearby [switch_amplitude $params $amplitude \
                [expected_weight $params $start $::switch_edges_ns [expr {$t + $shift*$::sample_s}]]]
        }
        set error [expr {$measured/[lindex $nearby 0] - 1}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_sample $n
        }
        set least [tcl::mathfunc::min {*}$nearby]
        set most [tcl::mathfunc::max {*}$nearby]
        if {abs($error) > 0.01 && ($measured < 0.99*$least || $measured > 1.01*$most)} {
            incr misses
        }
    }
    list $misses $worst $worst_sample
}

set switch_build [compile switch [file join $cases switch] switch_tb]

foreach {start name} {1 switch_from_high 0 switch_from_low} {
    test $name {
        set switch_params [read_params switch]
        if {[clean iverilog $switch_build]} {
            set arguments [list +gain_hi=$start +amplitude=1e-3 +edges=[llength $switch_edges_ns] +stop_ns=$switch_stop_ns]
            foreach edge_ns $switch_edges_ns k [lsearch -all $switch_edges_ns *] {
                lappend arguments +edge${k}_ns=$edge_ns
            }
            set result [simulate switch {*}$arguments]
            if {[clean vvp $result]} {
                set count [expr {int(round($switch_stop_ns*1e-9/$sample_s))}]
                set samples [lines_of [lindex $result 1] sample $count]
                lassign [switch_misses $switch_params $start $samples 1e-3] misses worst worst_sample
                if {$misses > 0} {
                    problem [format "%d samples off by more than 1%% and a sample, worst %+.3f%% at sample %d" \
                        $misses [expr {100*$worst}] $worst_sample]
                }
                note [format "worst %+.1e%% at the same sample" [expr {100*$worst}]]

                # The switch times of the two directions swapped must not pass.
                set swapped $switch_params
                foreach what {DELAY_S TAU_S} {
                    dict set swapped TO_HG_$what [dict get $switch_params TO_LG_$what]
                    dict set swapped TO_LG_$what [dict get $switch_params TO_HG_$what]
                }
                set swapped_misses [lindex [switch_misses $swapped $start $samples 1e-3] 0]
                if {$swapped_misses == 0} {
                    problem "the switch times swapped between the edges would pass"
                } else {
                    note "$swapped_misses samples miss with the directions swapped"
                }
            }
        }
    }
}

# power-down and wake

# Share of the steady output a time after en rises, with the case's wake
proc wake_share {params after_s} {
    set settle [expr {$after_s - [dict get $params WAKE_DELAY_S]}]
    if {$settle <= 0} {
        return 0.0
    }
    expr {1 - exp(-$settle/[dict get $params WAKE_TAU_S])}
}

test wake_after_power_down {
    set params [read_params wake]
    set build [compile wake [file join $cases wake] wake_tb]
    if {[clean iverilog $build]} {
        set rise_ns 50.0
        set result [simulate wake +amplitude=1e-3 +rise_ns=$rise_ns +stop_ns=400.01]
        if {[clean vvp $result]} {
            set samples [lines_of [lindex $result 1] sample 4000]
            set steady [expr {1e-3*[cabs [response $params HG 2.44e9]]}]
            set live 0
            set misses 0
            set worst 0.0
            foreach row $samples {
                lassign $row n quiet_i quiet_q noisy_i noisy_q
                set t [expr {$n*$sample_s}]
                if {$t < $rise_ns*1e-9} {
                    # output and noise off while en is low
                    if {$quiet_i != 0 || $quiet_q != 0 || $noisy_i != 0 || $noisy_q != 0} {
                        incr live
                    }
                    continue
                }
                # The band shape runs on while en is low, so the envelope alone moves.
                set after [expr {$t - $rise_ns*1e-9}]
                set expected [expr {$steady*[wake_share $params $after]}]
                set error [expr {abs(hypot($quiet_i, $quiet_q) - $expected)/$steady}]
                if {$error > $worst} {
                    set worst $error
                }
                if {$error > 0.01} {
                    incr misses
                }
            }
            if {$live > 0} {
                problem "$live samples are not zero while en is low"
            }
            if {$misses > 0} {
                problem [format "%d samples off the wake envelope by more than 1%% of the steady output, worst %.2f%%" \
                    $misses [expr {100*$worst}]]
            }
            note [format "worst %.3f%% of the steady output" [expr {100*$worst}]]

            # Delay and time constant swapped must not pass.
            set swapped $params
            dict set swapped WAKE_DELAY_S [dict get $params WAKE_TAU_S]
            dict set swapped WAKE_TAU_S [dict get $params WAKE_DELAY_S]
            set swapped_misses 0
            foreach row $samples {
                lassign $row n quiet_i quiet_q
                set after [expr {$n*$sample_s - $rise_ns*1e-9}]
                if {$after < 0} continue
                set expected [expr {$steady*[wake_share $swapped $after]}]
                if {abs(hypot($quiet_i, $quiet_q) - $expected)/$steady > 0.01} {
                    incr swapped_misses
                }
            }
            if {$swapped_misses == 0} {
                problem "the wake's delay and time constant swapped would pass"
            }
        }
    }
}

# failures

test missing_params {
    file mkdir [file join $scratch empty]
    lassign [compile missing [file join $scratch empty] tone_tb] code output
    if {$code == 0} {
        problem "iverilog compiled without laclna_params.svh"
    } elseif {![string match *laclna_params.svh* $output]} {
        problem "iverilog failed without naming laclna_params.svh: [string range $output 0 200]"
    }
}

foreach {case expected} {truncated {syntax error} missing_knee LG_KNEE} {
    test garbled_$case {
        lassign [compile $case [file join $cases $case] tone_tb] code output
        if {$code == 0} {
            problem "iverilog compiled the $case file"
        } elseif {![string match -nocase *$expected* $output]} {
            problem "iverilog failed without '$expected': [string range $output 0 200]"
        }
    }
}

foreach {case name} {negative_q HG_Q2 low_knee LG_KNEE zero_frequency LG_F1_HZ negative_nf HG_NF_DB
                     negative_tau TO_HG_TAU_S not_finite HG_IIP3_DBM
                     negative_wake WAKE_TAU_S} {
    test range_$case {
        set build [compile $case [file join $cases $case] tone_tb]
        if {[clean iverilog $build]} {
            lassign [simulate $case +offset_hz=0 +first_dbm=-70 +step_db=0 +points=1 +gain_hi=1 \
                +settle=10 +measure=10] code output
            if {$code == 0} {
                problem "vvp exited with 0"
            } elseif {![regexp "FATAL.*laclna: $name " $output]} {
                problem "vvp exited with $code without a fatal message on $name: [string range $output 0 200]"
            } elseif {[string match "*point *" $output]} {
                problem "the run printed a result before stopping"
            }
        }
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0} {
    puts "scratch runs kept in $scratch"
    exit 1
}
file delete -force $scratch
