namespace eval anilay {
    variable required <required>
}

# options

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

# names, numbers and kinds

proc anilay::check_kind {command kind} {
    if {$kind ni {nfet pfet}} {
        error "$command: unknown device kind '$kind' (nfet or pfet)"
    }
}

proc anilay::check_size {command width length} {
    foreach {name value minimum} [list width $width width_min length $length length_min] {
        if {[catch {internal_units $value} message]} {
            error "$command: $name $message"
        }
        if {[internal_units $value] < [rule $minimum]} {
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

proc anilay::check_length {command option value} {
    if {[catch {internal_units $value} message]} {
        error "$command: $option $message"
    }
}

proc anilay::check_box {command box} {
    if {[llength $box] != 4} {
        error "$command: -box needs four numbers (x0 y0 x1 y1 in um), got '$box'"
    }
    set corners {}
    foreach value $box {
        check_length $command box $value
        lappend corners [internal_units $value]
    }
    lassign $corners x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$command: box '$box' is empty"
    }
    return $corners
}

# guard rings

proc anilay::check_ring {command kind clearance width} {
    foreach {name value} [list clearance $clearance width $width] {
        check_length $command $name $value
    }
    set minimum [rule_um ring_clearance_$kind]
    if {[internal_units $clearance] < [internal_units $minimum]} {
        error "$command: clearance $clearance um is below the minimum of $minimum um for a $kind ring"
    }
    if {[internal_units $width] < [rule tap_width]} {
        error "$command: tap width $width um is below the minimum of [rule_um tap_width] um"
    }
}

# a cell to ring must come from a generator without a ring of its own, be of
# the ring's kind and bring the ring's net, if it has it, out on a bus
proc anilay::check_enclosed {command kind net cell} {
    if {[catch {dict get $cell cell} name] || [catch {dict get $cell kind}] || [catch {dict get $cell ports}]
            || [catch {dict get $cell bbox} bbox] || [llength $bbox] != 4} {
        error "$command: -around '[string range $cell 0 40]' is not a cell dict from a generator"
    }
    foreach value $bbox {
        check_length $command "bounding box of $name" $value
    }
    if {$name ni [cellname list allcells]} {
        error "$command: cell $name does not exist"
    }
    if {[dict exists $cell ring] || [dict exists $cell outer]} {
        error "$command: cell $name has a guard ring of its own"
    }
    if {[dict get $cell kind] ne $kind} {
        error "$command: a $kind ring cannot enclose the [dict get $cell kind] cell $name"
    }
    if {[dict exists $cell ports $net] && ![dict exists $cell buses $net]} {
        error "$command: cell $name has a port on the ring's net $net but no bus to join to the ring"
    }
}

# device cells

proc anilay::check_common {command values} {
    dict with values {}
    check_name $command $name
    check_kind $command $kind
    check_size $command $width $length
    check_net $command rail $rail
    check_count $command dummies $dummies 0
    check_bool $command ring $ring
    if {$bus_ends ni {ring vias}} {
        error "$command: -bus_ends must be ring or vias, got '$bus_ends'"
    }
    check_ring $command $kind $clearance [rule_um tap_width]
}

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
