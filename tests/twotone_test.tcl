#!/usr/bin/env tclsh
# Tests of the two-tone IIP3 measure (review/twotone.tcl) and its deck (review/twotone.sp)

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root review twotone.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] laclna_twotone_test_[pid]]
file mkdir $scratch

source [file join $root tests harness.tcl]
set pi [expr {acos(-1)}]

# the deck's window: 200 ns from 220 ns, 128 samples a 2.44 GHz period
set window_first 220e-9
set window_samples 62464
set window_step [expr {200e-9/$window_samples}]

# Two tones of EMF amplitude emf, x = EMF/2 at a matched input, and
# y = a1 x + a3 x^3 on the load, plus extra tones {hertz amplitude ...} in
# phase with the products. Powers per tone: Pin = E^2/400 W and
# IIP3 = A^2/100 W for the input amplitude A = sqrt(4 a1 / (3 |a3|)).
proc write_waveforms {path options} {
    set options [dict merge {pin_dbm -35 gain_db 13.9794 iip3_dbm -5 a3_scale 1 extra {} samples 0 header 1} $options]
    dict with options {}
    set emf [expr {sqrt(400*1e-3*10**($pin_dbm/10.0))}]
    set a1 [expr {10**($gain_db/20.0)}]
    set a3 [expr {-$a3_scale*4*$a1/(3*0.1*10**($iip3_dbm/10.0))}]
    if {$samples == 0} {
        set samples $::window_samples
    }
    set lines {}
    if {$header} {
        lappend lines " time              v(src)            v(rfout)         "
    }
    for {set index 0} {$index < $samples} {incr index} {
        set time [expr {$::window_first + $index*$::window_step}]
        set source [expr {$emf*(cos(2*$::pi*2.435e9*$time) + cos(2*$::pi*2.44e9*$time))}]
        set input [expr {$source/2}]
        set output [expr {$a1*$input + $a3*$input**3}]
        foreach {hertz amplitude} $extra {
            set output [expr {$output + $amplitude*cos(2*$::pi*$hertz*$time)}]
        }
        lappend lines [format " %.10e % .10e % .10e " $time $source $output]
    }
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return [dict create emf $emf a1 $a1 a3 $a3 input [expr {$emf/2}]]
}

# figures printed by the measure, or its error
proc measure {path} {
    set code [catch {exec tclsh $::script measure $path 2>@1} log]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create code $code log $log figures $figures
}

proc expect {result name expected tolerance} {
    if {[dict get $result code] != 0} {
        return "the measure failed: [dict get $result log]"
    }
    if {![dict exists $result figures $name]} {
        return "no $name printed"
    }
    set value [dict get $result figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected within $tolerance"
    }
    return ""
}

proc refused {result} {
    if {[dict get $result code] == 0} {
        return "the measure passed: [dict get $result log]"
    }
    if {[dict exists $result figures iip3_dbm]} {
        return "iip3_dbm was printed"
    }
    return ""
}

# known answers

set nominal [file join $scratch nominal.txt]
write_waveforms $nominal {}
set nominal_result [measure $nominal]

test twotone_known_iip3 {
    set r $nominal_result
    list [expect $r pin_dbm -35 0.01] [expect $r gain_db 13.9794 0.05] [expect $r iip3_dbm -5 0.1] \
        [expect $r iip3_low_dbm -5 0.1] [expect $r iip3_high_dbm -5 0.1]
}

test twotone_other_level {
    set path [file join $scratch level.txt]
    write_waveforms $path {pin_dbm -40 gain_db 4 iip3_dbm 3}
    set r [measure $path]
    list [expect $r pin_dbm -40 0.01] [expect $r gain_db 4 0.05] [expect $r iip3_dbm 3 0.1]
}

# Doubling a3 raises IM3 by 6 dB and lowers IIP3 by 3.01 dB; a3 times
# sqrt(2) lowers it by 1.51 dB.
foreach {name scale} {twotone_a3_doubled 2 twotone_a3_sqrt2 1.41421356} {
    test $name {
        set path [file join $scratch $name.txt]
        write_waveforms $path [list a3_scale $scale]
        set r [measure $path]
        set drop [expr {10*log10($scale)}]
        list [expect $r iip3_dbm [expr {[dict get $nominal_result figures iip3_dbm] - $drop}] 0.1]
    }
}

# unequal sides, either way round: a tone in phase with one product doubles it

foreach {side hertz other} {low 2.43e9 high high 2.445e9 low} {
    test twotone_im3_${side}_stronger {
        set path [file join $scratch im3_$side.txt]
        set known [write_waveforms $path {}]
        set product [expr {0.75*[dict get $known a3]*[dict get $known input]**3}]
        write_waveforms $path [list extra [list $hertz $product]]
        set r [measure $path]
        set problems [list [expect $r iip3_${side}_dbm -8.01 0.1] [expect $r iip3_${other}_dbm -5 0.1] \
            [expect $r iip3_dbm -8.01 0.1]]
        if {[dict get $r code] == 0 && [dict get $r figures im3_dbm] != [dict get $r figures im3_${side}_dbm]} {
            lappend problems "im3_dbm is not the $side side"
        }
        set problems
    }
}

# unequal fundamentals, either way round: one tone 1 dB stronger on the load

foreach {side hertz other} {low 2.435e9 high high 2.44e9 low} {
    test twotone_fundamental_${side}_stronger {
        set path [file join $scratch fundamental_$side.txt]
        set known [write_waveforms $path {}]
        set boost [expr {[dict get $known a1]*[dict get $known input]*(10**(1/20.0) - 1)}]
        write_waveforms $path [list extra [list $hertz $boost]]
        set r [measure $path]
        list [expect $r iip3_${side}_dbm -4.5 0.1] [expect $r iip3_${other}_dbm -5 0.1] \
            [expect $r iip3_dbm -5 0.1] [expect $r gain_db 13.9794 0.05]
    }
}

# files that must fail

test twotone_missing_file {
    refused [measure [file join $scratch no_such_file.txt]]
}

test twotone_empty_file {
    set path [file join $scratch empty.txt]
    close [open $path w]
    refused [measure $path]
}

test twotone_short_file {
    set path [file join $scratch short.txt]
    write_waveforms $path [list samples [expr {$window_samples - 128}]]
    refused [measure $path]
}

test twotone_no_header {
    set path [file join $scratch no_header.txt]
    write_waveforms $path {header 0}
    refused [measure $path]
}

proc garble {path line_number replacement} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set file [open $path w]
    puts -nonewline $file [join [lreplace $lines $line_number $line_number $replacement] \n]
    close $file
}

test twotone_garbled_value {
    set path [file join $scratch garbled_value.txt]
    file copy -force $nominal $path
    garble $path 30000 " 1.0372542735e-07  1.2.3e-02 -3.1e-02 "
    refused [measure $path]
}

test twotone_cut_line {
    set path [file join $scratch cut_line.txt]
    file copy -force $nominal $path
    garble $path 30000 " 1.0372542735e-07  1.2e-02"
    refused [measure $path]
}

test twotone_not_a_number {
    set path [file join $scratch not_a_number.txt]
    file copy -force $nominal $path
    garble $path 30000 " 1.0372542735e-07  nan -3.1e-02 "
    refused [measure $path]
}

# the deck itself, on a cubic stand-in whose answer is in its title line

proc run_deck {name edits} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set file [open [file join $::root review twotone.sp]]
    set text [read $file]
    close $file
    set include {.include $ROOT/spice/laclna.spice}
    if {[string first $include $text] < 0} {
        error "twotone.sp no longer includes the amplifier as '$include'"
    }
    set text [string map [list $include ".include [file join $::cases twotone_cubic.spice]\n.param vdd=1.2"] $text]
    set text [board_adapter $text [file join $::cases twotone_cubic.spice]]
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "the edit '$pattern' matches nothing in twotone.sp"
        }
    }
    regsub -line {^\.end$} $text ".param lgnd=1f\n.param tone_dbm=-35\n.end" text
    set file [open [file join $folder deck.sp] w]
    puts $file $text
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1\nset numdgt=10"
    close $file

    set here [pwd]
    cd $folder
    set code [catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b deck.sp 2>@1} log]
    cd $here
    dict create code $code log $log path [file join $folder twotone.txt]
}

test twotone_deck_cubic {
    set run [run_deck deck_cubic {}]
    if {[dict get $run code] != 0 || ![regexp {window_samples = 62464} [dict get $run log]]} {
        list "the deck failed: [lrange [split [dict get $run log] \n] end-3 end]"
    } else {
        set r [measure [dict get $run path]]
        list [expect $r pin_dbm -35 0.01] [expect $r gain_db 13.9794 0.05] [expect $r iip3_dbm -5 0.1]
    }
}

test twotone_deck_short_run {
    set run [run_deck deck_short_run {{^\.param window=200n$} {.param window=199n}}]
    set problems {}
    if {[dict get $run code] == 0} {
        lappend problems "ngspice exited with 0"
    }
    if {[file exists [dict get $run path]]} {
        lappend problems "a waveform file was written"
    }
    set problems
}

# the pulse of the function bench, whose edges cut the steps
test twotone_deck_uneven_steps {
    set run [run_deck deck_uneven_steps [list {^RLOAD rfout 0 50$} \
        "RLOAD rfout 0 50\nVSTEPS steps 0 pulse(0 1 0 \{tone_period/32\} \{tone_period/32\} \{tone_period/32\} \{tone_period/8\})\nRSTEPS steps 0 1k"]]
    set problems {}
    if {[dict get $run code] == 0 || ![regexp {time steps were cut short} [dict get $run log]]} {
        lappend problems "the deck did not stop on uneven steps"
    }
    if {[file exists [dict get $run path]]} {
        lappend problems "a waveform file was written"
    }
    set problems
}

finish $scratch
