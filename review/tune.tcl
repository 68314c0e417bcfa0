#!/usr/bin/env tclsh
# Grid of Lg, Ls, Ld and Cm on the netlists that signoff simulates, at the corners given

source [file join [file dirname [info script]] common.tcl]

set corners [expr {$argc > 0 ? $argv : {tt slow_hot fast_cold}}]
set grid {
    lg {5.0n 5.3n 5.6n}
    ls {0.5n}
    ld {5.6n 5.8n 6.0n}
    cm {19.2u}
}
foreach {name values} $grid {set $name $values}

# top level and L-match with their tuned values as parameters
set top [slurp spice/laclna.spice]
set board [slurp benches/board.spice]
set match [slurp build/netlist/lmatch.spice]
foreach {text pattern replacement} {
    board {XLg LG GP inductor_q10 l=\S+} {XLg LG GP inductor_q10 l={tune_lg}}
    board {XLs S VSS inductor_q10 l=\S+} {XLs S VSS inductor_q10 l={tune_ls}}
    board {XLD D VDD inductor_q10 l=\S+} {XLD D VDD inductor_q10 l={tune_ld}}
    top {xmatch D RFOUT VDD VSS lmatch\M} {xmatch D RFOUT VDD VSS lmatch_tune}
    match {\.subckt lmatch\M} {.subckt lmatch_tune}
    match {XCM D RFOUT cap_cmim w=\S+ l=\S+} {XCM D RFOUT cap_cmim w={tune_cm} l={tune_cm}}
} {
    if {[regsub $pattern [set $text] $replacement $text] != 1} {
        error "tune: '$pattern' is not in the $text netlist once"
    }
}
spit $out/laclna_tune.spice "$top\n$board\n$match"

set loops ""
foreach {name values} $grid {
    append loops "foreach tune_$name $values\n"
}
set closes [string repeat "end\n" [expr {[llength $grid]/2}]]

spit $out/tune.sp [string map [list LOOPS $loops CLOSES $closes] {* laclna tuning grid
.include $ROOT/build/review/laclna_tune.spice
.param tune_lg=5.5n tune_ls=0.5n tune_ld=6.2n tune_cm=19.2u
.param lgnd=0.1n
.param gain_level=1

VSUP vsup 0 {vdd}
RSUP vsup vsup_wire 1
LSUP vsup_wire vdd 1n
LGND vss 0 {lgnd}
VGAIN gain_drive 0 {gain_level*vdd}
RGAIN gain_drive gain_hi 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 1 portnum 2 z0 50
XDUT rfin rfout gain_hi en vdd vss laclna_board

.control
set num_threads=1
LOOPS
alterparam tune_lg=$tune_lg
alterparam tune_ls=$tune_ls
alterparam tune_ld=$tune_ld
alterparam tune_cm=$tune_cm
alterparam gain_level=1
reset
sp lin 5 2.4g 2.4835g
set hg_plot = "$curplot"
let s21_hg = db(S_2_1)
let s11_hg = db(S_1_1)
let s22_hg = db(S_2_2)
alterparam gain_level=0
reset
sp lin 5 2.4g 2.4835g
let s21_lg = db(S_2_1)
let s11_lg = db(S_1_1)
let s22_lg = db(S_2_2)
let step = {$hg_plot}.s21_hg - s21_lg
let least_s21 = vecmin({$hg_plot}.s21_hg)
let peak_s21 = vecmax({$hg_plot}.s21_hg)
let worst_s11 = vecmax({$hg_plot}.s11_hg)
let worst_s11_lg = vecmax(s11_lg)
let worst_s22 = vecmax({$hg_plot}.s22_hg)
let worst_s22_lg = vecmax(s22_lg)
let least_step = vecmin(step)
let peak_step = vecmax(step)
echo "grid $tune_lg $tune_ls $tune_ld $tune_cm: s21 $&least_s21 $&peak_s21 step $&least_step $&peak_step s11 $&worst_s11 $&worst_s11_lg s22 $&worst_s22 $&worst_s22_lg"
destroy all
CLOSES
.endc

.end
}]

# one configuration a corner, so that corners can run side by side
foreach corner $corners {
    spit $out/tune_$corner.toml [extended_config tune_$corner {} [list tune $out/tune.sp]]
    set result [sim $out/tune_$corner.toml tune $corner --samples 0]
    set log build/signoff/tune_$corner.sim.tune/spec/tune/$corner/run.log
    set lines [lsearch -all -inline [split [slurp $log] \n] "grid *"]
    spit $out/tune_$corner.txt "[join $lines \n]\n"
    puts "tune: [llength $lines] grid points at $corner in $out/tune_$corner.txt"
}
