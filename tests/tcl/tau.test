source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases tau]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tau_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {tau_ns tau_points tau_fit_rms}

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
    expect {[string match "*tau.sp: error: $message*" $output]} "$name: no error '$message'"
}

# exactly the three figures, tau within a share of its value and the rms
# residual between two bounds
proc expect_tau {name tau_ns share points points_tolerance rms_least rms_most} {
    lassign [run_deck $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq [lsort $::figure_names]} "$name: printed [dict keys $figures]"
    expect_near [dict get $figures tau_ns] $tau_ns [expr {$share*$tau_ns}] "$name: tau_ns"
    expect_near [dict get $figures tau_points] $points $points_tolerance "$name: tau_points"
    set rms [dict get $figures tau_fit_rms]
    expect {[string is double -strict $rms] && $rms >= $rms_least && $rms <= $rms_most} \
        "$name: tau_fit_rms $rms outside $rms_least to $rms_most"
}

# With 1 ns steps the error of 0.5 V passes from 0.15 V to 1 mV between
# 37 ln(0.5/0.15) = 44.5 ns and 37 ln 500 = 229.9 ns, about 185 points.
case falling_exponential {
    expect_tau fall 37 0.01 185 2 0 1e-4
}
case rising_exponential {
    expect_tau rise 37 0.01 185 2 0 1e-4
}

# Twice the time constant spans twice the points.
case double_time_constant {
    expect_tau slow 74 0.01 370 3 0 1e-4
}

# The ramp of 0.1 V / 37 ns reaches 1.1 V at 248 ns, where the tail takes
# over with the same slope. Its last 18.5 ns, from 0.15 V to 0.1 V of error,
# fall within the band and bend the line slightly. Below 18% of the initial
# error (0.09 V) only the tail is left and the fit is exact.
case ramp_then_tail {
    expect_tau slew_tail 37 0.03 189 3 1e-3 0.05
}
case ramp_left_out_by_tau_high {
    expect_tau tail_band 37 0.001 167 3 0 1e-4
}

# A window of 8 time constants leaves the final value 0.5 V exp(-8) = 0.17 mV
# short of the asymptote, which lowers the fit by about 2.3%, and the
# residual shows it.
case window_too_short_for_the_tail {
    expect_tau short_window 36.16 0.002 180 3 0.01 0.05
}

# Five samples each nanosecond of 0.1 V exp(-k/2) give 2 ns. The smallest,
# 13.53 mV, is 2.7% of the initial 0.5 V.
case five_points {
    expect_tau five 2 0.001 5 0 0 1e-5
}
case four_points {
    expect_failure four "only 4 points of the window lie within the band of the fit, 5 or more are needed"
}
case tau_low_just_under_the_fifth {
    expect_tau low_inside 2 0.001 5 0 0 1e-5
}
case tau_low_just_over_the_fifth {
    expect_failure low_outside "only 4 points of the window lie within the band of the fit, 5 or more are needed"
}

case initial_error_just_over_least {
    expect_tau just_over 37 0.01 185 2 0 1e-4
}
case initial_error_just_under_least {
    expect_failure just_under "the output at tau_from is 0.99 mV from its value at tau_to, less than 1 mV"
}
case no_error {
    expect_failure flat "the output at tau_from is 0 mV from its value at tau_to, less than 1 mV"
}

# The error drops to 5 mV, then grows to 100 mV over 800 ns before it
# vanishes in 0.1 ns.
case error_that_grows {
    expect_failure rising_error "the error does not fall within the band of the fit (slope * per ns)"
}

case tau_high_at_whole_error {
    expect_tau high_one 37 0.01 230 2 0 1e-4
}
case tau_high_over_whole_error {
    expect_failure high_over "the band tau_low (0.002) to tau_high (1.01) does not satisfy 0 < tau_low < tau_high <= 1"
}
case band_swapped {
    expect_failure swapped_band "the band tau_low (0.3) to tau_high (0.002) does not satisfy"
}
case band_not_a_number {
    expect_failure garbled_band "the band tau_low (-1) to tau_high (0.3) does not satisfy"
}

case window_at_run_end {
    expect_tau at_end 37 0.01 185 2 0 1e-4
}
case window_past_run_end {
    expect_failure past_end "the window from 1E-07 s to 2.001E-06 s is not within the run from 0 s to 2E-06 s"
}
case window_before_run_start {
    expect_failure before_start "the window from -1E-09 s to * s is not within the run"
}
case window_reversed {
    expect_failure reversed "tau_from (2E-06 s) is not before tau_to (1E-07 s)"
}
case window_empty {
    expect_failure empty_window "tau_from (5E-07 s) is not before tau_to (5E-07 s)"
}
case no_window_start {
    expect_failure no_from "no window start tau_from"
}
case no_window_end {
    expect_failure no_to "no window end tau_to"
}
case window_start_not_a_number {
    expect_failure garbled_from "the window from -1 s to * s is not within the run"
}

case no_output {
    expect_failure no_out "no vector tau_out over the transient"
}
case output_of_another_length {
    expect_failure short_out "no vector tau_out over the transient"
}
case no_transient {
    expect_failure no_tran "no transient in plot"
}
case output_not_a_number {
    expect_failure nan_middle "tau_out is not a number at * s"
}
case window_end_not_a_number {
    expect_failure nan_end "tau_out is not a number at tau_from or tau_to"
}

file delete -force $scratch
finish
