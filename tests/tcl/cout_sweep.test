source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join $::test_root tests cases cout_sweep]
set bench [file join $::test_root benches cout_sweep.sp]
set step_bench [file join $::test_root benches integrator_step.sp]
set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cout_sweep_[pid]]
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10"
close $channel

set figure_names {settling_1p_ns settling_2p_ns settling_3p_ns settling_4p_ns settling_spread_pct}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the bench's lines from its spread label to the end of its control block
proc spread_block {} {
    if {![regexp {\n(\* spread over Cout\n.*?)\n\.endc} [read_text $::bench] -> block]} {
        error "no spread block in $::bench"
    }
    return $block
}

# Runs a case deck with the bench's spread block in place of its marker line,
# and returns the exit status, every printed figure and the output.
proc run_case {name} {
    global cases scratch
    set marker "* spread block of benches/cout_sweep.sp"
    set lines [split [read_text [file join $cases $name.sp]] \n]
    set at [lsearch -exact $lines $marker]
    if {$at < 0} {
        error "$name: no line '$marker'"
    }
    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [join [lreplace $lines $at $at [spread_block]] \n]
    close $channel
    set status [catch {
        exec env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$scratch ngspice -b $deck < /dev/null 2>@1
    } output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            if {[dict exists $figures $figure]} {
                error "$name: $figure printed twice"
            }
            dict set figures $figure $value
        }
    }
    return [list $status $figures $output]
}

proc expect_spread {name times spread} {
    lassign [run_case $name] status figures output
    expect {$status == 0} "$name: ngspice exited with status $status"
    expect {[lsort [dict keys $figures]] eq [lsort $::figure_names]} "$name: printed [dict keys $figures]"
    foreach figure [lrange $::figure_names 0 3] time $times {
        expect_near [dict get $figures $figure] $time 1e-6 "$name: $figure"
    }
    expect_near [dict get $figures settling_spread_pct] $spread 1e-6 "$name: settling_spread_pct"
}

proc expect_failure {name message} {
    lassign [run_case $name] status figures output
    expect {$status != 0} "$name: ngspice exited with status 0"
    expect {![dict exists $figures settling_spread_pct]} "$name: printed settling_spread_pct"
    expect {[string match "*cout_sweep.sp: error: $message*" $output]} "$name: no error '$message'"
}

# The least time is 150 ns and the greatest 210 ns in every order, so the
# spread is 100 (210 - 150) / 150 = 40%.
case least_first {
    expect_spread least_first {150 180 165 210} 40.0
}
case least_last {
    expect_spread least_last {210 165 180 150} 40.0
}
case least_and_greatest_inside {
    expect_spread inner {190 150 210 200} 40.0
}

case missing_time {
    expect_failure missing "a settling time of the four copies is missing"
}
case two_times_for_one_copy {
    expect_failure two_values "a settling time of the four copies is missing"
}
case zero_time {
    expect_failure zero "a settling time of the four copies is not positive"
}

# a number of a kit file, with a unit suffix of u taken as 1e-6
proc kit_number {path pattern} {
    if {![regexp $pattern [read_text $path] -> value]} {
        error "no match for '$pattern' in $path"
    }
    if {[string index $value end] eq "u"} {
        set value [expr {[string range $value 0 end-1] * 1e-6}]
    }
    if {![string is double -strict $value]} {
        error "'$value' in $path is not a number"
    }
    return $value
}

proc expect_formula {path line} {
    if {[string first $line [read_text $path]] < 0} {
        error "$path has no line '$line'"
    }
}

# Capacitance in pF of a square MiM of side w um at tt, by hand from the
# parameters of each model card. The ngspice card adds the drawn side, m3_dw
# and tol_m3, and has an area and a perimeter term. The continuous card that
# sign-off simulates adds sw_cap_mim_dw and has an area term alone.
proc mim_formulas {} {
    global kit
    set ngspice [file join $kit libs.tech ngspice]
    set card [file join $kit libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]
    expect_formula $card ".param wc = 'w+m3_dw*1e6+tol_m3*1e6'"
    expect_formula $card ".param carea = 'camimc*(wc)*(lc)'"
    expect_formula $card ".param cperim = 'cpmimc*((wc)+(lc))*2'"
    set area [kit_number [file join $ngspice r+c res_typical__cap_typical__lin.spice] {camimc\s*=\s*(\S+)}]
    set perimeter [kit_number [file join $ngspice r+c res_typical__cap_typical__lin.spice] {cpmimc\s*=\s*(\S+)}]
    set widen [expr {[kit_number [file join $ngspice sky130_fd_pr__model__r+c.model.spice] {m3_dw\s*=\s*(\S+)}] \
        + [kit_number [file join $ngspice r+c res_typical__cap_typical.spice] {tol_m3\s*=\s*(\S+)}]}]
    set formulas [dict create ngspice [list $area $perimeter [expr {$widen * 1e6}]]]

    set combined [file join $kit libs.tech combined continuous]
    set card [file join $combined models_capacitors.spice]
    expect_formula $card ".param  wc = {w+sw_cap_mim_dw*1e6}"
    expect_formula $card "+ carea = \{sw_cap_mim_ca*wc*lc*("
    set nominal [file join $combined parameters_cap_nom.spice]
    set area [kit_number $nominal {sw_cap_mim_ca = \{([0-9.eE+-]+)\+corner_factor}]
    set widen [kit_number $nominal {sw_cap_mim_dw = \{([0-9.eE+-]+)\+corner_factor}]
    dict set formulas continuous [list $area 0.0 [expr {$widen * 1e6}]]
    return $formulas
}

proc mim_pf {formula side} {
    lassign $formula area perimeter widen
    set drawn [expr {$side + $widen}]
    return [expr {($area * $drawn * $drawn + $perimeter * 4 * $drawn) * 1e12}]
}

# the bench's .param values
proc bench_params {} {
    set params [dict create]
    foreach line [split [read_text $::bench] \n] {
        if {[string match ".param *" $line]} {
            foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set params $name $value
            }
        }
    }
    return $params
}

# sides in um of Cin, Cout and CS of the copy for Cout of size pF
proc copy_sides {size} {
    set params [bench_params]
    set text [read_text $::bench]
    set sides [dict create]
    foreach {kind top bottom} {Cin right left Cout vg out Cs csn out} {
        set pattern "^X$kind$size\[ab\]? $top$size $bottom$size sky130_fd_pr__cap_mim_m3_1 w=\\{(\\w+)\\} l=\\{(\\w+)\\}$"
        set found [regexp -all -inline -line $pattern $text]
        if {![llength $found]} {
            error "no $kind of the copy for $size pF"
        }
        foreach {-> width length} $found {
            expect {$width eq $length} "$kind of the copy for $size pF is not square"
            if {![dict exists $params $width]} {
                error "no .param $width"
            }
            dict lappend sides $kind [dict get $params $width]
        }
    }
    return $sides
}

proc copy_pf {formula sides kind} {
    set total 0.0
    foreach side [dict get $sides $kind] {
        set total [expr {$total + [mim_pf $formula $side]}]
    }
    return $total
}

# Cout of each copy within 2% of its size by both cards, and Cin and CS
# within 2% of the block's 0.5 pF, each made of two 11 um units.
case mim_sizes {
    set formulas [mim_formulas]
    foreach size {1 2 3 4} {
        set sides [copy_sides $size]
        expect {[llength [dict get $sides Cout]] == 1} "Cout of the copy for $size pF is not one capacitor"
        foreach kind {Cin Cs} {
            expect {[dict get $sides $kind] eq {11 11}} "$kind of the copy for $size pF: [dict get $sides $kind]"
        }
        dict for {card formula} $formulas {
            set cout [copy_pf $formula $sides Cout]
            expect {abs($cout - $size) <= 0.02 * $size} "Cout $cout pF for $size pF by the $card card"
            foreach kind {Cin Cs} {
                set value [copy_pf $formula $sides $kind]
                expect {abs($value - 0.5) <= 0.02 * 0.5} "$kind $value pF for $size pF by the $card card"
            }
        }
    }
}

# times and levels of a source's pwl, with the bench's period and edge
proc pwl_points {path source} {
    set text [string map [list "\n+" " "] [read_text $path]]
    if {![regexp -line "^$source \\S+ vcm pwl\\((.*)\\)\$" $text -> body]} {
        error "no pwl source $source in $path"
    }
    set points {}
    foreach token [regexp -all -inline {\{[^\}]*\}|\S+} $body] {
        if {[string index $token 0] eq "\{"} {
            set token [expr [string map {period 1e-6 edge 1e-9} [string range $token 1 end-1]]]
        }
        if {![string is double -strict $token]} {
            error "'$token' in $source of $path is not a number"
        }
        lappend points $token
    }
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "$source of $path has [llength $points] numbers"
    }
    return $points
}

proc pwl_at {points time} {
    set level [lindex $points 1]
    foreach {at value} $points {
        if {$at > $time} {
            return [expr {$level + ($value - $level) * ($time - $previous) / ($at - $previous)}]
        }
        set previous $at
        set level $value
    }
    return $level
}

# Each transfer moves out by (Cin/Cout)(vin - vcm), with vin taken in the
# middle of phi1 of periods 1 to 12. Every copy's steps must be those of the
# step bench (Cout = 4 Cin) within 1%, and its output must stay within
# vcm +- 0.75 V.
case output_staircase {
    set formula [dict get [mim_formulas] ngspice]
    set block [pwl_points $::step_bench Vin]
    foreach size {1 2 3 4} {
        set sides [copy_sides $size]
        set gain [expr {[copy_pf $formula $sides Cin] / [copy_pf $formula $sides Cout]}]
        set input [pwl_points $::bench Vin$size]
        set out 0.0
        for {set period 1} {$period <= 12} {incr period} {
            set time [expr {($period + 0.25) * 1e-6}]
            set step [expr {$gain * [pwl_at $input $time]}]
            set want [expr {[pwl_at $block $time] / 4.0}]
            expect_near $step $want [expr {0.01 * abs($want)}] "step of the copy for $size pF at transfer $period"
            set out [expr {$out + $step}]
            expect {abs($out) <= 0.75} "out of the copy for $size pF is $out V from vcm after transfer $period"
        }
    }
}

file delete -force $scratch
finish
