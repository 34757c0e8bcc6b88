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
            set score [expr {[end_score [lindex $strips 0] $rail $sources] \
                + [end_score [lindex $strips end] $rail $sources]}]
            if {$score > $best_score} {
                set best $strips
                set best_score $score
            }
        }
        lappend solved [list $island $best]
    }

    # dummies at both ends of every island, on the net of the strip they share
    if {$dummies > 0} {
        set group [lrepeat $dummies dummy]
        set padded {}
        foreach item $solved {
            lassign $item labels strips
            lappend padded [list [concat $group $labels $group] \
                [concat [lrepeat $dummies [lindex $strips 0]] $strips [lrepeat $dummies [lindex $strips end]]]]
        }
        set solved $padded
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

# gate tracks in finger order, then drain, source and rail tracks, so that
# the drains take the shortest risers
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
    if {[dummy_gate_track $slots $strips $rail]} {
        lappend gates $rail
    }
    set sources {}
    set drains {}
    dict for {label nets} $devices {
        lappend sources [dict get $nets source]
        lappend drains [dict get $nets drain]
    }
    set tracks {}
    foreach net [concat $drains $sources [list $rail]] {
        if {$net in $strips && $net ni $tracks} {
            lappend tracks $net
        }
    }
    return [list $gates $tracks]
}

# the strips of a net that also has a gate track (a diode) rise to that gate
# track instead of taking a strip track and a join column, where their risers
# keep met1.2 from the gate risers beside them
proc anilay::rising_nets {gate_tracks strip_tracks rail length} {
    if {$length < 2 * ([rule riser] + [rule m1_space]) - [rule strip]} {
        return {}
    }
    set nets {}
    foreach net $strip_tracks {
        if {$net in $gate_tracks && $net ne $rail} {
            lappend nets $net
        }
    }
    return $nets
}

# a dummy on a strip that is not the rail reaches the rail through a gate track
proc anilay::dummy_on_rail {slots strips rail k} {
    return [expr {[lindex $slots $k] eq "dummy" && [lindex $strips $k] eq $rail && [lindex $strips $k+1] eq $rail}]
}

proc anilay::dummy_gate_track {slots strips rail} {
    for {set k 0} {$k < [llength $slots]} {incr k} {
        if {[lindex $slots $k] eq "dummy" && ![dummy_on_rail $slots $strips $rail $k]} {
            return 1
        }
    }
    return 0
}
