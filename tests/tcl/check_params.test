source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::test_root blocks check_params.tcl]

set base [file join $::test_root tests cases check_params match]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] check_params_[pid]]
set count 0

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the matching case with one file edited
proc variant {file from to} {
    global base scratch count
    set folder [file join $scratch [incr count] match]
    file mkdir $folder
    foreach name {params.tcl match.spice} {
        set text [read_text [file join $base $name]]
        if {$name eq $file && $from ne ""} {
            if {[string first $from $text] < 0} {
                error "test set-up: '$from' is not in $name"
            }
            set text [string map [list $from $to] $text]
        }
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc expect_problem {folder pattern} {
    set problems [check_params::compare $folder]
    if {![llength $problems]} {
        error "no problem reported, want one matching '$pattern'"
    }
    foreach problem $problems {
        if {[string match -nocase $pattern $problem]} return
    }
    error "problems '[join $problems {; }]' do not match '$pattern'"
}

# matching sets
case match {
    expect {[check_params::compare $base] eq {}} "the matching case reports a problem"
}
case block_ota {
    set problems [check_params::compare [file join $::test_root blocks ota]]
    expect {$problems eq {}} "blocks/ota: [join $problems {; }]"
}
case match_written_differently {
    set folder [variant match.spice "pull_bias_l=1.0" "pull_bias_l = 1"]
    expect {[check_params::compare $folder] eq {}} "1.0 and 1 differ"
}

# values just off, in both files
case value_off_in_spice {
    expect_problem [variant match.spice "inv_p_w=2.5" "inv_p_w=2.51"] "inv_p_w is 2.5 in params.tcl but 2.51 in*"
}
case value_off_in_dict {
    expect_problem [variant params.tcl "w 0.5 l 1" "w 0.5 l 1.01"] "pull_bias_l is 1.01 in params.tcl but 1.0 in*"
}
case finger_count_off {
    expect_problem [variant params.tcl "w 2.5 l 0.5 nf 2" "w 2.5 l 0.5 nf 1"] "inv_p_nf is 1 in params.tcl but 2 in*"
}

# missing and extra groups
case group_missing_in_spice {
    expect_problem [variant match.spice ".param pull_bias_w=0.5 pull_bias_l=1.0 pull_bias_nf=1\n" ""] \
        "group pull_bias is in params.tcl but has no .param values*"
}
case group_missing_in_dict {
    expect_problem [variant params.tcl "    pull_bias {kind nfet w 0.5 l 1   nf 1}\n" ""] \
        "group pull_bias has .param values in match.spice but is not in params.tcl"
}
case group_extra_in_dict {
    expect_problem [variant params.tcl "set params \{\n" "set params \{\n    spare {kind nfet w 1 l 1 nf 1}\n"] \
        "group spare is in params.tcl but has no .param values*"
}
case group_extra_in_spice {
    expect_problem [variant match.spice ".param inv_n_w=1" ".param spare_w=1 spare_l=1 spare_nf=1\n.param inv_n_w=1"] \
        "group spare has .param values in match.spice but is not in params.tcl"
}
case group_unused {
    set folder [variant match.spice "XMpd y pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=\{pull_bias_w*pull_bias_nf\} l=\{pull_bias_l\} nf=\{pull_bias_nf\}\n" ""]
    expect_problem $folder "group pull_bias is used by no transistor*"
}

# missing and extra keys
case key_missing_in_dict {
    expect_problem [variant params.tcl "kind pfet w 2.5 l 0.5 nf 2" "kind pfet w 2.5 nf 2"] "params.tcl: group inv_p has no l"
}
case key_extra_in_dict {
    expect_problem [variant params.tcl "kind pfet w 2.5 l 0.5 nf 2" "kind pfet w 2.5 l 0.5 nf 2 m 2"] "params.tcl: group inv_p has an extra key m"
}
case key_missing_in_spice {
    expect_problem [variant match.spice "+ inv_p_nf=2" "+"] "match.spice has no .param inv_p_nf"
}
case key_extra_in_spice {
    expect_problem [variant match.spice "+ inv_p_nf=2" "+ inv_p_nf=2 inv_p_m=2"] "match.spice sets inv_p_m, *"
}
case kind_missing {
    expect_problem [variant params.tcl "kind nfet w 1   l 0.5" "w 1   l 0.5"] "params.tcl: group inv_n has no kind"
}
case kind_wrong {
    expect_problem [variant params.tcl "kind nfet w 1   l 0.5" "kind pfet w 1   l 0.5"] "*XMn is an nfet but group inv_n is a pfet*"
}
case kind_unknown {
    expect_problem [variant params.tcl "kind nfet w 1   l 0.5" "kind nmos w 1   l 0.5"] "*kind 'nmos', want nfet, pfet or mim"
}

# device limits, each side of the edge
case width_least {
    set folder [variant params.tcl "w 0.5 l 1" "w 0.42 l 1"]
    set spice [file join $folder match.spice]
    set text [string map {pull_bias_w=0.5 pull_bias_w=0.42} [read_text $spice]]
    set channel [open $spice w]
    puts -nonewline $channel $text
    close $channel
    set problems [check_params::compare $folder]
    expect {$problems eq {}} "w of 0.42 um refused: [join $problems {; }]"
}
case width_under {
    set folder [variant params.tcl "w 0.5 l 1" "w 0.41 l 1"]
    expect_problem $folder "*group pull_bias has w 0.41 um per finger, under 0.42 um"
}
case length_least {
    set problems [check_params::compare [variant params.tcl "kind nfet w 1   l 0.5" "kind nfet w 1   l 0.50"]]
    expect {$problems eq {}} "l of 0.5 um refused: [join $problems {; }]"
}
case length_under {
    expect_problem [variant params.tcl "kind nfet w 1   l 0.5" "kind nfet w 1   l 0.49"] "*group inv_n has l 0.49 um, under 0.5 um"
}
case fingers_not_whole {
    expect_problem [variant params.tcl "w 2.5 l 0.5 nf 2" "w 2.5 l 0.5 nf 1.5"] "*inv_p has nf '1.5'*"
}

# garbled and missing files
case garbled_param_line {
    expect_problem [variant match.spice "inv_n_l=0.5" "inv_n_l=0,5"] "*cannot parse 'inv_n_l=0,5'"
}
case garbled_instance {
    expect_problem [variant match.spice "l=\{inv_n_l\} nf=\{inv_n_nf\}" "l=0.5 nf=\{inv_n_nf\}"] "*cannot parse*want w=\{GROUP_w*"
}
case instance_of_two_groups {
    expect_problem [variant match.spice "l=\{inv_n_l\}" "l=\{inv_p_l\}"] "*cannot parse*"
}
case dummy_fingers_differ {
    expect_problem [variant match.spice "w=\{inv_n_w*2\} l=\{inv_n_l\} nf=2" "w=\{inv_n_w*2\} l=\{inv_n_l\} nf=3"] \
        "*a dummy wants w=\{GROUP_w*N\}*"
}
case dummy_of_two_groups {
    expect_problem [variant match.spice "w=\{inv_n_w*2\} l=\{inv_n_l\} nf=2" "w=\{inv_n_w*2\} l=\{inv_p_l\} nf=2"] \
        "*a dummy wants*"
}
case dummy_of_unknown_group {
    expect_problem [variant match.spice "w=\{inv_n_w*2\} l=\{inv_n_l\} nf=2" "w=\{tail_w*2\} l=\{tail_l\} nf=2"] \
        "*XMd uses group tail, which params.tcl does not have"
}
case dummy_kind_wrong {
    expect_problem [variant match.spice "XMd y vss y vss sky130_fd_pr__nfet" "XMd y vss y vss sky130_fd_pr__pfet"] \
        "*XMd is an pfet but group inv_n is a nfet*"
}
case unknown_line {
    expect_problem [variant match.spice ".ends match" "R1 y vss 1k\n.ends match"] "*cannot parse 'R1 y vss 1k'"
}
case garbled_dict {
    expect_error {check_params::compare [variant params.tcl "set params \{" "set params \{\{"]} "*params.tcl*"
}
case dict_not_set {
    expect_error {check_params::compare [variant params.tcl "set params" "set sizes"]} "*params*"
}
case missing_params_file {
    set folder [variant params.tcl "" ""]
    file delete [file join $folder params.tcl]
    expect_error {check_params::compare $folder} "no file *params.tcl"
}
case missing_spice_file {
    set folder [variant params.tcl "" ""]
    file delete [file join $folder match.spice]
    expect_error {check_params::compare $folder} "no file *match.spice"
}

# MiM groups, with a transistor group beside them
set mim_base [file join $::test_root tests cases caparray array]

proc mim_variant {file from to} {
    global mim_base scratch count
    set folder [file join $scratch [incr count] array]
    file mkdir $folder
    foreach name {params.tcl array.spice} {
        set text [read_text [file join $mim_base $name]]
        if {$name eq $file && $from ne ""} {
            if {[string first $from $text] < 0} {
                error "test set-up: '$from' is not in $name"
            }
            set text [string map [list $from $to] $text]
        }
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

case mim_match {
    set problems [check_params::compare $mim_base]
    expect {$problems eq {}} "the MiM case: [join $problems {; }]"
}
case block_caparray {
    set problems [check_params::compare [file join $::test_root blocks caparray]]
    expect {$problems eq {}} "blocks/caparray: [join $problems {; }]"
}
case mim_size_off_in_dict {
    expect_problem [mim_variant params.tcl "cin  \{kind mim  w 11 " "cin  \{kind mim  w 11.5 "] "cin_w is 11.5 in params.tcl but 11 in*"
}
case mim_size_off_in_spice {
    expect_problem [mim_variant array.spice "cout_l=11" "cout_l=10.5"] "cout_l is 11 in params.tcl but 10.5 in*"
}
case mim_units_off_in_spice {
    expect_problem [mim_variant array.spice "+ cout_units=4" "+ cout_units=5"] "cout_units is 4 in params.tcl but 5 in*"
}
case mim_instance_missing {
    expect_problem [mim_variant array.spice "XCout4 top out sky130_fd_pr__cap_mim_m3_1 w=\{cout_w\} l=\{cout_l\}\n" ""] \
        "group cout has 4 units in params.tcl but 3 MiM instances in array.spice"
}
case mim_instance_extra {
    expect_problem [mim_variant array.spice "XCin2 top" "XCin3 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=\{cin_w\} l=\{cin_l\}\nXCin2 top"] \
        "group cin has 2 units in params.tcl but 3 MiM instances in array.spice"
}
case mim_units_missing_in_dict {
    expect_problem [mim_variant params.tcl "l 11  units 2" "l 11"] "params.tcl: group cin has no units"
}
case mim_units_missing_in_spice {
    expect_problem [mim_variant array.spice " cin_units=2" ""] "array.spice has no .param cin_units"
}
case mim_fingers_extra {
    expect_problem [mim_variant params.tcl "l 11  units 2" "l 11  units 2 nf 1"] "params.tcl: group cin has an extra key nf"
}
case mim_fingers_in_spice {
    expect_problem [mim_variant array.spice "cin_units=2" "cin_units=2 cin_nf=1"] "array.spice sets cin_nf, *"
}
case mim_units_not_whole {
    expect_problem [mim_variant params.tcl "units 2" "units 1.5"] "*group cin has units '1.5'*"
}
case mim_least_size {
    set folder [mim_variant params.tcl "cin  \{kind mim  w 11  l 11 " "cin  \{kind mim  w 1  l 1.0 "]
    set spice [file join $folder array.spice]
    set text [string map {cin_w=11 cin_w=1 cin_l=11 cin_l=1} [read_text $spice]]
    set channel [open $spice w]
    puts -nonewline $channel $text
    close $channel
    set problems [check_params::compare $folder]
    expect {$problems eq {}} "a unit of 1 um refused: [join $problems {; }]"
}
case mim_under_size {
    expect_problem [mim_variant params.tcl "cin  \{kind mim  w 11  l 11 " "cin  \{kind mim  w 11  l 0.995 "] \
        "*group cin has l 0.995 um, under 1.0 um (capm.1)"
}
case mim_kind_of_transistor {
    expect_problem [mim_variant params.tcl "sw   {kind nfet w 1   l 0.5 nf 1}" "sw   {kind mim w 1   l 0.5 nf 1}"] \
        "*XMsw is an nfet but group sw is a mim*"
}
case mim_unit_of_transistor_group {
    expect_problem [mim_variant params.tcl "cin  \{kind mim " "cin  \{kind nfet "] "*XCin1 is a MiM unit but group cin is a nfet*"
}
case mim_group_unused {
    expect_problem [mim_variant params.tcl "set params \{\n" "set params \{\n    spare {kind mim w 11 l 11 units 1}\n"] \
        "group spare is used by no MiM unit*"
}
case mim_multiplier_refused {
    expect_problem [mim_variant array.spice "XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=\{cin_w\} l=\{cin_l\}" \
        "XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=\{cin_w\} l=\{cin_l\} m=2"] "*cannot parse*a MiM unit wants*"
}
case mim_three_nodes {
    expect_problem [mim_variant array.spice "XCin1 top cin_bottom sky130" "XCin1 top cin_bottom vss sky130"] "*cannot parse*a MiM unit wants*"
}
case mim_of_two_groups {
    expect_problem [mim_variant array.spice "XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=\{cin_w\} l=\{cin_l\}" \
        "XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=\{cin_w\} l=\{cout_l\}"] "*cannot parse*a MiM unit wants*"
}
case mim_fixed_size {
    expect_problem [mim_variant array.spice "XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=\{cin_w\} l=\{cin_l\}" \
        "XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11"] "*cannot parse*a MiM unit wants*"
}

# the command line
case command_passes {
    set output [exec tclsh [file join $::test_root blocks check_params.tcl] $base 2>@1]
    expect {[string match "*matches its schematic*" $output]} "no pass line: $output"
}
case command_fails {
    set folder [variant match.spice "inv_p_w=2.5" "inv_p_w=2.51"]
    set status [catch {exec tclsh [file join $::test_root blocks check_params.tcl] $folder 2>@1} output]
    expect {$status == 1} "exit without an error"
    expect {[string match "*inv_p_w is 2.5 in params.tcl but 2.51*" $output]} "no message: $output"
}

file delete -force $scratch
finish
