set root $::env(ANILAY_ROOT)
lappend auto_path [file join $root anilay]
package require anilay
source [file join $root blocks sc_integrator params.tcl]
set gate_params $params
source [file join $root blocks tgate params.tcl]
set switch_params $params
source [file join $root blocks caparray params.tcl]
set capacitor_params $params

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete {*}[glob -nocomplain sc_integrator.mag sc_integrator_*.mag]

# the signed-off amplifier, written by its own layout script
set ota [anilay::block -name ota -nets {inp vcm inn vg}]

# switches, one cell each, named by their place in the schematic
set switches [dict create]
foreach {name first second control} {
    rst   vg    out  rst
    s4    right vg   c2
    s2    right vcm  c1
    s3    left  vcm  c2
    s1    vin   left c1
    cs    csn   vcm  n2
    park  out   vcm  pd
} {
    dict set switches $name [anilay::tgate -name sc_integrator_$name \
        -width [dict get $switch_params switch_n w] -pfet_width [dict get $switch_params switch_p w] \
        -length [dict get $switch_params switch_n l] -fingers [dict get $switch_params switch_n nf] \
        -inverter_width [dict get $switch_params inv_n w] -inverter_pfet_width [dict get $switch_params inv_p w] \
        -inverter_length [dict get $switch_params inv_n l] -terminals [list $first $second] -control $control]
}

# clock gating and the wake kick
proc device {group gate drain source} {
    global gate_params
    set size [anilay::group_size $gate_params $group]
    return [dict create width [dict get $size width] length [dict get $size length] \
        fingers [dict get $size fingers] gate $gate drain $drain source $source]
}
set gates_n [lindex [anilay::rows_by_size -prefix sc_integrator_gn -kind nfet -bus_ends vias -devices [list \
    N1A [device gate_n phi1 n1 vss] N1B [device gate_n pd n1 vss] \
    C1A [device gate_n n1 c1 vss] C1B [device gate_n pd c1 vss] \
    N2A [device gate_n phi2 n2 vss] N2B [device gate_n pd n2 vss] \
    C2A [device gate_n n2 c2 vss] C2B [device gate_n pd c2 vss] \
    SNA [device gate_n pd seen vss] SNB [device gate_n seenb seen vss] \
    BNA [device gate_n c2 seenb vss] BNB [device gate_n seen seenb vss] \
    TNA [device gate_n pd spent vss] TNB [device gate_n spentb spent vss] \
    UNB [device gate_n seen spentbx vss] UNA [device gate_n c1 spentb spentbx] \
    UNC [device gate_n spent spentb vss] \
    KNC [device gate_n spentb kicky vss] KNB [device gate_n rst kickx kicky] \
    KNA [device gate_n c2 kickn kickx] KIN [device gate_n kickn kickp vss]]] 0]
set gates_p [lindex [anilay::rows_by_size -prefix sc_integrator_gp -kind pfet -bus_ends vias -devices [list \
    N1T [device gate_p pd n1t vdd] N1P [device gate_p phi1 n1 n1t] \
    C1T [device gate_p pd c1t vdd] C1P [device gate_p n1 c1 c1t] \
    N2T [device gate_p pd n2t vdd] N2P [device gate_p phi2 n2 n2t] \
    C2T [device gate_p pd c2t vdd] C2P [device gate_p n2 c2 c2t]]] 0]
lassign [anilay::rows_by_size -prefix sc_integrator_kp -kind pfet -bus_ends vias -devices [list \
    SP1 [device gate_p pd seent vdd] SP2 [device gate_p seenb seen seent] \
    BP1 [device gate_p c2 seenbt vdd] BP2 [device gate_p seen seenb seenbt] \
    TP1 [device gate_p pd spentt vdd] TP2 [device gate_p spentb spent spentt] \
    UP1 [device gate_p spent spentbt vdd] UP2 [device gate_p c1 spentb spentbt] \
    UP3 [device gate_p seen spentb spentbt] \
    KPA [device gate_p c2 kickn vdd] KPB [device gate_p rst kickn vdd] \
    KPC [device gate_p spentb kickn vdd] KIP [device gate_p kickn kickp vdd] \
    KICK [device kick kickn ibias vdd]]] kick_p kick
set kick_diode [lindex [anilay::rows_by_size -prefix sc_integrator_kd -kind nfet -bus_ends vias -devices [list \
    KD [device kick_diode ibias ibias kd] KS [device kick_switch kickp vss kd]]] 0]

# Cout's and CS's bottom plates share the out bus inside the array, and the
# dummies sit on vss.
set units {}
foreach group {cout cin cs} {
    lappend units $group [anilay::group_value $capacitor_params $group units]
}
set caps [anilay::caparray -name sc_integrator_caps -units $units \
    -size [anilay::group_value $capacitor_params cin w] \
    -rows [dict get $array rows] -columns [dict get $array columns] \
    -spacing [dict get $array spacing] -dummies [dict get $array dummies] \
    -nets {cin {top right bottom left} cout {top vg bottom out} cs {top csn bottom out}} -dummy_net vss]

# The reset switch sits over the amplifier's inverting input and output pins,
# so one trunk each carries vg and out from the amplifier to the array. The
# array is shifted to take vg 13.68 um from its left edge, between its first
# dummy tie and its first channel, where the out trunk also meets its bus
# clear of the array's own metal3 if out lies within 5 um of vg. The
# switches that reach a port stand over the gate cells, whose trunks run
# down to the ports on the lower edge. The kick's diode starts the switch
# row over the amplifier, 1 um left of the reset switch, and the kick pfet
# ends it. Every shift follows the amplifier's width and pins.
set vg_pin [dict get $ota pins vg]
set out_pin [dict get $ota pins out]
lassign [dict get $kick_diode bbox] x0 y0 x1 y1
set shifts [list 0 [expr {[lindex [dict get $ota bbox] 2] + 1.6}] \
    [format %.3f [expr {min($vg_pin, $out_pin) - 1.18 - 1.0 - ($x1 - $x0)}]] [expr {$vg_pin - 13.68}]]
set placed [anilay::place_rows -shifts $shifts -rows [list \
    [list $ota $gates_n] \
    [list $gates_p $kick_p] \
    [concat [list $kick_diode] [lmap name {rst s4 s2 s3 s1 cs park} {dict get $switches $name}] [list $kick]] \
    [list $caps]]]

set cell_of [dict create ota ota caps sc_integrator_caps gn sc_integrator_gn_0 \
    gp sc_integrator_gp_0 kp sc_integrator_kp_0 kick sc_integrator_kp_1 kd sc_integrator_kd_0]
foreach name [dict keys $switches] {
    dict set cell_of $name sc_integrator_$name
}
proc segment {net args} {
    global cell_of
    return [concat [list $net] [lmap name $args {dict get $cell_of $name}]]
}

anilay::trunks -placed $placed -port_edge bottom \
    -ports {vdd vss vin vcm phi1 phi2 rst pd ibias out} -nets [list \
    [segment vg ota rst caps] [segment vg s4 caps] \
    [segment out park] [segment out ota rst caps] \
    [segment right s4 caps] [segment right s2 caps] \
    [segment left s3 caps] [segment left s1 caps] \
    [segment csn cs caps] \
    [segment vin s1] \
    [segment vcm park] [segment vcm cs] [segment vcm s3] [segment vcm s2] [segment vcm ota] \
    [segment phi1 gn gp] [segment phi2 gn gp] [segment n1 gn gp] [segment n2 gn gp] [segment n2 cs] \
    [segment c1 gn gp] [segment c1 gn kp] [segment c1 s1] [segment c1 s2] \
    [segment c2 gn gp] [segment c2 gn kp] [segment c2 s3] [segment c2 s4] \
    [segment rst gn kp] [segment rst rst] \
    [segment pd gn gp] [segment pd gn kp] [segment pd park] [segment pd ota] \
    [segment seen gn kp] [segment seenb gn kp] [segment spent gn kp] [segment spentb gn kp] \
    [segment kickn gn kp] [segment kickn kick] [segment kickp gn kp] [segment kickp kd] \
    [segment ibias kick] [segment ibias ota] [segment ibias kd] \
    [segment vdd gp] [segment vdd kp] [segment vdd kick] [segment vdd ota] \
    {*}[lmap name {rst s4 s2 s3 s1 cs park} {segment vdd $name}] \
    [segment vss gn] [segment vss kd] [segment vss ota] [segment vss caps] \
    {*}[lmap name {rst s4 s2 s3 s1 cs park} {segment vss $name}]]
anilay::write_layout -name sc_integrator -gds [file join $root build gds sc_integrator.gds]
puts "layout written"
quit -noprompt
