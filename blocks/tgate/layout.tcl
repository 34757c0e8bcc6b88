set root $::env(ANILAY_ROOT)
lappend auto_path [file join $root anilay]
package require anilay

# tgate_vg draws the same gate from its own parameters
if {![info exists block]} {
    set block tgate
}
source [file join $root blocks $block params.tcl]

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete {*}[glob -nocomplain $block.mag ${block}_nfet.mag ${block}_pfet.mag]

foreach {group kind} {switch_n nfet switch_p pfet inv_n nfet inv_p pfet} {
    if {[dict get $params $group kind] ne $kind} {
        error "params: group $group must be an $kind"
    }
}
if {[dict get $params switch_n l] != [dict get $params switch_p l]
        || [dict get $params switch_n nf] != [dict get $params switch_p nf]} {
    error "params: switch_n and switch_p need one length and one finger count"
}
if {[dict get $params inv_n l] != [dict get $params inv_p l]
        || [dict get $params inv_n nf] != 1 || [dict get $params inv_p nf] != 1} {
    error "params: the inverter needs one length and one finger on each device"
}

set gate [anilay::tgate -name $block \
    -width [dict get $params switch_n w] -pfet_width [dict get $params switch_p w] \
    -length [dict get $params switch_n l] -fingers [dict get $params switch_n nf] \
    -inverter_width [dict get $params inv_n w] -inverter_pfet_width [dict get $params inv_p w] \
    -inverter_length [dict get $params inv_n l]]

foreach cell [concat [dict values [dict get $gate cells]] $block] {
    load $cell
    save $cell
}
gds write [file join $root build gds $block.gds]
puts "layout written"
quit -noprompt
