source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_dummies_[pid]]
file mkdir $scratch
cd $scratch

# the check on drawn boxes, in internal units (0.005 um), with 0.29 um strips

set strip 58
proc finger {kind x0} {
    return [list $kind $x0 0 [expr {$x0 + 100}] 400]
}

case faults_none_at_pitch {
    set fingers [list [finger dummy 58] [finger active 216] [finger active 374] [finger dummy 532]]
    set faults [dummy_faults $fingers {{0 0 690 400}} $strip]
    expect {$faults eq {}} "faults $faults"
}

case faults_dummy_one_grid_out {
    set fingers [list [finger dummy 57] [finger active 216] [finger active 374] [finger dummy 532]]
    set faults [dummy_faults $fingers {{0 0 690 400}} $strip]
    expect {[llength $faults] == 1} "faults $faults"
    expect {[string match "*1.08 0.0 um has no gate at the finger pitch on its left" [lindex $faults 0]]} "fault [lindex $faults 0]"
}

case faults_dummy_one_grid_in_on_the_right {
    set fingers [list [finger dummy 58] [finger active 216] [finger active 374] [finger dummy 531]]
    set faults [dummy_faults $fingers {{0 0 690 400}} $strip]
    expect {[llength $faults] == 1 && [string match "*on its right" [lindex $faults 0]]} "faults $faults"
}

case faults_dummy_other_length {
    set fingers [list [list dummy 16 0 158 400] [finger active 216] [finger dummy 374]]
    set faults [dummy_faults $fingers {{0 0 532 400}} $strip]
    expect {[llength $faults] == 1 && [string match "*on its left" [lindex $faults 0]]} "faults $faults"
}

case faults_dummy_other_width {
    set fingers [list [list dummy 58 0 158 380] [finger active 216] [finger dummy 374]]
    set faults [dummy_faults $fingers {{0 0 532 400}} $strip]
    expect {[llength $faults] == 1 && [string match "*on its left" [lindex $faults 0]]} "faults $faults"
}

case faults_dummy_island_of_its_own {
    set fingers [list [finger dummy 58] [finger active 316] [finger dummy 474]]
    set faults [dummy_faults $fingers {{0 0 216 400} {258 0 632 400}} $strip]
    expect {[llength $faults] == 2} "faults $faults"
    expect {[lsearch -glob $faults "dummy at 0.29 0.0 um is an island of its own"] >= 0} "faults $faults"
    expect {[lsearch -glob $faults "*1.58 0.0 um has no gate at the finger pitch on its left"] >= 0} "faults $faults"
}

case faults_neighbour_on_another_island {
    set fingers [list [finger dummy 58] [finger active 216] [finger active 374] [finger dummy 532]]
    set faults [dummy_faults $fingers {{0 0 316 400} {374 0 690 400}} $strip]
    expect {[llength $faults] == 2} "faults $faults"
}

case faults_no_active_finger {
    set faults [dummy_faults [list [finger dummy 58]] {{0 0 216 400}} $strip]
    expect {[lsearch $faults "no active finger"] >= 0} "faults $faults"
    set faults [dummy_faults {} {} $strip]
    expect {$faults eq {{no active finger}}} "faults $faults"
}

case faults_garbled_input {
    expect_error {dummy_faults [list [finger unknown 58]] {{0 0 216 400}} $strip} "*neither dummy nor active*"
    expect_error {dummy_faults [list [finger active 900]] {{0 0 216 400}} $strip} "*lies on no island*"
}

case missing_cell {
    expect_error {finger_islands no_such_cell vss} "no_such_cell: no such cell*"
}

# the matched rows of the built OTA, and every matched row of the gallery

set built [file join $::test_root build mag]
case ota_rows {
    foreach {cell rail} {ota_pair vss ota_tail vss ota_nmirror vss ota_pmirror_a vdd ota_pmirror_b vdd} {
        file copy -force [file join $built $cell.mag] $scratch
        expect_dummies_shared $cell $rail
    }
}

case gallery_rows {
    set cells {}
    foreach pattern {row_*.mag pair_*.mag mirror_*.mag} {
        set found [glob -nocomplain -directory $built $pattern]
        expect {[llength $found] > 0} "no gallery cell $pattern in $built"
        set cells [concat $cells $found]
    }
    foreach path $cells {
        set cell [file rootname [file tail $path]]
        file copy -force $path $scratch
        expect_dummies_shared $cell [expr {[string match *pfet* $cell] ? "vdd" : "vss"}]
    }
}

# the generators, and a copy with dummies on islands of their own

set draws {
    d_row {anilay::device_row -name d_row -kind nfet -width 1 -length 1 -fingers 3}
    d_pmirror {anilay::mirror -name d_pmirror -kind pfet -width 2 -length 1 -fingers 2 -ratio 2 -gate g -outputs out}
    d_bias {anilay::mirror -name d_bias -kind nfet -width 2 -length 1 -fingers 1 -ratio 6 -gate nbias -outputs tail}
    d_half {anilay::mirror -name d_half -kind pfet -width 1 -length 1 -fingers 2 -ratio 0.5 -gate g -outputs out}
    d_cross {anilay::diffpair -name d_cross -kind nfet -width 2 -length 1 -fingers 4 -rows 2}
    d_units {anilay::diffpair -name d_units -kind nfet -width 2 -length 1 -fingers 2 -rows 2}
    d_bare {anilay::diffpair -name d_bare -kind nfet -width 2 -length 1 -fingers 2 -ring 0}
}

case generator_rows {
    dict for {cell script} $draws {
        eval $script
        expect_dummies_shared $cell [expr {[string match *pmirror* $cell] || $cell eq "d_half" ? "vdd" : "vss"}]
    }
}

case planted_separate_islands {
    set copy [file join $scratch finger_order.tcl]
    file copy -force [file join $::test_root anilay finger_order.tcl] $copy
    exec patch -s $copy [file join $::test_root tests cases dummies separate_island.patch]
    source $copy
    set status [catch {
        anilay::device_row -name p_row -kind nfet -width 1 -length 1 -fingers 3
        anilay::mirror -name p_pmirror -kind pfet -width 2 -length 1 -fingers 2 -ratio 2 -gate g -outputs out
    } message]
    source [file join $::test_root anilay finger_order.tcl]
    expect {$status == 0} "patched generators: $message"
    foreach {cell rail} {p_row vss p_pmirror vdd} {
        lassign [finger_islands $cell $rail] fingers islands
        set faults [dummy_faults $fingers $islands $strip]
        expect {[lsearch -glob $faults "dummy at * is an island of its own"] >= 0} "$cell not caught: $faults"
    }
}

finish
