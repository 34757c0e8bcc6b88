source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root study ota_sizing offset_stats.tcl]

set cases [file join $::test_root tests cases offset_stats]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] offset_stats_[pid]]
set script [file join $::test_root study ota_sizing offset_stats.tcl]
file mkdir $scratch

# a run folder of one group and corner, the logs written from the given values
proc run_folder {name group corner values} {
    set rundir [file join $::scratch $name]
    file mkdir [file join $rundir $group $corner]
    set seed 1
    foreach value $values {
        write_text [run_path $rundir $group $corner $seed].log \
            "No. of Data Rows : 1\noffset_mv = [format %.10e $value]\n"
        incr seed
    }
    return $rundir
}

# three samples m - d, m, m + d have the mean m and the sample sigma d
proc triple {mean spread} {
    list [expr {$mean - $spread}] $mean [expr {$mean + $spread}]
}

proc run_script {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status $output]
}

# 1, 3, 5, 7, 9: mean 5, squares 16 + 4 + 0 + 4 + 16 = 40, sigma sqrt(40 / 4) = 3.16228
case hand_sample {
    set rundir [file join $scratch hand]
    file mkdir [file join $rundir all tt]
    for {set seed 1} {$seed <= 5} {incr seed} {
        file copy -force [file join $cases hand_sample seed_$seed.txt] [run_path $rundir all tt $seed].log
    }
    set values [read_offsets $rundir all tt {1 2 3 4 5}]
    expect {$values eq {1.0 3.0 5.0 7.0 9.0}} "values $values"
    set figures [offset_statistics $values]
    expect_near [dict get $figures mean] 5.0 1e-12 "mean"
    expect_near [dict get $figures sigma] 3.16228 1e-5 "sigma"
    expect_near [dict get $figures lower] -4.48683 1e-5 "mean - 3 sigma"
    expect_near [dict get $figures upper] 14.48683 1e-5 "mean + 3 sigma"
}
case hand_sample_order {
    set figures [offset_statistics {9 1 7 3 5}]
    expect_near [dict get $figures lower] -4.48683 1e-5 "mean - 3 sigma"
    expect_near [dict get $figures upper] 14.48683 1e-5 "mean + 3 sigma"
}
case hand_sample_table {
    lassign [run_script table [file join $scratch hand] -corners tt -samples 5] status output
    expect {$status == 0} "exit status $status: $output"
    set row [lindex [split $output \n] 2]
    expect {[string map {" " ""} $row] eq "|all|tt|1to5|5|5.00|3.16|-4.49|+14.49|"} "row '$row'"
}
case one_sample {
    expect_error {offset_statistics {1.5}} "1 samples, want two or more"
}

# window A has mean - 3 sigma -15.01, window B mean + 3 sigma +15.01, and
# window C +14.99, which is inside the 15 mV row
foreach {name order} {low_first {A B C} high_first {C B A}} {
    case windows_past_each_limit_$name {
        set windows [dict create A [triple -3.01 4] B [triple 3.01 4] C [triple 2.99 4]]
        set values [concat {*}[lmap window $order {dict get $windows $window}]]
        set figures [window_statistics $values 3 15.0]
        expect {[dict get $figures windows] == 3} "windows [dict get $figures windows]"
        expect {[dict get $figures missed] == 2} "missed [dict get $figures missed]"
        expect_near [dict get $figures lower_least] -15.01 1e-9 "least mean - 3 sigma"
        expect_near [dict get $figures lower_most] -8.99 1e-9 "most mean - 3 sigma"
        expect_near [dict get $figures upper_least] 8.99 1e-9 "least mean + 3 sigma"
        expect_near [dict get $figures upper_most] 15.01 1e-9 "most mean + 3 sigma"
    }
}
case windows_inside {
    set values [concat [triple -2.99 4] [triple 2.99 4]]
    set figures [window_statistics $values 3 15.0]
    expect {[dict get $figures missed] == 0} "missed [dict get $figures missed]"
}
case windows_drop_the_rest {
    set figures [window_statistics [concat [triple 0 1] [triple 0 1] {40 -40}] 3 15.0]
    expect {[dict get $figures windows] == 2 && [dict get $figures missed] == 0} "figures $figures"
}
case windows_too_few_samples {
    expect_error {window_statistics {1 2} 3 15.0} "2 samples hold no window of 3"
}

# result files
case one_value {
    expect_near [read_offset [file join $cases logs one_value.txt]] -0.425 1e-12 "offset_mv"
}
foreach {name pattern} {
    empty {no offset_mv in *empty.txt}
    no_value {no offset_mv in *no_value.txt}
    garbled {cannot read 'offset_mv = 1.2.3e+00' in *}
    not_a_number {cannot read 'offset_mv = nan' in *}
    two_values {2 values of offset_mv in *two_values.txt, want one}
} {
    case log_$name {
        expect_error [list read_offset [file join $cases logs $name.txt]] $pattern
    }
}
case log_missing {
    expect_error {read_offset [file join $cases logs no_such.txt]} "no log *no_such.txt"
}
case missing_seed {
    set rundir [run_folder short all tt {1 2}]
    expect_error {read_offsets $rundir all tt {1 2 3}} "no log *seed_3.log"
}
case failed_marker {
    set rundir [run_folder marked all tt {1 2 3}]
    write_text [file join $rundir all tt failed] "2"
    expect_error {read_offsets $rundir all tt {1 2 3}} "ngspice failed at tt, group all, seeds 2"
}

# ngspice fails on every seed when the netlist has no ota
case failed_run {
    lassign [run_script run [file join $cases no_ota.spice] [file join $scratch failed] \
        -corners tt -samples 2 -jobs 1] status output
    expect {$status != 0} "exit status 0: $output"
    expect {[string match "*ngspice failed at tt, group all, seeds 1 2*" $output]} "output '$output'"
    expect {![string match "*| all *" $output]} "a table was printed: $output"
}
case missing_netlist {
    lassign [run_script run [file join $cases no_such.spice] [file join $scratch none] -corners tt -samples 2] status output
    expect {$status != 0 && [string match "*no_such.spice*" $output]} "status $status, output '$output'"
}
case bad_options {
    foreach arguments {
        {table x -samples 1}
        {table x -first 0}
        {table x -jobs two}
        {table x -windows 1}
        {table x -windows 40 -groups pair}
        {table x -groups mirror_c}
        {table x -corners nokit_hot}
    } {
        lassign [run_script {*}$arguments] status output
        expect {$status != 0} "no failure for '$arguments'"
    }
}

# groups
case groups_by_gate {
    set text [vary_only [read_text [file join $cases small.spice]] pair]
    set marked {}
    foreach line [split $text \n] {
        if {[regexp {^(X\d+) .*mult=1e12$} $line -> name]} {
            lappend marked $name
        }
    }
    expect {$marked eq {X2 X3 X4 X5 X6}} "marked $marked"
    expect {[string match "*X1 pb inn tail vss * w=3.5 l=4\n*" $text]} "continuation not joined"
    expect {[string match "*\nC0 pa vss 1.2f\n*" $text]} "capacitor changed"
}
case each_group {
    set text [read_text [file join $cases small.spice]]
    foreach {group kept} {mirror_a X2 mirror_b X3 nmirror X4 tail X5 other X6} {
        set varied [vary_only $text $group]
        set unmarked [lmap line [split $varied \n] {
            expr {[regexp {^(X\d+) } $line -> name] && ![string match *mult=1e12 $line] ? $name : [continue]}
        }]
        expect {$unmarked eq $kept} "$group keeps $unmarked"
    }
    expect {[vary_only $text all] eq $text} "group all changed the netlist"
}
case group_without_device {
    expect_error {vary_only [read_text [file join $cases pair_only.spice]] tail} "no transistor of group tail *"
}
case device_with_mult {
    expect_error {vary_only [read_text [file join $cases with_mult.spice]] pair} "*already has a mult"
}
case short_device_line {
    expect_error {vary_only [read_text [file join $cases short_line.spice]] pair} "cannot read the transistor line *"
}
case unknown_group {
    expect_error {vary_only "" mirror_c} "unknown group 'mirror_c'*"
}

# shares of the variance: sigma 1 for all, 0.7 and sqrt(0.60) or sqrt(0.62)
# for two groups, so the sum is 109% or 111%
case shares_by_hand {
    lassign [variance_shares {all 2.0 pair 1.0 mirror_a 1.0 nmirror 1.4142135624}] shares sum
    expect_near [dict get $shares pair] 0.25 1e-9 "pair"
    expect_near [dict get $shares nmirror] 0.5 1e-9 "nmirror"
    expect_near $sum 1.0 1e-9 "sum"
}
# all 0, 2, 5 has the deviations -7/3, -1/3 and 8/3, the two groups 0, 1, 2
# each -1, 0 and 1, so the residuals are -1/3, -1/3 and 2/3 and their rms is
# sqrt(6/27) = 0.471405
case residual_by_hand {
    set residual [residual_rms {all {0 2 5} pair {0 1 2} mirror_a {2 3 4}}]
    expect_near $residual 0.471405 1e-6 "residual"
    expect_near [residual_rms {all {0 2 4} pair {0 1 2} mirror_a {2 3 4}}] 0.0 1e-12 "residual of a sum"
}
case residual_unequal_counts {
    expect_error {residual_rms {all {0 2 4} pair {0 1}}} "group pair has 2 samples, want 3"
}
case residual_without_full_run {
    expect_error {residual_rms {pair {0 1 2}}} "no run of group all *"
}
case shares_without_full_run {
    expect_error {variance_shares {pair 1.0}} "no run of group all *"
}
foreach {name spread status} {inside 0.7745966692 0 outside 0.7874007874 1} {
    case shares_sum_$name {
        set rundir [run_folder shares_$name all tt [triple 0 1]]
        run_folder shares_$name pair tt [triple 0.5 0.7]
        run_folder shares_$name mirror_a tt [triple -0.5 $spread]
        lassign [run_script table $rundir -corners tt -samples 3 -groups {all pair mirror_a}] code output
        expect {$code == $status} "exit status $code: $output"
        if {$status} {
            expect {[string match "*do not add up * within 10%: tt 111.0%*" $output]} "output '$output'"
        } else {
            expect {[string match "*| tt * | sum * | * 109.0% |*" $output]} "output '$output'"
        }
    }
}

file delete -force $scratch
finish
