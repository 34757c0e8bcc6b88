source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing sweep.tcl]

set cases [file join $::test_root tests cases ota_ac]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ota_ac_[pid]]
file mkdir $scratch
write_text [file join $scratch .spiceinit] $spice_init

set bench [file join $::test_root benches ota_ac.sp]
set transfer [file join $cases transfer.sp]
set schematic [file join $::test_root blocks ota ota.spice]
foreach corner [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] {
    if {[dict get $corner name] eq "tt"} {
        set tt $corner
    }
}
set vcm [expr {[dict get $tt vdd] / 2.0}]
set shift 0.75
set bench_figures {out_dc_v dc_gain_db phase_margin_deg unity_gain_mhz}
set transfer_figures {transfer_gain_db crossing_inn_v}

proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc run_deck {path} {
    global scratch
    set status [catch {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$scratch ngspice -b $path < /dev/null 2>@1
    } output]
    return [list $status $output]
}

# every named figure, printed once as a finite number
proc read_figures {output names} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            if {![finite $value]} {
                error "$name is '$value', not a finite number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name in the output"
        }
    }
    return $figures
}

# a bench or case deck at tt, wrapped as the study wraps it
proc write_deck {source model out_shift name} {
    global scratch tt
    set text [deck $source "[file tail $source] at tt, output at vcm + $out_shift V" $tt 0 1 $model {} {}]
    set path [file join $scratch $name.sp]
    write_text $path [set_out_shift $text $out_shift]
    return $path
}

proc measure {source model out_shift name names} {
    lassign [run_deck [write_deck $source $model $out_shift $name]] status output
    if {$status != 0} {
        error "ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    return [read_figures $output $names]
}

proc expect_refused {source model out_shift name message} {
    lassign [run_deck [write_deck $source $model $out_shift $name]] status output
    expect {$status != 0} "$name: ngspice exited with status 0"
    foreach figure $::transfer_figures {
        expect {![regexp "\n$figure = " "\n$output"]} "$name: printed $figure"
    }
    expect {[string match "*transfer.sp: error: $message*" $output]} "$name: no error '$message'"
}

proc check_out_level {out_dc_v out_shift} {
    set want [expr {$::vcm + $out_shift}]
    if {![finite $out_dc_v]} {
        error "out_dc_v is '$out_dc_v', not a finite number"
    }
    if {abs($out_dc_v - $want) > 0.010} {
        error "out_dc_v is $out_dc_v V, want $want V within 10 mV"
    }
}

proc shifted_bench {} {
    global bench shift schematic bench_figures
    if {![info exists ::shifted_bench]} {
        set ::shifted_bench [measure $bench $schematic $shift bench_shifted $bench_figures]
    }
    return $::shifted_bench
}

# output level of the bench
case out_level_held {
    check_out_level [dict get [shifted_bench] out_dc_v] $shift
}
case wrong_sense_refused {
    set copy [file join $scratch ota_ac.sp]
    file copy -force $bench $copy
    exec patch --silent $copy [file join $cases wrong_sense.patch]
    set figures [measure $copy $schematic $shift bench_wrong_sense $bench_figures]
    set out_dc_v [dict get $figures out_dc_v]
    expect_error {check_out_level $out_dc_v $shift} "out_dc_v is * want * within 10 mV"
    expect_near $out_dc_v [expr {$vcm - $shift}] 0.010 "out_dc_v of the wrong sense"
}
case out_level_edges {
    foreach offset {0.0099 -0.0099} {
        check_out_level [expr {$vcm + $shift + $offset}] $shift
    }
    foreach offset {0.0101 -0.0101} {
        expect_error {check_out_level [expr {$vcm + $shift + $offset}] $shift} "*within 10 mV"
    }
}
case out_level_garbled {
    foreach value {nan "" 2.4V} {
        expect_error {check_out_level $value $shift} "*not a finite number"
    }
}

# loop gain against the slope of the open-loop transfer at the same output level
case gain_matches_transfer {
    set loop [dict get [shifted_bench] dc_gain_db]
    set figures [measure $transfer $schematic $shift transfer_ota $transfer_figures]
    set crossing [dict get $figures crossing_inn_v]
    expect {abs($crossing - $vcm) < 0.010} "crossing_inn_v $crossing outside the sweep"
    expect_near [dict get $figures transfer_gain_db] $loop 1.0 "transfer_gain_db against dc_gain_db"
}

# With out = inp + 1.5 tanh(200 (inp - inn)), the output reaches vcm + 0.75 V
# where tanh(u) = 0.5, u = 0.54931, so inn = vcm - 2.7465 mV. The slope there
# is 1.5 * 200 * (1 - 0.5^2) = 225, or 47.044 dB. The 20 uV step of the sweep
# moves the slope by less than 0.02 dB.
case transfer_hand_figure {
    set figures [measure $transfer [file join $cases tanh_ota.spice] $shift transfer_tanh $transfer_figures]
    expect_near [dict get $figures transfer_gain_db] 47.044 0.05 "transfer_gain_db"
    expect_near [dict get $figures crossing_inn_v] [expr {$vcm - 2.7465e-3}] 1e-6 "crossing_inn_v"
}

# At the ends of the 10 mV sweep the same model gives vcm +-1.5 tanh(2), or
# vcm +-1.44604 V.
case transfer_level_at_sweep_ends {
    foreach out_shift {1.445 -1.445} {
        set figures [measure $transfer [file join $cases tanh_ota.spice] $out_shift transfer_end $transfer_figures]
        expect {abs([dict get $figures crossing_inn_v] - $vcm) > 0.0099} "crossing of $out_shift inside the sweep"
    }
}
case transfer_level_past_sweep_ends {
    foreach out_shift {1.447 -1.447} {
        expect_refused $transfer [file join $cases tanh_ota.spice] $out_shift transfer_past \
            "the output does not reach the level within the sweep"
    }
}
case transfer_level_crossed_twice {
    expect_refused $transfer [file join $cases parabola_ota.spice] $shift transfer_twice \
        "the output crosses the level 2 times"
}
case transfer_rising {
    expect_refused $transfer [file join $cases rising_ota.spice] $shift transfer_rising \
        "the output does not fall as inn rises"
}
case transfer_missing_deck {
    lassign [run_deck [file join $scratch no_such_deck.sp]] status output
    expect {$status != 0} "ngspice exited with status 0"
    expect_error {read_figures $output $transfer_figures} "no figure *"
    expect_error {write_deck [file join $cases no_such_deck.sp] $schematic $shift transfer_missing} "*no_such_deck.sp*"
}
case transfer_garbled_output {
    set good "transfer_gain_db = 4.7189051677e+01\ncrossing_inn_v = 1.6463240349e+00\n"
    expect {[dict get [read_figures $good $transfer_figures] transfer_gain_db] == 47.189051677} "good output refused"
    expect_error {read_figures [string map {e+01 e+0l} $good] $transfer_figures} "transfer_gain_db is '4.7189051677e+0l'*"
    expect_error {read_figures [string map {1.6463240349e+00 nan} $good] $transfer_figures} "crossing_inn_v is 'nan'*"
    expect_error {read_figures [lindex [split $good \n] 0] $transfer_figures} "no figure crossing_inn_v*"
    expect_error {read_figures $good$good $transfer_figures} "* printed twice"
}

file delete -force $scratch
finish
