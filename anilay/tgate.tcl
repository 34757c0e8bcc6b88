# one device cell of the gate: the inverter's half below, flipped, and the
# switch above, so that the strip tracks of both rows meet between them
proc anilay::tgate_half {name kind switch inverter clearance} {
    set rail [default_rail $kind]
    set devices [dict create S [dict get $switch nets] I [dict get $inverter nets]]
    set planned {}
    foreach label {I S} part [list $inverter $switch] {
        set nets [dict create $label [dict get $part nets]]
        set sequence [lrepeat [dict get $part fingers] $label]
        lassign [arrange anilay::tgate $sequence $nets $rail 0] slots strips
        lassign [track_order $slots $strips $nets $rail] gate_tracks strip_tracks
        set length [internal_units [dict get $part length]]
        set rises [rising_nets $gate_tracks $strip_tracks $rail $length]
        set strip_tracks [lmap net $strip_tracks {if {$net in $rises} continue; set net}]
        lappend planned [dict create slots $slots strips $strips x 0 y 0 flip 0 \
            gate_tracks $gate_tracks strip_tracks $strip_tracks rises $rises \
            width [internal_units [dict get $part width]] length $length]
    }
    lassign $planned lower upper

    set between [expr {[llength [dict get $lower strip_tracks]] + [llength [dict get $upper strip_tracks]] - 1}]
    set gap [expr {2 * [rule track_offset] + $between * [rule track_pitch]}]
    dict set lower flip 1
    dict set upper y [expr {[dict get $lower width] + $gap}]

    set all [dict merge $devices [dict create dummy [dict create gate $rail drain $rail source $rail]]]
    return [device_cell [dict create name $name kind $kind width [dict get $upper width] \
        length [dict get $upper length] rail $rail ring 1 clearance [internal_units $clearance] \
        devices $all rows [list $lower $upper] joins {}]]
}

proc anilay::tgate {args} {
    set command anilay::tgate
    variable required
    set values [options $command [dict create name $required width $required pfet_width {} \
        length [rule_um length_min] fingers 1 inverter_width 0.5 inverter_pfet_width {} \
        inverter_length 1 terminals {a b} control ctl complement ctlb \
        clearance [rule_um ring_clearance]] $args]
    foreach {option base} {pfet_width width inverter_pfet_width inverter_width} {
        if {[dict get $values $option] eq {} && [string is double -strict [dict get $values $base]]} {
            dict set values $option [expr {2 * [dict get $values $base]}]
        }
    }
    dict with values {}

    # names, sizes and nets
    set halves [list ${name}_nfet ${name}_pfet]
    foreach cell [concat [list $name] $halves] {
        check_name $command $cell
    }
    foreach {option value minimum} [list width $width width_min pfet_width $pfet_width width_min \
            length $length length_min inverter_width $inverter_width width_min \
            inverter_pfet_width $inverter_pfet_width width_min inverter_length $inverter_length length_min] {
        check_length $command -$option $value
        if {[internal_units $value] < [rule $minimum]} {
            error "$command: -$option $value um is below the minimum of [rule_um $minimum] um"
        }
    }
    check_count $command fingers $fingers 1
    if {[llength $terminals] != 2} {
        error "$command: -terminals needs two nets, got '$terminals'"
    }
    set nets [concat $terminals [list $control $complement]]
    foreach net $nets {
        check_net $command gate $net
    }
    if {[llength [lsort -unique [concat $nets {vdd vss}]]] != 6} {
        error "$command: terminals, control and complement must be four nets apart from vdd and vss, got '$nets'"
    }
    foreach kind {nfet pfet} {
        check_ring $command $kind $clearance [rule_um tap_width]
    }
    lassign $terminals first second

    set status [catch {
        set lower [tgate_half ${name}_nfet nfet \
            [dict create width $width length $length fingers $fingers \
                nets [dict create gate $control drain $first source $second]] \
            [dict create width $inverter_width length $inverter_length fingers 1 \
                nets [dict create gate $control drain $complement source vss]] $clearance]
        set upper [tgate_half ${name}_pfet pfet \
            [dict create width $pfet_width length $length fingers $fingers \
                nets [dict create gate $complement drain $first source $second]] \
            [dict create width $inverter_pfet_width length $inverter_length fingers 1 \
                nets [dict create gate $control drain $complement source vdd]] $clearance]
        set result [tgate_join $name $lower $upper $nets]
    } message options]
    if {$status} {
        foreach cell [concat [list $name] $halves] {
            if {$cell in [cellname list allcells]} {
                cellname delete $cell
            }
        }
        return -options $options $message
    }
    return [dict merge $result [dict create width $width pfet_width $pfet_width length $length \
        fingers $fingers inverter_width $inverter_width inverter_pfet_width $inverter_pfet_width \
        inverter_length $inverter_length]]
}

# the pfet cell above the nfet cell, right-aligned on their rings, and one
# metal1 column a net to the right of both, tied to every bus of its net
proc anilay::tgate_join {name lower upper nets} {
    lassign [box_internal [dict get $lower ring outer]] lower_left lower_bottom lower_right
    lassign [box_internal [dict get $upper ring outer]] upper_left upper_bottom upper_right
    set right [expr {max($lower_right, $upper_right)}]
    set places [dict create \
        nfet [list [expr {$right - $lower_right}] 0] \
        pfet [list [expr {$right - $upper_right}] [expr {[lindex [box_internal [dict get $lower bbox]] 3] \
            + [rule stack_well_gap]}]]]

    begin
    set riser [expr {[rule riser] / 2}]
    set via [expr {[rule via1] / 2}]
    set buses [dict create]
    foreach net $nets {
        dict set buses $net {}
    }
    foreach kind {nfet pfet} cell [list $lower $upper] {
        lassign [dict get $places $kind] dx dy
        instance [dict get $cell cell] $dx $dy
        dict for {net list} [dict get $cell buses] {
            if {$net ni $nets} continue
            foreach bus $list {
                lassign $bus layer y start stop width
                dict lappend buses $net [list [expr {[internal_units $y] + $dy}] \
                    [expr {[internal_units $stop] + $dx}] [expr {[internal_units $width] / 2}]]
            }
        }
    }

    set columns [dict create]
    set extensions [dict create]
    set index 0
    foreach net $nets {
        set column [expr {$right + [rule column_offset] + $index * [rule column_pitch]}]
        incr index
        set heights {}
        foreach bus [dict get $buses $net] {
            lassign $bus y stop half
            set end [expr {$column + $via + [rule via1_end]}]
            rect metal2 [expr {$stop - [rule stub_overlap]}] [expr {$y - $half}] $end [expr {$y + $half}]
            rect via1 [expr {$column - $via}] [expr {$y - $via}] [expr {$column + $via}] [expr {$y + $via}]
            dict lappend extensions $net [list metal2 [um $y] [um [expr {$stop - [rule stub_overlap]}]] \
                [um $end] [um [expr {2 * $half}]]]
            lappend heights $y
        }
        set heights [lsort -integer $heights]
        set track [expr {[rule track_width] / 2}]
        set bottom [expr {[lindex $heights 0] - $track}]
        set top [expr {[lindex $heights end] + $track}]
        rect metal1 [expr {$column - $riser}] $bottom [expr {$column + $riser}] $top
        if {$net in [lrange $nets 0 2]} {
            port_label $net metal1 [expr {$column - $riser}] [expr {$top - 2 * $riser}] \
                [expr {$column + $riser}] $top
        }
        dict set columns $net [um $column]
    }

    # supply labels on the lower-left corners of the rings
    set size [rule tap_width]
    set rings [dict create]
    foreach kind {nfet pfet} cell [list $lower $upper] {
        lassign [dict get $places $kind] dx dy
        lassign [box_internal [dict get $cell ring outer]] left bottom
        set x [expr {$left + $dx}]
        set y [expr {$bottom + $dy}]
        rect metal1 $x $y [expr {$x + $size}] [expr {$y + $size}]
        port_label [dict get $cell ring net] metal1 $x $y [expr {$x + $size}] [expr {$y + $size}]
        set ring [dict create net [dict get $cell ring net]]
        foreach key {inner outer nwell} {
            if {[dict exists $cell ring $key]} {
                lassign [box_internal [dict get $cell ring $key]] x0 y0 x1 y1
                dict set ring $key [um_list [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                    [expr {$x1 + $dx}] [expr {$y1 + $dy}]]]
            }
        }
        dict set rings $kind $ring

        # the rail buses, so that a trunk can tie the rings of the block
        set rail [dict get $cell ring net]
        if {[dict exists $cell buses $rail]} {
            foreach bus [dict get $cell buses $rail] {
                lassign $bus layer y start stop width
                dict lappend extensions $rail [list $layer [um [expr {[internal_units $y] + $dy}]] \
                    [um [expr {[internal_units $start] + $dx}]] [um [expr {[internal_units $stop] + $dx}]] $width]
            }
        }
    }
    render $name
    load $name

    lassign $nets first second control complement
    return [dict create cell $name kind tgate bbox [um_list [cell_bounds]] ports [ports_dict] \
        terminals [list $first $second] control $control complement $complement \
        cells [dict create nfet [dict get $lower cell] pfet [dict get $upper cell]] \
        rings $rings columns $columns buses $extensions]
}
