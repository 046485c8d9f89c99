# SG13G2 primitive cells at more sizes than the sensor's
#
# Sourced by layout/prims.tcl with kit set. It returns a flat list of a drawing proc and its
# parameter dict for each cell. These cells have drawn checks only (DRC, LVS and pex in
# signoff/prims_sg13g2.toml) and no bench. Both kits draw the same cell names, so keep SIZES in the
# Makefile, layout/sizes_sky130.tcl and the [[cell]] tables of both configurations in step with this
# list. The sizes follow SKY130's, at this kit's minimum of 0.15/0.13 um, its longest gate of 10 um
# and its largest MIM of 30 um a side (1.35 pF).

# Return the core bias parameters with one width and length for every transistor but the bias pair
proc yg_corebias_sizes {kit name w l bias_l comp_pf startup_pf} {
    set params [dict create kit $kit name $name comp_pf $comp_pf startup_pf $startup_pf]
    foreach device {follower sink copy kick sense leak nbias pbias} {
        dict set params ${device}_w $w
        dict set params ${device}_l [expr {$device in {nbias pbias} ? $bias_l : $l}]
    }
    return $params
}

return [list \
    yg::pair [dict create kit $kit name yg_pair_min ratio 4 units1 1 w 0.15 l 0.13 cascode 0] \
    yg::pair [dict create kit $kit name yg_pair_2x2 ratio 1 units1 2 w 5 l 1 cascode 1 cascode_units 1] \
    yg::pair [dict create kit $kit name yg_pair_large ratio 12 units1 2 w 20 l 8 cascode 1 cascode_units 2 \
        cascode_ratio 12] \
    yg::mirror [dict create kit $kit name yg_mirror_n1x4_min type n ratio 4 units_in 1 w 0.15 l 0.13 \
        cascode 0] \
    yg::mirror [dict create kit $kit name yg_mirror_n2x4 type n ratio 2 units_in 2 w 4 l 1 cascode 1 \
        cascode_units 2] \
    yg::mirror [dict create kit $kit name yg_mirror_p2x6_large type p ratio 3 units_in 2 w 20 l 10 \
        cascode 1 cascode_units 1 dummies 2] \
    yg::caparray [dict create kit $kit name yg_caparray_4x2 units2 4 units1 2 w 2 l 2] \
    yg::caparray [dict create kit $kit name yg_caparray_32x8 units2 32 units1 8 w 12 l 12] \
    yg::tgpair [dict create kit $kit name yg_tgpair_min wn 0.15 wp 0.15 l 0.13] \
    yg::tgpair [dict create kit $kit name yg_tgpair_large wn 10 wp 20 l 4] \
    yg::tgpair [dict create kit $kit name yg_tgpair_long wn 20 wp 20 l 10] \
    yg::csinv [dict create kit $kit name yg_csinv_min wn 0.15 ln 0.13 wp 0.15 lp 0.13 \
        wsn 0.15 lsn 0.13 wsp 0.15 lsp 0.13 fingers 1] \
    yg::csinv [dict create kit $kit name yg_csinv_f4 wn 1 ln 0.5 wp 2 lp 0.5 \
        wsn 1.68 lsn 0.26 wsp 1.68 lsp 0.26 fingers 4] \
    yg::csinv [dict create kit $kit name yg_csinv_large wn 20 ln 10 wp 20 lp 10 \
        wsn 20 lsn 10 wsp 20 lsp 10 fingers 1] \
    yg::corebias [yg_corebias_sizes $kit yg_corebias_min 0.15 0.13 0.13 0.01 0.01] \
    yg::corebias [yg_corebias_sizes $kit yg_corebias_large 20 4 10 1.35 1.2] \
]
