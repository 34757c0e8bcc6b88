source [file join [file dirname [info script]] .. lib.tcl]
set argv0 {}
source [file join $::test_root study lowpass hand.tcl]

set cases [file join $::test_root tests cases lowpass_hand]
set script [file join $::test_root study lowpass hand.tcl]

# Runs the script and returns its exit code, the figures it printed and its
# output.
proc run_hand {args} {
    set code 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc hand_figures {args} {
    lassign [run_hand {*}$args] code figures output
    expect {$code == 0} "exit code $code: $output"
    set names [lsort [dict keys $figures]]
    expect {$names eq {atten_100k_db dc_gain f3db_khz peaking_db v1_over_out}} "figures $names"
    return $figures
}

proc expect_figure {figures name want} {
    expect_near [dict get $figures $name] $want [expr {max(1e-3 * abs($want), 1e-9)}] $name
}

proc expect_failure {message args} {
    lassign [run_hand {*}$args] code figures output
    expect {$code == 1} "exit code $code: $output"
    expect {[dict size $figures] == 0} "printed [dict keys $figures]"
    set line [lindex [split $output \n] 0]
    expect {[string match "hand.tcl: $message" $line]} "output '$line'"
}

# The reference figures were computed apart from the script with python3 and
# numpy, from the same H(z) and V1(z) / VIN(z) on 2,000,001 points from 0 to
# 500 kHz. The -3 dB point was then bisected, and each maximum was searched
# again on 200,001 points between the neighbours of the largest point. The
# script must agree within 1e-3, relative.

# plan units
proc expect_plan {figures} {
    expect_figure $figures dc_gain 1.0
    expect_figure $figures f3db_khz 20.47585
    expect_figure $figures peaking_db 0.03047693
    expect_figure $figures atten_100k_db 27.97902
    expect_figure $figures v1_over_out 1.054252
}

case plan_units {
    expect_plan [hand_figures --params [file join $cases params.tcl]]
}
# units of the block (CA 23, CB 19, C1 2, C4 4, C5 2, C6 4), computed the
# same way
proc expect_block {figures} {
    expect_figure $figures dc_gain 1.0
    expect_figure $figures f3db_khz 19.58445
    expect_figure $figures peaking_db 0.0
    expect_figure $figures atten_100k_db 27.26228
    expect_figure $figures v1_over_out 1.008273
}

case block_params {
    expect_block [hand_figures]
    expect_block [hand_figures --params [file join $::test_root blocks lowpass params.tcl]]
}
case c6_halved {
    set figures [hand_figures --params [file join $cases params.tcl] --c6 1]
    expect_figure $figures dc_gain 1.0
    expect_figure $figures f3db_khz 28.48379
    expect_figure $figures peaking_db 3.767703
    expect_figure $figures atten_100k_db 27.37834
    expect_figure $figures v1_over_out 0.8302236
}
case clock_scales_frequency {
    set figures [hand_figures --params [file join $cases params.tcl] --clock 2e6]
    expect_figure $figures f3db_khz 40.9517
    expect_figure $figures peaking_db 0.03047693
}

# just past each limit of the specification

case f3db_below_18khz {
    set figures [hand_figures --params [file join $cases params.tcl] --ca 12.6]
    expect_figure $figures f3db_khz 17.89179
    expect {[dict get $figures f3db_khz] < 18} "f3db_khz [dict get $figures f3db_khz]"
}
case f3db_above_22khz {
    set figures [hand_figures --params [file join $cases params.tcl] --ca 10.1]
    expect_figure $figures f3db_khz 22.18453
    expect {[dict get $figures f3db_khz] > 22} "f3db_khz [dict get $figures f3db_khz]"
}
case peaking_above_half_db {
    set figures [hand_figures --params [file join $cases params.tcl] --c6 1.69]
    expect_figure $figures peaking_db 0.5261062
    expect {[dict get $figures peaking_db] > 0.5} "peaking_db [dict get $figures peaking_db]"
}
case stopband_below_26db {
    set figures [hand_figures --params [file join $cases params.tcl] --ca 8.8]
    expect_figure $figures atten_100k_db 25.95672
    expect {[dict get $figures atten_100k_db] < 26} "atten_100k_db [dict get $figures atten_100k_db]"
}
case dc_gain_below_0966 {
    set figures [hand_figures --params [file join $cases params.tcl] --c1 0.965]
    expect_figure $figures dc_gain 0.965
    expect {[dict get $figures dc_gain] < 0.966} "dc_gain [dict get $figures dc_gain]"
}
case dc_gain_above_1035 {
    set figures [hand_figures --params [file join $cases params.tcl] --c5 0.966]
    expect_figure $figures dc_gain 1.035197
    expect {[dict get $figures dc_gain] > 1.035} "dc_gain [dict get $figures dc_gain]"
}

# peak search

case peak_low_in_frequency {
    set figures [hand_figures --params [file join $cases params.tcl] --c6 1]
    expect_figure $figures peaking_db 3.767703
}
case peak_high_in_frequency {
    set figures [hand_figures --params [file join $cases params.tcl] --ca 1 --c4 16 --c6 1]
    expect_figure $figures peaking_db 24.50538
    expect_figure $figures f3db_khz 368.7791
    expect_figure $figures atten_100k_db -2.776585
    expect_figure $figures v1_over_out 0.8493153
}
case largest_at_dc {
    set figures [hand_figures --params [file join $cases params.tcl] --ca 12.6]
    expect {[dict get $figures peaking_db] == 0} "peaking_db [dict get $figures peaking_db]"
}

proc rising {frequency} {
    expr {$frequency / 500e3}
}
proc falling {frequency} {
    expr {1 - $frequency / 500e3}
}
proc bump {center frequency} {
    expr {1 / (1 + (($frequency - $center) / 1e3) ** 2)}
}

case peak_both_orders {
    lassign [peak rising 500e3] value frequency
    expect_near $value 1.0 1e-12 "rising value"
    expect_near $frequency 500e3 1e-3 "rising frequency"
    lassign [peak falling 500e3] value frequency
    expect_near $value 1.0 1e-12 "falling value"
    expect_near $frequency 0 1e-3 "falling frequency"
    foreach center {20.03e3 479.97e3} {
        lassign [peak [list bump $center] 500e3] value frequency
        expect_near $value 1.0 1e-9 "bump at $center"
        expect_near $frequency $center 1e-2 "bump frequency at $center"
    }
}

# refused inputs

case missing_params_file {
    expect_failure "no file */none.tcl" --params [file join $cases none.tcl]
}
case garbled_params {
    expect_failure "*garbled.tcl: units of c4 must be a positive number, got 'two'" \
        --params [file join $cases garbled.tcl]
}
case missing_capacitor {
    expect_failure "*no_c6.tcl has no capacitor c6" --params [file join $cases no_c6.tcl]
}
case missing_units {
    expect_failure "*no_units.tcl: capacitor c1 has no units" --params [file join $cases no_units.tcl]
}
case params_file_opens_a_file {
    expect_failure "*reads_file.tcl: invalid command name \"open\"" --params [file join $cases reads_file.tcl]
}
case unknown_option {
    expect_failure "unknown option '--c2'" --c2 1
    expect_failure "unknown option 'ca'" ca 11
}
case option_without_value {
    expect_failure "option --clock needs a value" --clock
}
case override_not_positive {
    expect_failure "--c6 must be a positive number, got '0'" --c6 0
    expect_failure "--ca must be a positive number, got 'eleven'" --ca eleven
    expect_failure "--clock must be a positive number, got '-1e6'" --clock -1e6
}
case unstable {
    expect_failure "H(z) is unstable, a pole lies at |z| = 1.39223" --params [file join $cases params.tcl] --ca 1 --c4 50
    expect_failure "H(z) is unstable, a pole lies at |z| = 1" --params [file join $cases params.tcl] --ca 1 --c4 48
}
case no_corner_below_half_clock {
    expect_failure "the response stays within 3 dB of its dc gain up to 500 kHz" --params [file join $cases params.tcl] --ca 1 --c4 24
}

finish
