# Transmission-gate switch pair

namespace eval yg::tgpair {
    variable defaults {kit sky130 name "" wn "" wp "" l "" outdir ""}
    variable ports {A B C P1 P1B P2 P2B VDD VSS}
    # Spacing in internal units of 5 nm
    variable column_gap 68
    variable tap_margin 120
    variable tap_band $::yg::draw::tap_band
    variable outer_gap 120
    variable track_pitch 112
    variable track_half 30
    variable pad_half_y 32
    # Keep every diffusion within 14 um of a tap of its own kind, against the 15 um of LU.2 and LU.3
    variable tap_reach 2800
}

# Check a parameter dict and fill in defaults
proc yg::tgpair::check {params} {
    variable defaults
    lassign [yg::draw::params yg::tgpair $defaults $params] p facts

    # Sizes
    yg::draw::check_length $facts wn [dict get $p wn] [dict get $facts mos_wmin]
    yg::draw::check_length $facts wp [dict get $p wp] [dict get $facts mos_wmin]
    yg::draw::check_length $facts l [dict get $p l] [dict get $facts mos_lmin] [dict get $facts mos_lmax]
    return $p
}

# Return the ports in subcircuit order
proc yg::tgpair::ports {} {
    variable ports
    return $ports
}

# Return the SPICE subcircuit of a pair, written from its parameters
proc yg::tgpair::netlist {p} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set nmos [dict get $facts nmos]
    set pmos [dict get $facts pmos]
    set l [dict get $p l]
    set name [dict get $p name]
    set lines [list "* $name: transmission-gate pair written by yg::tgpair" \
        ".subckt $name [yg::tgpair::ports]"]
    foreach {gate outer phase phase_bar} {A A P1 P1B B B P2 P2B} {
        lappend lines "XN$gate $outer $phase C VSS $nmos [yg::draw::size $facts [dict get $p wn] $l]" \
            "XP$gate $outer $phase_bar C VDD $pmos [yg::draw::size $facts [dict get $p wp] $l]"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Draw a pair in Magic and write its layout and netlist
proc yg::tgpair {params} {
    set p [yg::tgpair::check $params]
    return [yg::draw::write_cell yg::tgpair $p {n p} [list yg::tgpair::draw $p] [yg::tgpair::netlist $p]]
}

# Shift a box by an offset, mirroring it in x first when asked
proc yg::tgpair::place_box {rect dx dy mirror} {
    lassign $rect x0 y0 x1 y1
    if {$mirror} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Draw one NMOS and one PMOS with the kit's generators and read their geometry
#
# Both keep a single finger, because at minimum length the generator staggers the gate contacts of
# a multi-finger device to both ends, which would put gate wiring in the channel that carries A, B
# and C.
proc yg::tgpair::draw_devices {p facts magdir} {
    set name [dict get $p name]
    set devices [dict create \
        n [dict create cell ${name}_n w [dict get $p wn] topc 0 botc 1 gate nmos] \
        p [dict create cell ${name}_p w [dict get $p wp] topc 1 botc 0 gate pmos]]
    set geometry {}
    dict for {kind device} $devices {
        set cell [dict get $device cell]
        set bbox [yg::draw::mos_cell $facts $cell [dict get $device gate] [dict get $device w] [dict get $p l] 1 \
            [dict get $device topc] [dict get $device botc]]
        yg::draw::save_cell $cell $magdir
        set shape [yg::draw::device_geometry [file join $magdir $cell.mag] [dict get $device gate]]
        dict set shape bbox $bbox
        dict set shape cell $cell
        dict set geometry $kind $shape
    }
    return $geometry
}

# Lay out rows and columns in internal units, x = 0 being the axis through C
#
# Bottom to top: the VSS tap band, the NMOS gate tracks, the NMOS row, the A, B and C channel, the
# PMOS row, the PMOS gate tracks and the VDD tap band. With middle set, a tap column runs up the
# axis between the two gates.
proc yg::tgpair::plan {geometry middle} {
    variable column_gap
    variable tap_margin
    variable tap_band
    variable outer_gap
    variable track_pitch
    lassign [dict get $geometry n bbox] nx0 ny0 nx1 ny1
    lassign [dict get $geometry p bbox] px0 py0 px1 py1

    # Set the columns
    set cell_half [expr {max(-$nx0, $nx1, -$px0, $px1)}]
    set gap [expr {$middle ? 2 * $tap_margin + $tap_band : $column_gap}]
    set pitch [expr {2 * $cell_half + $gap}]
    set pitch [expr {$pitch + $pitch % 2}]
    set x_right [expr {$pitch / 2 + $cell_half + $tap_margin + $tap_band}]

    # Set the rows
    set channel_height [expr {2 * $outer_gap + $track_pitch}]
    set track_offset [expr {$outer_gap + $track_pitch / 2}]
    set n_y [expr {$tap_band + $channel_height - $ny0}]
    set p_y [expr {$n_y + $ny1 + $channel_height - $py0}]
    set vdd_y0 [expr {$p_y + $py1 + $channel_height}]
    return [dict create middle $middle \
        column_x [dict create A [expr {-$pitch / 2}] B [expr {$pitch / 2}]] \
        x_left [expr {-$x_right}] x_right $x_right \
        n_y $n_y n_top [expr {$n_y + $ny1}] p_y $p_y well_y0 [expr {$p_y + $py0}] \
        gate_track_y [expr {$tap_band + $track_offset}] \
        middle_y [expr {$n_y + $ny1 + $channel_height / 2}] \
        bar_track_y [expr {$p_y + $py1 + $track_offset}] \
        vdd_y0 $vdd_y0 vdd_y1 [expr {$vdd_y0 + $tap_band}]]
}

# Return how far the strip farthest from a tap of its own kind lies from it
#
# The tap bands span the whole width and the tap columns the height of their row, so a strip's
# distance is the lesser of its far end's height over its band and its gap to the nearest column.
proc yg::tgpair::farthest_strip {layout geometry} {
    variable tap_band
    set farthest 0
    foreach gate {A B} {
        set x [dict get $layout column_x $gate]
        set mirror [expr {$gate eq "B"}]
        foreach kind {n p} {
            set y [dict get $layout ${kind}_y]
            lassign [yg::tgpair::place_box [dict get $geometry $kind gate] $x $y $mirror] - g0 - g1
            set height [expr {$kind eq "n" ? $g1 - $tap_band : [dict get $layout vdd_y0] - $g0}]
            foreach part {source drain} {
                lassign [yg::tgpair::place_box [dict get $geometry $kind $part] $x $y $mirror] x0 - x1 -
                set inner [expr {min(abs($x0), abs($x1))}]
                set outer [expr {max(abs($x0), abs($x1))}]
                set gap [expr {[dict get $layout x_right] - $tap_band - $outer}]
                if {[dict get $layout middle]} {
                    set gap [expr {min($gap, $inner - $tap_band / 2)}]
                }
                set farthest [expr {max($farthest, min($height, $gap))}]
            }
        }
    }
    return $farthest
}

# Place gate A as drawn and gate B mirrored in x, and return every placed strip and gate bar
proc yg::tgpair::place_gates {layout geometry} {
    set shapes {}
    foreach gate {A B} {
        set x [dict get $layout column_x $gate]
        set mirror [expr {$gate eq "B"}]
        foreach kind {n p} {
            set y [dict get $layout ${kind}_y]
            set cell [dict get $geometry $kind cell]
            set at_x [format %.3fum [expr {$x * 0.005}]]
            set at_y [format %.3fum [expr {$y * 0.005}]]
            box $at_x $at_y $at_x $at_y
            if {$mirror} {
                getcell $cell h child 0 0 parent $at_x $at_y
            } else {
                getcell $cell child 0 0 parent $at_x $at_y
            }
            identify [string toupper $kind]$gate
            foreach part {source drain bar} {
                dict set shapes $gate,$kind,$part \
                    [yg::tgpair::place_box [dict get $geometry $kind $part] $x $y $mirror]
            }
        }
    }
    return $shapes
}

# Wire the strips to A, B and C
#
# Each NMOS strip joins the PMOS strip above it. The source strips, drawn on the left, go to A or B,
# and the drain strips, which face the axis in both gates once B is mirrored, go to C.
proc yg::tgpair::wire_signals {layout shapes facts} {
    variable track_half
    set middle_y [dict get $layout middle_y]

    # Join each NMOS strip to the PMOS strip above it
    set wires {}
    foreach gate {A B} {
        foreach side {source drain} net [list $gate C] {
            lassign [dict get $shapes $gate,n,$side] x0 - x1 n_top
            lassign [dict get $shapes $gate,p,$side] - p_bottom - -
            yg::draw::rect metal1 $x0 $n_top $x1 $p_bottom
            dict set wires $gate,$net [expr {($x0 + $x1) / 2}]
        }
    }

    # Bring A and B out on metal2 at the two sides
    foreach gate {A B} {
        set x [dict get $wires $gate,$gate]
        yg::draw::kit_via1 $facts $x $middle_y
        if {$gate eq "A"} {
            yg::draw::rect metal2 [dict get $layout x_left] [expr {$middle_y - $track_half}] \
                $x [expr {$middle_y + $track_half}]
        } else {
            yg::draw::rect metal2 $x [expr {$middle_y - $track_half}] \
                [dict get $layout x_right] [expr {$middle_y + $track_half}]
        }
    }

    # Join the two C strips across the axis, with a via to metal2 on the axis
    yg::draw::rect metal1 [dict get $wires A,C] [expr {$middle_y - 35}] [dict get $wires B,C] [expr {$middle_y + 35}]
    yg::draw::kit_via1 $facts 0 $middle_y

    # Stretch the C pad along the axis to the kit's least metal2 area, because no track leaves it
    lassign [dict get $facts via1_m2_pad] width height
    set half_x [yg::draw::units [expr {$width / 2.0}]]
    set length [expr {max($height, [dict get $facts m2_area_min] / $width)}]
    set half_y [expr {int(ceil($length / 0.01 - 1e-6))}]
    yg::draw::rect metal2 [expr {-$half_x}] [expr {$middle_y - $half_y}] $half_x [expr {$middle_y + $half_y}]
}

# Bring the phases out from the gate pads, NMOS gates below and PMOS gates above
proc yg::tgpair::wire_phases {layout shapes facts} {
    variable track_half
    variable pad_half_y
    foreach gate {A B} {
        foreach kind {n p} track_y [list [dict get $layout gate_track_y] [dict get $layout bar_track_y]] {
            lassign [dict get $shapes $gate,$kind,bar] x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            if {$kind eq "n"} {
                yg::draw::rect metal1 $x0 [expr {$track_y - $pad_half_y}] $x1 $y1
            } else {
                yg::draw::rect metal1 $x0 $y0 $x1 [expr {$track_y + $pad_half_y}]
            }
            yg::draw::kit_via1 $facts $x $track_y
            if {$gate eq "A"} {
                yg::draw::rect metal2 [dict get $layout x_left] [expr {$track_y - $track_half}] \
                    $x [expr {$track_y + $track_half}]
            } else {
                yg::draw::rect metal2 $x [expr {$track_y - $track_half}] \
                    [dict get $layout x_right] [expr {$track_y + $track_half}]
            }
        }
    }
}

# Tap the NMOS on VSS and the n-well on VDD, each with a U of tap around its row
proc yg::tgpair::draw_taps {layout facts} {
    variable tap_band
    set x_left [dict get $layout x_left]
    set x_right [dict get $layout x_right]
    set vdd_y0 [dict get $layout vdd_y0]
    set vdd_y1 [dict get $layout vdd_y1]

    # Draw the p-tap U under and beside the NMOS row
    set ptap [dict get $facts layer_ptap]
    set ptapc [dict get $facts layer_ptapc]
    set n_top [dict get $layout n_top]
    yg::draw::tap_band $facts $ptap $ptapc $x_left 0 $x_right $tap_band
    yg::draw::tap_band $facts $ptap $ptapc $x_left 0 [expr {$x_left + $tap_band}] $n_top
    yg::draw::tap_band $facts $ptap $ptapc [expr {$x_right - $tap_band}] 0 $x_right $n_top

    # Run a p-tap column up the axis when planned
    set half [expr {$tap_band / 2}]
    if {[dict get $layout middle]} {
        yg::draw::tap_band $facts $ptap $ptapc [expr {-$half}] 0 $half $n_top
    }

    # Draw the n-well and the n-tap U over and beside the PMOS row
    set ntap [dict get $facts layer_ntap]
    set ntapc [dict get $facts layer_ntapc]
    set enclosure [yg::draw::units [dict get $facts nwell_tap_enclosure]]
    set well_y0 [dict get $layout well_y0]
    yg::draw::rect [dict get $facts layer_nwell] [expr {$x_left - $enclosure}] $well_y0 \
        [expr {$x_right + $enclosure}] [expr {$vdd_y1 + $enclosure}]
    set column_y0 [expr {$well_y0 + $enclosure}]
    yg::draw::tap_band $facts $ntap $ntapc $x_left $vdd_y0 $x_right $vdd_y1
    yg::draw::tap_band $facts $ntap $ntapc $x_left $column_y0 [expr {$x_left + $tap_band}] $vdd_y1
    yg::draw::tap_band $facts $ntap $ntapc [expr {$x_right - $tap_band}] $column_y0 $x_right $vdd_y1
    if {[dict get $layout middle]} {
        yg::draw::tap_band $facts $ntap $ntapc [expr {-$half}] $column_y0 $half $vdd_y1
    }
}

# Label the ports on metal, signals at the ends of their tracks, and return the pins
proc yg::tgpair::draw_labels {layout} {
    variable tap_band
    set pin_x [expr {[dict get $layout x_left] + 30}]
    set middle_y [dict get $layout middle_y]
    set gate_track_y [dict get $layout gate_track_y]
    set bar_track_y [dict get $layout bar_track_y]
    set places [dict create \
        A [list $pin_x $middle_y metal2] \
        B [list [expr {-$pin_x}] $middle_y metal2] \
        C [list 0 $middle_y metal2] \
        P1 [list $pin_x $gate_track_y metal2] \
        P1B [list $pin_x $bar_track_y metal2] \
        P2 [list [expr {-$pin_x}] $gate_track_y metal2] \
        P2B [list [expr {-$pin_x}] $bar_track_y metal2] \
        VDD [list 0 [expr {([dict get $layout vdd_y0] + [dict get $layout vdd_y1]) / 2}] metal1] \
        VSS [list 0 [expr {$tap_band / 2}] metal1]]
    set pins {}
    set index 1
    foreach port [yg::tgpair::ports] {
        lassign [dict get $places $port] x y layer
        yg::draw::port $port $index $layer $x $y
        dict set pins $port [list [format %.3f [expr {$x * 0.005}]] [format %.3f [expr {$y * 0.005}]] $layer]
        incr index
    }
    return $pins
}

# Draw the device cells, place both gates mirrored about C, and wire them
proc yg::tgpair::draw {p magdir} {
    variable tap_reach
    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    foreach cell [list $name ${name}_n ${name}_p] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }
    set geometry [yg::tgpair::draw_devices $p $facts $magdir]

    # Plan, with a tap column on the axis if a strip is out of reach of the outer taps
    set layout [yg::tgpair::plan $geometry 0]
    if {[yg::tgpair::farthest_strip $layout $geometry] > $tap_reach} {
        set layout [yg::tgpair::plan $geometry 1]
    }

    # Place and wire the gates
    load $name -silent
    set shapes [yg::tgpair::place_gates $layout $geometry]
    yg::tgpair::wire_signals $layout $shapes $facts
    yg::tgpair::wire_phases $layout $shapes $facts

    # Tap, label and save
    yg::tgpair::draw_taps $layout $facts
    set pins [yg::tgpair::draw_labels $layout]
    set bbox [yg::draw::bbox_um]
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [yg::tgpair::ports] pins $pins bbox $bbox]
}
