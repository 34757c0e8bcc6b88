source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases wake]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wake_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {wake_us wake_transfer wake_transfers wake_unmatched}

# Runs a case deck the way signoff does, with $ROOT replaced by the project
# root, and returns the exit status, every printed figure and the output.
proc run_deck {name} {
    global cases scratch
    set channel [open [file join $cases $name.sp]]
    set text [read $channel]
    close $channel
    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list {$ROOT} $::test_root] $text]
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
    expect {[string match "*wake.sp: error: $message*" $output]} "$name: no error '$message'"
}

# exactly the four figures and one line for each transfer after pd falls
proc expect_wake {name wake_us transfer unmatched} {
    lassign [run_deck $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq [lsort $::figure_names]} "$name: printed [dict keys $figures]"
    expect_near [dict get $figures wake_us] $wake_us 1e-3 "$name: wake_us"
    expect_near [dict get $figures wake_transfer] $transfer 0 "$name: wake_transfer"
    expect_near [dict get $figures wake_transfers] 8 0 "$name: wake_transfers"
    expect_near [dict get $figures wake_unmatched] $unmatched 0 "$name: wake_unmatched"
    set lines [regexp -all -line {^wake\.sp: transfer } $output]
    expect {$lines == 8} "$name: $lines transfer lines"
}

# The clock's phase 2 runs from 0.51 us in each 1 us period and its fall
# passes 50% at 0.9895 us. pd falls through 50% at 2.5105 us, so the phase of
# the third period is transfer 1, ending 0.479 us after pd, and the run holds
# eight transfers. The always-on output steps by 0.1 V a period, so the band
# is 0.1 mV.
case match_from_first {
    expect_wake first 0.479 1 0
}

case match_from_second {
    expect_wake second 1.479 2 0
}

# taken as the last transfer's end at 9.9895 us plus one period
case never_matches {
    expect_wake never 8.479 9 1
}

# in the band at transfer 1 and 2, out at 3, in again from 4
case leaves_after_entering {
    expect_wake leaves 3.479 4 0
}

# misses at transfers 2 and 4 of either size set the figure at transfer 5
case larger_miss_first {
    expect_wake large_first 4.479 5 0
}

case smaller_miss_first {
    expect_wake small_first 4.479 5 0
}

case band_just_inside {
    expect_wake band_inside 0.479 1 0
}

case band_just_outside {
    expect_wake band_outside 8.479 9 1
}

case no_always_on_output {
    expect_failure no_ref "no vector wake_ref"
}

case garbled_output {
    expect_failure short_out "no vector wake_out over the transient"
}

case pd_never_falls {
    expect_failure no_pd "pd does not fall"
}

case too_few_transfers {
    expect_failure late_pd "only 2 transfers end after pd falls"
}

case no_high_level {
    expect_failure no_high "no clock high level wake_high"
}

# With the reset held until 3.51 us, transfer 1 (ending 2.9895 us) is not
# judged, whether it matches or misses, and the figure is that of transfer 2.
case reset_held_through_first {
    expect_wake reset_held 1.479 2 0
}

case reset_miss_not_judged {
    expect_wake reset_miss 1.479 2 0
}

case reset_never_falls {
    expect_failure reset_stuck "the reset is still high"
}

case garbled_reset {
    expect_failure reset_short "no vector wake_reset over the transient"
}

case no_reset_vector {
    expect_failure no_reset "no vector wake_reset over the transient"
}

case reset_falls_late {
    expect_failure reset_late "only 1 transfers end after the reset falls"
}

file delete -force $scratch
finish
