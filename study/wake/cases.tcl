source [file join [file dirname [info script]] .. ota_sizing sweep.tcl]

proc cases_usage {} {
    puts stderr "usage: tclsh study/wake/cases.tcl RUNDIR \[-corners LIST\] \[-jobs N\]"
    exit 2
}

set delays {200 300 400 500 600 700 800}
set line_caps {0.5 1 2 4}

# the wake bench with one .param line set
proc set_param {text name value} {
    set pattern "^(\\.param\[^\\n\]*\[ \\t\])$name=\\S+"
    if {[regsub -all -line $pattern $text "\\1$name=$value" text] != 1} {
        error "the wake bench has no single .param $name"
    }
    return $text
}

# the integrator's schematic without its kick pfet
proc without_kick {text} {
    if {[regsub -all -line {^XMkick .*$} $text {* kick removed for the study} text] != 1} {
        error "the schematic has no single XMkick line"
    }
    return $text
}

proc write_cells {path kick} {
    global root
    set text ""
    foreach block {ota tgate caparray sc_integrator} {
        set block_text [read_text [file join $root blocks $block $block.spice]]
        if {$block eq "sc_integrator" && !$kick} {
            set block_text [without_kick $block_text]
        }
        append text $block_text \n
    }
    write_text $path $text
}

proc queue_run {rundir key corner bench cells params} {
    global queue
    set text [read_text $bench]
    dict for {name value} $params {
        set text [set_param $text $name $value]
    }
    set source [file join $rundir $key.source.sp]
    write_text $source $text
    set path [file join $rundir $key.sp]
    write_text $path [deck $source "wake study $key" $corner 0 1 $cells {} {}]
    lappend queue [list $key $path]
}

# the figure of one run, or a failure
proc result {key name} {
    global results
    if {![dict exists $results $key] || [dict exists $results $key failed]
            || ![dict exists $results $key $name]} {
        error "run $key failed or printed no $name"
    }
    return [dict get $results $key $name]
}

# largest difference from the always-on sample after the last transfer line
proc last_difference {rundir key} {
    set log [read_text [file join $rundir $key.log]]
    set found [regexp -all -inline -line {^wake\.sp: transfer \d+ ends at \S+ us, (\S+) mV from} $log]
    if {![llength $found]} {
        error "run $key printed no transfer lines"
    }
    return [lindex $found end]
}

# a wake figure, or never with the figure the measurement gives it
proc wake_cell {key} {
    set wake [format %.2f [result $key wake_us]]
    if {[result $key wake_unmatched]} {
        return "never ($wake)"
    }
    return $wake
}

proc accepted {wake unmatched} {
    expr {!$unmatched && $wake <= 2.0}
}

# the largest value of a sweep, in the given rising order, below which every
# run met the wake row
proc largest_accepted {prefix values corner} {
    set largest none
    foreach value $values {
        set key ${prefix}_${value}_$corner
        if {![accepted [result $key wake_us] [result $key wake_unmatched]]} {
            break
        }
        set largest $value
    }
    return $largest
}

proc cases_main {arguments} {
    global root queue results delays line_caps spice_init
    if {![llength $arguments] || [llength $arguments] % 2 != 1} cases_usage
    set rundir [file normalize [lindex $arguments 0]]
    set names {}
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -corners { set names $value }
            -jobs { set ::jobs $value }
            default cases_usage
        }
    }
    if {![string is integer -strict $::jobs] || $::jobs < 1} cases_usage
    set corners [select_corners $names]

    file mkdir $rundir
    write_text [file join $rundir .spiceinit] $spice_init
    set cells [file join $rundir cells.spice]
    set bare [file join $rundir cells_without_kick.spice]
    write_cells $cells 1
    write_cells $bare 0
    set bench [file join $root benches integrator_wake.sp]

    set queue {}
    set results [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $rundir kick_$name.sp]
        write_text $path [deck [file join $root study wake kick.sp] "kick current at $name" $corner 0 1 $cells {} {}]
        lappend queue [list kick_$name $path]
        queue_run $rundir release_$name $corner $bench $cells {release {{down}}}
        queue_run $rundir nokick_$name $corner $bench $bare {}
        foreach delay $delays {
            queue_run $rundir delay_${delay}_$name $corner $bench $cells [list ref_delay ${delay}n]
        }
        foreach cap $line_caps {
            queue_run $rundir line_${cap}_$name $corner $bench $cells [list line_cap ${cap}p]
        }
    }
    run_all

    set lines {}
    lappend lines "| corner | kick uA | line V | wake us | rst with pd: wake us | offset mV | no kick: wake us | largest delay ns | largest line pF |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set name [dict get $corner name]
        set largest_delay [largest_accepted delay $delays $name]
        set largest_cap [largest_accepted line $line_caps $name]
        set release [wake_cell release_$name]
        set nokick [wake_cell nokick_$name]
        lappend lines [format "| %s | %.2f | %.3f | %.2f | %s | %.1f | %s | %s | %s |" $name \
            [result kick_$name kick_ua] [result kick_$name line_v] [result delay_200_$name wake_us] \
            $release [last_difference $rundir release_$name] $nokick $largest_delay $largest_cap]
    }
    write_text [file join $rundir table.md] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cases_main $argv
}
