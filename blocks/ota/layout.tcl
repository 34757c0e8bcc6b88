set root $::env(ANILAY_ROOT)
lappend auto_path [file join $root anilay]
package require anilay
source [file join $root blocks ota params.tcl]

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete {*}[glob -nocomplain ota.mag ota_*.mag]

proc sized {group nets} {
    global params
    return [dict merge [anilay::group_size $params $group] $nets]
}

proc size_options {group} {
    global params
    set size [anilay::group_size $params $group]
    return [list -width [dict get $size width] -length [dict get $size length] \
        -fingers [dict get $size fingers]]
}

anilay::same_size $params pmirror pout
anilay::same_size $params bias tail

# bottom to top: power-down switches, tail, n mirror, pair, p mirrors, pull-ups
set cells [anilay::rows_by_size -prefix ota_pdn -kind nfet -devices [list \
    SW [sized sw_bias {gate pdb drain ibias source nbias}] \
    PB [sized pull_bias {gate pd drain nbias source vss}] \
    PN [sized pull_n {gate pd drain nm source vss}] \
    IN [sized inv_n {gate pd drain pdb source vss}]]]

lappend cells [anilay::mirror -name ota_tail -kind nfet {*}[size_options bias] \
    -ratio [anilay::group_ratio $params bias tail] -gate nbias -outputs tail]

lappend cells [anilay::mirror -name ota_nmirror -kind nfet {*}[size_options nmirror] \
    -ratio [anilay::group_ratio $params nmirror nmirror] -gate nm -outputs out]

lappend cells [anilay::diffpair -name ota_pair -kind nfet {*}[size_options pair] -rows 2 \
    -gates {inp inn} -drains {pa pb} -source tail]

lappend cells [anilay::mirror -name ota_pmirror_a -kind pfet {*}[size_options pmirror] \
    -ratio [anilay::group_ratio $params pmirror pout] -gate pa -outputs out]

lappend cells [anilay::mirror -name ota_pmirror_b -kind pfet {*}[size_options pmirror] \
    -ratio [anilay::group_ratio $params pmirror pout] -gate pb -outputs nm]

set cells [concat $cells [anilay::rows_by_size -prefix ota_pup -kind pfet -devices [list \
    PA [sized pull_p {gate pdb drain pa source vdd}] \
    PB [sized pull_p {gate pdb drain pb source vdd}] \
    IP [sized inv_p {gate pd drain pdb source vdd}]]]]

# trunks in order from the cells: the mirror nodes nearest and apart from each other
set placed [anilay::stack -cells $cells]
anilay::channel -placed $placed -nets {pa out pb nm tail inp inn nbias pdb pd ibias} \
    -ports {inp inn out ibias pd}
anilay::supply_labels -placed $placed
anilay::write_layout -name ota -gds [file join $root build gds ota.gds]
puts "layout written"
quit -noprompt
