#!/usr/bin/env tclsh
# laclna loops bench: a Tian probe in each local loop, margins in every state it regulates in

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches loop_lib.tcl]

if {[llength $argv] > 0} {
    error "loops: usage: loops.tcl"
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "loops: $name is not set"
    }
}
set run [file normalize $env(SIGNOFF_DIR)]
set started [clock milliseconds]

set sweep $loop::sweep
set points [loop::sweep_points $sweep]

# GAIN_HI falls at the end of the power bench's 2 us, and the followers'
# lowest points are looked for over the next 50 ns
set edge_time 2e-6
set edge_window 50e-9

# Bench side, as benches/power.sp. KLU, because with Sparse the loop decks'
# operating points took up to 66 s each at fast_cold against 8 s (this bench
# runs no .noise).
proc bench_circuit {gain_drive} {
    return [join [list \
        ".options klu" \
        ".param lgnd=0.1n" \
        "VSUP vsup 0 {vdd}" "RSUP vsup vsup_wire 1" "LSUP vsup_wire vdd 1n" "LGND vss 0 {lgnd}" \
        "VGAIN gain_drive 0 $gain_drive" "RGAIN gain_drive gain_hi 1k" \
        "VEN en_drive 0 {vdd}" "REN en_drive en 1k" \
        "VSRC src 0 dc 0" "RSRC src rfin 50" "RLOAD rfout 0 50" \
        "XDUT rfin rfout gain_hi en vdd vss laclna_board" \
        ".include $::root/benches/nodeset.inc"] \n]
}

# top level with ammeters

# Every net that cgm_ref hands to lna_core (IREF, VCAS, VSTEER) gets a 0 V
# source, so the reference's side of it is NET_ref and the core's side keeps
# the name that benches/nodeset.inc sets.
set top_lines [loop::logical_lines [loop::slurp [file join $root spice laclna.spice]]]
lassign [loop::subckt $top_lines laclna] top_start top_end top_ports
# The board (benches/board.spice) holds the macro as xlna, with the macro's
# first six ports on its own and the inductors' ends on board nets of the same
# names
set board_path [file join $root benches board.spice]
set board_lines [loop::logical_lines [loop::slurp $board_path]]
lassign [loop::subckt $board_lines laclna_board] board_start board_end board_ports
set deck_ports {rfin rfout gain_hi en vdd vss}
if {[llength $board_ports] != [llength $deck_ports]} {
    error "loops: laclna_board has ports [join $board_ports], not six"
}
set macro_nodes {}
foreach element [loop::elements $board_lines $board_start $board_end] {
    if {[dict get $element kind] eq "instance" && [dict get $element model] eq "laclna"
            && [string tolower [dict get $element name]] eq "xlna"} {
        set macro_nodes [dict get $element nodes]
    }
}
if {$macro_nodes ne $top_ports} {
    error "loops: the board holds no xlna on laclna's own port names"
}
foreach element [loop::elements $top_lines $top_start $top_end] {
    if {[dict get $element kind] eq "instance" && [dict get $element model] in {cgm_ref lna_core}} {
        set instance([dict get $element model]) $element
    }
}
foreach cell {cgm_ref lna_core} {
    if {![info exists instance($cell)]} {
        error "loops: laclna holds no $cell"
    }
}
set shared {}
foreach net [dict get $instance(cgm_ref) nodes] {
    if {$net in [dict get $instance(lna_core) nodes] && $net ni $top_ports} {
        lappend shared $net
    }
}
foreach net {IREF VCAS VSTEER} {
    if {$net ni $shared} {
        error "loops: $net does not run from cgm_ref to lna_core"
    }
}
set index [dict get $instance(cgm_ref) index]
set words [regexp -all -inline {\S+} [lindex $top_lines $index]]
set meters {}
foreach net $shared {
    set at [lsearch -exact $words $net]
    lset words $at ${net}_ref
    lappend meters "Vmeter_[string tolower $net] ${net}_ref $net 0"
}
lset top_lines $index [join [concat [list [join $words " "]] $meters] \n]
set top_copy [file join $run laclna_meters.spice]
loop::spit $top_copy "[join $top_lines \n]\n"
dict set instance(cgm_ref) nodes [lrange $words 1 [llength [dict get $instance(cgm_ref) nodes]]]

# The deck's name of a net inside a cell's instance
proc deck_net {cell ports net} {
    global instance top_ports deck_ports
    set at [lsearch -exact -nocase $ports $net]
    if {$at < 0} {
        return [string tolower "xdut.xlna.[dict get $instance($cell) name].$net"]
    }
    set parent [lindex [dict get $instance($cell) nodes] $at]
    set at [lsearch -exact $top_ports $parent]
    if {$at >= 0 && $at < [llength $deck_ports]} {
        return [lindex $deck_ports $at]
    }
    if {$at >= 0} {
        return [string tolower "xdut.$parent"]
    }
    return [string tolower "xdut.xlna.$parent"]
}

# A cell's port on a top-level net, from the instance line as drawn
proc cell_port {cell ports net} {
    global instance
    set nodes [dict get $instance($cell) nodes]
    set at [lsearch -exact $nodes $net]
    if {$at < 0} {
        set at [lsearch -exact $nodes ${net}_ref]
    }
    if {$at < 0} {
        error "loops: $cell's instance does not touch $net"
    }
    lindex $ports $at
}

# break points

# Each loop is broken in the single wire into one device's gates, which the
# new net then carries alone, so the probe cuts that loop and no other path.
# Tian's two runs give the loop gain whatever the impedances on either side,
# so the gate's high impedance sets no condition.
#  vcas, vsteer: the pass device's gate, the one wire from the input device's
#   drain (fa, fb) that closes the follower
#  replica: Mr's gate, the one wire from M2r's drain (IREF) back into the
#   diode; CG and RB stay on M2r's side
#  beta: the K device's gate, which closes the positive loop through the
#   PMOS mirror and the unit device's diode
set netlist_lines [loop::logical_lines [loop::slurp $env(SIGNOFF_NETLIST)]]
set loops {}
foreach {loop cell} {vcas cgm_ref vsteer cgm_ref replica lna_core beta cgm_ref} {
    lassign [loop::subckt $netlist_lines $cell] start end ports
    set elements [loop::elements $netlist_lines $start $end]
    switch $loop {
        vcas - vsteer {
            set out [cell_port cgm_ref $ports [string toupper $loop]]
            lassign [loop::follower_pass $elements $out] fingers gate
        }
        replica {
            lassign [loop::replica_diode $elements [cell_port lna_core $ports IREF] \
                [cell_port lna_core $ports VCAS] [cell_port lna_core $ports VSS]] fingers gate
        }
        beta {
            lassign [loop::beta_k $elements [cell_port cgm_ref $ports VSS]] fingers gate
        }
    }
    set net [loop::fresh_net $netlist_lines $start $end loop_gate]
    set copy [file join $run ${loop}_cells.spice]
    loop::spit $copy "[join [loop::break_gates $netlist_lines $fingers $net] \n]\n"
    dict set loops $loop [dict create cells $copy x [deck_net $cell $ports $gate] y [deck_net $cell $ports $net]]
    puts stderr "loops: $loop broken at the gate of [join [lmap device $fingers {dict get $device name}] {, }] ($gate)"
}

# settled transient and the GAIN_HI edge

# The first 2 us are the power bench's transient, read at their end for the
# operating point check. Gear integration, because the trapezoidal rule rings
# in the ammeters' currents after the edge.
set folder [file join $run settle]
file mkdir $folder
set meters {i(v.xdut.xlna.vmeter_iref) v(xdut.xlna.vcas_ref) i(v.xdut.xlna.vmeter_vcas) v(xdut.xlna.vsteer_ref) i(v.xdut.xlna.vmeter_vsteer)}
set columns [concat i(l.xdut.xls.l1) $meters]
set edge_end [expr {$edge_time + 1e-9}]
set stop [expr {$edge_time + $edge_window}]
loop::spit [file join $folder deck.sp] [join [list \
    "* laclna settled in high gain, then a high-to-low GAIN_HI edge" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $top_copy" ".include $board_path" \
    [bench_circuit "pwl(0 {vdd} $edge_time {vdd} $edge_end 0)"] \
    ".options method=gear" \
    ".save [join $columns]" \
    ".tran 1n $stop 0 10n" \
    ".control" "set num_threads=1" "run" \
    "let found = 0" "if length(time) > 2" "  if time\[length(time) - 1\] ge $stop" "    let found = 1" "  end" "end" \
    "if found = 0" "  echo \"Error: the transient ends early\"" "  quit 1" "end" \
    "set wr_singlescale" "set wr_vecnames" \
    "wrdata settle.dat [join $columns]" ".endc" ".end"] \n]\n
loop::run [list $folder]
set rows [loop::read_waveforms [file join $folder settle.dat] $columns]
set m1_ma [expr {1e3*[loop::value_at $rows 1 $edge_time]}]
set iref_ua [expr {1e6*[loop::value_at $rows 2 $edge_time]}]
puts "m1_current_ma = [format %.5g $m1_ma]"
puts "iref_ua = [format %.5g $iref_ua]"

# A follower's load right after the edge: the current it delivers at its
# output's lowest point, where its own capacitors carry none
set outputs {vcas VCAS vsteer VSTEER}
set loads {}
foreach {loop column} {vcas 3 vsteer 5} {
    set before [loop::value_at $rows $column $edge_time]
    set low [loop::lowest $rows $column $edge_time]
    set load [lindex $low [expr {$column + 1}]]
    dict set loads $loop $load
    puts "${loop}_edge_dip_mv = [format %.4g [expr {1e3*($before - [lindex $low $column])}]]"
    puts "${loop}_edge_load_ua = [format %.4g [expr {1e6*$load}]]"
}

# loop decks

# The gate side starts from the driving side's nodeset, where it has one.
# With the gate at 0 V the K device's deck needed gmin stepping in each of
# its three operating points (95 s at tt against 8 s).
set nodesets [loop::slurp [file join $root benches nodeset.inc]]
proc gate_nodeset {x y} {
    set pattern [format {v\(%s\)\s*=\s*(\S+)} [string map {. \\.} $x]]
    if {[regexp -nocase $pattern $::nodesets -> value]} {
        return "\n.nodeset v($y)=$value"
    }
    return ""
}

# States: hg and lg hold GAIN_HI at DC, and edge is low gain with the
# follower's load from the edge drawn as a DC current from its output
set op_figures {m1_current_ma {1e3*i(l.xdut.xls.l1)} iref_ua {1e6*i(v.xdut.xlna.vmeter_iref)}}
set folders {}
dict for {loop probe} $loops {
    set states {hg {{vdd}} lg 0}
    if {[dict exists $outputs $loop]} {
        lappend states edge 0
    }
    foreach {state drive} $states {
        set circuit "[bench_circuit $drive][gate_nodeset [dict get $probe x] [dict get $probe y]]"
        if {$state eq "edge"} {
            append circuit "\nIedge_load [string tolower xdut.xlna.[dict get $outputs $loop]_ref] 0 dc [dict get $loads $loop]"
        }
        set folder [file join $run ${loop}_$state]
        file mkdir $folder
        loop::spit [file join $folder deck.sp] [loop::probe_deck "laclna $loop loop, $state" \
            [list $env(SIGNOFF_HEADER) [dict get $probe cells] $top_copy $board_path] $circuit \
            [dict get $probe x] [dict get $probe y] $op_figures $sweep]
        lappend folders $folder
        dict lappend measured $loop $state $folder
    }
}
set logs [loop::run $folders]

# operating point check, each deck against the settled transient
set offset 0
foreach folder $folders {
    set log [dict get $logs $folder]
    set what "[file tail $folder]'s"
    set offset [expr {max($offset, [loop::near [loop::figure $log m1_current_ma] $m1_ma 0.1 "$what M1 current (mA)"])}]
    set offset [expr {max($offset, [loop::near [loop::figure $log iref_ua] $iref_ua 0.1 "$what IREF (uA)"])}]
}
puts "op_offset_pct = [format %.3g [expr {100*$offset}]]"

# figures, every loop's before any failure
set failures {}
dict for {loop states} $measured {
    if {$loop eq "beta"} {
        set gains {}
        set peak 0
        foreach {state folder} $states {
            set gain [loop::positive_gain [loop::read_probe [file join $folder probe.dat] $points]]
            lappend gains [dict get $gain gain]
            set peak [expr {max($peak, [dict get $gain peak])}]
            puts "beta_loop_gain_$state = [format %.4g [dict get $gain gain]]"
        }
        puts "beta_loop_gain = [format %.4g [tcl::mathfunc::max {*}$gains]]"
        puts "beta_loop_peak = [format %.4g $peak]"
        continue
    }
    set margins {}
    foreach {state folder} $states {
        lappend margins $state [loop::margins [loop::read_probe [file join $folder probe.dat] $points]]
    }
    # A follower railed at DC is taken right after the edge, and must
    # regulate there
    set fallback [expr {[dict exists $outputs $loop] ? "edge" : ""}]
    if {[catch {loop::report $loop $margins $fallback} lines]} {
        lappend failures $lines
        continue
    }
    foreach line $lines {
        puts $line
    }
}
puts stderr "loops: [format %.1f [expr {([clock milliseconds] - $started)/1000.0}]] s at $env(SIGNOFF_CORNER)"
if {[llength $failures]} {
    puts stderr [join $failures \n]
    exit 1
}
