#!/usr/bin/env tclsh
# Design-review runs: bench and top-level variants, summed up in build/review/summary.txt

source [file join [file dirname [info script]] common.tcl]

# top-level variants
set top [slurp spice/laclna.spice]
proc top_with_decap {top new_lines} {
    set lines {}
    set placed 0
    foreach line [split $top \n] {
        if {[regexp {^XCdec[0-9]+ VDD VSS} $line]} {
            if {!$placed} {lappend lines {*}$new_lines}
            set placed 1
        } else {
            lappend lines $line
        }
    }
    if {!$placed} {error "review: no supply decap found in spice/laclna.spice"}
    return [join $lines \n]
}
spit $out/laclna_decap10p.spice [top_with_decap $top {"XCdec1 VDD VSS cap_cmim w=81.6u l=81.6u m=1"}]
set fifty {}
for {set k 1} {$k <= 6} {incr k} {lappend fifty "XCdec$k VDD VSS cap_cmim w=75u l=75u m=1"}
spit $out/laclna_decap50p.spice [top_with_decap $top $fifty]
set board [slurp benches/board.spice]
if {![regexp {\nRGBUS GP G (\S+)\n} $board -> gate_bus]} {error "review: no gate bus resistor in benches/board.spice"}
spit $out/board_no_gate_bus.spice [edit $board [list "RGBUS GP G $gate_bus" "RGBUS GP G 1m"]]

# bench variants
set include {.include $ROOT/spice/laclna.spice}
set sp [slurp benches/sp.sp]
set benches {}
foreach decap {10p 50p built} {
    foreach supply {1ohm 1ohm_1nh} {
        set pairs {}
        if {$decap ne "built"} {
            lappend pairs $include ".include \$ROOT/$out/laclna_decap$decap.spice"
        }
        if {$supply eq "1ohm"} {
            lappend pairs "LSUP vsup_wire vdd 1n" "LSUP vsup_wire vdd 1f"
        }
        set name sp_decap${decap}_$supply
        spit $out/$name.sp [edit $sp $pairs]
        lappend benches $name $out/$name.sp
    }
}
spit $out/sp_supply2ohm.sp [edit $sp {"RSUP vsup vsup_wire 1" "RSUP vsup vsup_wire 2"}]
lappend benches sp_supply2ohm $out/sp_supply2ohm.sp
foreach {name value} {sp_vss_return0 1f sp_vss_return0p2n 0.2n} {
    spit $out/$name.sp [edit $sp [list ".param lgnd=0.1n" ".param lgnd=$value"]]
    lappend benches $name $out/$name.sp
}

# gain pin at VIH (0.7 VDD) in high gain and VIL (0.3 VDD) in low gain
spit $out/sp_gain_levels.sp [edit $sp {
    "VGAIN gain_drive 0 {vdd}" ".param gain_level=0.7\nVGAIN gain_drive 0 {gain_level*vdd}"
    "    alter vgain dc=0" "    alterparam gain_level=0.3\n    reset"
}]
lappend benches sp_gain_levels $out/sp_gain_levels.sp gain_threshold review/gain_threshold.sp

# gate bus left out
set noise [slurp benches/noise.sp]
set board_include {.include $ROOT/benches/board.spice}
spit $out/sp_no_gate_bus.sp [edit $sp [list $board_include ".include \$ROOT/$out/board_no_gate_bus.spice"]]
spit $out/noise_no_gate_bus.sp [edit $noise [list $board_include ".include \$ROOT/$out/board_no_gate_bus.spice"]]
lappend benches sp_no_gate_bus $out/sp_no_gate_bus.sp noise_no_gate_bus $out/noise_no_gate_bus.sp
lappend benches op_listing review/op_listing.sp

# mu above the specification's 10 GHz, to 20 GHz, recorded and not bound
spit $out/sp_mu20g.sp [edit $sp {"sp dec 100 0.1g 10g" "sp dec 100 0.1g 20g" "length(S_2_2) = 804" "length(S_2_2) = 924"}]
lappend benches sp_mu20g $out/sp_mu20g.sp

spit $out/review.toml [extended_config review {} $benches]

# The kit's RF parameter set (rfmode = 1) on M1 and M2, against the same
# schematic netlists with rfmode = 0
set cascode [slurp build/netlist/lna_cascode.spice]
if {[regsub -all -line {^(XM[12] .* sg13_lv_nmos .*)$} $cascode {\1 rfmode=1} rf_cascode] != 2} {
    error "review: M1 and M2 not found in the lna_cascode netlist"
}
spit $out/lna_cascode_rfmode1.spice $rf_cascode
foreach {mode cascode_netlist} [list rfmode0 build/netlist/lna_cascode.spice rfmode1 $out/lna_cascode_rfmode1.spice] {
    spit $out/$mode.toml [schematic_config $mode $cascode_netlist {sp benches/sp.sp noise benches/noise.sp}]
}

# The same on the extracted fingers: M1's (gate G) and M2's (gate VCAS, drain D)
# single-finger instances with rfmode = 1, everything else as signed. The
# finger-by-finger netlist stands in for the signed m-merged one, which reads
# the same S21 within 0.001 dB (tests/merge_test.tcl)
set extracted [slurp build/extracted/lna_core_dummies.spice]
set rf_lines {}
set rf_count 0
foreach line [split $extracted \n] {
    if {[regexp {^X\S+ (\S+) (G|VCAS) (\S+) VSS sg13_lv_nmos } $line -> drain gate source]
            && ($gate eq "G" || "D" in [list $drain $source])} {
        append line " rfmode=1"
        incr rf_count
    }
    lappend rf_lines $line
}
if {$rf_count != 256} {
    error "review: $rf_count fingers of M1 and M2 found in the extracted core, not 256"
}
spit $out/lna_core_rfmode1.spice [join $rf_lines \n]
set signed [slurp signoff/laclna.toml]
spit $out/extracted_rfmode0.toml $signed
spit $out/extracted_rfmode1.toml [edit $signed [list "build/extracted/lna_core_merged.spice" "$out/lna_core_rfmode1.spice"]]

# runs: bench, corners, extra arguments
set four {tt slow_hot slow_cold fast_cold}
set runs {}
foreach {name deck} $benches {
    switch -glob $name {
        sp_supply2ohm - sp_gain_levels {lappend runs $name $four {}}
        gain_threshold {lappend runs $name $four {--schematic}}
        sp_mu20g {lappend runs $name {tt slow_cold fast_cold} {}}
        op_listing {lappend runs $name $four {--schematic}}
        *no_gate_bus {lappend runs $name {tt slow_hot} {}}
        default {lappend runs $name {tt} {}}
    }
}
lappend runs sp_decapbuilt_1ohm_1nh {tt} {--at vdd=1.08,1.2,1.32}

set summary {}
foreach {bench corners extra} $runs {
    foreach corner $corners {
        set result [sim $out/review.toml $bench $corner --samples 0 {*}$extra]
        foreach line [split $result \n] {
            if {[string match "$bench $corner*:*" $line]} {
                lappend summary $line
            }
        }
    }
}
foreach mode {rfmode0 rfmode1 extracted_rfmode0 extracted_rfmode1} {
    foreach bench {sp noise} {
        foreach corner {tt slow_hot} {
            set result [sim $out/$mode.toml $bench $corner --samples 0]
            lappend summary "$mode [figure_line $result $bench $corner]"
        }
    }
}

# power-down runs, with their own summary
source review/powerdown.tcl

spit $out/summary.txt "[join $summary \n]\n"
puts [join $summary \n]
