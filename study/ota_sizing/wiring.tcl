proc usage {} {
    puts stderr "usage: tclsh study/ota_sizing/wiring.tcl NETLIST \[NET ...\]"
    exit 2
}

# a SPICE number with its scale suffix, in farads
proc farads {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnuma])?f?$} $text -> number suffix]} {
        error "cannot read the value '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# wiring of every net in fF, each capacitor counted on both of its nets
proc wiring {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set totals [dict create]
    set count 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp -nocase {^c} $line]} continue
        if {[llength $line] != 4} {
            error "cannot read the capacitor line '$line'"
        }
        lassign $line name first second value
        set value [expr {[farads $value] * 1e15}]
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        incr count
    }
    if {$count == 0} {
        error "no capacitor in $path"
    }
    return $totals
}

proc main {arguments} {
    if {[llength $arguments] < 1} usage
    set nets [lassign $arguments path]
    set totals [wiring $path]
    if {![llength $nets]} {
        set nets [lsort [dict keys $totals]]
    }
    foreach net $nets {
        if {![dict exists $totals $net]} {
            error "no capacitor on net $net in $path"
        }
        puts [format "%-10s %8.2f" $net [dict get $totals $net]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "wiring.tcl: $message"
        exit 1
    }
}
