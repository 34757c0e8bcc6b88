source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study wake cases.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wake_cases_[pid]]
file mkdir $scratch
set bench [read_text [file join $::test_root benches integrator_wake.sp]]
set schematic [read_text [file join $::test_root blocks sc_integrator sc_integrator.spice]]

case param_set {
    set text [set_param $bench ref_delay 450n]
    expect {[regexp -line {^\.param ref_delay=450n line_cap=0\.5p$} $text]} "ref_delay not set"
    set text [set_param $bench line_cap 2p]
    expect {[regexp -line {^\.param ref_delay=200n line_cap=2p$} $text]} "line_cap not set"
    set text [set_param $bench release {{down}}]
    expect {[regexp -line "^\\.param release=\\{down\\}$" $text]} "release not set"
}

case param_missing_or_twice {
    expect_error {set_param $bench nokit_delay 1n} "*no single .param nokit_delay*"
    expect_error {set_param ".param a=1\n.param a=2\n" a 3} "*no single .param a*"
}

case kick_removed {
    set text [without_kick $schematic]
    expect {![regexp -line {^XMkick } $text]} "kick still there"
    expect {[llength [split $text \n]] == [llength [split $schematic \n]]} "lines lost"
    expect_error {without_kick $text} "*no single XMkick line*"
}

case accepted_at_the_row {
    expect {[accepted 2.0 0]} "2.0 us refused"
    expect {![accepted 2.001 0]} "2.001 us accepted"
    expect {![accepted 1.48 1]} "an unmatched wake accepted"
}

# the sweep stops at its first miss, whichever way the figures lie
case largest_of_a_sweep {
    set ::results [dict create \
        delay_200_tt {wake_us 1.48 wake_unmatched 0} delay_300_tt {wake_us 1.48 wake_unmatched 0} \
        delay_400_tt {wake_us 2.48 wake_unmatched 0} delay_500_tt {wake_us 1.48 wake_unmatched 0} \
        delay_200_ss {wake_us 8.48 wake_unmatched 1} delay_300_ss {wake_us 1.48 wake_unmatched 0}]
    expect {[largest_accepted delay {200 300 400 500} tt] == 300} "tt sweep"
    expect {[largest_accepted delay {200 300} ss] eq "none"} "ss sweep"
    expect_error {largest_accepted delay {200 300 600} tt} "*run delay_600_tt failed or printed no wake_us*"
}

case failed_run {
    set ::results [dict create kick_tt {failed 1 kick_ua 12}]
    expect_error {result kick_tt kick_ua} "*run kick_tt failed*"
}

case wake_cells {
    set ::results [dict create a {wake_us 1.4800001 wake_unmatched 0} b {wake_us 8.48 wake_unmatched 1}]
    expect {[wake_cell a] eq "1.48"} "a: [wake_cell a]"
    expect {[wake_cell b] eq "never (8.48)"} "b: [wake_cell b]"
}

case difference_from_log {
    write_text [file join $scratch two.log] "wake.sp: transfer 1 ends at 2.99 us, 5.5 mV from the always-on sample, outside 0.1 mV\nwake.sp: transfer 2 ends at 3.99 us, 74.1 mV from the always-on sample, outside 0.1 mV\n"
    expect {[last_difference $scratch two] == 74.1} "last difference"
    write_text [file join $scratch none.log] "ngspice stopped\n"
    expect_error {last_difference $scratch none} "*run none printed no transfer lines*"
    expect_error {last_difference $scratch missing} "*"
}

file delete -force $scratch
finish
