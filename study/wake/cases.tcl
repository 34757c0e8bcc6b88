source [file join [file dirname [info script]] .. ota_sizing sweep.tcl]

proc cases_usage {} {
    puts stderr "usage: tclsh study/wake/cases.tcl RUNDIR \[-corners LIST\] \[-jobs N\] \[-netlist PATH\]"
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

set ports "vdd vss vin vcm phi1 phi2 rst pd ibias out"

# an extracted integrator, refused unless it defines sc_integrator with the
# schematic's ports in their order, since the benches connect by position
proc read_netlist {path} {
    global ports
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set text [read_text $path]
    set found [regexp -all -inline -line {^\.subckt\s+sc_integrator\s.*$} $text]
    if {[llength $found] != 1} {
        error "netlist $path has [llength $found] .subckt sc_integrator lines, want one"
    }
    if {[lrange [lindex $found 0] 2 end] ne $ports} {
        error "netlist $path: sc_integrator has ports '[lrange [lindex $found 0] 2 end]', want '$ports'"
    }
    return $text
}

# the one transistor of a netlist with ibias on its drain or source and
# kickn on its gate, as {line name drain model}
proc kick_device {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet_\S+)} $line -> name drain gate source model]
                && $gate eq "kickn" && "ibias" in [list $drain $source]} {
            lappend found [list $line $name $drain $model]
        }
    }
    if {[llength $found] != 1} {
        error "the netlist has [llength $found] transistors with ibias on drain or source and kickn on gate, want one"
    }
    return [lindex $found 0]
}

proc netlist_without_kick {text} {
    set line [lindex [kick_device $text] 0]
    set lines [split $text \n]
    set index [lsearch -exact $lines $line]
    return [join [lreplace $lines $index $index {* kick removed for the study}] \n]
}

# The kick operating point with its probe moved from the schematic's XMkick
# to the extracted device. The probe reads the current into the drain, so
# its sign turns over when extraction put ibias on the source.
proc kick_probe {bench text} {
    lassign [kick_device $text] line name drain model
    set probe {@m.xdut.xmkick.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6}
    if {[string first $probe $bench] < 0} {
        error "the kick bench has no probe $probe"
    }
    set scale 1e6
    if {$drain ne "ibias"} {
        set scale (-1e6)
    }
    return [string map [list $probe "@m.xdut.[string tolower $name].m$model\[id\]*$scale"] $bench]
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
    set netlist {}
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -corners { set names $value }
            -jobs { set ::jobs $value }
            -netlist { set netlist [file normalize $value] }
            default cases_usage
        }
    }
    if {![string is integer -strict $::jobs] || $::jobs < 1} cases_usage
    set corners [select_corners $names]
    set kick_bench [file join $root study wake kick.sp]
    if {$netlist ne ""} {
        set netlist_text [read_netlist $netlist]
        set kick_text [kick_probe [read_text $kick_bench] $netlist_text]
        set bare_text [netlist_without_kick $netlist_text]
    }

    file mkdir $rundir
    write_text [file join $rundir .spiceinit] $spice_init
    set cells [file join $rundir cells.spice]
    set bare [file join $rundir cells_without_kick.spice]
    if {$netlist eq ""} {
        write_cells $cells 1
        write_cells $bare 0
    } else {
        write_text $cells $netlist_text
        write_text $bare $bare_text
        set kick_bench [file join $rundir kick.source.sp]
        write_text $kick_bench $kick_text
    }
    set bench [file join $root benches integrator_wake.sp]

    set queue {}
    set results [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $rundir kick_$name.sp]
        write_text $path [deck $kick_bench "kick current at $name" $corner 0 1 $cells {} {}]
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
