source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing sweep.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ota_op_[pid]]
file mkdir $scratch
write_text [file join $scratch .spiceinit] $spice_init
set schematic [file join $::test_root blocks ota ota.spice]
foreach corner [read_corners [file join $::test_root signoff sc_integrator.limits.toml]] {
    if {[dict get $corner name] eq "tt"} {
        set tt $corner
    }
}

# a bench on the OTA's schematic at tt, wrapped as the study wraps it, and
# its figures
proc bench_figures {name} {
    global scratch tt schematic
    set path [file join $scratch $name.sp]
    write_text $path [deck [file join $::test_root benches $name.sp] "$name at tt" $tt 0 1 $schematic {} {}]
    if {[catch {exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$scratch ngspice -b $path < /dev/null 2>@1} output]} {
        error "ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

case run_benches {
    set op [bench_figures ota_op]
    set loop [bench_figures ota_ac]
    foreach name {supply_ua gm_us source_ua sink_ua ce_ff} {
        expect {[dict exists $op $name] && [string is double -strict [dict get $op $name]]} "ota_op printed no $name"
    }
    expect {[dict exists $loop unity_gain_mhz]} "ota_ac printed no unity_gain_mhz"
}

# At b = 1 the supply carries I0 through the diodes and I0 through the
# outputs, so the largest output current in either direction is half of it.
case currents_by_hand {
    set half [expr {[dict get $op supply_ua] / 2}]
    expect_near [dict get $op source_ua] $half [expr {0.05 * $half}] "source_ua"
    expect_near [dict get $op sink_ua] $half [expr {0.05 * $half}] "sink_ua"
}

# The output transconductance over the 0.5 pF of ota_ac, against that
# bench's unity-gain frequency: the OTA's own output capacitance and the
# second pole make the crossover lower, but within 25%.
case transconductance_against_ota_ac {
    set crossing [expr {[dict get $op gm_us] * 1e-6 / (2 * acos(-1) * 0.5e-12) * 1e-6}]
    expect_near [dict get $loop unity_gain_mhz] $crossing [expr {0.25 * $crossing}] "unity gain in MHz"
}

# The input sees one pair device of 4 fingers of 3.5/4 um, half of its gate
# area through the moving tail node: 2.98 fF/um2 * 56 um2 / 2 = 83.4 fF
# from the kit's 11.6 nm gate oxide (toxe), within 35%.
case input_capacitance_by_hand {
    expect_near [dict get $op ce_ff] 83.4 [expr {0.35 * 83.4}] "ce_ff"
}

file delete -force $scratch
finish
