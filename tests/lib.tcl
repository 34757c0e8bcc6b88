set ::test_root [file normalize [file join [file dirname [info script]] ..]]

proc case {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts "fail $name: [lindex [split $message \n] 0]"
    } else {
        puts "pass $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc expect_near {value want tolerance message} {
    if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
        error "$message: got $value, want $want within $tolerance"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, want one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc finish {} {
    puts "end of tests"
    if {[info commands magic::quit] ne ""} {
        magic::quit -noprompt
    }
    exit 0
}
