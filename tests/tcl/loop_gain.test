source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases loop_gain]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] loop_gain_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

# Runs a case deck the way signoff does, with $ROOT replaced by the project
# root, and returns the exit status, the figures and the output.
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
        if {[regexp {^(dc_gain_db|phase_margin_deg|unity_gain_mhz) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [list $status $figures $output]
}

proc expect_failure {name message} {
    lassign [run_deck $name] status figures output
    expect {$status != 0} "$name: ngspice exited with status 0"
    expect {[dict size $figures] == 0} "$name: printed [dict keys $figures]"
    expect {[string match "*loop_gain.sp: error: $message*" $output]} "$name: no error '$message'"
}

# T(f) = 1000 / ((1 + j f/10 kHz) (1 + j f/20 MHz)), so the DC gain is
# 20 log10(1000) = 60 dB and the gain-bandwidth product is 10 MHz. With
# u = f / 10 MHz and f far above 10 kHz, |T| = 1 gives u^2 (1 + u^2/4) = 1,
# so u^2 = 2 sqrt(2) - 2, u = 0.91018 and the crossing is at 9.1018 MHz.
# The phase there is -atan(910.18) - atan(0.45509) = -89.937 - 24.470 degrees,
# which leaves a phase margin of 65.593 degrees.
proc expect_two_pole {figures} {
    expect_near [dict get $figures dc_gain_db] 60.0 0.01 "dc_gain_db"
    expect_near [dict get $figures unity_gain_mhz] 9.1018 0.01 "unity_gain_mhz"
    expect_near [dict get $figures phase_margin_deg] 65.593 0.05 "phase_margin_deg"
}

case two_pole {
    lassign [run_deck two_pole] status figures output
    expect {$status == 0} "ngspice exited with status $status"
    expect {[dict size $figures] == 3} "figures: $figures"
    expect_two_pole $figures
}
case from_raw_file {
    lassign [run_deck written] status figures output
    expect {$status == 0} "the raw file was not written: $output"
    lassign [run_deck loaded] status figures output
    expect {$status == 0} "ngspice exited with status $status"
    expect_two_pole $figures
}
case below_unity {
    expect_failure below_unity "the loop gain does not fall through 0 dB"
}
case above_unity_to_the_end {
    expect_failure above_unity "the loop gain does not fall through 0 dB"
}
case wrong_sign {
    expect_failure wrong_sign "the loop gain is negative at the lowest frequency"
}
case missing_file {
    expect_failure missing_file "no ac sweep"
}
case no_ac_sweep {
    expect_failure no_ac "no ac sweep"
}

file delete -force $scratch
finish
