source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases settling]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] settling_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {settling_ns settling_worst_us settling_transfers settling_unsettled}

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
    expect {[string match "*settling.sp: error: $message*" $output]} "$name: no error '$message'"
}

# exactly the four figures and one line for each transfer
proc expect_settling {name settling_ns worst_us transfers unsettled} {
    lassign [run_deck $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq [lsort $::figure_names]} "$name: printed [dict keys $figures]"
    expect_near [dict get $figures settling_ns] $settling_ns 0.5 "$name: settling_ns"
    expect_near [dict get $figures settling_worst_us] $worst_us 1e-6 "$name: settling_worst_us"
    expect_near [dict get $figures settling_transfers] $transfers 0 "$name: settling_transfers"
    expect_near [dict get $figures settling_unsettled] $unsettled 0 "$name: settling_unsettled"
    set lines [regexp -all -line {^settling\.sp: transfer } $output]
    expect {$lines == $transfers} "$name: $lines transfer lines"
    set late [regexp -all -line {^settling\.sp: transfer .*, not settled within its phase, } $output]
    expect {$late == $unsettled} "$name: $late lines of transfers not settled"
}

# The clock's 50% points are at 10.5 ns and 209.5 ns, and it starts to fall
# through 99% of 3.3 V at 209.01 ns, so the window runs from 10.5 ns to
# 207.01 ns (196.51 ns) and the phase is 199 ns long.
# out = 1.5 - exp(-t/25 ns) from 10.5 ns ends the window at
# 1.5 - exp(-196.51/25) = 1.5 - 3.857e-4 V, so the step is 0.99961 V and the
# band 0.99961 mV around that value. The output leaves the band last at
# exp(-t/25 ns) = 0.99961e-3 + 0.3857e-3 = 1.3853e-3, t = 164.55 ns.
# The band around the asymptote would give 25 ln 1000 = 172.69 ns instead.
case known_time {
    expect_settling known 164.55 0.0105 1 0
}

# The output halves between 10.2 ns and 10.4 ns, inside the rising edge, then
# falls from 0.5 V with 10 ns. The step counts from 1 V, the output before the
# edge passes 10% at 10.1 ns, so the band is 1 mV and is entered for good at
# 10 ln 500 = 62.15 ns. Counted from 0.5 V at the 50% point it would be
# 10 ln 1000 = 69.08 ns.
case step_from_before_the_edge {
    expect_settling edge_share 62.15 0.0105 1 0
}

# The step is 0.8 V with a 5 ns time constant, so the band is 0.8 mV and the
# output enters it for good at 5 ln 1000 = 34.54 ns. A triangle of 0.72 mV
# from 179 ns to 181 ns stays inside. One of 0.88 mV leaves the band at
# 180 + (0.88 - 0.8)/0.88 = 180.09 ns, 169.59 ns after the 50% point.
case band_just_inside {
    expect_settling band_inside 34.54 0.0105 1 0
}
case band_just_outside {
    expect_settling band_outside 169.59 0.0105 1 0
}

# Two phases with 50% points at 10.5 ns and 210.5 ns, windows of 96.51 ns.
# The rising step of 1 V with 4 ns settles in 4 ln 1000 = 27.63 ns. The
# falling step of 1.2 V with 8 ns ends its window exp(-96.51/8) = 5.765e-6
# short of its asymptote, leaves the band last at
# exp(-t/8 ns) = 1e-3 (1 - 5.765e-6) + 5.765e-6 = 1.00576e-3, t = 55.22 ns,
# and is the worst in either order.
case worst_second {
    expect_settling rise_fall 55.22 0.2105 2 0
}
case worst_first {
    expect_settling fall_rise 55.22 0.0105 2 0
}

# The last exit of a 5 mV/ns ramp is 1e-3 of the window (0.2 ns) before its
# end, and that of a 60 ns exponential at
# 60 ln(1/(1e-3 (1 - 0.0378) + 0.0378)) = 195.0 ns, past 196.51 - 10 ns.
# Both are taken as the 199 ns phase plus 1 ns.
case ramp_never_settles {
    expect_settling ramp 200.0 0.0105 1 1
}
case slow_never_settles {
    expect_settling slow 200.0 0.0105 1 1
}

# A 5 mV jump (5 times the band) at 208.5 ns falls between the window's end at
# 207.01 ns and the 50% fall at 209.5 ns, so the step of 1 V with 5 ns still
# settles in 5 ln 1000 = 34.54 ns.
case injection_at_phase_end {
    expect_settling injection 34.54 0.0105 1 0
}

# With settle_from at 100 ns the rising step with 8 ns (55.22 ns) is left out
# and the falling step with 4 ns settles in 4 ln 1000 = 27.63 ns.
case settle_from {
    expect_settling from 27.63 0.2105 1 0
}

case no_output {
    expect_failure no_out "no vector settle_out over the transient"
}
case no_clock {
    expect_failure no_clock "no vector settle_clock over the transient"
}
case no_high_level {
    expect_failure no_high "no clock high level settle_high"
}
case zero_high_level {
    expect_failure zero_high "the clock high level settle_high is not positive"
}
case no_transient {
    expect_failure no_tran "no transient in plot"
}
case clock_never_rises {
    expect_failure never_rises "no whole phase of the clock after settle_from"
}
case phase_without_end {
    expect_failure no_end "the phase at * has no end in the waveform"
}
case clock_below_top {
    expect_failure low_clock "the clock falls at point * without reaching 99% of settle_high"
}
case phase_too_short {
    expect_failure short_phase "the phase at * is too short for its window"
}
case step_below_least {
    expect_failure small_step "the transfer at * steps by less than settle_least_step"
}
case output_of_another_length {
    expect_failure short_out "no vector settle_out over the transient"
}

file delete -force $scratch
finish
