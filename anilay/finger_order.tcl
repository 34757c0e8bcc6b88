# strip nets of one island, for either orientation of its first finger; the
# strip between fingers of two devices must be the source of both
proc anilay::solve_island {labels devices} {
    set solutions {}
    set failures {}
    foreach start {0 1} {
        set strips {}
        set failed {}
        set previous {}
        foreach label $labels {
            set source [dict get $devices $label source]
            set drain [dict get $devices $label drain]
            set shared [lindex $strips end]
            if {[llength $strips] == 0} {
                set strips [expr {$start ? [list $drain $source] : [list $source $drain]}]
            } elseif {$label ne $previous && ($shared ne $source \
                    || $shared ne [dict get $devices $previous source])} {
                set failed [expr {[llength $strips] - 1}]
                break
            } elseif {$shared eq $source} {
                lappend strips $drain
            } else {
                lappend strips $source
            }
            set previous $label
        }
        if {$failed eq {}} {
            lappend solutions $strips
        } else {
            lappend failures $failed
        }
    }
    return [list $solutions $failures]
}

proc anilay::end_score {net rail sources} {
    if {$net eq $rail} {
        return 2
    }
    return [expr {$net in $sources}]
}

# slots (labels, dummy or |) and the net of every strip, strip k lying left of slot k
proc anilay::arrange {command sequence devices rail dummies} {
    set islands {}
    set island {}
    foreach label $sequence {
        if {$label eq "|"} {
            lappend islands $island
            set island {}
        } else {
            lappend island $label
        }
    }
    lappend islands $island

    set sources {}
    dict for {label nets} $devices {
        lappend sources [dict get $nets source]
    }

    set solved {}
    set count [llength $islands]
    set index 0
    foreach island $islands {
        lassign [solve_island $island $devices] solutions failures
        if {[llength $solutions] == 0} {
            set position [lindex [lsort -integer -decreasing $failures] 0]
            set left [lindex $island $position-1]
            set right [lindex $island $position]
            error "$command: finger sequence '$sequence' cannot share diffusion\
                (the strip between $left and $right is not the source of both)"
        }
        set best {}
        set best_score -1
        foreach strips $solutions {
            set score 0
            if {$index == 0} {
                incr score [end_score [lindex $strips 0] $rail $sources]
            }
            if {$index == $count - 1} {
                incr score [end_score [lindex $strips end] $rail $sources]
            }
            if {$score > $best_score} {
                set best $strips
                set best_score $score
            }
        }
        lappend solved [list $island $best]
        incr index
    }

    # dummies share an end strip on the rail, otherwise they get an island of their own
    if {$dummies > 0} {
        set group [lrepeat $dummies dummy]
        set rails [lrepeat $dummies $rail]
        lassign [lindex $solved 0] labels strips
        if {[lindex $strips 0] eq $rail} {
            lset solved 0 [list [concat $group $labels] [concat $rails $strips]]
        } else {
            set solved [linsert $solved 0 [list $group [concat $rails [list $rail]]]]
        }
        lassign [lindex $solved end] labels strips
        if {[lindex $strips end] eq $rail} {
            lset solved end [list [concat $labels $group] [concat $strips $rails]]
        } else {
            lappend solved [list $group [concat [list $rail] $rails]]
        }
    }

    set slots {}
    set nets {}
    foreach item $solved {
        lassign $item labels strips
        if {[llength $slots]} {
            lappend slots |
        }
        set slots [concat $slots $labels]
        set nets [concat $nets $strips]
    }
    return [list $slots $nets]
}

# gate tracks in finger order, then source, drain and rail tracks
proc anilay::track_order {slots strips devices rail} {
    set gates {}
    foreach label $slots {
        if {$label ni {| dummy}} {
            set net [dict get $devices $label gate]
            if {$net ni $gates} {
                lappend gates $net
            }
        }
    }
    set sources {}
    set drains {}
    dict for {label nets} $devices {
        lappend sources [dict get $nets source]
        lappend drains [dict get $nets drain]
    }
    set tracks {}
    foreach net [concat $sources $drains [list $rail]] {
        if {$net in $strips && $net ni $tracks} {
            lappend tracks $net
        }
    }
    return [list $gates $tracks]
}
