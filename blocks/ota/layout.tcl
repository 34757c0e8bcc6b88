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
        -fingers [dict get $size fingers] -bus_ends vias]
}

# one power-down device a cell
proc single {name kind label group nets} {
    lindex [anilay::rows_by_size -prefix $name -kind $kind -bus_ends vias \
        -devices [list $label [sized $group $nets]]] 0
}

anilay::same_size $params pmirror pout
anilay::same_size $params bias tail

# matched cells
set tail [anilay::mirror -name ota_tail -kind nfet {*}[size_options bias] \
    -ratio [anilay::group_ratio $params bias tail] -gate nbias -outputs tail]
set pair [anilay::diffpair -name ota_pair -kind nfet {*}[size_options pair] -rows 2 \
    -gates {inp inn} -drains {pa pb} -source tail]
set nmirror [anilay::mirror -name ota_nmirror -kind nfet {*}[size_options nmirror] \
    -ratio [anilay::group_ratio $params nmirror nmirror] -gate nm -outputs out]
set pmirror_a [anilay::mirror -name ota_pmirror_a -kind pfet {*}[size_options pmirror] \
    -ratio [anilay::group_ratio $params pmirror pout] -gate pa -outputs out]
set pmirror_b [anilay::mirror -name ota_pmirror_b -kind pfet {*}[size_options pmirror] \
    -ratio [anilay::group_ratio $params pmirror pout] -gate pb -outputs nm]

# bias switch, power-down pulls and the pd inverter
set switch [single ota_sw nfet SW sw_bias {gate pdb drain ibias source nbias}]
set pull_bias [single ota_pb nfet PB pull_bias {gate pd drain nbias source vss}]
set pull_n [single ota_pn nfet PN pull_n {gate pd drain nm source vss}]
set inverter_n [single ota_in nfet IN inv_n {gate pd drain pdb source vss}]
set pull_a [single ota_ppa pfet PA pull_p {gate pdb drain pa source vdd}]
set pull_b [single ota_ppb pfet PB pull_p {gate pdb drain pb source vdd}]
set inverter_p [single ota_pup pfet IP inv_p {gate pd drain pdb source vdd}]

# The pulls of pa, pb and nm sit between the pair and the pfet mirrors, each
# under the mirror it pulls, and the nfet mirror above both pfet mirrors, so
# that every mirror node is one trunk over its cells. The power-down nets
# and the supplies take one trunk for each group of cells, joined on metal4
# above the block, and the first listed runs to the top edge as the pin.
set placed [anilay::place_rows -shifts {0 0 14.3 0 0} -rows [list \
    [list $tail] \
    [list $pair $switch $pull_bias $inverter_n] \
    [list $pull_b $pull_n $pull_a] \
    [list $pmirror_b $pmirror_a] \
    [list $nmirror $inverter_p]]]

anilay::trunks -placed $placed -ports {inp inn out ibias pd vdd vss} -nets [list \
    pa pb nm out tail inp inn ibias \
    [list nbias ota_tail ota_sw_0] [list nbias ota_tail ota_pb_0] \
    [list pd ota_pup_0] [list pd ota_pb_0] [list pd ota_pn_0] [list pd ota_in_0] \
    [list pdb ota_sw_0] [list pdb ota_in_0] [list pdb ota_ppa_0] [list pdb ota_ppb_0] [list pdb ota_pup_0] \
    [list vss ota_tail ota_nmirror] [list vss ota_tail ota_pn_0] \
    [list vdd ota_pup_0 ota_pmirror_a] [list vdd ota_ppb_0 ota_pmirror_b] [list vdd ota_ppa_0 ota_pmirror_a]]
anilay::supply_labels -placed $placed
anilay::write_layout -name ota -gds [file join $root build gds ota.gds]
puts "layout written"
quit -noprompt
