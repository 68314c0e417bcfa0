#!/usr/bin/env tclsh
# Writes as=0 ps=0 on each shorted dummy of an extracted netlist whose source
# junction carries its net's whole diffusion
#
# Magic hands the first shorted dummy on a net (gate, source and drain on that
# net) the net's whole diffusion area and perimeter as its source junction, on
# top of every finger's own area, so X carried 177 um2 and 1.33 mm twice and
# the operating point at slow_cold stalled. Every other shorted dummy already
# reads as=0 ps=0 beside its own drain area, and this makes the first one alike.
# The kit's card takes as=0 as "not given" and puts its own one-finger
# estimate on both junctions of such an instance (0.68 um2 and 4.68 um each
# for a 2 um finger, against Magic's 0.53 um2 and 3.53 um on the drain), so
# the dummies end up with about their own diffusion, not with none.

if {$argc != 2} {
    puts stderr "usage: tclsh layout/dummy_junctions.tcl EXTRACTED OUTPUT"
    exit 2
}
lassign $argv source_path output_path
if {![file readable $source_path]} {
    puts stderr "dummy_junctions: cannot read $source_path"
    exit 1
}
set file [open $source_path]
set text [read $file]
close $file

set lines {}
set dummies 0
set changed 0
set subcircuits 0
foreach line [split $text \n] {
    if {[string match -nocase ".subckt *" $line]} {incr subcircuits}
    set fields [regexp -all -inline {\S+} $line]
    if {[string match -nocase "x*" [lindex $fields 0]] && [llength $fields] > 5
            && [string match "sg13_*" [lindex $fields 5]]} {
        lassign $fields name drain gate source
        if {$drain eq $gate && $gate eq $source} {
            incr dummies
            set before $line
            regsub {\mas=\S+} $line {as=0} line
            regsub {\mps=\S+} $line {ps=0} line
            if {$line ne $before} {incr changed}
        }
    }
    lappend lines $line
}
if {$subcircuits != 1} {
    puts stderr "dummy_junctions: $source_path holds $subcircuits subcircuits, not one"
    exit 1
}
if {$dummies == 0} {
    puts stderr "dummy_junctions: no shorted dummy in $source_path"
    exit 1
}

set file [open $output_path w]
puts -nonewline $file [join $lines \n]
close $file
puts "dummy_junctions: $changed of $dummies shorted dummies set to as=0 ps=0 in $output_path"
