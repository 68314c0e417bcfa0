#!/usr/bin/env tclsh
# Each block's shortest bench at the crossings of the ranges, tabled in doc/crossings.rst

source [file join [file dirname [info script]] common.tcl]

set crossings {
    {fast_hot_low ff 1.08 85 bcs}
    {slow_cold_bcs ss 1.08 -40 bcs}
    {fast_hot_wcs ff 1.32 85 wcs}
    {sf sf 1.2 27 typ}
    {fs fs 1.2 27 typ}
}
set benches {sp noise startup}
spit $out/crossings.toml [extended_config crossings $crossings {}]
set netlist [expr {[file exists build/gds/lna_core.gds] ? "extracted lna_core, other cells from their schematics" : "schematics"}]

# rows judged at each crossing, with the figure lines kept for the log
set rows [dict create]
set order {}
set lines {}
foreach corner $crossings {
    set name [lindex $corner 0]
    foreach bench $benches {
        set result [sim $out/crossings.toml $bench $name --samples 0]
        lappend lines [figure_line $result $bench $name]
        foreach row [row_lines $result] {
            lassign $row row_name verdict value unit limit
            if {[lsearch -exact $order $row_name] < 0} {lappend order $row_name}
            dict set rows $row_name $name [list $verdict $value $unit $limit]
        }
    }
}
spit $out/crossings.txt "[join $lines \n]\n"

set names [lmap corner $crossings {lindex $corner 0}]
set text "Crossings\n=========\n\n"
append text "Before the corners count as closed, the shortest bench of each block runs once\n"
append text "at the crossings of the specification's ranges, outside CI, by \`\`make\n"
append text "crossings\`\` (review/crossings.tcl). Each cell gives the worst value of the row\n"
append text "at that crossing as signoff sim judged it, on the $netlist.\n"
append text "A row missed at a crossing is marked MISSED.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n"
append text "   * - Crossing\n     - Process\n     - VDD (V)\n     - Temperature (C)\n     - Passives\n"
foreach corner $crossings {
    lassign $corner name process vdd temp passives
    append text "   * - $name\n     - $process\n     - $vdd\n     - $temp\n     - $passives\n"
}
append text "\n.. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n"
foreach name $names {append text "     - $name\n"}
set misses 0
foreach row_name $order {
    set limit ""
    set cells {}
    foreach name $names {
        if {![dict exists $rows $row_name $name]} {
            lappend cells "not run"
            continue
        }
        lassign [dict get $rows $row_name $name] verdict value unit limit
        set cell "$value $unit"
        if {![string match "met*" $verdict]} {
            append cell " MISSED"
            incr misses
        }
        lappend cells [string trim $cell]
    }
    append text "   * - $row_name\n     - $limit\n"
    foreach cell $cells {append text "     - $cell\n"}
}
spit doc/crossings.rst $text
puts $text
puts "crossings: $misses rows missed"
