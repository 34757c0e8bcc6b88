source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing sweep.tcl]

set cases [file join $::test_root tests cases ota_sizing]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ota_sizing_[pid]]

# corners of the limits file
case corners_of_limits {
    set corners [read_corners [file join $::test_root signoff sc_integrator.limits.toml]]
    expect {[llength $corners] == 7} "[llength $corners] corners"
    set names [lmap corner $corners {dict get $corner name}]
    expect {$names eq {tt ss_cold ss_hot ff_hot ff_cold ff_3v0_hot_iref_high ss_rc_low_iref_high}} "names $names"
    set ss_hot [lindex $corners 2]
    expect {[dict get $ss_hot process] eq "ss" && [dict get $ss_hot res] eq "high"} "ss_hot $ss_hot"
    expect_near [dict get $ss_hot iref_scale] 0.8 1e-9 "ss_hot iref_scale"
    expect_near [dict get $ss_hot temp] 125 1e-9 "ss_hot temp"
    expect {[dict get [lindex $corners 0] res] eq "nom"} "tt res"
    set low_supply [lindex $corners 6]
    expect {[dict get $low_supply process] eq "ss" && [dict get $low_supply cap] eq "low"} "ss_rc_low_iref_high $low_supply"
    expect_near [dict get $low_supply vdd] 3.0 1e-9 "ss_rc_low_iref_high vdd"
    expect_near [dict get $low_supply iref_scale] 1.2 1e-9 "ss_rc_low_iref_high iref_scale"
}
case corner_without_scale {
    expect_error {read_corners [file join $cases no_scale.toml]} "*no iref_scale*"
}
case corner_without_params {
    expect_error {read_corners [file join $cases no_params.toml]} "*has no iref_scale"
}
case file_without_corners {
    expect_error {read_corners [file join $cases no_corner.toml]} "no corners in *"
}
case missing_limits_file {
    expect_error {read_corners [file join $cases no_such_file.toml]} "*no_such_file.toml*"
}

# candidate schematics
case variant_sets_values {
    set text ".param pair_w=4 pair_l=2.5 pair_nf=4\n.param pull_p_w=0.5 pull_p_l=1 pull_p_nf=1"
    set sizes [schematic_sizes [variant $text {pair {w 5 nf 2} pull_p {l 2}}]]
    expect {[dict get $sizes pair] eq {w 5 l 2.5 nf 2}} "pair [dict get $sizes pair]"
    expect {[dict get $sizes pull_p] eq {w 0.5 l 2 nf 1}} "pull_p [dict get $sizes pull_p]"
}
case variant_unknown_group {
    expect_error {variant ".param pair_w=4 pair_l=2.5 pair_nf=4" {tail {nf 6}}} "*no .param line for group tail*"
}

# output shift of the loop-gain deck
case ac_deck_sets_shift {
    set wiring 15f
    set corner [lindex [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] 0]
    set text [ac_deck $corner [file join $::test_root blocks ota ota.spice] -0.75]
    expect {[regexp -all -line {^\.param out_shift=} $text] == 1} "not one out_shift line"
    expect {[regexp -line {^\.param out_shift=-0\.75$} $text]} "out_shift not set to -0.75"
    expect {[regexp -line {^Vshift out shifted \{out_shift\}$} $text]} "Vshift changed"
}
case ac_deck_without_shift_line {
    set wiring 15f
    set corner [lindex [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] 0]
    set copy [file join $scratch copy]
    file mkdir [file join $copy benches]
    set text [read_text [file join $root benches ota_ac.sp]]
    expect {[regsub -line {^\.param out_shift=0\n} $text {} text]} "test set-up: no out_shift line in the bench"
    write_text [file join $copy benches ota_ac.sp] $text
    set saved $root
    set root $copy
    set failed [catch {ac_deck $corner [file join $saved blocks ota ota.spice] 1.0} message]
    set root $saved
    expect {$failed} "no error without the out_shift line"
    expect {[string match "benches/ota_ac.sp: no line '.param out_shift=...'*" $message]} "error '$message'"
}
case shift_line_twice {
    expect_error {set_out_shift ".param out_shift=0\nV1 a 0 1\n.param out_shift=0\n" 1.0} "2 lines '.param out_shift=...'*"
}
case shift_line_spaced {
    set text [set_out_shift "V1 a 0 1\n.param  out_shift = 0 \n\n.end\n" 0.75]
    expect {$text eq "V1 a 0 1\n.param out_shift=0.75\n\n.end\n"} "text '$text'"
}
case shift_line_without_value {
    expect_error {set_out_shift ".param out_shift=\n.end\n" 0.75} "no line '.param out_shift=...'*"
}

# statistics and the picks of the summary
case mean_and_sigma {
    lassign [mean_sigma {1 2 3 4}] mean sigma
    expect_near $mean 2.5 1e-12 "mean"
    expect_near $sigma [expr {sqrt(5.0 / 3)}] 1e-12 "sample sigma"
}
case least_and_most_both_orders {
    foreach entries {{{3 a} {1 b} {2 c}} {{2 c} {1 b} {3 a}}} {
        expect {[extreme $entries least] eq {1 b}} "least of $entries"
        expect {[extreme $entries most] eq {3 a}} "most of $entries"
    }
}
case extreme_of_nothing {
    expect_error {extreme {} least} "no values*"
}

# Pair of 40 um2, pfets of 4 um2, nfet mirror of 4 um2, gm2 and gm4 half of gm1:
# 2 (8.2^2/40) + 2 (0.5^2) (12^2/4 + 12^2/4) + 2 (0.5^2) (8.2^2/4) = 3.362 + 36 + 8.405
# = 47.767 mV^2, so 3 sigma is 3 sqrt(47.767) = 20.734 mV.
case pelgrom_estimate {
    set mismatch {nfet 8.2 pfet 12.0}
    set sizes {pair {w 5 l 2 nf 4} pmirror {w 1 l 2 nf 2} pout {w 1 l 2 nf 2} nmirror {w 1 l 2 nf 2}}
    expect_near [offset_estimate $sizes 40e-6 20e-6 20e-6] 20.734 0.001 "3 sigma"
}
case kit_mismatch_coefficients {
    set coefficients [read_mismatch]
    expect_near [dict get $coefficients nfet] 8.2 1e-9 "nfet"
    expect_near [dict get $coefficients pfet] 12.0 1e-9 "pfet"
}

# candidate grids
case size_grid_combinations {
    set candidates [size_grid {5x2 4x2.5} {1.5x3} {0.75x3.5} {8 10}]
    set names [list pair5x2_pfet1.5x3_nfet0.75x3.5_tail8 pair5x2_pfet1.5x3_nfet0.75x3.5_tail10 \
        pair4x2.5_pfet1.5x3_nfet0.75x3.5_tail8 pair4x2.5_pfet1.5x3_nfet0.75x3.5_tail10]
    expect {[dict keys $candidates] eq $names} "names [dict keys $candidates]"
    set sizes [dict get $candidates pair4x2.5_pfet1.5x3_nfet0.75x3.5_tail10]
    expect {[dict get $sizes pair] eq {w 4 l 2.5}} "pair [dict get $sizes pair]"
    expect {[dict get $sizes pmirror] eq {w 1.5 l 3} && [dict get $sizes pout] eq {w 1.5 l 3}} "pfets $sizes"
    expect {[dict get $sizes nmirror] eq {w 0.75 l 3.5}} "nmirror [dict get $sizes nmirror]"
    expect {[dict get $sizes tail] eq {nf 10}} "tail [dict get $sizes tail]"
}
case size_grid_garbled {
    expect_error {size_grid {5} {1.5x3} {0.75x3.5} {8}} "size '5' of pair is not WIDTHxLENGTH"
    expect_error {size_grid {5x2} {1.5x3} {0.75by3.5} {8}} "size '0.75by3.5' of nmirror is not WIDTHxLENGTH"
    expect_error {size_grid {5x2} {1.5x3} {0.75x3.5} {eight}} "tail 'eight' is not a finger count"
}

# transfer-phase and offset decks
case transfer_deck_wiring {
    set wiring 12f
    set corner [lindex [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] 2]
    set text [transfer_deck $corner [file join $::test_root blocks ota ota.spice]]
    foreach net {pa pb nm} {
        expect {[regexp -line "^Cwire_$net xdut.$net 0 12f$" $text]} "no 12f on $net"
    }
    expect {[regexp -line {^\.temp 125$} $text]} "not at ss_hot's temperature"
    expect {[regexp -line "^source $::test_root/benches/measure/settling.sp$" $text]} "settling.sp not sourced"
    expect {[regexp -all -line {^\.control$} $text] == 1} "not one .control line"
}
case offset_deck_systematic {
    set corner [lindex [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] 3]
    set schematic [file join $::test_root blocks ota ota.spice]
    expect {[regexp -line {MC_MM_SWITCH=0 } [offset_deck $corner $schematic 0]]} "seed 0 has mismatch"
    expect {[regexp -line {MC_MM_SWITCH=1 } [offset_deck $corner $schematic 7]]} "seed 7 has no mismatch"
    expect {[regexp -line {^\.option seed=7$} [offset_deck $corner $schematic 7]]} "seed 7 not set"
}
case transfer_unknown_corner {
    set status [catch {exec tclsh [file join $::test_root study ota_sizing sweep.tcl] \
        [file join $::test_root tests cases ota_sizing one_candidate.tcl] [file join $scratch unknown] -transfer ss_warm} message]
    expect {$status != 0} "no failure for an unknown corner"
    expect {[string match "*unknown corner 'ss_warm' in -transfer*" $message]} "error '$message'"
}

# the extracted-variant script refuses what it cannot read before it copies
case extracted_without_name {
    set status [catch {exec bash [file join $::test_root study ota_sizing extracted.sh] [file join $scratch variants]} message]
    expect {$status != 0} "no failure without a name"
    expect {[string match "usage: *" $message]} "message '$message'"
}
case extracted_garbled_change {
    foreach change {pair.w5 pair.width=5 pair.w=five Pair.w=5 pair.nf=-2 shifts=0,0,14.3,0 shifts=0,0,a,0,0} {
        set status [catch {exec bash [file join $::test_root study ota_sizing extracted.sh] \
            [file join $scratch variants] garbled $change} message]
        expect {$status != 0} "$change: no failure"
        expect {[string match "*cannot read '$change'*" $message]} "$change: message '$message'"
    }
    expect {![file exists [file join $scratch variants garbled]]} "a copy was made"
}
case extracted_unknown_group {
    set status [catch {exec bash [file join $::test_root study ota_sizing extracted.sh] \
        [file join $scratch variants] unknown tail.nf=10 nogroup.w=5} message]
    expect {$status != 0} "no failure for an unknown group"
    expect {[string match "*no nogroup w in params.tcl*" $message]} "message '$message'"
}

file delete -force $scratch
finish
