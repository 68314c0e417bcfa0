#!/usr/bin/env tclsh
# Merges each set of parallel transistor fingers of an extracted netlist into one instance with m
#
# Fingers are parallel when they share model, sizes, gate, bulk and the
# unordered pair of source and drain. The merged instance takes the mean
# junction area and perimeter of its fingers, each finger's drain and source
# swapped where it is written the other way round. The kit replaces a zero
# as with its own one-finger estimate, so which side is zero is part of the
# key and a finger with a zero junction never joins fingers without one.
#
# -ng sums the fingers into ng and the total width instead. The kit's PSP card
# gives each instance a gate fringe term that scales with the finger's width
# and not with ng, so that netlist reads 1.2 to 1.4 dB high in S21. We keep it
# for comparison only.

set usage "usage: tclsh layout/merge_fingers.tcl ?-ng? EXTRACTED OUTPUT"
set mode m
if {[lindex $argv 0] eq "-ng"} {
    set mode ng
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 2
}
lassign $argv source_path output_path

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {![file readable $source_path] || ![file isfile $source_path]} {
    fail "cannot read $source_path"
}
set file [open $source_path]
set text [read $file]
close $file
if {[string trim $text] eq ""} {
    fail "$source_path is empty"
}

# A SPICE number with its scale suffix, or an error
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        error "'$text' is no number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {double($mantissa)*$scale}
}

proc junction_state {parameters name} {
    if {![dict exists $parameters $name]} {
        return none
    }
    expr {[dict get $parameters $name] == 0 ? "zero" : "set"}
}

# continuation lines, each logical line with the number of its first line
set lines {}
set starts {}
set number 0
foreach line [split $text \n] {
    incr number
    if {[string index $line 0] eq "+"} {
        if {[llength $lines] == 0} {
            fail "$source_path begins with a continuation line"
        }
        lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
    } else {
        lappend lines $line
        lappend starts $number
    }
}

# fingers and their groups
set mos_model {^sg13_(lv|hv)_[np]mos$}
set junctions {ad as pd ps}
set swapped_name {ad as as ad pd ps ps pd}
set subcircuits 0
set fingers 0
set instances_in 0
set groups [dict create]
set entries {}
foreach line $lines number $starts {
    set fields [regexp -all -inline {\S+} $line]
    set first [string tolower [string index [lindex $fields 0] 0]]
    if {[string match -nocase ".subckt *" $line]} {
        incr subcircuits
    }
    if {$first eq "x" || $first eq "m"} {
        incr instances_in
    }
    set model_index -1
    if {$first eq "x" || $first eq "m"} {
        set model_index [lsearch -regexp -nocase $fields $mos_model]
    }
    if {$model_index < 0} {
        lappend entries [list line $line]
        continue
    }

    if {$first ne "x" || $model_index != 5} {
        fail "line $number is no X instance with four nodes before its model: $line"
    }
    lassign $fields name drain gate source bulk model
    set parameters [dict create]
    set texts [dict create]
    set order {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $field -> key value]} {
            fail "line $number has '$field' where a parameter belongs: $line"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            fail "line $number sets $key twice: $line"
        }
        lappend order $key
        dict set texts $key $value
        if {$key in $junctions || $key in {w l m}} {
            if {[catch {spice_number $value} value]} {
                fail "line $number: $key $value"
            }
        }
        dict set parameters $key $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "line $number has no $key: $line"
        }
    }
    set multiplier [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
    if {$multiplier != round($multiplier) || $multiplier < 1} {
        fail "line $number has m=$multiplier, not a whole count"
    }
    if {$mode eq "ng" && ($multiplier != 1 || [dict exists $parameters ng])} {
        fail "line $number already carries m or ng, which -ng cannot sum: $line"
    }

    # The kit estimates both junctions of a finger whose as is zero or left
    # out, and that estimate differs between the two sides at even ng, so such
    # a finger is keyed as written. Any other finger is keyed with source and
    # drain in name order, which never turns its own non-zero as into a zero.
    set estimated [expr {![dict exists $parameters as] || [dict get $parameters as] == 0}]
    set low_drain [string tolower $drain]
    set low_source [string tolower $source]
    set flipped [expr {!$estimated && [string compare $low_drain $low_source] > 0}]
    set pair [expr {$flipped ? [list $low_source $low_drain] : [list $low_drain $low_source]}]
    set states {}
    foreach junction $junctions {
        lappend states [junction_state $parameters \
            [expr {$flipped ? [dict get $swapped_name $junction] : $junction}]]
    }

    set others {}
    foreach key [lsort [dict keys $parameters]] {
        if {$key in $junctions || $key eq "m"} {
            continue
        }
        if {$key in {w l}} {
            lappend others $key [format %.9g [dict get $parameters $key]]
        } else {
            lappend others $key [string tolower [dict get $texts $key]]
        }
    }
    set key [list $subcircuits [string tolower $model] [string tolower $gate] \
        [string tolower $bulk] $estimated $pair $states $others]

    set values {}
    foreach junction $junctions {
        set side [expr {$flipped ? [dict get $swapped_name $junction] : $junction}]
        lappend values $junction [expr {[dict exists $parameters $side] ? [dict get $parameters $side] : 0}]
    }

    incr fingers
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name nodes [list $drain $gate $source $bulk] model $model \
            order $order texts $texts flipped $flipped count 0 width 0.0 sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}]
        lappend entries [list group $key]
    }
    set group [dict get $groups $key]
    dict incr group count $multiplier
    dict set group width [expr {[dict get $group width] + [dict get $parameters w]}]
    foreach {junction value} $values {
        dict set group sums $junction [expr {[dict get $group sums $junction] + $multiplier*$value}]
    }
    dict set groups $key $group
}

if {$subcircuits == 0} {
    fail "$source_path holds no .subckt"
}
if {$fingers == 0} {
    fail "no transistor finger in $source_path"
}

proc scaled {value unit} {
    if {$value == 0} {
        return 0
    }
    set scale [dict get {p 1e12 u 1e6} $unit]
    return "[format %.8g [expr {$value*$scale}]]$unit"
}

# merged netlist
set output {}
set instances_out 0
foreach entry $entries {
    lassign $entry kind item
    if {$kind eq "line"} {
        lappend output $item
        if {[regexp -nocase {^[xm]} [string trimleft $item]]} {
            incr instances_out
        }
        continue
    }
    incr instances_out
    dict with groups $item {}
    set written {}
    foreach key $order {
        set text [dict get $texts $key]
        if {$key in $junctions} {
            # sums are kept in the key's orientation, so the first finger's flip is undone here
            set side [expr {$flipped ? [dict get $swapped_name $key] : $key}]
            set total [dict get $sums $side]
            set value [expr {$mode eq "m" ? $total/$count : $total}]
            set text [scaled $value [expr {$key in {ad as} ? "p" : "u"}]]
        } elseif {$key eq "w" && $mode eq "ng"} {
            set text [scaled $width u]
        } elseif {$key eq "m"} {
            set text $count
        }
        lappend written $key=$text
    }
    if {$mode eq "ng"} {
        lappend written ng=$count
    } elseif {"m" ni $order} {
        lappend written m=$count
    }
    lappend output [join [concat [list $name] $nodes [list $model] $written]]
}

set file [open $output_path w]
puts -nonewline $file [join $output \n]
close $file
puts "merge_fingers: $instances_in instances in, $instances_out out ($fingers fingers in [dict size $groups] with $mode) in $output_path"
