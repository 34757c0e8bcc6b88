namespace eval caparray_ratio {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ports {cin_top cin_bottom cout_top cout_bottom cs_top cs_bottom dummy}
    variable figures {
        cout_cin_ratio cin_ff cout_ff cs_ff cin_reverse_ff cout_reverse_ff cs_reverse_ff
        cin_top_rest_ff cin_bottom_rest_ff cout_top_rest_ff cout_bottom_rest_ff cs_top_rest_ff cs_bottom_rest_ff
        cout_top_to_cin_bottom_ff cout_top_to_cs_top_ff cout_top_to_cin_top_ff
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?(f|p|n|u|m|k|meg|g|t)?$}
}

proc caparray_ratio::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The netlist must hold .subckt caparray with the array's ports, MiM units
# and capacitors only. Its one node that is not a port is the substrate, which
# may be tied to ground by resistors.
proc caparray_ratio::read_netlist {path} {
    variable ports
    variable number
    set lines {}
    set index 0
    foreach line [split [read_text $path] \n] {
        incr index
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $index $line]
        }
    }

    set header {}
    set body {}
    set inside 0
    set ended 0
    set nodes {}
    set ties {}
    foreach entry $lines {
        lassign $entry index line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$line eq "" || [string index [string trim $line] 0] eq "*"} continue
        if {$first eq ".subckt" && !$inside && $header eq {}} {
            if {[lindex $words 1] ne "caparray"} {
                error "$path:$index: the netlist is of [lindex $words 1], not caparray"
            }
            set header [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends" && $inside} {
            set inside 0
            set ended 1
            continue
        }
        if {$first eq ".end" && !$inside} continue
        if {!$inside} {
            error "$path:$index: cannot parse '$line' outside .subckt caparray"
        }
        if {[string match x* $first] && [llength $words] >= 4 && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            set sizes [lrange $words 4 end]
            set keys [lsort [lmap size $sizes {lindex [split $size =] 0}]]
            set good [expr {$keys eq {l w}}]
            foreach size $sizes {
                if {![regexp -nocase $number [lindex [split $size =] 1]]} {
                    set good 0
                }
            }
            if {!$good} {
                error "$path:$index: cannot parse '$line', a MiM unit wants w= and l= only"
            }
        } elseif {[string match c* $first] && [llength $words] == 4} {
            if {![regexp -nocase $number [lindex $words 3]]} {
                error "$path:$index: cannot parse the capacitance in '$line'"
            }
        } elseif {[string match r* $first] && [llength $words] == 4 && [lindex $words 2] eq "0"
                && [regexp -nocase $number [lindex $words 3]]} {
            lappend ties [list $index [lindex $words 1]]
            lappend body $line
            continue
        } else {
            error "$path:$index: cannot parse '$line', a capacitance-only netlist holds MiM units and capacitors"
        }
        lappend nodes {*}[lrange $words 1 2]
        lappend body $line
    }
    if {$header eq {}} {
        error "$path: no .subckt caparray"
    }
    if {!$ended} {
        error "$path: .subckt caparray has no .ends"
    }
    if {![llength $body]} {
        error "$path: .subckt caparray is empty"
    }
    foreach port $ports {
        if {$port ni $header} {
            error "$path: .subckt caparray has no port $port"
        }
    }
    set inner [lsort -unique [lmap node $nodes {
        if {$node in $header || $node in {0 gnd}} continue
        set node
    }]]
    if {[llength $inner] > 1} {
        error "$path: nodes [join $inner {, }] are not ports, and only the substrate may be"
    }
    set substrate [expr {[llength $inner] ? [lindex $inner 0] : "substrate_unused"}]

    # signoff ties the substrate to ground through resistors, which are the only ones allowed
    foreach tie $ties {
        lassign $tie index node
        if {$node ne $substrate} {
            error "$path:$index: a resistor from $node to ground, where only the substrate may be tied"
        }
    }
    return [list $header $substrate $body]
}

# Runs the deck in WORK on the netlist and returns the figures as a dict.
proc caparray_ratio::measure {netlist work} {
    variable root
    variable ports
    variable figures
    lassign [read_netlist $netlist] header substrate body
    file mkdir $work

    set channel [open [file join $work dut.spice] w]
    puts $channel "* [file normalize $netlist], ports in the deck's order"
    puts $channel ".subckt caparray $ports $substrate"
    puts $channel [join $body \n]
    puts $channel ".ends caparray"
    close $channel
    set channel [open [file join $work models.spice] w]
    if {[regexp {sky130_fd_pr__} [join $body \n]]} {
        puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    } else {
        puts $channel "* no kit device in the netlist"
    }
    close $channel
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $channel
    set deck [file join $work caparray_ratio.sp]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list {$WORK} $work] [read_text [file join $root benches caparray_ratio.sp]]]
    close $channel

    set status [catch {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$work ngspice -b $deck < /dev/null 2>@1
    } output]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|singular matrix|timestep too small|unknown subckt|could not find} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && $name in $figures} {
            if {![string is double -strict $value]} {
                error "ngspice printed $name = $value"
            }
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
    }

    # the matrix of a passive network is symmetric, and each capacitor must be there
    foreach capacitor {cin cout cs} {
        set forward [dict get $found ${capacitor}_ff]
        set reverse [dict get $found ${capacitor}_reverse_ff]
        if {$forward <= 0} {
            error "$capacitor is $forward fF between its plates"
        }
        if {abs($forward - $reverse) > 1e-6 * $forward} {
            error "$capacitor is $forward fF from its top and $reverse fF from its bottom"
        }
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/caparray_ratio.tcl NETLIST \[WORK_FOLDER\]"
        exit 2
    }
    set work [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $caparray_ratio::root build caparray_ratio]}]
    if {[catch {caparray_ratio::measure [lindex $argv 0] [file normalize $work]} found]} {
        puts stderr "caparray_ratio: $found"
        exit 1
    }
    foreach name $caparray_ratio::figures {
        if {[string match *_reverse_ff $name]} continue
        puts [format "%s = %.6g" $name [dict get $found $name]]
    }
}
