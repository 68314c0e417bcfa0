#!/usr/bin/env tclsh
# The amplifier on its schematic netlists against the extracted core, at tt and slow_hot

source [file join [file dirname [info script]] common.tcl]

set label [expr {$argc > 0 ? [lindex $argv 0] : "current"}]
set benches {input_resonance review/input_resonance.sp}
spit $out/extraction_schematic.toml [schematic_config extraction_schematic build/netlist/lna_cascode.spice \
    [concat {sp benches/sp.sp noise benches/noise.sp} $benches]]
spit $out/extraction_extracted.toml [extended_config extraction_extracted {} $benches]

# worst of a figure over the band, from a figure line: "lowest" or "highest"
proc band_figure {line name which} {
    if {![regexp "\[ ,:\]$name=(\[^,\]+)" $line -> values]} {
        error "extraction: no $name in '$line'"
    }
    set range [split [string map {.. |} $values] |]
    expr {$which eq "lowest" ? [lindex $range 0] : [lindex $range end]}
}

set rows {}
foreach corner {tt slow_hot} {
    foreach netlist {schematic extracted} {
        set config $out/extraction_$netlist.toml
        set figures [dict create]
        foreach bench {input_resonance sp noise} {
            set line [figure_line [sim $config $bench $corner --samples 0] $bench $corner]
            switch $bench {
                input_resonance {dict set figures resonance [band_figure $line resonance_ghz lowest]}
                sp {
                    dict set figures s21_low [band_figure $line s21_hg_db lowest]
                    dict set figures s21_high [band_figure $line s21_hg_db highest]
                    dict set figures s11 [band_figure $line s11_hg_db highest]
                    dict set figures s22 [band_figure $line s22_hg_db highest]
                    dict set figures step_low [band_figure $line step_db lowest]
                    dict set figures step_high [band_figure $line step_db highest]
                }
                noise {dict set figures nf [band_figure $line nf_hg_db highest]}
            }
        }
        lappend rows [list $corner $netlist $figures]
    }
}

set text ""
foreach row $rows {
    lassign $row corner netlist figures
    dict with figures {
        append text [format "%s %s resonance %.4f s21 %.2f %.2f step %.2f %.2f s11 %.1f s22 %.1f nf %.2f\n" \
            $corner $netlist $resonance $s21_low $s21_high $step_low $step_high $s11 $s22 $nf]
    }
}
spit $out/extraction_$label.txt $text
puts $text
