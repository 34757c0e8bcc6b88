source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root benches caparray_ratio.tcl]

set cases [file join $::test_root tests cases caparray ratio]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] caparray_ratio_[pid]]
file mkdir $scratch
set count 0

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc measure {netlist} {
    global scratch count
    return [caparray_ratio::measure $netlist [file join $scratch run[incr count]]]
}

# a copy of ideal.spice with one edit
proc variant {from to} {
    global cases scratch count
    set text [read_text [file join $cases ideal.spice]]
    if {[string first $from $text] < 0} {
        error "test set-up: '$from' is not in ideal.spice"
    }
    set path [file join $scratch variant[incr count].spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

proc expect_figures {found want} {
    dict for {name value} $want {
        expect_near [dict get $found $name] $value [expr {1e-6 * max(1.0, abs($value))}] $name
    }
}

# known capacitors: each plate's rest is the couplings that the netlist adds to it
set ideal {
    cout_cin_ratio 4.0 cin_ff 1000 cout_ff 4000 cs_ff 500
    cin_top_rest_ff 10 cin_bottom_rest_ff 0.3 cout_top_rest_ff 5.3 cout_bottom_rest_ff 20
    cs_top_rest_ff 5 cs_bottom_rest_ff 2.5
    cout_top_to_cin_bottom_ff 0.3 cout_top_to_cs_top_ff 5 cout_top_to_cin_top_ff 0
}

case ideal {
    expect_figures [measure [file join $cases ideal.spice]] $ideal
}
case ports_in_another_order {
    expect_figures [measure [file join $cases reordered.spice]] $ideal
}
case swapped_capacitors {
    set found [measure [file join $cases swapped.spice]]
    expect_figures $found {cout_cin_ratio 0.25 cin_ff 4000 cout_ff 1000}
}

# kit units of 11 um: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um), the combined
# model's area and its edge growth, is 248.645 fF
case kit_units {
    set found [measure [file join $cases units.spice]]
    expect_near [dict get $found cin_ff] 248.645 0.01 "cin_ff"
    expect_near [dict get $found cout_ff] 497.29 0.02 "cout_ff"
    expect_near [dict get $found cout_cin_ratio] 2.0 1e-6 "cout_cin_ratio"
}

# The extracted array against the hand calculation from params.tcl. The
# wiring adds about 3 fF a unit, so a 3% band on each capacitor and 1% on the
# ratio holds the run and still catches a factor of 2 or swapped capacitors.
case extracted_against_hand {
    set status [catch {
        exec signoff extract [file join $::test_root signoff sc_integrator.toml] caparray 2>@1
    } output]
    expect {$status == 0} "signoff extract failed: [lindex [split $output \n] end]"
    set child [interp create -safe]
    $child eval [read_text [file join $::test_root blocks caparray params.tcl]]
    set params [$child eval {set params}]
    interp delete $child
    set hand [dict create]
    foreach capacitor {cin cout cs} {
        set w [dict get $params $capacitor w]
        set l [dict get $params $capacitor l]
        set area [expr {2.0 * $w * $l}]
        set edge [expr {0.15 * 2 * ($w + $l) + 2.0 * 0.15 * 0.15}]
        dict set hand $capacitor [expr {[dict get $params $capacitor units] * ($area + $edge)}]
    }
    set found [measure [file join $::test_root build extracted caparray.spice]]
    foreach capacitor {cin cout cs} {
        set want [dict get $hand $capacitor]
        expect_near [dict get $found ${capacitor}_ff] $want [expr {0.03 * $want}] "${capacitor}_ff"
    }
    set want [expr {[dict get $hand cout] / [dict get $hand cin]}]
    expect_near [dict get $found cout_cin_ratio] $want [expr {0.01 * $want}] "cout_cin_ratio"
}

# missing and garbled netlists

case missing_netlist {
    expect_error {measure [file join $scratch none.spice]} "no file *none.spice"
}
case empty_netlist {
    set path [file join $scratch empty.spice]
    close [open $path w]
    expect_error {measure $path} "*no .subckt caparray"
}
case garbled_value {
    expect_error {measure [variant "Cw1 cout_top cin_bottom 0.3f" "Cw1 cout_top cin_bottom 0.3q"]} "*cannot parse the capacitance*0.3q*"
}
case garbled_line {
    expect_error {measure [variant "Cw2 cout_bottom dummy 20f" "Cw2 cout_bottom dummy"]} "*cannot parse 'Cw2 cout_bottom dummy'*"
}
case unknown_element {
    expect_error {measure [variant "Cw2 cout_bottom" "Lw2 cout_bottom"]} "*cannot parse 'Lw2*"
}
case wiring_resistor {
    expect_error {measure [variant "Cw1 cout_top cin_bottom 0.3f" "Rw1 cout_top 0 0.3"]} "*resistor from cout_top to ground*"
}
case unit_with_multiplier {
    expect_error {measure [variant "Cin cin_top cin_bottom 1p" "XCin cin_top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=2"]} \
        "*a MiM unit wants w= and l= only"
}
case port_missing {
    expect_error {measure [variant "cout_top cout_bottom cs_top" "cout_bottom cs_top"]} "*has no port cout_top"
}
case another_cell {
    expect_error {measure [variant ".subckt caparray" ".subckt ota"]} "*the netlist is of ota, not caparray"
}
case no_ends {
    expect_error {measure [variant ".ends caparray" ""]} "*has no .ends"
}
case two_inner_nodes {
    expect_error {measure [variant "Cw2 cout_bottom dummy 20f" "Cw2 cout_bottom stray 20f"]} "*nodes * are not ports*"
}
case capacitor_missing {
    expect_error {measure [variant "Cs cs_top cs_bottom 0.5p" "Cs cs_top dummy 0.5p"]} "*cs is 0* fF between its plates"
}

# the command line
case command_prints_figures {
    set output [exec tclsh [file join $::test_root benches caparray_ratio.tcl] [file join $cases ideal.spice] \
        [file join $scratch command] 2>@1]
    expect {[string match "cout_cin_ratio = 4\n*" $output]} "output: $output"
    expect {[llength [regexp -all -inline -line {^\w+ = \S+$} $output]] == 13} "output: $output"
}
case command_fails {
    set status [catch {exec tclsh [file join $::test_root benches caparray_ratio.tcl] [file join $scratch none.spice] \
        [file join $scratch command] 2>@1} output]
    expect {$status == 1} "exit without an error"
    expect {[string match "caparray_ratio: no file*" $output]} "output: $output"
}

file delete -force $scratch
finish
