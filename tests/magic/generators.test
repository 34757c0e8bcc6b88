source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay

set scratch [file join /tmp anilay_generators_[pid]]
file mkdir $scratch
cd $scratch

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
        set nets [concat [list [dict get $device gate]] [dict get $device channel]]
        if {[lsort -unique $nets] eq $rail} {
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

# cells under test

set pair {A {gate ga drain da source s} B {gate gb drain db source s}}
set draws {
    t_row {anilay::device_row -name t_row -kind nfet -width 5 -length 2 -fingers 4}
    t_split {anilay::device_row -name t_split -kind nfet -width 0.42 -length 0.5 -sequence {A A A B} -devices $pair}
    t_pair {anilay::diffpair -name t_pair -kind nfet -width 4 -length 1 -fingers 2}
    t_cross {anilay::diffpair -name t_cross -kind nfet -width 4 -length 1 -fingers 4 -rows 2}
    t_pmirror {anilay::mirror -name t_pmirror -kind pfet -width 4 -length 2 -fingers 2 -ratio 1 -gate g -outputs out}
    t_half {anilay::mirror -name t_half -kind pfet -width 4 -length 2 -fingers 2 -ratio 0.5 -gate g -outputs out}
    t_nmirror {anilay::mirror -name t_nmirror -kind nfet -width 3 -length 3 -fingers 2 -ratio 1 -gate m -outputs out}
    t_bias {anilay::mirror -name t_bias -kind nfet -width 2 -length 1 -fingers 1 -ratio 6 -gate nbias -outputs tail}
    t_ring {anilay::guard_ring -name t_ring -kind pfet -box {0 0 6 3}}
    t_bare {anilay::device_row -name t_bare -kind nfet -width 2 -length 1 -fingers 2 -ring 0}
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

case row_fingers {
    expect_models t_row sky130_fd_pr__nfet_g5v0d10v5 6
    set fingers [fingers_by t_row gate vss]
    expect {[llength [dict get $fingers g]] == 4} "t_row has [llength [dict get $fingers g]] fingers on g"
    expect {[llength [dict get $fingers dummy]] == 2} "t_row has [llength [dict get $fingers dummy]] dummies"
    expect_end_dummies $fingers
}

case split_row_fingers {
    set fingers [fingers_by t_split gate vss]
    expect {[llength [dict get $fingers ga]] == 3} "A has [llength [dict get $fingers ga]] fingers"
    expect {[llength [dict get $fingers gb]] == 1} "B has [llength [dict get $fingers gb]] fingers"
    expect_end_dummies $fingers
}

case pair_centroid {
    set fingers [fingers_by t_pair gate vss]
    expect {[llength [dict get $fingers ga]] == 2 && [llength [dict get $fingers gb]] == 2} "finger counts $fingers"
    expect_common_centroid $fingers ga gb
    expect_end_dummies $fingers
}

case cross_pair_centroid {
    set fingers [fingers_by t_cross gate vss]
    expect {[llength [dict get $fingers ga]] == 4 && [llength [dict get $fingers gb]] == 4} "finger counts $fingers"
    expect_common_centroid $fingers ga gb
    expect_end_dummies $fingers
}

case mirror_centroids {
    foreach {cell rail reference output count} {
        t_pmirror vdd g out 2 t_half vdd g out 1 t_nmirror vss m out 2 t_bias vss nbias tail 6
    } {
        set fingers [fingers_by $cell drain $rail]
        expect {[llength [dict get $fingers $output]] == $count} "$cell output fingers $fingers"
        expect_common_centroid $fingers $reference $output
        expect_end_dummies $fingers
    }
}

case mirror_models {
    expect_models t_pmirror sky130_fd_pr__pfet_g5v0d10v5 6
    expect_models t_half sky130_fd_pr__pfet_g5v0d10v5 5
    expect_models t_bias sky130_fd_pr__nfet_g5v0d10v5 9
    lassign [extract_cell t_pmirror] devices
    foreach device $devices {
        expect {[dict get $device body] eq "vdd"} "pfet body on [dict get $device body]"
    }
}

case cross_pair_equal_wires {
    lassign [extract_cell t_cross] devices nodes
    expect {[dict get $nodes da] eq [dict get $nodes db]} "drain wires differ"
    expect {[dict get $nodes ga] eq [dict get $nodes gb]} "gate wires differ"
}

# metal2 is area-perimeter pair 19 of the node's resistance classes
case pair_equal_wires {
    lassign [extract_cell t_pair] devices nodes
    expect {[dict get $nodes ga] eq [dict get $nodes gb]} "gate wires differ"
    expect {[lrange [dict get $nodes da] 38 39] eq [lrange [dict get $nodes db] 38 39]} "drain buses differ"
}

# the returned dict against the saved cell
case returned_dict {
    foreach cell {t_row t_cross t_pmirror t_ring} {
        set result [dict get $drawn $cell]
        set rects [mag_rects $cell]
        set paint {}
        dict for {layer list} $rects {
            if {$layer ni {checkpaint labels}} {
                set paint [concat $paint $list]
            }
        }
        foreach got [dict get $result bbox] value [bbox_of $paint] {
            expect_near $got [expr {$value / 200.0}] 1e-6 "$cell bbox"
        }
        set labels [dict get $rects labels]
        expect {[llength $labels] == [dict size [dict get $result ports]]} "$cell labels $labels"
        dict for {net port} [dict get $result ports] {
            lassign $port x y layer
            set label [lsearch -inline -index 0 $labels $net]
            expect {[lindex $label 1] eq $layer} "$cell port $net on '[lindex $label 1]', want $layer"
            lassign [lrange $label 2 5] x0 y0 x1 y1
            expect_near $x [expr {($x0 + $x1) / 400.0}] 1e-6 "$cell port $net x"
            expect_near $y [expr {($y0 + $y1) / 400.0}] 1e-6 "$cell port $net y"
        }
    }
    set fingers [fingers_by t_cross gate vss]
    foreach {label net} {A ga B gb} {
        lassign [centroid [dict get $fingers $net]] x y
        lassign [dict get $drawn t_cross devices $label centroid] cx cy
        expect_near $cx $x 1e-6 "t_cross centroid x of $label"
        expect_near $cy $y 1e-6 "t_cross centroid y of $label"
    }
}

case rings_closed {
    expect_closed_ring t_ring mvnsubdiff {{0 0} {1200 600} {600 300}}
    foreach cell {t_row t_pair t_cross t_nmirror t_bias} {
        expect_closed_ring $cell mvpsubdiff
    }
    foreach cell {t_pmirror t_half} {
        expect_closed_ring $cell mvnsubdiff
    }
}

case ring_check_sees_gap {
    set walls {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 45} {90 46 100 90}}
    expect {![encloses $walls {{50 50}}]} "a ring with a gap passed"
    lappend walls {90 45 100 46}
    expect {[encloses $walls {{50 50}}]} "a closed ring failed"
}

# bad parameters stop before a cell is made

case short_length {
    expect_no_cell {anilay::device_row -name t_bad1 -width 2 -length 0.495 -fingers 2} t_bad1
    expect_error {anilay::device_row -name t_bad1 -width 2 -length 0.495 -fingers 2} "*length 0.495 um is below*"
}

case narrow_width {
    expect_no_cell {anilay::mirror -name t_bad2 -width 0.415 -length 1} t_bad2
    expect_error {anilay::mirror -name t_bad2 -width 0.415 -length 1} "*width 0.415 um is below*"
}

case fractional_ratio {
    expect_no_cell {anilay::mirror -name t_bad3 -width 2 -length 1 -fingers 2 -ratio 0.75} t_bad3
    expect_error {anilay::mirror -name t_bad3 -width 2 -length 1 -fingers 2 -ratio 0.75} "*not a whole number of fingers*"
}

case odd_pair_fingers {
    expect_no_cell {anilay::diffpair -name t_bad4 -width 2 -length 1 -fingers 3} t_bad4
    expect_error {anilay::diffpair -name t_bad4 -width 2 -length 1 -fingers 3} "*odd*even*"
}

case odd_mirror_fingers {
    expect_no_cell {anilay::mirror -name t_bad5 -width 2 -length 1 -fingers 1 -ratio 1} t_bad5
    expect_error {anilay::mirror -name t_bad5 -width 2 -length 1 -fingers 1 -ratio 1} "*odd*even*"
}

case unknown_kind {
    foreach script {
        {anilay::device_row -name t_bad6 -kind nokit_fet -width 2 -length 1 -fingers 2}
        {anilay::guard_ring -name t_bad6 -kind nokit_fet -box {0 0 1 1}}
    } {
        expect_no_cell $script t_bad6
        expect_error $script "*unknown device kind 'nokit_fet'*"
    }
}

case unshared_sequence {
    set stack {A {gate ga drain x source s} B {gate gb drain d source x}}
    foreach script {
        {anilay::device_row -name t_bad7 -width 2 -length 1 -sequence {A B A} -devices $pair}
        {anilay::device_row -name t_bad7 -width 2 -length 1 -sequence {A B} -devices $stack}
    } {
        expect_no_cell $script t_bad7
        expect_error $script "*cannot share diffusion*"
    }
}

case garbled_options {
    expect_no_cell {anilay::device_row -name t_bad8 -width 2 -length 1 -fingers} t_bad8
    expect_error {anilay::diffpair -name t_bad8 -width 2 -lenght 1} "*unknown option '-lenght'*"
    expect_error {anilay::device_row -name t_bad8 -width 2 -length 1.0001 -fingers 2} "*off the 0.005 um grid*"
    expect_error {anilay::device_row -name t_row -width 2 -length 1 -fingers 2} "*already exists*"
    expect_error {anilay::device_row -name t_bad8 -width 2 -length 1 -fingers 2 -clearance 0.365} "*clearance*below*"
    expect_error {anilay::guard_ring -name t_bad8 -kind nfet -box {0 0 1}} "*four numbers*"
}

# full DRC last

drc style drc(full)

case drc_clean {
    foreach cell [dict keys $draws] {
        if {$cell eq "t_bare"} {
            continue
        }
        set reasons [drc_reasons $cell]
        expect {$reasons eq {}} "$cell: $reasons"
    }
}

case drc_without_ring_only_misses_taps {
    set reasons [drc_reasons t_bare]
    expect {[llength $reasons] > 0} "t_bare shows no tap fault"
    foreach {reason count} $reasons {
        expect {[string match *LU.2* $reason]} "t_bare: $reason"
    }
}

cd /
file delete -force $scratch
finish
