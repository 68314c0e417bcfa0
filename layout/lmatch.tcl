# lmatch layout (RP, CM, RO) from the kit's Magic generators, run from the project root

# sizes
set cm_side 19.2
set rp_w 2.0
set rp_l 5.0
set ro_w 2.0
set ro_l 7.4

set out_dir build/gds
file mkdir $out_dir

source layout/magic_lib.tcl

proc device {cell kind params x y {orient 0}} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    load lmatch
    place $cell $x $y $orient
}

# TopVia1 with TopMetal1 around it, on a Metal5 area drawn beforehand
proc top_via {x1 y1 x2 y2} {
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
}

# Half sizes of the generators' cells, from their drawings: the rppd end
# contact sits 0.24 um past the body, its guard ring 1.17 um past the body and
# 1.74 um from the axis, the cmim's Metal5 plate 0.6 um past the MIM and its
# TopMetal1 plate 0.2 um inside it
proc rppd_geometry {w l} {
    dict create end [expr {$l / 2.0 + 0.24}] guard_y [expr {$l / 2.0 + 1.17}] guard_x [expr {$w / 2.0 + 0.74}]
}
set rp [rppd_geometry $rp_w $rp_l]
set ro [rppd_geometry $ro_w $ro_l]
set cm_bottom [expr {$cm_side / 2.0 + 0.6}]
set cm_top [expr {$cm_side / 2.0 - 0.2}]

# floor plan: RP left of CM, RO right of it, the ring around all three
set ring 1.0
set gap 2.5
set rf_half 2.0
set rp_x [expr {$ring + 1.0 + [dict get $rp guard_x]}]
set cm_x [expr {$rp_x + [dict get $rp guard_x] + $gap + $cm_bottom}]
set ro_x [expr {$cm_x + $cm_bottom + $gap + [dict get $ro guard_x]}]
set width [expr {$ro_x + [dict get $ro guard_x] + 1.0 + $ring}]

# Each resistor's RF end meets its via stack 1.5 um past the guard ring,
# level with the middle of CM. RP with the VDD stack above that line, or RO
# below it, can reach further than CM does.
set stack_reach [expr {[dict get $rp guard_y] - [dict get $rp end] + 1.5}]
set above [expr {max($cm_bottom + 2.0, [dict get $rp end] + $stack_reach + [dict get $rp guard_y] + 2.6)}]
set below [expr {max($cm_bottom + 2.0, [dict get $ro end] + $stack_reach + [dict get $ro guard_y] + 1.0)}]
set cm_y [expr {$ring + $below}]
set height [expr {$cm_y + $above + $ring}]
set rp_y [expr {$cm_y + [dict get $rp end] + $stack_reach}]
set ro_y [expr {$cm_y - [dict get $ro end] - $stack_reach}]

load lmatch
box values 0 0 0 0

device rp rppd [list w $rp_w l $rp_l bar 0 guard 1 doports 0] $rp_x $rp_y
device ro rppd [list w $ro_w l $ro_l bar 0 guard 1 doports 0] $ro_x $ro_y
device cm cap_cmim [list w $cm_side l $cm_side doports 0] $cm_x $cm_y

# Resistor ends leave on Metal2 across their guard rings to a stack
proc end_stack {x y_end y_stack top} {
    rect m2 [expr {$x - 0.93}] [expr {min($y_end - 0.185, $y_stack)}] [expr {$x + 0.93}] [expr {max($y_end + 0.185, $y_stack)}]
    stack [expr {$x - 0.8}] [expr {$y_stack - 0.5}] [expr {$x + 0.8}] [expr {$y_stack + 0.5}] 2 $top
}

# D: RP's lower end up to TopMetal1, across to CM's top plate and out to the left edge
set rp_d [expr {$rp_y - [dict get $rp end]}]
end_stack $rp_x $rp_d $cm_y 5
top_via [expr {$rp_x - 0.7}] [expr {$cm_y - 0.4}] [expr {$rp_x + 0.7}] [expr {$cm_y + 0.4}]
rect m6 0 [expr {$cm_y - $rf_half}] [expr {$cm_x - $cm_top + 2.0}] [expr {$cm_y + $rf_half}]

# VDD: RP's upper end up to TopMetal1 and out to the left edge
set rp_vdd [expr {$rp_y + [dict get $rp end]}]
set vdd_y [expr {$rp_y + [dict get $rp guard_y] + 0.6}]
end_stack $rp_x $rp_vdd $vdd_y 5
top_via [expr {$rp_x - 0.7}] [expr {$vdd_y - 0.4}] [expr {$rp_x + 0.7}] [expr {$vdd_y + 0.4}]
rect m6 0 [expr {$vdd_y - 1.0}] [expr {$rp_x + 1.2}] [expr {$vdd_y + 1.0}]

# RFOUT: CM's bottom plate on Metal5 to RO's upper end and up to TopMetal1 at the right edge
set ro_rf [expr {$ro_y + [dict get $ro end]}]
end_stack $ro_x $ro_rf $cm_y 5
rect m5 [expr {$cm_x + $cm_bottom - 0.5}] [expr {$cm_y - $rf_half}] $width [expr {$cm_y + $rf_half}]
set out_via [expr {$width - $ring - 0.3}]
top_via [expr {$out_via - 2.6}] [expr {$cm_y - 1.4}] $out_via [expr {$cm_y + 1.4}]
rect m6 [expr {$out_via - 3.1}] [expr {$cm_y - $rf_half}] $width [expr {$cm_y + $rf_half}]

# RO's lower end straight onto its guard ring
set ro_vss [expr {$ro_y - [dict get $ro end]}]
rect m1 [expr {$ro_x - 0.49}] [expr {$ro_y - [dict get $ro guard_y] + 0.2}] [expr {$ro_x + 0.49}] [expr {$ro_vss + 0.1}]

# substrate tie ring, with both guard rings joined to it on Metal1
tie 0 0 $width $ring
tie 0 [expr {$height - $ring}] $width $height
tie 0 0 $ring $height
tie [expr {$width - $ring}] 0 $width $height
set rp_guard [expr {$rp_x - [dict get $rp guard_x] + 0.1}]
rect m1 0.5 [expr {$rp_y - 0.5}] [expr {$rp_guard + 0.3}] [expr {$rp_y + 0.5}]
set ro_guard [expr {$ro_y - [dict get $ro guard_y] + 0.1}]
rect m1 [expr {$ro_x - 0.5}] 0.5 [expr {$ro_x + 0.5}] [expr {$ro_guard + 0.2}]

# ports
pin D m6 0 [expr {$cm_y - $rf_half}] 1.5 [expr {$cm_y + $rf_half}]
pin VDD m6 0 [expr {$vdd_y - 1.0}] 1.5 [expr {$vdd_y + 1.0}]
pin RFOUT m6 [expr {$width - 1.5}] [expr {$cm_y - $rf_half}] $width [expr {$cm_y + $rf_half}]
pin VSS m1 2.0 0.02 4.0 [expr {$ring - 0.02}]

# one flat cell
load lmatch
flatten lmatch_flat
load lmatch_flat
cellname delete lmatch
cellname rename lmatch_flat lmatch
select top cell
puts "lmatch: [box width] x [box height]"
gds write $out_dir/lmatch.gds
quit -noprompt
