# lna_core layout from the kit's Magic generators, run from the project root by make layout

# sizes
set l 0.13
set finger_w 2.0
set m1_fingers 128
set m2_fingers 128
set m3_fingers 320
set cascode_per_row 32
set m3_per_row 40
set replica_fingers 8
set switch_w 1.0
set switch_l 0.5
set cgs_side 14.6
set cg_side 58.0
set ccg_side 40.0
set rb_w 0.5
set rb_l 19.0

# inverters from GAIN_HI to NG, and the enable inverter that drives the
# replica's switch: supply input output pmos_finger_w pmos_fingers nmos_finger_w nmos_fingers
set inverters {
    {VDD GAIN_HI GB 3.0 1 1.0 1}
    {VDD GB G2 3.0 2 2.0 1}
    {VSTEER G2 NG 4.0 4 4.0 2}
}
set enable_inverter {VDD EN NET1 3.0 1 1.0 1}

# Nine slots from the bottom, each a row and its orientation (1 puts the
# drains in the lower half). Column A holds M1 and M2 with the replica in the
# middle slot, column B holds M3, so every X strap joins facing halves of two
# rows and S, D and VDDS sit between the other pairs.
set column_a {m1 0 m2 0 m2 1 m1 1 replica - m1 0 m2 0 m2 1 m1 1}
set column_b {m3 1 m3 0 m3 1 m3 0 - - m3 1 m3 0 m3 1 m3 0}
set replica_gap 1.0
set nets {m1 {X S} m2 {D X} m3 {VDDS X}}

set out_dir build/gds
file mkdir $out_dir

source layout/magic_lib.tcl

# One row of fingers as its own cell, centred on its origin. With dummies the
# outer finger at each end has gate, source and drain on the row's source.
# Odd columns are sources and even columns drains, as the generator numbers them.
# The drains leave in the upper half of the diffusion and the sources in the
# lower half, and M2 carries the gate on both poly bars. A small row joins its
# columns with M2 strips. With pads set, each column gets its own M2 pad and a
# Via2 up to the straps instead, because a strip over the columns of the other
# net added about a third to the coupling between source and drain.
proc fet_row {cell device fingers w dummies {l ""} {pads 0}} {
    if {$l eq ""} {set l $::l}
    set total [expr {$dummies ? $fingers + 2 : $fingers}]
    load $cell
    box values 0 0 0 0
    set params [dict merge [sg13g2::${device}_defaults] [list w $w l $l nf $total \
        viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1 doports 0]]
    sg13g2::${device}_draw $params

    set pitch [expr {$l + 0.38}]
    set h [expr {$w / 2.0}]
    set first [expr {$dummies ? 1 : 0}]
    set last [expr {$first + $fingers}]
    for {set k 0} {$k <= $total} {incr k} {
        set col($k) [expr {($k - $total / 2.0) * $pitch}]
        set gate($k) [expr {$col($k) + $pitch / 2.0}]
    }

    foreach side {1 -1} {
        set bar_in [expr {$side * ($h + 0.14)}]
        set bar_out [expr {$side * ($h + 0.43)}]
        set strip [expr {$side * ($h - 0.07)}]

        if {$dummies} {
            foreach {dummy inner outer} [list 0 1 0 [expr {$total - 1}] [expr {$total - 1}] $total] {
                set gap_x1 [expr {$dummy == 0 ? $gate(0) + 0.13 : $gate([expr {$total - 2}]) + 0.13}]
                set gap_x2 [expr {$dummy == 0 ? $gate(1) - 0.13 : $gate($dummy) - 0.13}]
                unrect m1 $gap_x1 [expr {min($bar_in, $side * ($h + 0.30))}] $gap_x2 [expr {max($bar_in, $side * ($h + 0.30))}]
                set x1 [expr {min($col($inner), $col($outer)) - 0.13}]
                set x2 [expr {max($col($inner), $col($outer)) + 0.13}]
                rect m1 $x1 [expr {-($h - 0.07)}] $x2 [expr {$h - 0.07}]
                if {$dummy == 0} {
                    rect m1 $x1 [expr {min($strip, $side * ($h + 0.30))}] [expr {$gate(0) + 0.13}] [expr {max($strip, $side * ($h + 0.30))}]
                } else {
                    rect m1 [expr {$gate($dummy) - 0.13}] [expr {min($strip, $side * ($h + 0.30))}] $x2 [expr {max($strip, $side * ($h + 0.30))}]
                }
            }
        }

        # gate bar widened for a row of vias
        set gx1 [expr {$gate($first) - 0.13}]
        set gx2 [expr {$gate([expr {$last - 1}]) + 0.13}]
        if {$gx2 - $gx1 < 0.4} {
            # a lone gate contact needs more Metal1 area
            set gx1 [expr {($gx1 + $gx2) / 2.0 - 0.2}]
            set gx2 [expr {$gx1 + 0.4}]
        }
        set y1 [expr {min($bar_in, $bar_out)}]
        set y2 [expr {max($bar_in, $bar_out)}]
        rect m1 $gx1 $y1 $gx2 $y2
        rect m2 $gx1 $y1 $gx2 $y2
        rect via1 [expr {$gx1 + 0.05}] [expr {$y1 + 0.045}] [expr {$gx2 - 0.05}] [expr {$y2 - 0.045}]
    }

    # source and drain buses
    set bx1 [expr {$col($first) - 0.15}]
    set bx2 [expr {$col($last) + 0.15}]
    if {!$pads} {
        rect m2 $bx1 0.12 $bx2 [expr {$h - 0.12}]
        rect m2 $bx1 [expr {-($h - 0.12)}] $bx2 -0.12
    }
    for {set k $first} {$k <= $last} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        set y1 [expr {min($side * 0.145, $side * ($h - 0.145))}]
        set y2 [expr {max($side * 0.145, $side * ($h - 0.145))}]
        rect via1 [expr {$col($k) - 0.1}] $y1 [expr {$col($k) + 0.1}] $y2
        if {$pads} {
            rect m2 [expr {$col($k) - 0.13}] [expr {$y1 - 0.025}] [expr {$col($k) + 0.13}] [expr {$y2 + 0.025}]
            set y1 [expr {min($side * 0.4, $side * ($h - 0.2))}]
            set y2 [expr {max($side * 0.4, $side * ($h - 0.2))}]
            rect via2 [expr {$col($k) - 0.1}] $y1 [expr {$col($k) + 0.1}] $y2
        }
    }
    return [list $col(0) $col($total) $col($first) $col($last) $h]
}

# One inverter: NMOS row below, PMOS row above in its own NWell. The input is
# an M2 spine on the left, the output an M3 trunk on the right, the supply and
# ground come out as M3 trunks landing on the well tie and the substrate tie.
proc inverter {name x y wp nfp wn nfn} {
    lassign [fet_row ${name}_n sg13_lv_nmos $nfn $wn 0] nx_left nx_right nx_first nx_last hn
    lassign [fet_row ${name}_p sg13_lv_pmos $nfp $wp 0] px_left px_right px_first px_last hp
    load lna_core
    set yn $y
    set yp [expr {$y + $hn + $hp + 3.2}]
    place ${name}_n $x $yn
    place ${name}_p $x $yp

    # ties
    set x1 [expr {$x + min($nx_left, $px_left) - 1.6}]
    set x2 [expr {$x + max($nx_right, $px_right) + 1.6}]
    tie $x1 [expr {$yn - $hn - 0.90}] $x2 [expr {$yn - $hn - 0.60}]
    set well_tie [expr {$yp + $hp + 0.75}]
    rect nwell [expr {$x1 - 0.4}] [expr {$yp - $hp - 0.9}] [expr {$x2 + 0.4}] [expr {$well_tie + 0.6}]
    rect nsd $x1 [expr {$well_tie - 0.15}] $x2 [expr {$well_tie + 0.15}]
    rect nsc [expr {$x1 + 0.07}] [expr {$well_tie - 0.08}] [expr {$x2 - 0.07}] [expr {$well_tie + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$well_tie - 0.13}] [expr {$x2 - 0.02}] [expr {$well_tie + 0.13}]

    # input spine
    set in1 [expr {$x + min($nx_left, $px_left) - 1.3}]
    set in2 [expr {$in1 + 0.6}]
    rect m2 $in1 [expr {$yn - $hn - 0.43}] $in2 [expr {$yp + $hp + 0.43}]
    foreach {yr h first} [list $yn $hn $nx_first $yp $hp $px_first] {
        foreach side {1 -1} {
            set y1 [expr {$yr + min($side * ($h + 0.14), $side * ($h + 0.43))}]
            set y2 [expr {$yr + max($side * ($h + 0.14), $side * ($h + 0.43))}]
            rect m2 $in1 $y1 [expr {$x + $first + 0.2}] $y2
        }
    }

    # Both buses run out to the right, where the output trunk and the source
    # trunks stand clear of each other
    set bus_end [expr {$x + max($nx_last, $px_last) + 0.15}]
    set s1 [expr {$bus_end + 0.4}]
    set s2 [expr {$s1 + 0.6}]
    set o1 [expr {$s2 + 0.5}]
    set o2 [expr {$o1 + 0.6}]
    foreach {yr h last} [list $yn $hn $nx_last $yp $hp $px_last] {
        rect m2 [expr {$x + $last}] [expr {$yr + 0.12}] $o2 [expr {$yr + $h - 0.12}]
        rect m2 [expr {$x + $last}] [expr {$yr - $h + 0.12}] $s2 [expr {$yr - 0.12}]
        rect via2 [expr {$o1 + 0.05}] [expr {$yr + 0.145}] [expr {$o2 - 0.05}] [expr {$yr + $h - 0.145}]
        rect via2 [expr {$s1 + 0.05}] [expr {$yr - $h + 0.145}] [expr {$s2 - 0.05}] [expr {$yr - 0.145}]
    }
    rect m3 $o1 [expr {$yn + 0.12}] $o2 [expr {$yp + $hp - 0.12}]

    # source trunks down to the substrate tie and up to the well tie
    set tie_y [expr {$yn - $hn - 0.75}]
    rect m3 $s1 [expr {$tie_y - 0.15}] $s2 [expr {$yn - 0.12}]
    rect m2 $s1 [expr {$tie_y - 0.13}] $s2 [expr {$tie_y + 0.13}]
    rect via1 [expr {$s1 + 0.05}] [expr {$tie_y - 0.1}] [expr {$s2 - 0.05}] [expr {$tie_y + 0.1}]
    rect via2 [expr {$s1 + 0.05}] [expr {$tie_y - 0.1}] [expr {$s2 - 0.05}] [expr {$tie_y + 0.1}]
    rect m3 $s1 [expr {$yp - $hp + 0.12}] $s2 [expr {$well_tie + 0.15}]
    rect m2 $s1 [expr {$well_tie - 0.13}] $s2 [expr {$well_tie + 0.13}]
    rect via1 [expr {$s1 + 0.05}] [expr {$well_tie - 0.1}] [expr {$s2 - 0.05}] [expr {$well_tie + 0.1}]
    rect via2 [expr {$s1 + 0.05}] [expr {$well_tie - 0.1}] [expr {$s2 - 0.05}] [expr {$well_tie + 0.1}]

    return [dict create input [list $in1 $in2] output [list $o1 $o2] supply [list $s1 $s2 $well_tie] \
        middle [expr {$yn + $hn + 1.6}] tie [list $x1 $x2 [expr {$yn - $hn - 0.9}]] \
        box [list [expr {$x1 - 0.4}] [expr {$yn - $hn - 0.9}] [expr {$x2 + 0.4}] [expr {$well_tie + 0.6}]]]
}

# A generator cell drawn at its own origin, then placed
proc device {cell kind params x y {orient 0}} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    load lna_core
    place $cell $x $y $orient
}

load lna_core
box values 0 0 0 0

# slot heights
set row_pitch [expr {$finger_w + 1.5}]
set slot_y {}
for {set i 0} {$i < 9} {incr i} {
    lappend slot_y [expr {$i * $row_pitch + ($i >= 4 ? $replica_gap : 0) + ($i >= 5 ? $replica_gap : 0)}]
}
set replica_y [lindex $slot_y 4]

set counts {m1 0 m2 0 m3 0}
foreach {device flip} [concat $column_a $column_b] {
    if {[dict exists $counts $device]} {
        dict incr counts $device [expr {$device eq "m3" ? $m3_per_row : $cascode_per_row}]
    }
}
if {$counts ne [list m1 $m1_fingers m2 $m2_fingers m3 $m3_fingers]} {
    error "the slots hold $counts fingers"
}

# row cells
foreach device {m1 m2} {
    set geometry($device) [fet_row ${device}_row sg13_lv_nmos $cascode_per_row $finger_w 1 $l 1]
}
set geometry(m3) [fet_row m3_row sg13_lv_nmos $m3_per_row $finger_w 1 $l 1]
set geometry(mr) [fet_row mr_row sg13_lv_nmos $replica_fingers $finger_w 1 $l 1]
set geometry(m2r) [fet_row m2r_row sg13_lv_nmos $replica_fingers $finger_w 1 $l 1]
set geometry(sw) [fet_row sw_row sg13_lv_nmos 1 $switch_w 0 $switch_l]
load lna_core
set h [expr {$finger_w / 2.0}]

# column positions across: VCAS spine, S spine and D spine left of column A,
# G spine and the X spine between the columns, NG and VDDS spines right of B
lassign $geometry(m1) a_left a_right a_first a_last
lassign $geometry(m3) b_left b_right b_first b_last
set xa 0.0
set vcas_spine [list [expr {$a_left - 1.8}] [expr {$a_left - 0.8}]]
set g_spine [list [expr {$a_right + 0.8}] [expr {$a_right + 1.8}]]
# S and D spines 4 um wide for 8 mA, against 6.5 mA in M1 at ff, 1.32 V, 85 C
set s_spine [list [expr {$a_left - 6.33}] [expr {$a_left - 2.33}]]
set d_spine [list [expr {[lindex $s_spine 0] - 5.0}] [expr {[lindex $s_spine 0] - 1.0}]]
set x_spine [list [expr {$a_right + 2.33}] [expr {$a_right + 4.33}]]
set xb [expr {[lindex $x_spine 1] + 0.5 + 1.15 - $b_left}]
set ng_spine [list [expr {$xb + $b_right + 0.8}] [expr {$xb + $b_right + 1.8}]]
set vdds_spine [list [expr {$xb + $b_right + 2.33}] [expr {$xb + $b_right + 5.33}]]
set a_bus [list [expr {$a_first - 0.15}] [expr {$a_last + 0.15}]]
set b_bus [list [expr {$xb + $b_first - 0.15}] [expr {$xb + $b_last + 0.15}]]

# Places one column of rows with ties around and between them. Returns, per
# slot, the net of the lower and the upper half.
proc column {slots x geometry_list} {
    global slot_y nets h
    lassign $geometry_list left right
    set halves {}
    set i 0
    foreach {device flip} $slots {
        set y [lindex $slot_y $i]
        if {[dict exists $nets $device]} {
            place ${device}_row $x $y [expr {$flip ? 180 : 0}]
            lassign [dict get $nets $device] drain source
            lappend halves [expr {$flip ? [list $drain $source] : [list $source $drain]}]
        } else {
            lappend halves {}
        }
        incr i
    }

    set tie_x1 [expr {$x + $left - 1.15}]
    set tie_x2 [expr {$x + $right + 1.15}]
    set bottom [expr {[lindex $slot_y 0] - $h - 0.75}]
    set top [expr {[lindex $slot_y end] + $h + 0.75}]
    tie $tie_x1 [expr {$bottom - 0.15}] $tie_x2 [expr {$bottom + 0.15}]
    tie $tie_x1 [expr {$top - 0.15}] $tie_x2 [expr {$top + 0.15}]
    for {set i 0} {$i < 8} {incr i} {
        set mid [expr {([lindex $slot_y $i] + [lindex $slot_y [expr {$i + 1}]]) / 2.0}]
        tie $tie_x1 [expr {$mid - 0.15}] $tie_x2 [expr {$mid + 0.15}]
    }
    tie $tie_x1 [expr {$bottom - 0.15}] [expr {$tie_x1 + 0.3}] [expr {$top + 0.15}]
    tie [expr {$tie_x2 - 0.3}] [expr {$bottom - 0.15}] $tie_x2 [expr {$top + 0.15}]
    return $halves
}

set a_halves [column $column_a $xa $geometry(m1)]
set b_halves [column $column_b $xb $geometry(m3)]

# Straps between rows: X joins the columns across the gap, S runs left to its
# spine, D left onto Metal5 over the S spine, VDDS right to its spine
set x_centres {}
set d_centres {}
set s_edges {}
proc strap_extent {halves i} {
    global slot_y h replica_gap
    set y [lindex $slot_y $i]
    set lower [lindex $halves $i 0]
    set upper [lindex $halves $i 1]
    set result {}
    if {$i == 0} {
        lappend result [list $lower [expr {$y - 0.3 - 1.9}] [expr {$y - 0.3}]]
    } elseif {[lindex $halves [expr {$i - 1}]] eq {}} {
        lappend result [list $lower [expr {$y - 0.3 - 1.6}] [expr {$y - 0.3}]]
    }
    if {$i == 8} {
        lappend result [list $upper [expr {$y + 0.3}] [expr {$y + 0.3 + 1.9}]]
    } elseif {[lindex $halves [expr {$i + 1}]] eq {}} {
        lappend result [list $upper [expr {$y + 0.3}] [expr {$y + 0.3 + 1.6}]]
    } else {
        set next [lindex $halves [expr {$i + 1}] 0]
        if {$next ne $upper} {
            error "slot $i meets $upper against $next"
        }
        lappend result [list $upper [expr {$y + 0.3}] [expr {[lindex $slot_y [expr {$i + 1}]] - 0.3}]]
    }
    return $result
}

set a_straps {}
set b_straps {}
for {set i 0} {$i < 9} {incr i} {
    if {[lindex $a_halves $i] ne {}} {
        lappend a_straps {*}[strap_extent $a_halves $i]
    }
    if {[lindex $b_halves $i] ne {}} {
        lappend b_straps {*}[strap_extent $b_halves $i]
    }
}

lassign $a_bus a_bus1 a_bus2
lassign $b_bus b_bus1 b_bus2
foreach strap $a_straps {
    lassign $strap net y1 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    switch $net {
        X {
            rect m3 $a_bus1 $y1 $a_bus2 $y2
            rect m3 $a_bus2 [expr {$centre - 0.7}] $b_bus1 [expr {$centre + 0.7}]
            lappend x_centres $centre
        }
        S {
            rect m3 [lindex $s_spine 0] $y1 $a_bus2 $y2
        }
        D {
            set d_end [expr {[lindex $s_spine 1] + 0.4}]
            rect m3 $d_end $y1 $a_bus2 $y2
            stack [expr {$d_end + 0.1}] [expr {$y1 + 0.1}] [expr {$a_left - 0.3}] [expr {$y2 - 0.1}] 3 5
            rect m5 [lindex $d_spine 0] $y1 [expr {$a_left - 0.2}] $y2
            lappend d_centres $centre
        }
        default {error "no route for $net in column A"}
    }
}
foreach strap $b_straps {
    lassign $strap net y1 y2
    switch $net {
        X {rect m3 $b_bus1 $y1 $b_bus2 $y2}
        VDDS {rect m3 $b_bus1 $y1 [lindex $vdds_spine 1] $y2}
        default {error "no route for $net in column B"}
    }
}

# spines
set array_bottom [expr {[lindex $slot_y 0] - 2.2}]
set array_top [expr {[lindex $slot_y end] + 2.2}]
rect m3 [lindex $x_spine 0] [tcl::mathfunc::min {*}$x_centres] [lindex $x_spine 1] [tcl::mathfunc::max {*}$x_centres]
rect m3 [lindex $vdds_spine 0] $array_bottom [lindex $vdds_spine 1] $array_top
rect m5 [lindex $d_spine 0] [expr {[tcl::mathfunc::min {*}$d_centres] - 0.8}] [lindex $d_spine 1] [expr {$array_top + 1.5}]

# Gate bars to their spines: G from the right, VCAS from the left, NG from the right
proc gate_link {x y geometry_list side spine} {
    global h
    lassign $geometry_list left right first last
    foreach edge {1 -1} {
        set y1 [expr {$y + min($edge * ($h + 0.14), $edge * ($h + 0.43))}]
        set y2 [expr {$y + max($edge * ($h + 0.14), $edge * ($h + 0.43))}]
        if {$side eq "right"} {
            rect m2 [expr {$x + $last - 0.2}] $y1 [lindex $spine 1] $y2
        } else {
            rect m2 [lindex $spine 0] $y1 [expr {$x + $first + 0.2}] $y2
        }
    }
}
set i 0
foreach {device flip} $column_a {
    set y [lindex $slot_y $i]
    if {$device eq "m1"} {gate_link $xa $y $geometry(m1) right $g_spine}
    if {$device eq "m2"} {gate_link $xa $y $geometry(m2) left $vcas_spine}
    incr i
}
set i 0
foreach {device flip} $column_b {
    if {$device eq "m3"} {gate_link $xb [lindex $slot_y $i] $geometry(m3) right $ng_spine}
    incr i
}
set g_bottom [expr {$array_bottom - 5.3}]
rect m2 [lindex $g_spine 0] $g_bottom [lindex $g_spine 1] [expr {[lindex $slot_y end] + $h + 0.43}]
rect m2 [lindex $vcas_spine 0] [expr {[lindex $slot_y 1] - $h - 0.43}] [lindex $vcas_spine 1] [expr {[lindex $slot_y 7] + $h + 0.43}]
rect m2 [lindex $ng_spine 0] [expr {[lindex $slot_y 0] - $h - 0.43}] [lindex $ng_spine 1] [expr {$array_top + 1.1}]

# Replica slot: M2R, MR at the centre of M1's rows, and the power-down switch.
# MR's source (VSS) and the switch's leave on Metal4 to the left side of the
# ring, IREF leaves on Metal4 to the right past RB to CCG.
lassign $geometry(mr) r_left r_right r_first r_last
set mr_x $xa
set m2r_x [expr {$mr_x + $r_left - 1.0 - $r_right}]
set sw_x [expr {$mr_x + $r_right + 3.75}]
place mr_row $mr_x $replica_y
place m2r_row $m2r_x $replica_y
place sw_row $sw_x $replica_y
set iref_line [list [expr {$replica_y + 0.25}] [expr {$replica_y + 0.75}]]
set vss_line [list [expr {$replica_y - 0.75}] [expr {$replica_y - 0.25}]]

# xr: MR's drains over to M2R's sources
set link_x1 [expr {$m2r_x + $r_last + 0.4}]
set link_x2 [expr {$link_x1 + 0.6}]
rect m3 $link_x1 [expr {$replica_y + 0.3}] [expr {$mr_x + $r_last + 0.15}] [expr {$replica_y + 0.85}]
rect m3 $link_x1 [expr {$replica_y - 0.85}] $link_x2 [expr {$replica_y + 0.85}]
rect m3 [expr {$m2r_x + $r_first - 0.15}] [expr {$replica_y - 0.85}] $link_x2 [expr {$replica_y - 0.3}]

# IREF on M2R's drains
rect m3 [expr {$m2r_x + $r_first - 0.15}] [expr {$replica_y + 0.3}] [expr {$link_x1 - 0.35}] [expr {$replica_y + 0.85}]
rect via3 [expr {$m2r_x + $r_first}] [expr {[lindex $iref_line 0] + 0.05}] [expr {$link_x1 - 0.5}] [expr {[lindex $iref_line 1] - 0.05}]

# VSS on MR's sources
rect m3 [expr {$link_x2 + 0.35}] [expr {$replica_y - 0.85}] [expr {$mr_x + $r_last + 0.15}] [expr {$replica_y - 0.3}]
rect via3 [expr {$link_x2 + 0.5}] [expr {[lindex $vss_line 0] + 0.05}] [expr {$mr_x + $r_last}] [expr {[lindex $vss_line 1] - 0.05}]

# MR's gate bars join on a stub right of MR, up to the IREF line
set stub [list [expr {$mr_x + $r_right + 0.6}] [expr {$mr_x + $r_right + 1.2}]]
gate_link $mr_x $replica_y $geometry(mr) right $stub
rect m2 [lindex $stub 0] [expr {$replica_y - $h - 0.43}] [lindex $stub 1] [expr {$replica_y + $h + 0.43}]
stack [expr {[lindex $stub 0] + 0.1}] [expr {[lindex $iref_line 0] + 0.05}] [expr {[lindex $stub 1] - 0.1}] [expr {[lindex $iref_line 1] - 0.05}] 2 4

# M2R's gate on the VCAS spine
gate_link $m2r_x $replica_y $geometry(m2r) left $vcas_spine

# switch: drain on the IREF line, source on the VSS line, gate up to NET1 on Metal5
lassign $geometry(sw) w_left w_right w_first w_last w_h
set pad_x1 [expr {$sw_x + $w_last + 0.15}]
set pad_x2 [expr {$pad_x1 + 0.8}]
rect m2 [expr {$sw_x + $w_first - 0.15}] [expr {$replica_y + 0.12}] $pad_x2 [expr {$replica_y + 0.85}]
rect m2 [expr {$sw_x + $w_first - 0.15}] [expr {$replica_y - 0.85}] $pad_x2 [expr {$replica_y - 0.12}]
unrect m2 [expr {$sw_x + $w_first - 0.15}] [expr {$replica_y + 0.38}] $pad_x1 [expr {$replica_y + 0.85}]
unrect m2 [expr {$sw_x + $w_first - 0.15}] [expr {$replica_y - 0.85}] $pad_x1 [expr {$replica_y - 0.38}]
stack [expr {$pad_x1 + 0.15}] [expr {[lindex $iref_line 0] + 0.05}] [expr {$pad_x2 - 0.15}] [expr {[lindex $iref_line 1] - 0.05}] 2 4
stack [expr {$pad_x1 + 0.15}] [expr {[lindex $vss_line 0] + 0.05}] [expr {$pad_x2 - 0.15}] [expr {[lindex $vss_line 1] - 0.05}] 2 4
set net1_line [list [expr {$replica_y + 1.45}] [expr {$replica_y + 1.95}]]
rect m2 [expr {$sw_x - 0.2}] [expr {$replica_y + $w_h + 0.14}] [expr {$sw_x + 0.2}] [lindex $net1_line 1]
rect m2 [expr {$sw_x - 0.2}] [expr {$replica_y - $w_h - 0.7}] [expr {$sw_x + 0.2}] [expr {$replica_y - $w_h - 0.14}]
stack [expr {$sw_x - 0.2}] [expr {[lindex $net1_line 0] + 0.05}] [expr {$sw_x + 0.2}] [expr {[lindex $net1_line 1] - 0.05}] 2 5

# RB on its side in column B's middle slot, G end towards the G spine
set rb_x $xb
device rb rppd [list w $rb_w l $rb_l bar 0 guard 1 doports 0] $rb_x $replica_y 90
set rb_end [expr {$rb_l / 2.0 + 0.24}]
set rb_g [expr {$rb_x - $rb_end}]
set rb_iref [expr {$rb_x + $rb_end}]
foreach end [list $rb_g $rb_iref] {
    rect m2 [expr {$end - 0.15}] [expr {$replica_y - 0.15}] [expr {$end + 0.15}] [expr {$replica_y + 0.15}]
    rect via1 [expr {$end - 0.1}] [expr {$replica_y - 0.1}] [expr {$end + 0.1}] [expr {$replica_y + 0.1}]
}
rect m2 [lindex $g_spine 0] [expr {$replica_y - 0.3}] [expr {$rb_g + 0.15}] [expr {$replica_y + 0.3}]
rect m2 [expr {$rb_iref - 0.3}] [expr {$replica_y - 0.15}] [expr {$rb_iref + 0.3}] [lindex $iref_line 1]
stack [expr {$rb_iref - 0.2}] [expr {[lindex $iref_line 0] + 0.05}] [expr {$rb_iref + 0.2}] [expr {[lindex $iref_line 1] - 0.05}] 2 4
tie [expr {$xb + $b_left - 1.15}] [expr {$replica_y - 0.15}] [expr {$rb_x - $rb_l / 2.0 - 0.84}] [expr {$replica_y + 0.15}]

# IREF line, up to Metal5 and TopMetal1 right of the VDDS spine
set iref_stack [list [expr {[lindex $vdds_spine 1] + 1.0}] [expr {[lindex $vdds_spine 1] + 2.2}]]
rect m4 [expr {$m2r_x + $r_first - 0.15}] [lindex $iref_line 0] [expr {[lindex $iref_stack 1] + 0.1}] [lindex $iref_line 1]
stack [lindex $iref_stack 0] [expr {$replica_y - 0.4}] [lindex $iref_stack 1] [expr {$replica_y + 0.9}] 4 5

# VSS line to the wide left side of the ring
set ring_x1 [expr {[lindex $d_spine 0] - 3.8}]
rect m4 [expr {$ring_x1 + 0.05}] [lindex $vss_line 0] $pad_x2 [lindex $vss_line 1]
stack [expr {$ring_x1 + 0.15}] [expr {[lindex $vss_line 0] + 0.05}] [expr {$ring_x1 + 0.85}] [expr {[lindex $vss_line 1] - 0.05}] 1 4

# gain-pin inverters in a column right of the IREF stack, the last one drives NG
set widest 0
foreach spec [concat $inverters [list $enable_inverter]] {
    set widest [expr {max($widest, [lindex $spec 4], [lindex $spec 6])}]
}
set column_tie [list [expr {[lindex $iref_stack 1] + 1.2}] [expr {[lindex $iref_stack 1] + 1.5}]]
set inverter_x [expr {[lindex $column_tie 1] + 2.4 + $widest * ($l + 0.38) / 2.0}]
set band_tie [expr {$array_bottom - 0.65}]
set last [expr {[llength $inverters] - 1}]
set placed {}
set next_bottom [expr {$band_tie + 0.6}]
for {set i 0} {$i <= $last} {incr i} {
    lassign [lindex $inverters $i] supply input output wp nfp wn nfn
    set yn [expr {$next_bottom + $wn / 2.0 + 0.9}]
    set inv [inverter inv$i $inverter_x $yn $wp $nfp $wn $nfn]
    set next_bottom [expr {[lindex [dict get $inv box] 3] + 1.5}]
    lappend placed $inv
    lassign [dict get $inv tie] x1 x2 y1
    tie [lindex $column_tie 0] $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
}
set inverters_top [lindex [dict get [lindex $placed end] box] 3]
tie [lindex $column_tie 0] [expr {$band_tie - 0.15}] [lindex $column_tie 1] [expr {[lindex [dict get [lindex $placed end] tie] 2] + 0.3}]

# NG from the last inverter over to the top of M3's gate spine
set inv [lindex $placed end]
set ng_y [dict get $inv middle]
if {$ng_y < [lindex $net1_line 1] + 1.0} {
    error "NG at $ng_y would cross the IREF and NET1 lines"
}
set ng_stack [expr {$array_top + 0.5}]
lassign [dict get $inv output] o1 o2
rect m4 [lindex $ng_spine 0] [expr {$ng_y - 0.3}] $o2 [expr {$ng_y + 0.3}]
rect via3 [expr {$o1 + 0.05}] [expr {$ng_y - 0.25}] [expr {$o2 - 0.05}] [expr {$ng_y + 0.25}]
rect m4 [lindex $ng_spine 0] [expr {$ng_y - 0.3}] [lindex $ng_spine 1] [expr {$ng_stack + 0.9}]
stack [expr {[lindex $ng_spine 0] + 0.1}] $ng_stack [expr {[lindex $ng_spine 1] - 0.1}] [expr {$ng_stack + 0.8}] 2 5

# chain of inverters, output up to the next input; each link stands further
# left than the one below so that their crossings at the inputs stay apart, and
# lands below the middle of the next inverter, clear of the NG link
set chain_x 0
foreach inv_i $placed {
    set chain_x [expr {max($chain_x, [lindex [dict get $inv_i output] 1] + 0.6)}]
}
for {set i 0} {$i < $last} {incr i} {
    set lower [lindex $placed $i]
    set upper [lindex $placed [expr {$i + 1}]]
    set c1 [expr {$chain_x + ($last - 1 - $i) * 1.2}]
    set c2 [expr {$c1 + 0.6}]
    set y1 [dict get $lower middle]
    set y2 [expr {[dict get $upper middle] - 0.8}]
    lassign [dict get $upper input] in1 in2
    rect m3 [lindex [dict get $lower output] 0] [expr {$y1 - 0.3}] $c2 [expr {$y1 + 0.3}]
    rect m3 $c1 [expr {$y1 - 0.3}] $c2 [expr {$y2 + 0.2}]
    rect m4 $in1 [expr {$y2 - 0.2}] $c2 [expr {$y2 + 0.2}]
    rect via3 [expr {$c1 + 0.05}] [expr {$y2 - 0.15}] [expr {$c2 - 0.05}] [expr {$y2 + 0.15}]
    rect m3 $in1 [expr {$y2 - 0.2}] $in2 [expr {$y2 + 0.2}]
    rect via2 [expr {$in1 + 0.05}] [expr {$y2 - 0.15}] [expr {$in2 - 0.05}] [expr {$y2 + 0.15}]
    rect via3 [expr {$in1 + 0.05}] [expr {$y2 - 0.15}] [expr {$in2 - 0.05}] [expr {$y2 + 0.15}]
}

# enable inverter in its own column right of the VDD rail, level with NET1
set vdd_x1 [expr {$chain_x + max(0, $last - 1) * 1.2 + 1.6}]
set vdd_x2 [expr {$vdd_x1 + 1.0}]
set enable_tie [list [expr {$vdd_x2 + 1.0}] [expr {$vdd_x2 + 1.3}]]
lassign $enable_inverter supply input output wp nfp wn nfn
set enable_x [expr {[lindex $enable_tie 1] + 2.8 + $nfp * ($l + 0.38) / 2.0}]
set enable [inverter inv_en $enable_x $replica_y $wp $nfp $wn $nfn]
lassign [dict get $enable tie] x1 x2 y1
tie [lindex $enable_tie 0] $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
tie [lindex $enable_tie 0] [expr {$band_tie - 0.15}] [lindex $enable_tie 1] [expr {$y1 + 0.3}]
lassign [dict get $enable output] o1 o2
stack [expr {$o1 + 0.1}] [expr {[lindex $net1_line 0] + 0.05}] [expr {$o2 - 0.1}] [expr {[lindex $net1_line 1] - 0.05}] 3 5
rect m5 [expr {$sw_x - 0.3}] [lindex $net1_line 0] $o2 [lindex $net1_line 1]

# supplies: VDD on a rail right of the chain, VSTEER on its own stub to the left
set vdd_ys {}
foreach inv_i [concat $placed [list $enable]] spec [concat $inverters [list $enable_inverter]] {
    lassign [dict get $inv_i supply] s1 s2 well_tie
    set y1 [expr {$well_tie + 0.2}]
    set y2 [expr {$well_tie + 0.9}]
    rect m3 $s1 $well_tie $s2 $y2
    rect via3 [expr {$s1 + 0.05}] [expr {$y1 + 0.05}] [expr {$s2 - 0.05}] [expr {$y2 - 0.05}]
    if {[lindex $spec 0] eq "VSTEER"} {
        set vsteer [list [expr {[lindex [dict get $inv_i box] 0] - 1.0}] $y1 $s2 $y2]
        rect m4 {*}$vsteer
    } elseif {$inv_i eq $enable} {
        rect m4 $vdd_x1 $y1 $s2 $y2
        lappend vdd_ys $y1 $y2
    } else {
        rect m4 $s1 $y1 $vdd_x2 $y2
        lappend vdd_ys $y1 $y2
    }
}
set vdd_y1 [tcl::mathfunc::min {*}$vdd_ys]
set vdd_y2 [tcl::mathfunc::max {*}$vdd_ys]
rect m4 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2

# capacitors: CGS under column A, CCG under column B, CG at the right
set cgs_half [expr {$cgs_side / 2.0 + 0.6}]
set ccg_half [expr {$ccg_side / 2.0 + 0.6}]
set cg_half [expr {$cg_side / 2.0 + 0.6}]
set cap_top [expr {$band_tie - 1.65}]
set cgs_x $xa
set cgs_y [expr {$cap_top - $cgs_half}]
set ccg_x [expr {[lindex $g_spine 1] + 3.0 + $ccg_half}]
set ccg_y [expr {$cap_top - $ccg_half}]
set ring_y1 [expr {min($cgs_y - $cgs_half, $ccg_y - $ccg_half) - 1.5}]
set cg_x [expr {[lindex [dict get $enable box] 2] + 2.5 + $cg_half}]
set cg_y [expr {$ring_y1 + 1.5 + $cg_half}]
device cgs cap_cmim [list w $cgs_side l $cgs_side doports 0] $cgs_x $cgs_y
device ccg cap_cmim [list w $ccg_side l $ccg_side doports 0] $ccg_x $ccg_y
device cg cap_cmim [list w $cg_side l $cg_side doports 0] $cg_x $cg_y

# Top plates are reached through TopVia1 on an M5 island beside the plate
proc top_plate_via {x1 y1 x2 y2} {
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}

# CGS: G spine down to the top plate, S spine down to the bottom plate
lassign $g_spine g1 g2
stack [expr {$g1 + 0.1}] [expr {$g_bottom + 0.1}] [expr {$g2 - 0.1}] [expr {$g_bottom + 0.9}] 2 5
top_plate_via [expr {$g1 + 0.1}] [expr {$g_bottom + 0.1}] [expr {$g2 - 0.1}] [expr {$g_bottom + 0.9}]
rect m6 [expr {$cgs_x + $cgs_half - 2.0}] [expr {$g_bottom - 0.4}] [expr {$g2 + 0.4}] [expr {$g_bottom + 1.4}]
set s_bottom [expr {$cap_top - 8.0}]
rect m3 [lindex $s_spine 0] $s_bottom [lindex $s_spine 1] $array_top
rect m3 [lindex $s_spine 0] $s_bottom [expr {$cgs_x - 2.0}] [expr {$s_bottom + 4.0}]
stack [expr {$cgs_x - 7.0}] [expr {$s_bottom + 0.3}] [expr {$cgs_x - 3.0}] [expr {$s_bottom + 3.7}] 3 5

# CCG: IREF down on TopMetal1 from the stack right of the VDDS spine
lassign $iref_stack i1 i2
top_plate_via [expr {$i1 + 0.2}] [expr {$replica_y - 0.2}] [expr {$i2 - 0.2}] [expr {$replica_y + 0.7}]
rect m6 [expr {$i1 - 0.3}] [expr {$ccg_y + $ccg_half - 2.0}] [expr {$i2 + 0.3}] [expr {$replica_y + 1.2}]

# CG: NG from the top of M3's gate spine over to the top plate
lassign $ng_spine n1 n2
top_plate_via [expr {$n1 + 0.1}] $ng_stack [expr {$n2 - 0.1}] [expr {$ng_stack + 0.8}]
set cg_left [expr {$cg_x - $cg_half}]
rect m6 [expr {$n1 - 0.4}] [expr {$ng_stack - 0.5}] [expr {$cg_left + 3.0}] [expr {$ng_stack + 1.3}]
rect m6 [expr {$cg_left + 1.0}] [expr {$cg_y + $cg_half - 2.0}] [expr {$cg_left + 3.0}] [expr {$ng_stack + 1.3}]

# substrate tie ring around the whole core, wide at the bottom and on the left
set ring_x2 [expr {$cg_x + $cg_half + 1.5}]
set ring_y2 [expr {max($inverters_top, [lindex [dict get $enable box] 3], $array_top + 1.5, $ng_stack + 1.3) + 1.5}]
tie $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.0}]
tie $ring_x1 [expr {$ring_y2 - 0.3}] $ring_x2 $ring_y2
tie $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] $ring_y2
tie [expr {$ring_x2 - 0.3}] $ring_y1 $ring_x2 $ring_y2

# ties under the arrays and inverters joined to the ring
tie $ring_x1 [expr {$band_tie - 0.15}] [expr {[lindex $enable_tie 1]}] [expr {$band_tie + 0.15}]
foreach x [list [expr {$xa + $a_left - 1.15}] [expr {$xa + $a_right + 0.85}] [expr {$xb + $b_left - 1.15}] [expr {$xb + $b_right + 0.85}]] {
    tie $x [expr {$band_tie - 0.15}] [expr {$x + 0.3}] [expr {[lindex $slot_y 0] - $h - 0.6}]
}

# bottom plates of CCG and CG to the ring
foreach {x half y} [list $ccg_x $ccg_half $ccg_y $cg_x $cg_half $cg_y] {
    stack [expr {$x - $half + 3.0}] [expr {$ring_y1 + 0.15}] [expr {$x + $half - 3.0}] [expr {$ring_y1 + 0.85}] 1 5
    rect m5 [expr {$x - $half + 2.9}] [expr {$ring_y1 + 0.05}] [expr {$x + $half - 2.9}] [expr {$y - $half + 0.5}]
}

# ports
set port_y [lindex $slot_y 0]
pin G m2 $g1 $port_y $g2 [expr {$port_y + 1.0}]
pin S m3 [lindex $s_spine 0] $port_y [lindex $s_spine 1] [expr {$port_y + 1.0}]
pin D m5 [lindex $d_spine 0] $array_top [lindex $d_spine 1] [expr {$array_top + 1.0}]
pin VCAS m2 [lindex $vcas_spine 0] [lindex $slot_y 1] [lindex $vcas_spine 1] [expr {[lindex $slot_y 1] + 1.0}]
pin VSTEER m4 {*}$vsteer
pin IREF m4 [expr {$rb_x - 1.0}] [lindex $iref_line 0] [expr {$rb_x + 1.0}] [lindex $iref_line 1]
foreach {name inv_i} [list GAIN_HI [lindex $placed 0] EN $enable] {
    lassign [dict get $inv_i input] in1 in2
    set middle [dict get $inv_i middle]
    pin $name m2 $in1 [expr {$middle - 0.5}] $in2 [expr {$middle + 0.5}]
}
pin VDDS m3 [lindex $vdds_spine 0] $port_y [lindex $vdds_spine 1] [expr {$port_y + 1.0}]
pin VDD m4 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2
pin VSS m1 [expr {$ring_x1 + 2.0}] [expr {$ring_y1 + 0.02}] [expr {$ring_x1 + 4.0}] [expr {$ring_y1 + 0.98}]

# Centroids of M1's and MR's fingers, from the gate positions of each row
proc finger_sum {fingers x y} {
    global l
    set pitch [expr {$l + 0.38}]
    set total [expr {$fingers + 2}]
    set sum 0.0
    for {set k 1} {$k <= $fingers} {incr k} {
        set sum [expr {$sum + $x + ($k - $total / 2.0) * $pitch + $pitch / 2.0}]
    }
    return [list $sum [expr {$fingers * $y}] $fingers]
}
set m1_sum {0.0 0.0 0}
set i 0
foreach {device flip} $column_a {
    if {$device eq "m1"} {
        lassign [finger_sum $cascode_per_row $xa [lindex $slot_y $i]] sx sy n
        lassign $m1_sum ax ay an
        set m1_sum [list [expr {$ax + $sx}] [expr {$ay + $sy}] [expr {$an + $n}]]
    }
    incr i
}
lassign $m1_sum ax ay an
lassign [finger_sum $replica_fingers $mr_x $replica_y] rx ry rn
puts [format "centroids: M1 %.3f %.3f um, MR %.3f %.3f um, apart %.3f um" \
    [expr {$ax / $an}] [expr {$ay / $an}] [expr {$rx / $rn}] [expr {$ry / $rn}] \
    [expr {hypot($ax / $an - $rx / $rn, $ay / $an - $ry / $rn)}]]

# one flat cell
load lna_core
flatten lna_core_flat
load lna_core_flat
cellname delete lna_core
cellname rename lna_core_flat lna_core
select top cell
puts "lna_core: [box width] x [box height]"
gds write $out_dir/lna_core.gds
quit -noprompt
