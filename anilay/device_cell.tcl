# the spec gives lengths in internal units, the returned dict gives them in um
proc anilay::device_cell {spec} {
    set equal 0
    set aligned {}
    set bus_ends ring
    dict with spec {}
    begin
    set planned [plan_rows $rows $kind $width $length $rail $devices $equal]
    set buses [row_tracks $planned]

    # with no ring to tie them, the rail's gate and strip tracks share a join column
    if {!$ring && [dict exists $buses $rail] && $rail ni $joins} {
        lappend joins $rail
    }
    draw_joins $joins $buses [rows_right $planned]

    set span [bounds]
    set ring_plan {}
    if {$ring} {
        set ring_plan [draw_cell_ring $kind $span $clearance $rail $buses]
        lassign [dict get $ring_plan outer] left bottom right top
        set span [list [expr {$left + [rule bus_end]}] $bottom [expr {$right - [rule bus_end]}] $top]
    }
    set bus_list [draw_buses $buses $span $aligned $rail $ring $bus_ends]

    lassign [bounds] origin_x origin_y
    shift [expr {-$origin_x}] [expr {-$origin_y}]
    render $name

    set result [dict create cell $name kind $kind width [um $width] length [um $length] \
        pitch [um [dict get [lindex $planned 0] pitch]] bbox [um_list [bounds]] \
        ports [ports_dict] rail $rail \
        devices [device_dict $planned $devices $origin_x $origin_y] \
        {*}[finger_lists $planned $origin_x $origin_y] \
        buses [bus_dict $bus_list $origin_x $origin_y] \
        rows [row_dict $planned $rows $origin_x $origin_y] \
        sequence [lmap row $rows {dict get $row slots}]]
    if {$ring} {
        dict set result ring [moved_ring $ring_plan $rail $origin_x $origin_y]
    }
    return $result
}

# drawing steps

# a row may carry its own width and length
proc anilay::plan_rows {rows kind width length rail devices equal} {
    set planned {}
    foreach row $rows {
        lappend planned [plan_row [dict merge [dict create rises {} width $width length $length] $row \
            [dict create kind $kind rail $rail devices $devices equal $equal]]]
    }
    return $planned
}

proc anilay::row_tracks {planned} {
    set buses [dict create]
    foreach info $planned {
        foreach item [dict get $info tracks] {
            lassign $item net side y
            dict lappend buses $net $y
        }
    }
    return $buses
}

proc anilay::rows_right {planned} {
    return [tcl::mathfunc::max {*}[lmap info $planned {dict get $info x1}]]
}

# join columns on the right, where the buses leave the cell
proc anilay::draw_joins {joins buses right} {
    set riser [expr {[rule riser] / 2}]
    set via [expr {[rule via1] / 2}]
    set track [expr {[rule track_width] / 2}]
    set index 0
    foreach net $joins {
        set heights [lsort -integer -unique [dict get $buses $net]]
        if {[llength $heights] < 2} {
            continue
        }
        set column [expr {$right + [rule column_offset] + $index * [rule column_pitch]}]
        incr index
        rect metal1 [expr {$column - $riser}] [expr {[lindex $heights 0] - $track}] \
            [expr {$column + $riser}] [expr {[lindex $heights end] + $track}]
        foreach y $heights {
            rect via1 [expr {$column - $via}] [expr {$y - $via}] [expr {$column + $via}] [expr {$y + $via}]
        }
    }
}

# ring round the content, with the rail buses tied to its sides
proc anilay::draw_cell_ring {kind content clearance rail buses} {
    set ring [plan_ring $kind $content $clearance [rule tap_width] $rail]
    set via [expr {[rule via1] / 2}]
    if {[dict exists $buses $rail]} {
        foreach y [dict get $buses $rail] {
            foreach side [list [dict get $ring left] [dict get $ring right]] {
                rect via1 [expr {$side - $via}] [expr {$y - $via}] [expr {$side + $via}] [expr {$y + $via}]
            }
        }
    }
    ring_label $ring
    return $ring
}

# buses leave at the right edge and start at their first via; the aligned
# buses all start at the first via of any of them, so both sides of the pair
# get equal lengths; inside a ring they stop short of its outer edge so that
# abutting rings keep met2.2
# Without a ring, the bus of a net that only the last strip carries would be
# shorter than its label, so it runs on to the label's end.
proc anilay::draw_buses {buses span aligned rail ring bus_ends} {
    variable shapes
    lassign $span left bottom right top
    set track [expr {[rule track_width] / 2}]
    set starts [dict create]
    set stops [dict create]
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$layer ne "via1"} continue
        set y [expr {($y0 + $y1) / 2}]
        if {![dict exists $starts $y] || $x0 < [dict get $starts $y]} {
            dict set starts $y $x0
        }
        if {![dict exists $stops $y] || $x1 > [dict get $stops $y]} {
            dict set stops $y $x1
        }
    }
    set common {}
    set common_stop {}
    foreach net $aligned {
        foreach y [dict get $buses $net] {
            set start [expr {max($left, [dict get $starts $y] - [rule via1_end])}]
            set common [expr {$common eq {} ? $start : min($common, $start)}]
            set stop [expr {[dict get $stops $y] + [rule via1_end]}]
            set common_stop [expr {$common_stop eq {} ? $stop : max($common_stop, $stop)}]
        }
    }
    set bus_list {}
    dict for {net heights} $buses {
        set first {}
        foreach y [lsort -integer -unique $heights] {
            set start [expr {$net in $aligned ? $common : max($left, [dict get $starts $y] - [rule via1_end])}]
            if {$bus_ends eq "vias"} {
                set stop [expr {$net in $aligned ? $common_stop : [dict get $stops $y] + [rule via1_end]}]
                set stop [expr {max(min($stop, $right), $start + 2 * $track)}]
            } else {
                set stop [expr {max($right, $start + 2 * $track)}]
            }
            rect metal2 $start [expr {$y - $track}] $stop [expr {$y + $track}]
            lappend bus_list [list $net $y $start $stop]
            if {$first eq {}} {
                set first [list $y $start]
            }
        }
        if {$net ne $rail || !$ring} {
            lassign $first y start
            port_label $net metal2 $start [expr {$y - $track}] [expr {$start + 2 * $track}] [expr {$y + $track}]
        }
    }
    return $bus_list
}

# result parts, moved to the cell's origin

proc anilay::finger_lists {planned origin_x origin_y} {
    set fingers {}
    set dummies {}
    set row_index 0
    foreach info $planned {
        foreach finger [dict get $info fingers] {
            lassign $finger label k x y
            set point [list [um [expr {$x - $origin_x}]] [um [expr {$y - $origin_y}]]]
            if {$label eq "dummy"} {
                lappend dummies $point
            } else {
                lappend fingers [list $label {*}$point $row_index]
            }
        }
        incr row_index
    }
    return [list fingers $fingers dummies $dummies]
}

proc anilay::device_dict {planned devices origin_x origin_y} {
    set sums [dict create]
    foreach info $planned {
        foreach finger [dict get $info fingers] {
            lassign $finger label k x y
            if {$label ne "dummy"} {
                dict lappend sums $label [expr {$x - $origin_x}] [expr {$y - $origin_y}]
            }
        }
    }
    set result [dict create]
    dict for {label nets} $devices {
        if {$label eq "dummy"} {
            continue
        }
        set xs {}
        set ys {}
        foreach {x y} [dict get $sums $label] {
            lappend xs $x
            lappend ys $y
        }
        set count [llength $xs]
        set centroid [list [um [expr {[tcl::mathop::+ {*}$xs] / double($count)}]] \
            [um [expr {[tcl::mathop::+ {*}$ys] / double($count)}]]]
        dict set result $label [dict merge $nets [dict create fingers $count centroid $centroid]]
    }
    return $result
}

proc anilay::bus_dict {bus_list origin_x origin_y} {
    set result [dict create]
    foreach item $bus_list {
        lassign $item net y start stop
        dict lappend result $net [list metal2 [um [expr {$y - $origin_y}]] [um [expr {$start - $origin_x}]] \
            [um [expr {$stop - $origin_x}]] [um [rule track_width]]]
    }
    return $result
}

proc anilay::row_dict {planned rows origin_x origin_y} {
    set result {}
    foreach info $planned row $rows {
        lappend result [dict create slots [dict get $row slots] \
            diff [list [um [expr {[dict get $info x0] - $origin_x}]] [um [expr {[dict get $info y0] - $origin_y}]] \
                [um [expr {[dict get $info x1] - $origin_x}]] [um [expr {[dict get $info y1] - $origin_y}]]]]
    }
    return $result
}

proc anilay::moved_ring {ring rail origin_x origin_y} {
    set result [dict create net $rail]
    foreach key {inner outer nwell} {
        if {[dict exists $ring $key]} {
            lassign [dict get $ring $key] x0 y0 x1 y1
            dict set result $key [um_list [list [expr {$x0 - $origin_x}] [expr {$y0 - $origin_y}] \
                [expr {$x1 - $origin_x}] [expr {$y1 - $origin_y}]]]
        }
    }
    return $result
}
