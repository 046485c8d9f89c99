# IHP SG13G2 kit facts
#
# Every length is in um. Paths are relative to $PDK_ROOT. The file returns one dict, which
# yg::kit::load checks and hands to the primitives, the sizing script and the benches. The sizing
# script picks V_REF from vref_candidates. Rule names in the comments are those of the SG13G2
# layout rules. Metal1 is the first wiring layer, so the roles of SKY130's local interconnect and
# its contact to metal1 (layer_li, layer_mcon) both fall to metal1.

return [dict merge [dict create \
    name            sg13g2 \
    signoff_kit     ihp-sg13g2 \
    pdk             ihp-sg13g2 \
    magicrc         ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    spice_lib       ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
    spice_osdi      {ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi} \
    corners         {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs} \
    mismatch        mos_tt_mismatch \
    spice_length    u \
    vdd             1.2 \
    vref            auto \
    vref_candidates {0.5 0.55 0.6 0.65 0.7 0.75 0.8} \
    fref_hz         1e6 \
    grid            0.005 \
    nmos            sg13_lv_nmos \
    pmos            sg13_lv_pmos \
    mos_wmin        0.15 \
    mos_lmin        0.13 \
    mos_lmax        10 \
    mim             cap_cmim \
    mim_ca_f_um2    1.5e-15 \
    mim_dw_um       0.053 \
    mim_min         1.54 \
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
    device_metal1_layers {metal1 ndiffc pdiffc polycont} \
    m2_area_min     0.144 \
] [
    # Facts of yg::array
    #
    # The array's inner tap bands carry contacts and metal1 like its ring, because metal1 is the first
    # wiring layer and a band of tap diffusion alone ends more than 6 um from a contact (LU.d, LU.d1).
    # Magic's via1 area is the 0.19 um cut (V1.a) with the 5 nm border that Magic's rules ask.
    dict create \
        tap_band_roles  {contact li} \
        via1_size       0.2
] [
    # Facts of yg::corebias
    #
    # Via pads hold Via1 to Via4 of 0.19 um in 0.005 um all round (V1.a, V2.a, V2.c), Metal2 to
    # Metal4 of 0.144 um2 (M2.d), and TopVia1 of 0.42 um in 0.1 um of Metal5 (TV1.a, TV1.c) under
    # TopMetal1 of 1.64 um (TM1.a). Metal1 spacing is M1.b. Taps reach 1 um short of the 20 um
    # of LU.a and LU.b. mim_min above is the smallest side whose mimcapcontact still holds a Vmim
    # (TV1.a, MIM.d, MIM.h), 1.54 um and not the 1.14 um of MIM.a. The via1 pads cover Magic's
    # 0.26 um via1 area by 0.005 um all round and 0.045 um on two sides, as Magic's rules ask.
    dict create \
        tap_reach       19.0 \
        via1_m1_pad     {0.27 0.35} \
        via1_m2_pad     {0.35 0.27} \
        m1_space        0.18 \
        route_width     {metal1 0.16 metal2 0.2 metal3 0.2 metal4 0.2 metal5 0.2 metal6 1.64} \
        route_contacts  {via1 via2 via3 via4 via5} \
        route_pad       {via1 {0.2 0.38 0.38} via2 {0.2 0.38 0.38} via3 {0.2 0.38 0.38}
                         via4 {0.2 0.38 0.38} via5 {0.62 0.62 1.64}}
] [
    # Facts of yg::caparray
    #
    # The generator draws a MIM's bottom-plate contact (TopVia1 under TopMetal1) beside the plate
    # only when asked, and labels no ports with doports 0. The unit's plates are MIM under the
    # TopMetal1 of its mimcapcontact on a Metal5 bottom plate. Top-plate lines, their stubs and
    # their margin past the Metal5 sheet keep TopMetal1 width and space, 1.64 um (TM1.a, TM1.b),
    # which also keeps a line over 0.6 um from an unrelated MIM (MIM.e). mim_min is the smallest
    # side whose mimcapcontact still holds a Vmim, 0.42 um (TV1.a) in 0.36 um (MIM.d) inside the
    # generator's 0.2 um of MIM around it, so 1.54 um and not the 1.14 um of MIM.a.
    dict create \
        magic_mim_extra {upcontact 1 doports 0} \
        layer_mimcap    mimcap \
        layer_mimcapc   mimcapcontact \
        layer_via3      via5 \
        mim_line_width  1.64 \
        mim_line_space  1.64 \
        mim_stub_width  1.64 \
        mim_margin      1.64
]]
