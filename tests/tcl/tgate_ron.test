source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing sweep.tcl]

set cases [file join $::test_root tests cases tgate_ron]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tgate_ron_[pid]]
file mkdir $scratch
write_text [file join $scratch .spiceinit] $spice_init

set bench [file join $::test_root benches tgate_ron.sp]
set schematic [file join $::test_root blocks tgate tgate.spice]
foreach corner [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] {
    if {[dict get $corner name] eq "tt"} {
        set tt $corner
    }
}
set figure_names {ron_vss_kohm ron_quarter_kohm ron_mid_kohm ron_three_quarter_kohm ron_vdd_kohm
    ron_max_kohm ron_min_kohm input_end_v}

proc run_deck {path} {
    global scratch
    set status [catch {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$scratch ngspice -b $path < /dev/null 2>@1
    } output]
    if {[regexp -line {^Error|error:} $output]} {
        set status 1
    }
    return [list $status $output]
}

# every named figure, printed once as a finite number
proc read_figures {output names} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(.*)$} [string trim $line] -> name value] && $name in $names} {
            set value [lindex $value 0]
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name is '$value', not a finite number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name in the output"
        }
    }
    return $figures
}

# the bench around a stand-in gate from tests/cases, at 3.3 V and no kit
proc stub_figures {stub} {
    global bench cases scratch figure_names
    set body [lrange [split [read_text $bench] \n] 1 end]
    set text "[file tail $stub] in the on-resistance bench\n.param vdd=3.3\n"
    append text [read_text [file join $cases $stub]] \n [join $body \n]
    set path [file join $scratch [file rootname $stub].sp]
    write_text $path $text
    lassign [run_deck $path] status output
    if {$status} {
        error "ngspice failed on $stub: [lindex [split [string trim $output] \n] end]"
    }
    return [read_figures $output $figure_names]
}

proc expect_figures {figures want} {
    dict for {name value} $want {
        expect_near [dict get $figures $name] $value [expr {1e-3 * $value}] $name
    }
}

case fixed_resistor {
    set figures [stub_figures fixed.spice]
    expect_figures $figures {ron_vss_kohm 2.5 ron_quarter_kohm 2.5 ron_mid_kohm 2.5
        ron_three_quarter_kohm 2.5 ron_vdd_kohm 2.5 ron_max_kohm 2.5 ron_min_kohm 2.5 input_end_v 3.29}
}

# 1 kOhm plus 1 kOhm per volt of input, and the same falling, so that the
# greatest and least are found at either end of the sweep
case rising_resistance {
    set figures [stub_figures rising.spice]
    expect_figures $figures {ron_vss_kohm 1.0 ron_quarter_kohm 1.8225 ron_mid_kohm 2.645
        ron_three_quarter_kohm 3.4675 ron_vdd_kohm 4.29 ron_max_kohm 4.29 ron_min_kohm 1.0}
}

case falling_resistance {
    set figures [stub_figures falling.spice]
    expect_figures $figures {ron_vss_kohm 4.3 ron_quarter_kohm 3.4775 ron_mid_kohm 2.655
        ron_three_quarter_kohm 1.8325 ron_vdd_kohm 1.01 ron_max_kohm 4.3 ron_min_kohm 1.01}
}

case missing_gate {
    expect_error {stub_figures empty.spice} "ngspice failed on empty.spice*"
}

case garbled_gate {
    expect_error {stub_figures garbled.spice} "ngspice failed on garbled.spice*"
}

# no path from a to b leaves no current to divide by
case open_gate {
    expect_error {stub_figures open.spice} "ngspice failed on open.spice*"
}

# the schematic gate at tt, once through the bench and once as the time
# constant of a 1 pF capacitor charged by 10 mV through the closed gate at vss
case schematic_against_time_constant {
    set path [file join $scratch bench_tt.sp]
    write_text $path [deck $bench "on-resistance bench at tt" $tt 0 1 $schematic {} {}]
    lassign [run_deck $path] status output
    expect {$status == 0} "bench at tt: [lindex [split [string trim $output] \n] end]"
    set ron [dict get [read_figures $output $figure_names] ron_vss_kohm]

    set path [file join $scratch charge_tt.sp]
    write_text $path [deck [file join $cases charge.sp] "charge through the gate at tt" $tt 0 1 $schematic {} {}]
    lassign [run_deck $path] status output
    expect {$status == 0} "charge at tt: [lindex [split [string trim $output] \n] end]"
    set tau [dict get [read_figures $output {tau_ns}] tau_ns]
    expect_near $ron $tau [expr {0.05 * $tau}] "bench kOhm against the time constant in ns with 1 pF"
}

file delete -force $scratch
finish
