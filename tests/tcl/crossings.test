source [file join [file dirname [info script]] .. lib.tcl]
set argv0 {}
source [file join $::test_root study crossings.tcl]

set cases [file join $::test_root tests cases crossings]

case corners_read {
    set corners [read_corners [file join $cases config.toml]]
    expect {[llength $corners] == 2} "[llength $corners] corners"
    lassign $corners slow fast
    expect {[dict get $slow res] eq "nom" && [dict get $slow iref_scale] == 0.8} "slow_low: $slow"
    expect {[dict get $fast res] eq "high" && [dict get $fast temp] == 125 && [dict get $fast iref_scale] == 1.2} "fast_rc: $fast"
    expect_error {read_corners [file join $cases no_temp.toml]} "*a corner of*no_temp.toml has no temp*"
    expect_error {read_corners [file join $cases none.toml]} "*couldn't open*none.toml*"
}

case limits_read {
    set limits [read_limits [file join $::test_root signoff sc_integrator.limits.toml] {dc_gain settling}]
    expect {[dict get $limits dc_gain] eq {40 {}}} "dc_gain [dict get $limits dc_gain]"
    expect {[dict get $limits settling] eq {{} 400}} "settling [dict get $limits settling]"
    expect_error {read_limits [file join $::test_root signoff sc_integrator.limits.toml] {nothere}} "*has no row nothere*"
}

# just inside and just past each kind of bound
case bounds {
    expect {[met 40 {40 {}}]} "40 against min 40"
    expect {![met 39.999 {40 {}}]} "39.999 against min 40"
    expect {[met 400 {{} 400}]} "400 against max 400"
    expect {![met 400.001 {{} 400}]} "400.001 against max 400"
    expect_error {met nan {40 {}}} "*not a number*"
}

case worst_both_orders {
    foreach values {{44.1 52.3 55.0} {55.0 52.3 44.1}} {
        expect_near [worst $values {40 {}}] 44.1 1e-9 "least of $values"
        expect_near [worst $values {{} 400}] 55.0 1e-9 "greatest of $values"
    }
    expect_error {worst {} {40 {}}} "*no values*"
}

case values_read {
    set values [read_values [file join $cases values.csv]]
    expect {[dict get $values {dc_gain slow_low}] eq {44.1 52.3}} "gain [dict get $values {dc_gain slow_low}]"
    expect {[dict get $values {settling fast_rc}] eq {228.6}} "settling"
    expect_error {read_values [file join $cases garbled.csv]} "*'nan(ind)' is not a number*"
    expect_error {read_values [file join $cases headless.csv]} "*does not start with the values header*"
    expect_error {read_values [file join $cases none.csv]} "*couldn't open*none.csv*"
}

finish
