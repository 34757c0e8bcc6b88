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

set extracted_path [file join $::test_root tests cases wake extracted.spice]
set extracted [read_text $extracted_path]
set kick_line "X14 ibias kickn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=3"
set kick_bench [read_text [file join $::test_root study wake kick.sp]]

case netlist_read {
    expect {[read_netlist $extracted_path] eq $extracted} "netlist text changed"
}

case netlist_missing_or_garbled {
    expect_error {read_netlist [file join $scratch nokit.spice]} "*nokit.spice is missing or unreadable*"
    expect_error {read_netlist $scratch} "*is missing or unreadable*"
    write_text [file join $scratch empty.spice] ""
    expect_error {read_netlist [file join $scratch empty.spice]} "*has 0 .subckt sc_integrator lines, want one*"
    write_text [file join $scratch swapped.spice] [string map {"pd ibias out" "pd out ibias"} $extracted]
    expect_error {read_netlist [file join $scratch swapped.spice]} "*has ports 'vdd vss vin vcm phi1 phi2 rst pd out ibias'*"
}

# the option fails before any deck is written
case netlist_option_missing_file {
    set rundir [file join $scratch option_run]
    expect_error {cases_main [list $rundir -netlist [file join $scratch nokit.spice]]} "*missing or unreadable*"
    expect {![file exists $rundir]} "run folder made"
}

case kick_device_found_and_removed {
    lassign [kick_device $extracted] line name drain model
    expect {$line eq $kick_line} "found '$line'"
    expect {$name eq "X14" && $drain eq "ibias" && $model eq "sky130_fd_pr__pfet_g5v0d10v5"} "$name $drain $model"
    set text [netlist_without_kick $extracted]
    set removed [lmap old [split $extracted \n] new [split $text \n] {expr {$old eq $new ? [continue] : [list $old $new]}}]
    expect {$removed eq [list [list $kick_line {* kick removed for the study}]]} "changed: $removed"
}

case kick_device_none {
    set text [string map [list $kick_line "* no kick"] $extracted]
    expect_error {kick_device $text} "*has 0 transistors with ibias on drain or source and kickn on gate*"
    expect_error {netlist_without_kick $text} "*has 0 transistors*"
    expect_error {netlist_without_kick [netlist_without_kick $extracted]} "*has 0 transistors*"
}

case kick_device_two {
    set second "X99 vdd kickn ibias vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=3"
    set text [string map [list ".ends" "$second\n.ends"] $extracted]
    expect_error {kick_device $text} "*has 2 transistors with ibias on drain or source and kickn on gate*"
    expect_error {netlist_without_kick $text} "*has 2 transistors*"
}

case kick_probe_moved {
    set text [kick_probe $kick_bench $extracted]
    expect {[string first {let kick = @m.xdut.x14.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6} $text] >= 0} "probe not moved"
    expect {[string first xmkick $text] < 0} "xmkick left"
}

# ibias on the source reads the kick as a negative drain current
case kick_probe_on_source {
    set text [kick_probe $kick_bench [string map [list "X14 ibias kickn vdd" "X14 vdd kickn ibias"] $extracted]]
    expect {[string first {@m.xdut.x14.msky130_fd_pr__pfet_g5v0d10v5[id]*(-1e6)} $text] >= 0} "sign not turned"
    expect_error {kick_probe "no probe\n" $extracted} "*the kick bench has no probe*"
}

file delete -force $scratch
finish
