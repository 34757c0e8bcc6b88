source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing sweep.tcl]

set cases [file join $::test_root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] integrator_benches_[pid]]
file mkdir $scratch
write_text [file join $scratch .spiceinit] $spice_init

# the integrator's schematic with the cells it places, as signoff gathers them
set cells [file join $scratch cells.spice]
set text ""
foreach block {ota tgate caparray sc_integrator} {
    append text [read_text [file join $::test_root blocks $block $block.spice]] \n
}
write_text $cells $text

set corners [dict create]
foreach corner [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] {
    dict set corners [dict get $corner name] $corner
}

proc run_deck {source name corner} {
    global cells scratch corners
    set path [file join $scratch $name.sp]
    write_text $path [deck $source "$name at $corner" [dict get $corners $corner] 0 1 $cells {} {}]
    set status [catch {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$scratch ngspice -b $path < /dev/null 2>@1
    } output]
    if {$status || [regexp -line {^Error} $output]} {
        error "ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# every named figure, printed once as a finite number
proc read_figures {output names} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} [string trim $line] -> name value] && $name in $names} {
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

# The worst transfer at tt is one of the two that start 0.5 V from vcm with
# vin 1.0 V from vcm on the same side (at 3.5 us and 9.5 us), which take out
# to an end of its range. The OTA slews over about 0.65 (vin - vcm), the
# plan's figure for a transfer from the end of the input range, at SR = I0 / CT
# with the transfer-phase load CT = CST + Cout (Cin + Ce) / (Cout + Cin + Ce),
# until the error falls to SR tau, and then settles to 0.1% of the 0.25 V step
# with tau = CT / (beta gm1), beta = Cout / (Cout + Cin + Ce). Ce is the input
# pair's gate capacitance.
case settling_against_hand_calculation {
    set op [read_figures [run_deck [file join $cases integrator_step operating_point.sp] op_tt tt] \
        {gm1_us tail_ua input_ff}]
    dict with op {}
    set cin 0.5e-12
    set cout 2e-12
    set load 0.5e-12
    set ce [expr {$input_ff * 1e-15}]
    set ct [expr {$load + $cout * ($cin + $ce) / ($cout + $cin + $ce)}]
    set beta [expr {$cout / ($cout + $cin + $ce)}]
    set slew [expr {$tail_ua * 1e-6 / $ct}]
    set tau [expr {$ct / ($beta * $gm1_us * 1e-6)}]
    set linear [expr {$slew * $tau}]
    set travel [expr {0.65 * 1.0}]
    set hand [expr {(($travel - $linear) / $slew + $tau * log($linear / (1e-3 * 0.25))) * 1e9}]

    set bench [read_figures [run_deck [file join $::test_root benches integrator_step.sp] step_tt tt] \
        {settling_ns settling_worst_us}]
    set worst [dict get $bench settling_worst_us]
    expect {abs($worst - 3.5105) < 1e-3 || abs($worst - 9.5105) < 1e-3} \
        "worst transfer at $worst us, not one from the end of the input range to the end of the output range"
    set ratio [expr {[dict get $bench settling_ns] / $hand}]
    expect {$ratio > 0.75 && $ratio < 1.33} \
        "settling [dict get $bench settling_ns] ns against [format %.1f $hand] ns by hand (ratio [format %.3f $ratio])"
}

# The bench's mean in power-down with the clocks running, against the sum of
# the drain currents of the devices that block every path from vdd to vss,
# each read from the operating point with the clocks stopped low.
case disabled_against_off_currents {
    set leakage [read_figures [run_deck [file join $cases integrator_power leakage.sp] leakage_ff_hot ff_hot] \
        {supply_na blocking_na}]
    set bench [read_figures [run_deck [file join $::test_root benches integrator_power.sp] power_ff_hot ff_hot] \
        {disabled_na}]
    set ratio [expr {[dict get $bench disabled_na] / [dict get $leakage blocking_na]}]
    expect {$ratio > 0.75 && $ratio < 1.33} \
        "disabled [dict get $bench disabled_na] nA against [dict get $leakage blocking_na] nA of off currents"
}

# pd falls with phi2 rising. rst holds Cout through that phi2 and the next
# phi1, and the first transfer is the phi2 after them, so by hand the first
# settled sample ends three half periods less one non-overlap gap after pd
# falls: 3 x 0.5 us - 20 ns = 1.48 us. The bench must agree within one phase.
case wake_against_phase_count {
    set bench [read_figures [run_deck [file join $::test_root benches integrator_wake.sp] wake_tt tt] \
        {wake_us wake_transfer wake_unmatched}]
    set hand [expr {3 * 0.5 - 0.02}]
    expect {[dict get $bench wake_unmatched] == 0} "no settled sample at tt"
    expect_near [dict get $bench wake_us] $hand 0.5 "wake at tt against the phase count"
}

file delete -force $scratch
finish
