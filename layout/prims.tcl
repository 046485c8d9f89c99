# Primitive cells at the sensor's sizes and at more sizes
#
# Run in Magic from the project root with KIT set. Magic exits 0 after an uncaught error in batch
# mode, so every step sits inside one catch that exits 1.

# Return the parameters of the core bias cell, each size read from its yg_core_ key
proc yg_corebias_params {kit sizes} {
    set params [dict create kit $kit name yg_corebias]
    foreach key {follower_w follower_l sink_w sink_l copy_w copy_l nbias_w nbias_l pbias_w pbias_l
            kick_w kick_l sense_w sense_l leak_w leak_l comp_pf startup_pf} {
        dict set params $key [dict get $sizes yg_core_$key]
    }
    return $params
}

if {[catch {
    # Load the library and the sizes
    set kit $::env(KIT)
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set sizes_path [file join sizing $kit.tcl]
    if {![file readable $sizes_path]} {
        error "$sizes_path is missing: run make size KIT=$kit"
    }
    set sizes [source $sizes_path]

    # Give the PTAT pair's cascodes their own size when the sizing writes one
    set pair [dict create kit $kit name yg_pair_ptat \
        ratio [dict get $sizes yg_pair_ratio] units1 [dict get $sizes yg_pair_units1] \
        w [dict get $sizes yg_pair_w] l [dict get $sizes yg_pair_l] \
        cascode 1 cascode_units [dict get $sizes yg_casc_units] \
        cascode_ratio [dict get $sizes yg_casc_ratio]]
    if {[dict exists $sizes yg_casc_w] && [dict exists $sizes yg_casc_l]} {
        dict set pair cascode_w [dict get $sizes yg_casc_w]
        dict set pair cascode_l [dict get $sizes yg_casc_l]
    } elseif {[dict exists $sizes yg_casc_w] || [dict exists $sizes yg_casc_l]} {
        error "$sizes_path gives only one of yg_casc_w and yg_casc_l"
    }

    # List the cells with their procs and parameters
    set cells [list \
        yg::pair $pair \
        yg::mirror [dict create kit $kit name yg_mirror_f2i type p ratio 1 \
            units_in [dict get $sizes yg_mirror_units] w [dict get $sizes yg_f2i_w] l [dict get $sizes yg_f2i_l] \
            cascode 1 cascode_units [dict get $sizes yg_mirror_casc_units]] \
        yg::mirror [dict create kit $kit name yg_mirror_sub type n ratio 1 input outside \
            units_in [dict get $sizes yg_pair_units1] w [dict get $sizes yg_pair_w] l [dict get $sizes yg_pair_l] \
            cascode 1 cascode_units [dict get $sizes yg_casc_units] \
            cascode_w [dict get $sizes yg_casc_w] cascode_l [dict get $sizes yg_casc_l]] \
        yg::caparray [dict create kit $kit name yg_caparray_cs \
            units2 [dict get $sizes yg_cs2_units] units1 [dict get $sizes yg_cs1_units] \
            w [dict get $sizes yg_cmim_w] l [dict get $sizes yg_cmim_l]] \
        yg::tgpair [dict create kit $kit name yg_tgpair_cs \
            wn [dict get $sizes yg_tg_wn] wp [dict get $sizes yg_tg_wp] l [dict get $sizes yg_tg_l]] \
        yg::tgpair [dict create kit $kit name yg_tgpair_f2i \
            wn [dict get $sizes yg_f2i_tg_wn] wp [dict get $sizes yg_f2i_tg_wp] l [dict get $sizes yg_tg_l]] \
        yg::csinv [dict create kit $kit name yg_csinv_vco \
            wn [dict get $sizes yg_csinv_wn] ln [dict get $sizes yg_csinv_ln] \
            wp [dict get $sizes yg_csinv_wp] lp [dict get $sizes yg_csinv_lp] \
            wsn [dict get $sizes yg_csinv_wsn] lsn [dict get $sizes yg_csinv_lsn] \
            wsp [dict get $sizes yg_csinv_wsp] lsp [dict get $sizes yg_csinv_lsp] \
            fingers [dict get $sizes yg_csinv_fingers]] \
        yg::corebias [yg_corebias_params $kit $sizes] \
    ]

    # Add the cells at more sizes
    lappend cells {*}[source [file join layout sizes_$kit.tcl]]

    # Draw each cell
    foreach {command params} $cells {
        puts "prims.tcl: drawing [dict get $params name]"
        set result [$command $params]
        puts "prims.tcl: [dict get $result cell] bbox [dict get $result bbox] um"
    }
} message]} {
    puts stderr "prims.tcl: $message"
    exit 1
}
exit 0
