# geometry read back from the saved cell

# Magic writes lambda units (two internal units) unless the file says magscale 1 2
proc mag_rects {cell} {
    load $cell
    save $cell
    set channel [open $cell.mag]
    set rects [dict create]
    set layer {}
    set scale 2
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[lindex $line 0] eq "rect"} {
            dict lappend rects $layer [lmap value [lrange $line 1 4] {expr {$value * $scale}}]
        } elseif {[lindex $line 0] in {flabel rlabel}} {
            dict lappend rects labels [list [lindex $line end] [lindex $line 1] \
                {*}[lmap value [lrange $line 2 5] {expr {$value * $scale}}]]
        }
    }
    close $channel
    return $rects
}

# names and layers of the labels that the saved cell makes ports
proc mag_ports {cell} {
    load $cell
    save $cell
    set channel [open $cell.mag]
    set ports {}
    set previous {}
    foreach line [split [read $channel] \n] {
        if {[lindex $line 0] eq "port" && [lindex $previous 0] in {flabel rlabel}} {
            lappend ports [list [lindex $previous end] [lindex $previous 1]]
        }
        set previous $line
    }
    close $channel
    return $ports
}

# the checks below read the paint of one cell, so a cell with subcells is
# checked on a flat copy
proc flat_copy {cell} {
    set copy ${cell}_flat
    if {$copy ni [cellname list allcells]} {
        load $cell
        flatten $copy
    }
    return $copy
}

proc layer_rects {rects layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            set result [concat $result [dict get $rects $layer]]
        }
    }
    return $result
}

proc touching {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} {
        return 0
    }
    set corner_x [expr {$ax0 == $bx1 || $ax1 == $bx0}]
    set corner_y [expr {$ay0 == $by1 || $ay1 == $by0}]
    return [expr {!($corner_x && $corner_y)}]
}

proc components {rects} {
    set groups {}
    foreach rect $rects {
        set merged [list $rect]
        set kept {}
        foreach group $groups {
            set joined 0
            foreach other $group {
                if {[touching $rect $other]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                set merged [concat $merged $group]
            } else {
                lappend kept $group
            }
        }
        set groups [concat $kept [list $merged]]
    }
    return $groups
}

proc bbox_of {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# flood fill from outside over a grid cut at every wall edge
proc encloses {walls points} {
    lassign [bbox_of [concat $walls [lmap p $points {list {*}$p {*}$p}]]] x0 y0 x1 y1
    set xs [list [expr {$x0 - 1}] [expr {$x1 + 1}]]
    set ys [list [expr {$y0 - 1}] [expr {$y1 + 1}]]
    foreach wall $walls {
        lassign $wall a b c d
        lappend xs $a $c
        lappend ys $b $d
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set blocked [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach wall $walls {
                lassign $wall a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} {
                    dict set blocked $i,$j 1
                    break
                }
            }
        }
    }
    set seen [dict create 0,0 1]
    set queue {{0 0}}
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set u [expr {$i + $di}]
            set v [expr {$j + $dj}]
            if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} {
                continue
            }
            if {[dict exists $seen $u,$v] || [dict exists $blocked $u,$v]} {
                continue
            }
            dict set seen $u,$v 1
            lappend queue [list $u $v]
        }
    }
    foreach point $points {
        lassign $point px py
        for {set i 0} {$i < $nx && [lindex $xs $i+1] <= $px} {incr i} {}
        for {set j 0} {$j < $ny && [lindex $ys $j+1] <= $py} {incr j} {}
        if {[dict exists $seen $i,$j]} {
            return 0
        }
    }
    return 1
}

# devices and nodes from Magic's own extraction
proc extract_cell {cell} {
    load $cell
    extract all
    set channel [open $cell.ext]
    set devices {}
    set nodes [dict create]
    foreach line [split [read $channel] \n] {
        switch -- [lindex $line 0] {
            device {
                set fields [lrange $line 7 end]
                while {[string match *=* [lindex $fields 0]]} {
                    set fields [lrange $fields 1 end]
                }
                set terminals [lrange $fields 1 end]
                lappend devices [dict create model [lindex $line 2] \
                    x [lindex $line 3] y [lindex $line 4] body [lindex $fields 0] \
                    gate [lindex $terminals 0] \
                    channel [lsort [list [lindex $terminals 3] [lindex $terminals 6]]]]
            }
            node {
                dict set nodes [lindex $line 1] [lrange $line 7 end]
            }
        }
    }
    close $channel
    return [list $devices $nodes]
}

# a dummy has its gate on the rail and both channel ends on one net
proc is_dummy {device rail} {
    lassign [dict get $device channel] first second
    return [expr {[dict get $device gate] eq $rail && $first eq $second}]
}

# finger centres in um, one list per device key, dummies under "dummy"
proc fingers_by {cell key rail} {
    set fets [components [layer_rects [mag_rects $cell] {mvnmos mvpmos}]]
    lassign [extract_cell $cell] devices
    set result [dict create]
    foreach device $devices {
        set x [dict get $device x]
        set y [dict get $device y]
        set centre {}
        foreach fet $fets {
            lassign [bbox_of $fet] x0 y0 x1 y1
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                set centre [list [expr {($x0 + $x1) / 400.0}] [expr {($y0 + $y1) / 400.0}]]
            }
        }
        if {[is_dummy $device $rail]} {
            set name dummy
        } elseif {$key eq "gate"} {
            set name [dict get $device gate]
        } else {
            set name [lsearch -inline -not [dict get $device channel] $rail]
        }
        dict lappend result $name $centre
    }
    return $result
}

proc centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $points]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

proc expect_common_centroid {fingers first second} {
    lassign [centroid [dict get $fingers $first]] ax ay
    lassign [centroid [dict get $fingers $second]] bx by
    expect_near $ax $bx 0.005 "centroid x of $first and $second"
    expect_near $ay $by 0.005 "centroid y of $first and $second"
}

# dummies hold both ends of every row
proc expect_end_dummies {fingers} {
    set all {}
    dict for {name points} $fingers {
        foreach point $points {
            lappend all [list {*}$point $name]
        }
    }
    foreach row [lsort -unique [lmap item $all {lindex $item 1}]] {
        set placed [lsort -real -index 0 [lsearch -all -inline -index 1 -real $all $row]]
        expect {[lindex $placed 0 2] eq "dummy"} "row at y $row starts with [lindex $placed 0 2]"
        expect {[lindex $placed end 2] eq "dummy"} "row at y $row ends with [lindex $placed end 2]"
    }
}

# the tap and the metal1 strap each form one loop around every transistor,
# or around the given points for a ring alone
proc expect_closed_ring {cell tap {points {}}} {
    set rects [mag_rects $cell]
    set fets [layer_rects $rects {mvnmos mvpmos}]
    foreach fet $fets {
        lassign $fet x0 y0 x1 y1
        lappend points [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
    expect {[llength $points] > 0} "$cell has nothing inside its ring"
    set taps [components [layer_rects $rects [list $tap ${tap}cont]]]
    expect {[llength $taps] == 1} "$cell has [llength $taps] tap pieces"
    expect {[encloses [lindex $taps 0] $points]} "$cell tap ring does not enclose its devices"
    set metal [components [layer_rects $rects {metal1 viali via1}]]
    set outer [lindex [lsort -command {apply {{a b} {
        lassign [bbox_of $a] a0 a1 a2 a3
        lassign [bbox_of $b] b0 b1 b2 b3
        expr {($b2 - $b0) * ($b3 - $b1) - ($a2 - $a0) * ($a3 - $a1)}
    }}} $metal] 0]
    expect {[encloses $outer $points]} "$cell metal1 strap does not enclose its devices"
}

proc expect_models {cell model count} {
    lassign [extract_cell $cell] devices
    expect {[llength $devices] == $count} "$cell extracted [llength $devices] devices, want $count"
    foreach device $devices {
        expect {[dict get $device model] eq $model} "$cell has a [dict get $device model]"
    }
}

proc expect_no_cell {script name} {
    uplevel 1 [list expect_error $script *]
    expect {$name ni [cellname list allcells]} "cell $name was left behind"
}

proc drc_reasons {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set reasons {}
    foreach {reason boxes} [drc listall why] {
        lappend reasons $reason [llength $boxes]
    }
    return $reasons
}

# fingers of a cell as {dummy|active x0 y0 x1 y1}, and its diffusion islands
proc finger_islands {cell rail} {
    if {$cell ni [cellname list allcells] && ![file exists $cell.mag]} {
        error "$cell: no such cell in memory or in [pwd]"
    }
    set rects [mag_rects $cell]
    set fets [lmap group [components [layer_rects $rects {mvnmos mvpmos}]] {bbox_of $group}]
    set islands [lmap group [components [layer_rects $rects {mvnmos mvpmos mvndiff mvpdiff}]] {bbox_of $group}]
    lassign [extract_cell $cell] devices
    set fingers {}
    foreach fet $fets {
        lassign $fet x0 y0 x1 y1
        set kind {}
        foreach device $devices {
            set x [dict get $device x]
            set y [dict get $device y]
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                set kind [expr {[is_dummy $device $rail] ? "dummy" : "active"}]
            }
        }
        if {$kind eq {}} {
            error "$cell: no extracted device at the gate at [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] um"
        }
        lappend fingers [list $kind {*}$fet]
    }
    return [list $fingers $islands]
}

# an active finger needs a gate of its own length at the finger pitch on its
# own island on both sides, and a dummy needs an active finger on its island
proc dummy_faults {fingers islands strip} {
    set placed {}
    foreach finger $fingers {
        lassign $finger kind x0 y0 x1 y1
        if {$kind ni {dummy active}} {
            error "finger '$finger' is neither dummy nor active"
        }
        set island {}
        set index 0
        foreach box $islands {
            lassign $box left bottom right top
            if {$x0 >= $left && $x1 <= $right && $y0 >= $bottom && $y1 <= $top} {
                set island $index
                break
            }
            incr index
        }
        if {$island eq {}} {
            error "finger at [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] um lies on no island"
        }
        lappend placed [list $kind $island $x0 $y0 $x1 $y1]
    }

    set faults {}
    if {[llength [lsearch -all -index 0 $placed active]] == 0} {
        lappend faults "no active finger"
    }
    foreach finger $placed {
        lassign $finger kind island x0 y0 x1 y1
        set where "[expr {$x0 / 200.0}] [expr {$y0 / 200.0}] um"
        set on_island [lsearch -all -inline -index 1 $placed $island]
        if {$kind eq "dummy"} {
            if {[llength [lsearch -all -index 0 $on_island active]] == 0} {
                lappend faults "dummy at $where is an island of its own"
            }
            continue
        }
        set pitch [expr {$x1 - $x0 + $strip}]
        foreach side {-1 1} name {left right} {
            set want [list [expr {$x0 + $side * $pitch}] $y0 [expr {$x1 + $side * $pitch}] $y1]
            set found 0
            foreach other $on_island {
                if {[lrange $other 2 5] eq $want} {
                    set found 1
                }
            }
            if {!$found} {
                lappend faults "finger at $where has no gate at the finger pitch on its $name"
            }
        }
    }
    return $faults
}

proc expect_dummies_shared {cell rail} {
    lassign [finger_islands $cell $rail] fingers islands
    set faults [dummy_faults $fingers $islands 58]
    expect {[llength $faults] == 0} "$cell: [join $faults {, }]"
}
