# a palindrome with the reference next to the centre and the outputs outward;
# an interior run of odd length cannot have the source on both ends, so it
# gets a diffusion break on each side
proc anilay::mirror_sequence {command counts} {
    set odd {}
    dict for {label count} $counts {
        if {$count % 2} {
            lappend odd $label
        }
    }
    if {[llength $odd] > 1} {
        set listed [join [lmap label $odd {format "%s %d" $label [dict get $counts $label]}] ", "]
        error "$command: odd finger counts ($listed), common centroid needs an even count\
            on all but one device"
    }
    set half {}
    foreach label [lreverse [dict keys $counts]] {
        set half [concat $half [lrepeat [expr {[dict get $counts $label] / 2}] $label]]
    }
    set sequence [concat $half $odd [lreverse $half]]

    set runs {}
    set start 0
    for {set i 1} {$i <= [llength $sequence]} {incr i} {
        if {$i == [llength $sequence] || [lindex $sequence $i] ne [lindex $sequence $start]} {
            lappend runs [list $start [expr {$i - 1}]]
            set start $i
        }
    }
    set result {}
    set last [expr {[llength $runs] - 1}]
    set index 0
    foreach run $runs {
        lassign $run first final
        set interior [expr {$index > 0 && $index < $last}]
        set length [expr {$final - $first + 1}]
        if {$interior && $length % 2 && [lindex $result end] ne "|"} {
            lappend result |
        }
        set result [concat $result [lrange $sequence $first $final]]
        if {$interior && $length % 2} {
            lappend result |
        }
        incr index
    }
    return $result
}

proc anilay::mirror {args} {
    set command anilay::mirror
    variable required
    set values [options $command [dict create name $required kind nfet width $required \
        length $required fingers 1 ratio 1 gate g reference {} outputs {} source {} \
        rail {} dummies 1 ring 1 clearance [rule_um ring_clearance] bus_ends ring] $args]
    if {[dict get $values rail] eq {}} {
        dict set values rail [default_rail [dict get $values kind]]
    }
    if {[dict get $values source] eq {}} {
        dict set values source [dict get $values rail]
    }
    if {[dict get $values reference] eq {}} {
        dict set values reference [dict get $values gate]
    }
    check_common $command $values
    dict with values {}

    check_count $command fingers $fingers 1
    if {[llength $ratio] == 0} {
        error "$command: -ratio needs at least one output ratio"
    }
    if {$outputs eq {}} {
        set outputs [expr {[llength $ratio] == 1 ? "out" : [lmap i [lsearch -all $ratio *] {format out%d [incr i]}]}]
    }
    if {[llength $outputs] != [llength $ratio]} {
        error "$command: [llength $ratio] ratios but [llength $outputs] output nets"
    }
    set counts [dict create R $fingers]
    set index 0
    foreach b $ratio {
        incr index
        if {![string is double -strict $b] || $b <= 0} {
            error "$command: ratio '$b' must be a positive number"
        }
        set count [expr {$fingers * $b}]
        if {abs($count - round($count)) > 1e-9} {
            error "$command: ratio $b of $fingers reference fingers is not a whole number of fingers ($count)"
        }
        dict set counts O$index [expr {int(round($count))}]
    }
    foreach net [concat [list $gate $reference $source] $outputs] {
        check_net $command mirror $net
    }
    set drains [concat [list $reference] $outputs]
    if {[llength [lsort -unique [concat $drains [list $source]]]] != [llength $drains] + 1} {
        error "$command: reference, output and source nets must be distinct, got '$drains' and '$source'"
    }
    if {$gate in [concat $outputs [list $source]]} {
        error "$command: gate net $gate is also an output or the source"
    }

    set devices [dict create R [dict create gate $gate drain $reference source $source]]
    foreach net $outputs label [lrange [dict keys $counts] 1 end] {
        dict set devices $label [dict create gate $gate drain $net source $source]
    }
    set sequence [mirror_sequence $command $counts]
    lassign [arrange $command $sequence $devices $rail $dummies] slots strips
    set all [dict merge $devices [dict create dummy [dict create gate $rail drain $rail source $rail]]]
    lassign [track_order $slots $strips $devices $rail] gate_tracks strip_tracks
    set rises [rising_nets $gate_tracks $strip_tracks $rail [internal_units $length]]
    set strip_tracks [lmap net $strip_tracks {if {$net in $rises} continue; set net}]
    set joins {}
    if {$gate in $strip_tracks} {
        lappend joins $gate
    }
    set row [dict create slots $slots strips $strips x 0 y 0 flip 0 \
        gate_tracks $gate_tracks strip_tracks $strip_tracks rises $rises]
    return [device_cell [dict create name $name kind $kind width [internal_units $width] length [internal_units $length] \
        rail $rail ring $ring clearance [internal_units $clearance] devices $all rows [list $row] joins $joins \
        bus_ends $bus_ends]]
}
