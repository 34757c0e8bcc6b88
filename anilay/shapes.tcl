namespace eval anilay {
    namespace export device_row guard_ring diffpair mirror tgate caparray stack channel place_rows trunks block supply_labels rows_by_size write_layout
    variable shapes {}
    variable labels {}
    variable instances {}

    # paint order: a contact painted over its residues, mcon, via1 and via2
    # stacked last, and the array's mimcc over its mimcap and metal4, via3 over
    # metal3 and metal4
    variable layer_order {
        nwell mvndiff mvpdiff mvpsd mvnsd mvnfet mvpfet poly locali metal1 metal2 metal3
        mvndc mvpdc mvpsc mvnsc polycont mcon via1 via2 metal4 mimcap mimcc via3
    }
}

# kind-dependent layers and nets

proc anilay::layers {kind} {
    if {$kind eq "nfet"} {
        return {diff mvndiff fet mvnfet contact mvndc tap mvpsd tap_contact mvpsc}
    }
    return {diff mvpdiff fet mvpfet contact mvpdc tap mvnsd tap_contact mvnsc}
}

proc anilay::default_rail {kind} {
    return [expr {$kind eq "nfet" ? "vss" : "vdd"}]
}

# shapes, labels and subcells are planned first and drawn once every check has passed

proc anilay::begin {} {
    variable shapes {}
    variable labels {}
    variable instances {}
}

proc anilay::rect {layer x0 y0 x1 y1} {
    variable shapes
    if {$x0 > $x1} {
        lassign [list $x1 $x0] x0 x1
    }
    if {$y0 > $y1} {
        lassign [list $y1 $y0] y0 y1
    }
    if {$x0 == $x1 || $y0 == $y1} {
        error "anilay: empty $layer rectangle at $x0 $y0"
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

proc anilay::port_label {net layer x0 y0 x1 y1} {
    variable labels
    lappend labels [list $net $layer $x0 $y0 $x1 $y1]
}

proc anilay::instance {cell x y} {
    variable instances
    lappend instances [list $cell $x $y]
}

proc anilay::bounds {{layers {}}} {
    variable shapes
    set box {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        if {[llength $layers] && $layer ni $layers} {
            continue
        }
        if {$box eq {}} {
            set box [list $x0 $y0 $x1 $y1]
        } else {
            lassign $box left bottom right top
            set box [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] \
                [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
        }
    }
    return $box
}

proc anilay::shift {dx dy} {
    variable shapes
    variable labels
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        lappend moved [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    set shapes $moved
    set moved {}
    foreach label $labels {
        lassign $label net layer x0 y0 x1 y1
        lappend moved [list $net $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    set labels $moved
}

proc anilay::render {name} {
    variable shapes
    variable labels
    variable instances
    variable layer_order
    set units [units]
    set snap [snap]
    units internal
    snap internal
    set status [catch {
        cellname create $name
        load $name
        foreach instance $instances {
            lassign $instance cell x y
            box values $x $y $x $y
            getcell $cell
        }
        foreach layer $layer_order {
            foreach shape $shapes {
                if {[lindex $shape 0] eq $layer} {
                    box values {*}[lrange $shape 1 4]
                    paint $layer
                }
            }
        }
        foreach label $labels {
            lassign $label net layer x0 y0 x1 y1
            box values $x0 $y0 $x1 $y1
            label $net c $layer
            port make
        }
        select top cell
    } message options]
    if {$status && $name in [cellname list allcells]} {
        cellname delete $name
    }
    units {*}$units
    snap $snap
    return -options $options $message
}

# bounding box of the loaded cell with its subcells, in internal units
proc anilay::cell_bounds {} {
    set units [units]
    units internal
    select top cell
    set box [box values]
    units {*}$units
    return $box
}

# the returned dict gives every length in um

proc anilay::ports_dict {} {
    variable labels
    set ports [dict create]
    foreach label $labels {
        lassign $label net layer x0 y0 x1 y1
        dict set ports $net [list [um [expr {($x0 + $x1) / 2}]] \
            [um [expr {($y0 + $y1) / 2}]] $layer]
    }
    return $ports
}
