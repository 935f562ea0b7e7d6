# SKY130 rules and layers for the PIPLA generators

namespace eval tech {
    variable name sky130
    variable grid 0.005

    # Magic layer names
    variable layer [dict create \
        ndiff ndiff pdiff pdiff \
        nfet nfetlvt pfet pfetlvt \
        ndc ndc pdc pdc \
        ptap psd ntap nsd ptapc psc ntapc nsc \
        nwell nwell poly poly pc pc \
        li locali mcon mcon m1 metal1 via1 m2c m2 metal2 via2 m3c m3 metal3 \
        via3 via3 m4 metal4 mim mimcap mimc mimcc]

    # Kit device names
    variable device [dict create \
        nfet sky130_fd_pr__nfet_01v8_lvt \
        pfet sky130_fd_pr__pfet_01v8_lvt \
        mim sky130_fd_pr__cap_mim_m3_1]

    # Device limits of the project
    variable limit [dict create l_min 0.35 w_min 0.42 mim_min 3.0 mim_max 30.0]

    # Rule values in um
    variable rule [dict create \
        grid 0.005 \
        sd_length 0.29 poly_endcap 0.13 \
        cont 0.17 cont_diff_enc 0.06 cont_poly_enc 0.08 polycont_diff_space 0.24 tap_cont_enc 0.12 \
        li_cont_enc 0.08 \
        m1_mcon_enc 0.06 m1_mcon_side 0.03 m1_area 0.083 \
        via1 0.26 via1_long 0.32 m1_via1_end 0.03 via1_inset 0.06 \
        via2 0.28 m3_via2_enc 0.065 m2_via2_enc 0.085 \
        m2_route 0.32 \
        nwell_pdiff_enc 0.18 nwell_ntap_enc 0.18]

    # Placement values of the generators in um, each clear of the rules above
    variable place [dict create \
        source_bus_gap 0.15 source_bus_width 0.31 tap_gap 0.25 \
        ring_width 0.34 ring_pitch 0.36 ring_cont_end 0.12 ring_space 0.3 ring_gap 0.6 ring_pitch_default 0.5 \
        mim_m3_enc 0.14 mim_m3_space 1.34 mim_plate_space 1.2 mim_cont_inset 0.2 mim_m4_enc 0.1 \
        mim_tab_y 0.3 mim_tab_w 0.5 mim_tab_h 0.41 mim_via_step 0.255 mim_pad_end 0.05 \
        mim_track_pitch 0.52 mim_shield_over 0.1 mim_strip 1.0 mim_dummy_ext 1.0 mim_dummy_via_inset 0.25 \
        mim_bus_pitch 0.6 mim_pin_length 1.0 mim_spine_ext 1.5 \
        row_bus_pitch 0.46 row_bus_clear 0.3 row_gap 0.4 strap_gap 0.6 strap_pitch 0.71 strap_width 0.41]
}

# Look up a rule or placement value
proc tech::r {key} {
    variable rule
    variable place
    if {[dict exists $rule $key]} {return [dict get $rule $key]}
    if {[dict exists $place $key]} {return [dict get $place $key]}
    error "tech: no rule named $key"
}

# Look up a layer name
proc tech::l {key} {
    variable layer
    if {![dict exists $layer $key]} {error "tech: no layer named $key"}
    return [dict get $layer $key]
}
