#!/usr/bin/env tclsh
# XRdds against the kit's contact current limit in low gain, at the corners and the cold fast-passive crossing

source [file join [file dirname [info script]] common.tcl]

set top [slurp spice/laclna.spice]
spit $out/laclna_xrdds_meter.spice [edit $top {"XRdds VDD VDDS VSS rsil" "VRDDS VDD vdd_rdds 0\nXRdds vdd_rdds VDDS VSS rsil"}]
spit $out/xrdds.sp [edit [slurp review/xrdds.sp] [list {.include $ROOT/spice/laclna.spice} ".include \$ROOT/$out/laclna_xrdds_meter.spice"]]
spit $out/xrdds.toml [extended_config xrdds {{slow_cold_bcs ss 1.08 -40 bcs}} [list xrdds $out/xrdds.sp]]

set lines {}
foreach corner {tt slow_hot slow_cold fast_cold slow_cold_bcs} {
    lappend lines [figure_line [sim $out/xrdds.toml xrdds $corner --samples 0] xrdds $corner]
}
spit $out/xrdds.txt "[join $lines \n]\n"
puts [join $lines \n]
