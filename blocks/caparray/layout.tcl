set root $::env(ANILAY_ROOT)
lappend auto_path [file join $root anilay]
package require anilay
source [file join $root blocks caparray params.tcl]

file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
file delete caparray.mag

# equal square units
set size [anilay::group_value $params cin w]
foreach group {cin cout cs} {
    foreach key {w l} {
        if {[anilay::group_value $params $group $key] != $size} {
            error "caparray: units must be equal squares, $group has $key [anilay::group_value $params $group $key] um, cin has w $size um"
        }
    }
}

# buses follow this order, so the virtual ground's bus (cout_top) lies next to the dummy bus
set units {}
foreach group {cout cin cs} {
    lappend units $group [anilay::group_value $params $group units]
}
anilay::caparray -name caparray -units $units -size $size \
    -rows [dict get $array rows] -columns [dict get $array columns] \
    -spacing [dict get $array spacing] -dummies [dict get $array dummies]
load caparray
save caparray
gds write [file join $root build gds caparray.gds]
puts "layout written"
quit -noprompt
