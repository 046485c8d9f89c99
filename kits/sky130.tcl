# SKY130 kit facts
#
# Every length is in um. Paths are relative to $PDK_ROOT. The file returns one dict, which
# yg::kit::load checks and hands to the primitives, the sizing script and the benches.
# tap_reach keeps every diffusion 1 um inside the 15 um of LU.2 and LU.3.

return [dict merge [dict create \
    name            sky130 \
    signoff_kit     sky130 \
    pdk             sky130A \
    magicrc         sky130A/libs.tech/magic/sky130A.magicrc \
    spice_lib       sky130A/libs.tech/combined/sky130.lib.spice \
    corners         {tt tt ss ss ff ff sf sf fs fs} \
    mismatch        tt_mm \
    cap_corners     {typical {} high sky130A/libs.tech/combined/continuous/parameters_cap_high.spice low sky130A/libs.tech/combined/continuous/parameters_cap_low.spice} \
    spice_length    {} \
    vdd             1.8 \
    vref            0.75 \
    fref_hz         1e6 \
    grid            0.005 \
    nmos            sky130_fd_pr__nfet_01v8 \
    pmos            sky130_fd_pr__pfet_01v8 \
    mos_wmin        0.42 \
    mos_lmin        0.15 \
    mos_lmax        20 \
    mim             sky130_fd_pr__cap_mim_m3_1 \
    mim_ca_f_um2    2e-15 \
    mim_dw_um       0.15 \
    mim_min         2.0 \
    magic_nmos_draw sky130::sky130_fd_pr__nfet_01v8_draw \
    magic_nmos_defaults sky130::sky130_fd_pr__nfet_01v8_defaults \
    magic_pmos_draw sky130::sky130_fd_pr__pfet_01v8_draw \
    magic_pmos_defaults sky130::sky130_fd_pr__pfet_01v8_defaults \
    layer_m1        metal1 \
    layer_m2        metal2 \
    layer_via1      via1 \
    layer_li        locali \
    layer_mcon      viali \
    layer_ptap      psubdiff \
    layer_ptapc     psubdiffcont \
    diff_space      0.27 \
    poly_space      0.21 \
    tap_diff_space  0.13 \
    tap_width       0.41 \
    licon_size      0.17 \
    li_width        0.17 \
    m1_width        0.14 \
    m1_space        0.14 \
    m2_width        0.14 \
    m2_space        0.14 \
    via1_size       0.26 \
    via1_m1_extra   0.03 \
    via1_m2_extra   0.03 \
    mcon_size       0.17 \
    track_pitch     0.56 \
    route_width     {locali 0.17 metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 metal5 1.6} \
    route_wire      {locali 0.17 metal1 0.2 metal2 0.2 metal3 0.3 metal4 0.3 metal5 1.6} \
    route_pitch     {locali 0.46 metal1 0.46 metal2 0.46 metal3 0.8 metal4 0.8 metal5 3.4} \
    route_contacts  {viali via1 via2 via3 via4} \
    route_pad       {viali {0.17 0.33 0.35} via1 {0.26 0.44 0.44} via2 {0.28 0.46 0.5} via3 {0.32 0.5 0.5} via4 {1.18 1.42 1.6}} \
    layer_ntap      nsubdiff \
    layer_ntapc     nsubdiffcont \
    layer_nwell     nwell \
    nwell_tap_enclosure 0.18 \
    mim_max         30.0 \
    magic_mim_draw  sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    magic_mim_defaults sky130::sky130_fd_pr__cap_mim_m3_1_defaults \
    layer_m3        metal3 \
    layer_m4        metal4 \
    m4_space        0.3 \
    mos_lmin_folded 0.26 \
    tap_band_roles  {contact li} \
    device_metal1_layers {metal1 viali} \
    m2_area_min     0.0676 \
    tap_reach       14.0 \
    via1_m1_pad     {0.26 0.32} \
    via1_m2_pad     {0.32 0.30} \
] [
    # Facts of yg::caparray
    #
    # The unit's plate layers and the via3 that joins its bottom plate to the metal4 contact beside
    # it. Top-plate lines, their stubs and their margin past the metal3 sheet are drawn 0.4 um wide
    # at 0.4 um, over the 0.3 um of m4.1 and m4.2.
    dict create \
        layer_mimcap    mimcap \
        layer_mimcapc   mimcapcontact \
        layer_via3      via3 \
        mim_line_width  0.4 \
        mim_line_space  0.4 \
        mim_stub_width  0.4 \
        mim_margin      1.0
]]
