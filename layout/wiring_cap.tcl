#!/usr/bin/env tclsh
# Wiring capacitance of each net in an extracted SPICE netlist, from its C elements

proc usage {} {
    puts stderr "usage: tclsh layout/wiring_cap.tcl EXTRACTED ?-share NET OTHER ...?"
    exit 2
}

proc fail {message} {
    puts stderr "wiring_cap: $message"
    exit 1
}

# SPICE value with its scale suffix, in farads; anything after the suffix is a unit
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    return [expr {double($number)}]
}

if {$argc < 1} usage
set path [lindex $argv 0]
set shares {}
set rest [lrange $argv 1 end]
while {[llength $rest]} {
    if {[lindex $rest 0] ne "-share" || [llength $rest] < 3} usage
    lappend shares [lindex $rest 1] [lindex $rest 2]
    set rest [lrange $rest 3 end]
}

if {![file readable $path]} {
    fail "cannot read $path"
}
set file [open $path]
set text [read $file]
close $file

# continuation lines joined to the line they continue
set lines {}
set numbers {}
set number 0
foreach line [split $text \n] {
    incr number
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
        lappend numbers $number
    }
}

# SPICE nets are case-blind; the first spelling seen is the one printed
array set total {}
array set spelling {}
array set pair {}
set capacitors 0
foreach line $lines number $numbers {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $fields 0]]} continue
    if {[llength $fields] < 4} {
        fail "$path line $number: a capacitor needs two nets and a value: $line"
    }
    lassign $fields name first second value
    set farads [spice_value $value]
    if {$farads eq ""} {
        fail "$path line $number: '$value' is no capacitance: $line"
    }
    incr capacitors
    set nets {}
    foreach net [list $first $second] {
        set key [string tolower $net]
        if {![info exists spelling($key)]} {
            set spelling($key) $net
            set total($key) 0.0
        }
        lappend nets $key
    }
    lassign $nets a b
    if {$a eq $b} continue
    foreach key $nets {
        set total($key) [expr {$total($key) + $farads}]
    }
    set ordered [lsort $nets]
    if {![info exists pair($ordered)]} {
        set pair($ordered) 0.0
    }
    set pair($ordered) [expr {$pair($ordered) + $farads}]
}
if {$capacitors == 0} {
    fail "$path holds no C element, so it is no capacitance extraction"
}

# ground is shared by every net, so it gets no row of its own
set width 4
foreach key [array names total] {
    set width [expr {max($width, [string length $spelling($key)])}]
}
puts [format "%-*s %10s" $width net fF]
foreach key [lsort [array names total]] {
    if {$key eq "0"} continue
    puts [format "%-*s %10.1f" $width $spelling($key) [expr {$total($key) * 1e15}]]
}

foreach {net other} $shares {
    set a [string tolower $net]
    set b [string tolower $other]
    foreach key [list $a $b] name [list $net $other] {
        if {![info exists total($key)]} {
            fail "no capacitor in $path touches net $name"
        }
    }
    set ordered [lsort [list $a $b]]
    set shared [expr {[info exists pair($ordered)] ? $pair($ordered) : 0.0}]
    puts [format "%s to %s %.1f fF of %.1f fF" $spelling($a) $spelling($b) \
        [expr {$shared * 1e15}] [expr {$total($a) * 1e15}]]
}
