proc anilay::check_cells {command cells} {
    if {[llength $cells] == 0} {
        error "$command: -cells is empty"
    }
    foreach cell $cells {
        if {[catch {dict get $cell cell} name] || [catch {dict get $cell bbox}]
                || [catch {dict get $cell kind}]} {
            error "$command: '[string range $cell 0 40]' is not a cell dict from a generator"
        }
        if {![dict exists $cell ring outer]} {
            error "$command: cell $name has no guard ring"
        }
        if {$name ni [cellname list allcells]} {
            error "$command: cell $name does not exist"
        }
    }
}

proc anilay::check_placed {command placed} {
    if {[llength $placed] == 0} {
        error "$command: -placed is empty"
    }
    foreach item $placed {
        if {[catch {dict get $item x}] || [catch {dict get $item y}] || [catch {dict get $item cell}]} {
            error "$command: -placed must be the list that stack returns"
        }
    }
}

proc anilay::box_internal {box} {
    return [lmap value $box {internal_units $value}]
}

# cells from bottom to top, right-aligned on their rings' outer right edges;
# rings of one kind abut outer edge to outer edge (pfet rings share their
# nwell), a change of kind leaves stack_well_gap between the cells; stack
# starts a new top cell, which write_layout draws once
proc anilay::stack {args} {
    set command anilay::stack
    variable required
    set values [options $command [dict create cells $required gap [rule_um stack_well_gap]] $args]
    dict with values {}
    check_cells $command $cells
    check_length $command gap $gap
    if {[internal_units $gap] < [rule stack_well_gap]} {
        error "$command: gap $gap um is below the minimum of [rule_um stack_well_gap] um"
    }

    begin
    set right [tcl::mathfunc::max {*}[lmap cell $cells {
        internal_units [lindex [dict get $cell ring outer] 2]
    }]]
    set placed {}
    set y 0
    set previous {}
    foreach cell $cells {
        lassign [box_internal [dict get $cell bbox]] left bottom bbox_right top
        lassign [box_internal [dict get $cell ring outer]] ring_left ring_bottom ring_right ring_top
        if {$previous ne {}} {
            lassign $previous previous_kind previous_ring_top previous_top
            if {$previous_kind eq [dict get $cell kind]} {
                set y [expr {$previous_ring_top - $ring_bottom}]
            } else {
                set y [expr {$previous_top + [internal_units $gap] - $bottom}]
            }
        }
        set x [expr {$right - $ring_right}]
        instance [dict get $cell cell] $x $y
        lappend placed [dict create cell $cell x [um $x] y [um $y]]
        set previous [list [dict get $cell kind] [expr {$y + $ring_top}] [expr {$y + $top}]]
    }
    return $placed
}

# one metal3 trunk a net, in the given order from the cells outward, where the
# nets of one braced group share a column; in each cell one bus of a listed
# net gets a metal2 stub and a via2 on the trunk (a device cell joins its own
# tracks), and a port net's trunk runs up to the top of the stack with its
# label there
proc anilay::channel {args} {
    set command anilay::channel
    variable required
    set values [options $command [dict create placed $required nets $required ports {} taps lowest] $args]
    dict with values {}
    check_placed $command $placed
    if {[llength $nets] == 0} {
        error "$command: -nets is empty"
    }
    if {$taps ni {lowest nearest}} {
        error "$command: -taps must be lowest or nearest, got '$taps'"
    }
    set listed {}
    foreach column $nets {
        if {[llength $column] == 0} {
            error "$command: -nets '$nets' holds an empty group"
        }
        foreach net $column {
            check_net $command trunk $net
            lappend listed $net
        }
    }
    if {[llength [lsort -unique $listed]] != [llength $listed]} {
        error "$command: -nets '$nets' names a net twice"
    }
    foreach net $ports {
        if {$net ni $listed} {
            error "$command: port $net has no trunk in -nets"
        }
    }

    set stack_right 0
    set stack_top 0
    foreach item $placed {
        lassign [box_internal [dict get $item cell bbox]] left bottom right top
        set x [internal_units [dict get $item x]]
        set y [internal_units [dict get $item y]]
        set stack_right [expr {max($stack_right, $x + $right)}]
        set stack_top [expr {max($stack_top, $y + $top)}]
    }
    set trunk_half [expr {[rule trunk_width] / 2}]
    set trunk_space [expr {[rule trunk_pitch] - [rule trunk_width]}]
    set via_half [expr {[rule via2] / 2 + [rule via2_m3_end]}]
    set landing_half [expr {$via_half + [rule via2_m2_end]}]
    set trunk_x [dict create]
    set index 0
    foreach column $nets {
        foreach net $column {
            dict set trunk_x $net [expr {$stack_right + [rule channel_offset] \
                + $index * [rule trunk_pitch] + $trunk_half}]
        }
        incr index
    }

    # each cell's buses of each listed net as {y end half}, lowest first
    set cell_buses [dict create]
    foreach item $placed {
        set x [internal_units [dict get $item x]]
        set y [internal_units [dict get $item y]]
        dict for {net buses} [dict get $item cell buses] {
            if {$net ni $listed} continue
            set found {}
            foreach bus $buses {
                lassign $bus layer bus_y bus_start bus_end bus_width
                lappend found [list [expr {$y + [internal_units $bus_y]}] \
                    [expr {$x + [internal_units $bus_end]}] [expr {[internal_units $bus_width] / 2}]]
            }
            dict lappend cell_buses $net [lsort -integer -index 0 $found]
        }
    }

    # one bus a cell, and the trunk's ends
    set picks [dict create]
    set spans [dict create]
    foreach net $listed {
        if {![dict exists $cell_buses $net]} {
            error "$command: net $net has no bus in any cell"
        }
        if {$taps eq "nearest"} {
            set picked [nearest_buses [dict get $cell_buses $net]]
        } else {
            set picked [lmap found [dict get $cell_buses $net] {lindex $found 0}]
        }
        dict set picks $net $picked
        set heights [lmap bus $picked {lindex $bus 0}]
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        if {$net in $ports} {
            set high [expr {max($high, $stack_top)}]
        }
        if {$high - $low < [rule trunk_width]} {
            set high [expr {$low + [rule trunk_width]}]
        }
        dict set spans $net [list [expr {$low - $trunk_half}] [expr {$high + $trunk_half}]]
    }

    # trunks that share a column keep a column's space apart
    foreach column $nets {
        set previous {}
        foreach span [lsort -integer -index 1 [lmap net $column {list $net {*}[dict get $spans $net]}]] {
            lassign $span net low high
            if {$previous ne {} && $low - [lindex $previous 2] < $trunk_space} {
                error "$command: trunks [lindex $previous 0] and $net share a column\
                    and come closer than [um $trunk_space] um"
            }
            set previous $span
        }
    }

    set trunks [dict create]
    foreach net $listed {
        set centre_x [dict get $trunk_x $net]
        foreach bus [dict get $picks $net] {
            lassign $bus centre_y bus_end bus_half
            rect metal2 [expr {$bus_end - [rule stub_overlap]}] [expr {$centre_y - $bus_half}] \
                [expr {$centre_x + $landing_half}] [expr {$centre_y + $bus_half}]
            rect metal2 [expr {$centre_x - $landing_half}] [expr {$centre_y - $via_half}] \
                [expr {$centre_x + $landing_half}] [expr {$centre_y + $via_half}]
            foreach layer {metal3 via2} {
                rect $layer [expr {$centre_x - $via_half}] [expr {$centre_y - $via_half}] \
                    [expr {$centre_x + $via_half}] [expr {$centre_y + $via_half}]
            }
        }
        lassign [dict get $spans $net] low high
        rect metal3 [expr {$centre_x - $trunk_half}] $low [expr {$centre_x + $trunk_half}] $high
        if {$net in $ports} {
            port_label $net metal3 [expr {$centre_x - $trunk_half}] [expr {$high - [rule trunk_width]}] \
                [expr {$centre_x + $trunk_half}] $high
        }
        dict set trunks $net [dict create x [um $centre_x] span [um_list [list $low $high]] \
            taps [llength [dict get $picks $net]]]
    }
    return $trunks
}

# one bus of each cell, the set with the least spread: every bus height is
# tried as the lowest, and each cell then takes its first bus at or above it
proc anilay::nearest_buses {cell_buses} {
    set heights [lsort -integer -unique [lmap bus [concat {*}$cell_buses] {lindex $bus 0}]]
    set best {}
    set best_spread {}
    foreach low $heights {
        set picked {}
        foreach buses $cell_buses {
            set index [lsearch -integer -sorted -bisect -index 0 $buses $low]
            if {$index < 0 || [lindex $buses $index 0] < $low} {
                incr index
            }
            if {$index >= [llength $buses]} break
            lappend picked [lindex $buses $index]
        }
        if {[llength $picked] < [llength $cell_buses]} break
        set spread [expr {[tcl::mathfunc::max {*}[lmap bus $picked {lindex $bus 0}]] - $low}]
        if {$best eq {} || $spread < $best_spread} {
            set best $picked
            set best_spread $spread
        }
    }
    return $best
}

# a metal1 square with the supply label on the lower left of the first ring
# of each kind
proc anilay::supply_labels {args} {
    set command anilay::supply_labels
    variable required
    set values [options $command [dict create placed $required] $args]
    dict with values {}
    check_placed $command $placed
    set size [rule tap_width]
    set labelled {}
    foreach kind {nfet pfet} {
        foreach item $placed {
            set cell [dict get $item cell]
            if {[dict get $cell kind] ne $kind} continue
            lassign [box_internal [dict get $cell ring outer]] left bottom
            set x [expr {[internal_units [dict get $item x]] + $left}]
            set y [expr {[internal_units [dict get $item y]] + $bottom}]
            set net [dict get $cell ring net]
            rect metal1 $x $y [expr {$x + $size}] [expr {$y + $size}]
            port_label $net metal1 $x $y [expr {$x + $size}] [expr {$y + $size}]
            lappend labelled $net
            break
        }
    }
    return $labelled
}

# single devices of one kind in rows by size, with no dummies unless asked;
# devices on one source share an island in pairs; each device is
# {width w length l fingers n gate g drain d source s}
proc anilay::rows_by_size {args} {
    set command anilay::rows_by_size
    variable required
    set values [options $command [dict create prefix $required kind $required devices $required dummies 0 \
        bus_ends ring] $args]
    dict with values {}
    check_kind $command $kind
    check_count $command dummies $dummies 0
    if {[llength $devices] == 0 || [llength $devices] % 2} {
        error "$command: -devices must be label and device pairs, got '$devices'"
    }
    set labels [dict keys $devices]
    if {[llength $labels] * 2 != [llength $devices]} {
        error "$command: -devices names a label twice"
    }
    set sizes [dict create]
    foreach {label device} $devices {
        if {[catch {dict size $device}] || [lsort [dict keys $device]] ne {drain fingers gate length source width}} {
            error "$command: device $label needs width, length, fingers, gate, drain and source, got '$device'"
        }
        check_count $command "$label fingers" [dict get $device fingers] 1
        dict lappend sizes [list [dict get $device width] [dict get $device length]] $label
    }
    set plans {}
    set index 0
    dict for {size labels} $sizes {
        lassign $size width length
        set nets [dict create]
        set sources [dict create]
        foreach label $labels {
            set device [dict get $devices $label]
            dict set nets $label [dict filter $device key gate drain source]
            dict lappend sources [dict get $device source] $label
        }
        set sequence {}
        dict for {source group} $sources {
            foreach {first second} $group {
                if {[llength $sequence]} {
                    lappend sequence |
                }
                foreach label [list $first $second] {
                    if {$label ne {}} {
                        set sequence [concat $sequence [lrepeat [dict get $devices $label fingers] $label]]
                    }
                }
            }
        }
        lappend plans [list ${prefix}_$index $width $length $sequence $nets]
        incr index
    }

    # a refused row takes the rows drawn before it along
    set rows {}
    set status [catch {
        foreach plan $plans {
            lassign $plan name width length sequence nets
            lappend rows [device_row -name $name -kind $kind -dummies $dummies -bus_ends $bus_ends \
                -width $width -length $length -sequence $sequence -devices $nets]
        }
    } message options]
    if {$status} {
        foreach row $rows {
            cellname delete [dict get $row cell]
        }
        return -options $options $message
    }
    return $rows
}

# saves the placed cells and draws, saves and writes the top cell, with
# NAME.block beside NAME.mag for a block that places this one
proc anilay::write_layout {args} {
    set command anilay::write_layout
    variable required
    variable instances
    variable labels
    set values [options $command [dict create name $required gds $required] $args]
    dict with values {}
    check_name $command $name
    if {[llength $instances] == 0} {
        error "$command: nothing placed, call stack first"
    }
    foreach cell [lsort -unique [lmap item $instances {lindex $item 0}]] {
        load $cell
        save $cell
    }
    render $name
    load $name
    save $name
    gds write $gds
    set bbox [um_list [cell_bounds]]
    set channel [open $name.block w]
    puts $channel [list bbox $bbox labels [lmap label $labels {
        lassign $label net layer x0 y0 x1 y1
        list $net $layer {*}[um_list [list $x0 $y0 $x1 $y1]]
    }]]
    close $channel
    return [dict create cell $name bbox $bbox ports [ports_dict]]
}

# placement in rows

# edges of a placed cell in internal units: bbox, the ring's outer edge (the
# bbox for a cell without a ring) and the kind that sets its spacing
proc anilay::cell_edges {cell x y} {
    lassign [box_internal [dict get $cell bbox]] x0 y0 x1 y1
    set box [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    set ring $box
    if {[dict exists $cell ring outer]} {
        lassign [box_internal [dict get $cell ring outer]] x0 y0 x1 y1
        set ring [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return [list $box $ring]
}

proc anilay::ringed {cell} {
    expr {[dict exists $cell ring outer] && [dict get $cell kind] in {nfet pfet}}
}

# cells of one kind abut at their rings, an nfet cell keeps stack_well_gap
# from a pfet cell's nwell, and a cell without a ring keeps place_gap
proc anilay::cell_gap {first second} {
    if {[ringed $first] && [ringed $second]} {
        if {[dict get $first kind] eq [dict get $second kind]} {
            return abut
        }
        return [rule stack_well_gap]
    }
    return [rule place_gap]
}

proc anilay::uses_upper_metal {cell} {
    expr {[dict get $cell kind] ni {nfet pfet tgate}}
}

# rows from the bottom, each a list of cells from left to right starting at
# the row's shift; the rings of a row share their bottom edge, and each row
# sits as low as the spacing to every cell below allows; pfet nwells are
# padded to the row's height
proc anilay::place_rows {args} {
    set command anilay::place_rows
    variable required
    set values [options $command [dict create rows $required shifts {}] $args]
    dict with values {}
    if {[llength $rows] == 0} {
        error "$command: -rows is empty"
    }
    if {$shifts eq {}} {
        set shifts [lrepeat [llength $rows] 0]
    }
    if {[llength $shifts] != [llength $rows]} {
        error "$command: -shifts needs one x shift a row, got '$shifts'"
    }
    foreach shift $shifts {
        check_length $command shift $shift
    }
    set names {}
    set index 0
    foreach row $rows {
        if {[llength $row] == 0} {
            error "$command: row $index is empty"
        }
        foreach cell $row {
            if {[catch {dict get $cell cell} name] || [catch {dict get $cell bbox}]
                    || [catch {dict get $cell kind}]} {
                error "$command: '[string range $cell 0 40]' is not a cell dict from a generator"
            }
            if {$name ni [cellname list allcells]} {
                error "$command: cell $name does not exist"
            }
            if {$name in $names} {
                error "$command: cell $name is placed twice"
            }
            if {[dict get $cell kind] in {nfet pfet} && ![dict exists $cell ring outer]} {
                error "$command: cell $name has no guard ring"
            }
            lappend names $name
        }
        incr index
    }

    begin
    set placed {}
    set below {}
    set base 0
    set row_index 0
    foreach row $rows shift $shifts {
        # x from the row's shift, with every ring's bottom at 0
        set items {}
        set previous {}
        foreach cell $row {
            lassign [cell_edges $cell 0 0] box ring
            if {$previous eq {}} {
                set x [expr {[internal_units $shift] - [lindex $box 0]}]
            } else {
                lassign $previous previous_cell previous_box previous_ring
                set gap [cell_gap $previous_cell $cell]
                if {$gap eq "abut"} {
                    set x [expr {[lindex $previous_ring 2] - [lindex $ring 0]}]
                } else {
                    set x [expr {[lindex $previous_box 2] + $gap - [lindex $box 0]}]
                }
            }
            set y [expr {-[lindex $ring 1]}]
            lassign [cell_edges $cell $x $y] box ring
            lappend items [list $cell $x $y $box $ring]
            set previous [list $cell $box $ring]
        }

        # the least lift that clears every cell below, no lower than the row below
        set lift $base
        foreach item $items {
            lassign $item cell x y box ring
            foreach lower $below {
                lassign $lower lower_cell lower_box lower_ring
                set gap [cell_gap $lower_cell $cell]
                set margin [expr {$gap eq "abut" ? 0 : $gap}]
                if {[lindex $box 0] >= [lindex $lower_box 2] + $margin
                        || [lindex $box 2] + $margin <= [lindex $lower_box 0]} {
                    continue
                }
                if {$gap eq "abut"} {
                    set need [expr {[lindex $lower_ring 3] - [lindex $ring 1]}]
                } else {
                    set need [expr {[lindex $lower_box 3] + $gap - [lindex $box 1]}]
                }
                set lift [expr {max($lift, $need)}]
            }
        }
        set base $lift

        # pfet nwells padded to the row's height
        set well_bottom {}
        set well_top {}
        foreach item $items {
            lassign $item cell x y
            if {[dict get $cell kind] eq "pfet" && [dict exists $cell ring nwell]} {
                lassign [box_internal [dict get $cell ring nwell]] x0 y0 x1 y1
                set well_bottom [expr {$well_bottom eq {} ? $y + $y0 : min($well_bottom, $y + $y0)}]
                set well_top [expr {$well_top eq {} ? $y + $y1 : max($well_top, $y + $y1)}]
            }
        }
        set column 0
        set current {}
        foreach item $items {
            lassign $item cell x y box ring
            set y [expr {$y + $lift}]
            instance [dict get $cell cell] $x $y
            lassign [cell_edges $cell $x $y] box ring
            set well {}
            if {[dict get $cell kind] eq "pfet" && [dict exists $cell ring nwell]} {
                lassign [box_internal [dict get $cell ring nwell]] x0 y0 x1 y1
                set well [list [expr {$x + $x0}] [expr {$well_bottom + $lift}] [expr {$x + $x1}] [expr {$well_top + $lift}]]
                rect nwell {*}$well
                lset box 3 [expr {max([lindex $box 3], $well_top + $lift)}]

                # an nwell below, nearer than nwell.8 allows, is joined to this one
                foreach lower $below {
                    lassign $lower lower_cell lower_box lower_ring lower_well
                    if {$lower_well eq {}} continue
                    lassign $lower_well lx0 ly0 lx1 ly1
                    set left [expr {max($lx0, [lindex $well 0])}]
                    set right [expr {min($lx1, [lindex $well 2])}]
                    set gap [expr {[lindex $well 1] - $ly1}]
                    if {$right > $left && $gap > 0 && $gap < [rule nwell_space_hv]} {
                        rect nwell $left $ly1 $right [lindex $well 1]
                    }
                }
            }
            lappend placed [dict create cell $cell x [um $x] y [um $y] row $row_index column $column]
            lappend current [list $cell $box $ring $well]
            incr column
        }
        set below [concat $below $current]
        incr row_index
    }
    return $placed
}

# the value nearest want, in steps of one internal unit within low and high
# where given, for which the test (a lambda of one argument, run with the
# given variables) returns 1; empty when none is free
proc anilay::nearest_free {want low high argument body variables} {
    set test [list [list $argument variables] "dict with variables {}\n$body"]
    for {set step 0} {1} {incr step} {
        set inside 0
        foreach value [list [expr {$want - $step}] [expr {$want + $step}]] {
            if {($low ne {} && $value < $low) || ($high ne {} && $value > $high)} continue
            set inside 1
            if {[apply $test $value $variables]} {
                return $value
            }
        }
        if {!$inside} {
            return {}
        }
    }
}
# metal3 trunks over the cells, each at an x that every cell it taps spans;
# a -nets entry is a net, which taps every cell with a bus or pin of the net,
# or a net and the cells that this one trunk taps, so that trunks of one net
# join through a bus they both tap; each tapped cell's first bus of the net
# gets a via2, extended on metal2 to the trunk where it ends short of it; a
# block's pin is met by a trunk at the pin's x that ends on it, and a
# capacitor array's bus is tapped from below inside its bus strip; a port's
# first listed trunk runs to the top or bottom edge of the block with its
# label there
proc anilay::trunks {args} {
    set command anilay::trunks
    variable required
    set values [options $command [dict create placed $required nets $required ports {} port_edge top] $args]
    dict with values {}
    check_placed $command $placed
    if {[llength $nets] == 0} {
        error "$command: -nets is empty"
    }
    if {$port_edge ni {top bottom}} {
        error "$command: -port_edge must be top or bottom, got '$port_edge'"
    }
    set placed_names [lmap item $placed {dict get $item cell cell}]
    set segments {}
    set seen {}
    foreach entry $nets {
        if {[llength $entry] == 0} {
            error "$command: -nets holds an empty entry"
        }
        set net [lindex $entry 0]
        check_net $command trunk $net
        set only [lrange $entry 1 end]
        foreach name $only {
            if {$name ni $placed_names} {
                error "$command: trunk of $net names $name, which is not placed"
            }
        }
        if {[llength $entry] == 1 && $net in $seen} {
            error "$command: -nets names $net twice"
        }
        lappend seen $net
        lappend segments [list $net $only]
    }
    foreach net $ports {
        if {$net ni $seen} {
            error "$command: port $net has no trunk in -nets"
        }
    }

    set top {}
    set bottom {}
    foreach item $placed {
        set x [internal_units [dict get $item x]]
        set y [internal_units [dict get $item y]]
        lassign [cell_edges [dict get $item cell] $x $y] box
        set top [expr {$top eq {} ? [lindex $box 3] : max($top, [lindex $box 3])}]
        set bottom [expr {$bottom eq {} ? [lindex $box 1] : min($bottom, [lindex $box 1])}]
    }
    set trunk_half [expr {[rule trunk_width] / 2}]
    set via_half [expr {[rule via2] / 2 + [rule via2_m3_end]}]
    set landing_half [expr {$via_half + [rule via2_m2_end]}]
    set reach [expr {[rule bus_end] + $landing_half}]
    set pitch [rule trunk_pitch_over]
    set space [expr {$pitch - [rule trunk_width]}]

    # metal3 that the capacitor arrays keep in their bus strips
    set obstacles {}
    foreach item $placed {
        set cell [dict get $item cell]
        if {![dict exists $cell strip]} continue
        set x [internal_units [dict get $item x]]
        set y [internal_units [dict get $item y]]
        foreach box [dict get $cell strip keepout] {
            lassign [box_internal $box] x0 y0 x1 y1
            lappend obstacles [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
        }
    }

    # taps of each trunk: one bus or pin a cell, and the span where a tap may go
    set taps [dict create]
    set allowed [dict create]
    set preferred [dict create]
    set index 0
    foreach segment $segments {
        lassign $segment net only
        set key $index
        incr index
        set low {}
        set high {}
        set bus_low {}
        set bus_high {}
        foreach item $placed {
            set cell [dict get $item cell]
            if {[llength $only] && [dict get $cell cell] ni $only} continue
            set x [internal_units [dict get $item x]]
            set y [internal_units [dict get $item y]]
            lassign [cell_edges $cell $x $y] box ring
            if {[dict exists $cell pins $net]} {
                set pin [expr {$x + [internal_units [dict get $cell pins $net]]}]
                dict lappend taps $key [list [dict get $cell cell] [expr {[lindex $box 3] - $trunk_half}] \
                    $pin $pin 0 pin]
                set left $pin
                set right $pin
                set first $pin
                set last $pin
            } elseif {![dict exists $cell buses $net]} {
                if {[llength $only]} {
                    error "$command: cell [dict get $cell cell] has no bus of $net"
                }
                continue
            } else {
                lassign [lindex [lsort -real -index 1 [dict get $cell buses $net]] 0] layer bus_y start stop width
                set start [expr {$x + [internal_units $start]}]
                set stop [expr {$x + [internal_units $stop]}]
                dict lappend taps $key [list [dict get $cell cell] [expr {$y + [internal_units $bus_y]}] \
                    $start $stop [expr {[internal_units $width] / 2}] bus]
                if {[dict exists $cell strip]} {
                    set left [expr {$start + $landing_half}]
                    set right [expr {$stop - $landing_half}]
                } elseif {[uses_upper_metal $cell]} {
                    error "$command: cell [dict get $cell cell] uses metal3 or metal4 and has no bus strip to tap $net in"
                } else {
                    set left [expr {[lindex $ring 0] + $reach}]
                    set right [expr {[lindex $ring 2] - $reach}]
                }
                set first [expr {$start + $landing_half}]
                set last [expr {$stop - $landing_half}]
            }
            set low [expr {$low eq {} ? $left : max($low, $left)}]
            set high [expr {$high eq {} ? $right : min($high, $right)}]
            set bus_low [expr {$bus_low eq {} ? $first : max($bus_low, $first)}]
            set bus_high [expr {$bus_high eq {} ? $last : min($bus_high, $last)}]
        }
        if {![dict exists $taps $key]} {
            error "$command: net $net has no bus in any cell"
        }
        if {$low > $high} {
            error "$command: no x lies over every cell that the trunk of $net taps\
                ([join [lmap tap [dict get $taps $key] {lindex $tap 0}] {, }])"
        }
        dict set allowed $key [list $low $high]
        dict set preferred $key [expr {$bus_low <= $bus_high ? ($bus_low + $bus_high) / 2 : ($low + $high) / 2}]
    }

    # cells that no strap may cross, with the metal4 space around them
    set blocked {}
    foreach item $placed {
        set cell [dict get $item cell]
        if {![uses_upper_metal $cell]} continue
        lassign [cell_edges $cell [internal_units [dict get $item x]] [internal_units [dict get $item y]]] box
        lassign $box x0 y0 x1 y1
        lappend blocked [list [expr {$x0 - $space}] [expr {$y0 - $space}] [expr {$x1 + $space}] [expr {$y1 + $space}]]
    }

    # The trunks of a net with more than one join on a metal4 strap over the
    # cells, at the middle of their taps' heights or the nearest height that
    # keeps the strap pitch from every other strap over the same x and clears
    # every cell that uses metal4.
    set counts [dict create]
    set reaches [dict create]
    set levels [dict create]
    dict for {key tap_list} $taps {
        set net [lindex $segments $key 0]
        dict incr counts $net
        lassign [dict get $allowed $key] low high
        if {[dict exists $reaches $net]} {
            lassign [dict get $reaches $net] left right
            dict set reaches $net [list [expr {min($left, $low)}] [expr {max($right, $high)}]]
        } else {
            dict set reaches $net [list $low $high]
        }
        foreach tap $tap_list {
            dict lappend levels $net [lindex $tap 1]
        }
    }
    set straps [dict create]
    set strap_pitch [rule strap_pitch]
    foreach net [dict keys $counts] {
        if {[dict get $counts $net] < 2} continue
        set heights [dict get $levels $net]
        set want [expr {([tcl::mathfunc::min {*}$heights] + [tcl::mathfunc::max {*}$heights]) / 2}]
        lassign [dict get $reaches $net] left right
        set others [dict values $straps]
        set found [nearest_free $want {} {} {y} {
            foreach strap $others {
                lassign $strap other_y other_left other_right
                if {abs($y - $other_y) < $strap_pitch && $left < $other_right + $pitch
                        && $right > $other_left - $pitch} {
                    return 0
                }
            }
            foreach box $blocked {
                lassign $box x0 y0 x1 y1
                if {$left - $half < $x1 && $right + $half > $x0 && $y - $half < $y1 && $y + $half > $y0} {
                    return 0
                }
            }
            return 1
        } [list others $others strap_pitch $strap_pitch pitch $pitch left $left right $right \
            blocked $blocked half $trunk_half]]
        dict set straps $net [list $found $left $right]
    }

    # vertical spans: a port's first trunk runs to the port edge, a strapped
    # trunk to its strap
    set first [dict create]
    foreach key [dict keys $taps] {
        set net [lindex $segments $key 0]
        if {![dict exists $first $net]} {
            dict set first $net $key
        }
    }
    set spans [dict create]
    dict for {key tap_list} $taps {
        lassign [lindex $segments $key] net
        set heights [lmap tap $tap_list {lindex $tap 1}]
        set low [expr {[tcl::mathfunc::min {*}$heights] - $trunk_half}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + $trunk_half}]
        set label [expr {$net in $ports && [dict get $first $net] == $key}]
        if {$label && $port_edge eq "top"} {
            set high [expr {max($high, $top)}]
        } elseif {$label} {
            set low [expr {min($low, $bottom)}]
        }
        if {[dict exists $straps $net]} {
            set strap_y [lindex [dict get $straps $net] 0]
            set low [expr {min($low, $strap_y - $trunk_half)}]
            set high [expr {max($high, $strap_y + $trunk_half)}]
        }
        if {$high - $low < [rule trunk_length_min]} {
            set high [expr {$low + [rule trunk_length_min]}]
        }
        dict set spans $key [list $low $high $label]
    }

    # each trunk at the free x nearest its preferred one, on the 0.005 um
    # grid, the narrowest windows first; trunks whose spans overlap keep the
    # pitch, and every trunk keeps the space from the arrays' own metal3
    set taken {}
    set trunk_x [dict create]
    set order [lsort -integer -index 1 [lmap key [dict keys $taps] {
        lassign [dict get $allowed $key] low high
        list $key [expr {$high - $low}]
    }]]
    foreach key [lmap entry $order {lindex $entry 0}] {
        lassign [lindex $segments $key] net
        lassign [dict get $allowed $key] low high
        lassign [dict get $spans $key] bottom_y upper
        set want [expr {min(max([dict get $preferred $key], $low), $high)}]
        set found [nearest_free $want $low $high {x} {
            foreach other $taken {
                lassign $other other_x other_bottom other_upper
                if {abs($x - $other_x) < $pitch && $bottom_y < $other_upper + $space
                        && $upper > $other_bottom - $space} {
                    return 0
                }
            }
            foreach box $obstacles {
                lassign $box x0 y0 x1 y1
                if {$x - $half < $x1 + $space && $x + $half > $x0 - $space
                        && $bottom_y < $y1 + $space && $upper > $y0 - $space} {
                    return 0
                }
            }
            return 1
        } [list taken $taken pitch $pitch space $space bottom_y $bottom_y upper $upper \
            obstacles $obstacles half $trunk_half]]
        if {$found eq {}} {
            set near [lmap other [lsort -integer -index 0 $taken] {
                lassign $other x
                expr {$x > $low - $pitch && $x < $high + $pitch ? [um $x] : [continue]}
            }]
            error "$command: no room for the trunk of $net between [um $low] and [um $high] um\
                (trunks at [join $near {, }] um)"
        }
        lappend taken [list $found $bottom_y $upper]
        dict set trunk_x $key $found
    }

    # no trunk over a cell that uses metal3 or metal4, but for the pin it
    # ends on and the bus strip of an array
    set trunks [dict create]
    dict for {key tap_list} $taps {
        lassign [lindex $segments $key] net
        set centre [dict get $trunk_x $key]
        lassign [dict get $spans $key] low high label
        set pinned [lmap tap $tap_list {expr {[lindex $tap 5] eq "pin" ? [lindex $tap 0] : [continue]}}]
        foreach item $placed {
            set cell [dict get $item cell]
            if {![uses_upper_metal $cell]} continue
            lassign [cell_edges $cell [internal_units [dict get $item x]] [internal_units [dict get $item y]]] box
            lassign $box x0 y0 x1 y1
            if {!($centre + $trunk_half > $x0 && $centre - $trunk_half < $x1 && $high > $y0 && $low < $y1)} continue
            if {[dict exists $cell strip]} {
                set strip_top [expr {[internal_units [dict get $item y]] + [internal_units [dict get $cell strip top]]}]
                if {$high <= $strip_top} continue
            } elseif {[dict get $cell cell] in $pinned && $low >= $y1 - [rule trunk_width]} {
                continue
            }
            error "$command: the trunk of $net would run over [dict get $cell cell], which uses metal3 or metal4"
        }
        dict set trunks $key [list $net $centre $low $high $label]
    }

    # taps, bus extensions and trunks
    set result {}
    dict for {key trunk} $trunks {
        lassign $trunk net centre low high label
        set extended 0
        foreach tap [dict get $taps $key] {
            lassign $tap name y start stop half kind
            if {$kind eq "pin"} continue
            if {$centre + $landing_half > $stop} {
                rect metal2 [expr {$stop - [rule stub_overlap]}] [expr {$y - $half}] [expr {$centre + $landing_half}] [expr {$y + $half}]
                incr extended [expr {$centre + $landing_half - $stop}]
            } elseif {$centre - $landing_half < $start} {
                rect metal2 [expr {$centre - $landing_half}] [expr {$y - $half}] [expr {$start + [rule stub_overlap]}] [expr {$y + $half}]
                incr extended [expr {$start - $centre + $landing_half}]
            }
            rect metal2 [expr {$centre - $landing_half}] [expr {$y - $via_half}] [expr {$centre + $landing_half}] [expr {$y + $via_half}]
            foreach layer {metal3 via2} {
                rect $layer [expr {$centre - $via_half}] [expr {$y - $via_half}] [expr {$centre + $via_half}] [expr {$y + $via_half}]
            }
        }
        rect metal3 [expr {$centre - $trunk_half}] $low [expr {$centre + $trunk_half}] $high
        if {$label && $port_edge eq "top"} {
            port_label $net metal3 [expr {$centre - $trunk_half}] [expr {$high - [rule trunk_width]}] \
                [expr {$centre + $trunk_half}] $high
        } elseif {$label} {
            port_label $net metal3 [expr {$centre - $trunk_half}] $low \
                [expr {$centre + $trunk_half}] [expr {$low + [rule trunk_width]}]
        }
        lappend result [dict create net $net x [um $centre] span [um_list [list $low $high]] \
            cells [lmap tap [dict get $taps $key] {lindex $tap 0}] extended [um $extended]]
    }

    set via [expr {[rule via3] / 2}]
    dict for {net strap} $straps {
        set y [lindex $strap 0]
        set xs {}
        dict for {key trunk} $trunks {
            lassign $trunk trunk_net centre
            if {$trunk_net ne $net} continue
            lappend xs $centre
            rect via3 [expr {$centre - $via}] [expr {$y - $via}] [expr {$centre + $via}] [expr {$y + $via}]
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - $trunk_half}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $trunk_half}]
        rect metal4 $left [expr {$y - $trunk_half}] $right [expr {$y + $trunk_half}]
    }
    return $result
}

# a block written by write_layout, loaded for placement: kind block, its
# bbox, and as pins the x of each port labelled on metal3 at its top edge,
# keyed by the net that -nets gives the port in the placing block
proc anilay::block {args} {
    set command anilay::block
    variable required
    set values [options $command [dict create name $required nets {}] $args]
    dict with values {}
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name '$name' must be a word of letters, digits and underscores"
    }
    if {[catch {dict size $nets}]} {
        error "$command: -nets must be port and net pairs, got '$nets'"
    }
    set file $name.block
    if {![file exists $file]} {
        error "$command: $file is missing, write the block with write_layout first"
    }
    set channel [open $file]
    set saved [read $channel]
    close $channel
    if {[catch {dict get $saved bbox} bbox] || [catch {dict get $saved labels} labels]} {
        error "$command: $file does not hold a block written by write_layout"
    }
    if {$name ni [cellname list allcells]} {
        load $name
    }
    set top [internal_units [lindex $bbox 3]]
    set pins [dict create]
    foreach label $labels {
        lassign $label net layer x0 y0 x1 y1
        if {$layer eq "metal3" && [internal_units $y1] == $top} {
            if {[dict exists $nets $net]} {
                set net [dict get $nets $net]
            }
            dict set pins $net [um [expr {([internal_units $x0] + [internal_units $x1]) / 2}]]
        }
    }
    dict for {port net} $nets {
        if {$net ni [dict keys $pins]} {
            error "$command: $name has no pin $port on metal3 at its top edge"
        }
    }
    return [dict create cell $name kind block bbox $bbox pins $pins]
}
