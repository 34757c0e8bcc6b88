proc anilay::check_devices {command devices} {
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        error "$command: -devices must be a dict of device labels, got '$devices'"
    }
    dict for {label nets} $devices {
        if {$label in {| dummy} || ![regexp {^[A-Za-z0-9_]+$} $label]} {
            error "$command: '$label' cannot be a device label"
        }
        if {[catch {dict keys $nets} keys] || [lsort $keys] ne {drain gate source}} {
            error "$command: device $label needs exactly gate, drain and source nets, got '$nets'"
        }
        dict for {role net} $nets {
            check_net $command "$label $role" $net
        }
        if {[dict get $nets drain] eq [dict get $nets source]} {
            error "$command: device $label has one net on drain and source"
        }
    }
}

proc anilay::check_sequence {command sequence devices} {
    if {[llength $sequence] == 0} {
        error "$command: the finger sequence is empty"
    }
    set previous |
    foreach label $sequence {
        if {$label eq "|" && $previous eq "|"} {
            error "$command: finger sequence '$sequence' has an empty island"
        }
        if {$label ne "|" && ![dict exists $devices $label]} {
            error "$command: finger sequence '$sequence' names unknown device $label"
        }
        set previous $label
    }
    if {$previous eq "|"} {
        error "$command: finger sequence '$sequence' ends in a break"
    }
    foreach label [dict keys $devices] {
        if {$label ni $sequence} {
            error "$command: device $label has no finger in '$sequence'"
        }
    }
}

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

# one row of fingers; local v runs from the diffusion edge under the S/D tracks
# towards the gate heads, and a flipped row puts the gate heads below; risers
# stop at their own track unless the cell asks for equal wires (the one-row pair)
proc anilay::plan_row {row} {
    dict with row {}
    set layer [layers $kind]
    set sd [rule strip]
    set pitch [expr {$length + $sd}]
    set contact [expr {[rule contact] / 2}]
    set pad [expr {$contact + [rule li_pc]}]
    set riser [expr {[rule riser] / 2}]
    set via [expr {[rule via1] / 2}]
    set track [expr {[rule track_width] / 2}]
    set head_bottom [expr {$width + [rule pc_diff]}]
    set head_top [expr {$width + [rule li_pad_top]}]

    set gate_y {}
    set index 0
    foreach net $gate_tracks {
        dict set gate_y $net [expr {$width + [rule track_offset] + $index * [rule track_pitch]}]
        incr index
    }
    set sd_y {}
    set index 0
    foreach net $sd_tracks {
        dict set sd_y $net [expr {-[rule track_offset] - $index * [rule track_pitch]}]
        incr index
    }
    set gate_top [expr {[llength $gate_tracks] ? [tcl::mathfunc::max {*}[dict values $gate_y]] + $track : 0}]
    set sd_bottom [expr {[tcl::mathfunc::min {*}[dict values $sd_y]] - $track}]

    set local {}
    set fingers {}
    set count [llength $slots]

    # diffusion islands
    set start {}
    for {set k 0} {$k <= $count} {incr k} {
        set label [expr {$k < $count ? [lindex $slots $k] : "|"}]
        if {$label ne "|" && $start eq {}} {
            set start $k
        } elseif {$label eq "|" && $start ne {}} {
            lappend local [list [dict get $layer diff] [expr {$x + $start * $pitch}] 0 \
                [expr {$x + $k * $pitch + $sd}] $width]
            set start {}
        }
    }
    set x0 $x
    set x1 [expr {$x + $count * $pitch + $sd}]
    if {$kind eq "pfet"} {
        set margin [rule nwell_pdiff]
        lappend local [list nwell [expr {$x0 - $margin}] [expr {-$margin}] \
            [expr {$x1 + $margin}] [expr {$width + $margin}]]
    }

    # fingers and gate heads
    for {set k 0} {$k < $count} {incr k} {
        set label [lindex $slots $k]
        if {$label eq "|"} {
            continue
        }
        set g0 [expr {$x + $k * $pitch + $sd}]
        set g1 [expr {$g0 + $length}]
        set xc [expr {$g0 + $length / 2}]
        lappend local [list [dict get $layer fet] $g0 0 $g1 $width]
        lappend local [list poly $g0 [expr {-[rule poly_end]}] $g1 0]
        lappend local [list poly $g0 $width $g1 $head_top]
        lappend local [list polycont [expr {$xc - $contact}] $head_bottom \
            [expr {$xc + $contact}] [expr {$head_bottom + 2 * $contact}]]
        lappend local [list locali [expr {$xc - $pad}] $head_bottom [expr {$xc + $pad}] $head_top]
        lappend fingers [list $label $k $xc]
        if {$label eq "dummy"} {
            continue
        }
        set net [dict get $devices $label gate]
        lappend local [list mcon [expr {$xc - $contact}] $head_bottom \
            [expr {$xc + $contact}] [expr {$head_bottom + 2 * $contact}]]
        set v [dict get $gate_y $net]
        lappend local [list metal1 [expr {$xc - $riser}] [expr {$head_bottom - [rule m1_contact_end]}] \
            [expr {$xc + $riser}] [expr {$equal ? $gate_top : $v + $track}]]
        lappend local [list via1 [expr {$xc - $via}] [expr {$v - $via}] [expr {$xc + $via}] [expr {$v + $via}]]
    }

    # source and drain strips
    set strip_list {}
    for {set k 0} {$k <= $count} {incr k} {
        set net [lindex $strips $k]
        if {$net eq {}} {
            continue
        }
        set xs [expr {$x + $k * $pitch + $sd / 2}]
        set c0 [rule contact_end]
        set c1 [expr {$width - [rule contact_end]}]
        lappend local [list locali [expr {$xs - $contact}] [expr {$c0 - [rule li_contact_end]}] \
            [expr {$xs + $contact}] [expr {$c1 + [rule li_contact_end]}]]
        lappend local [list [dict get $layer contact] [expr {$xs - $contact}] $c0 [expr {$xs + $contact}] $c1]
        lappend local [list mcon [expr {$xs - $contact}] $c0 [expr {$xs + $contact}] $c1]
        set v [dict get $sd_y $net]
        lappend local [list metal1 [expr {$xs - $riser}] [expr {$equal ? $sd_bottom : $v - $track}] \
            [expr {$xs + $riser}] [expr {$c1 + [rule m1_contact_end]}]]
        lappend local [list via1 [expr {$xs - $via}] [expr {$v - $via}] [expr {$xs + $via}] [expr {$v + $via}]]
        lappend strip_list [list $k $net $xs]
    }

    # dummy gates tied on li to the outer strip of their group
    set k 0
    while {$k < $count} {
        if {[lindex $slots $k] ne "dummy"} {
            incr k
            continue
        }
        set first $k
        while {$k < $count && [lindex $slots $k] eq "dummy"} {
            incr k
        }
        set last [expr {$k - 1}]
        set outer [expr {$first == 0 ? $first : $last + 1}]
        set xs [expr {$x + $outer * $pitch + $sd / 2}]
        set far [expr {$outer == $first ? $last : $first}]
        set xg [expr {$x + $far * $pitch + $sd + $length / 2}]
        set reach [expr {$xg > $xs ? $xg + $pad : $xg - $pad}]
        set edge [expr {$xg > $xs ? $xs - $contact : $xs + $contact}]
        lappend local [list locali $edge $head_bottom $reach $head_top]
        lappend local [list locali [expr {$xs - $contact}] [expr {$width - [rule contact_end]}] \
            [expr {$xs + $contact}] $head_top]
    }

    # local v to global y
    set base [expr {$flip ? $y + $width : $y}]
    set sign [expr {$flip ? -1 : 1}]
    foreach shape $local {
        lassign $shape name a0 v0 a1 v1
        rect $name $a0 [expr {$base + $sign * $v0}] $a1 [expr {$base + $sign * $v1}]
    }
    set result [dict create x0 $x0 x1 $x1 pitch $pitch \
        y0 $y y1 [expr {$y + $width}] yc [expr {$y + $width / 2}] strips $strip_list]
    set placed {}
    foreach finger $fingers {
        lassign $finger label k xc
        lappend placed [list $label $k $xc [dict get $result yc]]
    }
    dict set result fingers $placed
    set tracks {}
    dict for {net v} $gate_y {
        lappend tracks [list $net gate [expr {$base + $sign * $v}]]
    }
    dict for {net v} $sd_y {
        lappend tracks [list $net sd [expr {$base + $sign * $v}]]
    }
    dict set result tracks $tracks
    return $result
}

# rows, join columns, ring, buses and ports of a device cell
proc anilay::assemble {spec} {
    set equal 0
    dict with spec {}
    begin
    set planned {}
    foreach row $rows {
        lappend planned [plan_row [dict merge $row [dict create kind $kind width $width \
            length $length devices $devices equal $equal]]]
    }

    set buses [dict create]
    set right {}
    foreach info $planned {
        foreach item [dict get $info tracks] {
            lassign $item net side y
            dict lappend buses $net $y
        }
        lappend right [dict get $info x1]
    }
    set x1 [tcl::mathfunc::max {*}$right]

    # join columns on the right, where the buses leave the cell
    set riser [expr {[rule riser] / 2}]
    set via [expr {[rule via1] / 2}]
    set track [expr {[rule track_width] / 2}]
    set index 0
    foreach net $joins {
        set ys [lsort -integer -unique [dict get $buses $net]]
        if {[llength $ys] < 2} {
            continue
        }
        set cx [expr {$x1 + [rule column_offset] + $index * [rule column_pitch]}]
        incr index
        rect metal1 [expr {$cx - $riser}] [expr {[lindex $ys 0] - $track}] \
            [expr {$cx + $riser}] [expr {[lindex $ys end] + $track}]
        foreach y $ys {
            rect via1 [expr {$cx - $via}] [expr {$y - $via}] [expr {$cx + $via}] [expr {$y + $via}]
        }
    }
    set content [bounds]
    lassign $content bx0 by0 bx1 by1

    # ring, with the rail buses tied to its sides
    if {$ring} {
        set ring_plan [plan_ring $kind $content $clearance [rule tap_width] $rail]
        lassign [dict get $ring_plan outer] bx0 by0 bx1 by1
        if {[dict exists $buses $rail]} {
            foreach y [dict get $buses $rail] {
                foreach cx [list [dict get $ring_plan left] [dict get $ring_plan right]] {
                    rect via1 [expr {$cx - $via}] [expr {$y - $via}] [expr {$cx + $via}] [expr {$y + $via}]
                }
            }
        }
        ring_label $ring_plan

        # buses stop short of the ring's outer edge so that abutting rings keep met2.2
        set bx0 [expr {$bx0 + [rule bus_end]}]
        set bx1 [expr {$bx1 - [rule bus_end]}]
    }

    # buses leave at the right edge and start at their first via; with equal
    # wires they span the cell, so both sides of the pair get equal lengths
    variable shapes
    set starts [dict create]
    foreach shape $shapes {
        lassign $shape layer sx0 sy0 sx1 sy1
        if {$layer ne "via1"} continue
        set y [expr {($sy0 + $sy1) / 2}]
        if {![dict exists $starts $y] || $sx0 < [dict get $starts $y]} {
            dict set starts $y $sx0
        }
    }
    set bus_list {}
    dict for {net ys} $buses {
        set first {}
        foreach y [lsort -integer -unique $ys] {
            set start [expr {$equal ? $bx0 : max($bx0, [dict get $starts $y] - [rule via1_end])}]
            rect metal2 $start [expr {$y - $track}] $bx1 [expr {$y + $track}]
            lappend bus_list [list $net $y $start]
            if {$first eq {}} {
                set first [list $y $start]
            }
        }
        if {$net ne $rail || !$ring} {
            lassign $first y start
            port_label $net metal2 $start [expr {$y - $track}] [expr {$start + 2 * $track}] [expr {$y + $track}]
        }
    }

    # origin at the lower left corner
    lassign [bounds] ox oy
    shift [expr {-$ox}] [expr {-$oy}]
    render $name

    set fingers {}
    set dummies {}
    set sums [dict create]
    set row_index 0
    foreach info $planned {
        foreach finger [dict get $info fingers] {
            lassign $finger label k xc yc
            set point [list [um [expr {$xc - $ox}]] [um [expr {$yc - $oy}]]]
            if {$label eq "dummy"} {
                lappend dummies $point
                continue
            }
            lappend fingers [list $label {*}$point $row_index]
            dict lappend sums $label [expr {$xc - $ox}] [expr {$yc - $oy}]
        }
        incr row_index
    }
    set device_dict [dict create]
    dict for {label nets} $devices {
        if {$label eq "dummy"} {
            continue
        }
        set xs {}
        set ys {}
        foreach {xv yv} [dict get $sums $label] {
            lappend xs $xv
            lappend ys $yv
        }
        set n [llength $xs]
        set centroid [list [um [expr {[tcl::mathop::+ {*}$xs] / double($n)}]] \
            [um [expr {[tcl::mathop::+ {*}$ys] / double($n)}]]]
        dict set device_dict $label [dict merge $nets [dict create fingers $n centroid $centroid]]
    }
    set bus_dict [dict create]
    foreach item $bus_list {
        lassign $item net y start
        dict lappend bus_dict $net [list metal2 [um [expr {$y - $oy}]] [um [expr {$start - $ox}]] \
            [um [expr {$bx1 - $ox}]] [um [rule track_width]]]
    }
    set row_dict {}
    foreach info $planned row $rows {
        lappend row_dict [dict create slots [dict get $row slots] \
            diff [list [um [expr {[dict get $info x0] - $ox}]] [um [expr {[dict get $info y0] - $oy}]] \
                [um [expr {[dict get $info x1] - $ox}]] [um [expr {[dict get $info y1] - $oy}]]]]
    }

    set result [dict create cell $name kind $kind width [um $width] length [um $length] \
        pitch [um [dict get [lindex $planned 0] pitch]] bbox [um_list [bounds]] \
        ports [ports_dict] rail $rail devices $device_dict fingers $fingers dummies $dummies \
        buses $bus_dict rows $row_dict sequence [lmap row $rows {dict get $row slots}]]
    if {$ring} {
        set moved [dict create net $rail]
        foreach key {inner outer nwell} {
            if {[dict exists $ring_plan $key]} {
                lassign [dict get $ring_plan $key] a b c d
                dict set moved $key [um_list [list [expr {$a - $ox}] [expr {$b - $oy}] \
                    [expr {$c - $ox}] [expr {$d - $oy}]]]
            }
        }
        dict set result ring $moved
    }
    return $result
}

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

proc anilay::check_common {command values} {
    dict with values {}
    check_name $command $name
    check_kind $command $kind
    check_size $command $width $length
    check_net $command rail $rail
    check_count $command dummies $dummies 0
    check_bool $command ring $ring
    check_ring $command $kind $clearance [rule_um tap_width]
}

proc anilay::device_row {args} {
    set command anilay::device_row
    variable required
    set values [options $command [dict create name $required kind nfet width $required \
        length $required fingers 0 sequence {} devices {M {gate g drain d source s}} \
        rail {} dummies 1 ring 1 clearance [rule_um ring_clearance]] $args]
    if {[dict get $values rail] eq {}} {
        dict set values rail [default_rail [dict get $values kind]]
    }
    check_common $command $values
    dict with values {}

    check_devices $command $devices
    check_count $command fingers $fingers 0
    if {$sequence eq {}} {
        if {$fingers == 0} {
            error "$command: give -fingers or -sequence"
        }
        if {[dict size $devices] != 1} {
            error "$command: -fingers needs a single device, use -sequence for several"
        }
        set sequence [lrepeat $fingers [lindex [dict keys $devices] 0]]
    } elseif {$fingers != 0} {
        error "$command: give -fingers or -sequence, not both"
    }
    check_sequence $command $sequence $devices

    lassign [arrange $command $sequence $devices $rail $dummies] slots strips
    set all [dict merge $devices [dict create dummy [dict create gate $rail drain $rail source $rail]]]
    lassign [track_order $slots $strips $devices $rail] gate_tracks sd_tracks
    set joins {}
    foreach net $gate_tracks {
        if {$net in $sd_tracks && !($ring && $net eq $rail)} {
            lappend joins $net
        }
    }
    set row [dict create slots $slots strips $strips x 0 y 0 flip 0 \
        gate_tracks $gate_tracks sd_tracks $sd_tracks]
    return [assemble [dict create name $name kind $kind width [du $width] length [du $length] \
        rail $rail ring $ring clearance [du $clearance] devices $all rows [list $row] joins $joins]]
}
