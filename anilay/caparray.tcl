# assignment checks

proc anilay::check_assignment {command units rows columns} {
    check_count $command rows $rows 1
    check_count $command columns $columns 1
    if {[catch {dict size $units} size] || $size == 0} {
        error "$command: -units must be capacitor names with unit counts, got '$units'"
    }
    if {2 * $size != [llength $units]} {
        error "$command: -units '$units' names a capacitor twice"
    }
    set total 0
    set odd {}
    dict for {capacitor count} $units {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $capacitor]} {
            error "$command: capacitor name '$capacitor' must be a word of letters, digits and underscores"
        }
        if {![string is integer -strict $count] || $count < 0} {
            error "$command: capacitor $capacitor needs a whole number of units, got '$count'"
        }
        if {$count == 0} {
            error "$command: capacitor $capacitor has no units"
        }
        incr total $count
        if {$count % 2} {
            lappend odd $capacitor
        }
    }
    set cells [expr {$rows * $columns}]
    if {$total != $cells} {
        error "$command: the unit counts add up to $total, but $rows rows of $columns fill $cells"
    }

    # only an array of odd rows and columns has a centre unit, and only one capacitor can take it
    if {[llength $odd] > $cells % 2} {
        error "$command: capacitors [join $odd { and }] have odd unit counts, and a $rows by $columns\
            array can centre [expr {$cells % 2 ? "only one" : "none"}] of them"
    }
}

# each capacitor's top and bottom net, {top NET bottom NET}
proc anilay::check_plate_nets {command units nets dummy_net dummies} {
    if {[catch {dict size $nets}]} {
        error "$command: -nets must be capacitor names with {top NET bottom NET}, got '$nets'"
    }
    dict for {capacitor plates} $nets {
        if {![dict exists $units $capacitor]} {
            error "$command: -nets names capacitor $capacitor, which has no units"
        }
        if {[catch {dict keys $plates} keys] || [lsort $keys] ne {bottom top}} {
            error "$command: capacitor $capacitor needs exactly top and bottom nets, got '$plates'"
        }
    }
    set result [dict create]
    dict for {capacitor count} $units {
        set plates [dict create top ${capacitor}_top bottom ${capacitor}_bottom]
        if {[dict exists $nets $capacitor]} {
            set plates [dict get $nets $capacitor]
        }
        dict for {plate net} $plates {
            check_net $command "$capacitor $plate" $net
        }
        if {[dict get $plates top] eq [dict get $plates bottom]} {
            error "$command: capacitor $capacitor has one net [dict get $plates top] on both plates"
        }
        dict set result $capacitor [dict create top [dict get $plates top] bottom [dict get $plates bottom]]
    }

    # a net carries one kind of plate, since tops and bottoms come out on separate buses
    set tops [lsort -unique [lmap capacitor [dict keys $result] {dict get $result $capacitor top}]]
    set bottoms [lsort -unique [lmap capacitor [dict keys $result] {dict get $result $capacitor bottom}]]
    foreach net $tops {
        if {$net in $bottoms} {
            error "$command: net $net is a top plate of one capacitor and a bottom plate of another"
        }
    }
    if {$dummies > 0 && ($dummy_net in $tops || $dummy_net in $bottoms)} {
        error "$command: the dummy net $dummy_net is also a capacitor's plate"
    }
    return $result
}

# common-centroid order

# Positions mirrored through the array's centre are taken in pairs, nearest
# the centre first, and the smallest capacitors take the nearest pairs. Of two
# pairs equally near, the one whose lower position comes first, row by row
# from the bottom, is taken first. A capacitor with an odd count also takes
# the centre unit.
proc anilay::mim_order {units rows columns} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mirror_r [expr {$rows - 1 - $r}]
            set mirror_c [expr {$columns - 1 - $c}]
            if {$r * $columns + $c >= $mirror_r * $columns + $mirror_c} continue
            set dx [expr {2 * $c - ($columns - 1)}]
            set dy [expr {2 * $r - ($rows - 1)}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $r $c $mirror_r $mirror_c]
        }
    }
    set pairs [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $pairs]]]

    set grid [dict create]
    set by_size [lsort -stride 2 -index 1 -integer $units]
    foreach {capacitor count} $by_size {
        if {$count % 2} {
            dict set grid [expr {$rows / 2}],[expr {$columns / 2}] $capacitor
        }
        for {set k 0} {$k < $count / 2} {incr k} {
            set pairs [lassign $pairs pair]
            lassign $pair distance r c mirror_r mirror_c
            dict set grid $r,$c $capacitor
            dict set grid $mirror_r,$mirror_c $capacitor
        }
    }
    set order {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [dict get $grid $r,$c]
        }
        lappend order $row
    }
    return $order
}

# routing channels

# Gap k lies left of active column k. The channels form a set that is mirrored
# through the array's centre, so that the columns stay symmetric. Pairs of
# columns share a channel, in an odd count the middle column has one on each
# side, and a column left over at an edge has one on its outer side.
proc anilay::mim_channels {columns} {
    if {$columns % 2 == 0} {
        set gaps {}
        for {set k 1} {$k < $columns} {incr k 2} {
            lappend gaps $k
        }
        return $gaps
    }
    set middle [expr {$columns / 2}]
    set gaps [list $middle [expr {$middle + 1}]]
    for {set k [expr {$middle - 2}]} {$k >= 0} {incr k -2} {
        lappend gaps $k [expr {$columns - $k}]
    }
    return [lsort -integer $gaps]
}

# the channel and side of a unit's tracks: a unit on the left side of its
# channel has the channel on its right
proc anilay::mim_channel_of {gaps rows r c} {
    set left [expr {$c in $gaps}]
    set right [expr {($c + 1) in $gaps}]
    if {$left && $right} {
        if {$r < $rows / 2} {
            return [list $c right]
        }
        return [list [expr {$c + 1}] left]
    }
    if {$right} {
        return [list [expr {$c + 1}] left]
    }
    return [list $c right]
}

# Units of one capacitor in consecutive rows on one side of a channel share a
# pair of tracks. Each side lists its runs bottom first, and the lowest run
# takes the track pair farthest from the channel's centre.
proc anilay::mim_runs {order gaps} {
    set rows [llength $order]
    set columns [llength [lindex $order 0]]
    set runs [dict create]
    foreach gap $gaps {
        dict set runs $gap left {}
        dict set runs $gap right {}
    }
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            lassign [mim_channel_of $gaps $rows $r $c] gap side
            set capacitor [lindex $order $r $c]
            set list [dict get $runs $gap $side]
            lassign [lindex $list end] last_capacitor last_column last_rows
            if {[llength $list] && $last_capacitor eq $capacitor && $last_column == $c
                    && [lindex $last_rows end] == $r - 1} {
                lset list end 2 [concat $last_rows $r]
            } else {
                lappend list [list $capacitor $c [list $r]]
            }
            dict set runs $gap $side $list
        }
    }
    return $runs
}

proc anilay::caparray {args} {
    set command anilay::caparray
    variable required
    set values [options $command [dict create name $required units $required rows $required \
        columns $required size $required spacing [rule_um mim_space] nets {} dummies 1 \
        dummy_net dummy side left] $args]
    dict with values {}

    # every check before drawing
    check_name $command $name
    check_assignment $command $units $rows $columns
    check_count $command dummies $dummies 0
    check_net $command dummy $dummy_net
    set plates [check_plate_nets $command $units $nets $dummy_net $dummies]
    if {$side ni {left right}} {
        error "$command: -side must be left or right, got '$side'"
    }
    check_length $command size $size
    set least [expr {max([rule mim_size_min], [rule mim_contact_min] + 2 * [rule mim_contact_inset])}]
    if {[internal_units $size] < $least} {
        error "$command: unit size $size um is below the minimum of [um $least] um (capm.1)"
    }
    check_length $command spacing $spacing
    if {[internal_units $spacing] < [rule mim_space]} {
        error "$command: spacing $spacing um is below the minimum of [rule_um mim_space] um\
            between units of different capacitors (capm.2b)"
    }

    set unit [internal_units $size]
    set space [internal_units $spacing]
    set enclosure [rule mim_enclosure]
    set clearance [rule mim_clearance]
    set contact_half [expr {min([rule mim_contact], $unit - 2 * [rule mim_contact_inset]) / 2}]
    set metal4_half [expr {$contact_half + [rule mim_metal4_overlap]}]
    set track [rule mim_track]
    set half [expr {$track / 2}]
    set pitch [rule mim_track_pitch]
    set via_half [expr {[rule mim_via] / 2}]
    set pad_half [expr {$via_half + [rule mim_via_end]}]
    set pad_long [expr {[rule mim_pad_length] / 2}]
    set bus_width [rule mim_bus]
    set bus_pitch [rule mim_bus_pitch]

    set order [mim_order $units $rows $columns]
    set gaps [mim_channels $columns]
    set runs [mim_runs $order $gaps]

    # channel width from the busiest channel, the same for all to keep the columns symmetric
    set busiest 0
    foreach gap $gaps {
        set busiest [expr {max($busiest, [llength [dict get $runs $gap left]] + [llength [dict get $runs $gap right]])}]
    }
    set channel [expr {2 * $clearance + $busiest * $pitch}]

    # grid of units, dummy rings included, column by column from the left
    set grid_rows [expr {$rows + 2 * $dummies}]
    set grid_columns [expr {$columns + 2 * $dummies}]
    set xs {}
    set x [expr {$dummies == 0 && 0 in $gaps ? $channel : 0}]
    for {set j 0} {$j < $grid_columns} {incr j} {
        lappend xs $x
        set gap [expr {$j + 1 - $dummies}]
        incr x [expr {$unit + ($gap >= 0 && $gap <= $columns && $gap in $gaps ? $channel : $space)}]
    }
    set ys {}
    for {set i 0} {$i < $grid_rows} {incr i} {
        lappend ys [expr {$i * ($unit + $space)}]
    }

    # left capm edge of each channel
    set channel_left [dict create]
    foreach gap $gaps {
        set j [expr {$gap + $dummies - 1}]
        dict set channel_left $gap [expr {$j >= 0 ? [lindex $xs $j] + $unit : [lindex $xs 0] - $channel}]
    }

    # buses from the top: bottom plates, the dummies between them and the tops, top plates
    set bottom_nets [lmap capacitor [dict keys $plates] {dict get $plates $capacitor bottom}]
    set bus_nets {}
    foreach net [concat $bottom_nets [expr {$dummies > 0 ? $dummy_net : {}}] \
            [lmap capacitor [dict keys $plates] {dict get $plates $capacitor top}]] {
        if {$net ni $bus_nets} {
            lappend bus_nets $net
        }
    }
    set bus_y [dict create]
    set index 0
    foreach net $bus_nets {
        dict set bus_y $net [expr {-$clearance - $bus_width / 2 - $index * $bus_pitch}]
        incr index
    }

    begin
    set vias [dict create]

    # units
    set positions [dict create]
    set dummy_units {}
    for {set i 0} {$i < $grid_rows} {incr i} {
        for {set j 0} {$j < $grid_columns} {incr j} {
            set x0 [lindex $xs $j]
            set y0 [lindex $ys $i]
            set x1 [expr {$x0 + $unit}]
            set y1 [expr {$y0 + $unit}]
            rect mimcap $x0 $y0 $x1 $y1
            set xc [expr {$x0 + $unit / 2}]
            set yc [expr {$y0 + $unit / 2}]
            rect mimcc [expr {$xc - $contact_half}] [expr {$yc - $contact_half}] \
                [expr {$xc + $contact_half}] [expr {$yc + $contact_half}]
            rect metal4 [expr {$xc - $metal4_half}] [expr {$yc - $metal4_half}] \
                [expr {$xc + $metal4_half}] [expr {$yc + $metal4_half}]
            rect metal3 [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] \
                [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]
            set r [expr {$i - $dummies}]
            set c [expr {$j - $dummies}]
            set centre [list [expr {$x0 + $unit / 2.0}] [expr {$y0 + $unit / 2.0}]]
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
                dict lappend positions [lindex $order $r $c] $centre
            } else {
                lappend dummy_units [list $i $j]
            }
        }
    }

    # tracks and stubs of the active units
    set quarter [expr {$unit / 4}]
    dict for {gap sides} $runs {
        set left_edge [dict get $channel_left $gap]
        set right_edge [expr {$left_edge + $channel}]
        dict for {edge list} $sides {
            set slot 0
            foreach run $list {
                lassign $run capacitor c run_rows
                set j [expr {$c + $dummies}]
                if {$edge eq "left"} {
                    set m3_x0 [expr {$left_edge + $clearance + $slot * $pitch}]
                    set m4_x0 [expr {$m3_x0 + $track}]
                    set plate_edge [expr {[lindex $xs $j] + $unit}]
                } else {
                    set m3_x0 [expr {$right_edge - $clearance - $slot * $pitch - $track}]
                    set m4_x0 [expr {$m3_x0 - $track}]
                    set plate_edge [lindex $xs $j]
                }
                set contact [expr {[lindex $xs $j] + $unit / 2}]
                set m3_top {}
                set m4_top {}
                foreach r $run_rows {
                    set y0 [lindex $ys [expr {$r + $dummies}]]
                    set m3_y [expr {$y0 + $quarter}]
                    set m4_y [expr {$y0 + $unit / 2}]
                    rect metal3 $plate_edge [expr {$m3_y - $half}] \
                        [expr {$edge eq "left" ? $m3_x0 + $track : $m3_x0}] [expr {$m3_y + $half}]
                    rect metal4 $contact [expr {$m4_y - $half}] \
                        [expr {$edge eq "left" ? $m4_x0 + $track : $m4_x0}] [expr {$m4_y + $half}]
                    set m3_top [expr {$m3_y + $half}]
                    set m4_top [expr {$m4_y + $half}]
                }
                set bottom [dict get $plates $capacitor bottom]
                set top [dict get $plates $capacitor top]
                set y [dict get $bus_y $bottom]
                rect metal3 $m3_x0 [expr {$y - $pad_half}] [expr {$m3_x0 + $track}] $m3_top
                dict lappend vias $bottom [list via2 [expr {$m3_x0 + $half}] $y]
                set y [dict get $bus_y $top]
                rect metal4 $m4_x0 [expr {$y - $pad_half}] [expr {$m4_x0 + $track}] $m4_top
                dict lappend vias $top [list stack [expr {$m4_x0 + $half}] $y]
                incr slot
            }
        }
    }

    # dummies: bridges where no track passes, one tie of both plates and one
    # drop to the dummy bus for each joined piece
    set piece [dict create]
    foreach cell $dummy_units {
        dict set piece $cell $cell
    }
    foreach cell $dummy_units {
        lassign $cell i j
        foreach {di dj} {0 1 1 0} {
            set other [list [expr {$i + $di}] [expr {$j + $dj}]]
            if {![dict exists $piece $other]} continue
            set gap [expr {$j + 1 - $dummies}]
            if {$dj && $gap >= 0 && $gap <= $columns && $gap in $gaps && $i < $rows + $dummies} continue
            set x0 [lindex $xs $j]
            set y0 [lindex $ys $i]
            set xc [expr {$x0 + $unit / 2}]
            set yc [expr {$y0 + $unit / 2}]
            if {$dj} {
                set x_next [lindex $xs [expr {$j + 1}]]
                rect metal3 [expr {$x0 + $unit}] [expr {$yc - $half}] $x_next [expr {$yc + $half}]
                rect metal4 $xc [expr {$yc - $half}] [expr {$x_next + $unit / 2}] [expr {$yc + $half}]
            } else {
                set y_next [lindex $ys [expr {$i + 1}]]
                rect metal3 [expr {$xc - $half}] [expr {$y0 + $unit}] [expr {$xc + $half}] $y_next
                rect metal4 [expr {$xc - $half}] $yc [expr {$xc + $half}] [expr {$y_next + $unit / 2}]
            }
            set from [mim_root $piece $cell]
            set to [mim_root $piece $other]
            if {$from ne $to} {
                dict set piece $from $to
            }
        }
    }
    set tied {}
    foreach cell [lsort -integer -index 1 [lsearch -all -inline -index 0 -integer $dummy_units 0]] {
        set root [mim_root $piece $cell]
        if {$root in $tied} continue
        lappend tied $root
        set xc [expr {[lindex $xs [lindex $cell 1]] + $unit / 2}]
        set y [dict get $bus_y $dummy_net]
        set tie_top [expr {-[rule mim_tie_offset]}]
        set tie_bottom [expr {$tie_top - 2 * $via_half}]
        rect metal3 [expr {$xc - $half}] [expr {$y - $pad_half}] [expr {$xc + $half}] 0
        rect metal4 [expr {$xc - $half}] [expr {$tie_bottom - [rule mim_via_end]}] \
            [expr {$xc + $half}] [expr {$unit / 2}]
        rect via3 [expr {$xc - $via_half}] $tie_bottom [expr {$xc + $via_half}] $tie_top
        dict lappend vias $dummy_net [list via2 $xc $y]
    }

    # buses run from the farthest via to the side edge, where the port is labelled
    lassign [bounds] left_end - right_end
    set buses [dict create]
    foreach net $bus_nets {
        set y [dict get $bus_y $net]
        set xs_net [lmap via [dict get $vias $net] {lindex $via 1}]
        foreach via [dict get $vias $net] {
            lassign $via kind x
            rect via2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
            if {$kind eq "stack"} {
                rect metal3 [expr {$x - $pad_half}] [expr {$y - $pad_long}] [expr {$x + $pad_half}] [expr {$y + $pad_long}]
                rect via3 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
            }
        }
        if {$side eq "left"} {
            set start $left_end
            set end [expr {[tcl::mathfunc::max {*}$xs_net] + $via_half + [rule mim_bus_end]}]
            port_label $net metal2 $start [expr {$y - $bus_width / 2}] [expr {$start + $bus_width}] [expr {$y + $bus_width / 2}]
        } else {
            set start [expr {[tcl::mathfunc::min {*}$xs_net] - $via_half - [rule mim_bus_end]}]
            set end $right_end
            port_label $net metal2 [expr {$end - $bus_width}] [expr {$y - $bus_width / 2}] $end [expr {$y + $bus_width / 2}]
        }
        rect metal2 $start [expr {$y - $bus_width / 2}] $end [expr {$y + $bus_width / 2}]
        dict set buses $net [list $start $end $y]
    }

    # The strip below the units holds the buses. A trunk from below may enter
    # it up to the capm.11 clearance under the lowest capm, away from the
    # array's own metal3 there.
    variable shapes
    set strip_top [expr {-$clearance}]
    set keepout {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {$layer ne "metal3" || $y0 >= $strip_top} continue
        lappend keepout [list $x0 $y0 $x1 [expr {min($y1, $strip_top)}]]
    }

    # origin at the lower-left corner
    lassign [bounds] origin_x origin_y
    shift [expr {-$origin_x}] [expr {-$origin_y}]
    render $name
    set strip [dict create top [um [expr {$strip_top - $origin_y}]] keepout [lmap box $keepout {
        lassign $box x0 y0 x1 y1
        um_list [list [expr {$x0 - $origin_x}] [expr {$y0 - $origin_y}] [expr {$x1 - $origin_x}] [expr {$y1 - $origin_y}]]
    }]]

    set capacitors [dict create]
    set xs_active {}
    set ys_active {}
    dict for {capacitor count} $units {
        set points {}
        set sum_x 0.0
        set sum_y 0.0
        foreach point [dict get $positions $capacitor] {
            lassign $point x y
            set x [um [expr {$x - $origin_x}]]
            set y [um [expr {$y - $origin_y}]]
            lappend points [list $x $y]
            lappend xs_active $x
            lappend ys_active $y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        dict set capacitors $capacitor [dict create units $count \
            top [dict get $plates $capacitor top] bottom [dict get $plates $capacitor bottom] \
            positions $points centroid [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]]
    }
    set centre [list [expr {([tcl::mathfunc::min {*}$xs_active] + [tcl::mathfunc::max {*}$xs_active]) / 2}] \
        [expr {([tcl::mathfunc::min {*}$ys_active] + [tcl::mathfunc::max {*}$ys_active]) / 2}]]
    set dummy_positions [lmap cell $dummy_units {
        lassign $cell i j
        list [um [expr {[lindex $xs $j] + $unit / 2.0 - $origin_x}]] [um [expr {[lindex $ys $i] + $unit / 2.0 - $origin_y}]]
    }]
    set bus_list [dict create]
    dict for {net bus} $buses {
        lassign $bus start end y
        dict set bus_list $net [list [list metal2 [um [expr {$y - $origin_y}]] [um [expr {$start - $origin_x}]] \
            [um [expr {$end - $origin_x}]] [um $bus_width]]]
    }

    set result [dict create cell $name kind mim bbox [um_list [bounds]] ports [ports_dict] \
        buses $bus_list side $side size $size spacing $spacing rows $rows columns $columns \
        order $order centre $centre capacitors $capacitors dummies $dummy_positions strip $strip]
    if {$dummies > 0} {
        dict set result dummy_net $dummy_net
    }
    return $result
}

# the piece of joined dummies that a dummy belongs to
proc anilay::mim_root {piece cell} {
    while {[dict get $piece $cell] ne $cell} {
        set cell [dict get $piece $cell]
    }
    return $cell
}
