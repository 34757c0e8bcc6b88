source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_gallery_[pid]]
file mkdir $scratch
cd $scratch
set built [file join $::test_root build mag]

# the ring cells, which signoff's lvs does not compare because they hold no
# device: one closed tap and strap around the box, one label on the ring's net,
# and nothing extracted
foreach {cell tap net} {ring_nfet mvpsubdiff vss ring_pfet mvnsubdiff vdd} {
    case ${cell}_closed {
        file copy -force [file join $built $cell.mag] $scratch
        expect_closed_ring $cell $tap {{400 200} {10 10} {790 390}}
    }
    case ${cell}_port {
        set labels [dict get [mag_rects $cell] labels]
        expect {[llength $labels] == 1} "$cell labels $labels"
        lassign [lindex $labels 0] name layer
        expect {$name eq $net && $layer eq "metal1"} "$cell label $name on $layer"
    }
    case ${cell}_no_device {
        lassign [extract_cell $cell] devices
        expect {[llength $devices] == 0} "$cell extracted [llength $devices] devices"
    }
}

case ring_open_is_caught {
    file copy -force [file join $built ring_nfet.mag] [file join $scratch ring_cut.mag]
    load ring_cut
    box values 3.9um 1um 5um 1.1um
    erase mvpsubdiff
    erase mvpsubdiffcont
    expect_error {expect_closed_ring ring_cut mvpsubdiff {{400 200}}} "*tap*"
}

finish
