set root [file normalize [file join [file dirname [info script]] .. ..]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set jobs 2
set spice_init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

proc usage {} {
    puts stderr "usage: tclsh study/ota_sizing/sweep.tcl CANDIDATES RUNDIR\
        \[-samples N\] \[-corners LIST\] \[-only NAMES\] \[-wiring CAP\] \[-transfer none|all|CORNERS\] \[-table corners|summary\] \[-jobs N\]"
    exit 2
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corners of the limits file, res and cap nominal where not given
proc read_corners {path} {
    set corners {}
    set corner {}
    foreach line [concat [split [read_text $path] \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $corner]} {
                foreach key {name process vdd temp iref_scale} {
                    if {![dict exists $corner $key]} {
                        error "a corner of $path has no $key"
                    }
                }
                lappend corners $corner
            }
            set corner {}
            if {$line eq {[[corner]]}} {
                set corner [dict create res nom cap nom]
            }
        } elseif {[dict size $corner] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            if {$key eq "params"} {
                if {![regexp {iref_scale\s*=\s*([0-9.eE+-]+)} $value -> scale]} {
                    error "a corner of $path has no iref_scale: '$line'"
                }
                dict set corner iref_scale $scale
            } else {
                dict set corner $key $value
            }
        }
    }
    if {![llength $corners]} { error "no corners in $path" }
    return $corners
}

# the named corners of the limits file, or all of them
proc select_corners {names} {
    global root
    set corners [read_corners [file join $root signoff sc_integrator.limits.toml]]
    if {![llength $names]} {
        return $corners
    }
    set chosen [lmap corner $corners {
        expr {[dict get $corner name] in $names ? $corner : [continue]}
    }]
    if {[llength $chosen] != [llength $names]} {
        error "unknown corner in '$names'"
    }
    return $chosen
}

# threshold mismatch coefficients of the kit, in mV um
proc read_mismatch {} {
    global kit
    set text [read_text [file join $kit continuous models_global.spice]]
    foreach kind {nfet pfet} {
        if {![regexp "sw_mm_vth0_sky130_fd_pr__${kind}_g5v0d10v5\\s*=\\s*(\\S+)" $text -> value]} {
            error "no mismatch coefficient for the $kind in models_global.spice"
        }
        dict set coefficients $kind [expr {1000.0 * $value}]
    }
    return $coefficients
}

# kit files in the order that signoff writes them
proc header {corner mismatch seed} {
    global kit
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set passive_corner res_[expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]
    set lines [list \
        ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_$res.spice" \
        ".include $kit/continuous/parameters_cap_$cap.spice"]
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $kit/continuous/models_$name.spice"
    }
    lappend lines \
        ".include $kit/corners/$process.spice" \
        ".include $kit/corners/$process/specialized_cells.spice" \
        ".include $kit/rescap/$passive_corner.spice" \
        ".include $kit/rescap/${passive_corner}__lin.spice" \
        ".option seed=$seed" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] iref_scale=[dict get $corner iref_scale]"
    return [join $lines \n]
}

set param_line {^\.param\s+(\w+)_w=(\S+)\s+\1_l=(\S+)\s+\1_nf=(\S+)\s*$}

proc schematic_sizes {text} {
    set sizes [dict create]
    foreach line [split $text \n] {
        if {[regexp $::param_line $line -> group w l nf]} {
            dict set sizes $group [dict create w $w l $l nf $nf]
        }
    }
    return $sizes
}

# the schematic with one candidate's sizes in its .param lines
proc variant {text sizes} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp $::param_line $line -> group w l nf]} {
            set values [dict create w $w l $l nf $nf]
            if {[dict exists $sizes $group]} {
                set values [dict merge $values [dict get $sizes $group]]
            }
            dict with values {
                set line ".param ${group}_w=$w ${group}_l=$l ${group}_nf=$nf"
            }
        }
        lappend out $line
    }
    foreach group [dict keys $sizes] {
        if {![regexp "\n\\.param\\s+${group}_w=" "\n$text"]} {
            error "no .param line for group $group in the schematic"
        }
    }
    return [join $out \n]
}

# a bench with the kit header, the candidate's schematic and extra lines
proc deck {bench title corner mismatch seed schematic extra_net extra_control} {
    global root
    set body [lrange [split [read_text $bench] \n] 1 end]
    set body [string map [list {$ROOT} $root] \n[join $body \n]]
    if {![string match "*\n.control\n*" $body]} {
        error "$bench has no .control line"
    }
    set body [string map [list "\n.control\n" "\n$extra_net\n.control\n$extra_control\n"] $body]
    return "$title\n[header $corner $mismatch $seed]\n.include $schematic$body\n"
}

set probes {
    gm1 m.xdut.xm1a.msky130_fd_pr__nfet_g5v0d10v5 gm
    gm2 m.xdut.xm2a.msky130_fd_pr__pfet_g5v0d10v5 gm
    gm4 m.xdut.xm4.msky130_fd_pr__nfet_g5v0d10v5 gm
    tail m.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5 id
    vdsat3 m.xdut.xm3a.msky130_fd_pr__pfet_g5v0d10v5 vdsat
    vdsat5 m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5 vdsat
}

# the deck with its one out_shift line set to the given shift
proc set_out_shift {text shift} {
    set pattern {^\.param[ \t]+out_shift[ \t]*=[ \t]*\S+[ \t]*$}
    set count [regsub -all -line $pattern $text ".param out_shift=$shift" text]
    if {$count == 0} {
        error "no line '.param out_shift=...' to set the output shift"
    }
    if {$count > 1} {
        error "$count lines '.param out_shift=...', want one"
    }
    return $text
}

proc wiring_lines {} {
    global wiring
    return [join [lmap net {pa pb nm} {format "Cwire_%s xdut.%s 0 %s" $net $net $wiring}] \n]
}

# Wiring on the three mirror nodes, in the study only. A shift puts the
# output that far from vcm while the inputs stay at vcm.
proc ac_deck {corner schematic shift} {
    global root probes
    set net [wiring_lines]
    set control [list op "let supply = -i(vdd) - 1u*[dict get $corner iref_scale]" "print supply"]
    foreach {name device parameter} $probes {
        lappend control "let $name = @$device\[$parameter\]" "print $name"
    }
    set text [deck [file join $root benches ota_ac.sp] \
        "sizing study, loop gain at [dict get $corner name], output at vcm + $shift V" \
        $corner 0 1 $schematic $net [join $control \n]]
    if {[catch {set_out_shift $text $shift} text]} {
        error "benches/ota_ac.sp: $text"
    }
    return $text
}

# the integrator's transfer phase with the same wiring on the mirror nodes
proc transfer_deck {corner schematic} {
    global root
    deck [file join $root study ota_sizing transfer.sp] \
        "sizing study, transfer phase at [dict get $corner name]" $corner 0 1 $schematic [wiring_lines] {}
}

# seed 0 is the run without mismatch, whose offset is the systematic part
proc offset_deck {corner schematic seed} {
    global root
    deck [file join $root benches ota_offset.sp] "sizing study, offset at [dict get $corner name], sample $seed" \
        $corner [expr {$seed > 0}] $seed $schematic {} {}
}

# candidates over every combination of pair, pfet mirror, nfet mirror and
# tail, each size given as width per finger x length
proc size_grid {pairs pfets nfets tails} {
    set candidates {}
    foreach pair $pairs {
        foreach pfet $pfets {
            foreach nfet $nfets {
                foreach tail $tails {
                    set sizes {}
                    foreach {size group} [list $pair pair $pfet pmirror $pfet pout $nfet nmirror] {
                        if {![regexp {^([0-9.]+)x([0-9.]+)$} $size -> w l]} {
                            error "size '$size' of $group is not WIDTHxLENGTH"
                        }
                        dict set sizes $group [dict create w $w l $l]
                    }
                    if {![string is integer -strict $tail] || $tail < 1} {
                        error "tail '$tail' is not a finger count"
                    }
                    dict set sizes tail [dict create nf $tail]
                    lappend candidates pair${pair}_pfet${pfet}_nfet${nfet}_tail$tail $sizes
                }
            }
        }
    }
    return $candidates
}

# job pool
set queue {}
set running 0
set results [dict create]

proc launch {} {
    while {$::running < $::jobs && [llength $::queue]} {
        set ::queue [lassign $::queue job]
        lassign $job key path
        set command [list env OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=[file dirname $path] ngspice -b $path]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        incr ::running
        dict set ::results $key [dict create]
        set ::output($key) ""
        fileevent $channel readable [list collect $channel $key $path]
    }
    if {!$::running} { set ::done 1 }
}

proc collect {channel key path} {
    if {[gets $channel line] >= 0} {
        append ::output($key) $line\n
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set ::results $key $name $value
        }
        return
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        dict set ::results $key failed 1
    }
    write_text [file rootname $path].log $::output($key)
    unset ::output($key)
    incr ::running -1
    launch
}

proc run_all {} {
    set ::done 0
    launch
    if {!$::done} { vwait ::done }
}

proc mean_sigma {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean)**2}] }
    return [list $mean [expr {sqrt($square / ($count - 1))}]]
}

# Pelgrom estimate of the input offset, 3 sigma in mV, with the total width of
# each device as the kit's mismatch model takes it
proc offset_estimate {sizes gm1 gm2 gm4} {
    global mismatch
    foreach group {pair pmirror pout nmirror} {
        dict with sizes $group {
            set area($group) [expr {$w * $nf * $l}]
        }
    }
    set nfet [dict get $mismatch nfet]
    set pfet [dict get $mismatch pfet]
    set variance [expr {2 * $nfet**2 / $area(pair)
        + 2 * ($gm2 / $gm1)**2 * ($pfet**2 / $area(pmirror) + $pfet**2 / $area(pout))
        + 2 * ($gm4 / $gm1)**2 * $nfet**2 / $area(nmirror)}]
    return [expr {3 * sqrt($variance)}]
}

# figures of one candidate at one corner
proc figures {name sizes corner_name} {
    global results samples
    set ac [dict get $results [list $name $corner_name ac]]
    set row [dict create]
    foreach {figure key scale} {dc_gain_db gain 1 phase_margin_deg phase_margin 1 unity_gain_mhz unity_gain 1
                                supply supply 1e6 tail tail 1e6} {
        if {[dict exists $ac $figure] && ![dict exists $ac failed]} {
            dict set row $key [expr {[dict get $ac $figure] * $scale}]
        }
    }
    if {[dict exists $results [list $name $corner_name transfer]]} {
        set run [dict get $results [list $name $corner_name transfer]]
        if {[dict exists $run settling_ns] && ![dict exists $run failed]} {
            dict set row settling [dict get $run settling_ns]
        }
    }
    foreach kind {high low} {
        set swing [dict get $results [list $name $corner_name $kind]]
        if {[dict exists $swing dc_gain_db] && ![dict exists $swing failed]} {
            dict set row $kind [dict get $swing dc_gain_db]
        }
    }
    if {[dict exists $ac gm1] && [dict exists $ac gm2] && [dict exists $ac gm4]} {
        dict set row estimate [offset_estimate $sizes [dict get $ac gm1] [dict get $ac gm2] [dict get $ac gm4]]
    }
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set run [dict get $results [list $name $corner_name $seed]]
        if {[dict exists $run offset_mv] && ![dict exists $run failed]} {
            lappend offsets [dict get $run offset_mv]
        }
    }
    set run [dict get $results [list $name $corner_name 0]]
    if {[dict exists $run offset_mv] && ![dict exists $run failed]} {
        dict set row systematic [dict get $run offset_mv]
        if {[dict exists $row estimate]} {
            dict set row bound [expr {abs([dict get $run offset_mv]) + [dict get $row estimate]}]
        }
    }
    dict set row count [llength $offsets]
    if {[llength $offsets] > 1} {
        lassign [mean_sigma $offsets] mean sigma
        dict set row mean $mean
        dict set row spread [expr {3 * $sigma}]
    }
    return $row
}

# the entry {value where} with the least or the most value
proc extreme {entries which} {
    if {![llength $entries]} { error "no values to pick from" }
    set sorted [lsort -real -index 0 $entries]
    return [expr {$which eq "least" ? [lindex $sorted 0] : [lindex $sorted end]}]
}

proc cell {row key {digits 2}} {
    if {![dict exists $row $key]} { return fail }
    return [format %.${digits}f [dict get $row $key]]
}

proc main {arguments} {
    global root samples wiring mismatch full_sizes queue results spice_init
    if {[llength $arguments] < 2 || [llength $arguments] % 2} usage
    lassign $arguments candidate_file rundir
    set samples 0
    set only {}
    set corner_names {}
    set wiring 15f
    set transfer none
    set table corners
    foreach {option value} [lrange $arguments 2 end] {
        switch -- $option {
            -samples { set samples $value }
            -corners { set corner_names $value }
            -only { set only $value }
            -wiring { set wiring $value }
            -transfer { set transfer $value }
            -table { set table $value }
            -jobs { set ::jobs $value }
            default usage
        }
    }
    if {$table ni {corners summary}} usage
    if {![string is integer -strict $::jobs] || $::jobs < 1} usage

    set corners [select_corners $corner_names]
    if {$transfer ni {none all}} {
        foreach name $transfer {
            if {$name ni [lmap corner $corners {dict get $corner name}]} {
                error "unknown corner '$name' in -transfer"
            }
        }
    }
    set mismatch [read_mismatch]
    source $candidate_file
    set schematic_text [read_text [file join $root blocks ota ota.spice]]

    # decks, one folder per candidate
    set chosen {}
    foreach {name sizes} $candidates {
        if {[llength $only] && $name ni $only} continue
        lappend chosen $name
        set folder [file join $rundir $name]
        file mkdir $folder
        write_text [file join $folder .spiceinit] $spice_init
        set text [variant $schematic_text $sizes]
        set schematic [file join $folder ota.spice]
        write_text $schematic $text
        set full_sizes($name) [schematic_sizes $text]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            foreach {kind shift} {ac 0 high 0.75 low -0.75} {
                set path [file join $folder ${kind}_$corner_name.sp]
                write_text $path [ac_deck $corner $schematic $shift]
                lappend queue [list [list $name $corner_name $kind] $path]
            }
            if {$transfer eq "all" || $corner_name in $transfer} {
                set path [file join $folder transfer_$corner_name.sp]
                write_text $path [transfer_deck $corner $schematic]
                lappend queue [list [list $name $corner_name transfer] $path]
            }
            for {set seed 0} {$seed <= $samples} {incr seed} {
                set path [file join $folder offset_${corner_name}_$seed.sp]
                write_text $path [offset_deck $corner $schematic $seed]
                lappend queue [list [list $name $corner_name $seed] $path]
            }
        }
    }
    if {![llength $chosen]} { error "no candidate selected" }
    run_all

    # tables
    if {$table eq "corners"} {
        set format "| %-12s | %-8s | %7s | %10s | %10s | %16s | %14s | %11s | %7s | %7s | %8s | %13s | %7s | %9s | %7s |"
        puts [format $format candidate corner gain_dB +0.75V_dB -0.75V_dB phase_margin_deg unity_gain_MHz settling_ns I0_uA ota_uA pelgrom systematic_mV mean_mV 3sigma_mV samples]
        puts [format $format {*}[lrepeat 15 ---]]
        foreach name $chosen {
            foreach corner $corners {
                set corner_name [dict get $corner name]
                set row [figures $name $full_sizes($name) $corner_name]
                puts [format $format $name $corner_name [cell $row gain] [cell $row high] [cell $row low] \
                    [cell $row phase_margin] [cell $row unity_gain] \
                    [expr {[dict exists $row settling] ? [cell $row settling 1] : "-"}] [cell $row tail] [cell $row supply] [cell $row estimate] [cell $row systematic] \
                    {*}[if {$samples} {list [cell $row mean] [cell $row spread]} else {list - -}] \
                    [dict get $row count]/$samples]
            }
        }
    } else {
        set format "| %-32s | %13s | %22s | %22s | %14s | %18s | %15s | %26s | %15s |"
        puts [format $format candidate "least gain_dB" "least ±0.75V gain_dB" "least phase_margin_deg" unity_gain_MHz "most settling_ns" "most pelgrom_mV" "most pelgrom + |systematic|" "most 3sigma_mV"]
        puts [format $format {*}[lrepeat 9 ---]]
        foreach name $chosen {
            set worst [dict create]
            set failed 0
            foreach corner $corners {
                set corner_name [dict get $corner name]
                set row [figures $name $full_sizes($name) $corner_name]
                foreach key {gain phase_margin unity_gain estimate bound} {
                    if {![dict exists $row $key]} { set failed 1; continue }
                    dict lappend worst $key [list [dict get $row $key] $corner_name]
                }
                foreach kind {high low} {
                    if {![dict exists $row $kind]} { set failed 1; continue }
                    dict lappend worst swing [list [dict get $row $kind] "$corner_name $kind"]
                }
                if {[dict exists $row spread]} {
                    dict lappend worst spread [list [dict get $row spread] $corner_name]
                }
                if {$transfer eq "all" || $corner_name in $transfer} {
                    if {![dict exists $row settling]} { set failed 1; continue }
                    dict lappend worst settling [list [dict get $row settling] $corner_name]
                }
            }
            if {$failed} {
                puts [format $format $name fail fail fail fail fail fail fail fail]
                continue
            }
            set least_gain [extreme [dict get $worst gain] least]
            set least_swing [extreme [dict get $worst swing] least]
            set least_phase_margin [extreme [dict get $worst phase_margin] least]
            set least_unity_gain [extreme [dict get $worst unity_gain] least]
            set most_unity_gain [extreme [dict get $worst unity_gain] most]
            set most_estimate [extreme [dict get $worst estimate] most]
            set most_bound [extreme [dict get $worst bound] most]
            set spread -
            if {[dict exists $worst spread]} {
                lassign [extreme [dict get $worst spread] most] value where
                set spread "[format %.2f $value] $where"
            }
            set settling -
            if {[dict exists $worst settling]} {
                lassign [extreme [dict get $worst settling] most] value where
                set settling "[format %.1f $value] $where"
            }
            puts [format $format $name \
                "[format %.2f [lindex $least_gain 0]] [lindex $least_gain 1]" \
                "[format %.2f [lindex $least_swing 0]] [join [lindex $least_swing 1] { }]" \
                "[format %.2f [lindex $least_phase_margin 0]] [lindex $least_phase_margin 1]" \
                "[format %.1f [lindex $least_unity_gain 0]]-[format %.1f [lindex $most_unity_gain 0]]" \
                $settling "[format %.2f [lindex $most_estimate 0]] [lindex $most_estimate 1]" \
                "[format %.2f [lindex $most_bound 0]] [lindex $most_bound 1]" $spread]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
