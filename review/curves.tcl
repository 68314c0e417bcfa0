#!/usr/bin/env tclsh
# Data of the datasheet's curves at tt, slow_hot and fast_cold on the extracted core, into build/curves

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/touchstone.tcl
write_sweeps_config

set corners {tt slow_hot fast_cold}
set benches {
    curves_sp {sparams_hg.txt sparams_lg.txt mu_hg.txt mu_lg.txt}
    curves_noise {nf_hg.txt nf_lg.txt}
}
set data build/curves
file delete -force $data
file mkdir $data

proc figure {line name} {
    if {![regexp "\[ ,:\]$name=(\[^,\]+)" $line -> value] || ![string is double -strict $value]} {
        error "curves: no single $name in '$line'"
    }
    return $value
}

# Both benches of a corner run at once, one ngspice each
set figures [dict create]
foreach corner $corners {
    set runs {}
    foreach {bench files} $benches {
        set log build/sweeps/${bench}_$corner.log
        set command [list signoff sim $sweeps_config $bench --corner $corner --samples 0]
        puts "curves: [join $command]"
        lappend runs $bench $log [open [list | {*}$command >& $log] w]
    }
    set failed {}
    foreach {bench log channel} $runs {
        if {[catch {close $channel}]} {
            lappend failed "$bench at $corner (log in $log)"
        }
    }
    if {[llength $failed] > 0} {
        error "curves: [join $failed {, }] failed"
    }

    file mkdir $data/$corner
    foreach {bench files} $benches {
        set folder build/signoff/$sweeps_name.sim.$bench/spec/$bench/$corner
        check_extracted $folder
        foreach name $files {
            if {![file isfile $folder/$name]} {
                error "curves: $bench at $corner wrote no $name"
            }
            file copy $folder/$name $data/$corner/$name
        }
        dict set figures $corner $bench [figure_line [slurp build/sweeps/${bench}_$corner.log] $bench $corner]
    }
}

# figures at 2.44 GHz and over the band
set table "corner     S21 hg  least   most  S21 lg  NF hg  NF lg  mu hg  mu lg\n"
foreach corner $corners {
    set sp [dict get $figures $corner curves_sp]
    set noise [dict get $figures $corner curves_noise]
    foreach name {s21_hg_db s21_hg_least_db s21_hg_most_db s21_lg_db mu_hg_least mu_lg_least} {
        set $name [figure $sp $name]
    }
    foreach name {nf_hg_db nf_lg_db} {
        set $name [figure $noise $name]
    }
    dict set least $corner $s21_hg_least_db
    dict set most $corner $s21_hg_most_db
    append table [format "%-9s %7.2f %6.2f %6.2f %7.2f %6.2f %6.2f %6.3f %6.3f\n" $corner \
        $s21_hg_db $s21_hg_least_db $s21_hg_most_db $s21_lg_db $nf_hg_db $nf_lg_db $mu_hg_least $mu_lg_least]
}
set lowest [lindex [lsort -real -stride 2 -index 1 $least] 0]
set highest [lindex [lsort -real -decreasing -stride 2 -index 1 $most] 0]
append table "Least high-gain S21 over 2.400 to 2.483 GHz at $lowest, most at $highest\n"
append table "S21 and NF in dB at 2.44 GHz, least mu from 0.1 to 10 GHz\n"
spit $data/summary.txt $table
puts -nonewline $table

# The plots name this run, and draw nothing without it
spit $data/run.txt "$sweeps_name\n"
