source [file join [file dirname [info script]] ota_sizing sweep.tcl]

proc usage {} {
    puts stderr "usage: tclsh study/crossings.tcl RUNDIR \[-jobs N\] \[-doc PATH\] \[-reuse 1\]"
    exit 2
}

# each row's bounds, {min max} with {} where there is none
proc read_limits {path rows} {
    set limits [dict create]
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} [read_text $path] "\x01"] "\x01"] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block "\x02\["] "\x02"] 0]
        if {![regexp {name\s*=\s*"([^"]+)"} $block -> name] || $name ni $rows} continue
        set low {}
        set high {}
        regexp -line {^min\s*=\s*(\S+)} $block -> low
        regexp -line {^max\s*=\s*(\S+)} $block -> high
        dict set limits $name [list $low $high]
    }
    foreach row $rows {
        if {![dict exists $limits $row]} {
            error "$path has no row $row"
        }
    }
    return $limits
}

proc number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# a value against a row's bounds
proc met {value bounds} {
    lassign $bounds low high
    if {![number $value]} {
        error "'$value' is not a number"
    }
    expr {($low eq {} || $value >= $low) && ($high eq {} || $value <= $high)}
}

# values.csv as {row corner} -> list of values; a line that is not
# row,where,value,unit,netlist is an error
proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),"?([^,"]+)"?,([^,]+),([^,]*),(\w+)$} $line -> row where value unit netlist]} {
            error "$path: cannot read '$line'"
        }
        if {![number $value]} {
            error "$path: '$value' is not a number in '$line'"
        }
        dict lappend values [list $row [lindex $where 0]] $value
    }
    return $values
}

# the worst value of a row at one corner: the least against a min, the
# greatest against a max
proc worst {values bounds} {
    if {![llength $values]} {
        error "no values"
    }
    lassign $bounds low high
    if {$low ne {}} {
        return [tcl::mathfunc::min {*}$values]
    }
    return [tcl::mathfunc::max {*}$values]
}

proc main {arguments} {
    global root
    if {![llength $arguments] || [llength $arguments] % 2 != 1} usage
    set rundir [file normalize [lindex $arguments 0]]
    set jobs 4
    set reuse 0
    set doc [file join $root doc crossings.rst]
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -jobs { set jobs $value }
            -doc { set doc [file normalize $value] }
            -reuse { set reuse $value }
            default usage
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || ![string is boolean -strict $reuse]} usage

    set config [file join $root signoff crossings.toml]
    set limits_file [file join $root signoff sc_integrator.limits.toml]
    set ci [lmap corner [read_corners $limits_file] {dict get $corner name}]
    set corners [lmap corner [read_corners $config] {expr {[dict get $corner name] in $ci ? [continue] : $corner}}]
    set benches {ota_ac integrator_wake integrator_step}
    set rows {dc_gain phase_margin settling wake}
    set limits [read_limits $limits_file $rows]

    set stamp [file join $rundir commit.txt]
    if {!$reuse} {
        file delete -force $rundir
        catch {
            exec sh -c "cd [list $root] && signoff sim signoff/crossings.toml $benches --corner [join [lmap c $corners {dict get $c name}] ,] -j $jobs --out [list $rundir]" 2>@1
        } output
        set channel [open $stamp w]
        puts $channel "[string trim [exec git -C $root rev-parse --short HEAD]] [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
        close $channel
    }
    lassign [read_text $stamp] commit date
    set values [read_values [file join $rundir spec values.csv]]

    set lines {}
    set missed {}
    foreach corner $corners {
        set name [dict get $corner name]
        set cells [list "``$name``" [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
            "[dict get $corner res]/[dict get $corner cap]" [dict get $corner iref_scale]]
        foreach row $rows {
            if {![dict exists $values [list $row $name]]} {
                error "no $row value at $name"
            }
            set bounds [dict get $limits $row]
            set value [worst [dict get $values [list $row $name]] $bounds]
            set cell [format %.4g $value]
            if {![met $value $bounds]} {
                append cell ", missed"
                lappend missed [list $name $row $value]
            }
            lappend cells $cell
        }
        lappend lines $cells
    }
    write_doc $doc $commit $date $lines $missed
    foreach miss $missed {
        puts "missed: [join $miss { }]"
    }
    puts "wrote $doc"
}

proc row {cells} {
    set text "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append text "     - $cell\n"
    }
    return $text
}

proc write_doc {path commit date lines missed} {
    set text "Corner crossings\n================\n\n"
    append text "This file is generated by \`\`study/crossings.tcl\`\` and is not edited by hand.\n"
    append text "Its simulations were run by \`\`tclsh study/crossings.tcl RUNDIR\`\`\n"
    append text "on commit $commit ($date): \`\`ota_ac\`\`, \`\`integrator_wake\`\` and\n"
    append text "\`\`integrator_step\`\` through \`\`signoff sim signoff/crossings.toml\`\` on the\n"
    append text "extracted netlists, once at each crossing, one thread a run, with the seeds\n"
    append text "that signoff fixes. Each figure is the row's worst at that crossing, gain\n"
    append text "over the three output levels.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n"
    append text [row {crossing process vdd temp res/cap iref "gain, dB" "margin, deg" "settling, ns" "wake, us"}]
    foreach cells $lines {
        append text [row $cells]
    }
    append text \n
    if {[llength $missed]} {
        append text "Rows missed: [join [lmap miss $missed {lassign $miss name row value; format "%s at \`\`%s\`\` (%.4g)" $row $name $value}] {, }].\n"
        append text "They are listed under \`\`anilay:study:crossings\`\` in \`\`signoff/pending\`\`.\n"
    } else {
        append text "Every row is met at every crossing.\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "crossings.tcl: $message"
        exit 1
    }
}
