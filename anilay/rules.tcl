namespace eval anilay {
    variable rules [dict create]

    # devices
    dict set rules length_min 0.5           ;# poly.13
    dict set rules width_min 0.42           ;# diff/tap.2

    # diffusion strips and contacts
    dict set rules strip 0.29               ;# a 0.17 contact with 0.06 to each gate, licon.11 asks 0.055
    dict set rules contact 0.17             ;# licon.1
    dict set rules contact_end 0.06         ;# licon.5c
    dict set rules li_contact_end 0.08      ;# li.5
    dict set rules diff_space 0.3           ;# diff/tap.15a

    # gate heads
    dict set rules poly_end 0.13            ;# poly.8
    dict set rules pc_diff 0.235            ;# licon.9 + psdm.5a
    dict set rules pc_poly_end 0.08         ;# licon.8a
    dict set rules li_pc 0.08               ;# li.5
    dict set rules li_pad_top 0.485         ;# top of the gate head above the diffusion

    # metal
    dict set rules riser 0.29               ;# a contact with 0.06 of metal1 each side, met1.5
    dict set rules m1_space 0.14            ;# met1.2
    dict set rules m1_contact_end 0.03      ;# met1.4
    dict set rules via1 0.26                ;# Magic's via1 holds the 0.055 enclosure of via.4a
    dict set rules via1_end 0.03            ;# via.5a and met2.5 beyond that
    dict set rules track_width 0.32
    dict set rules track_pitch 1.0
    dict set rules track_offset 0.65        ;# first track centre from the diffusion edge
    dict set rules column_offset 0.4        ;# first join column centre from the diffusion edge
    dict set rules column_pitch 1.0
    dict set rules bus_end 0.07             ;# half of met2.2 inside the ring's outer edge

    # guard ring
    dict set rules tap_width 0.41           ;# a contact with 0.12 of tap each side, licon.7
    dict set rules tap_contact 0.12         ;# licon.7
    dict set rules ring_clearance 0.4
    dict set rules ring_clearance_nfet 0.37 ;# diff/tap.15b
    dict set rules ring_clearance_pfet 0.27 ;# diff/tap.3
    dict set rules nwell_pdiff 0.33         ;# diff/tap.17
    dict set rules nwell_ntap 0.33          ;# diff/tap.19

    # placement of cells in a block
    dict set rules stack_well_gap 0.5       ;# diff/tap.20 asks 0.76 from an n tap to a p tap, less nwell_ntap, rounded up
    dict set rules nwell_space_hv 2.0       ;# nwell.8, nwells of 3.3 V devices apart or merged
    dict set rules channel_offset 1.0       ;# first trunk edge from the rightmost cell
    dict set rules trunk_width 0.4
    dict set rules trunk_pitch 1.6
    dict set rules via2 0.2                 ;# via2.1a
    dict set rules via2_m2_end 0.085        ;# via2.4a
    dict set rules via2_m3_end 0.065        ;# met3.4
    dict set rules stub_overlap 0.2         ;# a trunk stub starts this far inside the bus end
    dict set rules place_gap 1.0            ;# around a cell without a ring, such as the capacitor array
    dict set rules trunk_pitch_over 0.8     ;# trunks over cells: 0.4 wide with met3.2 and margin
    dict set rules trunk_length_min 0.8     ;# met3.6 asks 0.24 um2 of a 0.4 um trunk
    dict set rules via3 0.32                ;# via3.1 with via3.4 on each side, as Magic draws it
    dict set rules strap_pitch 0.8          ;# 0.4 wide straps with met4.2 and margin

    # MiM units
    dict set rules mim_size_min 1.0         ;# capm.1
    dict set rules mim_space 1.48           ;# capm.2b, 1.2 between bottom plates that each enclose their capm by capm.3
    dict set rules mim_enclosure 0.14       ;# capm.3
    dict set rules mim_clearance 1.34       ;# capm.11 in Magic's rules, from a capm to metal3 other than its own plate
    dict set rules mim_contact 2.0          ;# side of the top-plate contact, centred on the unit
    dict set rules mim_contact_inset 0.08   ;# capm.4 less via3.4, as Magic's mimcc holds via3.4
    dict set rules mim_contact_min 0.32     ;# via3.1 + 2 via3.4
    dict set rules mim_metal4_overlap 0.005 ;# met4.3 less via3.4
    dict set rules mim_track 0.4
    dict set rules mim_track_pitch 1.2      ;# a metal3 and a metal4 track side by side, then 0.4 to the next pair
    dict set rules mim_via 0.32             ;# via3.1 + 2 via3.4, also used for via2
    dict set rules mim_via_end 0.04         ;# met3.4 and via3.5 on the metal3 pads, with margin
    dict set rules mim_pad_length 0.7       ;# metal3 between a stacked via2 and via3, met3.6 asks 0.24 um2
    dict set rules mim_bus 0.5
    dict set rules mim_bus_pitch 1.0
    dict set rules mim_bus_end 0.09         ;# via2.4a beyond the last via
    dict set rules mim_tie_offset 0.3       ;# a dummy's via3 below its capm, capm.5 asks 0.14 to the cut
}

proc anilay::rule {name} {
    variable rules
    return [internal_units [dict get $rules $name]]
}

proc anilay::rule_um {name} {
    variable rules
    return [dict get $rules $name]
}
