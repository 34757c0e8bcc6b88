source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases tone]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tone_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {tone_gain_db tone_phase_deg}

# Runs a case deck the way signoff does, with $ROOT replaced by the project
# root, and returns the exit status, every printed value of each figure and
# the output.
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
            dict lappend figures $figure $value
        }
    }
    return [list $status $figures $output]
}

proc expect_failure {name message} {
    lassign [run_deck $name] status figures output
    expect {$status != 0} "$name: ngspice exited with status 0"
    expect {[dict size $figures] == 0} "$name: printed [dict keys $figures]"
    expect {[string match "*tone.sp: error: $message*" $output]} "$name: no error '$message'"
}

# both figures exactly once, after one line on the fitted span
proc expect_tone {name frequency_khz samples cycles} {
    lassign [run_deck $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq $::figure_names} "$name: printed [dict keys $figures]"
    dict for {figure values} $figures {
        expect {[llength $values] == 1} "$name: $figure printed [llength $values] times"
    }
    set lines [regexp -all -inline -line {^tone\.sp: \S+ kHz, .*$} $output]
    expect {[llength $lines] == 1} "$name: [llength $lines] span lines"
    set line [lindex $lines 0]
    expect {[regexp {^tone\.sp: (\S+) kHz, (\d+) samples over (\S+) tone periods, rms residual (\S+) of the input and (\S+) of the output amplitude$} $line -> got_khz got_samples got_cycles in_rms out_rms]} "$name: line '$line'"
    expect_near $got_khz $frequency_khz 1e-6 "$name: frequency"
    expect_near $got_samples $samples 0 "$name: samples"
    expect_near $got_cycles $cycles 1e-4 "$name: tone periods"
    expect_near $in_rms 0 1e-9 "$name: input residual"
    expect_near $out_rms 0 1e-9 "$name: output residual"
    return $figures
}

# The clock of every deck falls from 490 ns to 491 ns of each 1 us period,
# so the samples lie at t(k) = k T + ts with T = 1 us and ts = 490.01 ns,
# where the clock passes 99% of its high level. The input is A sin(2 pi f t)
# and the output holds G A sin(2 pi f k T + shift) over period k, so at the
# samples the output is G A sin(2 pi f t(k) + shift - 2 pi f ts). The gain
# is therefore 20 log10(G) and the phase is shift - 360 f ts degrees.
# Both fits are exact at the samples, so the figures differ from the closed
# form only by the linear interpolation of the input over 1 ns.
proc closed_form {frequency gain shift} {
    set ts 490.01e-9
    return [dict create \
        tone_gain_db [expr {20*log10($gain)}] \
        tone_phase_deg [expr {$shift - 360*$frequency*$ts}]]
}

proc expect_figures {name figures want} {
    foreach figure $::figure_names {
        expect_near [lindex [dict get $figures $figure] 0] [dict get $want $figure] 1e-4 "$name: $figure"
    }
}

# Samples from 10.49001 us to 209.49001 us span 199 us, which holds
# 199e-6 f tone periods, 3.87453 at 19.47 kHz and 20.1587 at 101.3 kHz.
# Neither is a whole number, so neither tone lies on a bin of a transform
# over the span.
set nominal [closed_form 19.47e3 [expr {1/sqrt(2)}] -45]
case nominal_closed_form {
    expect_near [dict get $nominal tone_gain_db] -3.0103 1e-4 "tone_gain_db"
    expect_near [dict get $nominal tone_phase_deg] -48.4346 1e-4 "tone_phase_deg"
}
case nominal_tone {
    set figures [expect_tone nominal 19.47 200 3.87453]
    expect_figures nominal $figures $nominal
}

# G = 10^(-27/20) and a shift of 150 degrees give -27 dB and
# 150 - 17.8697 = 132.1303 degrees. The 5 mV offset on the output goes
# into the constant term of its fit and leaves the gain as it is.
set small [closed_form 101.3e3 [expr {10**(-27/20.0)}] 150]
case small_output_with_offset_closed_form {
    expect_near [dict get $small tone_gain_db] -27.0 1e-9 "tone_gain_db"
    expect_near [dict get $small tone_phase_deg] 132.1303 1e-4 "tone_phase_deg"
}
case small_output_with_offset {
    set figures [expect_tone small_offset 101.3 200 20.1587]
    expect_figures small_offset $figures $small
}

# An output at twice its amplitude reads 20 log10(2) = 6.0206 dB more, and
# an inverted one reads 180 degrees away, -48.4346 + 180 = 131.5654.
case doubled_amplitude {
    set figures [expect_tone doubled 19.47 200 3.87453]
    set want [dict replace $nominal tone_gain_db [expr {[dict get $nominal tone_gain_db] + 20*log10(2)}]]
    expect_figures doubled $figures $want
    expect_near [dict get $want tone_gain_db] 3.0103 1e-4 "doubled closed form"
}
case swapped_sign {
    set figures [expect_tone inverted 19.47 200 3.87453]
    set want [dict replace $nominal tone_phase_deg [expr {[dict get $nominal tone_phase_deg] + 180}]]
    expect_figures inverted $figures $want
}

# A tone_frequency 10% above the input's own frequency drifts by 140
# degrees over the span, which no single tone can follow.
case wrong_frequency {
    expect_failure wrong_frequency "the input is not a clean tone at tone_frequency"
}

# window and frequency
case from_near_the_end {
    expect_failure late_from "only 15 samples at or after tone_from, fewer than 20"
}
case span_under_two_tone_periods {
    expect_failure short_span "the samples cover 0.75933 tone periods, fewer than 2"
}
case frequency_above_half_the_sample_rate {
    expect_failure above_nyquist "the tone at 600 kHz is not below half the sample rate"
}
case zero_frequency {
    expect_failure zero_frequency "the tone frequency tone_frequency is not above 0 Hz"
}

# missing input
case no_output {
    expect_failure no_out "no vector tone_out over the transient"
}
case no_from {
    expect_failure no_from "tone_from is not set"
}
case garbled_from {
    expect_failure garbled_from "tone_from is not a time of 0 s or later"
}

# garbled input
case clock_glitch {
    expect_failure clock_glitch "the clock period is not uniform"
}
case flat_input {
    expect_failure flat_input "the input has no tone at tone_frequency"
}
case flat_output {
    expect_failure flat_output "the output has no tone at tone_frequency"
}

file delete -force $scratch
finish
