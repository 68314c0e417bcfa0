# cgm_ref layout from the kit's Magic generators, run from the project root by make layout

set out_dir build/gds
file mkdir $out_dir

source layout/magic_lib.tcl

# Routing: every device terminal is an M2 (or M3) shape that gets one
# vertical Metal3 stub to its net's Metal4 track in the channel. The
# channel lies between the PMOS bands above and the NMOS bands below.
set terminals {}
proc terminal {net x1 y1 x2 y2 {kind m2} {prefer centre}} {
    lappend ::terminals [list $net $x1 $y1 $x2 $y2 $kind $prefer]
}

# A wide terminal split into several stubs, for the larger currents
proc terminals {count net x1 y1 x2 y2 {prefer centre}} {
    set step [expr {($x2 - $x1) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        terminal $net [expr {$x1 + $i * $step}] $y1 [expr {$x1 + ($i + 1) * $step}] $y2 m2 $prefer
    }
}

# One row of fingers as its own cell, centred on its origin. With dummies the
# outer finger at each end has gate, source and drain on the row's source.
# Odd columns are sources and even columns drains, as the generator numbers
# them. Sources join on an M2 bus in the lower half, drains on one in the
# upper half, or with split set each drain column gets its own M2 pad. On a
# short row the source bus runs on to the left and the drain bus to the
# right, so that source, drain and gate can leave at different places.
proc fet_row {cell device fingers w l dummies {split 0}} {
    set total [expr {$dummies ? $fingers + 2 : $fingers}]
    if {[info exists ::rows($cell)]} {
        return $::rows($cell)
    }
    load $cell
    box values 0 0 0 0
    set params [dict merge [sg13g2::${device}_defaults] [list w $w l $l nf $total \
        viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1 doports 0]]
    sg13g2::${device}_draw $params

    set pitch [expr {$l + 0.38}]
    set h [expr {$w / 2.0}]
    set first [expr {$dummies ? 1 : 0}]
    set last [expr {$first + $fingers}]
    set cols {}
    for {set k 0} {$k <= $total} {incr k} {
        set col($k) [expr {($k - $total / 2.0) * $pitch}]
        set gate($k) [expr {$col($k) + $pitch / 2.0}]
        lappend cols $col($k)
    }

    set head [expr {max(0.13, $l / 2.0)}]
    foreach side {1 -1} {
        set bar_in [expr {$side * ($h + 0.14)}]
        set bar_out [expr {$side * ($h + 0.43)}]
        set strip [expr {$side * ($h - 0.07)}]

        if {$dummies} {
            foreach {dummy inner outer} [list 0 1 0 [expr {$total - 1}] [expr {$total - 1}] $total] {
                set gap_x1 [expr {$dummy == 0 ? $gate(0) + $head : $gate([expr {$total - 2}]) + $head}]
                set gap_x2 [expr {$dummy == 0 ? $gate(1) - $head : $gate($dummy) - $head}]
                unrect m1 $gap_x1 [expr {min($bar_in, $side * ($h + 0.30))}] $gap_x2 [expr {max($bar_in, $side * ($h + 0.30))}]
                set x1 [expr {min($col($inner), $col($outer)) - 0.13}]
                set x2 [expr {max($col($inner), $col($outer)) + 0.13}]
                rect m1 $x1 [expr {-($h - 0.07)}] $x2 [expr {$h - 0.07}]
                if {$dummy == 0} {
                    rect m1 $x1 [expr {min($strip, $side * ($h + 0.30))}] [expr {$gate(0) + $head}] [expr {max($strip, $side * ($h + 0.30))}]
                } else {
                    rect m1 [expr {$gate($dummy) - $head}] [expr {min($strip, $side * ($h + 0.30))}] $x2 [expr {max($strip, $side * ($h + 0.30))}]
                }
            }
        }

        # gate bar widened for a row of vias
        set gx1 [expr {$gate($first) - $head}]
        set gx2 [expr {$gate([expr {$last - 1}]) + $head}]
        if {$gx2 - $gx1 < 0.6} {
            # a lone gate contact needs more Metal2 area
            set gx1 [expr {($gx1 + $gx2) / 2.0 - 0.3}]
            set gx2 [expr {$gx1 + 0.6}]
        }
        set y1 [expr {min($bar_in, $bar_out)}]
        set y2 [expr {max($bar_in, $bar_out)}]
        rect m1 $gx1 $y1 $gx2 $y2
        rect m2 $gx1 $y1 $gx2 $y2
        rect via1 [expr {$gx1 + 0.05}] [expr {$y1 + 0.045}] [expr {$gx2 - 0.05}] [expr {$y2 - 0.045}]
    }

    # source bus, then the drain bus or the drain pads
    set bx1 [expr {$col($first) - 0.15}]
    set bx2 [expr {$col($last) + 0.15}]
    set reach [expr {$bx2 - $bx1 < 3.0 ? 1.0 : 0.0}]
    rect m2 [expr {$bx1 - $reach}] [expr {-($h - 0.12)}] $bx2 -0.12
    if {!$split} {
        rect m2 $bx1 0.12 [expr {$bx2 + $reach}] [expr {$h - 0.12}]
    }
    set drains {}
    for {set k $first} {$k <= $last} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        set y1 [expr {min($side * 0.145, $side * ($h - 0.145))}]
        set y2 [expr {max($side * 0.145, $side * ($h - 0.145))}]
        rect via1 [expr {$col($k) - 0.1}] $y1 [expr {$col($k) + 0.1}] $y2
        if {$side == 1} {
            lappend drains $col($k)
            if {$split} {
                rect m2 [expr {$col($k) - 0.15}] 0.12 [expr {$col($k) + 0.15}] [expr {$h - 0.12}]
            }
        }
    }
    set ::rows($cell) [dict create left $col(0) right $col($total) bus [list $bx1 $bx2] reach $reach \
        gate [list $gx1 $gx2] h $h drains $drains]
    return $::rows($cell)
}

# A row placed at x y in the top cell, with its terminals: gate on the bar
# facing the channel, drains either one net or one net per column
proc fet {cell device fingers w l dummies x y source drain gate {source_stubs 1} {drain_stubs 1}} {
    set split [expr {[llength $drain] > 1}]
    set row [fet_row $cell $device $fingers $w $l $dummies $split]
    load cgm_ref
    place $cell $x $y
    set h [dict get $row h]
    lassign [dict get $row bus] b1 b2
    lassign [dict get $row gate] g1 g2
    set reach [dict get $row reach]
    set above [expr {$y > 0}]
    set prefer [expr {$reach > 0 ? "left" : "centre"}]
    terminals $source_stubs $source [expr {$x + $b1 - $reach + 0.1}] [expr {$y - $h + 0.12}] [expr {$x + $b2 - 0.1}] [expr {$y - 0.12}] $prefer
    if {$split} {
        foreach column [dict get $row drains] net $drain {
            terminal $net [expr {$x + $column - 0.15}] [expr {$y + 0.12}] [expr {$x + $column + 0.15}] [expr {$y + $h - 0.12}]
        }
    } else {
        set prefer [expr {$reach > 0 ? "right" : "centre"}]
        terminals $drain_stubs $drain [expr {$x + $b1 + 0.1}] [expr {$y + 0.12}] [expr {$x + $b2 + $reach - 0.1}] [expr {$y + $h - 0.12}] $prefer
    }
    set g1 [expr {$x + $g1 - $reach}]
    set g2 [expr {$x + $g2 + $reach}]
    if {$above} {
        rect m2 $g1 [expr {$y - $h - 0.43}] $g2 [expr {$y - $h - 0.14}]
        terminal $gate $g1 [expr {$y - $h - 0.43}] $g2 [expr {$y - $h - 0.14}]
    } else {
        rect m2 $g1 [expr {$y + $h + 0.14}] $g2 [expr {$y + $h + 0.43}]
        terminal $gate $g1 [expr {$y + $h + 0.14}] $g2 [expr {$y + $h + 0.43}]
    }
    return [list [expr {$x + [dict get $row left]}] [expr {$x + [dict get $row right]}]]
}

# rppd segments standing upright, nx copies side by side 1 um apart, so that
# the EXTBlock that extblock.py grows around each stays clear of the next.
# Each end's contact strip gets vias to an M2 pad. Returns the pads, per
# segment {x1 x2 bottom_y1 bottom_y2 top_y1 top_y2}.
proc resistor {cell w l nx x y} {
    load $cell
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
    load cgm_ref
    set pitch [expr {$w + 1.0}]
    set pads {}
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
        place $cell $xc $y
        set x1 [expr {$xc - $w / 2.0 + 0.07}]
        set x2 [expr {$xc + $w / 2.0 - 0.07}]
        set segment [list $x1 $x2]
        foreach side {-1 1} {
            set y1 [expr {$y + min($side * ($l / 2.0 + 0.055), $side * ($l / 2.0 + 0.425))}]
            set y2 [expr {$y + max($side * ($l / 2.0 + 0.055), $side * ($l / 2.0 + 0.425))}]
            rect m1 $x1 $y1 $x2 $y2
            rect m2 $x1 $y1 $x2 $y2
            rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.085}] [expr {$x2 - 0.06}] [expr {$y2 - 0.085}]
            lappend segment $y1 $y2
        }
        lappend pads $segment
    }
    return $pads
}

# An upright resistor with its bottom end on net bottom and its top end on net top
proc simple_resistor {cell w l x y bottom top {stubs 1}} {
    lassign [lindex [resistor $cell $w $l 1 $x $y] 0] x1 x2 b1 b2 t1 t2
    terminals $stubs $bottom $x1 $b1 $x2 $b2
    terminals $stubs $top $x1 $t1 $x2 $t2
}

# A cmim with its top plate carried on TopMetal1 to a landing at lx ly,
# where TopVia1 and a via stack bring it down to an M3 terminal
proc landing {net lx ly} {
    rect via5 [expr {$lx - 0.5}] [expr {$ly - 0.5}] [expr {$lx + 0.5}] [expr {$ly + 0.5}]
    rect m6 [expr {$lx - 1.0}] [expr {$ly - 1.0}] [expr {$lx + 1.0}] [expr {$ly + 1.0}]
    stack [expr {$lx - 0.4}] [expr {$ly - 0.4}] [expr {$lx + 0.4}] [expr {$ly + 0.4}] 3 5
    rect m3 [expr {$lx - 2.0}] [expr {$ly - 0.5}] [expr {$lx + 2.0}] [expr {$ly + 0.5}]
    terminal $net [expr {$lx - 1.85}] [expr {$ly - 0.5}] [expr {$lx + 1.85}] [expr {$ly + 0.5}] m3
}

proc capacitor {cell side x y} {
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    load cgm_ref
    place $cell $x $y
}

# NWell tap strip with an M2 terminal on it
proc well_tap {net x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    rect m2 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    terminal $net [expr {$x1 + 0.1}] [expr {$y - 0.13}] [expr {$x2 - 0.1}] [expr {$y + 0.13}]
}

load cgm_ref
box values 0 0 0 0

# Bands. The channel runs from y = 0 to channel_top; PMOS rows sit above it
# in their wells, NMOS rows and the resistors below it, the capacitors below all.
set channel_top 28.0
set p1_y [expr {$channel_top + 4.3}]
set p2_y [expr {$p1_y + 5.6}]
set well_bottom [expr {$channel_top + 1.3}]
set tap_y [expr {$p2_y + 3.3}]
set well_top [expr {$tap_y + 0.7}]
set n1_y -4.2
set n2_y -9.4
set ties {-1.0 -7.2 -11.6}
set r_top -13.0

# Reference core, left: PMOS mirror legs interdigitated in one row, their
# cascodes as islands below it, NMOS cascodes, the beta multiplier row with
# the unit device at the centre of K, and the resistors
set mirror_x 36.0
set core_left 1.0

# Drain columns of the mirror row (two fingers each): A is MPA, B MPB,
# O the output legs MPO1 and MPO2, N MPN and V MPV. Mirrored about V, so
# every leg has its centroid at the row's centre.
set half {A O B O A O B O N O B O A O B O A}
set pattern [concat $half V [lreverse $half]]
set leg_net {A pa B pb O po N ncas V vin}
set drain_nets {}
foreach leg $pattern {
    lappend drain_nets [dict get $leg_net $leg]
}
fet mirror_row sg13_lv_pmos [expr {2 * [llength $pattern]}] 4.0 0.5 1 $mirror_x $p2_y vddf $drain_nets pgate 4

# PMOS cascodes, one island each, the outputs in the middle
set x $core_left
foreach {name source drain} {mpca pa ngate mpco1 po IREF mpco2 po IREF mpcb pb pgate} {
    set pitch [expr {18 * 0.88}]
    fet cascode_row sg13_lv_pmos 16 4.0 0.5 1 [expr {$x + $pitch / 2.0}] $p1_y $source $drain pcas
    set x [expr {$x + $pitch + 1.2}]
}
# MPD: diode of the cascode bias string
lassign [fet mpd_row sg13_lv_pmos 2 4.0 0.5 0 [expr {$x + 1.2}] $p1_y pt pcas pcas] -> core_right
set core_right [expr {max($core_right, $mirror_x + 36 * 0.88)}]

rect nwell [expr {$core_left - 1.2}] $well_bottom [expr {$core_right + 1.2}] $well_top
well_tap vddf [expr {$core_left - 0.6}] [expr {$core_right + 0.6}] $tap_y

# NMOS cascodes (long, one gate on ncas)
set x [expr {$core_left + 1.0}]
foreach {name fingers source drain} {mca 16 sa ngate mcb 16 sb pgate mcd 4 sc ncas} {
    set pitch [expr {($fingers + 2) * 1.38}]
    fet ${name}_row sg13_lv_nmos $fingers 2.0 1.0 1 [expr {$x + $pitch / 2.0}] $n1_y $source $drain ncas
    set x [expr {$x + $pitch + 1.2}]
}

# Beta multiplier: K in two halves of 32 fingers around the unit device's 4,
# each island with its own dummies, all in one line
set k_pitch [expr {34 * 0.51}]
set unit_pitch [expr {6 * 0.51}]
set beta_x [expr {$core_left + 32.0}]
set k_left [expr {$beta_x - $unit_pitch / 2.0 - 1.0 - $k_pitch / 2.0}]
set k_right [expr {$beta_x + $unit_pitch / 2.0 + 1.0 + $k_pitch / 2.0}]
fet mk_row sg13_lv_nmos 32 2.0 0.13 1 $k_left $n2_y nr sb ngate
fet unit_row sg13_lv_nmos 4 2.0 0.13 1 $beta_x $n2_y VSS sa ngate
fet mk_row sg13_lv_nmos 32 2.0 0.13 1 $k_right $n2_y nr sb ngate
puts [format "beta multiplier: unit centroid at %.3f um, K centroid at %.3f um" $beta_x [expr {($k_left + $k_right) / 2.0}]]

# R between two dummy segments of its own size, both dummies on VSS at both ends
set r_x [expr {$beta_x + 31.0}]
set r_y [expr {$r_top - 5.5}]
set pads [resistor r_trio 2.0 7.0 3 $r_x $r_y]
lassign [lindex $pads 0] d1x1 d1x2 d1b1 d1b2 d1t1 d1t2
lassign [lindex $pads 1] rx1 rx2 rb1 rb2 rt1 rt2
lassign [lindex $pads 2] d2x1 d2x2 d2b1 d2b2 d2t1 d2t2
rect m2 $d1x1 $d1b1 $d2x2 $d1b2
rect m2 [expr {$d1x1 + 0.3}] $d1b1 [expr {$d1x2 - 0.3}] $d1t2
rect m2 [expr {$d2x1 + 0.3}] $d2b1 [expr {$d2x2 - 0.3}] $d2t2
terminal nr $rx1 $rt1 $rx2 $rt2
terminal VSS $rx1 $rb1 $rx2 $rb2

# RF: the reference's supply filter, 0.75 mA through three stubs an end
simple_resistor rf 8.0 2.0 [expr {$core_left + 6.0}] [expr {$r_top - 2.9}] vddf VDD 3

# The long resistors of the cascode bias string lie flat, ends staggered
set flat_y [expr {$r_top - 1.5}]
set flat_x [expr {$core_left + 12.5}]
foreach {cell w l bottom top shift} {rpt 1.0 30.0 vddf pt 0.0 rps 0.5 40.0 pcas ps 2.0 rc 1.0 27.0 sc VSS 6.0} {
    set length [expr {$l + 0.85}]
    load $cell
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
    load cgm_ref
    set xc [expr {$flat_x + $shift + $length / 2.0}]
    place $cell $xc $flat_y 90
    foreach side {-1 1} net [list $bottom $top] {
        set e [expr {$xc + $side * ($l / 2.0 + 0.24)}]
        set y1 [expr {$flat_y - $w / 2.0 + 0.07}]
        set y2 [expr {$flat_y + $w / 2.0 - 0.07}]
        rect m1 [expr {$e - 0.185}] $y1 [expr {$e + 0.185}] $y2
        set p1 [expr {$e + $side * 0.185}]
        set p2 [expr {$e + $side * 2.0}]
        rect m2 [expr {$e - 0.185}] $y1 [expr {$e + 0.185}] $y2
        rect m2 [expr {min($p1, $p2)}] [expr {min($y1, $flat_y - 0.2)}] [expr {max($p1, $p2)}] [expr {max($y2, $flat_y + 0.2)}]
        rect via1 [expr {$e - 0.1}] [expr {$y1 + 0.06}] [expr {$e + 0.1}] [expr {$y2 - 0.06}]
        terminal $net [expr {min($p1, $p2)}] [expr {min($y1, $flat_y - 0.2)}] [expr {max($p1, $p2)}] [expr {max($y2, $flat_y + 0.2)}]
    }
    set flat_y [expr {$flat_y - 2.2}]
}

# MBS opens the cascode bias string while EN is low
fet mbs_row sg13_lv_nmos 1 4.0 0.13 0 [expr {$x + 1.5}] $n1_y VSS ps en_buf

# Start-up, power-down switches and the EN buffer, in the middle
set start_left 112.0
set x $start_left
# MPU, the weak pull-up: one 0.3 um finger, 10 um long
load mpu_row
box values 0 0 0 0
sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] [list w 0.3 l 10.0 nf 1 \
    viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 1 doports 0]]
load cgm_ref
set mpu_x [expr {$x + 7.8}]
place mpu_row $mpu_x $p1_y
foreach side {-1 1} net {vddf sg} {
    set e [expr {$mpu_x + $side * 5.06}]
    rect m1 [expr {min($e, $mpu_x + $side * 5.9)}] [expr {$p1_y - 0.08}] [expr {max($e, $mpu_x + $side * 5.9)}] [expr {$p1_y + 0.08}]
    set c [expr {$mpu_x + $side * 5.7}]
    rect m1 [expr {$c - 0.2}] [expr {$p1_y - 0.2}] [expr {$c + 0.2}] [expr {$p1_y + 0.2}]
    rect via1 [expr {$c - 0.1}] [expr {$p1_y - 0.1}] [expr {$c + 0.1}] [expr {$p1_y + 0.1}]
    set o [expr {$mpu_x + $side * 7.8}]
    rect m2 [expr {min($c - 0.2, $o)}] [expr {$p1_y - 0.2}] [expr {max($c + 0.2, $o)}] [expr {$p1_y + 0.2}]
    terminal $net [expr {min($c, $o)}] [expr {$p1_y - 0.2}] [expr {max($c, $o)}] [expr {$p1_y + 0.2}]
}
rect m1 [expr {$mpu_x - 1.0}] [expr {$p1_y - 0.7}] [expr {$mpu_x + 1.0}] [expr {$p1_y - 0.29}]
rect via1 [expr {$mpu_x - 0.8}] [expr {$p1_y - 0.6}] [expr {$mpu_x + 0.8}] [expr {$p1_y - 0.4}]
rect m2 [expr {$mpu_x - 1.0}] [expr {$p1_y - 0.75}] [expr {$mpu_x + 1.0}] [expr {$p1_y - 0.3}]
terminal VSS [expr {$mpu_x - 1.0}] [expr {$p1_y - 0.75}] [expr {$mpu_x + 1.0}] [expr {$p1_y - 0.3}]
# MPGU parks pgate at vddf while EN is low
set mpgu_x [expr {$mpu_x + 9.8}]
lassign [fet mpgu_row sg13_lv_pmos 2 4.0 0.13 0 $mpgu_x $p1_y vddf pgate en_buf] -> start_well_right
rect nwell [expr {$start_left - 1.2}] $well_bottom [expr {$start_well_right + 1.4}] $well_top
well_tap vddf [expr {$start_left - 0.6}] [expr {$start_well_right + 0.8}] $tap_y

# EN buffer PMOS in a VDD well of their own, with DEN left of MEP1
set buffer_left [expr {$start_well_right + 4.8}]
set x [expr {$buffer_left + 3.5}]

# Antenna diode DEN, P+ in the buffer's VDD well, level with MEP1's gate bar
# and joined to it on Metal2. EN reaches only gates, and its Metal4 track out
# to the port is far over the kit's antenna ratio without a diode. The
# generator's contact gets 0.05 um more Metal1 (M1.c1) and a Via1.
load antenna_diode
box values 0 0 0 0
sg13g2::dpantenna_draw [dict merge [sg13g2::dpantenna_defaults] {w 0.45 l 0.45 doports 0}]
load cgm_ref
set diode_x [expr {$x - 2.0}]
set diode_y [expr {$p1_y - 1.5 - 0.285}]
place antenna_diode $diode_x $diode_y
rect m1 [expr {$diode_x - 0.255}] [expr {$diode_y - 0.205}] [expr {$diode_x + 0.255}] [expr {$diode_y + 0.205}]
rect via1 [expr {$diode_x - 0.1}] [expr {$diode_y - 0.1}] [expr {$diode_x + 0.1}] [expr {$diode_y + 0.1}]
rect m2 [expr {$diode_x - 0.15}] [expr {$diode_y - 0.145}] [expr {$x - 1.0}] [expr {$diode_y + 0.145}]

foreach {name source drain gate} {mep1 VDD en_n EN mep2 VDD en_buf en_n} {
    fet inverter_p sg13_lv_pmos 1 3.0 0.13 0 $x $p1_y $source $drain $gate
    set x [expr {$x + 3.6}]
}
set buffer_right [expr {$x - 2.6}]
rect nwell [expr {$buffer_left - 1.2}] $well_bottom [expr {$buffer_right + 1.2}] $well_top
well_tap VDD [expr {$buffer_left - 0.6}] [expr {$buffer_right + 0.6}] $tap_y

# start-up branch and switches, NMOS
set x [expr {$start_left + 1.0}]
foreach {cell fingers w l source drain gate} {
    msense_row 1 2.0 0.13 VSS sg ngate
    mstart_row 1 2.0 0.13 start_source pgate sg
    marm_row 2 2.0 0.13 VSS start_sense en_buf
    mngd_row 1 1.0 0.5 VSS ngate en_n
    mncd_row 1 1.0 0.5 VSS ncas en_n
    inverter_n 1 1.0 0.13 VSS en_n EN
    inverter_n 1 1.0 0.13 VSS en_buf en_n
} {
    set pitch [expr {$fingers * ($l + 0.38) + 0.6}]
    fet $cell sg13_lv_nmos $fingers $w $l 0 [expr {$x + $pitch / 2.0}] $n1_y $source $drain $gate
    set x [expr {$x + $pitch + 2.4}]
}

# Sense resistor of the start-up branch, between M_start and MARM: four
# segments of R's size in parallel
set pads [resistor rsense 2.0 7.0 4 [expr {$start_left + 40.0}] [expr {$r_top - 5.5}]]
set sx1 [lindex $pads 0 0]
set sx2 [lindex $pads end 1]
lassign [lindex $pads 0] -> -> b1 b2 t1 t2
rect m2 $sx1 $b1 $sx2 $b2
rect m2 $sx1 $t1 $sx2 $t2
terminals 2 start_source $sx1 $t1 $sx2 $t2
terminals 2 start_sense $sx1 $b1 $sx2 $b2

# VCAS clamp and VSTEER follower, right: MFI and MFI2 in wells on their own
# sources, the pass devices and the park switches in a VDD well between them
set clamp_left 178.0
set x $clamp_left
lassign [fet mfi_row sg13_lv_pmos 6 4.0 0.5 1 [expr {$x + 3.6}] $p1_y VCAS fa vin] left right
rect nwell [expr {$left - 1.0}] $well_bottom [expr {$right + 1.0}] $well_top
well_tap VCAS [expr {$left - 0.4}] [expr {$right + 0.4}] $tap_y
set vdd_left [expr {$right + 4.0}]
set x [expr {$vdd_left + 1.0}]
foreach {cell fingers w dummies source drain gate stubs} {
    mfp_row 16 2.0 1 VDD VCAS fa 2
    mfu_row 1 1.0 0 VDD fa en_buf 1
    mfu_row 1 1.0 0 VDD fb en_buf 1
    mfp_row 16 2.0 1 VDD VSTEER fb 2
} {
    set pitch [expr {($fingers + 2 * $dummies) * 0.51 + 0.6}]
    fet $cell sg13_lv_pmos $fingers $w 0.13 $dummies [expr {$x + $pitch / 2.0}] $p1_y $source $drain $gate $stubs $stubs
    set x [expr {$x + $pitch + 2.4}]
}
set vdd_right [expr {$x - 2.4}]
rect nwell [expr {$vdd_left - 1.0}] $well_bottom [expr {$vdd_right + 1.0}] $well_top
well_tap VDD [expr {$vdd_left - 0.4}] [expr {$vdd_right + 0.4}] $tap_y
set x [expr {$vdd_right + 4.0}]
lassign [fet mfi_row sg13_lv_pmos 6 4.0 0.5 1 [expr {$x + 3.6}] $p1_y VSTEER fb vin] left right
rect nwell [expr {$left - 1.0}] $well_bottom [expr {$right + 1.0}] $well_top
well_tap VSTEER [expr {$left - 0.4}] [expr {$right + 0.4}] $tap_y
set clamp_right [expr {$right + 1.0}]

# clamp NMOS: sink cascodes and the input diode in the upper row, the two
# long sinks side by side below
set x [expr {$clamp_left + 2.0}]
foreach {cell fingers l source drain gate} {
    msc_row 2 1.0 fs fa ncas
    mvd_row 1 0.13 VSS vin vin
    msc_row 2 1.0 fs2 fb ncas
} {
    set pitch [expr {$fingers * ($l + 0.38) + 0.6}]
    fet $cell sg13_lv_nmos $fingers 2.0 $l 0 [expr {$x + $pitch / 2.0}] $n1_y $source $drain $gate
    set x [expr {$x + $pitch + 6.0}]
}
set x [expr {$clamp_left + 2.0}]
foreach drain {fs fs2} {
    set pitch [expr {5 * 4.38 + 0.6}]
    fet msink_row sg13_lv_nmos 3 2.0 4.0 1 [expr {$x + $pitch / 2.0}] $n2_y VSS $drain ngate
    set x [expr {$x + $pitch + 1.2}]
}

# RZ flat, RCS upright
set rz_l 38.5
set rz_y [expr {$r_top - 1.5}]
set rz_x [expr {$clamp_left + 2.0 + ($rz_l + 0.85) / 2.0}]
load rz
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 1.0 l $rz_l bar 0 guard 0 doports 0]]
load cgm_ref
place rz $rz_x $rz_y 90
foreach side {-1 1} net {fa rz_cap} {
    set e [expr {$rz_x + $side * ($rz_l / 2.0 + 0.24)}]
    set y1 [expr {$rz_y - 0.43}]
    set y2 [expr {$rz_y + 0.43}]
    rect m1 [expr {$e - 0.185}] $y1 [expr {$e + 0.185}] $y2
    rect via1 [expr {$e - 0.1}] [expr {$y1 + 0.06}] [expr {$e + 0.1}] [expr {$y2 - 0.06}]
    set p1 [expr {$e + $side * 0.185}]
    set p2 [expr {$e + $side * 2.0}]
    rect m2 [expr {min($e - 0.185, $p2)}] $y1 [expr {max($e + 0.185, $p2)}] $y2
    terminal $net [expr {min($p1, $p2)}] $y1 [expr {max($p1, $p2)}] $y2
}
simple_resistor rcs 4.0 7.5 [expr {$rz_x + $rz_l / 2.0 + 6.0}] [expr {$r_top - 5.75}] rcs_cap VSTEER 2

# Capacitors: two rows of 60 um squares under the devices, the smaller ones
# in a fifth column. Each top plate reaches the devices on TopMetal1, from
# the lower row through the gaps between the columns.
set gap 5.0
set big [expr {60.0 + 1.2}]
set cap_top [expr {$r_top - 13.0}]
set landing_y [expr {$cap_top + 2.0}]
set row_a [expr {$cap_top - $big / 2.0}]
set row_b [expr {$row_a - $big - $gap}]
set column_x {}
for {set i 0} {$i < 4} {incr i} {
    lappend column_x [expr {$core_left + $big / 2.0 + $i * ($big + $gap)}]
}
set small_x [expr {[lindex $column_x 3] + $big / 2.0 + $gap + 41.2 / 2.0}]

# upper row: CF1 to CF3 on vddf, CV1 on VCAS, straight up
foreach i {0 1 2 3} net {vddf vddf vddf VCAS} {
    set cx [lindex $column_x $i]
    capacitor cmim60 60.0 $cx $row_a
    set lx [expr {$cx - 20.0 + 6.0 * $i}]
    rect m6 [expr {$lx - 1.0}] [expr {$row_a + 29.0}] [expr {$lx + 1.0}] $landing_y
    landing $net $lx $landing_y
}

# lower row: CV2 to CV4 on VCAS, CS on net rcs_cap; each up the gap to its right
foreach i {0 1 2 3} cell {cmim60 cmim60 cmim60 cmim40} side {60.0 60.0 60.0 40.0} net {VCAS VCAS VCAS rcs_cap} {
    set cx [lindex $column_x $i]
    set cy [expr {$i < 3 ? $row_b : $row_b + ($big - $side - 1.2) / 2.0}]
    capacitor $cell $side $cx $cy
    set gx [expr {$cx + $big / 2.0 + $gap / 2.0}]
    set plate [expr {$side / 2.0 - 0.2}]
    rect m6 [expr {$cx + $plate - 2.0}] [expr {$cy - 1.0}] [expr {$gx + 1.0}] [expr {$cy + 1.0}]
    rect m6 [expr {$gx - 1.0}] [expr {$cy - 1.0}] [expr {$gx + 1.0}] $landing_y
    landing $net $gx $landing_y
}

# fifth column: CZ (net rz_cap over VDD) on top, CVIN (vin) under it
set cz_y [expr {$cap_top - 0.6 - 18.6}]
capacitor cmim36 36.0 $small_x $cz_y
set lx [expr {$small_x - 8.0}]
rect m6 [expr {$lx - 1.0}] [expr {$cz_y + 17.0}] [expr {$lx + 1.0}] $landing_y
landing rz_cap $lx $landing_y
# CZ's bottom plate to VDD through a Metal5 tab up to its own landing
set bx [expr {$small_x + 12.0}]
rect m5 [expr {$bx - 1.0}] [expr {$cz_y + 18.6 - 0.5}] [expr {$bx + 1.0}] $landing_y
stack [expr {$bx - 0.4}] [expr {$landing_y - 0.4}] [expr {$bx + 0.4}] [expr {$landing_y + 0.4}] 3 5
rect m3 [expr {$bx - 2.0}] [expr {$landing_y - 0.5}] [expr {$bx + 2.0}] [expr {$landing_y + 0.5}]
terminal VDD [expr {$bx - 1.85}] [expr {$landing_y - 0.5}] [expr {$bx + 1.85}] [expr {$landing_y + 0.5}] m3
set cvin_y [expr {$cz_y - 18.6 - $gap - 20.6}]
capacitor cmim40 40.0 $small_x $cvin_y
set gx [expr {$small_x + 20.6 + $gap / 2.0}]
rect m6 [expr {$small_x + 19.8 - 2.0}] [expr {$cvin_y - 1.0}] [expr {$gx + 1.0}] [expr {$cvin_y + 1.0}]
rect m6 [expr {$gx - 1.0}] [expr {$cvin_y - 1.0}] [expr {$gx + 1.0}] $landing_y
landing vin $gx $landing_y
set cell_right [expr {$gx + $gap / 2.0 + 1.0}]

# Bottom plates on VSS: each upper-row plate joins the one below it, the lower
# row and CVIN go down to the ring
set ring_y1 [expr {$row_b - $big / 2.0 - 4.0}]
foreach i {0 1 2 3} {
    set cx [lindex $column_x $i]
    rect m5 [expr {$cx - 10.0}] [expr {$row_b}] [expr {$cx + 10.0}] [expr {$row_a}]
    stack [expr {$cx - 10.0}] [expr {$ring_y1 + 0.2}] [expr {$cx + 10.0}] [expr {$ring_y1 + 0.8}] 1 5
    rect m5 [expr {$cx - 10.0}] [expr {$ring_y1 + 0.2}] [expr {$cx + 10.0}] $row_b
}
stack [expr {$small_x - 10.0}] [expr {$ring_y1 + 0.2}] [expr {$small_x + 10.0}] [expr {$ring_y1 + 0.8}] 1 5
rect m5 [expr {$small_x - 10.0}] [expr {$ring_y1 + 0.2}] [expr {$small_x + 10.0}] $cvin_y

# Route. Every net met from below has a track in the lower half of the
# channel, every net met from above one in the upper half, and a net met from
# both sides joins its two tracks with one riser. Tracks are packed first,
# from the span of each net's terminals, then each terminal gets its stub at
# an x where it meets no other stub.
set ring_x1 [expr {$core_left - 4.0}]
set ring_x2 $cell_right
set ring_y2 [expr {$well_top + 2.0}]
set port_end [expr {$ring_x2 - 1.5}]
set ports {IREF VCAS VSTEER EN VDD}
set wide {VSS vddf VDD}

set spans [dict create]
set sides [dict create]
foreach t $terminals {
    lassign $t net x1 y1 x2 y2
    dict set sides $net [expr {$y1 > 0 ? "above" : "below"}] 1
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    } else {
        dict set spans $net [list $x1 $x2]
    }
}
foreach net $ports {
    lassign [dict get $spans $net] a b
    dict set spans $net [list $a $port_end]
}
lassign [dict get $spans VSS] a b
dict set spans VSS [list [expr {$ring_x1 + 0.5}] $b]

# left-edge packing, wide nets on lanes of their own
set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
set track_y [dict create]
set next_y 0.8
foreach side {below above} {
    set track_end {}
    foreach item $order {
        set net [lindex $item 0]
        if {![dict exists $sides $net $side]} {continue}
        lassign [dict get $spans $net] a b
        if {$net in $wide} {
            dict set track_y $net,$side [expr {$next_y + 0.5}]
            set next_y [expr {$next_y + 1.8}]
            continue
        }
        set found -1
        for {set i 0} {$i < [llength $track_end]} {incr i} {
            lassign [lindex $track_end $i] y end
            if {$end + 1.0 < $a} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            lappend track_end [list $next_y $b]
            dict set track_y $net,$side $next_y
            set next_y [expr {$next_y + 0.7}]
        } else {
            set y [lindex $track_end $found 0]
            lset track_end $found [list $y $b]
            dict set track_y $net,$side $y
        }
    }
}
if {$next_y > $channel_top - 0.5} {
    error "the channel needs [format %.1f [expr {$next_y + 0.5}]] um, not $channel_top"
}

# risers, with the whole span of their net
foreach net [dict keys $sides] {
    if {[dict size [dict get $sides $net]] == 2} {
        lassign [dict get $spans $net] a b
        lappend terminals [list $net $a [dict get $track_y $net,below] $b [dict get $track_y $net,above] riser]
    }
}

# Stubs: narrow terminals first; an x is free when no stub of another net
# runs within 0.6 um of it over any common height
set stubs {}
set queue [lsort -real -index 0 [lmap t $terminals {list [expr {[lindex $t 3] - [lindex $t 1]}] $t}]]
foreach item $queue {
    lassign [lindex $item 1] net x1 y1 x2 y2 kind prefer
    if {$kind eq "riser"} {
        set lo [expr {$y1 - 0.25}]
        set hi [expr {$y2 + 0.25}]
        set yc $y1
        set ty $y2
        set side above
    } else {
        set side [expr {$y1 > 0 ? "above" : "below"}]
        set ty [dict get $track_y $net,$side]
        set yc [expr {round(($y1 + $y2) * 100.0) / 200.0}]
        set lo [expr {min($yc, $ty) - 0.25}]
        set hi [expr {max($yc, $ty) + 0.25}]
    }
    set margin [expr {$kind eq "m2" ? 0.15 : 0.0}]
    set a [expr {$x1 + $margin}]
    set b [expr {$x2 - $margin}]
    if {$b < $a} {
        set a [expr {($x1 + $x2) / 2.0}]
        set b $a
    }
    set centre [expr {($a + $b) / 2.0}]
    set steps [expr {int(($b - $a) / 0.05)}]
    set chosen ""
    for {set k 0} {$k <= $steps} {incr k} {
        switch $prefer {
            left {set x [expr {$a + $k * 0.05}]}
            right {set x [expr {$b - $k * 0.05}]}
            default {set x [expr {$centre + ($k + 1) / 2 * 0.05 * ($k % 2 ? 1 : -1)}]}
        }
        if {$x < $a - 1e-6 || $x > $b + 1e-6} {continue}
        set clear 1
        foreach s $stubs {
            lassign $s snet sx slo shi
            if {$slo >= $hi + 0.25 || $shi <= $lo - 0.25} {continue}
            set apart [expr {abs($sx - $x)}]
            if {$snet ne $net && $apart < 0.61} {
                set clear 0
                break
            }
            # stubs of one net either overlap or keep M3.b apart, so no notch
            if {$snet eq $net && $apart > 0.3 && $apart < 0.52} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set chosen [expr {round($x * 100.0) / 100.0}]
            break
        }
    }
    if {$chosen eq ""} {
        error "no free stub for $net at [format {%.2f %.2f %.2f %.2f} $x1 $x2 $y1 $y2]"
    }
    lappend stubs [list $net $chosen $lo $hi $yc $ty $kind $side]
}

foreach s $stubs {
    lassign $s net x lo hi yc ty kind side
    rect m3 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    if {$kind eq "m2"} {
        rect via2 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    }
    if {$kind eq "riser"} {
        rect via3 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
        lappend xs($net,below) $x
        lappend xs($net,above) $x
    } else {
        lappend xs($net,$side) $x
    }
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}
foreach key [dict keys $track_y] {
    lassign [split $key ,] net side
    set y [dict get $track_y $key]
    set half [expr {$net in $wide ? 0.6 : 0.2}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.3}]
    if {$net in $ports} {set x2 $port_end}
    if {$net eq "VSS"} {set x1 [expr {$ring_x1 + 0.1}]}
    rect m4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set track_x($key) [list $x1 $x2]
}

# VSS tracks down to the ring's left side
foreach side {below above} {
    set y [dict get $track_y VSS,$side]
    stack [expr {$ring_x1 + 0.2}] [expr {$y - 0.5}] [expr {$ring_x1 + 0.8}] [expr {$y + 0.5}] 1 4
}

# substrate ties between the NMOS bands, joined to the ring
foreach y $ties {
    tie $ring_x1 [expr {$y - 0.15}] [expr {$clamp_right + 2.0}] [expr {$y + 0.15}]
}
tie $ring_x1 [expr {$r_top - 0.15}] [expr {$clamp_right + 2.0}] [expr {$r_top + 0.15}]

# substrate tie ring around the whole cell, wide at the bottom and on the left
tie $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.0}]
tie $ring_x1 [expr {$ring_y2 - 0.5}] $ring_x2 $ring_y2
tie $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] $ring_y2
tie [expr {$ring_x2 - 0.5}] $ring_y1 $ring_x2 $ring_y2

# ports and the nets that the benches read
foreach net $ports {
    set key [lindex [lsort [dict keys $track_y $net,*]] end]
    set y [dict get $track_y $key]
    pin $net m4 [expr {$port_end - 1.0}] [expr {$y - 0.2}] $port_end [expr {$y + 0.2}]
}
pin VSS m1 [expr {$ring_x1 + 2.0}] [expr {$ring_y1 + 0.02}] [expr {$ring_x1 + 4.0}] [expr {$ring_y1 + 0.98}]
foreach net {nr start_source start_sense pgate ngate ncas pcas vddf} {
    set key [lindex [lsort [dict keys $track_y $net,*]] end]
    set y [dict get $track_y $key]
    lassign $track_x($key) x1 x2
    pin $net m4 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.6}] [expr {$y + 0.2}]
}

# one flat cell
load cgm_ref
flatten cgm_ref_flat
load cgm_ref_flat
cellname delete cgm_ref
cellname rename cgm_ref_flat cgm_ref
select top cell
puts "cgm_ref: [box width] x [box height]"
gds write $out_dir/cgm_ref.gds
quit -noprompt
