source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases slew]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] slew_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {slew_vus slew_t20_us slew_t60_us}

# Runs a case deck the way signoff does, with $ROOT replaced by the project
# root, and returns the exit status, every printed figure and the output.
proc run_deck {name} {
    global cases scratch
    set channel [open [file join $cases $name.sp]]
    set text [read $channel]
    close $channel
    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list {$ROOT} $::test_root {$WORK} $scratch] $text]
    close $channel
    set status [catch {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$scratch ngspice -b $deck < /dev/null 2>@1
    } output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures $output]
}

proc expect_failure {name message} {
    lassign [run_deck $name] status figures output
    expect {$status != 0} "$name: ngspice exited with status 0"
    expect {[dict size $figures] == 0} "$name: printed [dict keys $figures]"
    expect {[string match "*slew.sp: error: $message*" $output]} "$name: no error '$message'"
}

# exactly the three figures, the slew rate within a share of its value
proc expect_slew {name vus share t20_us t60_us} {
    lassign [run_deck $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq [lsort $::figure_names]} "$name: printed [dict keys $figures]"
    expect_near [dict get $figures slew_vus] $vus [expr {$share*$vus}] "$name: slew_vus"
    expect_near [dict get $figures slew_t20_us] $t20_us 1e-4 "$name: slew_t20_us"
    expect_near [dict get $figures slew_t60_us] $t60_us 1e-4 "$name: slew_t60_us"
}

# The ramp leaves 1.0 V at 100 ns and reaches 2.0 V at 500 ns, so it passes
# 1.2 V at 180 ns and 1.6 V at 340 ns.
case rising_ramp {
    expect_slew rise 2.5 0.005 0.18 0.34
}
case falling_ramp {
    expect_slew fall 2.5 0.005 0.18 0.34
}

# Half the slope takes 800 ns, passing 1.2 V at 260 ns and 1.6 V at 580 ns.
case half_slope {
    expect_slew half 1.25 0.005 0.26 0.58
}

# The ramp ends at 1.7 V (70%) at 380 ns, where the tail takes over with the
# same slope (0.3 V / 120 ns), so both levels still fall on the ramp.
case ramp_then_tail {
    expect_slew ramp_tail 2.5 0.02 0.18 0.34
}

# Between 10% and 90% the upper level falls on the tail, at
# 380 + 120 ln 3 = 511.83 ns, so 0.8 V / 371.83 ns = 2.1515 V/us.
case levels_from_settings {
    expect_slew tail_levels 2.1515 0.001 0.14 0.51183
}

# The output passes both levels on the first ramp, drops back to 1.1 V and
# passes them again at 444.4 ns and 622.2 ns on a ramp of 2.25 V/us. The
# first crossings give 2.5 V/us and the last would give 2.25 V/us.
case first_crossings {
    expect_slew first_crossing 2.5 0.005 0.18 0.34
}

# The excursion counts from 1.0 V at slew_from, before the output dips to
# 0.9 V at 120 ns. From there it ramps at 2.5 V/us, passing 1.2 V at 240 ns
# and 1.6 V at 400 ns.
case wrong_way_start {
    expect_slew wrong_way 2.5 0.005 0.24 0.4
}

# 1.01 mV over 400 ns is 2.525 mV/us.
case excursion_just_over_least {
    expect_slew just_over 0.002525 0.005 0.18 0.34
}
case excursion_just_under_least {
    expect_failure just_under "the output moves by * mV from slew_from to slew_to, less than 1 mV"
}
case no_excursion {
    expect_failure flat "the output moves by 0 mV from slew_from to slew_to, less than 1 mV"
}

case window_at_run_end {
    expect_slew at_end 2.5 0.005 0.18 0.34
}
case window_past_run_end {
    expect_failure past_end "the window from 5E-08 s to 1.001E-06 s is not within the run from 0 s to 1E-06 s"
}
case window_before_run_start {
    expect_failure before_start "the window from * s to * s is not within the run"
}
case window_reversed {
    expect_failure reversed "slew_from (* s) is not before slew_to (* s)"
}
case window_empty {
    expect_failure empty_window "slew_from (* s) is not before slew_to (* s)"
}
case no_window_start {
    expect_failure no_from "no window start slew_from"
}
case no_window_end {
    expect_failure no_to "no window end slew_to"
}
case window_start_not_a_number {
    expect_failure garbled_from "the window from -1 s to * s is not within the run"
}
case levels_swapped {
    expect_failure swapped_levels "the levels slew_low (0.6) and slew_high (0.2) do not satisfy 0 < slew_low < slew_high < 1"
}
case level_not_a_number {
    expect_failure garbled_level "the levels slew_low (0.2) and slew_high (-1) do not satisfy"
}

case no_output {
    expect_failure no_out "no vector slew_out over the transient"
}
case output_of_another_length {
    expect_failure short_out "no vector slew_out over the transient"
}
case no_transient {
    expect_failure no_tran "no transient in plot"
}

# A waveform of numbers always crosses both levels between the window's
# ends, so samples that are not numbers are what is left to miss them.
case output_not_a_number {
    expect_failure nan_middle "slew_out is not a number at * s"
}
case window_end_not_a_number {
    expect_failure nan_end "slew_out is not a number at slew_from or slew_to"
}

file delete -force $scratch
finish
