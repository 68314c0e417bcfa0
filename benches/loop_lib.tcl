# Arithmetic of the loops bench: netlist surgery, Tian probes, margins and states

namespace eval loop {
    # points a decade, first and last frequency
    variable sweep {20 1e3 1e11}
    variable error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector|Warning from checkvalid|IC on non-existent node|Undefined parameter|Unable to open|can't find|could not find}
}

proc loop::slurp {path} {
    if {![file readable $path]} {
        error "loops: no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc loop::spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc loop::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "loops: $what is not a finite number: '$text'"
    }
    return $text
}

# netlists

# Lines with SPICE continuations joined
proc loop::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Line span and ports of a subcircuit: {start end ports}
proc loop::subckt {lines name} {
    set start -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {$start >= 0} {
                error "loops: subcircuit $name is defined twice"
            }
            set start $index
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
        } elseif {$start >= 0 && ![info exists end] && [string tolower [lindex $words 0]] eq ".ends"} {
            set end $index
        }
        incr index
    }
    if {$start < 0 || ![info exists end]} {
        error "loops: no subcircuit $name"
    }
    list $start $end $ports
}

# Elements of a line span, each a dict of index, name, kind (nmos, pmos,
# resistor, instance or other), model and nodes. MOS nodes are d g s b.
proc loop::elements {lines start end} {
    set result {}
    for {set index $start} {$index <= $end} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set name [lindex $words 0]
        if {$name eq "" || [string index $name 0] in {* . $}} continue
        set kind other
        set model {}
        set nodes {}
        switch -- [string tolower [string index $name 0]] {
            x {
                set bare {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend bare $word
                }
                set model [string tolower [lindex $bare end]]
                set nodes [lrange $bare 0 end-1]
                if {[string match *nmos* $model] && [llength $nodes] == 4} {
                    set kind nmos
                } elseif {[string match *pmos* $model] && [llength $nodes] == 4} {
                    set kind pmos
                } elseif {[regexp {^(rppd|rsil|rhigh)$} $model]} {
                    set kind resistor
                    set nodes [lrange $nodes 0 1]
                } else {
                    set kind instance
                }
            }
            r {
                set kind resistor
                set nodes [lrange $words 1 2]
            }
        }
        lappend result [dict create index $index name $name kind $kind model $model nodes $nodes]
    }
    return $result
}

proc loop::drain_source {device} {
    lsort [list [lindex [dict get $device nodes] 0] [lindex [dict get $device nodes] 2]]
}

proc loop::gate {device} { lindex [dict get $device nodes] 1 }

# Transistors of one kind with channel nodes apart (no shorted dummy)
proc loop::transistors {elements kind} {
    set result {}
    foreach element $elements {
        if {[dict get $element kind] ne $kind} continue
        lassign [drain_source $element] a b
        if {$a ne $b} {
            lappend result $element
        }
    }
    return $result
}

# Only one gate net among a device's fingers
proc loop::one_gate {devices what} {
    if {[llength $devices] == 0} {
        error "loops: no $what"
    }
    set gates [lsort -unique [lmap device $devices {gate $device}]]
    if {[llength $gates] != 1} {
        error "loops: the $what has fingers on gates [join $gates {, }]"
    }
    return [lindex $gates 0]
}

# Pass device of a flipped follower on output net out: the PMOS fingers
# between out and another net whose gate is the far end of another PMOS on
# out (the input device). Returns {fingers gate}.
proc loop::follower_pass {elements out} {
    set pmos [transistors $elements pmos]
    set on_out {}
    foreach device $pmos {
        if {$out in [drain_source $device]} {
            lappend on_out $device
        }
    }
    set far {}
    foreach device $on_out {
        foreach node [drain_source $device] {
            if {$node ne $out} {
                dict set far $node [dict get $device name]
            }
        }
    }
    set fingers {}
    foreach device $on_out {
        set gate [gate $device]
        if {[dict exists $far $gate] && [dict get $far $gate] ne [dict get $device name]} {
            lappend fingers $device
        }
    }
    list $fingers [one_gate $fingers "pass device on $out"]
}

# K device of a beta multiplier: the NMOS fingers with a channel end on a
# resistor to vss, whose gate also drives an NMOS with its source on vss
# (the unit device). Returns {fingers gate}.
proc loop::beta_k {elements vss} {
    set degenerated {}
    foreach element $elements {
        if {[dict get $element kind] ne "resistor"} continue
        lassign [dict get $element nodes] a b
        if {$a eq $vss && $b ne $vss} {
            lappend degenerated $b
        } elseif {$b eq $vss && $a ne $vss} {
            lappend degenerated $a
        }
    }
    set nmos [transistors $elements nmos]
    set unit_gates {}
    foreach device $nmos {
        if {$vss in [drain_source $device]} {
            lappend unit_gates [gate $device]
        }
    }
    set fingers {}
    foreach device $nmos {
        lassign [drain_source $device] a b
        if {$vss ni [list $a $b] && ($a in $degenerated || $b in $degenerated)
                && [gate $device] in $unit_gates && [gate $device] ne $vss} {
            lappend fingers $device
        }
    }
    list $fingers [one_gate $fingers "K device over a resistor to $vss"]
}

# Replica diode under its cascode: M2r is the NMOS with gate vcas and a
# channel end on iref, and Mr the NMOS fingers with gate iref between M2r's
# far end and vss. Returns {fingers gate}.
proc loop::replica_diode {elements iref vcas vss} {
    set nmos [transistors $elements nmos]
    set middles {}
    foreach device $nmos {
        set ends [drain_source $device]
        if {[gate $device] eq $vcas && $iref in $ends} {
            lappend middles [lindex [lsearch -all -inline -not -exact $ends $iref] 0]
        }
    }
    set middles [lsort -unique $middles]
    if {[llength $middles] != 1} {
        error "loops: the replica's cascode on $iref under gate $vcas has [llength $middles] far ends"
    }
    set middle [lindex $middles 0]
    set fingers {}
    foreach device $nmos {
        if {[gate $device] eq $iref && [drain_source $device] eq [lsort [list $middle $vss]]} {
            lappend fingers $device
        }
    }
    list $fingers [one_gate $fingers "replica diode under $middle"]
}

# A net name not yet used in the span
proc loop::fresh_net {lines start end stem} {
    set used {}
    for {set index $start} {$index <= $end} {incr index} {
        foreach word [regexp -all -inline {\S+} [lindex $lines $index]] {
            dict set used [string tolower $word] 1
        }
    }
    set name $stem
    set count 0
    while {[dict exists $used [string tolower $name]]} {
        set name ${stem}_[incr count]
    }
    return $name
}

# The fingers' gates moved to a new net
proc loop::break_gates {lines fingers net} {
    foreach device $fingers {
        set index [dict get $device index]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset words 2 $net
        lset lines $index [join $words " "]
    }
    return $lines
}

# Tian probe
# (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
# stability", IEEE Circuits and Devices Magazine, 2001)

# Loop gain from the two runs of a probe whose voltage source runs from the
# driving side x to the gate side y (v(y) - v(x) = 1 V in the first run) and
# whose current source puts 1 A into x in the second: vx and vy from the
# first run, and from the second ip, the source's branch current (from y
# through the source to x). With Tv = -vx/vy and Ti = -(1 + ip)/ip,
# T = (Tv Ti - 1)/(Tv + Ti + 2), written here without the divisions by vy
# and ip, which vanish at a gate.
proc loop::tian {vx vy ip} {
    lassign $vx xr xi
    lassign $vy yr yi
    lassign $ip pr pi
    # numerator vx (1 + ip) - ip vy
    set nr [expr {$xr*(1 + $pr) - $xi*$pi - ($pr*$yr - $pi*$yi)}]
    set ni [expr {$xr*$pi + $xi*(1 + $pr) - ($pr*$yi + $pi*$yr)}]
    # denominator ip (vy - vx) - vy
    set dr [expr {$pr*($yr - $xr) - $pi*($yi - $xi) - $yr}]
    set di [expr {$pr*($yi - $xi) + $pi*($yr - $xr) - $yi}]
    set d [expr {$dr*$dr + $di*$di}]
    if {$d == 0} {
        error "loops: the probe's runs give no loop gain (zero denominator)"
    }
    list [expr {($nr*$dr + $ni*$di)/$d}] [expr {($ni*$dr - $nr*$di)/$d}]
}

# The probe's data file: frequency, then real and imaginary parts of vx, vy
# and ip. Returns rows of {f re im} of the loop gain.
proc loop::read_probe {path points} {
    set columns {frequency vx_re vx_im vy_re vy_im ip_re ip_im}
    if {![file readable $path]} {
        error "loops: no probe data $path"
    }
    set file [open $path]
    set header [regexp -all -inline {\S+} [gets $file]]
    if {$header ne $columns} {
        close $file
        error "loops: $path does not hold [join $columns {, }] (header '$header')"
    }
    set rows {}
    set previous 0
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            close $file
            error "loops: $path has a row of [llength $fields] fields"
        }
        foreach value $fields {
            number $value $path
        }
        lassign $fields f xr xi yr yi pr pi
        if {$f <= $previous} {
            close $file
            error "loops: $path is not in rising frequency at $f Hz"
        }
        set previous $f
        lappend rows [concat $f [tian [list $xr $xi] [list $yr $yi] [list $pr $pi]]]
    }
    close $file
    if {[llength $rows] != $points} {
        error "loops: $path holds [llength $rows] points, not $points"
    }
    return $rows
}

# Magnitude in dB and phase in degrees, unwrapped from the first point
proc loop::bode {rows} {
    set result {}
    set previous {}
    foreach row $rows {
        lassign $row f re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loops: the loop gain is zero at $f Hz"
        }
        set phase [expr {atan2($im, $re)*180/acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360*round(($phase - $previous)/360.0)}]
        }
        set previous $phase
        lappend result [list $f [expr {20*log10($magnitude)}] $phase]
    }
    return $result
}

# Margins of a negative loop. A loop whose gain stays below one over the
# whole sweep does not regulate: {regulates 0 dc_db ...}. Otherwise the
# phase margin is 180 degrees plus the phase at the unity-gain crossing
# (the least over all crossings, with the crossing's frequency), and the gain
# margin is -|T| in dB where the phase first reaches -180 degrees, both
# interpolated in log frequency. Where the phase never reaches -180 degrees
# within the sweep, -|T| at the sweep's top stands as a bound
# (gm_bound 1): the true margin is at least that, as long as the phase keeps
# above -180 degrees beyond the sweep.
proc loop::margins {rows} {
    if {[llength $rows] < 3} {
        error "loops: a loop gain needs at least three points"
    }
    set points [bode $rows]
    lassign [lindex $points 0] f0 db0 phase0
    if {abs($phase0) > 90} {
        error "loops: the loop is not negative at [format %.3g $f0] Hz (phase [format %.1f $phase0] degrees)"
    }
    set result [dict create dc_db $db0 regulates 0]
    set top [lindex $points end]
    if {[lindex $top 1] >= 0} {
        error "loops: the loop gain is still [format %.2f [lindex $top 1]] dB at the sweep's top"
    }

    set pm {}
    set ugf {}
    set gm {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a fa dba pha
        lassign $b fb dbb phb
        if {($dba >= 0) != ($dbb >= 0)} {
            set t [expr {$dba/($dba - $dbb)}]
            set phase [expr {$pha + $t*($phb - $pha)}]
            set margin [expr {180 + $phase}]
            if {$pm eq "" || $margin < $pm} {
                set pm $margin
                set ugf [expr {$fa*pow($fb/$fa, $t)}]
            }
        }
        if {$gm eq "" && $pha > -180 && $phb <= -180} {
            set t [expr {($pha + 180)/($pha - $phb)}]
            set gm [expr {-($dba + $t*($dbb - $dba))}]
        }
    }
    if {$pm eq ""} {
        if {$db0 >= 0} {
            error "loops: the loop gain has no unity-gain crossing"
        }
        dict set result peak_db [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
        return $result
    }
    dict set result regulates 1
    dict set result pm $pm
    dict set result ugf $ugf
    if {$gm eq ""} {
        dict set result gm [expr {-[lindex $top 1]}]
        dict set result gm_bound 1
    } else {
        dict set result gm $gm
        dict set result gm_bound 0
    }
    return $result
}

# Gain of a positive loop at the sweep's bottom, -T there, which must be
# real and positive to within 5 degrees; and the largest |T| in the sweep
proc loop::positive_gain {rows} {
    lassign [lindex $rows 0] f re im
    set phase [expr {atan2(-$im, -$re)*180/acos(-1)}]
    if {abs($phase) > 5} {
        error "loops: the positive loop's gain at [format %.3g $f] Hz is [format %.1f $phase] degrees off real"
    }
    set peak 0
    foreach row $rows {
        set peak [expr {max($peak, hypot([lindex $row 1], [lindex $row 2]))}]
    }
    dict create gain [expr {hypot($re, $im)}] peak $peak
}

# States

# The worst over the states a loop regulates in. states is a list of state
# name and margins (from loop::margins). Fails when a fallback state is named
# and the loop is railed both there and in another state but regulates in
# some state. A loop railed in every state has no phase margin; its gain
# margin is then the least distance of |T| below one over the states.
proc loop::select {states {fallback {}}} {
    set regulating {}
    set railed {}
    set pm {}
    set gm {}
    foreach {state margins} $states {
        if {![dict get $margins regulates]} {
            lappend railed $state
            continue
        }
        lappend regulating $state
        if {$pm eq "" || [dict get $margins pm] < $pm} {
            set pm [dict get $margins pm]
            set ugf [dict get $margins ugf]
            set pm_state $state
        }
        if {$gm eq "" || [dict get $margins gm] < $gm} {
            set gm [dict get $margins gm]
            set gm_state $state
        }
    }
    if {[llength $regulating] == 0} {
        if {[llength $railed] == 0} {
            error "loops: no state measured"
        }
        foreach {state margins} $states {
            set margin [expr {-[dict get $margins peak_db]}]
            if {$gm eq "" || $margin < $gm} {
                set gm $margin
                set gm_state $state
            }
        }
        return [dict create pm {} ugf {} gm $gm pm_state {} gm_state $gm_state \
            regulating {} railed $railed]
    }
    if {$fallback in $railed && [llength $railed] > 1} {
        error "loops: no unity-gain crossing in [join $railed {, }], the fallback state $fallback included"
    }
    dict create pm $pm ugf $ugf gm $gm pm_state $pm_state gm_state $gm_state \
        regulating $regulating railed $railed
}

# Figure lines of a loop: the worst, then each state's, then a line that
# names the states (not a figure)
proc loop::report {loop states {fallback {}}} {
    if {[catch {select $states $fallback} worst]} {
        error [regsub {^loops: } $worst "loops: $loop, "]
    }
    if {[llength [dict get $worst regulating]] == 0} {
        return [list "${loop}_gm_db = [format %.4g [dict get $worst gm]]" \
            "$loop: no unity-gain crossing in any state ([join [dict get $worst railed] {, }]), so no phase margin; the gain margin is the peak of |T| below one, in [dict get $worst gm_state]"]
    }
    set lines [list "${loop}_pm_deg = [format %.4g [dict get $worst pm]]" \
        "${loop}_gm_db = [format %.4g [dict get $worst gm]]" \
        "${loop}_ugf_mhz = [format %.4g [expr {[dict get $worst ugf]/1e6}]]"]
    foreach {state margins} $states {
        if {![dict get $margins regulates]} continue
        lappend lines "${loop}_pm_deg_$state = [format %.4g [dict get $margins pm]]" \
            "${loop}_gm_db_$state = [format %.4g [dict get $margins gm]]" \
            "${loop}_ugf_mhz_$state = [format %.4g [expr {[dict get $margins ugf]/1e6}]]"
    }
    set note "$loop: margins from [join [dict get $worst regulating] {, }] (phase margin from [dict get $worst pm_state], gain margin from [dict get $worst gm_state])"
    if {[llength [dict get $worst railed]]} {
        append note ", no unity-gain crossing in [join [dict get $worst railed] {, }]"
    }
    lappend lines $note
    foreach {state margins} $states {
        if {[dict get $margins regulates] && [dict get $margins gm_bound]} {
            lappend lines "$loop: the gain margin in $state is a bound, the phase stays above -180 degrees to the sweep's top"
        }
    }
    return $lines
}

# Decks and runs

# A deck that breaks a loop with a Tian probe from x (the driving side) to y
# (the gate side), prints the op figures (name and expression) and writes
# probe.dat from two .ac sweeps
proc loop::probe_deck {title includes circuit x y op_figures sweep} {
    lassign $sweep per_decade start stop
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines {*}[split [string trimright $circuit \n] \n]
    lappend lines "" "* Tian probe" "Vloop_probe $y $x dc 0 ac 1" "Iloop_probe 0 $x dc 0 ac 0" "" \
        ".control" "set num_threads=1" "op"
    foreach {name expression} $op_figures {
        lappend lines "let $name = $expression" \
            "let found = 0" "if length($name) = 1" "  let found = 1" "end" "if found = 0" \
            "  echo \"Error: no operating point figure $name\"" "  quit 1" "end" \
            "echo \"$name = \$&$name\""
    }
    lappend lines "" "* voltage injection, then current injection" \
        "ac dec $per_decade $start $stop" "set voltage_run = \"\$curplot\"" \
        "alter vloop_probe acmag=0" "alter iloop_probe acmag=1" \
        "ac dec $per_decade $start $stop" \
        "" "* each run must have injected what it should, and no more" \
        "let voltage_step = {\$voltage_run}.v($y) - {\$voltage_run}.v($x)" \
        "let current_step = v($y) - v($x)" \
        "let injected = 1" \
        "if vecmax(mag(voltage_step - 1)) gt 1e-9" "  let injected = 0" "end" \
        "if vecmax(mag(current_step)) gt 1e-9*(1 + vecmax(mag(v($x))))" "  let injected = 0" "end" \
        "if vecmax(mag(v($x))) eq 0" "  let injected = 0" "end" \
        "if injected = 0" "  echo \"Error: the probe's runs did not inject 1 V and then 1 A alone\"" "  quit 1" "end" \
        "let vx_re = real({\$voltage_run}.v($x))" "let vx_im = imag({\$voltage_run}.v($x))" \
        "let vy_re = real({\$voltage_run}.v($y))" "let vy_im = imag({\$voltage_run}.v($y))" \
        "let ip_re = real(i(vloop_probe))" "let ip_im = imag(i(vloop_probe))" \
        "let found = 0" \
        "if length(vx_re) + length(vy_re) + length(ip_re) = 3*length(frequency)" "  let found = 1" "end" \
        "if found = 0" "  echo \"Error: the probe's runs differ in length\"" "  quit 1" "end" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata probe.dat vx_re vx_im vy_re vy_im ip_re ip_im" ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# Points of an ac sweep of n a decade over whole decades
proc loop::sweep_points {sweep} {
    lassign $sweep per_decade start stop
    set decades [expr {log10(double($stop)/$start)}]
    if {abs($decades - round($decades)) > 1e-9} {
        error "loops: the sweep does not span whole decades"
    }
    expr {round($decades)*$per_decade + 1}
}

# ngspice on each folder's deck.sp side by side, one thread each; returns
# the logs, and fails when any run failed or logged an error
proc loop::run {folders} {
    set channels {}
    foreach folder $folders {
        set command "cd '$folder' && exec ngspice -b deck.sp > log.txt 2>&1"
        lappend channels $folder [open |[list sh -c $command] r]
    }
    set failed {}
    foreach {folder channel} $channels {
        read $channel
        if {[catch {close $channel}]} {
            lappend failed "[file tail $folder] (exit status)"
        }
    }
    set logs {}
    foreach folder $folders {
        set log [slurp [file join $folder log.txt]]
        if {[regexp -line $loop::error_pattern $log found]} {
            lappend failed "[file tail $folder] ([string trim $found])"
        }
        dict set logs $folder $log
    }
    if {[llength $failed]} {
        error "loops: ngspice failed in [join $failed {, }]"
    }
    return $logs
}

# The one value printed under a name in a log
proc loop::figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
    if {[llength $values] != 2} {
        error "loops: the run printed $name [expr {[llength $values]/2}] times"
    }
    number [lindex $values 1] $name
}

# Within a fraction of a reference, which must not be zero
proc loop::near {value reference fraction what} {
    if {$reference == 0 || abs($value/$reference - 1) > $fraction} {
        error "loops: $what is $value, not within [expr {100*$fraction}]% of $reference"
    }
    expr {abs($value/$reference - 1)}
}

# Waveform rows {time column...} from wrdata; the value of a column at a time,
# interpolated, and the row where a column is least from a time on
proc loop::read_waveforms {path columns} {
    if {![file readable $path]} {
        error "loops: no waveform $path"
    }
    set file [open $path]
    set header [regexp -all -inline {\S+} [gets $file]]
    if {$header ne [concat time $columns]} {
        close $file
        error "loops: $path does not hold time and [join $columns {, }] (header '$header')"
    }
    set rows {}
    while {[gets $file line] >= 0} {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns] + 1} {
            close $file
            error "loops: $path has a row of [llength $fields] fields"
        }
        foreach value $fields {
            number $value $path
        }
        lappend rows $fields
    }
    close $file
    if {[llength $rows] < 2} {
        error "loops: $path holds no waveform"
    }
    return $rows
}

proc loop::value_at {rows column time} {
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t == $time} {
            return [lindex $row $column]
        }
        if {$t > $time && $previous ne ""} {
            set share [expr {($time - [lindex $previous 0])/($t - [lindex $previous 0])}]
            return [expr {[lindex $previous $column] + $share*([lindex $row $column] - [lindex $previous $column])}]
        }
        if {$t > $time} break
        set previous $row
    }
    error "loops: the waveform does not cover [format %.4g $time] s"
}

proc loop::lowest {rows column from} {
    set best {}
    foreach row $rows {
        if {[lindex $row 0] < $from} continue
        if {$best eq "" || [lindex $row $column] < [lindex $best $column]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "loops: the waveform ends before [format %.4g $from] s"
    }
    return $best
}
