#!/usr/bin/env tclsh
# Two-tone IIP3 from the waveforms of review/twotone.sp

set tone_low 2.435e9
set tone_high 2.44e9
set product_low 2.43e9
set product_high 2.445e9
set window_seconds 200e-9

# Tone levels per mode, at least 15 dB below the mode's IIP3. Low gain takes
# the levels of high gain, because on the schematic core its IM3 slope was 2.8
# from -35 to -30 dBm per tone and below 2 from -25 to -20 dBm, where its IIP3
# rises with level.
set levels {hg {-35 -30} lg {-35 -30}}

# Source EMF and output voltage of the window, which must be whole and evenly sampled
proc read_waveforms {path} {
    if {![file readable $path]} {
        error "no readable waveform file $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file

    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time v(src) v(rfout)}} {
        error "$path does not begin with the columns time v(src) v(rfout)"
    }
    set times {}
    set source {}
    set output {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $number: '$line' does not hold three columns"
        }
        foreach value $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e30} {
                error "$path line $number: '$value' is no number"
            }
        }
        lassign $fields time emf voltage
        lappend times $time
        lappend source $emf
        lappend output $voltage
    }

    set samples [llength $times]
    if {$samples < 2} {
        error "$path holds $samples samples"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first)/($samples - 1)}]
    if {$step <= 0} {
        error "$path: time does not advance"
    }
    set index 0
    foreach time $times {
        if {abs($time - $first - $index*$step) > 1e-3*$step} {
            error "$path line [expr {$index + 2}]: sample at $time s is off the uniform grid"
        }
        incr index
    }
    set span [expr {$samples*$step}]
    if {abs($span/$::window_seconds - 1) > 1e-6} {
        error [format "%s: the window spans %.6g ns, not %.6g ns" $path [expr {$span*1e9}] [expr {$::window_seconds*1e9}]]
    }
    return [list $first $step $source $output]
}

# peak amplitudes at the given frequencies, each an exact bin of the window
# Sample times are taken from the grid, because the file rounds them.
proc amplitudes {first step values frequencies} {
    set pi2 [expr {2*acos(-1)}]
    foreach hertz $frequencies {
        set real($hertz) 0.0
        set imaginary($hertz) 0.0
    }
    set index 0
    foreach value $values {
        set time [expr {$first + $index*$step}]
        foreach hertz $frequencies {
            set phase [expr {$pi2*$hertz*$time}]
            set real($hertz) [expr {$real($hertz) + $value*cos($phase)}]
            set imaginary($hertz) [expr {$imaginary($hertz) - $value*sin($phase)}]
        }
        incr index
    }
    lmap hertz $frequencies {expr {2*hypot($real($hertz), $imaginary($hertz))/$index}}
}

# available power of an EMF amplitude from 50 ohms, and power of an amplitude on the 50 ohm load
proc available_dbm {emf} {
    if {$emf <= 0} {error "a source tone is missing"}
    expr {10*log10($emf**2/(8*50.0)/1e-3)}
}
proc load_dbm {amplitude} {
    if {$amplitude <= 0} {error "an output tone or product is exactly zero"}
    expr {10*log10($amplitude**2/(2*50.0)/1e-3)}
}

# figures of one waveform file, as a dict
proc measure {path} {
    lassign [read_waveforms $path] first step source output
    lassign [amplitudes $first $step $source [list $::tone_low $::tone_high]] emf_low emf_high
    lassign [amplitudes $first $step $output [list $::product_low $::tone_low $::tone_high $::product_high]] \
        im3_low fundamental_low fundamental_high im3_high

    set pin_low [available_dbm $emf_low]
    set pin_high [available_dbm $emf_high]
    if {abs($pin_low - $pin_high) > 0.1} {
        error [format "%s: the tones differ, %.2f and %.2f dBm" $path $pin_low $pin_high]
    }
    set pin [expr {($pin_low + $pin_high)/2}]
    set figures [dict create pin_dbm $pin]
    foreach name {fundamental_low fundamental_high im3_low im3_high} {
        dict set figures ${name}_dbm [load_dbm [set $name]]
    }
    dict with figures {
        set weaker [expr {min($fundamental_low_dbm, $fundamental_high_dbm)}]
        set stronger [expr {max($im3_low_dbm, $im3_high_dbm)}]
        dict set figures gain_db [expr {$weaker - $pin}]
        dict set figures im3_dbm $stronger
        dict set figures iip3_low_dbm [expr {$pin + ($fundamental_low_dbm - $im3_low_dbm)/2}]
        dict set figures iip3_high_dbm [expr {$pin + ($fundamental_high_dbm - $im3_high_dbm)/2}]
        dict set figures iip3_dbm [expr {$pin + ($weaker - $stronger)/2}]
    }
    return $figures
}

proc print_figures {figures} {
    foreach name {pin_dbm gain_db fundamental_low_dbm fundamental_high_dbm im3_low_dbm im3_high_dbm im3_dbm \
            iip3_low_dbm iip3_high_dbm iip3_dbm} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
}

# run folder of a mode and level, matched by value because signoff writes -35 as -35.0
proc run_folder {mode gain_level level} {
    set runs build/signoff/laclna_twotone_$mode.sim.twotone/spec/twotone
    foreach folder [glob -nocomplain -directory $runs -type d tt_*] {
        if {[regexp {^tt_gain_level_([^_]+)_tone_dbm_([^_]+)$} [file tail $folder] -> folder_gain folder_level]
                && $folder_gain == $gain_level && $folder_level == $level} {
            return $folder
        }
    }
    error "no run folder of $mode at $level dBm in $runs"
}

# Both modes at tt side by side, each with its own configuration so that
# their run folders stay apart
proc transistor {} {
    set folder build/twotone
    file mkdir $folder

    set runs {}
    foreach {mode levels} $::levels {
        set name laclna_twotone_$mode
        set config $folder/$name.toml
        # each run takes about 11 minutes of CPU, so the bench is given 30
        spit $config "[extended_config $name {} {twotone review/twotone.sp}]minutes = 30\n"
        set gain_level [expr {$mode eq "hg" ? 1 : 0}]
        set command [list signoff sim $config twotone --corner tt --samples 0 -j 1 \
            --at gain_level=$gain_level --at tone_dbm=[join $levels ,]]
        puts "twotone: [join $command]"
        lappend runs $mode $gain_level [open |[concat $command {2>@1}] r]
    }
    set failed 0
    foreach {mode gain_level channel} $runs {
        puts -nonewline [read $channel]
        if {[catch {close $channel}]} {
            puts "twotone: signoff sim failed in $mode"
            set failed 1
        }
    }
    if {$failed} {
        exit 1
    }

    set table "# Generated by review/twotone.tcl: laclna at tt, extracted lna_core, tones 2.435 and 2.440 GHz, powers per tone\n"
    append table "mode pin_dbm gain_db iip3_dbm im3_slope_db_per_db\n"
    set problems {}
    foreach {mode gain_level channel} $runs {
        set rows {}
        foreach level [dict get $::levels $mode] {
            set figures [measure [run_folder $mode $gain_level $level]/twotone.txt]
            puts "twotone: $mode at $level dBm per tone"
            print_figures $figures
            lappend rows $figures
        }
        lassign $rows first second
        set slope [expr {([dict get $second im3_dbm] - [dict get $first im3_dbm]) \
            / ([dict get $second pin_dbm] - [dict get $first pin_dbm])}]
        if {abs($slope - 3) > 0.3} {
            lappend problems [format "the IM3 slope in %s is %.2f dB/dB, outside 3 +/- 0.3" $mode $slope]
        }
        foreach figures $rows {
            dict with figures {
                append table [format "%s %.2f %.2f %.2f %.2f\n" $mode $pin_dbm $gain_db $iip3_dbm $slope]
                if {$pin_dbm > $iip3_dbm - 15} {
                    lappend problems [format "%s at %.1f dBm per tone is less than 15 dB below its IIP3 of %.1f dBm" \
                        $mode $pin_dbm $iip3_dbm]
                }
            }
        }
    }
    spit $folder/transistor.txt $table
    puts -nonewline $table
    foreach problem $problems {
        puts "twotone: $problem"
    }
    if {[llength $problems] > 0} {
        exit 1
    }
}

lassign $argv command path
if {[catch {
    switch -- $command {
        measure {
            if {$argc != 2} {error "usage: twotone.tcl measure FILE"}
            print_figures [measure $path]
        }
        transistor {
            source [file join [file dirname [info script]] common.tcl]
            transistor
        }
        default {error "usage: twotone.tcl measure FILE | transistor"}
    }
} message]} {
    puts stderr "twotone: $message"
    exit 1
}
