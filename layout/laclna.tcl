# laclna top level: the drawn cells, Cin, the decaps and XRdds in one tile, run from the project root

set gds_dir build/gds
set work build/macro_work
file mkdir $gds_dir $work

# tile, in um
set tile_w 516.0
set least_h 440.0
set ring_w 3.0
set margin 8.0
set cap_side 75.0
set cin_side 63.0
set plate_grow 0.6
set cap_gap 7.0
set decaps 10
set vdds_decaps 3
set rdds_w 8.0
set rdds_l 32.0
set rf_width 5.0
set core_gap 20.0
set channel 24.0

source layout/magic_lib.tcl

proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    load laclna
}

# Metal and via names from Metal1 (1) to TopMetal2 (7). Each via area is
# drawn inside its metals by the margin that Magic's cut rules need.
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}
set via_inset {0.05 0.05 0.05 0.05 0.4 0.05}
set via_least {0.3 0.3 0.3 0.3 0.62 1.9}

proc shrink {box by} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $by}] [expr {$y1 + $by}] [expr {$x2 - $by}] [expr {$y2 - $by}]
}

proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]
}

proc via {level box} {
    global vias via_least
    lassign $box x1 y1 x2 y2
    set least [lindex $via_least [expr {$level - 1}]]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "via [lindex $vias [expr {$level - 1}]] at $box is under $least um"
    }
    rect [lindex $vias [expr {$level - 1}]] {*}$box
}

# Via stack over one area from metal bottom to metal top
proc stack {box bottom top} {
    global metals via_inset
    for {set i $bottom} {$i <= $top} {incr i} {
        rect [lindex $metals [expr {$i - 1}]] {*}$box
    }
    for {set i $bottom} {$i < $top} {incr i} {
        via $i [shrink $box [lindex $via_inset [expr {$i - 1}]]]
    }
}

# cells, each read as drawn
gds readonly true
set cells {lna_core cgm_ref lmatch}
set access [dict create]
foreach cell $cells {
    set path $gds_dir/$cell.gds
    if {![file exists $path]} {
        error "laclna: $path is missing; build $cell's layout first"
    }
    exec python3 layout/macro_access.py $path $work/${cell}_access.tcl
    source $work/${cell}_access.tcl
    gds read $path
}

# own devices
set cin_plate [expr {$cin_side / 2.0 + $plate_grow}]
device macro_decap cap_cmim [list w $cap_side l $cap_side doports 0]
device macro_cin cap_cmim [list w $cin_side l $cin_side doports 0]
device macro_rdds rsil [list w $rdds_w l $rdds_l bar 0 guard 0 doports 0]
load laclna
box values 0 0 0 0

# Placement of a cell: origin, and 1 where it is mirrored left to right
set placed [dict create]
proc put {cell x y {mirror 0}} {
    global placed
    place $cell $x $y [expr {$mirror ? "h" : 0}]
    dict set placed $cell [list $x $y $mirror]
}

proc at {cell x y} {
    global placed
    lassign [dict get $placed $cell] ox oy mirror
    list [expr {$mirror ? $ox - $x : $ox + $x}] [expr {$oy + $y}]
}

proc cell_box {cell} {
    global access
    lassign [dict get $access $cell bbox] x1 y1 x2 y2
    lassign [at $cell $x1 $y1] ax1 ay1
    lassign [at $cell $x2 $y2] ax2 ay2
    list [expr {min($ax1, $ax2)}] $ay1 [expr {max($ax1, $ax2)}] $ay2
}

proc placed_box {cell box} {
    lassign $box x1 y1 x2 y2
    lassign [at $cell $x1 $y1] ax1 ay1
    lassign [at $cell $x2 $y2] ax2 ay2
    list [expr {min($ax1, $ax2)}] $ay1 [expr {max($ax1, $ax2)}] $ay2
}

# Spots of a cell's pin, in the macro's um: {level side x y via_box strap}
proc spots {cell pin} {
    global access metals
    if {![dict exists $access $cell pins $pin]} {
        error "laclna: $cell has no pin $pin"
    }
    set found {}
    foreach spot [dict get $access $cell pins $pin spots] {
        lassign $spot level side x y via_box strap
        lassign [at $cell $x $y] ax ay
        set box [placed_box $cell $via_box]
        set strap [expr {$strap eq "" ? "" : [placed_box $cell $strap]}]
        lappend found [list [expr {[lsearch $metals $level] + 1}] $side $ax $ay $box $strap]
    }
    return $found
}

# Top-level wires drawn before the stacks, which no stack may touch. Those
# on the input side and on D also keep fill away.
set reserved {}
set quiet {}
proc reserve {x1 y1 x2 y2 {fill 0}} {
    global reserved quiet
    lappend reserved [list $x1 $y1 $x2 $y2]
    if {!$fill} {lappend quiet [list $x1 $y1 $x2 $y2]}
}

proc free_of_reserved {x y side} {
    global reserved
    set h [expr {$side / 2.0 + 2.5}]
    foreach box $reserved {
        lassign $box x1 y1 x2 y2
        if {$x - $h < $x2 && $x1 < $x + $h && $y - $h < $y2 && $y1 < $y + $h} {return 0}
    }
    return 1
}

# The spot nearest a point, among those with at least a share of the best
# via area and clear of the top-level wires
proc nearest {cell pin x y} {
    set best ""
    set area 0.0
    foreach spot [spots $cell $pin] {
        lassign [lindex $spot 4] x1 y1 x2 y2
        set area [expr {max($area, ($x2 - $x1) * ($y2 - $y1))}]
    }
    foreach spot [spots $cell $pin] {
        lassign $spot level side sx sy box strap
        lassign $box x1 y1 x2 y2
        if {($x2 - $x1) * ($y2 - $y1) < 0.2 * $area} {continue}
        # a smaller stack on the same spot where the full one meets a wire
        foreach smaller {8.0 6.0 4.0 3.0 2.2} {
            if {$smaller > $side} {continue}
            set h [expr {$smaller / 2.0}]
            set cut [overlap $box [list [expr {$sx - $h}] [expr {$sy - $h}] [expr {$sx + $h}] [expr {$sy + $h}]]]
            lassign $cut cx1 cy1 cx2 cy2
            set i [expr {min($level, 6) - 1}]
            set least [expr {[lindex $::via_least $i] + 2 * [lindex $::via_inset $i]}]
            if {$cx2 - $cx1 < $least - 1e-6 || $cy2 - $cy1 < $least - 1e-6} {continue}
            if {![free_of_reserved $sx $sy $smaller]} {continue}
            set distance [expr {hypot($sx - $x, $sy - $y)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance [list $level $smaller $sx $sy [expr {$strap eq "" ? $cut : $box}] $strap]]
            }
            break
        }
    }
    if {$best eq ""} {
        error "laclna: no spot of $cell $pin is clear of the top-level wires"
    }
    return [lindex $best 1]
}

# Via stack from a spot up to TopMetal2 (or only to top); returns the
# TopMetal1 and TopMetal2 pads. Pads are the spot's side, TopMetal2 a little
# smaller, so routes beside it keep their spacing.
proc rise {spot {top 7}} {
    global metals via_inset
    lassign $spot level side x y via_box strap
    set h [expr {$side / 2.0}]
    set pad [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    set top_h [expr {max(1.1, $h - 1.0)}]
    set top_pad [list [expr {$x - $top_h}] [expr {$y - $top_h}] [expr {$x + $top_h}] [expr {$y + $top_h}]]
    if {$strap ne ""} {
        rect [lindex $metals [expr {$level - 1}]] {*}$strap
        rect [lindex $metals [expr {$level - 1}]] {*}$pad
        set via_box $pad
    }
    if {$level == 7} {
        return [list $pad $pad]
    }
    rect [lindex $metals [expr {$level - 1}]] {*}$via_box
    for {set i [expr {$level + 1}]} {$i <= 6} {incr i} {
        rect [lindex $metals [expr {$i - 1}]] {*}$pad
    }
    if {$top == 7} {
        rect m7 {*}$top_pad
    }
    set upper [expr {$level == 6 ? $top_pad : $pad}]
    via $level [shrink [overlap $via_box $upper] [lindex $via_inset [expr {$level - 1}]]]
    for {set i [expr {$level + 1}]} {$i <= 5} {incr i} {
        via $i [shrink $pad [lindex $via_inset [expr {$i - 1}]]]
    }
    if {$level < 6 && $top == 7} {
        via 6 [shrink $top_pad 0.05]
    }
    return [list $pad $top_pad]
}

# Pieces of each net for the router: {group layer box}
set terms [dict create]
proc term {net group layer box} {
    global terms
    dict lappend terms $net [list $group $layer $box]
}

proc rise_term {net group spot} {
    lassign [rise $spot] pad top_pad
    term $net $group m7 $top_pad
    if {[lindex $spot 0] < 6} {
        term $net $group m6 $pad
    } elseif {[lindex $spot 0] == 6 && [lindex $spot 5] eq ""} {
        term $net $group m6 [lindex $spot 4]
    }
    return $top_pad
}

# Pins on TopMetal2 at the tile's edges
proc pin {name use x1 y1 x2 y2} {
    rect m7 $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m7
    port make
    port use $use
    port class inout
}

# Bottom band: Cin at the left, the core mirrored so that its S and D spines
# face lmatch, lmatch right of the core with its D pin level with the core's
# upper D spot
set inner [expr {$ring_w + 1.0 + $margin}]
set cin_x [expr {$inner + $cin_plate}]
lassign [dict get $access lna_core bbox] core_x1 core_y1 core_x2 core_y2
set core_bottom 18.0
set core_left [expr {$cin_x + $cin_plate + $core_gap}]
set core_ox [expr {$core_left + $core_x2}]
set core_oy [expr {$core_bottom - $core_y1}]
put lna_core $core_ox $core_oy 1
lassign [cell_box lna_core] cx1 cy1 cx2 cy2
set cin_y [expr {max($inner + $cin_plate + 6.0, ($cy1 + $cy2) / 2.0 - 8.0)}]
place macro_cin $cin_x $cin_y

set d_spot [nearest lna_core D $cx2 $cy2]
set d_y [lindex $d_spot 3]
lassign [dict get $access lmatch bbox] match_x1 match_y1 match_x2 match_y2
lassign [dict get $access lmatch pins D label] match_dx match_dy
set match_ox [expr {$cx2 + $core_gap - $match_x1}]
put lmatch $match_ox [expr {$d_y - $match_dy}]
lassign [cell_box lmatch] mx1 my1 mx2 my2

# cgm_ref above the core, over a routing channel
lassign [dict get $access cgm_ref bbox] ref_x1 ref_y1 ref_x2 ref_y2
put cgm_ref [expr {$inner - $ref_x1}] [expr {max($cy2, $my2) + $channel - $ref_y1}]
lassign [cell_box cgm_ref] rx1 ry1 rx2 ry2
if {$rx2 > $tile_w - $inner} {
    error "laclna: cgm_ref ([expr {$rx2 - $rx1}] by [expr {$ry2 - $ry1}] um) does not fit the tile"
}

# RF paths. RFIN comes in on TopMetal1 onto Cin's top plate; Cin's bottom
# plate (LG) leaves through a Metal5 tab and a stack down to its pin.
set bus_top 9.5
set bus_y2 5.5
set cin_top [list [expr {$cin_x - $cin_side / 2.0 + 0.2}] [expr {$cin_y - $cin_side / 2.0 + 0.2}] \
    [expr {$cin_x + $cin_side / 2.0 - 0.2}] [expr {$cin_y + $cin_side / 2.0 - 0.2}]]
set rf_half [expr {$rf_width / 2.0}]
rect m6 0.0 [expr {$cin_y - 2 * $rf_half}] [expr {[lindex $cin_top 0] + 4.0}] [expr {$cin_y + 2 * $rf_half}]
rect m7 0.0 [expr {$cin_y - 2 * $rf_half}] 8.0 [expr {$cin_y + 2 * $rf_half}]
via 6 [list 0.5 [expr {$cin_y - 2 * $rf_half + 0.5}] 7.5 [expr {$cin_y + 2 * $rf_half - 0.5}]]
pin RFIN signal 0.0 [expr {$cin_y - 2 * $rf_half}] 8.0 [expr {$cin_y + 2 * $rf_half}]

set cin_bottom [expr {$cin_y - $cin_plate}]
set lg_x $cin_x
rect m5 [expr {$lg_x - 6.0}] [expr {$bus_top + 3.3}] [expr {$lg_x + 6.0}] [expr {$cin_bottom + 0.5}]
stack [list [expr {$lg_x - 6.0}] [expr {$bus_top + 3.3}] [expr {$lg_x + 6.0}] [expr {$cin_bottom - 2.0}]] 5 7
rect m7 [expr {$lg_x - $rf_half}] 0.0 [expr {$lg_x + $rf_half}] [expr {$cin_bottom - 2.0}]
pin LG signal [expr {$lg_x - $rf_half}] 0.0 [expr {$lg_x + $rf_half}] 8.0

# G and S straight down from the core to their pins, D over to lmatch on
# TopMetal1 and down to its pin between the core and lmatch
set g_spot [nearest lna_core G [expr {$cx2 - 20.0}] $cy1]
set s_spot [nearest lna_core S [expr {$cx2}] $cy1]
foreach {net spot} [list G $g_spot S $s_spot] {
    lassign [rise $spot] pad top_pad
    set x [lindex $spot 2]
    rect m7 [expr {$x - $rf_half}] 0.0 [expr {$x + $rf_half}] [lindex $top_pad 3]
    reserve [expr {$x - $rf_half}] 0.0 [expr {$x + $rf_half}] [lindex $top_pad 1]
    pin $net signal [expr {$x - $rf_half}] 0.0 [expr {$x + $rf_half}] 8.0
}
set s_x [lindex $s_spot 2]

lassign [rise $d_spot 6] d_pad
set match_d_x [expr {$mx1 + 1.5}]
rect m6 [lindex $d_pad 0] [expr {$d_y - 2.0}] $match_d_x [expr {$d_y + 2.0}]
reserve [lindex $d_pad 0] [expr {$d_y - 2.0}] $match_d_x [expr {$d_y + 2.0}]
set d_x [expr {($cx2 + $mx1) / 2.0}]
rect m7 [expr {$d_x - $rf_half}] 0.0 [expr {$d_x + $rf_half}] [expr {$d_y + 2.0}]
reserve [expr {$d_x - $rf_half}] 0.0 [expr {$d_x + $rf_half}] [expr {$d_y + 2.0}]
via 6 [list [expr {$d_x - $rf_half + 0.05}] [expr {$d_y - 1.95}] [expr {$d_x + $rf_half - 0.05}] [expr {$d_y + 1.95}]]
pin D signal [expr {$d_x - $rf_half}] 0.0 [expr {$d_x + $rf_half}] 8.0

# RFOUT from lmatch's right edge to the tile's right edge on TopMetal1
lassign [dict get $access lmatch pins RFOUT label] match_ox2 match_oy2
lassign [at lmatch $match_ox2 $match_oy2] rfout_x rfout_y
rect m6 [expr {$mx2 - 1.5}] [expr {$rfout_y - 2 * $rf_half}] $tile_w [expr {$rfout_y + 2 * $rf_half}]
reserve [expr {$mx2 - 1.5}] [expr {$rfout_y - 2 * $rf_half}] $tile_w [expr {$rfout_y + 2 * $rf_half}] 1
rect m7 [expr {$tile_w - 8.0}] [expr {$rfout_y - 2 * $rf_half}] $tile_w [expr {$rfout_y + 2 * $rf_half}]
via 6 [list [expr {$tile_w - 7.5}] [expr {$rfout_y - 2 * $rf_half + 0.5}] [expr {$tile_w - 0.5}] [expr {$rfout_y + 2 * $rf_half - 0.5}]]
pin RFOUT signal [expr {$tile_w - 8.0}] [expr {$rfout_y - 2 * $rf_half}] $tile_w [expr {$rfout_y + 2 * $rf_half}]

# XRdds upright right of lmatch, under the RFOUT path
set rdds_x [expr {$mx2 + 14.0}]
set rdds_y [expr {$bus_top + 12.0 + $rdds_l / 2.0 + 8.0}]
set rdds_keep [list [expr {$rdds_x - 12.0}] [expr {$rdds_y - $rdds_l / 2.0 - 16.0}] [expr {$rdds_x + 12.0}] [expr {$rdds_y + $rdds_l / 2.0 + 16.0}]]

# Decap slots, right of cgm_ref and of lmatch and above cgm_ref, kept off
# the cells, the RF paths and the channel. Each slot is a Metal5 plate with
# its VSS stack on the left, and slots keep cap_gap between their plates.
# Rows are tried from the bottom, from the top and from cgm_ref's top edge,
# columns from both sides and from cgm_ref's right edge.
set pitch [expr {$cap_side + 2 * $plate_grow + $cap_gap}]
set size [expr {$cap_side + 2 * $plate_grow}]
set stack_room 6.0

proc clear {box boxes} {
    lassign $box x1 y1 x2 y2
    foreach other $boxes {
        lassign $other ox1 oy1 ox2 oy2
        if {$x1 < $ox2 && $ox1 < $x2 && $y1 < $oy2 && $oy1 < $y2} {return 0}
    }
    return 1
}

proc decap_slots {tile_h} {
    global tile_w inner bus_top size pitch cap_gap stack_room rf_half rfout_y rdds_keep
    global cx1 cx2 cy2 rx1 ry1 rx2 ry2 mx1 mx2 my2 cin_x cin_plate
    set keep [list \
        [list [expr {$cx1 - 3.0}] 0.0 [expr {$cx2 + 3.0}] [expr {$ry1 + 1.0}]] \
        [list 0.0 0.0 [expr {$cin_x + $cin_plate + 3.0}] [expr {$ry1 + 1.0}]] \
        [list [expr {$rx1 - 3.0}] [expr {$ry1 - 3.0}] [expr {$rx2 + 3.0}] [expr {$ry2 + 3.0}]] \
        [list [expr {$mx1 - 14.0}] 0.0 [expr {$mx2 + 3.0}] [expr {$my2 + 3.0}]] \
        [list [expr {$mx2 - 2.0}] [expr {$rfout_y - 2 * $rf_half - 2.5}] $tile_w [expr {$rfout_y + 2 * $rf_half + 2.5}]] \
        [list 0.0 0.0 $tile_w [expr {$bus_top + 3.0}]] \
        [list 0.0 0.0 $inner $tile_h] [list [expr {$tile_w - $inner}] 0.0 $tile_w $tile_h] \
        [list 0.0 [expr {$tile_h - $inner}] $tile_w $tile_h] $rdds_keep]
    set low_x [expr {$inner + $stack_room}]
    set high_x [expr {$tile_w - $inner}]
    set low_y [expr {$bus_top + 3.0}]
    set high_y [expr {$tile_h - $inner}]
    set rows {}
    set columns {}
    foreach start [list $low_y [expr {$ry2 + 3.0}]] {
        for {set y $start} {$y + $size <= $high_y} {set y [expr {$y + $pitch}]} {lappend rows $y}
    }
    for {set y [expr {$high_y - $size}]} {$y >= $low_y} {set y [expr {$y - $pitch}]} {lappend rows $y}
    for {set x [expr {$high_x - $size}]} {$x >= $low_x} {set x [expr {$x - $pitch}]} {lappend columns $x}
    foreach start [list $low_x [expr {$rx2 + 3.0 + $stack_room}]] {
        for {set x $start} {$x + $size <= $high_x} {set x [expr {$x + $pitch}]} {lappend columns $x}
    }
    set slots {}
    foreach y [lsort -real -unique $rows] {
        foreach x $columns {
            set reach [list [expr {$x - $stack_room}] $y [expr {$x + $size}] [expr {$y + $size}]]
            set apart [list [expr {$x - $cap_gap + 0.1}] [expr {$y - $cap_gap + 0.1}] \
                [expr {$x + $size + $cap_gap - 0.1}] [expr {$y + $size + $cap_gap - 0.1}]]
            if {[clear $reach $keep] && [clear $apart $slots]} {
                lappend slots [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
            }
        }
    }
    return $slots
}

# the tile grows in height until every decap has a slot
set tile_h $least_h
while {[llength [set slots [decap_slots $tile_h]]] < $decaps + $vdds_decaps} {
    if {$tile_h > 2 * $least_h} {
        error "laclna: room for [llength $slots] decaps in $tile_w by $tile_h um, [expr {$decaps + $vdds_decaps}] wanted"
    }
    set tile_h [expr {$tile_h + 2.0}]
}
puts "laclna: tile $tile_w by $tile_h um, [llength $slots] decap slots"

# Substrate tie ring around the tile, and a TopMetal1 VSS bus over its
# bottom side that the core's ring joins. The bus is kept narrow because
# VSS's TopMetal1, over the gates of MR's two dummies, is what the kit's
# antenna rule Ant.e counts.
tie 1.0 1.0 [expr {$tile_w - 1.0}] [expr {1.0 + $ring_w}]
tie 1.0 [expr {$tile_h - 1.0 - $ring_w}] [expr {$tile_w - 1.0}] [expr {$tile_h - 1.0}]
tie 1.0 1.0 [expr {1.0 + $ring_w}] [expr {$tile_h - 1.0}]
tie [expr {$tile_w - 1.0 - $ring_w}] 1.0 [expr {$tile_w - 1.0}] [expr {$tile_h - 1.0}]
rect m6 [expr {1.0 + $ring_w + 1.0}] 1.2 [expr {$tile_w - 5.0}] $bus_y2
for {set x 12.0} {$x < $tile_w - 20.0} {set x [expr {$x + 40.0}]} {
    stack [list $x 1.3 [expr {$x + 8.0}] [expr {$ring_w + 0.7}]] 1 6
}

# the core's ring down to the bus at the spots on its bottom side
foreach spot [spots lna_core VSS] {
    lassign $spot level side x y
    if {$level == 1 && $y < $cy1 + 1.0} {
        lassign [rise $spot 6] pad
        rect m6 [lindex $pad 0] [expr {$bus_y2 - 1.0}] [lindex $pad 2] [lindex $pad 1]
    }
}

# VSS pins beside RFIN and RFOUT, each on a stack down to the ring, and
# beside S for Ls, on the bus
set pin_h 10.0
foreach offset {-20.0 20.0} {
    set y [expr {$cin_y + $offset}]
    set box [list 0.0 [expr {$y - $pin_h / 2.0}] 8.0 [expr {$y + $pin_h / 2.0}]]
    pin VSS ground {*}$box
    stack [list 1.3 [lindex $box 1] [expr {$ring_w + 0.7}] [lindex $box 3]] 1 7
    term VSS ring_left$offset m7 $box
    set y [expr {$rfout_y + $offset}]
    set box [list [expr {$tile_w - 8.0}] [expr {$y - $pin_h / 2.0}] $tile_w [expr {$y + $pin_h / 2.0}]]
    pin VSS ground {*}$box
    stack [list [expr {$tile_w - $ring_w - 0.7}] [lindex $box 1] [expr {$tile_w - 1.3}] [lindex $box 3]] 1 7
    term VSS ring_right$offset m7 $box
}
set ls_x [expr {$s_x + 12.0}]
pin VSS ground [expr {$ls_x - $rf_half}] 0.0 [expr {$ls_x + $rf_half}] 8.0
via 6 [list [expr {$ls_x - $rf_half + 0.05}] 1.3 [expr {$ls_x + $rf_half - 0.05}] [expr {$bus_y2 - 0.1}]]
rect m6 [expr {$ls_x - $rf_half}] 1.2 [expr {$ls_x + $rf_half}] $bus_y2
term VSS bus m6 [list [expr {1.0 + $ring_w + 1.0}] 1.2 [expr {$tile_w - 5.0}] $bus_y2]

# decaps, the VDDS ones in the slots nearest XRdds
set by_distance [lsort -real -index 0 [lmap slot $slots {
    list [expr {hypot(([lindex $slot 0] + [lindex $slot 2]) / 2.0 - $rdds_x, ([lindex $slot 1] + [lindex $slot 3]) / 2.0 - $rdds_y)}] $slot
}]]
set vdds_slots [lmap pair [lrange $by_distance 0 [expr {$vdds_decaps - 1}]] {lindex $pair 1}]
set vdd_slots {}
foreach pair [lrange $by_distance $vdds_decaps end] {
    if {[llength $vdd_slots] < $decaps} {lappend vdd_slots [lindex $pair 1]}
}
set index 0
foreach net {VDDS VDD} list [list $vdds_slots $vdd_slots] {
    foreach slot $list {
        lassign $slot x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        place macro_decap $x $y
        set top_plate [list [expr {$x - $cap_side / 2.0 + 0.2}] [expr {$y - $cap_side / 2.0 + 0.2}] \
            [expr {$x + $cap_side / 2.0 - 0.2}] [expr {$y + $cap_side / 2.0 - 0.2}]]
        term $net cap$index m6 $top_plate

        # bottom plate to VSS through a stack in the gap on its left
        set tab [list [expr {$x1 - $cap_gap / 2.0 - 2.0}] [expr {$y - 4.0}] [expr {$x1 + 0.5}] [expr {$y + 4.0}]]
        rect m5 {*}$tab
        set column [list [expr {$x1 - $cap_gap / 2.0 - 2.0}] [expr {$y - 4.0}] [expr {$x1 - $cap_gap / 2.0 + 2.0}] [expr {$y + 4.0}]]
        stack $column 5 7
        term VSS plate$index m7 $column
        incr index
    }
}

# XRdds: each end on a Metal2 tab past the body and up to TopMetal2. It has
# no guard ring, whose pSD would come within 0.31 um of EXTBlock (EXTB.c).
place macro_rdds $rdds_x $rdds_y
set rdds_half [expr {$rdds_w / 2.0}]
set end_y [expr {$rdds_l / 2.0 + 0.1}]
foreach {net sign} {VDD 1 VDDS -1} {
    set inner_y [expr {$rdds_y + $sign * ($end_y - 0.6)}]
    set outer_y [expr {$rdds_y + $sign * ($end_y + 7.0)}]
    rect m2 [expr {$rdds_x - $rdds_half + 0.1}] [expr {min($inner_y, $outer_y)}] [expr {$rdds_x + $rdds_half - 0.1}] [expr {max($inner_y, $outer_y)}]
    set column [list [expr {$rdds_x - 3.0}] [expr {min($outer_y, $outer_y - $sign * 6.0)}] [expr {$rdds_x + 3.0}] [expr {max($outer_y, $outer_y - $sign * 6.0)}]]
    stack $column 2 7
    term $net rdds m7 $column
    term $net rdds m6 $column
}

# cell pins for the router, each on a stack at the cell's spot nearest the other end
proc cell_term {net cell pin x y} {
    rise_term $net $cell [nearest $cell $pin $x $y]
}
set ref_mid_x [expr {($rx1 + $rx2) / 2.0}]
foreach net {IREF VCAS VSTEER} {
    cell_term $net lna_core $net $ref_mid_x $ry1
    cell_term $net cgm_ref $net [expr {($cx1 + $cx2) / 2.0}] $cy2
}
cell_term EN lna_core EN $cx1 $cy2
cell_term EN cgm_ref EN $cx1 $ry1
set gain_spot [nearest lna_core GAIN_HI $cx1 $cy2]
rise_term GAIN_HI lna_core $gain_spot
cell_term VDD lna_core VDD $cx1 $cy2
cell_term VDD cgm_ref VDD $rx2 $ry1
cell_term VDD lmatch VDD $mx1 $my2
cell_term VDDS lna_core VDDS $cx1 $cy2
cell_term VSS cgm_ref VSS $rx2 $ry1
cell_term VSS lmatch VSS $mx2 $my1

# Antenna diode DGAIN on GAIN_HI, P+ in a well of its own, on the free side
# of GAIN_HI's stack where it comes down to the core and joined to the core's
# Metal2 under the stack. GAIN_HI reaches only the core's inverter gates, and
# its route from the tile's edge is far over the kit's antenna ratio without
# a diode. The well is tied over Metal3 to the inverter's VDD beside the
# stack. The anode contact gets 0.05 um more Metal1 (M1.c1) and a Via1.
device macro_antenna dpantenna {w 0.45 l 0.45 doports 0}
lassign $gain_spot -> side gain_x gain_y gain_box
set diode_x [expr {$gain_x + $side / 2.0 + 2.6}]
place macro_antenna $diode_x $gain_y
rect m1 [expr {$diode_x - 0.255}] [expr {$gain_y - 0.205}] [expr {$diode_x + 0.255}] [expr {$gain_y + 0.205}]
via 1 [list [expr {$diode_x - 0.15}] [expr {$gain_y - 0.15}] [expr {$diode_x + 0.15}] [expr {$gain_y + 0.15}]]
rect m2 [expr {[lindex $gain_box 2] - 0.3}] [expr {$gain_y - 0.2}] [expr {$diode_x + 0.2}] [expr {$gain_y + 0.2}]

set vdd_box ""
foreach spot [spots lna_core VDD] {
    lassign $spot level -> x y box
    if {$level == 3 && hypot($x - $gain_x, $y - $gain_y) < 6.0} {set vdd_box $box}
}
if {$vdd_box eq ""} {
    error "laclna: no VDD Metal3 beside GAIN_HI's stack for DGAIN's well"
}
set vdd_y [lindex $vdd_box 3]
rect m1 [expr {$diode_x - 0.4}] [expr {$gain_y + 0.505}] [expr {$diode_x + 0.4}] [expr {$gain_y + 1.25}]
via 1 [list [expr {$diode_x - 0.15}] [expr {$gain_y + 0.75}] [expr {$diode_x + 0.15}] [expr {$gain_y + 1.05}]]
rect m2 [expr {$diode_x - 0.2}] [expr {$gain_y + 0.7}] [expr {$diode_x + 0.2}] $vdd_y
via 2 [list [expr {$diode_x - 0.15}] [expr {$vdd_y - 0.4}] [expr {$diode_x + 0.15}] [expr {$vdd_y - 0.1}]]
rect m3 [lindex $vdd_box 0] [expr {$vdd_y - 0.5}] [expr {$diode_x + 0.2}] $vdd_y

# control and supply pins: GAIN_HI and EN on the left edge at the channel,
# VDD beside D at the bottom edge for Ld, VDD and VSS on the top edge
set channel_y [expr {max($cy2, $my2) + $channel / 2.0}]
foreach {net offset} {GAIN_HI -6.0 EN 6.0} {
    set box [list 0.0 [expr {$channel_y + $offset - 2.0}] 8.0 [expr {$channel_y + $offset + 2.0}]]
    pin $net signal {*}$box
    term $net pin m7 $box
}
set ld_x [expr {$d_x + 12.0}]
set box [list [expr {$ld_x - $rf_half}] 0.0 [expr {$ld_x + $rf_half}] 8.0]
pin VDD power {*}$box
rect m7 [lindex $box 0] 0.0 [lindex $box 2] [expr {$bus_top + 6.0}]
term VDD pin_bottom m7 [list [lindex $box 0] [expr {$bus_top + 2.0}] [lindex $box 2] [expr {$bus_top + 6.0}]]
set box [list [expr {$tile_w / 2.0 - 20.0}] [expr {$tile_h - 8.0}] [expr {$tile_w / 2.0 - 10.0}] $tile_h]
pin VDD power {*}$box
term VDD pin_top m7 $box
set box [list [expr {$tile_w / 2.0 + 10.0}] [expr {$tile_h - 8.0}] [expr {$tile_w / 2.0 + 20.0}] $tile_h]
pin VSS ground {*}$box
stack [list [lindex $box 0] [expr {$tile_h - $ring_w - 0.7}] [lindex $box 2] [expr {$tile_h - 1.3}]] 1 7
term VSS ring_top m7 $box

# Fill keep-outs for layout/macro_fill.py: the core, Cin, lmatch, XRdds and
# the RF wires but RFOUT's, whose 50 ohms the fill does not load. Metal fill
# over XRdds made Magic extract it 1.6 um wide.
set file [open $work/keepouts.txt w]
puts $file "tile $tile_w $tile_h"
foreach box [concat [list [cell_box lna_core] [cell_box lmatch] \
        [list [expr {$cin_x - $cin_plate}] [expr {$cin_y - $cin_plate}] [expr {$cin_x + $cin_plate}] [expr {$cin_y + $cin_plate}]] \
        [list 0.0 [expr {$cin_y - 2 * $rf_half}] [expr {$cin_x - $cin_plate}] [expr {$cin_y + 2 * $rf_half}]] \
        [list [expr {$lg_x - 6.0}] 0.0 [expr {$lg_x + 6.0}] $cin_bottom] $rdds_keep] $quiet] {
    lassign $box x1 y1 x2 y2
    puts $file [format "keep %.3f %.3f %.3f %.3f" [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]]
}
close $file

# routes
set order {IREF VCAS VSTEER EN GAIN_HI VDDS VDD VSS}
set file [open $work/nets.txt w]
puts $file "tile $tile_w $tile_h"
foreach net $order {
    puts $file "net $net"
    foreach piece [dict get $terms $net] {
        lassign $piece group layer box
        puts $file "term $group $layer [join $box]"
    }
}
close $file
select top cell
gds write $work/placed.gds
puts [exec python3 layout/macro_route.py $work/placed.gds laclna $work/nets.txt $work/routes.tcl]
proc via6 {x1 y1 x2 y2} {
    rect m6 $x1 $y1 $x2 $y2
    rect m7 $x1 $y1 $x2 $y2
    via 6 [shrink [list $x1 $y1 $x2 $y2] 0.05]
}
source $work/routes.tcl

select top cell
puts "laclna: [box width] x [box height]"
gds write $gds_dir/laclna.gds

# abstract: pins on TopMetal2, everything else obstruction
file mkdir build/lef
lef write build/lef/laclna.lef -hide
quit -noprompt
