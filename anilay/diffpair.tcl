# A and B in ABBA order of units of one or two fingers; units of two put the
# source on both ends of the row, so the dummies share the source
proc anilay::abba {count first second unit} {
    set sequence {}
    for {set i 0} {$i < $count} {incr i} {
        lappend sequence [expr {($i / $unit % 4) in {0 3} ? $first : $second}]
    }
    return $sequence
}

proc anilay::diffpair {args} {
    set command anilay::diffpair
    variable required
    set values [options $command [dict create name $required kind nfet width $required \
        length $required fingers 2 rows 1 gates {ga gb} drains {da db} source s \
        rail {} dummies 1 ring 1 clearance [rule_um ring_clearance] bus_ends ring] $args]
    if {[dict get $values rail] eq {}} {
        dict set values rail [default_rail [dict get $values kind]]
    }
    check_common $command $values
    dict with values {}

    check_count $command fingers $fingers 1
    if {$rows ni {1 2}} {
        error "$command: -rows must be 1 or 2, got '$rows'"
    }
    if {$fingers % 2} {
        error "$command: $fingers fingers per device is odd, common centroid needs an even count"
    }
    foreach option {gates drains} {
        if {[llength [set $option]] != 2} {
            error "$command: -$option needs two nets (A and B), got '[set $option]'"
        }
    }
    set nets [concat $gates $drains [list $source]]
    foreach net $nets {
        check_net $command pair $net
    }
    if {[llength [lsort -unique $nets]] != 5 || $rail in $nets} {
        error "$command: gates, drains, source and rail must be distinct nets, got '$nets' and '$rail'"
    }
    set devices [dict create \
        A [dict create gate [lindex $gates 0] drain [lindex $drains 0] source $source] \
        B [dict create gate [lindex $gates 1] drain [lindex $drains 1] source $source]]
    set all [dict merge $devices [dict create dummy [dict create gate $rail drain $rail source $rail]]]
    lassign $gates gate_a gate_b
    lassign $drains drain_a drain_b

    if {$rows == 1} {
        set sequence [abba [expr {2 * $fingers}] A B [expr {$fingers % 4 ? 1 : 2}]]
        lassign [arrange $command $sequence $devices $rail $dummies] slots strips
        set rail_gate [expr {[dummy_gate_track $slots $strips $rail] ? [list $rail] : {}}]
        set rail_strip [expr {$rail in $strips ? [list $rail] : {}}]
        set row [dict create slots $slots strips $strips x 0 y 0 flip 0 \
            gate_tracks [concat [list $gate_a $gate_b] $rail_gate] \
            strip_tracks [concat [list $source $drain_a $drain_b] $rail_strip]]
        return [device_cell [dict create name $name kind $kind width [internal_units $width] \
            length [internal_units $length] rail $rail ring $ring clearance [internal_units $clearance] \
            devices $all rows [list $row] joins {} equal 1 aligned [concat $gates [list $source] $drains] \
            bus_ends $bus_ends]]
    }

    # cross-coupled rows that face each other, the lower one flipped, with the
    # gate tracks outside and the drain tracks between the rows shared by both;
    # B's drain track lies below A's, a spare track apart, so that trunks of the
    # two drains can share a channel column, and the source also takes the
    # lowest track, so that a trunk from below reaches it short of the gate buses
    set unit [expr {$fingers % 4 ? 1 : 2}]
    lassign [arrange $command [abba $fingers A B $unit] $devices $rail $dummies] slots1 strips1
    lassign [arrange $command [abba $fingers B A $unit] $devices $rail $dummies] slots2 strips2
    set shift [facing_shift $strips1 $strips2 $drain_b $drain_a]
    set rail_gate [expr {[dummy_gate_track $slots1 $strips1 $rail] \
        || [dummy_gate_track $slots2 $strips2 $rail] ? [list $rail] : {}}]
    set length_units [internal_units $length]
    set width_units [internal_units $width]
    set row_gap [expr {2 * [rule track_offset] + 4 * [rule track_pitch]}]
    set rows_spec [list \
        [dict create slots $slots1 strips $strips1 x 0 y 0 flip 1 \
            gate_tracks [concat [list $gate_a $gate_b] $rail_gate [list $source]] \
            strip_tracks [list $source $drain_b {} $drain_a]] \
        [dict create slots $slots2 strips $strips2 x [expr {$shift * ($length_units + [rule strip])}] \
            y [expr {$width_units + $row_gap}] flip 0 \
            gate_tracks [concat [list $gate_b $gate_a] $rail_gate] \
            strip_tracks [list $source $drain_a {} $drain_b]]]
    return [device_cell [dict create name $name kind $kind width $width_units length $length_units \
        rail $rail ring $ring clearance [internal_units $clearance] devices $all rows $rows_spec \
        joins [list $source $gate_a $gate_b] aligned $drains bus_ends $bus_ends]]
}

# strips the upper row is moved right by, the fewest for which no column holds
# a riser of the lower drain's track below a riser of the upper drain's track,
# because those two would overlap between the tracks
proc anilay::facing_shift {lower upper low_drain high_drain} {
    for {set shift 0} {$shift < [llength $lower]} {incr shift} {
        set clash 0
        for {set k $shift} {$k < [llength $lower] && $k - $shift < [llength $upper]} {incr k} {
            if {[lindex $lower $k] eq $high_drain && [lindex $upper $k-$shift] eq $low_drain} {
                set clash 1
                break
            }
        }
        if {!$clash} {
            return $shift
        }
    }
    return [llength $lower]
}
