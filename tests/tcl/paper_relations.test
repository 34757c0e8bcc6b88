source [file join [file dirname [info script]] .. lib.tcl]
set argv0 {}
source [file join $::test_root study paper_relations.tcl]

set cases [file join $::test_root tests cases paper_relations]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] paper_relations_[pid]]
file mkdir $scratch

# run logs

case figures_read {
    set figures [read_figures [file join $cases run_log.txt]]
    expect {[lsort [dict keys $figures]] eq {ce_ff gm_us source_ua supply_ua}} "names [dict keys $figures]"
    expect_near [dict get $figures gm_us] 53.621434046 1e-9 "gm_us"
}

case figures_garbled_or_missing {
    expect_error {read_figures [file join $cases garbled_log.txt]} "*cannot read 'gm_us = nan(ind)'*"
    expect_error {read_figures [file join $cases none.txt]} "*cannot read*none.txt*"
    expect_error {figure [dict create a 1] gm_us ota_op} "*ota_op printed no gm_us*"
}

case simulate_fails_without_logs {
    set jobs 1
    set reuse 0
    expect_error {simulate $::test_root $scratch bad nosuchbench "--corner tt"} "*signoff sim nosuchbench --corner tt failed*"
}

# one point of each relation against a hand calculation

# 9.8 uA into 2 pF is 4.9 V/us; twice b, twice the rate
case slew_rate_by_hand {
    expect_near [expr {[slew_rate 1 9.8e-6 2e-12] * 1e-6}] 4.9 1e-9 "b 1"
    expect_near [expr {[slew_rate 2 9.8e-6 2e-12] * 1e-6}] 9.8 1e-9 "b 2"
}

# 0.5 pF + 2 pF (0.5 pF + 0.1 pF) / 2.6 pF = 0.961538 pF; with Cin and Cout
# swapped the load would be 0.903846 pF
case transfer_load_by_hand {
    expect_near [expr {[transfer_load 0.5e-12 2e-12 0.5e-12 0.1e-12] * 1e12}] 0.961538 1e-6 "CT"
    expect_near [feedback_factor 2e-12 0.5e-12 0.1e-12] 0.769231 1e-6 "beta"
}

# (0.5 pF + 0.5 pF) / 53.6 uS = 18.6567 ns, and half of that at b = 2
case paper_tau_by_hand {
    expect_near [expr {[paper_tau 0.5e-12 0.5e-12 1 53.6e-6] * 1e9}] 18.6567 1e-4 "b 1"
    expect_near [expr {[paper_tau 0.5e-12 0.5e-12 2 53.6e-6] * 1e9}] 9.32836 1e-4 "b 2"
}

# 0.961538 pF / (0.769231 * 53.6 uS) = 23.3209 ns
case full_tau_by_hand {
    expect_near [expr {[full_tau 0.5e-12 2e-12 0.5e-12 0.1e-12 1 53.6e-6] * 1e9}] 23.3209 1e-4 "tau"
}

# 15.5873 MHz at 59.7678 degrees puts p2 at 2 pi 15.5873 MHz / tan(30.2322
# degrees) = 168.057 Mrad/s
case second_pole_by_hand {
    expect_near [expr {[second_pole 15.5873 59.7678] * 1e-6}] 168.0568 1e-3 "p2"
    expect_error {second_pole 15.5873 95} "*no second pole*"
    expect_error {second_pole 0 60} "*no second pole*"
}

# loop 42.88 Mrad/s against p2 of 200 Mrad/s: the slower pole is
# 100 Mrad/s (1 - sqrt(0.1424)), 16.0606 ns; with p2 of 100 Mrad/s the poles
# are complex and decay at 50 Mrad/s, 20 ns
case two_pole_tau_by_hand {
    expect_near [expr {[two_pole_tau 0.5e-12 2e-12 0.5e-12 0.1e-12 1 53.6e-6 200e6] * 1e9}] 16.0606 1e-4 "real poles"
    expect_near [expr {[two_pole_tau 0.5e-12 2e-12 0.5e-12 0.1e-12 1 53.6e-6 100e6] * 1e9}] 20 1e-9 "complex poles"
}

# 19.6 uA of supply at b = 1 is I0 = 9.8 uA; at b = 0.5 it is 13.07 uA and
# gm1 is twice the output transconductance
case amplifier_from_operating_point {
    set figures [dict create supply_ua 19.6 gm_us 53.6 ce_ff 115]
    set ota [amplifier $figures 1]
    expect_near [expr {[dict get $ota i0] * 1e6}] 9.8 1e-9 "I0 at b 1"
    expect_near [expr {[dict get $ota gm1] * 1e6}] 53.6 1e-9 "gm1 at b 1"
    expect_near [expr {[dict get $ota ce] * 1e15}] 115 1e-9 "Ce"
    set ota [amplifier $figures 0.5]
    expect_near [expr {[dict get $ota i0] * 1e6}] 13.06667 1e-5 "I0 at b 0.5"
    expect_near [expr {[dict get $ota gm1] * 1e6}] 107.2 1e-9 "gm1 at b 0.5"
    expect_error {amplifier [dict create supply_ua 19.6 gm_us -1 ce_ff 115] 1} "*must be positive*"
    expect_error {amplifier [dict create supply_ua 19.6 ce_ff 115] 1} "*printed no gm_us*"
}

# an 11 um unit: 2 fF/um2 (10.975 um)^2 + 0.19 fF/um 4 (10.975 um) = 249.24 fF
case mim_unit_by_hand {
    expect_near [mim_value 11 11 2.0 0.19 -0.025] 249.24225 1e-6 "unit"
    set terms [mim_terms]
    expect_near [mim_value 11 11 [dict get $terms area] [dict get $terms perimeter] [dict get $terms shrink]] \
        249.24225 1e-6 "unit from the kit's terms"
}

case spread_both_orders {
    foreach values {{162.4 368.6 235.8} {368.6 235.8 162.4}} {
        lassign [spread $values] least greatest percent
        expect_near $least 162.4 1e-9 "least of $values"
        expect_near $greatest 368.6 1e-9 "greatest of $values"
        expect_near $percent 126.97044 1e-4 "spread of $values"
    }
    expect_error {spread {}} "*no values*"
    expect_error {spread {0 3}} "*must be positive*"
}

# variant trees

case variant_fingers {
    set root [file join $scratch root]
    file mkdir [file join $root blocks ota]
    foreach folder {anilay benches signoff} {
        file mkdir [file join $root $folder]
    }
    foreach file {params.tcl ota.spice} {
        file copy -force [file join $::test_root blocks ota $file] [file join $root blocks ota $file]
    }
    foreach {b fingers} {0.5 1 1 2 2 4} {
        set copy [variant_tree $root [file join $scratch b_$b] $b]
        set text [read_text [file join $copy blocks ota params.tcl]]
        expect {[regexp "pout +\\{kind pfet w 1.85 +l 3 +nf $fingers\\}" $text]} "params at b $b"
        set text [read_text [file join $copy blocks ota ota.spice]]
        expect {[regexp "pout_nf=$fingers\\s" $text]} "schematic at b $b"
    }
    expect_error {variant_tree $root [file join $scratch b_bad] 0.3} "*whole number of output fingers*"
    set channel [open [file join $root blocks ota ota.spice] w]
    puts $channel "* no pout line"
    close $channel
    expect_error {variant_tree $root [file join $scratch b_none] 1} "*no single pout line*"
}

# the document: each group's rows, and a group off by more than 20% needs
# its explanation

proc synthetic_inputs {tau_scale} {
    set ota [dict create b 1 i0 9.8e-6 gm1 53.6e-6 ce 115e-15]
    set slews [dict create]
    foreach c {1 2 3 4} {
        dict set slews tt_cout_${c}p [dict create slew_vus [expr {9.8 / $c}]]
    }
    set sweep [dict create]
    foreach c {1 2 3 4} {
        dict set sweep tau_${c}p_ns [expr {[paper_tau 498.5e-15 0.5e-12 1 53.6e-6] * 1e9 * $tau_scale}]
        dict set sweep settling_${c}p_ns [expr {150.0 + 10 * $c}]
    }
    set ct [transfer_load 0.5e-12 1994e-15 498.5e-15 115e-15]
    set transfer [dict create slew_vus [expr {9.8e-6 / $ct * 1e-6}] \
        tau_ns [expr {[paper_tau 498.5e-15 0.5e-12 1 53.6e-6] * 1e9 * $tau_scale}]]
    set op [dict create supply_ua 19.6 gm_us 53.6 ce_ff 115]
    return [dict create commit abc1234 date 2026-12-25 ota $ota cin 498.5e-15 cout 1994e-15 \
        cload 0.5e-12 loads {1 2 3 4} slews $slews transfer $transfer sweep $sweep \
        sweeps [dict create 1 $sweep] variant_ops [dict create 1 $op] terms {} \
        p2 168e6 variant_poles [dict create 1 168e6]]
}

case report_rows {
    set explanations [dict create sweep_tau_full x integrator_tau_full x b_tau_full x \
        sweep_tau_two_pole x integrator_tau_two_pole x b_tau_two_pole x]
    set text [report [synthetic_inputs 1]]
    expect {[string match "*generated by ``study/paper_relations.tcl``*commit abc1234*" $text]} "no run named"
    expect {[regexp {OTA, 2 pF\n\s+- 4.9\n\s+- 4.9\n\s+- 1.000} $text]} "OTA slew row"
    expect {[string match "*from 160.0 ns to 190.0 ns, a spread of\n18.8% at tt*" $text]} "settling spread"
    set explanations [dict create]
}

case report_needs_explanation {
    expect_error {report [synthetic_inputs 1.3]} "*differs by more than 20% and has no explanation*"
}

case report_missing_run {
    set inputs [synthetic_inputs 1]
    dict unset inputs slews tt_cout_3p
    expect_error {report $inputs} "*ota_slew has no run tt_cout_3p*"
}

file delete -force $scratch
finish
