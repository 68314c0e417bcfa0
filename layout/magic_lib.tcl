# Magic drawing helpers shared by the layout scripts, all in um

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
