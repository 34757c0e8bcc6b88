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

# bias and power-down rows
set bias_rows [anilay::rows_by_size -prefix ota_pdn -kind nfet -devices [list \
    SW [sized sw_bias {gate pdb drain ibias source nbias}] \
    PB [sized pull_bias {gate pd drain nbias source vss}] \
    IN [sized inv_n {gate pd drain pdb source vss}]]]

set tail [anilay::mirror -name ota_tail -kind nfet {*}[size_options bias] \
    -ratio [anilay::group_ratio $params bias tail] -gate nbias -outputs tail]

# mirror nodes, each pull in a row of its own
set nmirror [anilay::mirror -name ota_nmirror -kind nfet {*}[size_options nmirror] \
    -ratio [anilay::group_ratio $params nmirror nmirror] -gate nm -outputs out]
set pull_n [anilay::rows_by_size -prefix ota_pn -kind nfet -devices [list \
    PN [sized pull_n {gate pd drain nm source vss}]]]

set pmirror_b [anilay::mirror -name ota_pmirror_b -kind pfet {*}[size_options pmirror] \
    -ratio [anilay::group_ratio $params pmirror pout] -gate pb -outputs nm]
set pull_b [anilay::rows_by_size -prefix ota_ppb -kind pfet -devices [list \
    PB [sized pull_p {gate pdb drain pb source vdd}]]]

set pair [anilay::diffpair -name ota_pair -kind nfet {*}[size_options pair] -rows 2 \
    -gates {inp inn} -drains {pa pb} -source tail]

set pull_a [anilay::rows_by_size -prefix ota_ppa -kind pfet -devices [list \
    PA [sized pull_p {gate pdb drain pa source vdd}]]]
set pmirror_a [anilay::mirror -name ota_pmirror_a -kind pfet {*}[size_options pmirror] \
    -ratio [anilay::group_ratio $params pmirror pout] -gate pa -outputs out]

set inverter [anilay::rows_by_size -prefix ota_pup -kind pfet -devices [list \
    IP [sized inv_p {gate pd drain pdb source vdd}]]]

# The pair sits between the two pfet mirrors, next to both diodes. This splits
# the pfet cells into two nwells and the nfet cells into two groups, which only
# the vdd and vss trunks join.
set placed [anilay::stack -cells [concat $bias_rows [list $tail $nmirror] $pull_n \
    [list $pmirror_b] $pull_b [list $pair] $pull_a [list $pmirror_a] $inverter]]

# mirror nodes share the nearest column, nbias keeps the others off it
anilay::channel -placed $placed -taps nearest \
    -nets {{nm pb pa} nbias out {tail inp} inn pdb pd ibias vdd vss} \
    -ports {inp inn out ibias pd}
anilay::supply_labels -placed $placed
anilay::write_layout -name ota -gds [file join $root build gds ota.gds]
puts "layout written"
quit -noprompt
