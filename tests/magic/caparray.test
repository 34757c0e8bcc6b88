source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_caparray_[pid]]
file mkdir $scratch
cd $scratch

# MiM units from Magic's own extraction, each as {top bottom x y} with the
# capm's centre in um
proc mim_units {cell} {
    load $cell
    extract all
    set channel [open $cell.ext]
    set units {}
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] ne "device" || [lindex $line 2] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        lassign [lrange $line 3 4] x y
        regexp {w=(\d+)} $line -> w
        regexp {l=(\d+)} $line -> l
        set fields [lrange $line 7 end]
        while {[string match *=* [lindex $fields 0]]} {
            set fields [lrange $fields 1 end]
        }
        lappend units [list [lindex $fields 1] [lindex $fields 4] \
            [expr {($x + $w / 2.0) / 200.0}] [expr {($y + $l / 2.0) / 200.0}] [expr {$w / 200.0}] [expr {$l / 200.0}]]
    }
    close $channel
    return $units
}

proc centroid_of {units net} {
    set points [lmap unit [lsearch -all -inline -index 0 $units $net] {lrange $unit 2 3}]
    return [list [llength $points] {*}[centroid $points]]
}

proc expect_assignment {name result} {
    set units [mim_units [dict get $result cell]]
    lassign [dict get $result centre] cx cy
    dict for {capacitor entry} [dict get $result capacitors] {
        set top [dict get $entry top]
        lassign [centroid_of $units $top] count x y
        expect {$count == [dict get $entry units]} "$name: $count units extracted on $top, want [dict get $entry units]"
        expect_near $x $cx 1e-6 "$name: extracted centroid x of $capacitor"
        expect_near $y $cy 1e-6 "$name: extracted centroid y of $capacitor"
        lassign [dict get $entry centroid] x y
        expect_near $x $cx 1e-6 "$name: returned centroid x of $capacitor"
        expect_near $y $cy 1e-6 "$name: returned centroid y of $capacitor"
        foreach unit [lsearch -all -inline -index 0 $units $top] {
            expect {[lindex $unit 1] eq [dict get $entry bottom]} "$name: a unit on $top has its bottom on [lindex $unit 1]"
        }
    }
}

# capm edge to capm edge between units on different top nets
proc least_spacing {units} {
    set least {}
    foreach a $units {
        foreach b $units {
            if {[lindex $a 0] eq [lindex $b 0]} continue
            lassign $a - - ax ay aw al
            lassign $b - - bx by bw bl
            set dx [expr {max(0.0, abs($ax - $bx) - ($aw + $bw) / 2.0)}]
            set dy [expr {max(0.0, abs($ay - $by) - ($al + $bl) / 2.0)}]
            set distance [expr {hypot($dx, $dy)}]
            if {$least eq {} || $distance < $least} {
                set least $distance
            }
        }
    }
    return $least
}

# cells under test

set integrator {cout 8 cin 2 cs 2}
set draws {
    t_integrator {anilay::caparray -name t_integrator -units $integrator -rows 3 -columns 4 -size 4 -spacing 1.48}
    t_odd {anilay::caparray -name t_odd -units {a 3 b 6} -rows 3 -columns 3 -size 2 -side right}
    t_third {anilay::caparray -name t_third -units {a 1 b 2} -rows 1 -columns 3 -size 2 -dummies 0}
    t_ratio3 {anilay::caparray -name t_ratio3 -units {a 2 b 6} -rows 2 -columns 4 -size 2 -dummies 2 \
        -nets {a {top vg bottom vin} b {top vg2 bottom out}} -dummy_net vss}
    t_five {anilay::caparray -name t_five -units {a 2 b 8} -rows 2 -columns 5 -size 1.5}
    t_least {anilay::caparray -name t_least -units {a 1 b 2} -rows 3 -columns 1 -size 1 -spacing 1.48}
    t_column {anilay::caparray -name t_column -units {a 1 b 2} -rows 3 -columns 1 -size 2 -dummies 0 -side right}
    t_shared {anilay::caparray -name t_shared -units {a 2 b 2} -rows 2 -columns 2 -size 2 \
        -nets {a {top vg bottom ina} b {top vg bottom inb}}}
}
set drawn [dict create]
dict for {cell script} $draws {
    case draw_$cell {
        dict set drawn $cell [eval $script]
        expect {$cell in [cellname list allcells]} "no cell $cell"
    }
}

# every extraction runs before the full DRC, because after a drc(full) check
# this Magic extracts no devices for the rest of the session

# rows bottom first
case integrator_order {
    set want {{cout cs cout cout} {cout cin cin cout} {cout cout cs cout}}
    set order [dict get $drawn t_integrator order]
    expect {$order eq $want} "order $order, want $want"
    expect_assignment t_integrator [dict get $drawn t_integrator]
}

# a takes the centre and the nearest pair, b the rest
case odd_order {
    set order [dict get $drawn t_odd order]
    expect {$order eq {{b a b} {b a b} {b a b}}} "order $order"
    expect_assignment t_odd [dict get $drawn t_odd]
    set order [dict get $drawn t_third order]
    expect {$order eq {{b a b}}} "order $order"
    expect_assignment t_third [dict get $drawn t_third]
}

case ratio3_order {
    set order [dict get $drawn t_ratio3 order]
    expect {$order eq {{b a b b} {b b a b}}} "order $order"
    expect_assignment t_ratio3 [dict get $drawn t_ratio3]
}

case five_columns_order {
    expect_assignment t_five [dict get $drawn t_five]
    expect_assignment t_least [dict get $drawn t_least]
    expect_assignment t_column [dict get $drawn t_column]
}

# two capacitors on one top net share its bus
case shared_top_net {
    set units [mim_units t_shared]
    expect {[llength [lsearch -all -index 0 $units vg]] == 4} "t_shared: [llength [lsearch -all -index 0 $units vg]] units on vg"
    foreach bottom {ina inb} {
        set found [lsearch -all -inline -index 1 $units $bottom]
        expect {[llength $found] == 2} "t_shared: [llength $found] units on $bottom"
        lassign [centroid [lmap unit $found {lrange $unit 2 3}]] x y
        lassign [dict get $drawn t_shared centre] cx cy
        expect {abs($x - $cx) < 1e-6 && abs($y - $cy) < 1e-6} "t_shared: $bottom centred at $x $y"
    }
    expect {[lsort [dict keys [dict get $drawn t_shared buses]]] eq {dummy ina inb vg}} \
        "t_shared buses [dict keys [dict get $drawn t_shared buses]]"
}

# the order in other shapes: every capacitor centred, the smallest nearest the centre
case order_rules {
    foreach {units rows columns} {
        {a 2 b 4 c 10} 4 4
        {a 1 b 4 c 4 d 6} 3 5
        {x 5 y 20} 5 5
        {p 6 q 2} 1 8
    } {
        set order [anilay::mim_order $units $rows $columns]
        set placed [dict create]
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                dict lappend placed [lindex $order $r $c] [list [expr {2 * $c - ($columns - 1)}] [expr {2 * $r - ($rows - 1)}]]
            }
        }
        set nearest [dict create]
        dict for {capacitor count} $units {
            set points [dict get $placed $capacitor]
            expect {[llength $points] == $count} "$units: $capacitor has [llength $points] units"
            lassign [centroid $points] x y
            expect {$x == 0 && $y == 0} "$units: $capacitor centred at $x $y"
            dict set nearest $capacitor [tcl::mathfunc::min {*}[lmap point $points {
                lassign $point x y
                expr {$x * $x + $y * $y}
            }]]
        }
        set sizes [lsort -stride 2 -index 1 -integer $units]
        foreach {first -} [lrange $sizes 0 end-2] {second -} [lrange $sizes 2 end] {
            expect {[dict get $nearest $first] <= [dict get $nearest $second]} \
                "$units: $first is farther from the centre than $second"
        }
    }
}

# the channels are mirrored through the centre and every column has one beside it
case channels_symmetric {
    for {set columns 1} {$columns <= 9} {incr columns} {
        set gaps [anilay::mim_channels $columns]
        foreach gap $gaps {
            expect {$columns - $gap in $gaps} "$columns columns: gap $gap has no mirror in $gaps"
        }
        for {set c 0} {$c < $columns} {incr c} {
            expect {$c in $gaps || $c + 1 in $gaps} "$columns columns: column $c has no channel in $gaps"
        }
    }
}

# drawn at the least spacing, so the nearest units of different capacitors are exactly that far apart
case spacing_between_capacitors {
    foreach {cell spacing} {t_integrator 1.48 t_least 1.48 t_odd 1.48 t_ratio3 1.48} {
        set least [least_spacing [mim_units $cell]]
        expect_near $least $spacing 1e-6 "$cell least spacing between capacitors"
    }
}

# every unit has the plates of its capacitor, and the dummies have both on the dummy net
case plate_nets {
    foreach cell {t_integrator t_ratio3 t_five} {
        set result [dict get $drawn $cell]
        set units [mim_units $cell]
        set dummy [dict get $result dummy_net]
        set dummies [lsearch -all -inline -index 0 $units $dummy]
        expect {[llength $dummies] == [llength [dict get $result dummies]]} \
            "$cell: [llength $dummies] dummies extracted, want [llength [dict get $result dummies]]"
        foreach unit $dummies {
            expect {[lindex $unit 1] eq $dummy} "$cell: a dummy has its bottom on [lindex $unit 1]"
        }
        set active 0
        dict for {capacitor entry} [dict get $result capacitors] {
            incr active [dict get $entry units]
        }
        expect {[llength $units] == $active + [llength $dummies]} "$cell: [llength $units] units extracted"
    }
    set units [mim_units t_third]
    expect {[llength $units] == 3} "t_third: [llength $units] units extracted"
    expect {![dict exists $drawn t_third dummy_net]} "t_third reports a dummy net"
}

# tops on metal4, which reaches over each active unit's capm only to its own
# contact and stub, so every active unit carries the same metal4
case top_plates_apart {
    foreach cell {t_integrator t_five} {
        set result [dict get $drawn $cell]
        set rects [mag_rects $cell]
        set metal4 [layer_rects $rects {metal4 mimcc}]
        set size [expr {round([dict get $result size] * 200)}]
        set areas {}
        dict for {capacitor entry} [dict get $result capacitors] {
            foreach point [dict get $entry positions] {
                lassign $point x y
                set x0 [expr {round($x * 200) - $size / 2}]
                set y0 [expr {round($y * 200) - $size / 2}]
                set area 0
                foreach rect $metal4 {
                    lassign $rect a b c d
                    set w [expr {min($c, $x0 + $size) - max($a, $x0)}]
                    set h [expr {min($d, $y0 + $size) - max($b, $y0)}]
                    if {$w > 0 && $h > 0} {
                        incr area [expr {$w * $h}]
                    }
                }
                lappend areas $area
            }
        }
        set areas [lsort -unique -integer $areas]
        expect {[llength $areas] == 1 && $areas > 0} "$cell: metal4 over the active units differs: $areas"
    }
}

# every net a port on metal2 at the array's side edge, as the returned dict says
case ports_at_side {
    foreach cell {t_integrator t_odd t_third t_ratio3 t_column t_shared} {
        set result [dict get $drawn $cell]
        set nets {}
        dict for {capacitor entry} [dict get $result capacitors] {
            lappend nets [dict get $entry top] [dict get $entry bottom]
        }
        if {[dict exists $result dummy_net]} {
            lappend nets [dict get $result dummy_net]
        }
        set want [lsort -unique [lmap net $nets {list $net metal2}]]
        set found [lsort [mag_ports $cell]]
        expect {$found eq $want} "$cell ports $found, want $want"
        lassign [dict get $result bbox] x0 y0 x1 y1
        set edge [expr {[dict get $result side] eq "left" ? $x0 : $x1}]
        set labels [dict get [mag_rects $cell] labels]
        dict for {net port} [dict get $result ports] {
            lassign $port x y layer
            set label [lsearch -inline -index 0 $labels $net]
            expect_near $x [expr {([lindex $label 2] + [lindex $label 4]) / 400.0}] 1e-6 "$cell port $net x"
            expect_near $y [expr {([lindex $label 3] + [lindex $label 5]) / 400.0}] 1e-6 "$cell port $net y"
            lassign [lindex [dict get $result buses $net] 0] layer bus_y start end
            expect_near $y $bus_y 1e-6 "$cell bus $net"
            expect {abs($start - $edge) < 1e-6 || abs($end - $edge) < 1e-6} "$cell bus $net from $start to $end misses the edge $edge"
        }
    }
}

# refusals leave no cell

case refusals {
    foreach {script pattern} {
        {anilay::caparray -name t_bad -units {a 2 b 9} -rows 3 -columns 4 -size 2} "*add up to 11, but 3 rows of 4 fill 12*"
        {anilay::caparray -name t_bad -units {a 2 b 0 c 10} -rows 3 -columns 4 -size 2} "*capacitor b has no units*"
        {anilay::caparray -name t_bad -units {a 2 b 1.5} -rows 1 -columns 3 -size 2} "*whole number of units*"
        {anilay::caparray -name t_bad -units {a 1 b 3} -rows 2 -columns 2 -size 2} "*a and b have odd unit counts*"
        {anilay::caparray -name t_bad -units {a 1 b 3 c 5} -rows 3 -columns 3 -size 2} "*odd unit counts*only one*"
        {anilay::caparray -name t_bad -units {a 2 a 2} -rows 2 -columns 2 -size 2} "*names a capacitor twice*"
        {anilay::caparray -name t_bad -units {} -rows 2 -columns 2 -size 2} "*-units must be*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -spacing 1.475} "*spacing 1.475 um is below the minimum of 1.48 um*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 0.995} "*unit size 0.995 um is below the minimum of 1.0 um*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2.001} "*off the 0.005 um grid*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -spacing 1.5001} "*off the 0.005 um grid*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -colums 2 -size 2} "*unknown option '-colums'*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -size 2} "*-columns is required*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 0 -columns 4 -size 2} "*-rows must be a whole number*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -dummies -1} "*-dummies must be a whole number*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -side top} "*-side must be left or right*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -nets {c {top t bottom b}}} "*names capacitor c, which has no units*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -nets {a {top t}}} "*exactly top and bottom*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -nets {a {top n bottom n}}} "*one net n on both plates*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -nets {a {top b_bottom bottom x}}} "*net b_bottom is a top plate of one capacitor and a bottom plate*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -dummy_net a_top} "*dummy net a_top is also a capacitor's plate*"
        {anilay::caparray -name t_bad -units {a 2 b 2} -rows 2 -columns 2 -size 2 -nets {a {top 1x bottom y}}} "*a top net '1x' must be a word*"
        {anilay::caparray -name t_bad -units {a-b 2 c 2} -rows 2 -columns 2 -size 2} "*capacitor name 'a-b' must be a word*"
        {anilay::caparray -name t-bad -units {a 2 b 2} -rows 2 -columns 2 -size 2} "*cell name 't-bad' must be a word*"
        {anilay::caparray -name t_integrator -units {a 2 b 2} -rows 2 -columns 2 -size 2} "*cell 't_integrator' already exists*"
    } {
        expect_no_cell $script t_bad
        expect_error $script $pattern
    }
}

# the same size just past the limits draws
case limits_draw {
    set result [anilay::caparray -name t_limit -units {a 2 b 2} -rows 2 -columns 2 -size 1 -spacing 1.48]
    expect {[dict get $result size] == 1 && [dict get $result spacing] == 1.48} "limits $result"
}

# full DRC last

drc style drc(full)

case drc_clean {
    foreach cell [concat [dict keys $draws] t_limit] {
        set reasons [drc_reasons $cell]
        expect {$reasons eq {}} "$cell: $reasons"
        load $cell
        select top cell
        drc check
        drc catchup
        set count [drc list count total]
        expect {$count == 0} "$cell: drc count $count"
    }
}

cd /
file delete -force $scratch
finish
