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

# Summary of one figure over samples at one corner, from its nominal row and
# its sampled row: nominal least and peak, least and peak over the samples with
# the sample that holds each, sigma of every sampled value and of each sample's
# band mean, the samples with a value under min or over max (max "" for none),
# and the spread over the nominal run and the samples
proc mismatch_summary {csv corner min {max ""} {nominal_row s21_hg} {sampled_row s21_hg_mismatch}} {
    set nominal [row_values $csv $nominal_row]
    if {![dict exists $nominal $corner]} {error "stats: no nominal $nominal_row at $corner"}
    set nominal [dict get $nominal $corner]
    set sampled [row_values $csv $sampled_row]
    set all {}
    set means {}
    set least_sample ""
    set peak_sample ""
    set outside 0
    dict for {where values} $sampled {
        if {![regexp "^$corner sample (\\d+)\$" $where -> sample]} continue
        lappend all {*}$values
        lappend means [mean $values]
        set sample_least [tcl::mathfunc::min {*}$values]
        set sample_peak [tcl::mathfunc::max {*}$values]
        if {$least_sample eq "" || $sample_least < $least} {
            set least_sample $sample
            set least $sample_least
        }
        if {$peak_sample eq "" || $sample_peak > $peak} {
            set peak_sample $sample
            set peak $sample_peak
        }
        if {$sample_least < $min || ($max ne "" && $sample_peak > $max)} {incr outside}
    }
    if {[llength $means] == 0} {error "stats: no samples of $sampled_row at $corner"}
    set low [tcl::mathfunc::min {*}$all {*}$nominal]
    set high [tcl::mathfunc::max {*}$all {*}$nominal]
    dict create samples [llength $means] \
        nominal_least [tcl::mathfunc::min {*}$nominal] nominal_peak [tcl::mathfunc::max {*}$nominal] \
        least $least least_sample $least_sample peak $peak peak_sample $peak_sample \
        worst_sample $least_sample sigma [sigma $all] sigma_mean [sigma $means] \
        under $outside outside $outside spread [expr {$high - $low}]
}
