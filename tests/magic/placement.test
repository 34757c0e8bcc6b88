source [file join [file dirname [info script]] .. lib.tcl]
lappend auto_path [file join $::test_root anilay]
package require anilay
source [file join [file dirname [info script]] readback.tcl]

set scratch [file join /tmp anilay_placement_[pid]]
file mkdir $scratch
cd $scratch

# the written GDS extracted flat in a fresh Magic, as sign-off reads it;
# extraction in this session finds no devices once a GDS has been written
proc extract_gds {top} {
    set script [file join [pwd] extract_$top.tcl]
    set channel [open $script w]
    puts $channel "gds read $top.gds\nload $top\nextract all\next2spice lvs\next2spice hierarchy off\next2spice -o ${top}_flat.spice\nquit -noprompt"
    close $channel
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& extract_$top.txt
    set channel [open ${top}_flat.spice]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split [string map [list "\n+" ""] $text] \n] {
        if {[string match X* $line]} {
            lassign $line name drain gate source body model
            lappend devices [dict create drain $drain gate $gate source $source body $body model $model]
        }
    }
    return $devices
}

proc placement_of {placed name} {
    foreach item $placed {
        if {[dict get $item cell cell] eq $name} {
            return $item
        }
    }
    error "no placement of $name"
}

# outer ring edges and bbox of a placed cell, moved to the top cell
proc placed_box {item key} {
    set cell [dict get $item cell]
    lassign [expr {$key eq "bbox" ? [dict get $cell bbox] : [dict get $cell ring outer]}] x0 y0 x1 y1
    set x [dict get $item x]
    set y [dict get $item y]
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# cells under test

case draw_cells {
    set n_low [anilay::mirror -name n_low -kind nfet -width 2 -length 1 -fingers 2 -ratio 1 -gate g -outputs out]
    set n_high [anilay::device_row -name n_high -kind nfet -width 2 -length 1 -fingers 2 \
        -devices {M {gate g drain out source vss}}]
    set p_low [anilay::mirror -name p_low -kind pfet -width 2 -length 1 -fingers 2 -ratio 1 -gate pg -outputs pout]
    set p_high [anilay::device_row -name p_high -kind pfet -width 3 -length 1 -fingers 2 \
        -devices {M {gate pg drain pout source vdd}}]
    set bare [anilay::device_row -name bare -kind nfet -width 2 -length 1 -fingers 2 -ring 0]
    set n_join [anilay::mirror -name n_join -kind nfet -width 2 -length 0.5 -fingers 2 -ratio 1 -gate g -outputs out]
}

# stacks

case nfet_rings_abut {
    set placed [anilay::stack -cells [list $n_low $n_high]]
    lassign [placed_box [placement_of $placed n_low] ring] low_x0 low_y0 low_x1 low_y1
    lassign [placed_box [placement_of $placed n_high] ring] high_x0 high_y0 high_x1 high_y1
    expect_near $high_y0 $low_y1 1e-9 "n_high ring bottom against n_low ring top"
    expect_near $high_x1 $low_x1 1e-9 "right ring edges"
    expect_near $low_y0 0 1e-9 "first cell at the bottom"
}

case pfet_rings_overlap_wells {
    set placed [anilay::stack -cells [list $p_low $p_high]]
    lassign [placed_box [placement_of $placed p_low] ring] - - - low_ring_top
    lassign [placed_box [placement_of $placed p_high] ring] - high_ring_bottom
    lassign [placed_box [placement_of $placed p_low] bbox] - - - low_top
    lassign [placed_box [placement_of $placed p_high] bbox] - high_bottom
    expect_near $high_ring_bottom $low_ring_top 1e-9 "p_high ring bottom against p_low ring top"
    expect_near [expr {$low_top - $high_bottom}] [expr {2 * [anilay::rule_um nwell_ntap]}] 1e-9 "nwell overlap"
}

case well_gap_between_kinds {
    set placed [anilay::stack -cells [list $n_low $p_low]]
    lassign [placed_box [placement_of $placed n_low] bbox] - - - low_top
    lassign [placed_box [placement_of $placed p_low] bbox] - high_bottom
    expect_near [expr {$high_bottom - $low_top}] 0.5 1e-9 "gap between kinds"
    set placed [anilay::stack -cells [list $n_low $p_low] -gap 0.8]
    lassign [placed_box [placement_of $placed p_low] bbox] - high_bottom
    expect_near [expr {$high_bottom - $low_top}] 0.8 1e-9 "given gap"
}

# a block of all four, its channel and its written layout

case block_written {
    set placed [anilay::stack -cells [list $n_low $n_high $p_low $p_high]]
    set trunks [anilay::channel -placed $placed -nets {out g pout pg} -ports {out pg}]
    set supplies [anilay::supply_labels -placed $placed]
    set top [anilay::write_layout -name block -gds block.gds]
    expect {$supplies eq {vss vdd}} "supply labels $supplies"
    expect {[lsort [dict keys [dict get $top ports]]] eq {out pg vdd vss}} "ports [dict keys [dict get $top ports]]"
    expect {[file exists block.gds]} "no block.gds"
    set top_y [tcl::mathfunc::max {*}[lmap item $placed {lindex [placed_box $item bbox] 3}]]
    lassign [dict get $top bbox] x0 y0 x1 y1
    expect {$x0 == 0 && $y0 == 0} "block bbox starts at $x0 $y0"
    expect_near $x1 [expr {[dict get $trunks pg x] + 0.25}] 1e-9 "block bbox right edge at the last metal2 landing"
    expect_near $y1 [expr {$top_y + 0.2}] 1e-9 "block bbox top"
}

case trunks_at_pitch {
    set right [tcl::mathfunc::max {*}[lmap item $placed {lindex [placed_box $item bbox] 2}]]
    set previous {}
    foreach net {out g pout pg} {
        set x [dict get $trunks $net x]
        if {$previous eq {}} {
            expect_near $x [expr {$right + 1.0 + 0.2}] 1e-9 "first trunk centre"
        } else {
            expect_near [expr {$x - $previous}] 1.6 1e-9 "pitch before $net"
        }
        set previous $x
        expect {[dict get $trunks $net taps] == 2} "$net has [dict get $trunks $net taps] taps"
    }
    set widths {}
    foreach piece [components [layer_rects [mag_rects block] {metal3 via2}]] {
        lassign [bbox_of $piece] x0 y0 x1 y1
        if {$y1 - $y0 > 400} {
            lappend widths [expr {($x1 - $x0) / 200.0}] [expr {($x0 + $x1) / 400.0}]
        }
    }
    foreach net {out g pout pg} {
        expect {[lsearch -exact $widths [dict get $trunks $net x]] % 2 == 1} "no metal3 trunk at $net"
    }
    expect {[llength $widths] == 8} "metal3 trunks $widths"
    foreach {width x} $widths {
        expect_near $width 0.4 1e-9 "trunk width at $x"
    }
}

case ports_reach_the_top {
    set top_y [tcl::mathfunc::max {*}[lmap item $placed {lindex [placed_box $item bbox] 3}]]
    foreach net {out pg} {
        expect_near [lindex [dict get $trunks $net span] 1] [expr {$top_y + 0.2}] 1e-9 "$net trunk top"
    }
    expect {[lindex [dict get $trunks g span] 1] < $top_y} "g trunk runs to the top"
}

case block_connected {
    set devices [extract_gds block]
    expect {[llength $devices] == 20} "[llength $devices] devices, want 20"
    set nets [dict create]
    foreach device $devices {
        set model [dict get $device model]
        set gate [dict get $device gate]
        set channel [lsort [list [dict get $device drain] [dict get $device source]]]
        if {[string match *nfet* $model] && $gate ne "vss"} {
            dict lappend nets gate_n $gate
            dict lappend nets drain_n [lindex [lsearch -all -inline -not $channel vss] 0]
        }
        if {[string match *pfet* $model] && $gate ne "vdd"} {
            dict lappend nets gate_p $gate
            dict lappend nets drain_p [lindex [lsearch -all -inline -not $channel vdd] 0]
        }
    }
    expect {[llength [lsort -unique [dict get $nets gate_n]]] == 1} "nfet gates on [lsort -unique [dict get $nets gate_n]]"
    expect {[lsort -unique [dict get $nets gate_p]] eq "pg"} "pfet gates on [lsort -unique [dict get $nets gate_p]]"
    set drains [lsort -unique [dict get $nets drain_p]]
    expect {[llength $drains] == 2 && "pg" in $drains} "pfet drains on $drains"
    set drains [lsort -unique [dict get $nets drain_n]]
    expect {$drains eq [lsort -unique [list [lindex [dict get $nets gate_n] 0] out]]} "nfet drains on $drains"
}

case block_drc_clean {
    set reasons [drc_reasons block]
    expect {[llength $reasons] == 0} "block has DRC errors: $reasons"
}

# taps and shared columns; at 0.5 um the diode's drain keeps a strip track
# below the row, so the cell has a g bus on each side

case channel_nearest_taps {
    set heights [lmap bus [dict get $n_join buses g] {lindex $bus 1}]
    expect {[llength $heights] == 2} "n_join g buses at $heights"
    set placed [anilay::stack -cells [list $n_join $n_high]]
    set lowest [anilay::channel -placed $placed -nets {g out}]
    set placed [anilay::stack -cells [list $n_join $n_high]]
    set nearest [anilay::channel -placed $placed -nets {g out} -taps nearest]
    expect_near [lindex [dict get $lowest g span] 0] [expr {[lindex $heights 0] - 0.2}] 1e-9 "lowest g tap"
    expect_near [lindex [dict get $nearest g span] 0] [expr {[lindex $heights 1] - 0.2}] 1e-9 "nearest g tap"
    expect_near [lindex [dict get $nearest g span] 1] [lindex [dict get $lowest g span] 1] 1e-9 "g trunk top"
    expect {[dict get $nearest out span] eq [dict get $lowest out span]} "out span [dict get $nearest out span]"
}
case channel_nearest_taps_other_order {
    set placed [anilay::stack -cells [list $n_high $n_join]]
    set lowest [anilay::channel -placed $placed -nets {g out}]
    set placed [anilay::stack -cells [list $n_high $n_join]]
    set nearest [anilay::channel -placed $placed -nets {g out} -taps nearest]
    expect {[dict get $nearest g span] eq [dict get $lowest g span]} \
        "g span [dict get $nearest g span] against [dict get $lowest g span]"
}

case channel_shared_column {
    set placed [anilay::stack -cells [list $n_low $n_high $p_low $p_high]]
    set trunks [anilay::channel -placed $placed -nets {{g pg} out pout} -ports {out pg} -taps nearest]
    expect_near [dict get $trunks pg x] [dict get $trunks g x] 1e-9 "pg column"
    expect_near [expr {[dict get $trunks out x] - [dict get $trunks g x]}] 1.6 1e-9 "out column"
    expect {[lindex [dict get $trunks pg span] 0] - [lindex [dict get $trunks g span] 1] >= 1.2} \
        "g [dict get $trunks g span] and pg [dict get $trunks pg span]"
    anilay::supply_labels -placed $placed
    anilay::write_layout -name shared -gds shared.gds
    set reasons [drc_reasons shared]
    expect {[llength $reasons] == 0} "shared has DRC errors: $reasons"
    set gates [dict create]
    foreach device [extract_gds shared] {
        set gate [dict get $device gate]
        if {$gate ni {vss vdd}} {
            dict set gates $gate 1
        }
    }
    expect {[dict size $gates] == 2 && [dict exists $gates pg]} "gate nets [dict keys $gates]"
}

# a two-row pair between a cell with B's drain below it and one with A's
# drain above it, both drains and the source and A's gate in shared columns
case pair_drains_share_column {
    set pair [anilay::diffpair -name pair_cross -kind nfet -width 2 -length 1 -fingers 4 -rows 2]
    set below [anilay::device_row -name row_db -kind nfet -width 1 -length 1 -fingers 1 \
        -devices {M {gate g drain db source vss}}]
    set above [anilay::device_row -name row_da -kind nfet -width 1 -length 1 -fingers 1 \
        -devices {M {gate g drain da source vss}}]
    set placed [anilay::stack -cells [list $below $pair $above]]
    set trunks [anilay::channel -placed $placed -nets {{db da} {s ga} gb g} -taps nearest]
    expect {[lindex [dict get $trunks da span] 0] - [lindex [dict get $trunks db span] 1] >= 1.2} \
        "db [dict get $trunks db span] and da [dict get $trunks da span]"
    expect {[dict get $trunks da taps] == 2 && [dict get $trunks db taps] == 2} "drain taps"
}

# rows by size

case rows_by_size_islands {
    set rows [anilay::rows_by_size -prefix sized -kind nfet -devices {
        A {width 1 length 1 fingers 1 gate a drain x source vss}
        B {width 1 length 1 fingers 2 gate b drain y source vss}
        C {width 2 length 1 fingers 1 gate c drain z source vss}
        D {width 1 length 1 fingers 1 gate d drain w source s}
        E {width 1 length 1 fingers 1 gate e drain v source vss}
    }]
    expect {[llength $rows] == 2} "[llength $rows] rows"
    set first [lindex [dict get [lindex $rows 0] sequence] 0]
    set labels [string trim [string map {dummy {}} $first] " |"]
    expect {[join $labels] eq {A B B | E | D}} "first row $first"
    expect {[dict get [lindex $rows 1] devices C fingers] == 1} "second row [dict get [lindex $rows 1] sequence]"
    expect_near [dict get [lindex $rows 1] width] 2.0 1e-9 "second row width"
}

# rows of cells and trunks over them

case draw_row_cells {
    set r_mirror [anilay::mirror -name r_mirror -kind nfet -width 2 -length 1 -fingers 2 -ratio 1 \
        -gate g -outputs out -bus_ends vias]
    set r_row [anilay::device_row -name r_row -kind nfet -width 2 -length 1 -fingers 2 \
        -devices {M {gate g drain out source vss}} -bus_ends vias]
    set r_short [anilay::device_row -name r_short -kind pfet -width 1 -length 1 -fingers 2 \
        -devices {M {gate pg drain out source vdd}} -bus_ends vias]
    set r_tall [anilay::device_row -name r_tall -kind pfet -width 3 -length 1 -fingers 2 \
        -devices {M {gate pg drain out source vdd}} -bus_ends vias]
    set r_above [anilay::mirror -name r_above -kind pfet -width 2 -length 1 -fingers 2 -ratio 1 \
        -gate pg -outputs out -bus_ends vias]
    set r_caps [anilay::caparray -name r_caps -units {a 1 b 2} -rows 1 -columns 3 -size 2 -dummies 0]
}

# A bus with -bus_ends vias stops at its last via, short of the ring.
case bus_ends_at_last_via {
    lassign [dict get $r_mirror ring outer] - - ring_right
    foreach net {g out} {
        lassign [lindex [dict get $r_mirror buses $net] 0] layer y start stop
        expect {$stop < $ring_right - 0.5} "$net bus of r_mirror ends at $stop, ring at $ring_right"
    }
}

case row_same_kind_abut {
    set placed [anilay::place_rows -rows [list [list $r_mirror $r_row]]]
    lassign [placed_box [placement_of $placed r_mirror] ring] x0 y0 x1 y1
    lassign [placed_box [placement_of $placed r_row] ring] u0 v0 u1 v1
    expect_near $u0 $x1 1e-9 "r_row ring left against r_mirror ring right"
    expect_near $v0 $y0 1e-9 "ring bottoms"
}

case row_nfet_beside_pfet {
    set placed [anilay::place_rows -rows [list [list $r_mirror $r_short]]]
    lassign [placed_box [placement_of $placed r_mirror] bbox] - - right
    lassign [placed_box [placement_of $placed r_short] bbox] left
    expect_near [expr {$left - $right}] [anilay::rule_um stack_well_gap] 1e-9 "gap from the nfet ring to the nwell"
}

case row_shift_and_stacking {
    set placed [anilay::place_rows -shifts {0 3} -rows [list [list $r_mirror] [list $r_row]]]
    lassign [placed_box [placement_of $placed r_mirror] ring] x0 y0 x1 y1
    lassign [placed_box [placement_of $placed r_row] bbox] u0
    lassign [placed_box [placement_of $placed r_row] ring] - v0
    expect_near $u0 3 1e-9 "shifted row"
    expect_near $v0 $y1 1e-9 "rings of one kind abut between rows"
}

# Two pfet cells of unequal height and a pfet mirror above: both nwells are
# padded to the row's height, so none is left with a notch.
case unequal_pfets_padded {
    set placed [anilay::place_rows -rows [list [list $r_short $r_tall] [list $r_above]]]
    set trunks [anilay::trunks -placed $placed -ports {out} -nets {
        {pg r_short r_above} {pg r_tall r_above} {out r_short r_above} {out r_tall r_above}
        {vdd r_short r_above} {vdd r_tall r_above}}]
    anilay::supply_labels -placed $placed
    anilay::write_layout -name padded -gds padded.gds
    lassign [placed_box [placement_of $placed r_short] ring] - - - short_top
    lassign [placed_box [placement_of $placed r_tall] ring] - - - tall_top
    expect {$tall_top - $short_top > 0.5} "cells of equal height"
    lassign [placed_box [placement_of $placed r_short] ring] x0 - x1
    set x [expr {round(($x0 + $x1) * 100)}]
    set y [expr {round(($tall_top + 0.5 * [anilay::rule_um nwell_ntap]) * 200)}]
    set covered 0
    foreach well [layer_rects [mag_rects padded] nwell] {
        lassign $well u0 v0 u1 v1
        if {$u0 < $x && $x < $u1 && $v0 < $y && $y < $v1} {
            set covered 1
        }
    }
    expect {$covered} "no nwell over r_short at the height of r_tall's nwell"
}

# g runs over the out bus of r_row and taps only g; out is extended to its
# trunk and ends there
case trunks_tap_and_cross {
    set placed [anilay::place_rows -rows [list [list $r_mirror] [list $r_row]]]
    set trunks [anilay::trunks -placed $placed -nets {g out vss} -ports {out}]
    anilay::supply_labels -placed $placed
    anilay::write_layout -name crossed -gds crossed.gds
    expect {[llength $trunks] == 3} "trunks $trunks"
    foreach trunk $trunks {
        expect {[llength [dict get $trunk cells]] == 2} "[dict get $trunk net] taps [dict get $trunk cells]"
    }
    set rects [mag_rects crossed]
    set landing [expr {[anilay::rule via2] / 2 + [anilay::rule via2_m3_end] + [anilay::rule via2_m2_end]}]
    foreach trunk $trunks {
        set x [expr {round([dict get $trunk x] * 200)}]
        foreach cell [dict get $trunk cells] {
            set item [placement_of $placed $cell]
            lassign [lindex [dict get $item cell buses [dict get $trunk net]] 0] - y
            set y [expr {round(([dict get $item y] + $y) * 200)}]
            set found 0
            foreach via [layer_rects $rects via2] {
                lassign $via x0 y0 x1 y1
                if {$x0 < $x && $x < $x1 && $y0 < $y && $y < $y1} {
                    incr found
                }
            }
            expect {$found == 1} "[dict get $trunk net] tapped $found times in $cell"
            foreach piece [layer_rects $rects metal2] {
                lassign $piece x0 y0 x1 y1
                if {$y0 < $y && $y < $y1 && $x0 < $x} {
                    expect {$x1 <= $x + $landing} "metal2 at $cell's bus runs past the trunk: $piece"
                }
            }
        }
    }
}

# every bus of another net that a trunk runs over is crossed without a via2
case trunks_cross_without_via {
    set rects [mag_rects crossed]
    set crossings 0
    foreach trunk $trunks {
        set x [expr {round([dict get $trunk x] * 200)}]
        lassign [lmap value [dict get $trunk span] {expr {round($value * 200)}}] low high
        foreach item $placed {
            dict for {net buses} [dict get $item cell buses] {
                if {$net eq [dict get $trunk net]} continue
                foreach bus $buses {
                    lassign $bus - y start stop
                    set y [expr {round(([dict get $item y] + $y) * 200)}]
                    set start [expr {round(([dict get $item x] + $start) * 200)}]
                    set stop [expr {round(([dict get $item x] + $stop) * 200)}]
                    if {$x < $start || $x > $stop || $y < $low || $y > $high} continue
                    incr crossings
                    foreach via [layer_rects $rects via2] {
                        lassign $via x0 y0 x1 y1
                        expect {!($x0 < $x && $x < $x1 && $y0 < $y && $y < $y1)} \
                            "[dict get $trunk net] has a via2 on the $net bus of [dict get $item cell cell]"
                    }
                }
            }
        }
    }
    expect {$crossings > 0} "no trunk crosses a bus of another net"
}

case rows_connected {
    set devices [extract_gds crossed]
    expect {[llength $devices] == 10} "[llength $devices] devices, want 10"
    set gates {}
    set drains {}
    foreach device $devices {
        if {[dict get $device gate] eq "vss"} continue
        lappend gates [dict get $device gate]
        lappend drains {*}[lsearch -all -inline -not [list [dict get $device drain] [dict get $device source]] vss]
    }
    expect {[llength $gates] == 6} "active gates $gates"
    expect {[llength [lsort -unique $gates]] == 1} "gates on [lsort -unique $gates]"
    expect {[lsort -unique $drains] eq "out" || [llength [lsort -unique $drains]] == 2} "drains on [lsort -unique $drains]"
    expect {"out" in $drains && [lindex $gates 0] ni {out vss}} "g and out not kept apart: $gates $drains"
}

# two trunks of one net that share no cell are joined on a metal4 strap
case strapped_segments {
    set placed [anilay::place_rows -rows [list [list $r_mirror $r_row] [list $r_above]]]
    set trunks [anilay::trunks -placed $placed -nets {
        {out r_mirror r_above} {out r_row r_above} {g r_mirror} {g r_row} pg {vss r_mirror} vdd}]
    anilay::supply_labels -placed $placed
    anilay::write_layout -name strapped -gds strapped.gds
    set straps [components [layer_rects [mag_rects strapped] {metal4 via3}]]
    expect {[llength $straps] == 2} "[llength $straps] metal4 straps, want 2"
    expect {[llength [components [layer_rects [mag_rects strapped] via3]]] == 4} "via3 count"
}

# blocks, pins and arrays tapped from below

# A block written by write_layout comes back with its ports on the top edge
# as pins, renamed by -nets.
case block_pins {
    set placed [anilay::place_rows -rows [list [list $r_mirror]]]
    set written [anilay::trunks -placed $placed -ports {out g} -nets {g out vss}]
    anilay::supply_labels -placed $placed
    anilay::write_layout -name pinned -gds pinned.gds
    set block [anilay::block -name pinned -nets {out y}]
    expect {[dict get $block kind] eq "block"} "kind [dict get $block kind]"
    expect {[lsort [dict keys [dict get $block pins]]] eq {g y}} "pins [dict get $block pins]"
    foreach trunk $written {
        set net [dict get $trunk net]
        if {$net eq "vss"} continue
        set pin [expr {$net eq "out" ? "y" : $net}]
        expect_near [dict get $block pins $pin] [dict get $trunk x] 1e-9 "$pin pin x"
    }
}

# trunks from a row above end on the block's pins, and the written layout
# joins the block's devices to the row's
case trunk_ends_on_pin {
    set upper [anilay::device_row -name r_upper -kind nfet -width 2 -length 1 -fingers 2 \
        -devices {M {gate g drain y source vss}} -bus_ends vias]
    set placed [anilay::place_rows -rows [list [list $block] [list $upper]]]
    set trunks [anilay::trunks -placed $placed -nets {{y pinned r_upper} {g pinned r_upper}} -ports {y}]
    anilay::supply_labels -placed $placed
    anilay::write_layout -name on_pin -gds on_pin.gds
    set top_y [expr {[dict get [placement_of $placed pinned] y] + [lindex [dict get $block bbox] 3]}]
    foreach trunk $trunks {
        set net [dict get $trunk net]
        set pin_x [expr {[dict get [placement_of $placed pinned] x] + [dict get $block pins $net]}]
        expect_near [dict get $trunk x] $pin_x 1e-9 "$net trunk x"
        expect_near [lindex [dict get $trunk span] 0] [expr {$top_y - 0.4}] 1e-9 "$net trunk bottom"
    }
    set devices [extract_gds on_pin]
    set active [lmap device $devices {expr {[string match *vss [dict get $device gate]] ? [continue] : $device}}]
    expect {[llength $active] == 6} "[llength $active] active devices, want 6"
    expect {[llength [lsort -unique [lmap device $active {dict get $device gate}]]] == 1} "gates not joined"
    set outputs {}
    foreach device $active {
        foreach net [list [dict get $device drain] [dict get $device source]] {
            if {$net ne [dict get $device gate] && ![string match *vss $net]} {
                lappend outputs $net
            }
        }
    }
    set outputs [lsort -unique $outputs]
    expect {[llength $outputs] == 1} "mirror output and r_upper drain on [join $outputs {, }]"
}

# the strap of a net with trunks either side of a block runs clear of it
case strap_clears_block {
    foreach name {r_west r_east} {
        set $name [anilay::device_row -name $name -kind nfet -width 2 -length 1 -fingers 2 \
            -devices {M {gate z drain z source vss}} -bus_ends vias]
    }
    set placed [anilay::place_rows -rows [list [list $r_west $block $r_east]]]
    anilay::trunks -placed $placed -nets {{z r_west} {z r_east}}
    anilay::write_layout -name around -gds around.gds
    set straps [components [layer_rects [mag_rects around] metal4]]
    expect {[llength $straps] == 1} "[llength $straps] straps"
    lassign [placed_box [placement_of $placed pinned] bbox] - bottom - top
    lassign [bbox_of [lindex $straps 0]] - y0 - y1
    set space [expr {round(([anilay::rule_um trunk_pitch_over] - [anilay::rule_um trunk_width]) * 200)}]
    expect {$y0 >= round($top * 200) + $space || $y1 <= round($bottom * 200) - $space} \
        "strap from [expr {$y0 / 200.0}] to [expr {$y1 / 200.0}] over the block from $bottom to $top"
}

# A row below the array taps its buses inside the bus strip, clear of the
# array's own metal3, and the port runs down to the lower edge.
case array_tapped_from_below {
    set feed [anilay::device_row -name r_feed -kind nfet -width 2 -length 1 -fingers 4 \
        -devices {M {gate a_bottom drain a_top source vss}} -bus_ends vias]
    set placed [anilay::place_rows -rows [list [list $feed] [list $r_caps]]]
    set trunks [anilay::trunks -placed $placed -port_edge bottom -ports {a_top} \
        -nets {{a_top r_feed r_caps} {a_bottom r_feed r_caps}}]
    anilay::write_layout -name fed -gds fed.gds
    set caps [placement_of $placed r_caps]
    set strip_top [expr {[dict get $caps y] + [dict get $r_caps strip top]}]
    lassign [placed_box [placement_of $placed r_feed] bbox] - feed_bottom
    set keepout [lmap box [dict get $r_caps strip keepout] {
        lassign $box x0 y0 x1 y1
        list [expr {[dict get $caps x] + $x0}] [expr {[dict get $caps y] + $y0}] \
            [expr {[dict get $caps x] + $x1}] [expr {[dict get $caps y] + $y1}]
    }]
    foreach trunk $trunks {
        lassign [dict get $trunk span] low high
        set x [dict get $trunk x]
        expect {$high <= $strip_top + 1e-9} "[dict get $trunk net] trunk ends at $high, strip top $strip_top"
        foreach box $keepout {
            lassign $box x0 y0 x1 y1
            if {$high + 0.4 <= $y0} continue
            expect {$x + 0.2 + 0.4 <= $x0 + 1e-9 || $x - 0.2 - 0.4 >= $x1 - 1e-9} \
                "[dict get $trunk net] trunk at $x within 0.4 um of the array's metal3 $box"
        }
    }
    foreach trunk $trunks {
        if {[dict get $trunk net] eq "a_top"} {
            expect_near [lindex [dict get $trunk span] 0] $feed_bottom 1e-9 "a_top runs to the lower edge"
        }
    }
    expect {"a_top metal3" in [mag_ports fed]} "ports [mag_ports fed]"
}

case rows_drc_clean {
    drc style drc(full)
    foreach cell {padded crossed strapped pinned on_pin around fed} {
        set reasons [drc_reasons $cell]
        expect {[llength $reasons] == 0} "$cell has DRC errors: $reasons"
    }
}

case place_rows_bad_input {
    expect_error {anilay::place_rows -rows {}} "*-rows is empty*"
    expect_error {anilay::place_rows -rows [list [list $r_mirror] {}]} "*row 1 is empty*"
    expect_error {anilay::place_rows -rows [list [list $r_mirror] [list $r_mirror]]} "*r_mirror is placed twice*"
    expect_error {anilay::place_rows -rows [list [list [dict replace $r_mirror cell gone]]]} "*gone does not exist*"
    expect_error {anilay::place_rows -rows {{{cell}}}} "*not a cell dict*"
    expect_error {anilay::place_rows -rows [list [list $bare]]} "*bare has no guard ring*"
    expect_error {anilay::place_rows -rows [list [list $r_mirror]] -shifts {0 1}} "*one x shift a row*"
}

case trunks_bad_input {
    set placed [anilay::place_rows -rows [list [list $r_mirror $r_row] [list $r_caps]]]
    expect_error {anilay::trunks -placed $placed -nets {g} -ports {pd}} "*port pd has no trunk*"
    expect_error {anilay::trunks -placed $placed -nets {g g}} "*names g twice*"
    expect_error {anilay::trunks -placed $placed -nets {nothere}} "*nothere has no bus in any cell*"
    expect_error {anilay::trunks -placed $placed -nets {{g r_mirror gone}}} "*gone, which is not placed*"
    expect_error {anilay::trunks -placed $placed -nets {{g r_mirror r_row}}} "*no x lies over every cell*"
    expect_error {anilay::trunks -placed $placed -nets {{out r_mirror r_caps}}} "*r_caps has no bus of out*"
    set placed [anilay::place_rows -rows [list [list $r_mirror] [list $r_caps] [list $r_row]]]
    expect_error {anilay::trunks -placed $placed -nets {g}} "*trunk of g would run over r_caps, which uses metal3 or metal4*"
    expect_error {anilay::trunks -placed $placed -nets {g} -port_edge middle} "*-port_edge must be top or bottom*"
    set placed [anilay::place_rows -rows [list [list $feed] [list [dict remove $r_caps strip]]]]
    expect_error {anilay::trunks -placed $placed -nets {{a_top r_feed r_caps}}} "*r_caps uses metal3 or metal4 and has no bus strip*"
    set placed [anilay::place_rows -rows [list [list $r_row] [list $block] [list $upper]]]
    expect_error {anilay::trunks -placed $placed -nets {{g r_row pinned}}} "*trunk of g would run over pinned*"
}

case block_bad_input {
    expect_error {anilay::block -name nothere} "*nothere.block is missing*"
    set channel [open garbled.block w]
    puts $channel "bbox \{0 0"
    close $channel
    expect_error {anilay::block -name garbled} "*garbled.block does not hold a block*"
    expect_error {anilay::block -name pinned -nets {zz y}} "*pinned has no pin zz*"
    expect_error {anilay::block -name pinned -nets {out}} "*port and net pairs*"
}

# bad input

case stack_bad_input {
    expect_error {anilay::stack -cells {}} "*-cells is empty*"
    expect_error {anilay::stack -cells [list $n_low $bare]} "*bare has no guard ring*"
    expect_error {anilay::stack -cells {{cell}}} "*not a cell dict*"
    expect_error {anilay::stack -cells [list $n_low $p_low] -gap 0.495} "*gap 0.495 um is below*"
    expect_error {anilay::stack -cells [list $n_low] -gap 0.5001} "*off the 0.005 um grid*"
    expect_error {anilay::stack -cells [list [dict replace $n_low cell gone]]} "*gone does not exist*"
}

case channel_bad_input {
    set placed [anilay::stack -cells [list $n_low $n_high]]
    expect_error {anilay::channel -placed $placed -nets {out nothere}} "*nothere has no bus in any cell*"
    expect_error {anilay::channel -placed $placed -nets {out g} -ports {pd}} "*port pd has no trunk*"
    expect_error {anilay::channel -placed $placed -nets {out g out}} "*names a net twice*"
    expect_error {anilay::channel -placed $placed -nets {}} "*-nets is empty*"
    expect_error {anilay::channel -placed {} -nets {out}} "*-placed is empty*"
    expect_error {anilay::channel -placed {{x 1}} -nets {out}} "*the list that stack returns*"
    expect_error {anilay::channel -placed $placed -nets {out g.1}} "*must be a word*"
    expect_error {anilay::channel -placed $placed -nets {out g} -taps middle} "*-taps must be lowest or nearest*"
    expect_error {anilay::channel -placed $placed -nets {out {}}} "*empty group*"
    expect_error {anilay::channel -placed $placed -nets {{out g}}} "*share a column and come closer*"
}

case rows_by_size_bad_input {
    expect_error {anilay::rows_by_size -prefix bad -kind nfet -devices {A {width 1 length 1 gate a drain x source vss}}} \
        "*A needs width, length, fingers*"
    expect_error {anilay::rows_by_size -prefix bad -kind nfet -devices {A}} "*label and device pairs*"
    expect_error {anilay::rows_by_size -prefix bad -kind nokit -devices {A {}}} "*unknown device kind*"
    expect_error {anilay::rows_by_size -prefix bad -kind nfet -devices {
        A {width 1 length 1 fingers 1 gate a drain x source vss}
        A {width 1 length 1 fingers 1 gate b drain y source vss}
    }} "*label twice*"
    expect_error {anilay::rows_by_size -prefix bad -kind nfet -devices {A {width 1 length 1 fingers 0 gate a drain x source vss}}} \
        "*at least 1*"
    expect_error {anilay::rows_by_size -prefix late -kind nfet -devices {
        A {width 1 length 1 fingers 1 gate a drain x source vss}
        B {width 0.415 length 1 fingers 1 gate b drain y source vss}
    }} "*width 0.415 um is below*"
    expect {[lsearch -all -inline [cellname list allcells] late_*] eq {}} "rows left: [lsearch -all -inline [cellname list allcells] late_*]"
}

case write_layout_bad_input {
    anilay::begin
    expect_error {anilay::write_layout -name empty -gds empty.gds} "*nothing placed*"
    anilay::stack -cells [list $n_low]
    expect_error {anilay::write_layout -name block -gds again.gds} "*'block' already exists*"
    expect {![file exists again.gds]} "again.gds was written"
}

file delete -force $scratch
finish
