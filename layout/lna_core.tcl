# lna_core layout from the kit's Magic generators, run from the project root by make layout

# sizes
set l 0.13
set finger_w 2.0
set m1_fingers 128
set m1_per_row 32
set m2_fingers 128
set m2_per_row 32
set m3_fingers 320
set m3_per_row 40
set replica_fingers 8
set cgs_side 14.6
set cg_side 58.0
set ccg_side 40.0
set rb_w 0.5
set rb_l 19.0

# inverters of the gain pin, in order from GAIN_HI to NG:
# supply input output pmos_finger_w pmos_fingers nmos_finger_w nmos_fingers
set inverters {
    {VDD GAIN_HI GB 3.0 1 1.0 1}
    {VDD GB G2 3.0 2 2.0 1}
    {VCAS G2 NG 4.0 4 4.0 2}
}

# Every row ends in source columns beside its dummies, so rows hold an even count
foreach {fingers per_row} [list $m1_fingers $m1_per_row $m2_fingers $m2_per_row \
        $m3_fingers $m3_per_row $replica_fingers $replica_fingers] {
    if {$fingers % $per_row != 0 || $per_row % 2 != 0} {
        error "$fingers fingers do not fill even rows of $per_row"
    }
}

set out_dir build/gds
file mkdir $out_dir

# drawing helpers, all in um
proc um {value} {return [format "%.3fum" $value]}

proc rect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

proc unrect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $type
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc pin {name type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $type
}

# Stacked vias from metal bottom to metal top over one area
proc stack {x1 y1 x2 y2 bottom top} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    for {set i $bottom} {$i <= $top} {incr i} {
        rect [lindex $metals [expr {$i - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set i $bottom} {$i < $top} {incr i} {
        rect [lindex $vias [expr {$i - 1}]] $x1 $y1 $x2 $y2
    }
}

# Substrate tie strip
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# One row of fingers as its own cell, centred on its origin. With dummies the
# outer finger at each end has gate, source and drain on the row's source.
# Odd columns are sources and even columns drains, as the generator numbers them.
# M2 carries the drains in the upper half of the diffusion, the sources in the
# lower half and the gate on both poly bars.
proc fet_row {cell device fingers w dummies} {
    global l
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
    rect m2 $bx1 0.12 $bx2 [expr {$h - 0.12}]
    rect m2 $bx1 [expr {-($h - 0.12)}] $bx2 -0.12
    for {set k $first} {$k <= $last} {incr k} {
        if {$k % 2} {
            rect via1 [expr {$col($k) - 0.1}] [expr {-($h - 0.145)}] [expr {$col($k) + 0.1}] -0.145
        } else {
            rect via1 [expr {$col($k) - 0.1}] 0.145 [expr {$col($k) + 0.1}] [expr {$h - 0.145}]
        }
    }
    return [list $col(0) $col($total) $col($first) $col($last) $h]
}

# Rows of one transistor with tie strips between the rows and around them,
# gate spines on both sides, and M3 trunks over the rows: drain trunks run up
# to y_top, source trunks down to y_bottom. Returns the geometry for the wiring.
proc fet_array {name device fingers per_row w x y trunk_w trunk_gap y_bottom y_top} {
    set rows [expr {$fingers / $per_row}]
    lassign [fet_row ${name}_row $device $per_row $w 1] x_left x_right x_first x_last h
    load lna_core
    set pitch [expr {2 * $h + 1.5}]
    set tie_x1 [expr {$x + $x_left - 1.15}]
    set tie_x2 [expr {$x + $x_right + 1.15}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y + $r * $pitch}]
        place ${name}_row $x $yr
        tie $tie_x1 [expr {$yr - $h - 0.90}] $tie_x2 [expr {$yr - $h - 0.60}]
    }
    set y_last [expr {$y + ($rows - 1) * $pitch}]
    tie $tie_x1 [expr {$y_last + $h + 0.60}] $tie_x2 [expr {$y_last + $h + 0.90}]
    tie $tie_x1 [expr {$y - $h - 0.90}] [expr {$tie_x1 + 0.3}] [expr {$y_last + $h + 0.90}]
    tie [expr {$tie_x2 - 0.3}] [expr {$y - $h - 0.90}] $tie_x2 [expr {$y_last + $h + 0.90}]

    # gate spines
    set spine_l1 [expr {$x + $x_left - 1.8}]
    set spine_l2 [expr {$x + $x_left - 0.8}]
    set spine_r1 [expr {$x + $x_right + 0.8}]
    set spine_r2 [expr {$x + $x_right + 1.8}]
    set spine_y1 [expr {$y - $h - 0.43}]
    set spine_y2 [expr {$y_last + $h + 0.43}]
    rect m2 $spine_l1 $spine_y1 $spine_l2 $spine_y2
    rect m2 $spine_r1 $spine_y1 $spine_r2 $spine_y2
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y + $r * $pitch}]
        foreach side {1 -1} {
            set y1 [expr {$yr + min($side * ($h + 0.14), $side * ($h + 0.43))}]
            set y2 [expr {$yr + max($side * ($h + 0.14), $side * ($h + 0.43))}]
            rect m2 $spine_l1 $y1 [expr {$x + $x_first + 0.2}] $y2
            rect m2 [expr {$x + $x_last - 0.2}] $y1 $spine_r2 $y2
        }
    }

    # trunks, drain and source alternating
    set span_x1 [expr {$x + $x_first - 0.1}]
    set span_x2 [expr {$x + $x_last + 0.1}]
    set count [expr {max(1, int(($span_x2 - $span_x1 + $trunk_gap) / (2 * ($trunk_w + $trunk_gap))))}]
    set used [expr {2 * $count * $trunk_w + (2 * $count - 1) * $trunk_gap}]
    set tx [expr {($span_x1 + $span_x2 - $used) / 2.0}]
    set drains {}
    set sources {}
    for {set t 0} {$t < 2 * $count} {incr t} {
        set t1 $tx
        set t2 [expr {$tx + $trunk_w}]
        if {$t % 2 == 0} {
            rect m3 $t1 [expr {$y + 0.12}] $t2 $y_top
            lappend drains [list $t1 $t2]
        } else {
            rect m3 $t1 $y_bottom $t2 [expr {$y_last - 0.12}]
            lappend sources [list $t1 $t2]
        }
        for {set r 0} {$r < $rows} {incr r} {
            set yr [expr {$y + $r * $pitch}]
            if {$t % 2 == 0} {
                rect via2 [expr {$t1 + 0.05}] [expr {$yr + 0.145}] [expr {$t2 - 0.05}] [expr {$yr + $h - 0.145}]
            } else {
                rect via2 [expr {$t1 + 0.05}] [expr {$yr - $h + 0.145}] [expr {$t2 - 0.05}] [expr {$yr - 0.145}]
            }
        }
        set tx [expr {$t2 + $trunk_gap}]
    }
    return [dict create spine_l [list $spine_l1 $spine_l2] spine_r [list $spine_r1 $spine_r2] \
        spine_y [list $spine_y1 $spine_y2] tie_x [list $tie_x1 $tie_x2] \
        tie_y [list [expr {$y - $h - 0.90}] [expr {$y_last + $h + 0.90}]] \
        drains $drains sources $sources h $h y_last $y_last]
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

# cascode columns: S bus, M1, X bus, M2 and the D bus from the bottom up
set row_pitch [expr {$finger_w + 1.5}]
set m1_rows [expr {$m1_fingers / $m1_per_row}]
set m2_rows [expr {$m2_fingers / $m2_per_row}]
set m3_rows [expr {$m3_fingers / $m3_per_row}]
set cascode_x 11.0
set half_row [expr {($m1_per_row + 2) * ($l + 0.38) / 2.0}]

set s_bus {0.0 4.0}
set m1_y 6.0
set m1_top [expr {$m1_y + ($m1_rows - 1) * $row_pitch}]
set x_bus [list [expr {$m1_top + $finger_w / 2.0 + 1.3}] [expr {$m1_top + $finger_w / 2.0 + 5.3}]]
set m2_y [expr {[lindex $x_bus 1] + 2.0}]
set m2_top [expr {$m2_y + ($m2_rows - 1) * $row_pitch}]
set d_bus [list [expr {$m2_top + $finger_w / 2.0 + 1.3}] [expr {$m2_top + $finger_w / 2.0 + 5.3}]]
set m3_top [expr {$m2_y + ($m3_rows - 1) * $row_pitch}]
set vdds_bus [list [expr {$m3_top + $finger_w / 2.0 + 1.3}] [expr {$m3_top + $finger_w / 2.0 + 4.3}]]
set m3_x [expr {$cascode_x + $half_row + 1.8 + 1.0 + 1.8 + ($m3_per_row + 2) * ($l + 0.38) / 2.0}]

set m1 [fet_array m1 sg13_lv_nmos $m1_fingers $m1_per_row $finger_w $cascode_x $m1_y 1.6 1.0 \
    [lindex $s_bus 0] [lindex $x_bus 1]]
set m2 [fet_array m2 sg13_lv_nmos $m2_fingers $m2_per_row $finger_w $cascode_x $m2_y 1.6 1.0 \
    [lindex $x_bus 0] [lindex $d_bus 1]]
set m3 [fet_array m3 sg13_lv_nmos $m3_fingers $m3_per_row $finger_w $m3_x $m2_y 1.6 1.0 \
    [lindex $x_bus 0] [lindex $vdds_bus 1]]

rect m3 [lindex [dict get $m1 tie_x] 0] [lindex $s_bus 0] [lindex [dict get $m1 tie_x] 1] [lindex $s_bus 1]
rect m3 [lindex [dict get $m1 tie_x] 0] [lindex $x_bus 0] [lindex [dict get $m3 tie_x] 1] [lindex $x_bus 1]
rect m3 [lindex [dict get $m2 tie_x] 0] [lindex $d_bus 0] [lindex [dict get $m2 tie_x] 1] [lindex $d_bus 1]
rect m3 [lindex [dict get $m3 tie_x] 0] [lindex $vdds_bus 0] [lindex [dict get $m3 tie_x] 1] [lindex $vdds_bus 1]

# ties between the arrays
lassign [dict get $m1 tie_x] m1_tx1 m1_tx2
lassign [dict get $m1 tie_y] m1_ty1 m1_ty2
lassign [dict get $m2 tie_y] m2_ty1 m2_ty2
lassign [dict get $m3 tie_x] m3_tx1 m3_tx2
tie $m1_tx1 [expr {$m1_ty2 - 0.3}] [expr {$m1_tx1 + 0.3}] [expr {$m2_ty1 + 0.3}]
tie [expr {$m1_tx2 - 0.3}] [expr {$m1_ty2 - 0.3}] $m1_tx2 [expr {$m2_ty1 + 0.3}]
tie [expr {$m1_tx2 - 0.3}] $m2_ty1 [expr {$m3_tx1 + 0.3}] [expr {$m2_ty1 + 0.3}]

# replica: MR and M2R side by side in their own diffusion below M3
set replica_half [expr {($replica_fingers + 2) * ($l + 0.38) / 2.0}]
set replica_y 5.0
set mr_x [expr {$m3_tx1 + 0.5 + 1.8 + $replica_half}]
set m2r_x [expr {$mr_x + 2 * $replica_half + 2 * 1.8 + 1.4}]
set xr_low {1.2 2.0}
set xr_high {7.3 8.1}
set iref_bus {8.7 9.5}
set rb_y 14.0
set vcas_line [list [expr {$rb_y + 1.0}] [expr {$rb_y + 1.8}]]
set ring_y1 -1.5
set mr [fet_array mr sg13_lv_nmos $replica_fingers $replica_fingers $finger_w $mr_x $replica_y 0.6 0.6 \
    [expr {$ring_y1 + 0.1}] [lindex $xr_high 1]]
set m2r [fet_array m2r sg13_lv_nmos $replica_fingers $replica_fingers $finger_w $m2r_x $replica_y 0.6 0.6 \
    [lindex $xr_low 0] [lindex $iref_bus 1]]

# MR's source current returns on the wide bottom side of the ring, because a
# narrow tie strip would carry it past Metal1's 0.36 mA
foreach trunk [dict get $mr sources] {
    lassign $trunk t1 t2
    stack [expr {$t1 + 0.05}] [expr {$ring_y1 + 0.15}] [expr {$t2 - 0.05}] [expr {$ring_y1 + 0.85}] 1 3
}

# xr from MR's drains over to M2R's sources
lassign [dict get $mr spine_r] mr_sr1 mr_sr2
lassign [dict get $m2r spine_l] m2r_sl1 m2r_sl2
set xr_x1 [expr {($mr_sr2 + $m2r_sl1) / 2.0 - 0.4}]
set xr_x2 [expr {$xr_x1 + 0.8}]
rect m3 [lindex [lindex [dict get $mr drains] 0] 0] [lindex $xr_high 0] $xr_x2 [lindex $xr_high 1]
rect m3 $xr_x1 [lindex $xr_low 0] $xr_x2 [lindex $xr_high 1]
rect m3 $xr_x1 [lindex $xr_low 0] [lindex [lindex [dict get $m2r sources] end] 1] [lindex $xr_low 1]

# IREF bus over M2R's drains, reaching MR's gate spine
set iref_x1 $mr_sr1
set iref_x2 [lindex [lindex [dict get $m2r drains] end] 1]
rect m3 $iref_x1 [lindex $iref_bus 0] $iref_x2 [lindex $iref_bus 1]
rect m2 $mr_sr1 [lindex [dict get $mr spine_y] 0] $mr_sr2 [lindex $iref_bus 1]
rect via2 [expr {$mr_sr1 + 0.05}] [expr {[lindex $iref_bus 0] + 0.05}] [expr {$mr_sr2 - 0.05}] [expr {[lindex $iref_bus 1] - 0.05}]

# RB lies on its side above the replica, G end to the left
set rb_x [expr {$m1_tx2 + 0.8 + $rb_l / 2.0 + 1.2}]
device rb rppd [list w $rb_w l $rb_l bar 0 guard 1 doports 0] $rb_x $rb_y 90
set rb_end [expr {$rb_l / 2.0 + 0.24}]
set rb_g [expr {$rb_x - $rb_end}]
set rb_iref [expr {$rb_x + $rb_end}]
foreach end [list $rb_g $rb_iref] {
    rect m2 [expr {$end - 0.15}] [expr {$rb_y - 0.15}] [expr {$end + 0.15}] [expr {$rb_y + 0.15}]
    rect via1 [expr {$end - 0.1}] [expr {$rb_y - 0.1}] [expr {$end + 0.1}] [expr {$rb_y + 0.1}]
}

# RB to M1's gate spine
lassign [dict get $m1 spine_r] m1_sr1 m1_sr2
rect m2 $m1_sr1 [expr {$rb_y - 0.3}] [expr {$rb_g + 0.15}] [expr {$rb_y + 0.3}]

# RB to the IREF bus
rect m2 [expr {$rb_iref - 0.3}] [lindex $iref_bus 0] [expr {$rb_iref + 0.3}] [expr {$rb_y + 0.15}]
rect m3 $iref_x2 [lindex $iref_bus 0] [expr {$rb_iref + 0.3}] [lindex $iref_bus 1]
rect via2 [expr {$rb_iref - 0.25}] [expr {[lindex $iref_bus 0] + 0.05}] [expr {$rb_iref + 0.25}] [expr {[lindex $iref_bus 1] - 0.05}]

# gain-pin inverters in a column right of M3, the last one drives NG
set widest 0
foreach spec $inverters {
    set widest [expr {max($widest, [lindex $spec 4], [lindex $spec 6])}]
}
lassign [dict get $m3 spine_r] m3_sr1 m3_sr2
set inverter_x [expr {$m3_sr2 + 2.5 + $widest * ($l + 0.38) / 2.0}]
set last [expr {[llength $inverters] - 1}]
set inverter_y [expr {($m2_y + $m3_top) / 2.0}]
set placed {}
for {set i $last} {$i >= 0} {incr i -1} {
    lassign [lindex $inverters $i] supply input output wp nfp wn nfn
    set hn [expr {$wn / 2.0}]
    set hp [expr {$wp / 2.0}]
    if {$i == $last} {
        set yn [expr {$inverter_y - $hn - 1.6}]
    } else {
        set yn [expr {$bottom - 1.5 - (0.75 + 0.6 + $hp * 2 + 3.2 + $hn)}]
    }
    set inv [inverter inv$i $inverter_x $yn $wp $nfp $wn $nfn]
    set bottom [lindex [dict get $inv box] 1]
    set placed [linsert $placed 0 $inv]
}

# NG from the last inverter to M3's gate spine
set inv [lindex $placed end]
set ng_y [dict get $inv middle]
rect m3 $m3_sr1 [expr {$ng_y - 0.3}] [lindex [dict get $inv output] 1] [expr {$ng_y + 0.3}]
rect via2 [expr {$m3_sr1 + 0.05}] [expr {$ng_y - 0.25}] [expr {$m3_sr2 - 0.05}] [expr {$ng_y + 0.25}]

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

# inverter supplies: VCAS from M2's gate spine on the left, VDD on a rail to the right
lassign [dict get $m2 spine_r] m2_sr1 m2_sr2
set vdd_x1 [expr {$chain_x + max(0, $last - 1) * 1.2 + 1.6}]
set vdd_x2 [expr {$vdd_x1 + 1.0}]
set vcas_top [expr {$m2_y + 7.0}]
set vdd_ys {}
foreach inv_i $placed spec $inverters {
    lassign [dict get $inv_i supply] s1 s2 well_tie
    set y1 [expr {$well_tie + 0.2}]
    set y2 [expr {$well_tie + 0.9}]
    rect m3 $s1 $well_tie $s2 $y2
    rect via3 [expr {$s1 + 0.05}] [expr {$y1 + 0.05}] [expr {$s2 - 0.05}] [expr {$y2 - 0.05}]
    if {[lindex $spec 0] eq "VCAS"} {
        rect m4 $m2_sr1 $y1 $s2 $y2
        set vcas_top [expr {max($vcas_top, $y2)}]
    } else {
        rect m4 $s1 $y1 $vdd_x2 $y2
        lappend vdd_ys $y1 $y2
    }
}
if {[llength $vdd_ys]} {
    set vdd_y1 [tcl::mathfunc::min {*}$vdd_ys]
    set vdd_y2 [tcl::mathfunc::max {*}$vdd_ys]
} else {
    set vdd_y1 [expr {[lindex [dict get [lindex $placed 0] box] 1]}]
    set vdd_y2 [expr {$vdd_y1 + 2.0}]
}
rect m4 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2

# VCAS down M2's gate spine to M2R's gate
set vcas_stack [expr {$m2_y + 6.2}]
rect m4 $m2_sr1 [lindex $vcas_line 0] $m2_sr2 $vcas_top
rect m2 $m2_sr1 [lindex [dict get $m2 spine_y] 0] $m2_sr2 [expr {$vcas_stack + 0.8}]
stack [expr {$m2_sr1 + 0.1}] [expr {$vcas_stack + 0.1}] [expr {$m2_sr2 - 0.1}] [expr {$vcas_stack + 0.7}] 2 4
lassign [dict get $m2r spine_l] m2r_sl1 m2r_sl2
rect m4 $m2_sr1 [lindex $vcas_line 0] $m2r_sl2 [lindex $vcas_line 1]
rect m2 $m2r_sl1 [lindex [dict get $m2r spine_y] 0] $m2r_sl2 [lindex $vcas_line 1]
stack [expr {$m2r_sl1 + 0.1}] [expr {[lindex $vcas_line 0] + 0.1}] [expr {$m2r_sl2 - 0.1}] [expr {[lindex $vcas_line 1] - 0.1}] 2 4

# capacitors: CGS and CCG on the left, CG on the right
set cgs_half [expr {$cgs_side / 2.0 + 0.6}]
set ccg_half [expr {$ccg_side / 2.0 + 0.6}]
set cg_half [expr {$cg_side / 2.0 + 0.6}]
set cgs_x [expr {$m1_tx1 - 2.5 - $cgs_half}]
set cgs_y $cgs_half
set ccg_x [expr {$m1_tx1 - 2.5 - $ccg_half}]
set ccg_y [expr {2 * $cgs_half + 2.0 + $ccg_half}]
set right_edge [expr {max([lindex [dict get $inv box] 2], $vdd_x2)}]
set cg_x [expr {$right_edge + 2.5 + $cg_half}]
set cg_y $cg_half
device cgs cap_cmim [list w $cgs_side l $cgs_side doports 0] $cgs_x $cgs_y
device ccg cap_cmim [list w $ccg_side l $ccg_side doports 0] $ccg_x $ccg_y
device cg cap_cmim [list w $cg_side l $cg_side doports 0] $cg_x $cg_y

# Top plates are reached through TopVia1 on an M5 island beside the plate
proc top_plate_via {x1 y1 x2 y2} {
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}

# CGS: S bus up to the bottom plate, G spine up to the top plate
lassign [dict get $m1 spine_l] m1_sl1 m1_sl2
rect m3 [expr {$cgs_x - $cgs_half + 1.0}] [lindex $s_bus 0] $m1_tx2 [lindex $s_bus 1]
stack [expr {$cgs_x - $cgs_half + 1.5}] 0.5 [expr {$cgs_x + $cgs_half - 1.5}] [expr {[lindex $s_bus 1] - 0.5}] 3 5
set g_y [expr {$m1_y - 1.2}]
stack [expr {$m1_sl1 + 0.1}] $g_y [expr {$m1_sl2 - 0.1}] [expr {$g_y + 0.8}] 2 5
top_plate_via [expr {$m1_sl1 + 0.1}] $g_y [expr {$m1_sl2 - 0.1}] [expr {$g_y + 0.8}]
rect m6 [expr {$cgs_x + $cgs_half - 2.0}] [expr {$g_y - 0.5}] [expr {$m1_sl2 + 0.4}] [expr {$g_y + 1.3}]

# CCG: IREF over on M4, then up to the top plate
set iref_x [expr {$cgs_x - $cgs_half - 3.0}]
rect m4 [expr {$iref_x - 0.5}] [lindex $iref_bus 0] $iref_x2 [lindex $iref_bus 1]
rect via3 [expr {$iref_x1 + 0.05}] [expr {[lindex $iref_bus 0] + 0.05}] [expr {$iref_x2 - 0.05}] [expr {[lindex $iref_bus 1] - 0.05}]
stack [expr {$iref_x - 0.4}] [lindex $iref_bus 0] [expr {$iref_x + 0.4}] [lindex $iref_bus 1] 4 5
top_plate_via [expr {$iref_x - 0.4}] [lindex $iref_bus 0] [expr {$iref_x + 0.4}] [lindex $iref_bus 1]
rect m6 [expr {$iref_x - 0.9}] [expr {[lindex $iref_bus 0] - 0.5}] [expr {$iref_x + 0.9}] [expr {$ccg_y - $ccg_half + 2.0}]

# CG: NG from M3's gate spine to the top plate
set ng_stack [expr {$ng_y + 2.0}]
stack [expr {$m3_sr1 + 0.1}] $ng_stack [expr {$m3_sr2 - 0.1}] [expr {$ng_stack + 0.8}] 2 5
top_plate_via [expr {$m3_sr1 + 0.1}] $ng_stack [expr {$m3_sr2 - 0.1}] [expr {$ng_stack + 0.8}]
rect m6 [expr {$m3_sr1 - 0.4}] [expr {$ng_stack - 0.5}] [expr {$cg_x - $cg_half + 2.0}] [expr {$ng_stack + 1.3}]

# substrate tie ring around the whole core
set ring_x1 [expr {$ccg_x - $ccg_half - 1.5}]
set ring_x2 [expr {$cg_x + $cg_half + 1.5}]
set ring_y2 [expr {max($ccg_y + $ccg_half, 2 * $cg_half, [lindex $vdds_bus 1], [lindex $d_bus 1]) + 1.5}]
tie $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.0}]
tie $ring_x1 [expr {$ring_y2 - 0.3}] $ring_x2 $ring_y2
tie $ring_x1 $ring_y1 [expr {$ring_x1 + 0.3}] $ring_y2
tie [expr {$ring_x2 - 0.3}] $ring_y1 $ring_x2 $ring_y2

# ties joined to the ring
tie $ring_x1 $m1_ty1 [expr {$m1_tx1 + 0.3}] [expr {$m1_ty1 + 0.3}]
foreach array [list $mr $m2r] {
    set x1 [lindex [dict get $array tie_x] 0]
    tie $x1 $ring_y1 [expr {$x1 + 0.3}] [expr {[lindex [dict get $array tie_y] 0] + 0.3}]
}
tie [expr {$m1_tx2 - 0.3}] [expr {$rb_y - 0.15}] [expr {$rb_x - $rb_l / 2.0 - 0.84}] [expr {$rb_y + 0.15}]
tie [expr {$m3_tx2 - 0.3}] $ring_y1 $m3_tx2 [expr {$m2_ty1 + 0.3}]
foreach inv_i $placed {
    lassign [dict get $inv_i tie] x1 x2 y1
    tie [expr {$m3_tx2 - 0.3}] $y1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
}

# bottom plates of CCG and CG to the ring
stack [expr {$ring_x1 + 0.05}] [expr {$ccg_y - 5.0}] [expr {$ring_x1 + 0.25}] [expr {$ccg_y + 5.0}] 1 5
rect m5 $ring_x1 [expr {$ccg_y - 5.0}] [expr {$ccg_x - $ccg_half + 0.5}] [expr {$ccg_y + 5.0}]
stack [expr {$ring_x2 - 0.25}] [expr {$cg_y - 5.0}] [expr {$ring_x2 - 0.05}] [expr {$cg_y + 5.0}] 1 5
rect m5 [expr {$cg_x + $cg_half - 0.5}] [expr {$cg_y - 5.0}] $ring_x2 [expr {$cg_y + 5.0}]

# ports
pin G m2 $m1_sl1 [expr {$g_y + 2.0}] $m1_sl2 [expr {$g_y + 3.0}]
pin S m3 [expr {$m1_tx1 + 1.0}] [lindex $s_bus 0] [expr {$m1_tx1 + 3.0}] [lindex $s_bus 1]
pin D m3 [expr {$m1_tx1 + 1.0}] [lindex $d_bus 0] [expr {$m1_tx1 + 3.0}] [lindex $d_bus 1]
lassign [dict get $m2 spine_l] m2_sl1 m2_sl2
pin VCAS m2 $m2_sl1 [expr {$m2_y}] $m2_sl2 [expr {$m2_y + 1.0}]
pin IREF m3 [expr {$iref_x2 - 1.0}] [lindex $iref_bus 0] $iref_x2 [lindex $iref_bus 1]
lassign [dict get [lindex $placed 0] input] in1 in2
pin GAIN_HI m2 $in1 [expr {[dict get [lindex $placed 0] middle] - 0.5}] $in2 [expr {[dict get [lindex $placed 0] middle] + 0.5}]
pin VDDS m3 [expr {$m3_tx1 + 1.0}] [lindex $vdds_bus 0] [expr {$m3_tx1 + 3.0}] [lindex $vdds_bus 1]
pin VDD m4 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2
pin VSS m1 [expr {$ring_x1 + 2.0}] [expr {$ring_y1 + 0.02}] [expr {$ring_x1 + 4.0}] [expr {$ring_y1 + 0.28}]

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
