proc anilay::check_ring {command kind clearance width} {
    foreach {name value} [list clearance $clearance width $width] {
        if {[catch {du $value} message]} {
            error "$command: $name $message"
        }
    }
    set minimum [rule_um ring_clearance_$kind]
    if {[du $clearance] < [du $minimum]} {
        error "$command: clearance $clearance um is below the minimum of $minimum um for a $kind ring"
    }
    if {[du $width] < [rule tap_width]} {
        error "$command: tap width $width um is below the minimum of [rule_um tap_width] um"
    }
}

# a tap ring with its contacts and metal1 strap, all four sides drawn full width
proc anilay::plan_ring {kind box clearance width net} {
    set layers [layers $kind]
    lassign $box bx0 by0 bx1 by1
    set inner [list [expr {$bx0 - $clearance}] [expr {$by0 - $clearance}] \
        [expr {$bx1 + $clearance}] [expr {$by1 + $clearance}]]
    lassign $inner ix0 iy0 ix1 iy1
    set outer [list [expr {$ix0 - $width}] [expr {$iy0 - $width}] \
        [expr {$ix1 + $width}] [expr {$iy1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1
    set inset [rule tap_contact]

    # li as wide as the tap keeps li.5 at the corners and merges with an abutting ring
    foreach {layer grow} [list [dict get $layers tap] 0 metal1 0 locali 0 \
            [dict get $layers tap_contact] $inset mcon $inset] {
        set x0 [expr {$ox0 + $grow}]
        set y0 [expr {$oy0 + $grow}]
        set x1 [expr {$ox1 - $grow}]
        set y1 [expr {$oy1 - $grow}]
        set u0 [expr {$ix0 - $grow}]
        set v0 [expr {$iy0 - $grow}]
        set u1 [expr {$ix1 + $grow}]
        set v1 [expr {$iy1 + $grow}]
        rect $layer $x0 $y0 $x1 $v0
        rect $layer $x0 $v1 $x1 $y1
        rect $layer $x0 $v0 $u0 $v1
        rect $layer $u1 $v0 $x1 $v1
    }

    set ring [dict create kind $kind net $net inner $inner outer $outer \
        left [expr {($ox0 + $ix0) / 2}] right [expr {($ix1 + $ox1) / 2}] \
        bottom [expr {($oy0 + $iy0) / 2}] top [expr {($iy1 + $oy1) / 2}]]
    if {$kind eq "pfet"} {
        set margin [rule nwell_ntap]
        set well [list [expr {$ox0 - $margin}] [expr {$oy0 - $margin}] \
            [expr {$ox1 + $margin}] [expr {$oy1 + $margin}]]
        rect nwell {*}$well
        dict set ring nwell $well
    }
    return $ring
}

proc anilay::ring_label {ring} {
    lassign [dict get $ring outer] ox0 oy0
    set size [expr {2 * ([dict get $ring left] - $ox0)}]
    port_label [dict get $ring net] metal1 $ox0 $oy0 [expr {$ox0 + $size}] [expr {$oy0 + $size}]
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
    if {[llength $box] != 4} {
        error "$command: -box needs four numbers (x0 y0 x1 y1 in um), got '$box'"
    }
    set corners {}
    foreach value $box {
        if {[catch {du $value} message]} {
            error "$command: box $message"
        }
        lappend corners [du $value]
    }
    lassign $corners x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$command: box '$box' is empty"
    }
    check_ring $command $kind $clearance $width

    begin
    set ring [plan_ring $kind $corners [du $clearance] [du $width] $net]
    ring_label $ring
    render $name

    return [dict merge [dict create cell $name kind $kind \
        bbox [um_list [bounds]] box $box ports [ports_dict]] [ring_dict $ring]]
}
