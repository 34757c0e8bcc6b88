source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root blocks check_params.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay

set patch [file join $::test_root tests faults mirror_half_ratio.patch]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mirror_half_ratio_[pid]]

proc read_params {folder} {
    set child [interp create -safe]
    $child eval [check_params::read_text [file join $folder params.tcl]]
    set params [$child eval {set params}]
    interp delete $child
    return $params
}

# the OTA's sources in a scratch tree
set ota [file join $scratch blocks ota]
file mkdir $ota
foreach name {params.tcl ota.spice layout.tcl} {
    file copy [file join $::test_root blocks ota $name] $ota
}

case header {
    set channel [open $patch]
    set first [gets $channel]
    close $channel
    expect {[string match "Deliberate test bug:*" $first]} "first line '$first'"
}

case applies {
    exec patch -p1 --batch --forward -d $scratch -i $patch
}

case params_match_schematic {
    set problems [check_params::compare $ota]
    expect {[llength $problems] == 0} [join $problems "; "]
}

case ratio_halved {
    set before [anilay::group_ratio [read_params [file join $::test_root blocks ota]] pmirror pout]
    set after [anilay::group_ratio [read_params $ota] pmirror pout]
    expect_near $before 1 1e-12 "unpatched b"
    expect_near $after 0.5 1e-12 "patched b"
}

file delete -force $scratch
finish
