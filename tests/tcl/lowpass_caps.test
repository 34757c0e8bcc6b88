source [file join [file dirname [info script]] .. lib.tcl]

set script [file join $::test_root blocks lowpass caps.tcl]
set cases [file join $::test_root tests cases lowpass_caps]

proc typed_out {args} {
    exec tclsh $::script {*}$args 2>@1
}

proc mim_lines {text group} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp "^X${group}_\\d+ .*sky130_fd_pr__cap_mim_m3_1" $line]} {
            incr count
        }
    }
    return $count
}

case schematic_is_typed_out {
    set channel [open [file join $::test_root blocks lowpass lowpass.spice]]
    set text [read $channel]
    close $channel
    set start [string first "* unit-capacitor array of the filter" $text]
    expect {$start > 0} "no capacitor array in lowpass.spice"
    expect {[string trimright [string range $text $start end]] eq [string trimright [typed_out]]} \
        "lowpass.spice differs from the output of caps.tcl"
}
case one_instance_a_unit {
    set text [typed_out [file join $cases three_c1.tcl]]
    expect {[mim_lines $text C1] == 3} "C1 has [mim_lines $text C1] instances"
    expect {[mim_lines $text CA] == 23} "CA has [mim_lines $text CA] instances"
    expect {[string match "*.param c1_w=11 c1_l=11 c1_units=3*" $text]} "no c1 sizes"
}
case missing_group {
    expect_error {typed_out [file join $cases no_cs2.tcl]} "*has no units for cs2*"
}
case missing_file {
    expect_error {typed_out [file join $cases none.tcl]} "*none.tcl*"
}

finish
