set root $::env(ANILAY_ROOT)
lappend auto_path [file join $root anilay]
package require anilay
source [file join $root blocks ota params.tcl]

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete {*}[glob -nocomplain ota.mag ota_*.mag]

proc group {name key} {
    global params
    return [dict get $params $name $key]
}

proc same_device {first second} {
    foreach key {kind w l} {
        if {[group $first $key] != [group $second $key]} {
            error "ota layout: $first and $second differ in $key, a mirror needs one device size"
        }
    }
}

proc ratio {reference output} {
    return [expr {double([group $output nf]) / [group $reference nf]}]
}

# single devices of one kind go into rows by size, devices on one source in pairs
proc single_rows {prefix kind devices} {
    set sizes [dict create]
    foreach {label name nets} $devices {
        dict lappend sizes [list [group $name w] [group $name l]] [list $label $name $nets]
    }
    set rows {}
    set index 0
    dict for {size members} $sizes {
        lassign $size width length
        set sequence {}
        set nets {}
        set sources [dict create]
        foreach member $members {
            lassign $member label name pins
            dict lappend sources [dict get $pins source] $member
            dict set nets $label $pins
        }
        dict for {source group} $sources {
            while {[llength $group]} {
                set pair [lrange $group 0 1]
                set group [lrange $group 2 end]
                if {[llength $sequence]} {
                    lappend sequence |
                }
                foreach member $pair {
                    lassign $member label name
                    set sequence [concat $sequence [lrepeat [group $name nf] $label]]
                }
            }
        }
        lappend rows [anilay::device_row -name ${prefix}_$index -kind $kind \
            -width $width -length $length -sequence $sequence -devices $nets]
        incr index
    }
    return $rows
}

same_device pmirror pout
same_device bias tail

set cells [single_rows ota_pdn nfet {
    SW sw_bias {gate pdb drain ibias source nbias}
    PB pull_bias {gate pd drain nbias source vss}
    PN pull_n {gate pd drain nm source vss}
    IN inv_n {gate pd drain pdb source vss}
}]

lappend cells [anilay::mirror -name ota_tail -kind nfet \
    -width [group bias w] -length [group bias l] -fingers [group bias nf] \
    -ratio [ratio bias tail] -gate nbias -outputs tail]

lappend cells [anilay::mirror -name ota_nmirror -kind nfet \
    -width [group nmirror w] -length [group nmirror l] -fingers [group nmirror nf] \
    -ratio [ratio nmirror nmirror] -gate nm -outputs out]

lappend cells [anilay::diffpair -name ota_pair -kind nfet \
    -width [group pair w] -length [group pair l] -fingers [group pair nf] -rows 2 \
    -gates {inp inn} -drains {pa pb} -source tail]

lappend cells [anilay::mirror -name ota_pmirror_a -kind pfet \
    -width [group pmirror w] -length [group pmirror l] -fingers [group pmirror nf] \
    -ratio [ratio pmirror pout] -gate pa -outputs out]

lappend cells [anilay::mirror -name ota_pmirror_b -kind pfet \
    -width [group pmirror w] -length [group pmirror l] -fingers [group pmirror nf] \
    -ratio [ratio pmirror pout] -gate pb -outputs nm]

set cells [concat $cells [single_rows ota_pup pfet {
    PA pull_p {gate pdb drain pa source vdd}
    PB pull_p {gate pdb drain pb source vdd}
    IP inv_p {gate pd drain pdb source vdd}
}]]

foreach cell $cells {
    load [dict get $cell cell]
    save [dict get $cell cell]
}

# stack, nfets abutting, then pfets with their rings overlapping
set scale 200
proc du {value} {
    global scale
    return [expr {round($value * $scale)}]
}

set gap_np 0.5
set overlap_pp 0.66

cellname create ota
load ota
units internal
snap internal

# cells right-aligned on their rings so that every bus leaves towards the channel
set right 0.0
foreach cell $cells {
    set right [expr {max($right, [lindex [dict get $cell ring outer] 2])}]
}

set placed {}
set y 0.0
set previous {}
foreach cell $cells {
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    set kind [dict get $cell kind]
    if {$previous eq "nfet" && $kind eq "pfet"} {
        set y [expr {$y + $gap_np}]
    } elseif {$previous eq "pfet" && $kind eq "pfet"} {
        set y [expr {$y - $overlap_pp}]
    }
    set x [expr {$right - [lindex [dict get $cell ring outer] 2]}]
    box values [du $x] [du $y] [du $x] [du $y]
    getcell [dict get $cell cell]
    lappend placed [list $cell $x $y]
    set y [expr {$y + $by1 - $by0}]
    set previous $kind
}
set top_y $y

# right channel of metal3 trunks, one per signal net, the mirror nodes nearest
# the cells and apart from each other
set channel 0.0
foreach item $placed {
    lassign $item cell x y
    set channel [expr {max($channel, $x + [lindex [dict get $cell bbox] 2])}]
}
set channel [expr {$channel + 1.0}]

set nets {pa out pb nm tail inp inn nbias pdb pd ibias}
set ports {inp inn out ibias pd}
set trunk_width 0.4
set trunk_pitch 1.6
set via2 0.2
set via2_m2 0.085
set via2_m3 0.065

proc paint_box {layer x0 y0 x1 y1} {
    box values [du $x0] [du $y0] [du $x1] [du $y1]
    paint $layer
}

set trunk_x [dict create]
set index 0
foreach net $nets {
    dict set trunk_x $net [expr {$channel + $index * $trunk_pitch + $trunk_width / 2}]
    incr index
}

set taps [dict create]
foreach item $placed {
    lassign $item cell x y
    dict for {net buses} [dict get $cell buses] {
        if {$net ni $nets} continue
        lassign [lindex $buses 0] layer by bx0 bx1 bw
        set yc [expr {$y + $by}]
        set xt [dict get $trunk_x $net]
        set half3 [expr {$via2 / 2 + $via2_m3}]
        set half [expr {$half3 + $via2_m2}]
        paint_box metal2 [expr {$x + $bx1 - 0.2}] [expr {$yc - $bw / 2}] [expr {$xt + $half}] [expr {$yc + $bw / 2}]
        paint_box metal2 [expr {$xt - $half}] [expr {$yc - $half3}] [expr {$xt + $half}] [expr {$yc + $half3}]
        paint_box metal3 [expr {$xt - $half3}] [expr {$yc - $half3}] [expr {$xt + $half3}] [expr {$yc + $half3}]
        paint_box via2 [expr {$xt - $half3}] [expr {$yc - $half3}] [expr {$xt + $half3}] [expr {$yc + $half3}]
        dict lappend taps $net $yc
    }
}

foreach net $nets {
    if {![dict exists $taps $net]} {
        error "ota layout: net $net has no bus in any cell"
    }
    set ys [dict get $taps $net]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$net in $ports} {
        set y1 [expr {max($y1, $top_y)}]
    }
    if {$y1 - $y0 < $trunk_width} {
        set y1 [expr {$y0 + $trunk_width}]
    }
    set xt [dict get $trunk_x $net]
    set half [expr {$trunk_width / 2}]
    paint_box metal3 [expr {$xt - $half}] [expr {$y0 - $half}] [expr {$xt + $half}] [expr {$y1 + $half}]
    if {$net in $ports} {
        box values [du [expr {$xt - $half}]] [du [expr {$y1 - $half}]] [du [expr {$xt + $half}]] [du [expr {$y1 + $half}]]
        label $net c metal3
        port make
    }
}

# supply labels on the rings, drawn in the top cell
foreach {net kind} {vss nfet vdd pfet} {
    foreach item $placed {
        lassign $item cell x y
        if {[dict get $cell kind] ne $kind} continue
        lassign [dict get $cell ring outer] ox0 oy0
        paint_box metal1 [expr {$x + $ox0}] [expr {$y + $oy0}] [expr {$x + $ox0 + 0.41}] [expr {$y + $oy0 + 0.41}]
        box values [du [expr {$x + $ox0}]] [du [expr {$y + $oy0}]] [du [expr {$x + $ox0 + 0.41}]] [du [expr {$y + $oy0 + 0.41}]]
        label $net c metal1
        port make
        break
    }
}

save ota
gds write [file join $root build gds ota.gds]
puts "layout written"
quit -noprompt
