source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_generators_[pid]]
file mkdir $scratch
cd $scratch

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
    t_bare_mirror {anilay::mirror -name t_bare_mirror -kind nfet -width 2 -length 1 -fingers 2 -ratio 1 -ring 0}
    t_short {anilay::mirror -name t_short -kind nfet -width 1 -length 0.5 -fingers 2 -ratio 1 -gate g -outputs out}
    t_cross_units {anilay::diffpair -name t_cross_units -kind nfet -width 2 -length 1 -fingers 2 -rows 2}
    t_nbare {anilay::device_row -name t_nbare -kind nfet -width 2 -length 1 -fingers 1 -ring 0 -dummies 0}
    t_pbare {anilay::device_row -name t_pbare -kind pfet -width 2 -length 1 -fingers 1 -ring 0 -dummies 0}
    t_around {anilay::guard_ring -name t_around -kind nfet -around [dict get $drawn t_bare]}
    t_paround {anilay::guard_ring -name t_paround -kind pfet -around [dict get $drawn t_pbare]}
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

case cross_pair_units_centroid {
    set fingers [fingers_by t_cross_units gate vss]
    expect {[llength [dict get $fingers ga]] == 2 && [llength [dict get $fingers gb]] == 2} "finger counts $fingers"
    expect_common_centroid $fingers ga gb
    expect_end_dummies $fingers
}

# a diode's drain rises to its gate track, except below the length at which
# its riser keeps met1.2 from the gate risers
case diode_drain_rises {
    foreach {cell buses} {t_pmirror 1 t_nmirror 1 t_short 2} {
        set result [dict get $drawn $cell]
        set gate [dict get $result devices R gate]
        set found [llength [dict get $result buses $gate]]
        expect {$found == $buses} "$cell has $found buses on $gate, want $buses"
        lassign [extract_cell $cell] devices
        set diodes 0
        foreach device $devices {
            if {[dict get $device gate] eq $gate && $gate in [dict get $device channel]} {
                incr diodes
            }
        }
        expect {$diodes == 2} "$cell has $diodes diode fingers"
    }
}

# strip tracks from the row down: drains, sources, rail
case drain_track_nearest {
    set buses [dict get $drawn t_nmirror buses]
    set out [lindex [dict get $buses out] 0 1]
    set rail [tcl::mathfunc::min {*}[lmap bus [dict get $buses vss] {lindex $bus 1}]]
    set bottom [lindex [dict get [lindex [dict get $drawn t_nmirror rows] 0] diff] 1]
    expect {$rail < $out && $out < $bottom} "out at $out, vss at $rail, row from $bottom"
    expect_near [expr {$bottom - $out}] [anilay::rule_um track_offset] 1e-9 "out track"
}

# the drains of a two-row pair share tracks between the rows, B's two pitches
# below A's, and the source also has the lowest track of the cell
case cross_pair_shared_drains {
    foreach cell {t_cross t_cross_units} {
        set result [dict get $drawn $cell]
        set buses [dict get $result buses]
        expect {[llength [dict get $buses da]] == 1 && [llength [dict get $buses db]] == 1} "$cell drain buses $buses"
        set da [lindex [dict get $buses da] 0]
        set db [lindex [dict get $buses db] 0]
        expect_near [expr {[lindex $da 1] - [lindex $db 1]}] [expr {2 * [anilay::rule_um track_pitch]}] 1e-9 "$cell drain tracks"
        expect_near [lindex $da 2] [lindex $db 2] 1e-9 "$cell drain bus starts"
        lassign [dict get $result rows] lower upper
        set gap_bottom [lindex [dict get $lower diff] 3]
        set gap_top [lindex [dict get $upper diff] 1]
        expect {$gap_bottom < [lindex $db 1] && [lindex $da 1] < $gap_top} "$cell drains outside the rows' gap"
        set lowest [tcl::mathfunc::min {*}[lmap bus [concat {*}[dict values $buses]] {lindex $bus 1}]]
        expect_near [lindex [dict get $buses s] 0 1] $lowest 1e-9 "$cell source not on the lowest track"
    }
}

# the one-row pair's buses start together at the first via of any of them
case pair_aligned_buses {
    set buses [dict get $drawn t_pair buses]
    set starts [lsort -unique [lmap net {ga gb s da db} {lindex [dict get $buses $net] 0 2}]]
    expect {[llength $starts] == 1} "t_pair bus starts $starts"
    set inner [lindex [dict get $drawn t_pair ring inner] 0]
    expect {$starts > $inner} "t_pair buses start at $starts, not inside the ring's inner edge at $inner"
}

# past the end cap a gate head is no wider than its poly contact with enclosure
case gate_heads_narrow {
    set top [lindex [dict get [lindex [dict get $drawn t_row rows] 0] diff] 3]
    set cap [expr {round(($top + [anilay::rule_um poly_end]) * 200)}]
    set neck [expr {round(([anilay::rule_um contact] + 2 * [anilay::rule_um pc_poly_end]) * 200)}]
    set heads 0
    foreach rect [layer_rects [mag_rects t_row] {poly polycont}] {
        lassign $rect x0 y0 x1 y1
        if {$y0 >= $cap} {
            incr heads
            expect {$x1 - $x0 <= $neck} "head [expr {($x1 - $x0) / 200.0}] um wide at $y0"
        }
    }
    expect {$heads > 0} "no gate head above the end cap"
}

case mirror_models {
    expect_models t_pmirror sky130_fd_pr__pfet_g5v0d10v5 6
    expect_models t_half sky130_fd_pr__pfet_g5v0d10v5 9
    expect_models t_bias sky130_fd_pr__nfet_g5v0d10v5 13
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

# without a ring the rail's dummy gate track and its source track are one net
case bare_mirror_rail_joined {
    lassign [extract_cell t_bare_mirror] devices
    set dummies 0
    foreach device $devices {
        if {[is_dummy $device vss]} {
            incr dummies
        } else {
            expect {"vss" in [dict get $device channel]} "source of [dict get $device gate] on [dict get $device channel]"
        }
    }
    expect {$dummies == 2} "$dummies dummies with their gate on vss"
}

# metal2 is area-perimeter pair 19 of the node's resistance classes
case pair_equal_wires {
    lassign [extract_cell t_pair] devices nodes
    expect {[dict get $nodes ga] eq [dict get $nodes gb]} "gate wires differ"
    expect {[lrange [dict get $nodes da] 38 39] eq [lrange [dict get $nodes db] 38 39]} "drain buses differ"
}

# a ring drawn around a cell takes the cell's ports up, except the rail, whose
# buses join the ring on metal
case around_ports_and_rail {
    foreach {cell rail} {t_around vss t_paround vdd} {
        set enclosed [dict get $drawn $cell around]
        set want [lsort [lmap net [dict keys [dict get $drawn $enclosed ports]] {
            if {$net eq $rail} continue
            list $net metal2
        }]]
        lappend want [list $rail metal1]
        set found [lsort [mag_ports $cell]]
        expect {$found eq [lsort $want]} "$cell ports $found, want [lsort $want]"
    }

    # without the enclosed cell's own rail label the dummies reach vss only
    # through the metal to the ring
    set flat [flat_copy t_around]
    lassign [dict get $drawn t_bare ports vss] x y
    lassign [dict get $drawn t_around box] left bottom
    load $flat
    box values [expr {$left + $x - 0.01}]um [expr {$bottom + $y - 0.01}]um \
        [expr {$left + $x + 0.01}]um [expr {$bottom + $y + 0.01}]um
    erase labels
    lassign [extract_cell $flat] devices
    set dummies 0
    foreach device $devices {
        expect {[dict get $device body] eq "vss"} "t_around body on [dict get $device body]"
        if {[is_dummy $device vss]} {
            incr dummies
        }
    }
    expect {[llength $devices] == 4 && $dummies == 2} "t_around has [llength $devices] devices, $dummies on vss"
    lassign [extract_cell [flat_copy t_paround]] devices
    expect {[llength $devices] == 1} "t_paround has [llength $devices] devices"
    expect {[dict get [lindex $devices 0] body] eq "vdd"} "t_paround body on [dict get [lindex $devices 0] body]"
}

# the returned dict against the saved cell; in t_nbare the drain's bus starts
# one via from the right edge and must still hold its whole label
case returned_dict {
    foreach cell {t_row t_cross t_pmirror t_ring t_nbare t_around t_paround} {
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
    expect_closed_ring [flat_copy t_around] mvpsubdiff
    expect_closed_ring [flat_copy t_paround] mvnsubdiff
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

case around_refused {
    set bare [dict get $drawn t_bare]
    set busless [dict remove $bare buses]
    foreach {script pattern} {
        {anilay::guard_ring -name t_bad9 -kind nfet -box {0 0 1 1} -around $bare} "*-box or -around, not both*"
        {anilay::guard_ring -name t_bad9 -kind nfet} "*give -box or -around*"
        {anilay::guard_ring -name t_bad9 -kind nfet -around t_bare} "*'t_bare' is not a cell dict*"
        {anilay::guard_ring -name t_bad9 -kind nfet -around [dict replace $bare cell t_gone]} "*cell t_gone does not exist*"
        {anilay::guard_ring -name t_bad9 -kind nfet -around [dict get $drawn t_row]} "*t_row has a guard ring of its own*"
        {anilay::guard_ring -name t_bad9 -kind pfet -around [dict get $drawn t_ring]} "*t_ring has a guard ring of its own*"
        {anilay::guard_ring -name t_bad9 -kind pfet -around $bare} "*pfet ring cannot enclose the nfet cell t_bare*"
        {anilay::guard_ring -name t_bad9 -kind nfet -around $busless} "*port on the ring's net vss but no bus*"
        {anilay::guard_ring -name t_bad9 -kind nfet -around $bare -clearance 0.4001} "*off the 0.005 um grid*"
        {anilay::guard_ring -name t_bad9 -kind nfet -around $bare -clearance 0.365} "*clearance*below*"
    } {
        expect_no_cell $script t_bad9
        expect_error $script $pattern
    }
}

# full DRC last

drc style drc(full)

case drc_clean {
    foreach cell [dict keys $draws] {
        if {$cell in {t_bare t_bare_mirror t_nbare t_pbare}} {
            continue
        }
        set reasons [drc_reasons $cell]
        expect {$reasons eq {}} "$cell: $reasons"
    }
}

# an nfet misses the p tap (LU.2), a pfet the n tap (LU.3) and its nwell's tie
case drc_without_ring_only_misses_taps {
    foreach {cell faults} {t_bare {LU.2} t_bare_mirror {LU.2} t_nbare {LU.2} t_pbare {LU.3 nwell.4}} {
        set reasons [drc_reasons $cell]
        expect {[llength $reasons] > 0} "$cell shows no tap fault"
        foreach {reason count} $reasons {
            set known 0
            foreach fault $faults {
                if {[string match "*($fault)*" $reason]} {
                    set known 1
                }
            }
            expect {$known} "$cell: $reason"
        }
    }
}

cd /
file delete -force $scratch
finish
