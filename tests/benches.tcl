# Bench decks run on stand-in cases, and checks of their printed figures.
# The sourcing script sets root, cases and scratch.

# deck copies

proc kit_lines {} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    list ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" \
         ".lib $models/cornerCAP.lib cap_typ" ".include $models/diodes.lib"
}

# Writes a copy of a bench with the amplifier replaced by a case, as the
# sign-off tool would give it, runs ngspice on it and returns a dict of
# code, log, errors and figures (name -> list of values as printed).
proc run_bench {name bench case args} {
    set options [dict merge {temp 27 vdd 1.2 params {} edits {} kit 0 insert 0} $args]
    set folder [file join $::scratch $name]
    file mkdir $folder

    set file [open [file join $::root benches $bench.sp]]
    set text [read $file]
    close $file
    set include {.include $ROOT/spice/laclna.spice}
    set first [string first $include $text]
    if {[dict get $options insert]} {
        # a bench of one cell, which the sign-off tool supplies: the case goes
        # in after the title line
        if {$first >= 0} {
            error "$bench.sp includes $include"
        }
        set title_end [string first \n $text]
        set text "[string range $text 0 $title_end].include [file join $::cases $case]\n[string range $text [expr {$title_end + 1}] end]"
    } else {
        if {$first < 0} {
            error "$bench.sp does not include $include"
        }
        set text [string replace $text $first [expr {$first + [string length $include] - 1}] \
            ".include [file join $::cases $case]"]
    }
    set text [board_adapter $text [file join $::cases $case]]
    set text [string map [list {$ROOT} $::root] $text]
    foreach {pattern replacement} [dict get $options edits] {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "the edit '$pattern' matches nothing in $bench.sp"
        }
    }

    set lines [split [string trimright $text] \n]
    set header {}
    if {[dict get $options kit]} {
        set header [kit_lines]
    }
    lappend header ".temp [dict get $options temp]" ".option seed=1" ".param vdd=[dict get $options vdd]"
    set body [lsearch -all -inline -not -exact [lrange $lines 1 end] .end]
    set tail [list ".param vdd=[dict get $options vdd]"]
    foreach param [dict get $options params] {
        lappend tail ".param $param"
    }
    set deck [join [concat [list [lindex $lines 0]] $header $body $tail [list .end]] \n]
    set file [open [file join $folder deck.sp] w]
    puts $file $deck
    close $file

    set init [list "set num_threads=1"]
    if {[dict get $options kit]} {
        foreach osdi [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
            lappend init "osdi $osdi"
        }
    }
    set file [open [file join $folder .spiceinit] w]
    puts $file [join $init \n]
    close $file

    set here [pwd]
    cd $folder
    set code 0
    set environment [list env SPICE_USERINIT_DIR=$folder PDK=ihp-sg13g2]
    if {[catch {exec {*}$environment timeout 120 ngspice -b deck.sp 2>@1} log options_out]} {
        set status [dict get $options_out -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    cd $here
    set file [open [file join $folder run.log] w]
    puts $file $log
    close $file

    set errors {}
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|Timestep too small|no such vector|Warning from checkvalid|IC on non-existent node|Undefined parameter|Unable to open} $line]} {
            lappend errors [string trim $line]
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> figure value]} {
            dict lappend figures [string tolower $figure] $value
        }
    }
    dict create code $code log $log errors $errors figures $figures
}

# A copy of a case in the scratch folder with one line replaced, for a stand-in
# that lacks one part
proc case_copy {name case pattern replacement} {
    set text [slurp [file join $::cases $case]]
    set text [string map [list ../../spice/ [file join $::root spice]/] $text]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "the edit '$pattern' matches nothing in $case"
    }
    set path [file join $::scratch $name.spice]
    spit $path $text
    return $path
}

# checks

# Every printed value of the figure, which must be count numbers, each within
# tolerance of the expected value.
proc expect {result figure count expected tolerance} {
    set values [expr {[dict exists $result figures $figure] ? [dict get $result figures $figure] : {}}]
    if {[llength $values] != $count} {
        return "$figure printed [llength $values] times, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            return "$figure = '$value' is no number"
        }
        if {abs($value - $expected) > $tolerance} {
            return "$figure = $value, expected $expected within $tolerance"
        }
    }
    return ""
}

# Each figure printed count times, below a bound
proc expect_below {result figure count bound} {
    set values [expr {[dict exists $result figures $figure] ? [dict get $result figures $figure] : {}}]
    if {[llength $values] != $count} {
        return "$figure printed [llength $values] times, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value >= $bound} {
            return "$figure = '$value', expected below $bound"
        }
    }
    return ""
}

# A clean run: exit code 0 and no error in the log
proc clean {result} {
    if {[dict get $result code] != 0} {
        return "ngspice exited with [dict get $result code]: [lrange [dict get $result errors] 0 2]"
    }
    if {[llength [dict get $result errors]] > 0} {
        return "ngspice reported [lindex [dict get $result errors] 0]"
    }
    return ""
}

# A failed run: an error, and none of the figures printed as a number
proc refused {result figures} {
    if {[dict get $result code] == 0 && [llength [dict get $result errors]] == 0} {
        return "ngspice ran without an error"
    }
    foreach figure $figures {
        if {[dict exists $result figures $figure]} {
            foreach value [dict get $result figures $figure] {
                if {[string is double -strict $value]} {
                    return "$figure = $value was printed"
                }
            }
        }
    }
    return ""
}
