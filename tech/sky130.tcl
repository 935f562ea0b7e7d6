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
        diff_width 0.15 diff_space 0.27 tap_diff_space 0.13 \
        poly_width 0.15 poly_space 0.21 poly_endcap 0.13 poly_diff_space 0.075 \
        sd_length 0.29 sd_end 0.29 \
        cont 0.17 cont_space 0.17 cont_diff_enc 0.06 cont_poly_enc 0.08 \
        polycont_diff_space 0.24 tap_cont_enc 0.12 \
        li_width 0.17 li_space 0.17 li_cont_enc 0.08 \
        mcon 0.17 mcon_space 0.19 m1_mcon_enc 0.06 \
        m1_width 0.14 m1_space 0.14 m1_area 0.083 \
        via1 0.26 via1_space 0.06 m1_via1_enc 0.03 \
        m2_width 0.14 m2_space 0.14 \
        via2 0.28 via2_space 0.12 m3_via2_enc 0.065 \
        m3_width 0.3 m3_space 0.3 \
        via3 0.32 via3_space 0.08 m4_via3_enc 0.065 \
        m4_width 0.3 m4_space 0.3 \
        nwell_pdiff_enc 0.18 nwell_ndiff_space 0.34 nwell_ntap_enc 0.18 nwell_ptap_space 0.13 \
        nwell_width 0.84 nwell_space 1.27 \
        mim_m3_enc 0.14 mim_space 0.84 mim_via3_enc 0.14 mim_m3_space 0.5 \
        ring_width 0.34 ring_pitch 0.36 ring_space 0.3 ring_gap 0.6 \
        ring_pitch_default 0.5 m2_route 0.32 \
        mim_m3_space 1.34 mim_plate_space 1.2 mim_track_pitch 0.52 mim_strip 1.0 mim_dummy_ext 1.0]
}

# Look up a rule value
proc tech::r {key} {
    variable rule
    if {![dict exists $rule $key]} {error "tech: no rule named $key"}
    return [dict get $rule $key]
}

# Look up a layer name
proc tech::l {key} {
    variable layer
    if {![dict exists $layer $key]} {error "tech: no layer named $key"}
    return [dict get $layer $key]
}
