# Primitive cells at more sizes than the sensor's
#
# Sourced by layout/prims.tcl with kit set. It returns a flat list of a drawing proc and its
# parameter dict for each cell. These cells have drawn checks only (DRC, LVS and pex in
# signoff/prims_sky130.toml) and no bench. Keep SIZES in the Makefile and the [[cell]] tables of the
# configuration in step with this list.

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
    yg::tgpair [dict create kit $kit name yg_tgpair_min wn 0.42 wp 0.42 l 0.15] \
    yg::tgpair [dict create kit $kit name yg_tgpair_large wn 10 wp 20 l 4] \
    yg::tgpair [dict create kit $kit name yg_tgpair_long wn 20 wp 20 l 20] \
    yg::csinv [dict create kit $kit name yg_csinv_min wn 0.42 ln 0.15 wp 0.42 lp 0.15 \
        wsn 0.42 lsn 0.15 wsp 0.42 lsp 0.15 fingers 1] \
    yg::csinv [dict create kit $kit name yg_csinv_f4 wn 1 ln 0.5 wp 2 lp 0.5 \
        wsn 1.68 lsn 0.26 wsp 1.68 lsp 0.26 fingers 4] \
    yg::csinv [dict create kit $kit name yg_csinv_large wn 20 ln 20 wp 20 lp 20 \
        wsn 20 lsn 20 wsp 20 lsp 20 fingers 1] \
    yg::corebias [yg_corebias_sizes $kit yg_corebias_min 0.42 0.15 0.15 0.01 0.01] \
    yg::corebias [yg_corebias_sizes $kit yg_corebias_large 20 4 20 1.8 1.5] \
]
