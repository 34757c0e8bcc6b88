source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_tgate_[pid]]
file mkdir $scratch
cd $scratch

# cells under test

set draws {
    g_least {anilay::tgate -name g_least -width 0.42 -pfet_width 0.42 -inverter_width 0.42}
    g_wide {anilay::tgate -name g_wide -width 1 -fingers 3 -pfet_width 2.5 -length 0.6 \
        -inverter_length 1.5 -terminals {in out} -control phi -complement phib}
}
set drawn [dict create]
dict for {cell script} $draws {
    case draw_$cell {
        dict set drawn $cell [eval $script]
        expect {$cell in [cellname list allcells]} "no cell $cell"
    }
}

# each finger as {model gate channel body}, from a flat copy; the complement
# is labelled only in the halves, so it must come out as one net of a half
proc devices_of {cell complement} {
    lassign [extract_cell [flat_copy $cell]] devices
    set names {}
    foreach device $devices {
        foreach net [concat [dict get $device gate] [dict get $device channel]] {
            if {[string match *.$complement $net]} {
                lappend names $net
            }
        }
    }
    expect {[llength [lsort -unique $names]] == 1} "$cell complement on [lsort -unique $names]"
    set plain [list [lindex $names 0] $complement]
    return [lsort [lmap device $devices {
        list [dict get $device model] [string map $plain [dict get $device gate]] \
            [lsort [string map $plain [dict get $device channel]]] [dict get $device body]
    }]]
}

set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5

case least_devices {
    set want [lsort [list \
        [list $nfet ctl {a b} vss] [list $nfet ctl {ctlb vss} vss] \
        [list $pfet ctlb {a b} vdd] [list $pfet ctl {ctlb vdd} vdd]]]
    set found [devices_of g_least ctlb]
    expect {$found eq $want} "g_least devices $found, want $want"
}

case wide_devices {
    set want [lsort [concat \
        [lrepeat 3 [list $nfet phi {in out} vss]] [list [list $nfet phi {phib vss} vss]] \
        [lrepeat 3 [list $pfet phib {in out} vdd]] [list [list $pfet phi {phib vdd} vdd]]]]
    set found [devices_of g_wide phib]
    expect {$found eq $want} "g_wide devices $found, want $want"
}

# finger sizes read from the gate areas of each half
case finger_sizes {
    foreach {cell kind layer sizes} {
        g_wide nfet mvnmos {{1.0 0.6} {1.0 0.6} {1.0 0.6} {0.5 1.5}}
        g_wide pfet mvpmos {{2.5 0.6} {2.5 0.6} {2.5 0.6} {1.0 1.5}}
        g_least nfet mvnmos {{0.42 0.5} {0.42 1.0}}
        g_least pfet mvpmos {{0.42 0.5} {0.84 1.0}}
    } {
        set half [dict get $drawn $cell cells $kind]
        set found {}
        foreach rect [layer_rects [mag_rects $half] $layer] {
            lassign $rect x0 y0 x1 y1
            lappend found [list [expr {($y1 - $y0) / 200.0}] [expr {($x1 - $x0) / 200.0}]]
        }
        set found [lsort $found]
        expect {[llength $found] == [llength $sizes]} "$half gates $found"
        foreach got $found want [lsort $sizes] {
            foreach a $got b $want {
                expect_near $a $b 1e-6 "$half gate $got, want $want"
            }
        }
    }
}

case ports_on_metal {
    foreach {cell nets} {g_least {a b ctl vdd vss} g_wide {in out phi vdd vss}} {
        set want [lsort [lmap net $nets {list $net metal1}]]
        set found [lsort [mag_ports $cell]]
        expect {$found eq $want} "$cell ports $found, want $want"
    }
}

case rings_closed {
    foreach cell {g_least g_wide} {
        expect_closed_ring [flat_copy [dict get $drawn $cell cells nfet]] mvpsubdiff
        expect_closed_ring [flat_copy [dict get $drawn $cell cells pfet]] mvnsubdiff
    }
}

# the pfet half sits above the nfet half with the well gap, both rings
# right-aligned, and the returned boxes match the saved cell
case placement {
    foreach cell {g_least g_wide} {
        set result [dict get $drawn $cell]
        lassign [dict get $result rings nfet outer] - - nfet_right nfet_top
        lassign [dict get $result rings pfet outer] - - pfet_right
        lassign [dict get $result rings pfet nwell] - nwell_bottom
        expect_near $nfet_right $pfet_right 1e-6 "$cell ring right edges"
        expect_near [expr {$nwell_bottom - $nfet_top}] [anilay::rule_um stack_well_gap] 1e-6 "$cell well gap"
        set rects [mag_rects [flat_copy $cell]]
        set paint {}
        dict for {layer list} $rects {
            if {$layer ni {checkpaint labels}} {
                set paint [concat $paint $list]
            }
        }
        foreach got [dict get $result bbox] value [bbox_of $paint] {
            expect_near $got [expr {$value / 200.0}] 1e-6 "$cell bbox"
        }
    }
}

# each half's rail bus is listed in the ring of its kind, so that a block can
# tie the supplies with trunks
case rail_buses {
    foreach cell {g_least g_wide} {
        set result [dict get $drawn $cell]
        foreach {kind rail} {nfet vss pfet vdd} {
            expect {[dict exists $result buses $rail]} "$cell has no $rail bus"
            lassign [dict get $result rings $kind inner] x0 y0 x1 y1
            foreach bus [dict get $result buses $rail] {
                lassign $bus layer y start stop
                expect {$layer eq "metal2" && $y > $y0 && $y < $y1 && $start >= $x0 - 0.5 && $stop <= $x1 + 0.5} \
                    "$cell $rail bus $bus outside the $kind ring $x0 $y0 $x1 $y1"
            }
        }
    }
}

# bad parameters stop before any of the three cells is made

proc expect_no_gate {script name pattern} {
    expect_error $script $pattern
    foreach cell [list $name ${name}_nfet ${name}_pfet] {
        expect {$cell ni [cellname list allcells]} "cell $cell was left behind"
    }
}

case refusals {
    expect_no_gate {anilay::tgate -name g_bad -width 0.415} g_bad "*-width 0.415 um is below the minimum of 0.42 um*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -pfet_width 0.4} g_bad "*-pfet_width 0.4 um is below*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -inverter_width 0.41} g_bad "*-inverter_width 0.41 um is below*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -length 0.495} g_bad "*-length 0.495 um is below*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -inverter_length 0.45} g_bad "*-inverter_length 0.45 um is below*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -fingers 0} g_bad "*-fingers must be a whole number of at least 1*"
    expect_no_gate {anilay::tgate -name g_bad -width 1.0001} g_bad "*off the 0.005 um grid*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -terminals {a}} g_bad "*-terminals needs two nets*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -control a} g_bad "*four nets apart from vdd and vss*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -complement vdd} g_bad "*four nets apart from vdd and vss*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -clearance 0.3} g_bad "*clearance 0.3 um is below the minimum of 0.37 um for a nfet ring*"
    expect_no_gate {anilay::tgate -name g_bad -width 1 -widht 2} g_bad "*unknown option '-widht'*"
    expect_error {anilay::tgate -name g_least -width 1} "*cell 'g_least' already exists*"
}

# a half's name that is taken refuses the gate before anything is drawn
case half_name_taken {
    anilay::guard_ring -name g_taken_pfet -kind pfet -box {0 0 2 2}
    expect_error {anilay::tgate -name g_taken -width 1} "*cell 'g_taken_pfet' already exists*"
    foreach cell {g_taken g_taken_nfet} {
        expect {$cell ni [cellname list allcells]} "cell $cell was left behind"
    }
}

# every extraction runs before the full DRC, because after a drc(full) check
# this Magic extracts no devices for the rest of the session

drc style drc(full)

case drc_clean {
    foreach cell {g_least g_wide} {
        set reasons [drc_reasons $cell]
        expect {$reasons eq {}} "$cell: $reasons"
    }
}

cd /
file delete -force $scratch
finish
