set root [file normalize [file join [file dirname [info script]] ..]]

proc usage {} {
    puts stderr "usage: tclsh study/paper_relations.tcl RUNDIR \[-jobs N\] \[-doc PATH\] \[-reuse 1\]"
    exit 2
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# every "name = number" line of a run log; a line of that form whose value
# is not a number is an error
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "$path: cannot read '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where printed no $name"
    }
    return [dict get $figures $name]
}

# one signoff sim run of a project tree in its own folder; the figures of
# each corner and value of --at, keyed by the run folder's name. signoff sim
# exits non-zero where a row is missed, as the b = 2 variant misses phase
# margin, so a run counts as failed only when it leaves no run log or its
# output names an ngspice error; a figure that a run did not print fails
# where it is read.
proc simulate {tree rundir name bench arguments} {
    global jobs reuse
    set out [file join $rundir $name]
    set output ""
    if {!$reuse} {
        catch {
            exec sh -c "cd [list $tree] && signoff sim signoff/sc_integrator.toml $bench --out [list $out] -j $jobs $arguments" 2>@1
        } output
    }
    set logs [glob -nocomplain -directory [file join $out spec $bench] */run.log]
    if {![llength $logs] || [string match -nocase "*ngspice*error*" $output]} {
        error "signoff sim $bench $arguments failed:\n[join [lrange [split $output \n] end-10 end] \n]"
    }
    set runs [dict create]
    foreach log $logs {
        dict set runs [file tail [file dirname $log]] [read_figures $log]
    }
    return $runs
}

# a copy of the project's sources whose pfet mirrors have the ratio b, with
# pout drawn with 2b fingers against the two of pmirror
proc variant_tree {root copy b} {
    set fingers [expr {2 * $b}]
    if {$fingers != round($fingers) || $fingers < 1} {
        error "b of $b needs a whole number of output fingers"
    }
    set fingers [expr {int(round($fingers))}]
    file delete -force $copy
    file mkdir $copy
    foreach folder {anilay benches blocks signoff} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    foreach {file pattern replacement} [list \
            params.tcl {(pout +\{kind pfet w \S+ +l \S+ +nf) \d+\}} "\\1 $fingers\}" \
            ota.spice {(\.param pout_w=\S+ pout_l=\S+ pout_nf=)\d+} "\\1$fingers"] {
        set path [file join $copy blocks ota $file]
        set text [read_text $path]
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "$path: no single pout line to change"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $copy
}

# relations of the reference paper, in SI units

proc slew_rate {b current load} {
    expr {$b * $current / $load}
}

# transfer-phase load of section 5.2
proc transfer_load {cst cout cin ce} {
    expr {$cst + $cout * ($cin + $ce) / ($cout + $cin + $ce)}
}

proc feedback_factor {cout cin ce} {
    expr {$cout / ($cout + $cin + $ce)}
}

# time constant of section 6.3.1 as the paper writes it for the integrator
proc paper_tau {cin cst b gm1} {
    expr {($cin + $cst) / ($b * $gm1)}
}

# the same with the finite Cout and the input capacitance kept
proc full_tau {cst cout cin ce b gm1} {
    expr {[transfer_load $cst $cout $cin $ce] / ([feedback_factor $cout $cin $ce] * $b * $gm1)}
}

# The same loop with the OTA's second pole p2: the slower of the two closed
# loop poles, or their real part where they are complex.
proc two_pole_tau {cst cout cin ce b gm1 p2} {
    set loop [expr {[feedback_factor $cout $cin $ce] * $b * $gm1 / [transfer_load $cst $cout $cin $ce]}]
    set discriminant [expr {1 - 4 * $loop / $p2}]
    if {$discriminant >= 0} {
        return [expr {2 / ($p2 * (1 - sqrt($discriminant)))}]
    }
    return [expr {2 / $p2}]
}

# p2 from the unity-gain loop of ota_ac: a phase margin of PM degrees at
# the crossover wu puts p2 at wu / tan(90 - PM)
proc second_pole {unity_mhz margin_deg} {
    if {$unity_mhz <= 0 || $margin_deg <= 0 || $margin_deg >= 90} {
        error "ota_ac: unity gain at $unity_mhz MHz and $margin_deg degrees give no second pole"
    }
    set pi [expr {acos(-1)}]
    expr {2 * $pi * $unity_mhz * 1e6 / tan((90 - $margin_deg) * $pi / 180)}
}

# b I0 and gm1 from the OTA's operating point with its output held: the
# supply carries I0 through the diodes and b I0 through the outputs
proc amplifier {figures b} {
    set supply [expr {[figure $figures supply_ua ota_op] * 1e-6}]
    set gm [expr {[figure $figures gm_us ota_op] * 1e-6}]
    set ce [expr {[figure $figures ce_ff ota_op] * 1e-15}]
    if {$supply <= 0 || $gm <= 0 || $ce <= 0 || $b <= 0} {
        error "ota_op: supply_ua, gm_us and ce_ff must be positive, and b too"
    }
    set i0 [expr {$supply / (1 + $b)}]
    return [dict create b $b i0 $i0 gm1 [expr {$gm / $b}] ce $ce]
}

# kit MiM capacitance of a w by l um unit from its area and edge terms
proc mim_value {w l area_f perimeter_f shrink} {
    set wc [expr {$w + $shrink}]
    set lc [expr {$l + $shrink}]
    expr {$area_f * $wc * $lc + $perimeter_f * 2 * ($wc + $lc)}
}

# the typical area and edge terms and the metal3 bias from the kit's files
proc mim_terms {} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
    set text [read_text [file join $folder r+c res_typical__cap_typical__lin.spice]]
    append text [read_text [file join $folder sky130_fd_pr__model__r+c.model.spice]]
    set terms [dict create]
    foreach {name key} {camimc area cpmimc perimeter m3_dw shrink} {
        if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "the kit gives no $name"
        }
        if {[regexp {^(.*)u$} $value -> number]} {
            set value [expr {$number * 1e-6}]
        }
        if {![string is double -strict $value]} {
            error "the kit's $name '$value' is not a number"
        }
        dict set terms $key $value
    }
    dict set terms shrink [expr {[dict get $terms shrink] * 1e6}]
    dict set terms area [expr {[dict get $terms area] * 1e15}]
    dict set terms perimeter [expr {[dict get $terms perimeter] * 1e15}]
    return $terms
}

# the least and greatest of a list, refusing an empty one
proc spread {values} {
    if {![llength $values]} {
        error "no values"
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$least <= 0} {
        error "values must be positive, got [join $values {, }]"
    }
    return [list $least $greatest [expr {100.0 * ($greatest - $least) / $least}]]
}

proc ratio {simulated predicted} {
    expr {$simulated / $predicted}
}

proc row {cells} {
    set lines "   * - [lindex $cells 0]\n"
    foreach cell [lrange $cells 1 end] {
        append lines "     - $cell\n"
    }
    return $lines
}

proc table {title header rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n\n[row $header]"
    foreach cells $rows {
        append text [row $cells]
    }
    return $text\n
}

# the predicted and simulated figures of every comparison, as rows of
# {relation condition predicted simulated}
proc comparisons {inputs} {
    dict with inputs {}
    set rows {}
    set b [dict get $ota b]
    set i0 [dict get $ota i0]
    set gm1 [dict get $ota gm1]
    set ce [dict get $ota ce]

    foreach c $loads {
        set load [expr {$c * 1e-12}]
        set key tt_cout_${c}p
        if {![dict exists $slews $key]} {
            error "ota_slew has no run $key"
        }
        set simulated [expr {[figure [dict get $slews $key] slew_vus "ota_slew $key"] * 1e6}]
        lappend rows [list ota_slew "OTA, $c pF" [slew_rate $b $i0 $load] $simulated]
    }

    set ct [transfer_load $cload $cout $cin $ce]
    lappend rows [list integrator_slew "integrator, CT [format %.3f [expr {$ct * 1e12}]] pF" \
        [slew_rate $b $i0 $ct] [expr {[figure $transfer slew_vus integrator_transfer] * 1e6}]]
    set simulated [expr {[figure $transfer tau_ns integrator_transfer] * 1e-9}]
    lappend rows [list integrator_tau "integrator, Cout [format %.2f [expr {$cout * 1e12}]] pF" \
        [paper_tau $cin $cload $b $gm1] $simulated]
    lappend rows [list integrator_tau_full "integrator, Cout [format %.2f [expr {$cout * 1e12}]] pF" \
        [full_tau $cload $cout $cin $ce $b $gm1] $simulated]
    lappend rows [list integrator_tau_two_pole "integrator, Cout [format %.2f [expr {$cout * 1e12}]] pF" \
        [two_pole_tau $cload $cout $cin $ce $b $gm1 $p2] $simulated]

    foreach c $loads {
        set simulated [expr {[figure $sweep tau_${c}p_ns cout_sweep] * 1e-9}]
        lappend rows [list sweep_tau "extracted OTA, b $b, Cout $c pF" [paper_tau $cin $cload $b $gm1] $simulated]
        lappend rows [list sweep_tau_full "extracted OTA, b $b, Cout $c pF" \
            [full_tau $cload [expr {$c * 1e-12}] $cin $ce $b $gm1] $simulated]
        lappend rows [list sweep_tau_two_pole "extracted OTA, b $b, Cout $c pF" \
            [two_pole_tau $cload [expr {$c * 1e-12}] $cin $ce $b $gm1 $p2] $simulated]
    }
    dict for {value figures} $sweeps {
        set variant [amplifier [dict get $variant_ops $value] $value]
        set variant_gm1 [dict get $variant gm1]
        set variant_ce [dict get $variant ce]
        foreach c $loads {
            set simulated [expr {[figure $figures tau_${c}p_ns "cout_sweep b $value"] * 1e-9}]
            lappend rows [list b_tau "schematic OTA, b $value, Cout $c pF" \
                [paper_tau $cin $cload $value $variant_gm1] $simulated]
            lappend rows [list b_tau_full "schematic OTA, b $value, Cout $c pF" \
                [full_tau $cload [expr {$c * 1e-12}] $cin $variant_ce $value $variant_gm1] $simulated]
            lappend rows [list b_tau_two_pole "schematic OTA, b $value, Cout $c pF" \
                [two_pole_tau $cload [expr {$c * 1e-12}] $cin $variant_ce $value $variant_gm1 \
                    [dict get $variant_poles $value]] $simulated]
        }
    }
    return $rows
}

proc main {arguments} {
    global root jobs reuse
    if {![llength $arguments] || [llength $arguments] % 2 != 1} usage
    set rundir [file normalize [lindex $arguments 0]]
    set jobs 4
    set reuse 0
    set doc [file join $root doc paper_relations.rst]
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -jobs { set jobs $value }
            -doc { set doc [file normalize $value] }
            -reuse { set reuse $value }
            default usage
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || ![string is boolean -strict $reuse]} usage
    file mkdir $rundir
    # the commit and date of the simulations, kept with their logs
    set stamp [file join $rundir commit.txt]
    if {!$reuse} {
        set channel [open $stamp w]
        puts $channel "[string trim [exec git -C $root rev-parse --short HEAD]] [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
        close $channel
    }
    lassign [read_text $stamp] commit date
    if {$date eq {}} {
        error "$stamp does not hold a commit and a date"
    }

    # the same sizes as the blocks
    namespace eval anilay {}
    source [file join $root anilay params.tcl]
    source [file join $root blocks ota params.tcl]
    set b [anilay::group_ratio $params pmirror pout]
    source [file join $root blocks caparray params.tcl]
    set terms [mim_terms]
    set unit_of [dict create]
    foreach group {cin cout cs} {
        set w [anilay::group_value $params $group w]
        set l [anilay::group_value $params $group l]
        dict set unit_of $group [expr {[anilay::group_value $params $group units] \
            * [mim_value $w $l [dict get $terms area] [dict get $terms perimeter] [dict get $terms shrink]] * 1e-15}]
    }
    set cin [dict get $unit_of cin]
    set cout_block [dict get $unit_of cout]
    set cload 0.5e-12
    set loads {1 2 3 4}

    # runs at tt on the extracted OTA and integrator
    set op [dict get [simulate $root $rundir op ota_op "--corner tt"] tt]
    set loop [dict get [simulate $root $rundir ac ota_ac "--corner tt --at out_shift=0"] tt_out_shift_0.0]
    set p2 [second_pole [figure $loop unity_gain_mhz ota_ac] [figure $loop phase_margin_deg ota_ac]]
    set ota [amplifier $op $b]
    set slews [simulate $root $rundir slew ota_slew "--corner tt --at cout=[join [lmap c $loads {string cat $c p}] ,]"]
    set transfer [dict get [simulate $root $rundir transfer integrator_transfer "--corner tt"] tt]
    set sweep [dict get [simulate $root $rundir sweep cout_sweep "--corner tt"] tt]

    set b_values {0.5 1 2}
    set sweeps [dict create]
    set variant_ops [dict create]
    set variant_poles [dict create]
    foreach value $b_values {
        set copy [file join $rundir tree_$value]
        if {!$reuse} {
            variant_tree $root $copy $value
        }
        dict set sweeps $value [dict get [simulate $copy $rundir b_$value cout_sweep "--corner tt --schematic"] tt]
        dict set variant_ops $value [dict get [simulate $copy $rundir b_op_$value ota_op "--corner tt --schematic"] tt]
        set variant_loop [dict get [simulate $copy $rundir b_ac_$value ota_ac "--corner tt --schematic --at out_shift=0"] tt_out_shift_0.0]
        dict set variant_poles $value [second_pole [figure $variant_loop unity_gain_mhz ota_ac] \
            [figure $variant_loop phase_margin_deg ota_ac]]
    }

    set inputs [dict create commit $commit date $date ota $ota cin $cin cout $cout_block cload $cload \
        loads $loads slews $slews transfer $transfer sweep $sweep sweeps $sweeps variant_ops $variant_ops \
        terms $terms p2 $p2 variant_poles $variant_poles]
    set text [report $inputs]
    set channel [open $doc w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $doc"
}

# relation groups, their headings and units, and what the document says
# where a row of the group differs by more than 20%
set groups {
    ota_slew {
        title "Slew rate of the OTA alone, b I0 / Cout (section 6.3.1)"
        unit V/us scale 1e-6
    }
    integrator_slew {
        title "Slewing of the integrator, b I0 / CT with the transfer-phase load of section 5.2"
        unit V/us scale 1e-6
    }
    integrator_tau {
        title "Settling time constant of the extracted integrator, (Cin + CST) / (b gm1)"
        unit ns scale 1e9
    }
    integrator_tau_full {
        title "Settling time constant of the extracted integrator, CT / (beta b gm1)"
        unit ns scale 1e9
    }
    integrator_tau_two_pole {
        title "Settling time constant of the extracted integrator with the second pole"
        unit ns scale 1e9
    }
    sweep_tau {
        title "Settling time constant over Cout, (Cin + CST) / (b gm1)"
        unit ns scale 1e9
    }
    sweep_tau_full {
        title "Settling time constant over Cout, CT / (beta b gm1)"
        unit ns scale 1e9
    }
    sweep_tau_two_pole {
        title "Settling time constant over Cout with the second pole"
        unit ns scale 1e9
    }
    b_tau {
        title "Settling time constant over b and Cout, (Cin + CST) / (b gm1)"
        unit ns scale 1e9
    }
    b_tau_full {
        title "Settling time constant over b and Cout, CT / (beta b gm1)"
        unit ns scale 1e9
    }
    b_tau_two_pole {
        title "Settling time constant over b and Cout with the second pole"
        unit ns scale 1e9
    }
}
set explanations [dict create \
    integrator_slew {Integrator slewing. The pair is fully switched only while
vg lies more than about I0/gm1 (0.18 V) from vcm. In the full-range transfer
vg starts about 0.25 V from vcm, after Cin's charge and the sampling load's
charge have reached it, and within some 20 ns it is back inside that range.
Over the 20% to 60% part of the output's rise the OTA delivers less than
b I0, so the measured rate is mostly linear settling. The output also carries
the bottom plates of Cout and CS, which CT leaves out and which slow the rise
further.} \
    integrator_tau {The paper's form, extracted integrator.
(Cin + CST)/(b gm1) is the limit of the section 5.2 form CT/(beta b gm1) for
Cout much larger than Cin + Ce, with the input capacitance Ce left out. At
the block's Cout of four times Cin, beta is 0.77 and CT is close to
Cin + CST, so the paper's form is short by about the factor beta.} \
    b_tau {The paper's form over b. As for the block, the paper's form leaves
out Ce and the finite Cout. At b of 0.5 the loop is slow enough that the
one-pole picture holds and the miss is that of the left-out capacitance,
largest at 1 pF where beta is lowest. At b of 2 the OTA's phase margin in
unity gain falls to about 41 degrees on the schematic, so the integrator's
loop is near its underdamped limit, and the fitted time constant does not
follow Cout in either direction.} \
    b_tau_full {The section 5.2 form over b. At b of 1 the copies settle about
20% faster than CT/(beta b gm1), because the OTA's second pole at the
pfet mirror nodes lies only a few times above the integrator's loop
bandwidth and moves the slower closed-loop pole above beta b gm1/CT. The
two-pole form holds within 8% on the schematic at b of 0.5 and 1. At b of 2
the loop is close to underdamped, as above, and the fit scatters about
both forms.} \
    sweep_tau_full {The section 5.2 form over Cout, extracted OTA. The copies
settle 23% to 31% faster than CT/(beta b gm1), for the reason given for b
above: the second pole raises the slower closed-loop pole. The speed-up grows
with Cout because the loop bandwidth beta b gm1/CT grows with Cout.} \
    sweep_tau_two_pole {The two-pole form over Cout, extracted OTA. The second
pole is taken as a single real pole at the frequency that gives ota_ac's
phase margin. In the extracted OTA part of that phase loss comes from the
pole-zero pair of the nfet mirror's path to the output and from the wiring
on pa, pb and nm, which speeds the closed loop less than one real pole at
that frequency would. The simulation lies between the one-pole and the
two-pole forms.} \
    integrator_tau_two_pole {The two-pole form, extracted integrator. Besides
the overstated second pole of the extracted OTA (see the form over Cout),
the block's own wiring adds to Ce at vg and to CST at out (86 fF and 121 fF
of wiring in doc/sc_integrator.rst, partly to other signal nets), which the
inputs leave out and which slow the loop. The one-pole section 5.2 form
comes within 2% of the block because the two effects cancel, which is no
sign that the second pole has no effect.}]

proc report {inputs} {
    global groups explanations
    dict with inputs {}
    set rows [comparisons $inputs]
    set text "Relations of the reference paper against simulation\n"
    append text [string repeat = 51]\n\n
    append text "This file is generated by \`\`study/paper_relations.tcl\`\` and is not edited by\n"
    append text "hand. Its simulations were run by \`\`tclsh study/paper_relations.tcl RUNDIR\`\`\n"
    append text "on commit $commit ($date), each through \`\`signoff sim\`\` at tt, and the\n"
    append text "file was written from their logs.\n\n"

    append text "Inputs\n------\n\n"
    set b [dict get $ota b]
    append text [table "" {quantity value source} [list \
        [list b [format %.3g $b] "pout against pmirror in \`\`blocks/ota/params.tcl\`\`"] \
        [list I0 "[format %.3f [expr {[dict get $ota i0] * 1e6}]] uA" "supply current of \`\`ota_op\`\` over 1 + b, extracted OTA"] \
        [list gm1 "[format %.2f [expr {[dict get $ota gm1] * 1e6}]] uS" "output current per input volt of \`\`ota_op\`\` over b, extracted OTA"] \
        [list Ce "[format %.1f [expr {[dict get $ota ce] * 1e15}]] fF" "input capacitance of \`\`ota_op\`\` at 100 kHz, extracted OTA"] \
        [list Cin "[format %.1f [expr {$cin * 1e15}]] fF" "two 11 um MiM units by the kit's typical terms"] \
        [list Cout "[format %.1f [expr {$cout * 1e15}]] fF" "eight units, the block's Cout"] \
        [list CST "[format %.1f [expr {$cload * 1e15}]] fF" "the sampling load on \`\`out\`\` in phase 2, CS being switched out"] \
        [list p2 "[format %.1f [expr {$p2 / (2 * acos(-1)) * 1e-6}]] MHz" "crossover and phase margin of \`\`ota_ac\`\`, extracted OTA"]]]

    set missed {}
    dict for {group spec} $groups {
        set members [lmap row $rows {expr {[lindex $row 0] eq $group ? $row : [continue]}}]
        if {![llength $members]} {
            error "no rows of $group"
        }
        set scale [dict get $spec scale]
        set unit [dict get $spec unit]
        set lines {}
        foreach row $members {
            lassign $row - condition predicted simulated
            set r [ratio $simulated $predicted]
            if {abs($r - 1) > 0.2} {
                lappend missed $group
            }
            lappend lines [list $condition [format %.4g [expr {$predicted * $scale}]] \
                [format %.4g [expr {$simulated * $scale}]] [format %.3f $r]]
        }
        set title [dict get $spec title]
        append text $title\n[string repeat - [string length $title]]\n\n
        append text [table "" [list condition "predicted, $unit" "simulated, $unit" ratio] $lines]
    }

    set settling [lmap c $loads {figure $sweep settling_${c}p_ns cout_sweep}]
    lassign [spread $settling] least greatest percent
    append text "Settling over Cout\n------------------\n\n"
    append text "In the same \`\`cout_sweep\`\` run the worst transfers settle in\n"
    append text "[join [lmap c $loads value $settling {format "%.1f ns (%s pF)" $value $c}] {, }],\n"
    append text "from [format %.1f $least] ns to [format %.1f $greatest] ns, a spread of\n"
    append text "[format %.1f $percent]% at tt. The stretch row \`\`settling_spread\`\` reads\n"
    append text "the same figure from the bench at every CI corner in \`\`signoff run\`\`.\n\n"

    set missed [lsort -unique $missed]
    if {[llength $missed]} {
        append text "Differences over 20%\n--------------------\n\n"
        foreach group $missed {
            if {![dict exists $explanations $group]} {
                error "$group differs by more than 20% and has no explanation"
            }
            append text [dict get $explanations $group]\n\n
        }
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "paper_relations.tcl: $message"
        exit 1
    }
}
