source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_gallery_[pid]]
file mkdir $scratch
cd $scratch
set built [file join $::test_root build mag]

proc copy_built {cell} {
    global built scratch
    foreach part [list $cell ${cell}_device] {
        file copy -force [file join $built $part.mag] $scratch
    }
}

# the ring cells, each one device in one closed tap and strap, with the
# ring's net on metal1 and the device's nets on metal2 as ports
foreach {cell tap net model} {
    ring_nfet mvpsubdiff vss sky130_fd_pr__nfet_g5v0d10v5
    ring_pfet mvnsubdiff vdd sky130_fd_pr__pfet_g5v0d10v5
} {
    case ${cell}_closed {
        copy_built $cell
        expect_closed_ring [flat_copy $cell] $tap
    }
    case ${cell}_ports {
        copy_built $cell
        set found [lsort [mag_ports $cell]]
        set want [lsort [list [list $net metal1] {g metal2} {d metal2} {s metal2}]]
        expect {$found eq $want} "$cell ports $found, want $want"
        set labels [dict get [mag_rects $cell] labels]
        expect {[llength $labels] == 4} "$cell labels $labels"
    }
    case ${cell}_one_device {
        copy_built $cell
        lassign [extract_cell [flat_copy $cell]] devices
        expect {[llength $devices] == 1} "$cell extracted [llength $devices] devices"
        set device [lindex $devices 0]
        expect {[dict get $device model] eq $model} "$cell has a [dict get $device model]"
        expect {[dict get $device body] eq $net} "$cell body on [dict get $device body]"
        expect {[dict get $device gate] eq "g" && [dict get $device channel] eq {d s}} \
            "$cell device on gate [dict get $device gate] and channel [dict get $device channel]"
    }
}

case ring_open_is_caught {
    copy_built ring_nfet
    file copy -force [file join $built ring_nfet.mag] [file join $scratch ring_cut.mag]
    lassign [bbox_of [layer_rects [mag_rects ring_cut] mvpsubdiff]] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    load ring_cut
    box values [expr {($x1 - 100) / 200.0}]um [expr {$middle / 200.0}]um \
        [expr {($x1 + 20) / 200.0}]um [expr {($middle + 20) / 200.0}]um
    erase mvpsubdiff
    erase mvpsubdiffcont
    expect_error {expect_closed_ring [flat_copy ring_cut] mvpsubdiff} "*tap*"
}

cd /
file delete -force $scratch
finish
