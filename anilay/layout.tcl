namespace eval anilay {
    namespace export device_row guard_ring diffpair mirror
    variable shapes {}
    variable labels {}

    # paint order: a contact painted over its residues, mcon and via1 stacked last
    variable layer_order {
        nwell mvndiff mvpdiff mvpsd mvnsd mvnfet mvpfet poly locali metal1 metal2
        mvndc mvpdc mvpsc mvnsc polycont mcon via1
    }
    variable required <required>
}

# units

proc anilay::du {value} {
    variable scale
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set scaled [expr {$value * $scale}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "$value um is off the 0.005 um grid"
    }
    return $rounded
}

proc anilay::um {value} {
    variable scale
    return [expr {double($value) / $scale}]
}

proc anilay::um_list {values} {
    set result {}
    foreach value $values {
        lappend result [um $value]
    }
    return $result
}

# options and checks

proc anilay::options {command defaults arguments} {
    variable required
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got '$arguments'"
    }
    set values $defaults
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $key]} {
            set known {}
            foreach name [dict keys $defaults] {
                lappend known -$name
            }
            error "$command: unknown option '$option' (known: [join $known {, }])"
        }
        dict set values $key $value
    }
    dict for {key value} $values {
        if {$value eq $required} {
            error "$command: -$key is required"
        }
    }
    return $values
}

proc anilay::check_kind {command kind} {
    if {$kind ni {nfet pfet}} {
        error "$command: unknown device kind '$kind' (nfet or pfet)"
    }
}

proc anilay::check_size {command width length} {
    foreach {name value minimum} [list width $width width_min length $length length_min] {
        if {[catch {du $value} message]} {
            error "$command: $name $message"
        }
        if {[du $value] < [rule $minimum]} {
            error "$command: $name $value um is below the minimum of [rule_um $minimum] um"
        }
    }
}

proc anilay::check_name {command name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name '$name' must be a word of letters, digits and underscores"
    }
    if {$name in [cellname list allcells]} {
        error "$command: cell '$name' already exists"
    }
}

proc anilay::check_net {command role net} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        error "$command: $role net '$net' must be a word of letters, digits and underscores"
    }
}

proc anilay::check_bool {command option value} {
    if {![string is boolean -strict $value]} {
        error "$command: -$option must be a boolean, got '$value'"
    }
}

proc anilay::check_count {command option value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$command: -$option must be a whole number of at least $minimum, got '$value'"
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

# shapes are planned first and painted once every check has passed

proc anilay::begin {} {
    variable shapes {}
    variable labels {}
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
            lassign $box bx0 by0 bx1 by1
            set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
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
    variable layer_order
    set units [units]
    set snap [snap]
    units internal
    snap internal
    set status [catch {
        cellname create $name
        load $name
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
