# Mismatch statistics from the rows of a signoff values.csv

proc mean {values} {
    if {[llength $values] == 0} {error "stats: no values"}
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sample standard deviation
proc sigma {values} {
    set count [llength $values]
    if {$count < 2} {error "stats: sigma needs two values or more"}
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average)**2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Values of one row by place, from the text of a values.csv:
# a dict of place (such as "tt" or "tt sample 12") -> list of values
proc row_values {csv row} {
    set lines [split [string trim $csv] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "stats: values.csv has no header"
    }
    set places [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {error "stats: unparsed line '$line'"}
        lassign $fields name where value
        if {$name ne $row} continue
        if {![string is double -strict $value]} {error "stats: '$value' of $row is no number"}
        dict lappend places $where $value
    }
    return $places
}

# Summary of S21 over samples at one corner: nominal least and peak, least and
# peak over the samples, the sample and its least, sigma of every sampled value
# and of each sample's band mean, samples under the limit, and the spread.
proc mismatch_summary {csv corner limit} {
    set nominal [row_values $csv s21_hg]
    if {![dict exists $nominal $corner]} {error "stats: no nominal s21_hg at $corner"}
    set nominal [dict get $nominal $corner]
    set sampled [row_values $csv s21_hg_mismatch]
    set all {}
    set means {}
    set worst_sample ""
    set under 0
    dict for {where values} $sampled {
        if {![regexp "^$corner sample (\\d+)\$" $where -> sample]} continue
        lappend all {*}$values
        lappend means [mean $values]
        set least [tcl::mathfunc::min {*}$values]
        if {$worst_sample eq "" || $least < $worst_least} {
            set worst_sample $sample
            set worst_least $least
        }
        if {$least < $limit} {incr under}
    }
    if {[llength $means] == 0} {error "stats: no samples at $corner"}
    set least [tcl::mathfunc::min {*}$all {*}$nominal]
    set peak [tcl::mathfunc::max {*}$all {*}$nominal]
    dict create samples [llength $means] \
        nominal_least [tcl::mathfunc::min {*}$nominal] nominal_peak [tcl::mathfunc::max {*}$nominal] \
        least [tcl::mathfunc::min {*}$all] peak [tcl::mathfunc::max {*}$all] \
        worst_sample $worst_sample sigma [sigma $all] sigma_mean [sigma $means] \
        under $under spread [expr {$peak - $least}]
}
