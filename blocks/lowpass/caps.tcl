# types out the lowpass_caps subcircuit of lowpass.spice from params.tcl,
# one MiM instance for every unit

set folder [file dirname [file normalize [info script]]]
source [file join $folder .. check_params.tcl]
set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $folder params.tcl]}]
if {[catch {check_params::read_dict $path} params]} {
    puts stderr "caps.tcl: $params"
    exit 1
}

set groups {ca CA cb CB c1 C1 c5 C5 c4 C4 c6 C6 cs1 CS1 cs2 CS2}
set ports {}
foreach {group label} $groups {
    if {![dict exists $params $group units]} {
        puts stderr "caps.tcl: $path has no units for $group"
        exit 1
    }
    lappend ports ${group}_top ${group}_bottom
}

puts "* unit-capacitor array of the filter, top plates first; typed out by"
puts "* blocks/lowpass/caps.tcl from blocks/lowpass/params.tcl"
puts ""
puts ".subckt lowpass_caps [join [lrange $ports 0 7]]"
puts "+ [join [lrange $ports 8 end]] dummy"
puts ""
puts "* sizes, kept equal to blocks/lowpass/params.tcl"
foreach {group label} $groups {
    set sizes [dict get $params $group]
    puts ".param ${group}_w=[dict get $sizes w] ${group}_l=[dict get $sizes l] ${group}_units=[dict get $sizes units]"
}
foreach {group label} $groups {
    puts ""
    puts "* $label"
    for {set unit 1} {$unit <= [dict get $params $group units]} {incr unit} {
        puts "X${label}_$unit ${group}_top ${group}_bottom sky130_fd_pr__cap_mim_m3_1 w=\{${group}_w\} l=\{${group}_l\}"
    }
}
puts ""
puts ".ends lowpass_caps"
