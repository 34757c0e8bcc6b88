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
    set values [options $command [dict create prefix $required kind $required devices $required dummies 0] $args]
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
            lappend rows [device_row -name $name -kind $kind -dummies $dummies \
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

# saves the placed cells and draws, saves and writes the top cell
proc anilay::write_layout {args} {
    set command anilay::write_layout
    variable required
    variable instances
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
    return [dict create cell $name bbox [um_list [cell_bounds]] ports [ports_dict]]
}
