source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases response]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] response_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {atten_100k_db dc_gain f3db_khz peaking_db}

# Runs a case deck the way signoff does, with $ROOT replaced by the project
# root, and returns the exit status, every printed value of each figure in
# the order printed, and the output.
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
    expect {[string match "*response.sp: error: $message*" $output]} "$name: no error '$message'"
}

# exactly the four figures once for each step, each step with its own line
proc expect_steps {name steps} {
    lassign [run_deck $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq $::figure_names} "$name: printed [dict keys $figures]"
    dict for {figure values} $figures {
        expect {[llength $values] == [llength $steps]} "$name: $figure printed [llength $values] times"
    }
    set lines [regexp -all -inline -line {^response\.sp: step \d+ at .*$} $output]
    expect {[llength $lines] == [llength $steps]} "$name: [llength $lines] step lines"
    foreach line $lines want $steps {
        lassign $want at_us size count
        expect {[regexp {at (\S+) us of (\S+) V, (\d+) samples$} $line -> got_at got_size got_count]} "$name: line '$line'"
        expect_near $got_at $at_us 0.001 "$name: step time"
        expect_near $got_size $size 1e-6 "$name: step size"
        expect_near $got_count $count 0 "$name: samples"
    }
    return $figures
}

# The case decks hold H(z) = b z^-1 / (1 + a1 z^-1 + a2 z^-2) with
# b = c1 c4 / (ca (cb + c6)), a1 = -(2 cb + c6 - c4 c5/ca) / (cb + c6) and
# a2 = cb / (cb + c6), sampled at T = 1 us.
# On the unit circle |D|^2 is a quadratic in c = cos(2 pi f T):
#   |D|^2 = 4 a2 c^2 + 2 a1 (1 + a2) c + (1 - a2)^2 + a1^2,
# which is (1 + a1 + a2)^2 at c = 1, so the dc gain is c1/c5. The -3 dB
# point is the root of |D|^2 = 2 (1 + a1 + a2)^2 below c = 1, the peak lies
# at the vertex c = -a1 (1 + a2) / (4 a2) when that is below 1, and the
# stopband figure is |D|^2 at c = cos(0.2 pi) over its value at c = 1.
# With poles r e^(+-j theta) the step response is
#   y(m) = g - r^m (g cos(m theta) - s sin(m theta)),
# so at the last of the 80 samples of a step (m = 79) it can still miss
# its final value g by up to the fraction r^79 sqrt(g^2 + s^2) / g, which
# is returned as remainder. None of this uses the time series or a transform of it.
proc closed_form {ca cb c1 c4 c5 c6} {
    # whole units would divide as integers
    lassign [lmap unit [list $ca $cb $c1 $c4 $c5 $c6] {expr {double($unit)}}] ca cb c1 c4 c5 c6
    set period 1e-6
    set b [expr {$c1*$c4/($ca*($cb + $c6))}]
    set a1 [expr {-(2*$cb + $c6 - $c4*$c5/$ca)/($cb + $c6)}]
    set a2 [expr {$cb/($cb + $c6)}]
    set square [expr {4*$a2}]
    set linear [expr {2*$a1*(1 + $a2)}]
    set constant [expr {(1 - $a2)**2 + $a1**2}]
    set at_dc [expr {(1 + $a1 + $a2)**2}]

    # -3 dB
    set shifted [expr {$constant - 2*$at_dc}]
    set root [expr {(-$linear - sqrt($linear**2 - 4*$square*$shifted))/(2*$square)}]
    set f3db [expr {acos($root)/(2*acos(-1)*$period)}]

    # peaking
    set vertex [expr {-$linear/(2*$square)}]
    set peaking 0.0
    if {$vertex < 1} {
        set least [expr {$square*$vertex**2 + $linear*$vertex + $constant}]
        set peaking [expr {max(0.0, 10*log10($at_dc/$least))}]
    }

    # stopband
    set c [expr {cos(2*acos(-1)*100e3*$period)}]
    set stop [expr {$square*$c**2 + $linear*$c + $constant}]

    # remainder after 80 samples
    set radius [expr {sqrt($a2)}]
    set cosine [expr {-$a1/(2*$radius)}]
    set sine [expr {sqrt(1 - $cosine**2)}]
    set g [expr {$b/(1 + $a1 + $a2)}]
    set s [expr {($b - $g + $g*$radius*$cosine)/($radius*$sine)}]
    set remainder [expr {$radius**79*hypot($g, $s)/$g}]

    return [dict create \
        dc_gain [expr {$c1/$c5}] \
        f3db_khz [expr {$f3db/1e3}] \
        peaking_db $peaking \
        atten_100k_db [expr {10*log10($stop/$at_dc)}] \
        remainder $remainder]
}

# The script transforms only the 80 samples after each step, so its figures
# differ from the closed form by amounts that scale with the remainder. The
# second step ends at half its size, which doubles the error of its dc
# gain. Over every case here the largest differences are 2.0 remainders in
# relative dc gain, 2.4 in relative -3 dB frequency, 9.2 dB per unit of
# remainder in peaking and 22.1 in attenuation. The figures are compared
# within 3, 4, 20 and 30 of the same measures, and the -3 dB frequency
# within half a hertz more for its bisection.
proc tolerance {want figure} {
    set remainder [dict get $want remainder]
    switch $figure {
        dc_gain {return [expr {3*$remainder*abs([dict get $want dc_gain])}]}
        f3db_khz {return [expr {4*$remainder*[dict get $want f3db_khz] + 0.0005}]}
        peaking_db {return [expr {20*$remainder}]}
        atten_100k_db {return [expr {30*$remainder}]}
    }
}

proc expect_step {name figures index want {names {}}} {
    if {$names eq ""} {
        set names $::figure_names
    }
    foreach figure $names {
        set value [lindex [dict get $figures $figure] $index]
        expect_near $value [dict get $want $figure] [tolerance $want $figure] "$name: step [expr {$index + 1}] $figure"
    }
}

set two_steps {{1.49001 0.5 80} {81.49001 -1 80}}

# The nominal filter has ca 23, cb 19, c1 2, c4 4, c5 2 and c6 4 units.
# The closed form gives 1 V/V, 19.5844 kHz, no peaking (the vertex lies at
# c = 1.0008) and 27.2623 dB, with a remainder of 7.50e-4. The script reads
# 0.99927 and 0.99854, 19.6176 and 19.6184 kHz and 27.2561 and 27.2530 dB.
set nominal [closed_form 23 19 2 4 2 4]
case nominal_closed_form {
    expect_near [dict get $nominal dc_gain] 1.0 1e-12 "dc_gain"
    expect_near [dict get $nominal f3db_khz] 19.5844 0.0001 "f3db_khz"
    expect {[dict get $nominal peaking_db] == 0} "peaking_db [dict get $nominal peaking_db]"
    expect_near [dict get $nominal atten_100k_db] 27.2623 0.0001 "atten_100k_db"
    expect_near [dict get $nominal remainder] 7.50e-4 0.01e-4 "remainder"
}
case nominal_both_steps {
    set figures [expect_steps nominal $two_steps]
    expect_step nominal $figures 0 $nominal
    expect_step nominal $figures 1 $nominal
}

# The largest ratio of a flat response is 1 up to rounding at dc, which must
# print as exactly 0 dB rather than a few 1e-15 dB.
case nominal_peaking_is_zero {
    set figures [expect_steps nominal $two_steps]
    foreach value [dict get $figures peaking_db] {
        expect {$value == 0} "peaking_db $value"
    }
}

# The last ten samples of this filter span 4.45e-4 of each step, just
# inside 5e-4. The closed form gives 20.0953 kHz, no peaking and 27.0388 dB.
case settled_near_the_limit {
    set want [closed_form 23 19 2 4.1 2 4]
    set figures [expect_steps near_settled $two_steps]
    expect_step near_settled $figures 0 $want
    expect_step near_settled $figures 1 $want
}

# With cb = 26, c4 = 4.1 and c6 = 4.2 the last ten samples of a step sit
# near the top of a slow ring and span 4.7e-4 of the step, while the last
# sample still lies 3.3e-3 of the step from the final value (the closed
# form's step response at m = 79 against g). The settled check looks only
# at the span, so this run is not voided and its dc gain reads low.
case slow_ring_not_voided {
    expect_failure slow_ring "step * is not settled"
}

# With c6 = 3 the filter rings by 5.6e-3 of the step over the last ten
# samples and is measured with a settled tolerance of 1e-2. The closed form
# gives 24.9026 kHz, 0.6390 dB and 26.8884 dB, with a remainder of 3.57e-3.
case ringing_with_looser_settling {
    set want [closed_form 23 19 2 4 2 3]
    set figures [expect_steps ringing $two_steps]
    expect_step ringing $figures 0 $want
    expect_step ringing $figures 1 $want
}

# one figure just past its limit in each case, the others inside
proc expect_past {name units figure side limit} {
    set want [closed_form {*}$units]
    set figures [expect_steps $name $::two_steps]
    expect_step $name $figures 0 $want
    expect_step $name $figures 1 $want
    foreach value [dict get $figures $figure] {
        if {$side eq "below"} {
            expect {$value < $limit} "$name: $figure $value is not below $limit"
        } else {
            expect {$value > $limit} "$name: $figure $value is not above $limit"
        }
    }
}

# c1 = 1.93 gives 0.965, read as 0.96429 and 0.96359. c1 = 2.074 gives
# 1.037, read as 1.03624 and 1.03548, because the reading falls short by
# about one remainder after the first step and two after the second.
case dc_gain_below_minimum {
    expect_past gain_low {23 19 1.93 4 2 4} dc_gain below 0.966
}
case dc_gain_above_maximum {
    expect_past gain_high {23 19 2.074 4 2 4} dc_gain above 1.035
}

# cb = 18 and c6 = 4.3 give 17.9183 kHz and 26.9826 dB, read as 17.9254 kHz.
# c4 = 4.5 gives 22.0839 kHz, 0.0031 dB of peaking and 26.1941 dB, read as
# 22.1098 and 22.1105 kHz with the settled tolerance of its deck.
case f3db_below_18khz {
    expect_past f3db_low {23 18 2 4 2 4.3} f3db_khz below 18
}
case f3db_above_22khz {
    expect_past f3db_high {23 19 2 4.5 2 4} f3db_khz above 22
}

# c4 = 3 and c6 = 2.65 peak by 0.5285 dB at a -3 dB point of 21.3290 kHz,
# with 29.3590 dB at 100 kHz. The remainder is 6.82e-3, and the script reads
# 0.5905 and 0.5913 dB of peaking with the settled tolerance of its deck.
case peaking_above_maximum {
    expect_past peaking {23 19 2 3 2 2.65} peaking_db above 0.5
}

# ca = 24, c4 = 5 and c6 = 4.75 attenuate by 25.9181 dB with no peaking at
# a -3 dB point of 19.5341 kHz
case stopband_below_26db {
    expect_past stopband {24 19 2 5 2 4.75} atten_100k_db below 26
}

# The first step drives the filter of f3db_low (17.9183 kHz, 26.9826 dB)
# and the second the nominal filter, then the other way round. Each value
# is printed in the order of the steps.
set slow [closed_form 23 18 2 4 2 4.3]
case worse_step_first {
    set figures [expect_steps worse_first $two_steps]
    expect_step worse_first $figures 0 $slow
    expect_step worse_first $figures 1 $nominal
}
case worse_step_second {
    set figures [expect_steps worse_second $two_steps]
    expect_step worse_second $figures 0 $nominal
    expect_step worse_second $figures 1 $slow
}

# Output steps twice those of the input give a dc gain of 2 with the shape
# of the nominal filter. The last ten samples span 2.54e-4 of each output
# step and 5.07e-4 of each input step.
case step_size_doubled {
    set want [dict replace $nominal dc_gain 2.0]
    set figures [expect_steps double_step $two_steps]
    foreach index {0 1} {
        expect_step double_step $figures $index $want
    }
}

# An output offset of 5 mV counts in the dc gain, 0.505/0.5 after the
# first step and -0.495/-0.5 after the second.
case output_offset_in_dc_gain {
    set figures [expect_steps small_offset $two_steps]
    expect_step small_offset $figures 0 [dict replace $nominal dc_gain 1.01]
    expect_step small_offset $figures 1 [dict replace $nominal dc_gain 0.99]
}

# An inverted output gives a dc gain of -1 with the same shape, and an
# output offset of 0.6 V leaves 0.1 V at the end of the step to -0.5 V,
# a dc gain of -0.2 against a response that follows the step.
case swapped_sign {
    set figures [expect_steps inverted $two_steps]
    foreach index {0 1} {
        expect_step inverted $figures $index [dict replace $nominal dc_gain -1.0]
    }
}
case output_offset_against_the_step {
    expect_failure offset "the output of step 2 moves against the sign of its dc gain"
}
case flat_output {
    expect_failure flat "the output of step 1 ends where it started"
}
case output_without_delay {
    expect_failure wideband "the response of step 1 stays above -3 dB up to half the sample rate"
}

# With ca and cb of 11 units, c1 1, c4 2, c5 1 and c6 2 the last ten of 80
# samples span 1.296e-3 of the step, 0.648 mV for the first step of 0.5 V.
case unsettled_step {
    expect_failure unsettled "step 1 is not settled, its last 10 samples span 0.000648*"
}

# window and settings
case from_after_the_first_step {
    set figures [expect_steps from {{81.49001 -1 80}}]
    expect_step from $figures 0 $nominal
}
case from_near_the_end {
    expect_failure late_from "only 2 falling edges of the clock after resp_from"
}
case garbled_setting {
    expect_failure garbled_settle "resp_settle is not a positive fraction"
}

# missing input
case no_output {
    expect_failure no_out "no vector resp_out over the transient"
}
case no_input {
    expect_failure no_in "no vector resp_in over the transient"
}
case no_high_level {
    expect_failure no_high "no clock high level resp_high"
}
case zero_high_level {
    expect_failure zero_high "the clock high level resp_high is not positive"
}
case no_transient {
    expect_failure no_tran "no transient"
}

# garbled input
case short_output {
    expect_failure short_out "no vector resp_out over the transient"
}
case time_stands_still {
    expect_failure time_stall "time does not increase"
}
case clock_glitch {
    expect_failure clock_glitch "the clock period is not uniform"
}
case no_input_step {
    expect_failure no_step "the input never steps"
}
case steps_too_close {
    expect_failure short_step "step 1 has 30 samples, fewer than resp_least_samples"
}
case input_drifts {
    expect_failure drift "the input moves by * V within step 2"
}

file delete -force $scratch
finish
