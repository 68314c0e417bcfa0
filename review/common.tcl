# Shared by the review, crossing and mismatch runs

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/review
file mkdir $out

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

# Replaces each old text exactly once, so a bench that has moved on fails here
proc edit {text pairs} {
    foreach {old new} $pairs {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "review: '$old' is not in the text exactly once"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

# The sign-off configuration whole, with more corners and benches. Corners are
# {name process vdd temp passives}, passives typ, wcs or bcs.
proc extended_config {name corners benches} {
    set text "# Written by review/common.tcl\ninclude = \"signoff/laclna.toml\"\nname = \"$name\"\n"
    foreach corner $corners {
        lassign $corner corner_name process vdd temp passives
        append text "\n\[\[corner\]\]\nname = \"$corner_name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
        if {$passives ne "typ"} {
            append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
        }
    }
    foreach {bench deck} $benches {
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$deck\"\n"
    }
    return $text
}

# The amplifier from its schematic netlists with wire loads, lna_core's leaves
# included, at tt and slow_hot, with the benches given
proc schematic_config {name cascode_netlist benches} {
    set text [string map [list NAME $name CASCODE $cascode_netlist] {# Written by review/common.tcl
kind = "models"
kit = "ihp-sg13g2"
name = "NAME"

[models]
no_liberty = "design-review runs of the RF amplifier"

[spice]
include = ["spice/inductor_q10.spice"]

[library]
cells = ["lna_core", "cgm_ref", "lmatch"]
schematic = "build/netlist/{cell}.spice"
bench = "sp"
reason = "an RF block has no logic"

[[cell]]
name = "lna_core"
schematic = ["spice/lna_core.spice", "CASCODE", "build/netlist/lna_steer.spice", "build/netlist/lna_replica.spice"]

[[cell]]
name = "lmatch"
schematic = ["build/netlist/lmatch.spice", "spice/inductor_q10.spice"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
}]
    foreach {bench deck} $benches {
        append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$deck\"\n"
    }
    return $text
}

# One bench at one corner; returns what signoff sim printed
proc sim {config bench corner args} {
    set command [list signoff sim $config $bench --corner $corner {*}$args]
    puts "review: [join $command]"
    if {[catch {exec {*}$command 2>@1} result]} {
        puts $result
        error "review: $bench at $corner failed"
    }
    return $result
}

# The figure line of a bench at a corner, as printed by signoff sim
proc figure_line {result bench corner} {
    foreach line [split $result \n] {
        if {[string match "$bench $corner:*" $line]} {
            return $line
        }
    }
    error "review: no figures of $bench at $corner"
}

# Rows as signoff sim judged them: a list of {row verdict value unit limit}
proc row_lines {result} {
    set rows {}
    foreach line [split $result \n] {
        if {[regexp {^row (\S+), ([^:]+): (\S+) (\S*) ?\(([^)]*)\)} $line -> row verdict value unit limit]} {
            lappend rows [list $row $verdict $value $unit $limit]
        }
    }
    return $rows
}
