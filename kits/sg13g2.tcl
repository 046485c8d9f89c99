# IHP SG13G2 kit facts
#
# Every length is in um. Paths are relative to $PDK_ROOT. This file holds the simulation facts; the
# layout facts that yg::draw needs come with the SG13G2 primitives, so a primitive refuses this kit
# and names the first missing fact. V_REF is provisional until the SG13G2 sizing picks it.

return [dict create \
    name            sg13g2 \
    signoff_kit     ihp-sg13g2 \
    pdk             ihp-sg13g2 \
    magicrc         ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    spice_lib       ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
    spice_osdi      {ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi} \
    corners         {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs} \
    spice_length    u \
    vdd             1.2 \
    vref            0.65 \
    fref_hz         1e6 \
    grid            0.005 \
    nmos            sg13_lv_nmos \
    pmos            sg13_lv_pmos \
    mos_wmin        0.15 \
    mos_lmin        0.13 \
    mos_lmax        10 \
    mim             cap_cmim \
    mim_ca_f_um2    1.5e-15 \
    mim_dw_um       0.0 \
    mim_min         1.14 \
    magic_nmos_draw sg13g2::sg13_lv_nmos_draw \
    magic_nmos_defaults sg13g2::sg13_lv_nmos_defaults \
    magic_pmos_draw sg13g2::sg13_lv_pmos_draw \
    magic_pmos_defaults sg13g2::sg13_lv_pmos_defaults \
    magic_mos_extra {viasrc 0 viadrn 0 viagate 0} \
    magic_mim_draw  sg13g2::cap_cmim_draw \
    magic_mim_defaults sg13g2::cap_cmim_defaults \
    layer_m1        metal1 \
    layer_m2        metal2 \
    layer_via1      via1 \
    layer_li        metal1 \
    layer_mcon      metal1 \
    layer_ptap      psubdiff \
    layer_ptapc     psubdiffcont \
    layer_ntap      nsubdiff \
    layer_ntapc     nsubdiffcont \
    layer_nwell     nwell \
    nwell_tap_enclosure 0.24 \
    layer_m3        metal5 \
    layer_m4        metal6 \
    mim_max         30.0 \
    track_pitch     0.56 \
    mos_lmin_folded 0.26 \
    tap_band_roles  {} \
    device_metal1_layers {metal1 ndiffc pdiffc polycont} \
    via1_m1_pad     {0.27 0.35} \
    via1_m2_pad     {0.35 0.27} \
    m1_space        0.18 \
    m2_area_min     0.144 \
]
