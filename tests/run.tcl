set root [file normalize [file join [file dirname [info script]] ..]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set misses [dict create]
set listing [file join $root tests misses]
if {[file exists $listing]} {
    set channel [open $listing]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

# magic sources only files that end in .tcl, so every file is fed as a source command
proc run_file {command file} {
    set status 0
    if {[catch {exec -ignorestderr timeout 1200 {*}$command << "source [list $file]\n" 2>@1} output options]} {
        set status 1
    }
    return [list $status $output]
}

set passed 0
set failed 0
set unlisted 0
set seen [dict create]

# tests under tclsh and under magic in batch mode
set suites [list \
    tcl [list tclsh] \
    magic [list magic -dnull -noconsole -rcfile $rcfile]]
foreach {folder command} $suites {
    foreach file [lsort [glob -nocomplain -directory [file join $root tests $folder] *.test]] {
        set suite [file rootname [file tail $file]]
        lassign [run_file $command $file] status output
        set count 0
        foreach line [split $output \n] {
            if {[regexp {^(pass|fail) (\S+?):?( (.*))?$} $line -> verdict name -> reason]} {
                set name $suite.$name
                incr count
                dict set seen $name 1
                if {$verdict eq "pass"} {
                    incr passed
                } elseif {[dict exists $misses $name]} {
                    incr failed
                    puts "miss $name: $reason (listed: [dict get $misses $name])"
                } else {
                    incr failed
                    incr unlisted
                    puts "FAIL $name: $reason"
                }
            }
        }
        if {![string match "*\nend of tests*" "\n$output"]} {
            set status 1
        }
        if {$status != 0 || $count == 0} {
            incr failed
            incr unlisted
            set tail [lrange [split [string trim $output] \n] end-5 end]
            puts "FAIL $suite: the test file ended with status $status after $count cases"
            foreach line $tail { puts "    $line" }
        }
    }
}

foreach name [dict keys $misses] {
    if {![dict exists $seen $name]} {
        incr unlisted
        puts "FAIL $name: listed in tests/misses but no such case ran"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
