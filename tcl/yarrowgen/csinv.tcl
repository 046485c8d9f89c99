# Current-starved inverter

namespace eval yg::csinv {
    variable defaults {
        kit sky130 name "" wn "" ln "" wp "" lp "" wsn "" lsn "" wsp "" lsp "" fingers 1 outdir ""
    }
    variable ports {IN OUT VBN VBP VDD VSS}
    # Spacing in internal units of 5 nm
    variable tap_band $::yg::draw::tap_band
    variable row_gap 60
    variable column_gap 120
    variable bar_reach 120
    variable out_gap 50
    variable out_half 20
    variable pad_gap 60
    variable well_diff_space 70
    variable well_enclosure 40
    variable track_half 30
    # Keep every diffusion within 14 um of a tap of its own kind, against the 15 um of LU.2 and LU.3
    variable tap_reach 2800
}

# Check a parameter dict and fill in defaults
proc yg::csinv::check {params} {
    variable defaults
    lassign [yg::draw::params yg::csinv $defaults $params] p facts
    set wmin [dict get $facts mos_wmin]
    set lmin [dict get $facts mos_lmin]
    set lmax [dict get $facts mos_lmax]

    # Finger count of the starving devices
    set fingers [dict get $p fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "parameter fingers: '$fingers' is not a whole finger count of 1 or more"
    }

    # Inverter sizes
    foreach key {wn wp} {
        yg::draw::check_length $facts $key [dict get $p $key] $wmin
    }
    foreach key {ln lp} {
        yg::draw::check_length $facts $key [dict get $p $key] $lmin $lmax
    }

    # Starving sizes, each finger on the grid and over the minimum width
    foreach key {wsn wsp} {
        set value [dict get $p $key]
        yg::draw::check_length $facts $key $value $wmin
        set finger [format %g [expr {double($value) / $fingers}]]
        if {$finger < $wmin - 1e-9} {
            error "parameter $key: $value um in $fingers fingers gives $finger um a finger, under the kit minimum of $wmin um"
        }
        if {![yg::kit::on_grid $facts $finger]} {
            error "parameter $key: $value um in $fingers fingers gives $finger um a finger, off the [dict get $facts grid] um grid"
        }
    }

    # Refuse a folded gate so short that the generator staggers its contacts to both ends
    set folded_min [expr {$fingers > 1 ? [dict get $facts mos_lmin_folded] : $lmin}]
    foreach key {lsn lsp} {
        set value [dict get $p $key]
        yg::draw::check_length $facts $key $value $lmin $lmax
        if {$value < $folded_min - 1e-9} {
            error "parameter $key: $value um is under $folded_min um, the shortest gate the kit generator contacts on one side in $fingers fingers"
        }
    }
    return $p
}

# Return the ports in subcircuit order
proc yg::csinv::ports {} {
    variable ports
    return $ports
}

# Return the width of one finger of a starving device
proc yg::csinv::finger_width {p key} {
    return [format %g [expr {double([dict get $p $key]) / [dict get $p fingers]}]]
}

# Return the SPICE subcircuit of an inverter, written from its parameters
#
# XP and XN are the drains of the starving PMOS and NMOS, which feed the inverter's sources.
proc yg::csinv::netlist {p} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set nmos [dict get $facts nmos]
    set pmos [dict get $facts pmos]
    set name [dict get $p name]
    set lines [list "* $name: current-starved inverter written by yg::csinv" \
        ".subckt $name [yg::csinv::ports]"]
    set wsp [yg::csinv::finger_width $p wsp]
    set wsn [yg::csinv::finger_width $p wsn]
    for {set i 0} {$i < [dict get $p fingers]} {incr i} {
        lappend lines "XMSP_$i XP VBP VDD VDD $pmos [yg::draw::size $facts $wsp [dict get $p lsp]]"
    }
    lappend lines "XMP OUT IN XP VDD $pmos [yg::draw::size $facts [dict get $p wp] [dict get $p lp]]" \
        "XMN OUT IN XN VSS $nmos [yg::draw::size $facts [dict get $p wn] [dict get $p ln]]"
    for {set i 0} {$i < [dict get $p fingers]} {incr i} {
        lappend lines "XMSN_$i XN VBN VSS VSS $nmos [yg::draw::size $facts $wsn [dict get $p lsn]]"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Draw an inverter in Magic and write its layout and netlist
proc yg::csinv {params} {
    set p [yg::csinv::check $params]
    return [yg::draw::write_cell yg::csinv $p {msp mp mn msn} [list yg::csinv::draw $p] \
        [yg::csinv::netlist $p]]
}

# Merge boxes that overlap or touch in x into one box each, sorted left to right
proc yg::csinv::merge_columns {rects} {
    set merged {}
    foreach rect [lsort -integer -index 0 $rects] {
        lassign $rect x0 y0 x1 y1
        if {[llength $merged] > 0} {
            lassign [lindex $merged end] a0 b0 a1 b1
            if {$x0 <= $a1} {
                lset merged end [list $a0 [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
                continue
            }
        }
        lappend merged $rect
    }
    return $merged
}

# Read the strips, gate pads and gate span of a saved device cell of one or more fingers
#
# Metal1, with the layers that stand for metal1 in the file (metal_layers), beside the gates forms
# the strips, source first and then alternating. Metal1 above or below the gates is the pads,
# returned as the box that spans them.
proc yg::csinv::device_geometry {path gate_layer fingers metal_layers} {
    set rects [yg::draw::read_rects $path]
    set gates [expr {[dict exists $rects $gate_layer] ? [dict get $rects $gate_layer] : {}}]
    set metal {}
    foreach layer $metal_layers {
        if {[dict exists $rects $layer]} {
            lappend metal {*}[dict get $rects $layer]
        }
    }
    if {[llength $gates] != $fingers} {
        error "device cell $path holds [llength $gates] $gate_layer gates, not $fingers"
    }
    lassign [yg::draw::bound $gates] gx0 gy0 gx1 gy1

    # Sort metal1 into strips and pads by height
    set strips {}
    set pads {}
    foreach rect $metal {
        lassign $rect x0 y0 x1 y1
        if {$y1 <= $gy0 || $y0 >= $gy1} {
            lappend pads $rect
        } else {
            lappend strips $rect
        }
    }
    set strips [yg::csinv::merge_columns $strips]
    if {[llength $strips] != $fingers + 1} {
        error "device cell $path has [llength $strips] metal1 strips, not [expr {$fingers + 1}]"
    }
    if {[llength $pads] == 0} {
        error "device cell $path has no gate pad"
    }

    # Bound the diffusion, which a narrow gate may leave wider at its contacts, and any own n-well
    set diffusion $gates
    foreach layer {ndiff pdiff ndiffc pdiffc} {
        if {[dict exists $rects $layer]} {
            lappend diffusion {*}[dict get $rects $layer]
        }
    }
    set well [expr {[dict exists $rects nwell] ? [yg::draw::bound [dict get $rects nwell]] : ""}]
    return [dict create strips $strips bar [yg::draw::bound $pads] gate [list $gx0 $gy0 $gx1 $gy1] \
        diffusion [yg::draw::bound $diffusion] well $well]
}

# Shift a box by an offset
proc yg::csinv::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Draw each device once with the kit's generators and read its geometry, every gate pad facing
# the middle channel
proc yg::csinv::draw_devices {p facts magdir} {
    set name [dict get $p name]
    set fingers [dict get $p fingers]
    set devices [dict create \
        msp [list pmos [yg::csinv::finger_width $p wsp] [dict get $p lsp] $fingers 0 1] \
        mp [list pmos [dict get $p wp] [dict get $p lp] 1 0 1] \
        mn [list nmos [dict get $p wn] [dict get $p ln] 1 1 0] \
        msn [list nmos [yg::csinv::finger_width $p wsn] [dict get $p lsn] $fingers 1 0]]
    set geometry {}
    dict for {kind device} $devices {
        lassign $device type w l nf topc botc
        set cell ${name}_$kind
        set bbox [yg::draw::mos_cell $facts $cell $type $w $l $nf $topc $botc]
        yg::draw::save_cell $cell $magdir
        set shape [yg::csinv::device_geometry [file join $magdir $cell.mag] $type $nf \
            [dict get $facts device_metal1_layers]]
        dict set shape bbox $bbox
        if {$kind in {msp msn}} {
            dict set shape bar [yg::csinv::clear_bar $shape [yg::draw::units [dict get $facts m1_space]]]
        }
        dict set geometry $kind $shape
    }
    return $geometry
}

# Return the box of the metal1 bar that joins a starving device's gate pads across its strips
#
# The bar covers the pads, moved away from the strips where the generator leaves a pad nearer to
# them than the metal1 space, because the bar runs over the strips and the pad does not.
proc yg::csinv::clear_bar {shape space} {
    lassign [dict get $shape bar] x0 y0 x1 y1
    set strips [yg::draw::bound [dict get $shape strips]]
    set height [expr {$y1 - $y0}]
    if {$y0 >= [lindex $strips 3]} {
        set y0 [expr {max($y0, [lindex $strips 3] + $space)}]
        set y1 [expr {max($y1, $y0 + $height)}]
    } else {
        set y1 [expr {min($y1, [lindex $strips 1] - $space)}]
        set y0 [expr {min($y0, $y1 - $height)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Lay out the columns in internal units, starving devices on the left and the inverter on the right
#
# With middle set, a tap column runs up each row between the starving devices and the inverter.
proc yg::csinv::plan_columns {geometry middle} {
    variable tap_band
    variable column_gap
    variable bar_reach
    variable out_gap
    variable out_half
    set half_left [dict create]
    set half_right [dict create]
    dict for {kind shape} $geometry {
        lassign [dict get $shape bbox] x0 - x1 -
        dict set half_left $kind [expr {-$x0}]
        dict set half_right $kind $x1
    }
    set x_left 0
    set starve_x [expr {$x_left + $tap_band + $bar_reach \
        + max([dict get $half_left msp], [dict get $half_left msn])}]
    set starve_right [expr {$starve_x + max([dict get $half_right msp], [dict get $half_right msn])}]
    set gap [expr {$middle ? 2 * $column_gap + $tap_band : $column_gap}]
    set inverter_x [expr {$starve_right + $gap + max([dict get $half_left mp], [dict get $half_left mn])}]
    set out_x [expr {$inverter_x + max([dict get $half_right mp], [dict get $half_right mn]) + $out_gap}]
    set x_right [expr {$out_x + $out_half + $bar_reach + $tap_band}]

    # List the tap columns as {x0 x1}
    set columns [list [list $x_left [expr {$x_left + $tap_band}]] [list [expr {$x_right - $tap_band}] $x_right]]
    if {$middle} {
        lappend columns [list [expr {$starve_right + $column_gap}] [expr {$starve_right + $column_gap + $tap_band}]]
    }
    return [dict create x_left $x_left x_right $x_right out_x $out_x columns $columns \
        column_x [dict create msp $starve_x msn $starve_x mp $inverter_x mn $inverter_x]]
}

# Lay out the rows in internal units, the NMOS row over the VSS band and the PMOS row under the
# VDD band
proc yg::csinv::plan_rows {geometry} {
    variable tap_band
    variable row_gap
    variable pad_gap
    variable well_diff_space
    variable well_enclosure

    # Level the tops of the NMOS row, so that both gate pads face up
    set n_height 0
    foreach kind {msn mn} {
        lassign [dict get $geometry $kind bbox] - y0 - y1
        set n_height [expr {max($n_height, $y1 - $y0)}]
    }
    set n_top [expr {$tap_band + $row_gap + $n_height}]
    set row_y [dict create]
    foreach kind {msn mn} {
        dict set row_y $kind [expr {$n_top - [lindex [dict get $geometry $kind bbox] 3]}]
    }
    set msn_y [dict get $row_y msn]
    set mn_y [dict get $row_y mn]

    # Keep the PMOS row and its own wells clear of the n-well spacing and of the NMOS pads
    set n_diff_top [expr {max($msn_y + [lindex [dict get $geometry msn diffusion] 3], \
        $mn_y + [lindex [dict get $geometry mn diffusion] 3])}]
    set n_pad_top [expr {max($msn_y + [lindex [dict get $geometry msn bar] 3], \
        $mn_y + [lindex [dict get $geometry mn bar] 3])}]
    set well_y0 [expr {$n_diff_top + $well_diff_space}]
    set p_y {}
    foreach kind {msp mp} {
        set diffusion_y0 [lindex [dict get $geometry $kind diffusion] 1]
        set bar_y0 [lindex [dict get $geometry $kind bar] 1]
        set by_well [expr {$well_y0 + $well_enclosure - $diffusion_y0}]
        set by_pads [expr {$n_pad_top + 2 * $pad_gap - $bar_y0}]
        lappend p_y $by_well $by_pads
        if {[dict get $geometry $kind well] ne ""} {
            lappend p_y [expr {$well_y0 - [lindex [dict get $geometry $kind well] 1]}]
        }
    }
    set p_base [tcl::mathfunc::max {*}$p_y]
    dict set row_y msp $p_base
    dict set row_y mp $p_base
    set p_top [expr {$p_base + max([lindex [dict get $geometry msp bbox] 3], [lindex [dict get $geometry mp bbox] 3])}]
    set vdd_y0 [expr {$p_top + $row_gap}]
    set vdd_y1 [expr {$vdd_y0 + $tap_band}]
    return [dict create row_y $row_y well_y0 $well_y0 vdd_y0 $vdd_y0 vdd_y1 $vdd_y1 \
        vss_y [expr {$tap_band / 2}] vdd_y [expr {($vdd_y0 + $vdd_y1) / 2}] \
        channel_y [expr {($n_pad_top + $p_base + [lindex [dict get $geometry mp bar] 1]) / 2}]]
}

# Return how far the strip farthest from a tap of its own kind lies from it, and the width
# parameter of its device
#
# The tap bands span the whole width and the tap columns the height of their row, so a strip's
# distance is the lesser of its far end's height over its band and its gap to the nearest column.
proc yg::csinv::farthest_strip {layout geometry} {
    variable tap_band
    set farthest {0 ""}
    foreach kind {msp mp mn msn} key {wsp wp wn wsn} {
        set dx [dict get $layout column_x $kind]
        set dy [dict get $layout row_y $kind]
        lassign [yg::csinv::shift [dict get $geometry $kind gate] $dx $dy] - g0 - g1
        set height [expr {$kind in {mn msn} ? $g1 - $tap_band : [dict get $layout vdd_y0] - $g0}]
        foreach strip [dict get $geometry $kind strips] {
            lassign [yg::csinv::shift $strip $dx $dy] x0 - x1 -
            set gaps [lmap column [dict get $layout columns] {
                lassign $column c0 c1
                expr {max(0, $c0 - $x1, $x0 - $c1)}
            }]
            set distance [expr {min($height, [tcl::mathfunc::min {*}$gaps])}]
            if {$distance > [lindex $farthest 0]} {
                set farthest [list $distance $key]
            }
        }
    }
    return $farthest
}

# Lay out columns and rows, adding a middle tap column if a strip is out of reach of the outer taps
#
# A strip still out of reach is refused, naming the width of its device: it lies inside a device
# of several long fingers, too high over its tap band.
proc yg::csinv::plan {p geometry} {
    variable tap_reach
    set rows [yg::csinv::plan_rows $geometry]
    foreach middle {0 1} {
        set layout [dict merge [yg::csinv::plan_columns $geometry $middle] $rows]
        lassign [yg::csinv::farthest_strip $layout $geometry] distance key
        if {$distance <= $tap_reach} {
            return $layout
        }
    }
    error [format "parameter %s: %s um puts diffusion %.2f um from the nearest tap, over the %g um kept\
        against latch-up (LU.2, LU.3), so use narrower or shorter fingers" $key [dict get $p $key] \
        [expr {$distance * 0.005}] [expr {$tap_reach * 0.005}]]
}

# Place the devices and return every placed strip and bar
proc yg::csinv::place_devices {name layout geometry} {
    set shapes {}
    foreach kind {msp mp mn msn} id {MSP MP MN MSN} {
        set dx [dict get $layout column_x $kind]
        set dy [dict get $layout row_y $kind]
        yg::draw::place ${name}_$kind $id $dx $dy
        dict set shapes $kind strips [lmap strip [dict get $geometry $kind strips] {yg::csinv::shift $strip $dx $dy}]
        dict set shapes $kind bar [yg::csinv::shift [dict get $geometry $kind bar] $dx $dy]
    }
    return $shapes
}

# Tap the substrate on VSS and the n-well on VDD with a U of tap around each row, so that no
# diffusion of a tall device sits too far from a tap (LU.2, LU.3)
proc yg::csinv::draw_taps {layout facts} {
    variable tap_band
    variable well_diff_space
    set x_left [dict get $layout x_left]
    set x_right [dict get $layout x_right]
    set well_y0 [dict get $layout well_y0]
    set vdd_y0 [dict get $layout vdd_y0]
    set vdd_y1 [dict get $layout vdd_y1]
    set ptap [dict get $facts layer_ptap]
    set ptapc [dict get $facts layer_ptapc]
    set ntap [dict get $facts layer_ntap]
    set ntapc [dict get $facts layer_ntapc]
    set enclosure [yg::draw::units [dict get $facts nwell_tap_enclosure]]
    set p_column_top [expr {$well_y0 - $well_diff_space}]
    set n_column_bottom [expr {$well_y0 + $enclosure}]
    yg::draw::tap_band $facts $ptap $ptapc $x_left 0 $x_right $tap_band
    yg::draw::tap_band $facts $ptap $ptapc $x_left 0 [expr {$x_left + $tap_band}] $p_column_top
    yg::draw::tap_band $facts $ptap $ptapc [expr {$x_right - $tap_band}] 0 $x_right $p_column_top
    yg::draw::tap_band $facts $ntap $ntapc $x_left $vdd_y0 $x_right $vdd_y1
    yg::draw::tap_band $facts $ntap $ntapc $x_left $n_column_bottom [expr {$x_left + $tap_band}] $vdd_y1
    yg::draw::tap_band $facts $ntap $ntapc [expr {$x_right - $tap_band}] $n_column_bottom $x_right $vdd_y1

    # Run the middle tap columns, if any, up both rows
    foreach column [lrange [dict get $layout columns] 2 end] {
        lassign $column x0 x1
        yg::draw::tap_band $facts $ptap $ptapc $x0 0 $x1 $p_column_top
        yg::draw::tap_band $facts $ntap $ntapc $x0 $n_column_bottom $x1 $vdd_y1
    }
    yg::draw::rect [dict get $facts layer_nwell] [expr {$x_left - $enclosure}] $well_y0 \
        [expr {$x_right + $enclosure}] [expr {$vdd_y1 + $enclosure}]
}

# Run the sources of the starving devices into their rails
proc yg::csinv::wire_sources {layout shapes} {
    foreach kind {msp msn} rail_y [list [dict get $layout vdd_y] [dict get $layout vss_y]] {
        set index 0
        foreach strip [dict get $shapes $kind strips] {
            lassign $strip x0 y0 x1 y1
            if {$index % 2 == 0} {
                if {$kind eq "msp"} {
                    yg::draw::rect metal1 $x0 $y1 $x1 $rail_y
                } else {
                    yg::draw::rect metal1 $x0 $rail_y $x1 $y0
                }
            }
            incr index
        }
    }
}

# Join the starving drains to the inverter's sources and the two inverter drains to OUT
proc yg::csinv::wire_drains {layout shapes facts} {
    variable track_half
    variable out_half
    set out_x [dict get $layout out_x]
    set space [yg::draw::units [dict get $facts m1_space]]
    set half_y [yg::draw::units [expr {[lindex [dict get $facts via1_m1_pad] 1] / 2.0}]]

    # Join each starving drain to the inverter's source on metal2, midway along the span both
    # strips share
    set middles {}
    foreach starve {msp msn} inverter {mp mn} {
        lassign [lindex [dict get $shapes $inverter strips] 0] sx0 sy0 sx1 sy1
        lassign [lindex [dict get $shapes $starve strips] 1] - ty0 - ty1
        set y [expr {(max($sy0, $ty0) + min($sy1, $ty1)) / 2}]

        # Move the pads away from the gate pads of both devices where short strips bring them too near
        foreach kind [list $starve $inverter] {
            lassign [dict get $shapes $kind bar] - b0 - b1
            lassign [lindex [dict get $shapes $kind strips] 0] - - - s1
            if {$b0 >= $s1} {
                set y [expr {min($y, $b0 - $space - $half_y)}]
            } else {
                set y [expr {max($y, $b1 + $space + $half_y)}]
            }
        }
        dict set middles $inverter $y
        set first_x [expr {($sx0 + $sx1) / 2}]
        set index 0
        foreach strip [dict get $shapes $starve strips] {
            lassign $strip x0 y0 x1 y1
            if {$index % 2 == 1} {
                set x [expr {($x0 + $x1) / 2}]
                set first_x [expr {min($first_x, $x)}]
                yg::draw::kit_via1 $facts $x $y
            }
            incr index
        }
        yg::draw::kit_via1 $facts [expr {($sx0 + $sx1) / 2}] $y
        yg::draw::rect metal2 $first_x [expr {$y - $track_half}] [expr {($sx0 + $sx1) / 2}] [expr {$y + $track_half}]
    }

    # Join the two inverter drains on metal1 down the right side, clear of the gates and the jumpers
    foreach kind {mp mn} {
        lassign [lindex [dict get $shapes $kind strips] 1] x0 - x1 -
        set y [dict get $middles $kind]
        yg::draw::rect metal1 $x0 [expr {$y - $out_half}] [expr {$out_x + $out_half}] [expr {$y + $out_half}]
    }
    yg::draw::rect metal1 [expr {$out_x - $out_half}] [expr {[dict get $middles mn] - $out_half}] \
        [expr {$out_x + $out_half}] [expr {[dict get $middles mp] + $out_half}]
}

# Join the inverter gates across the channel and bring VBP and VBN out to the left edge
#
# Returns the spots of the IN, VBN and VBP labels.
proc yg::csinv::wire_gates {layout shapes facts} {
    variable bar_reach
    variable track_half

    # Join the inverter gates on metal1 across the channel
    lassign [dict get $shapes mn bar] ax0 - ax1 ay1
    lassign [dict get $shapes mp bar] bx0 by0 bx1 -
    set in_x0 [expr {max($ax0, $bx0)}]
    set in_x1 [expr {min($ax1, $bx1)}]
    yg::draw::rect metal1 $in_x0 $ay1 $in_x1 $by0
    set spots [dict create IN [list [expr {($in_x0 + $in_x1) / 2}] [expr {($ay1 + $by0) / 2}] metal1]]

    # Join the starving gate pads and bring VBP and VBN out on metal2
    set pin_x [expr {[dict get $layout x_left] + 30}]
    foreach kind {msp msn} port {VBP VBN} {
        lassign [dict get $shapes $kind bar] x0 y0 x1 y1
        set reach [expr {min($x0, [lindex [dict get $shapes $kind strips] 0 0]) - $bar_reach}]
        yg::draw::rect metal1 $reach $y0 $x1 $y1
        set y [expr {($y0 + $y1) / 2}]
        yg::draw::kit_via1 $facts [expr {$reach + 26}] $y
        yg::draw::rect metal2 [dict get $layout x_left] [expr {$y - $track_half}] [expr {$reach + 26}] [expr {$y + $track_half}]
        dict set spots $port [list $pin_x $y metal2]
    }
    return $spots
}

# Label the ports on metal at their spots and the rest, and return the pins
proc yg::csinv::draw_labels {layout spots} {
    set x_middle [expr {([dict get $layout x_left] + [dict get $layout x_right]) / 2}]
    set places [dict merge $spots [dict create \
        OUT [list [dict get $layout out_x] [dict get $layout channel_y] metal1] \
        VDD [list $x_middle [dict get $layout vdd_y] metal1] \
        VSS [list $x_middle [dict get $layout vss_y] metal1]]]
    set pins {}
    set index 1
    foreach port [yg::csinv::ports] {
        lassign [dict get $places $port] x y layer
        yg::draw::port $port $index $layer $x $y
        dict set pins $port [list [format %.3f [expr {$x * 0.005}]] [format %.3f [expr {$y * 0.005}]] $layer]
        incr index
    }
    return $pins
}

# Draw the four devices, two rows with the bias channel between them, the taps and the wiring
proc yg::csinv::draw {p magdir} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    foreach cell [list $name ${name}_msp ${name}_mp ${name}_mn ${name}_msn] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }
    set geometry [yg::csinv::draw_devices $p $facts $magdir]
    set layout [yg::csinv::plan $p $geometry]

    # Place, tap and wire the devices
    load $name -silent
    set shapes [yg::csinv::place_devices $name $layout $geometry]
    yg::csinv::draw_taps $layout $facts
    yg::csinv::wire_sources $layout $shapes
    yg::csinv::wire_drains $layout $shapes $facts
    set spots [yg::csinv::wire_gates $layout $shapes $facts]

    # Label and save
    set pins [yg::csinv::draw_labels $layout $spots]
    set bbox [yg::draw::bbox_um]
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [yg::csinv::ports] pins $pins bbox $bbox]
}
