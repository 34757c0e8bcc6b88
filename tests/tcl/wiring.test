source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing wiring.tcl]

set cases [file join $::test_root tests cases wiring]

# a: 1.5 + 2 + 0.5 = 4 fF; b: 1.5 + 250 + 0.5 = 252 fF; vss: 2 + 250 = 252 fF
case sums_both_ends {
    set totals [wiring [file join $cases small.spice]]
    expect {[lsort [dict keys $totals]] eq {a b vss}} "nets [dict keys $totals]"
    expect_near [dict get $totals a] 4.0 1e-9 "a"
    expect_near [dict get $totals b] 252.0 1e-9 "b"
    expect_near [dict get $totals vss] 252.0 1e-9 "vss"
}
case values_and_suffixes {
    expect_near [farads 1.5f] 1.5e-15 1e-27 "1.5f"
    expect_near [farads 2E-15] 2e-15 1e-27 "2E-15"
    expect_near [farads 0.25pF] 0.25e-12 1e-24 "0.25pF"
    expect_near [farads 3] 3.0 1e-12 "3"
    expect_error {farads 1.5q} "cannot read the value '1.5q'"
    expect_error {farads f} "cannot read the value 'f'"
}
case garbled_value {
    expect_error {wiring [file join $cases garbled.spice]} "cannot read the value '1.5q'"
}
case extra_field {
    expect_error {wiring [file join $cases extra_field.spice]} "cannot read the capacitor line *"
}
case no_capacitor {
    expect_error {wiring [file join $cases no_capacitor.spice]} "no capacitor in *"
}
case missing_file {
    expect_error {wiring [file join $cases no_such.spice]} "*no_such.spice*"
}
case unknown_net {
    set status [catch {exec tclsh [file join $::test_root study ota_sizing wiring.tcl] \
        [file join $cases small.spice] a nm} message]
    expect {$status != 0} "no failure for an unknown net"
    expect {[string match "*no capacitor on net nm*" $message]} "message '$message'"
}
case printed_table {
    set output [exec tclsh [file join $::test_root study ota_sizing wiring.tcl] [file join $cases small.spice] b a]
    expect {$output eq [format "%-10s %8.2f\n%-10s %8.2f" b 252.0 a 4.0]} "output '$output'"
}

finish
