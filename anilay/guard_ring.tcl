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

proc anilay::guard_ring {args} {
    set command anilay::guard_ring
    variable required
    set values [options $command [dict create name $required kind $required \
        box $required clearance [rule_um ring_clearance] width [rule_um tap_width] net {}] $args]
    dict with values {}

    check_name $command $name
    check_kind $command $kind
    if {$net eq {}} {
        set net [default_rail $kind]
    }
    check_net $command ring $net
    set corners [check_box $command $box]
    check_ring $command $kind $clearance $width

    begin
    set ring [plan_ring $kind $corners [internal_units $clearance] [internal_units $width] $net]
    ring_label $ring
    render $name

    return [dict merge [dict create cell $name kind $kind \
        bbox [um_list [bounds]] box $box ports [ports_dict]] [ring_dict $ring]]
}
