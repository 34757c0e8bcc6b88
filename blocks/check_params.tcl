namespace eval check_params {
    variable keys {nfet {kind w l nf} pfet {kind w l nf} mim {kind w l units}}
    variable least_width 0.42
    variable least_length 0.5
    variable least_mim 1.0
}

# the keys of a group's kind, those of a transistor for an unknown kind
proc check_params::group_keys {sizes} {
    variable keys
    if {[dict exists $sizes kind] && [dict exists $keys [dict get $sizes kind]]} {
        return [dict get $keys [dict get $sizes kind]]
    }
    return [dict get $keys nfet]
}

proc check_params::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# params.tcl runs in a safe interpreter and must leave a dict in params
proc check_params::read_dict {path} {
    set text [read_text $path]
    set child [interp create -safe]
    set failed [catch {
        $child eval $text
        $child eval {set params}
    } params]
    interp delete $child
    if {$failed} {
        error "$path: $params"
    }
    if {[catch {dict size $params}]} {
        error "$path: params is not a dict"
    }
    return $params
}

# .param GROUP_KEY=VALUE lines and the kit transistors and MiM units that use them
proc check_params::read_spice {path} {
    set text [read_text $path]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set values [dict create]
    set uses {}
    set problems {}
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        set word [string tolower [lindex [split $line] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$word in {.subckt .ends .end}} continue
        if {$word eq ".param"} {
            set assignments [regsub -all {\s*=\s*} [string range $line 6 end] =]
            if {![llength $assignments]} {
                lappend problems "$path:$number: cannot parse '$line'"
            }
            foreach assignment $assignments {
                if {![regexp {^(\w+)_(w|l|nf|[a-z]+)=(\S+)$} $assignment -> group key value]
                        || ![string is double -strict $value]} {
                    lappend problems "$path:$number: cannot parse '$assignment'"
                    continue
                }
                if {[dict exists $values $group $key]} {
                    lappend problems "$path:$number: ${group}_$key is set twice"
                }
                dict set values $group $key $value
            }
            continue
        }
        if {[string match -nocase x* $word]} {

            # one instance per MiM unit, top plate first
            if {[regexp {sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> sizes]} {
                set sizes [string trim $sizes]
                if {![regexp {^w=\{(\w+)_w\}\s+l=\{(\w+)_l\}$} $sizes -> group second] || $group ne $second
                        || [llength [split [regsub -all {\s+} [string trim $line] " "]]] != 6} {
                    lappend problems "$path:$number: cannot parse '$line', a MiM unit wants XNAME TOP BOTTOM\
                        sky130_fd_pr__cap_mim_m3_1 w={GROUP_w} l={GROUP_l}"
                    continue
                }
                lappend uses [list $number [lindex [split $line] 0] $group mim]
                continue
            }
            if {![regexp {sky130_fd_pr__(nfet|pfet)_g5v0d10v5\s+(.*)$} $line -> kind sizes]} {
                if {[regexp {=} $line]} {
                    lappend problems "$path:$number: cannot parse '$line'"
                }
                continue
            }
            set sizes [string trim $sizes]

            # dummies take the group's finger size with their own finger count
            if {[regexp {^w=\{(\w+)_w\*(\d+)\}\s+l=\{(\w+)_l\}\s+nf=(\d+)$} $sizes -> group count third fingers]} {
                if {$group ne $third || $count != $fingers || $count < 1} {
                    lappend problems "$path:$number: cannot parse '$line', a dummy wants w={GROUP_w*N} l={GROUP_l} nf=N"
                    continue
                }
                lappend uses [list $number [lindex [split $line] 0] $group $kind]
                continue
            }
            if {![regexp {^w=\{(\w+)_w\*(\w+)_nf\}\s+l=\{(\w+)_l\}\s+nf=\{(\w+)_nf\}$} \
                    $sizes -> group second third fourth]
                    || $group ne $second || $group ne $third || $group ne $fourth} {
                lappend problems "$path:$number: cannot parse '$line', want w={GROUP_w*GROUP_nf} l={GROUP_l} nf={GROUP_nf}"
                continue
            }
            lappend uses [list $number [lindex [split $line] 0] $group $kind]
            continue
        }
        lappend problems "$path:$number: cannot parse '$line'"
    }
    return [list $values $uses $problems]
}

proc check_params::compare {folder} {
    variable least_width
    variable least_length
    variable least_mim
    set name [file tail [file normalize $folder]]
    set params [read_dict [file join $folder params.tcl]]
    set spice [file join $folder $name.spice]
    lassign [read_spice $spice] values uses problems

    # groups and keys of the dict
    dict for {group sizes} $params {
        if {[catch {dict size $sizes}]} {
            lappend problems "params.tcl: group $group is not a dict"
            dict unset params $group
            continue
        }
        set keys [group_keys $sizes]
        foreach key $keys {
            if {![dict exists $sizes $key]} {
                lappend problems "params.tcl: group $group has no $key"
            }
        }
        foreach key [dict keys $sizes] {
            if {$key ni $keys} {
                lappend problems "params.tcl: group $group has an extra key $key"
            }
        }
        if {[dict exists $sizes kind] && [dict get $sizes kind] ni {nfet pfet mim}} {
            lappend problems "params.tcl: group $group has kind '[dict get $sizes kind]', want nfet, pfet or mim"
        }
        foreach key {w l} {
            if {[dict exists $sizes $key] && ![string is double -strict [dict get $sizes $key]]} {
                lappend problems "params.tcl: group $group has $key '[dict get $sizes $key]', want a number"
                dict unset params $group $key
            }
        }
        foreach key {nf units} {
            if {[dict exists $sizes $key] && (![string is integer -strict [dict get $sizes $key]] || [dict get $sizes $key] < 1)} {
                lappend problems "params.tcl: group $group has $key '[dict get $sizes $key]', want a whole number of 1 or more"
                dict unset params $group $key
            }
        }
        if {[dict exists $sizes kind] && [dict get $sizes kind] eq "mim"} {
            foreach key {w l} {
                if {[dict exists $params $group $key] && [dict get $params $group $key] < $least_mim} {
                    lappend problems "params.tcl: group $group has $key [dict get $sizes $key] um, under $least_mim um (capm.1)"
                }
            }
            continue
        }
        if {[dict exists $params $group w] && [dict get $params $group w] < $least_width} {
            lappend problems "params.tcl: group $group has w [dict get $sizes w] um per finger, under $least_width um"
        }
        if {[dict exists $params $group l] && [dict get $params $group l] < $least_length} {
            lappend problems "params.tcl: group $group has l [dict get $sizes l] um, under $least_length um"
        }
    }

    # dict against the .param lines
    foreach group [lsort -unique [concat [dict keys $params] [dict keys $values]]] {
        if {![dict exists $values $group]} {
            lappend problems "group $group is in params.tcl but has no .param values in $name.spice"
            continue
        }
        if {![dict exists $params $group]} {
            lappend problems "group $group has .param values in $name.spice but is not in params.tcl"
            continue
        }
        set keys [lrange [group_keys [dict get $params $group]] 1 end]
        foreach key [dict keys [dict get $values $group]] {
            if {$key ni $keys} {
                lappend problems "$name.spice sets ${group}_$key, which params.tcl does not have"
            }
        }
        foreach key $keys {
            if {![dict exists $values $group $key]} {
                lappend problems "$name.spice has no .param ${group}_$key"
            } elseif {[dict exists $params $group $key]
                    && [dict get $params $group $key] != [dict get $values $group $key]} {
                lappend problems "${group}_$key is [dict get $params $group $key] in params.tcl\
                    but [dict get $values $group $key] in $name.spice"
            }
        }
    }

    # device kinds, unit counts and unused groups
    set used [dict create]
    foreach use $uses {
        lassign $use number instance group kind
        dict incr used $group
        if {![dict exists $params $group]} {
            lappend problems "$name.spice:$number: $instance uses group $group, which params.tcl does not have"
        } elseif {[dict exists $params $group kind] && [dict get $params $group kind] ne $kind} {
            lappend problems "$name.spice:$number: $instance is [expr {$kind eq "mim" ? "a MiM unit" : "an $kind"}]\
                but group $group is a [dict get $params $group kind] in params.tcl"
        }
    }
    foreach group [dict keys $params] {
        if {![dict exists $used $group]} {
            lappend problems "group $group is used by no [expr {[dict exists $params $group kind]
                && [dict get $params $group kind] eq "mim" ? "MiM unit" : "transistor"}] in $name.spice"
        } elseif {[dict exists $params $group units] && [dict get $params $group kind] eq "mim"
                && [dict get $used $group] != [dict get $params $group units]} {
            lappend problems "group $group has [dict get $params $group units] units in params.tcl\
                but [dict get $used $group] MiM instances in $name.spice"
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh blocks/check_params.tcl BLOCK_FOLDER"
        exit 2
    }
    if {[catch {check_params::compare [lindex $argv 0]} problems]} {
        puts stderr "check_params: $problems"
        exit 1
    }
    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "check_params: $problem"
        }
        exit 1
    }
    puts "check_params: [lindex $argv 0] matches its schematic"
}
