source [file join [file dirname [info script]] sweep.tcl]

proc stats_usage {} {
    puts stderr "usage: tclsh study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR \[OPTIONS\]\n\
       tclsh study/ota_sizing/offset_stats.tcl table RUNDIR \[OPTIONS\]\n\
options: -corners LIST -first SEED -samples N -groups LIST -windows SIZES -jobs N"
    exit 2
}

# device groups by the gate net of each transistor
set gate_groups {
    pair     {inp inn}
    mirror_a {pa}
    mirror_b {pb}
    nmirror  {nm}
    tail     {nbias}
}
set group_names {all pair mirror_a mirror_b nmirror tail other}

proc device_group {gate} {
    foreach {group gates} $::gate_groups {
        if {$gate in $gates} {
            return $group
        }
    }
    return other
}

# The kit divides each transistor's threshold mismatch by sqrt(l*w*mult) and
# uses mult nowhere else, so a huge mult takes a device out of the draw
# without changing its operating point. The draws of the other devices stay
# those of the full run with the same seed.
proc vary_only {text group} {
    if {$group eq "all"} {
        return $text
    }
    if {$group ni $::group_names} {
        error "unknown group '$group', want one of $::group_names"
    }
    set lines {}
    set kept 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^x\S*\s} $line] && [regexp {sky130_fd_pr__[np]fet_g5v0d10v5} $line]} {
            if {[llength $line] < 6 || ![string match sky130_fd_pr__* [lindex $line 5]]} {
                error "cannot read the transistor line '$line'"
            }
            if {[regexp -nocase {\smult\s*=} $line]} {
                error "the transistor line '$line' already has a mult"
            }
            if {[device_group [lindex $line 2]] eq $group} {
                incr kept
            } else {
                append line " mult=1e12"
            }
        }
        lappend lines $line
    }
    if {!$kept} {
        error "no transistor of group $group in the netlist"
    }
    return [join $lines \n]
}

proc offset_seeds {first samples} {
    set seeds {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

proc run_path {rundir group corner seed} {
    file join $rundir $group $corner seed_$seed
}

# the one offset_mv of a run's log
proc read_offset {log} {
    if {![file exists $log]} {
        error "no log $log"
    }
    set found {}
    foreach line [split [read_text $log] \n] {
        set line [string trim $line]
        if {![string match offset_mv* $line]} continue
        if {![regexp {^offset_mv = ([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)$} $line -> value]} {
            error "cannot read '$line' in $log"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "no offset_mv in $log"
    }
    if {[llength $found] > 1} {
        error "[llength $found] values of offset_mv in $log, want one"
    }
    return [expr {double([lindex $found 0])}]
}

proc read_offsets {rundir group corner seeds} {
    set failed [file join $rundir $group $corner failed]
    if {[file exists $failed]} {
        error "ngspice failed at $corner, group $group, seeds [read_text $failed]"
    }
    lmap seed $seeds {read_offset [run_path $rundir $group $corner $seed].log}
}

# mean, sigma, mean - 3 sigma and mean + 3 sigma, with the sample sigma
proc offset_statistics {values} {
    if {[llength $values] < 2} {
        error "[llength $values] samples, want two or more"
    }
    lassign [mean_sigma $values] mean sigma
    return [dict create mean $mean sigma $sigma \
        lower [expr {$mean - 3 * $sigma}] upper [expr {$mean + 3 * $sigma}]]
}

# disjoint windows of the samples in seed order, each judged like the CI row
proc window_statistics {values size limit} {
    set count [expr {[llength $values] / $size}]
    if {$count < 1} {
        error "[llength $values] samples hold no window of $size"
    }
    set lowers {}
    set uppers {}
    set missed 0
    for {set index 0} {$index < $count} {incr index} {
        set window [lrange $values [expr {$index * $size}] [expr {($index + 1) * $size - 1}]]
        set figures [offset_statistics $window]
        lappend lowers [dict get $figures lower]
        lappend uppers [dict get $figures upper]
        if {[dict get $figures lower] < -$limit || [dict get $figures upper] > $limit} {
            incr missed
        }
    }
    set lowers [lsort -real $lowers]
    set uppers [lsort -real $uppers]
    return [dict create windows $count missed $missed \
        lower_least [lindex $lowers 0] lower_most [lindex $lowers end] \
        upper_least [lindex $uppers 0] upper_most [lindex $uppers end]]
}

# each group's share of the full run's variance
proc variance_shares {sigmas} {
    if {![dict exists $sigmas all]} {
        error "no run of group all to compare the groups with"
    }
    set total [expr {[dict get $sigmas all] ** 2}]
    if {$total <= 0} {
        error "the full run has no variance"
    }
    set shares [dict create]
    set sum 0.0
    dict for {group sigma} $sigmas {
        if {$group eq "all"} continue
        set share [expr {$sigma ** 2 / $total}]
        dict set shares $group $share
        set sum [expr {$sum + $share}]
    }
    if {![dict size $shares]} {
        error "no group to compare with the full run"
    }
    return [list $shares $sum]
}

# Each sample's deviation from the full run's mean, less the sum of the
# groups' deviations, as an rms. The runs share their seeds, so a small
# residual shows that the offset is linear in the draws and that the groups
# cover every device.
proc residual_rms {offsets} {
    if {![dict exists $offsets all]} {
        error "no run of group all to compare the groups with"
    }
    set deviations {}
    dict for {group values} $offsets {
        set mean [lindex [mean_sigma $values] 0]
        dict set deviations $group [lmap value $values {expr {$value - $mean}}]
    }
    set count [llength [dict get $deviations all]]
    set square 0.0
    for {set index 0} {$index < $count} {incr index} {
        set residual [lindex [dict get $deviations all] $index]
        dict for {group values} $deviations {
            if {$group eq "all"} continue
            if {[llength $values] != $count} {
                error "group $group has [llength $values] samples, want $count"
            }
            set residual [expr {$residual - [lindex $values $index]}]
        }
        set square [expr {$square + $residual ** 2}]
    }
    return [expr {sqrt($square / $count)}]
}

proc run_offsets {netlist rundir corners groups seeds} {
    global root spice_init queue results
    set text [read_text $netlist]
    foreach group $groups {
        set folder [file join $rundir $group]
        file mkdir $folder
        set copy [file join $folder ota.spice]
        write_text $copy [vary_only $text $group]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            file mkdir [file join $folder $corner_name]
            write_text [file join $folder $corner_name .spiceinit] $spice_init
            file delete [file join $folder $corner_name failed]
            foreach seed $seeds {
                set path [run_path $rundir $group $corner_name $seed].sp
                file delete [file rootname $path].log
                write_text $path [deck [file join $root benches ota_offset.sp] \
                    "offset statistics, group $group at $corner_name, seed $seed" \
                    $corner 1 $seed $copy {} {}]
                lappend queue [list [list $group $corner_name $seed] $path]
            }
        }
    }
    run_all

    # failed runs, named so that a later table refuses the folder
    set failures [dict create]
    dict for {key run} $results {
        if {[dict exists $run failed]} {
            lassign $key group corner_name seed
            dict lappend failures [list $group $corner_name] $seed
        }
    }
    dict for {key failed_seeds} $failures {
        lassign $key group corner_name
        write_text [file join $rundir $group $corner_name failed] [lsort -integer $failed_seeds]
    }
}

proc print_tables {rundir corners groups seeds sizes} {
    set first [lindex $seeds 0]
    set last [lindex $seeds end]
    set format "| %-8s | %-7s | %-15s | %7s | %7s | %8s | %14s | %14s |"
    puts [format $format group corner seeds samples mean_mV sigma_mV mean-3sigma_mV mean+3sigma_mV]
    puts [format $format {*}[lrepeat 8 ---]]
    set offsets [dict create]
    set sigmas [dict create]
    foreach corner $corners {
        set corner_name [dict get $corner name]
        foreach group $groups {
            set values [read_offsets $rundir $group $corner_name $seeds]
            dict set offsets $corner_name $group $values
            set figures [offset_statistics $values]
            dict set sigmas $corner_name $group [dict get $figures sigma]
            puts [format $format $group $corner_name "$first to $last" [llength $values] \
                [format %.2f [dict get $figures mean]] [format %.2f [dict get $figures sigma]] \
                [format %.2f [dict get $figures lower]] [format %+.2f [dict get $figures upper]]]
        }
    }

    if {[llength $sizes] && "all" in $groups} {
        puts ""
        set format "| %-7s | %6s | %7s | %-24s | %-24s | %19s |"
        puts [format $format corner window windows "mean-3sigma_mV least..most" "mean+3sigma_mV least..most" "windows past 15 mV"]
        puts [format $format {*}[lrepeat 6 ---]]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            foreach size $sizes {
                set figures [window_statistics [dict get $offsets $corner_name all] $size 15.0]
                dict with figures {
                    puts [format $format $corner_name $size $windows \
                        "[format %.2f $lower_least]..[format %.2f $lower_most]" \
                        "[format %+.2f $upper_least]..[format %+.2f $upper_most]" $missed]
                }
            }
        }
    }

    set parts [lmap group $groups {expr {$group eq "all" ? [continue] : $group}}]
    if {[llength $parts] && "all" in $groups} {
        puts ""
        set format "| %-7s | %-8s | %8s | %17s |"
        puts [format $format corner group sigma_mV "share of variance"]
        puts [format $format {*}[lrepeat 4 ---]]
        set outside {}
        foreach corner $corners {
            set corner_name [dict get $corner name]
            lassign [variance_shares [dict get $sigmas $corner_name]] shares sum
            dict for {group share} $shares {
                puts [format $format $corner_name $group \
                    [format %.2f [dict get $sigmas $corner_name $group]] [format %.1f%% [expr {100 * $share}]]]
            }
            puts [format $format $corner_name "sum" - [format %.1f%% [expr {100 * $sum}]]]
            set residual [residual_rms [dict get $offsets $corner_name]]
            puts [format $format $corner_name "residual" [format %.3f $residual] \
                [format %.1f%% [expr {100 * $residual ** 2 / [dict get $sigmas $corner_name all] ** 2}]]]
            if {abs($sum - 1) > 0.1} {
                lappend outside "$corner_name [format %.1f%% [expr {100 * $sum}]]"
            }
        }
        if {[llength $outside]} {
            error "the groups' variances do not add up to the full run's within 10%: [join $outside {, }]"
        }
    }
}

proc stats_main {arguments} {
    global group_names
    set arguments [lassign $arguments action]
    switch -- $action {
        run {
            if {[llength $arguments] < 2} stats_usage
            set arguments [lassign $arguments netlist rundir]
        }
        table {
            if {[llength $arguments] < 1} stats_usage
            set arguments [lassign $arguments rundir]
        }
        default stats_usage
    }
    if {[llength $arguments] % 2} stats_usage
    set corner_names {}
    set first 1
    set samples 200
    set groups all
    set sizes {}
    foreach {option value} $arguments {
        switch -- $option {
            -corners { set corner_names $value }
            -first { set first $value }
            -samples { set samples $value }
            -groups { set groups $value }
            -windows { set sizes $value }
            -jobs { set ::jobs $value }
            default stats_usage
        }
    }
    foreach {name value least} [list -first $first 1 -samples $samples 2 -jobs $::jobs 1] {
        if {![string is integer -strict $value] || $value < $least} {
            error "$name '$value' is not a whole number of at least $least"
        }
    }
    foreach size $sizes {
        if {![string is integer -strict $size] || $size < 2} {
            error "window size '$size' is not a whole number of at least 2"
        }
    }
    if {[llength $sizes] && "all" ni $groups} {
        error "-windows needs the group all"
    }
    foreach group $groups {
        if {$group ni $group_names} {
            error "unknown group '$group', want one of $group_names"
        }
    }
    set corners [select_corners $corner_names]
    set seeds [offset_seeds $first $samples]
    if {$action eq "run"} {
        run_offsets $netlist $rundir $corners $groups $seeds
    }
    print_tables $rundir $corners $groups $seeds $sizes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stats_main $argv} message]} {
        puts stderr "offset_stats.tcl: $message"
        exit 1
    }
}
