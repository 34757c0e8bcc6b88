source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases guard_rings]
set check [file join $::test_root checks guard_rings.py]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] guard_rings_[pid]]

if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    puts "fail setup: PYTHON_EXE is not set, it must name a python with the klayout module"
    finish
}
set python $::env(PYTHON_EXE)

# the test layouts are drawn afresh for every run
file mkdir $scratch
if {[catch {exec $python [file join $cases make_cases.py] $scratch 2>@1} message]} {
    puts "fail setup: make_cases.py failed: [lindex [split $message \n] 0]"
    file delete -force $scratch
    finish
}

# Runs the check on a generated layout with the given schematics of the case
# folder and returns its exit status and output.
proc run_check {gds top args} {
    set command [list $::python $::check $gds --top $top]
    foreach schematic $args {
        if {[file pathtype $schematic] eq "relative"} {
            set schematic [file join $::cases $schematic]
        }
        lappend command --schematic $schematic
    }
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc layout {name} {
    return [file join $::scratch $name.gds]
}

proc expect_pass {top summary {schematics {cases.spice fingers.spice}}} {
    lassign [run_check [layout $top] $top {*}$schematics] status output
    expect {$status == 0} "exit status $status: $output"
    expect {$output eq "$top: $summary"} "output '$output'"
}

# the message must be a whole line of the output, which ends in a failure
proc expect_fail {gds top message {schematics {cases.spice fingers.spice}}} {
    lassign [run_check $gds $top {*}$schematics] status output
    expect {$status != 0} "exit status 0: $output"
    expect {[lsearch -exact [split $output \n] "$top: $message"] >= 0} "no line '$top: $message' in '$output'"
}

# closed rings
case closed_nfet {
    expect_pass closed_nfet "1 transistor in rings, 0 MiM units, schematic 1 and 0"
}
case closed_pfet {
    expect_pass closed_pfet "1 transistor in rings, 0 MiM units, schematic 1 and 0"
}
case neck_one_grid {
    expect_pass neck "1 transistor in rings, 0 MiM units, schematic 1 and 0"
}
case neck_one_grid_pfet {
    expect_pass neck_pfet "1 transistor in rings, 0 MiM units, schematic 1 and 0"
}
case abutting {
    expect_pass abutting "2 transistors in rings, 0 MiM units, schematic 2 and 0"
}

# open rings
case tap_gap {
    expect_fail [layout tap_gap] tap_gap "nfet at (0.750, 0.500) um: its p+ tap ring is open"
}
case tap_gap_pfet {
    expect_fail [layout tap_gap_pfet] tap_gap_pfet "pfet at (0.750, 0.500) um: its n+ tap ring is open"
}
case strap_gap {
    expect_fail [layout strap_gap] strap_gap \
        "nfet at (0.750, 0.500) um: the metal1 strap of its p+ tap ring is open"
}
case abutting_gap {
    lassign [run_check [layout abutting_gap] abutting_gap cases.spice fingers.spice] status output
    expect {$status != 0} "exit status 0"
    expect {[lindex [split $output \n] 0] eq "abutting_gap: nfet at (3.460, 0.500) um: its p+ tap ring is open"} \
        "output '$output'"
    expect {[llength [split $output \n]] == 2} "more than the second finger reported: $output"
}

# rings missing or of the wrong type
case no_ring {
    expect_fail [layout no_ring] no_ring "nfet at (0.750, 0.500) um: it lies outside any tap ring"
}
case nfet_in_n_ring {
    expect_fail [layout wrong_nfet] wrong_nfet \
        "nfet at (0.750, 0.500) um: it lies in an n+ tap ring, a ring of the wrong type"
}
case pfet_in_p_ring {
    expect_fail [layout wrong_pfet] wrong_pfet \
        "pfet at (0.750, 0.500) um: it lies in a p+ tap ring, a ring of the wrong type"
}

# hierarchy
case device_in_subcell {
    expect_pass hier_ring_top "1 transistor in rings, 0 MiM units, schematic 1 and 0"
}
case ring_in_sibling {
    expect_pass hier_siblings "2 transistors in rings, 0 MiM units, schematic 2 and 0"
}
case array_finger_outside {
    expect_fail [layout hier_outside] hier_outside "pfet at (8.750, 5.500) um: it lies outside any tap ring"
}
case undefined_subcell {
    expect_fail [layout undefined_subcell] undefined_subcell \
        "cell gone is referenced but not defined in [layout undefined_subcell]"
}

# counting
case count_equal {
    expect_pass two_fingers "2 transistors in rings, 0 MiM units, schematic 2 and 0"
}
case schematic_one_more {
    expect_fail [layout two_fingers] two_fingers \
        "the layout has 2 transistors and 0 MiM units, the schematic 3 and 0" more.spice
}
case schematic_one_fewer {
    expect_fail [layout two_fingers] two_fingers \
        "the layout has 2 transistors and 0 MiM units, the schematic 1 and 0" fewer.spice
}
case shorted_dummy {
    expect_pass dummies \
        "2 transistors in rings, 0 MiM units, schematic 2 and 0 (1 shorted dummy not counted)"
}
case shorted_dummy_listed {
    expect_pass dummies \
        "2 transistors in rings, 0 MiM units, schematic 2 and 0 (1 shorted dummy not counted)" \
        {dummies_listed.spice fingers.spice}
}
case zero_count {
    expect_fail [layout empty_ring] empty_ring "no transistor and no MiM unit in the layout"
}
case mim_only {
    expect_pass mim_units "0 transistors in rings, 4 MiM units, schematic 0 and 4"
}
case mim_shorted_listed {
    expect_fail [layout mim_units] mim_units \
        "the layout has 0 transistors and 4 MiM units, the schematic 0 and 5" mim_five.spice
}

case gate_without_drain {
    expect_fail [layout one_sided_gate] one_sided_gate \
        "1 gate on diffusion but 0 transistors extracted, so a gate lacks a source or a drain"
}
case capm_without_plate {
    expect_fail [layout capm_alone] capm_alone "2 capm polygons but 1 MiM unit extracted, so a capm lacks its metal3 plate"
}

# layout files
case garbled_gds {
    set path [layout garbled]
    expect_fail $path garbled "GDS $path cannot be read (Stream has unknown format: $path)"
}
case truncated_gds {
    lassign [run_check [layout truncated] closed_nfet cases.spice] status output
    expect {$status != 0} "exit status 0"
    expect {[string match "closed_nfet: GDS [layout truncated] cannot be read (Unexpected end-of-file*" $output]} \
        "output '$output'"
}
case missing_gds {
    expect_fail [layout nosuch] closed_nfet "GDS [layout nosuch] is missing"
}
case unknown_top {
    expect_fail [layout closed_nfet] nosuch "no cell nosuch in [layout closed_nfet]"
}

# schematic files
case missing_schematic {
    set path [file join $cases nosuch.spice]
    expect_fail [layout closed_nfet] closed_nfet "schematic $path is missing" [list $path]
}
case garbled_schematic {
    set path [file join $scratch garbled.spice]
    expect_fail [layout closed_nfet] closed_nfet "schematic $path cannot be read (not text)" [list $path]
}
case no_top_subcircuit {
    set path [file join $cases other_cell.spice]
    expect_fail [layout closed_nfet] closed_nfet "no subcircuit closed_nfet in $path" [list $path]
}
case undefined_parameter {
    set path [file join $cases undefined_param.spice]
    expect_fail [layout closed_nfet] closed_nfet "$path line 4: parameter finger_nf is not defined" [list $path]
}
case half_finger {
    set path [file join $cases half_finger.spice]
    expect_fail [layout closed_nfet] closed_nfet \
        "$path line 5: nf={finger_nf} is not a positive whole number" [list $path]
}
case open_brace {
    set path [file join $cases open_brace.spice]
    expect_fail [layout closed_nfet] closed_nfet "$path line 5: \} is missing at the end of the line" [list $path]
}
case unknown_model {
    set path [file join $cases unknown_model.spice]
    expect_fail [layout closed_nfet] closed_nfet \
        "$path line 4: nokit_nfet is neither a counted kit device nor a subcircuit of the schematic" [list $path]
}
case ideal_element {
    set path [file join $cases ideal_element.spice]
    expect_fail [layout closed_nfet] closed_nfet "$path line 5: element r1 is not read by the ring check" [list $path]
}
case no_ends {
    set path [file join $cases no_ends.spice]
    expect_fail [layout closed_nfet] closed_nfet "$path line 3: .subckt closed_nfet has no .ends" [list $path]
}

file delete -force $scratch
finish
