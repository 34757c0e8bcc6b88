# one row of fingers; local v runs from the diffusion edge under the S/D tracks
# towards the gate heads, and a flipped row puts the gate heads below; risers
# stop at their own track unless the cell asks for equal wires (the one-row pair)
proc anilay::plan_row {row} {
    set geometry [row_geometry $row]
    lassign [row_fingers $geometry] finger_shapes fingers
    lassign [row_strips $geometry] strip_shapes strip_list
    set local [concat [row_islands $geometry] $finger_shapes $strip_shapes [row_dummy_ties $geometry]]
    dict with geometry {}

    # local v to global y
    set base [expr {$flip ? $y + $width : $y}]
    set sign [expr {$flip ? -1 : 1}]
    foreach shape $local {
        lassign $shape name a0 v0 a1 v1
        rect $name $a0 [expr {$base + $sign * $v0}] $a1 [expr {$base + $sign * $v1}]
    }
    set centre_y [expr {$y + $width / 2}]
    set placed {}
    foreach finger $fingers {
        lassign $finger label k centre
        lappend placed [list $label $k $centre $centre_y]
    }
    set tracks {}
    dict for {net v} $gate_y {
        lappend tracks [list $net gate [expr {$base + $sign * $v}]]
    }
    dict for {net v} $strip_y {
        lappend tracks [list $net strip [expr {$base + $sign * $v}]]
    }
    return [dict create x0 $x x1 [row_right $geometry] pitch $pitch \
        y0 $y y1 [expr {$y + $width}] centre_y $centre_y strips $strip_list \
        fingers $placed tracks $tracks]
}

# sizes and track heights shared by the drawing steps of a row
proc anilay::row_geometry {row} {
    dict with row {}
    set geometry [dict merge $row [dict create layer [layers $kind] \
        strip_width [rule strip] pitch [expr {$length + [rule strip]}] \
        contact [expr {[rule contact] / 2}] pad [expr {[rule contact] / 2 + [rule li_pc]}] \
        neck [expr {[rule contact] / 2 + [rule pc_poly_end]}] \
        riser [expr {[rule riser] / 2}] via [expr {[rule via1] / 2}] track [expr {[rule track_width] / 2}] \
        head_bottom [expr {$width + [rule pc_diff]}] head_top [expr {$width + [rule li_pad_top]}] \
        count [llength $slots]]]

    set gate_y {}
    set index 0
    foreach net $gate_tracks {
        dict set gate_y $net [expr {$width + [rule track_offset] + $index * [rule track_pitch]}]
        incr index
    }
    set strip_y {}
    set index 0
    foreach net $strip_tracks {
        if {$net ne {}} {
            dict set strip_y $net [expr {-[rule track_offset] - $index * [rule track_pitch]}]
        }
        incr index
    }
    set track [dict get $geometry track]
    dict set geometry gate_y $gate_y
    dict set geometry strip_y $strip_y
    dict set geometry gate_top [expr {[llength $gate_tracks] ? [tcl::mathfunc::max {*}[dict values $gate_y]] + $track : 0}]
    dict set geometry strip_bottom [expr {[tcl::mathfunc::min {*}[dict values $strip_y]] - $track}]
    return $geometry
}

proc anilay::row_right {geometry} {
    dict with geometry {}
    return [expr {$x + $count * $pitch + $strip_width}]
}

# diffusion islands and the nwell of a pfet row
proc anilay::row_islands {geometry} {
    dict with geometry {}
    set local {}
    set start {}
    for {set k 0} {$k <= $count} {incr k} {
        set label [expr {$k < $count ? [lindex $slots $k] : "|"}]
        if {$label ne "|" && $start eq {}} {
            set start $k
        } elseif {$label eq "|" && $start ne {}} {
            lappend local [list [dict get $layer diff] [expr {$x + $start * $pitch}] 0 \
                [expr {$x + $k * $pitch + $strip_width}] $width]
            set start {}
        }
    }
    if {$kind eq "pfet"} {
        set margin [rule nwell_pdiff]
        lappend local [list nwell [expr {$x - $margin}] [expr {-$margin}] \
            [expr {[row_right $geometry] + $margin}] [expr {$width + $margin}]]
    }
    return $local
}

# fingers and gate heads, with risers to the gate tracks; past the end cap a
# head narrows to the poly contact and its enclosure, which keeps its area small
proc anilay::row_fingers {geometry} {
    dict with geometry {}
    set local {}
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        set label [lindex $slots $k]
        if {$label eq "|"} {
            continue
        }
        set gate_left [expr {$x + $k * $pitch + $strip_width}]
        set gate_right [expr {$gate_left + $length}]
        set centre [expr {$gate_left + $length / 2}]
        lappend local [list [dict get $layer fet] $gate_left 0 $gate_right $width]
        lappend local [list poly $gate_left [expr {-[rule poly_end]}] $gate_right 0]
        lappend local [list poly $gate_left $width $gate_right [expr {$width + [rule poly_end]}]]
        lappend local [list poly [expr {$centre - $neck}] [expr {$width + [rule poly_end]}] \
            [expr {$centre + $neck}] $head_top]
        lappend local [list polycont [expr {$centre - $contact}] $head_bottom \
            [expr {$centre + $contact}] [expr {$head_bottom + 2 * $contact}]]
        lappend local [list locali [expr {$centre - $pad}] $head_bottom [expr {$centre + $pad}] $head_top]
        lappend fingers [list $label $k $centre]
        if {$label eq "dummy"} {
            if {[dummy_on_rail $slots $strips $rail $k]} {
                continue
            }
            set net $rail
        } else {
            set net [dict get $devices $label gate]
        }
        lappend local [list mcon [expr {$centre - $contact}] $head_bottom \
            [expr {$centre + $contact}] [expr {$head_bottom + 2 * $contact}]]
        set v [dict get $gate_y $net]
        lappend local [list metal1 [expr {$centre - $riser}] [expr {$head_bottom - [rule m1_contact_end]}] \
            [expr {$centre + $riser}] [expr {$equal ? $gate_top : $v + $track}]]
        lappend local [list via1 [expr {$centre - $via}] [expr {$v - $via}] [expr {$centre + $via}] [expr {$v + $via}]]
    }
    return [list $local $fingers]
}

# source and drain strips, with risers to their tracks; a rising strip's
# riser goes up past the gate heads to its net's gate track
proc anilay::row_strips {geometry} {
    dict with geometry {}
    set local {}
    set strip_list {}
    set contact_bottom [rule contact_end]
    set contact_top [expr {$width - [rule contact_end]}]
    for {set k 0} {$k <= $count} {incr k} {
        set net [lindex $strips $k]
        if {$net eq {}} {
            continue
        }
        set strip_x [expr {$x + $k * $pitch + $strip_width / 2}]
        lappend local [list locali [expr {$strip_x - $contact}] [expr {$contact_bottom - [rule li_contact_end]}] \
            [expr {$strip_x + $contact}] [expr {$contact_top + [rule li_contact_end]}]]
        lappend local [list [dict get $layer contact] [expr {$strip_x - $contact}] $contact_bottom \
            [expr {$strip_x + $contact}] $contact_top]
        lappend local [list mcon [expr {$strip_x - $contact}] $contact_bottom [expr {$strip_x + $contact}] $contact_top]
        if {$net in $rises} {
            set v [dict get $gate_y $net]
            lappend local [list metal1 [expr {$strip_x - $riser}] [expr {$contact_bottom - [rule m1_contact_end]}] \
                [expr {$strip_x + $riser}] [expr {$v + $track}]]
        } else {
            set v [dict get $strip_y $net]
            lappend local [list metal1 [expr {$strip_x - $riser}] [expr {$equal ? $strip_bottom : $v - $track}] \
                [expr {$strip_x + $riser}] [expr {$contact_top + [rule m1_contact_end]}]]
        }
        lappend local [list via1 [expr {$strip_x - $via}] [expr {$v - $via}] [expr {$strip_x + $via}] [expr {$v + $via}]]
        lappend strip_list [list $k $net $strip_x]
    }
    return [list $local $strip_list]
}

# dummy gates on the rail strips tied on li to the outer strip of their group
proc anilay::row_dummy_ties {geometry} {
    dict with geometry {}
    set local {}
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
        if {![dummy_on_rail $slots $strips $rail $first]} {
            continue
        }
        set left_end [expr {$first == 0 || [lindex $slots $first-1] eq "|"}]
        set outer [expr {$left_end ? $first : $last + 1}]
        set far [expr {$left_end ? $last : $first}]
        set strip_x [expr {$x + $outer * $pitch + $strip_width / 2}]
        set gate_x [expr {$x + $far * $pitch + $strip_width + $length / 2}]
        set reach [expr {$gate_x > $strip_x ? $gate_x + $pad : $gate_x - $pad}]
        set edge [expr {$gate_x > $strip_x ? $strip_x - $contact : $strip_x + $contact}]
        lappend local [list locali $edge $head_bottom $reach $head_top]
        lappend local [list locali [expr {$strip_x - $contact}] [expr {$width - [rule contact_end]}] \
            [expr {$strip_x + $contact}] $head_top]
    }
    return $local
}

proc anilay::device_row {args} {
    set command anilay::device_row
    variable required
    set values [options $command [dict create name $required kind nfet width $required \
        length $required fingers 0 sequence {} devices {M {gate g drain d source s}} \
        rail {} dummies 1 ring 1 clearance [rule_um ring_clearance] bus_ends ring] $args]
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
    lassign [track_order $slots $strips $devices $rail] gate_tracks strip_tracks
    set rises [rising_nets $gate_tracks $strip_tracks $rail [internal_units $length]]
    set strip_tracks [lmap net $strip_tracks {if {$net in $rises} continue; set net}]
    set joins {}
    foreach net $gate_tracks {
        if {$net in $strip_tracks && $net ne $rail} {
            lappend joins $net
        }
    }
    set row [dict create slots $slots strips $strips x 0 y 0 flip 0 \
        gate_tracks $gate_tracks strip_tracks $strip_tracks rises $rises]
    return [device_cell [dict create name $name kind $kind width [internal_units $width] length [internal_units $length] \
        rail $rail ring $ring clearance [internal_units $clearance] devices $all rows [list $row] joins $joins \
        bus_ends $bus_ends]]
}
