# a tap ring with its contacts and metal1 strap, all four sides drawn full width
proc anilay::plan_ring {kind box clearance width net} {
    set layers [layers $kind]
    lassign $box left bottom right top
    set inner [list [expr {$left - $clearance}] [expr {$bottom - $clearance}] \
        [expr {$right + $clearance}] [expr {$top + $clearance}]]
    lassign $inner inner_left inner_bottom inner_right inner_top
    set outer [list [expr {$inner_left - $width}] [expr {$inner_bottom - $width}] \
        [expr {$inner_right + $width}] [expr {$inner_top + $width}]]
    lassign $outer outer_left outer_bottom outer_right outer_top
    set inset [rule tap_contact]

    # li as wide as the tap keeps li.5 at the corners and merges with an abutting ring
    foreach {layer grow} [list [dict get $layers tap] 0 metal1 0 locali 0 \
            [dict get $layers tap_contact] $inset mcon $inset] {
        set x0 [expr {$outer_left + $grow}]
        set y0 [expr {$outer_bottom + $grow}]
        set x1 [expr {$outer_right - $grow}]
        set y1 [expr {$outer_top - $grow}]
        set hole_left [expr {$inner_left - $grow}]
        set hole_bottom [expr {$inner_bottom - $grow}]
        set hole_right [expr {$inner_right + $grow}]
        set hole_top [expr {$inner_top + $grow}]
        rect $layer $x0 $y0 $x1 $hole_bottom
        rect $layer $x0 $hole_top $x1 $y1
        rect $layer $x0 $hole_bottom $hole_left $hole_top
        rect $layer $hole_right $hole_bottom $x1 $hole_top
    }

    set ring [dict create kind $kind net $net inner $inner outer $outer \
        left [expr {($outer_left + $inner_left) / 2}] right [expr {($inner_right + $outer_right) / 2}] \
        bottom [expr {($outer_bottom + $inner_bottom) / 2}] top [expr {($inner_top + $outer_top) / 2}]]
    if {$kind eq "pfet"} {
        set margin [rule nwell_ntap]
        set well [list [expr {$outer_left - $margin}] [expr {$outer_bottom - $margin}] \
            [expr {$outer_right + $margin}] [expr {$outer_top + $margin}]]
        rect nwell {*}$well
        dict set ring nwell $well
    }
    return $ring
}

proc anilay::ring_label {ring} {
    lassign [dict get $ring outer] left bottom
    set size [expr {2 * ([dict get $ring left] - $left)}]
    port_label [dict get $ring net] metal1 $left $bottom [expr {$left + $size}] [expr {$bottom + $size}]
}

proc anilay::ring_dict {ring} {
    set result [dict create net [dict get $ring net] \
        inner [um_list [dict get $ring inner]] outer [um_list [dict get $ring outer]]]
    if {[dict exists $ring nwell]} {
        dict set result nwell [um_list [dict get $ring nwell]]
    }
    return $result
}

# the enclosed cell's rail buses run on metal2 over the ring's right side and
# drop to its strap there, as in a device cell with a ring of its own
proc anilay::join_rail {ring buses dx dy} {
    set via [expr {[rule via1] / 2}]
    set side [dict get $ring right]
    set end [expr {[lindex [dict get $ring outer] 2] - [rule bus_end]}]
    foreach bus $buses {
        lassign $bus layer y start stop width
        set centre [expr {[internal_units $y] + $dy}]
        set half [expr {[internal_units $width] / 2}]
        rect metal2 [expr {[internal_units $stop] + $dx - [rule stub_overlap]}] [expr {$centre - $half}] \
            $end [expr {$centre + $half}]
        rect via1 [expr {$side - $via}] [expr {$centre - $via}] [expr {$side + $via}] [expr {$centre + $via}]
    }
}

# every other port of the enclosed cell is labelled again in the ring's cell,
# on a square of its own layer over the enclosed label
proc anilay::enclosed_ports {ports net dx dy} {
    set half [expr {[rule track_width] / 2}]
    dict for {port place} $ports {
        if {$port eq $net} continue
        lassign $place x y layer
        set x [expr {[internal_units $x] + $dx}]
        set y [expr {[internal_units $y] + $dy}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        port_label $port $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc anilay::guard_ring {args} {
    set command anilay::guard_ring
    variable required
    set values [options $command [dict create name $required kind $required box {} around {} \
        clearance [rule_um ring_clearance] width [rule_um tap_width] net {}] $args]
    dict with values {}

    check_name $command $name
    check_kind $command $kind
    if {$net eq {}} {
        set net [default_rail $kind]
    }
    check_net $command ring $net
    if {$box ne {} && $around ne {}} {
        error "$command: give -box or -around, not both"
    }
    if {$box eq {} && $around eq {}} {
        error "$command: give -box or -around"
    }
    check_ring $command $kind $clearance $width
    set space [internal_units $clearance]
    set tap [internal_units $width]

    if {$box ne {}} {
        set corners [check_box $command $box]
        begin
        set ring [plan_ring $kind $corners $space $tap $net]
        ring_label $ring
        render $name
        return [dict merge [dict create cell $name kind $kind \
            bbox [um_list [bounds]] box $box ports [ports_dict]] [ring_dict $ring]]
    }

    check_enclosed $command $kind $net $around
    set enclosed [dict get $around cell]
    lassign [box_internal [dict get $around bbox]] left bottom right top

    # the enclosed cell goes in with the ring's outer edge, or its nwell, on the origin
    set margin [expr {$space + $tap + ($kind eq "pfet" ? [rule nwell_ntap] : 0)}]
    set dx [expr {$margin - $left}]
    set dy [expr {$margin - $bottom}]
    set corners [list $margin $margin [expr {$right + $dx}] [expr {$top + $dy}]]
    begin
    instance $enclosed $margin $margin
    set ring [plan_ring $kind $corners $space $tap $net]
    ring_label $ring
    if {[dict exists $around buses $net]} {
        join_rail $ring [dict get $around buses $net] $dx $dy
    }
    enclosed_ports [dict get $around ports] $net $dx $dy
    render $name

    return [dict merge [dict create cell $name kind $kind bbox [um_list [bounds]] \
        box [um_list $corners] around $enclosed ports [ports_dict]] [ring_dict $ring]]
}
