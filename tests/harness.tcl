# Test runner and file helpers shared by the project's Tcl test scripts

# Tests that are known to fail, with the reason, are set by each script in
# known_misses. They are run and reported, and do not fail the run.
array set known_misses {}

set passed 0
set failed 0
set unexpected 0

proc test {name body} {
    set start [clock milliseconds]
    if {[catch {uplevel 1 $body} problems]} {
        set problems [list "the test could not run: $problems"]
    }
    set problems [lsearch -all -inline -not -exact $problems ""]
    set seconds [format %.1f [expr {([clock milliseconds] - $start)/1000.0}]]
    if {[llength $problems] == 0} {
        incr ::passed
        puts "pass  $name ($seconds s)"
    } else {
        incr ::failed
        if {[info exists ::known_misses($name)]} {
            puts "known miss  $name: [join $problems {; }] ($::known_misses($name))"
        } else {
            incr ::unexpected
            puts "FAIL  $name: [join $problems {; }]"
        }
    }
}

# A figure against its expected value: "" when it is a number within the
# tolerance, else the problem
proc near {what value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$what is $value, not $expected within $tolerance"
    }
    return ""
}

# Benches wrap the macro in benches/board.spice (laclna_board, with the macro
# as xlna), or laclna_mx in benches/board_mx.spice (laclna_mx_board). A case
# that holds or includes the board takes the board's place; a stand-in of the
# bare six-port macro is instantiated directly, with the macro's nets one
# level up.
proc board_adapter {text case_path} {
    foreach {board_file board macro} {board.spice laclna_board laclna board_mx.spice laclna_mx_board laclna_mx} {
        set include ".include \$ROOT/benches/$board_file"
        set at [string first $include\n $text]
        if {$at >= 0} {
            break
        }
    }
    if {$at < 0} {
        return $text
    }
    set text [string replace $text $at [expr {$at + [string length $include]}] ""]
    set case_text ""
    if {[file readable $case_path]} {
        set file [open $case_path]
        set case_text [read $file]
        close $file
    }
    set file_pattern [string map {. \\.} $board_file]
    if {[regexp -nocase -line "^\\.subckt\\s+$board\\s" $case_text]
            || [regexp -nocase -line "^\\.include\\s+\\S*benches/$file_pattern\$" $case_text]} {
        return $text
    }
    regsub -all -line "^(XDUT .*) $board\$" $text "\\1 $macro" text
    return [string map {xdut.xlna. xdut.} $text]
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Keeps the scratch folder after an unexpected failure, and exits 1 then
proc finish {scratch} {
    if {$::unexpected == 0} {
        file delete -force $scratch
    } else {
        puts "files are kept in $scratch"
    }
    puts "$::passed passed, $::failed failed"
    exit [expr {$::unexpected > 0}]
}
