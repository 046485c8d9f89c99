# Ratioed current mirror

namespace eval yg::mirror {
    variable defaults {
        kit sky130 name "" type p ratio 1 units_in 2 w "" l "" dummies 1 cascode 1 cascode_units 2
        outdir ""
    }
    # Spacing in internal units of 5 nm
    variable column_gap 68
    variable ring_margin 120
    variable ring_band 114
    variable outer_gap 120
    variable track_pitch 112
    variable track_half 30
    variable via_half 26
    variable pad_half_y 32
    variable band_half 41
}

# Check a parameter dict and fill in defaults
proc yg::mirror::check {params} {
    variable defaults
    lassign [yg::draw::params yg::mirror $defaults $params] p facts

    # Device type
    if {[dict get $p type] ni {n p}} {
        error "parameter type: '[dict get $p type]' is neither n nor p"
    }

    # Ratio and unit counts
    set ratio [dict get $p ratio]
    if {![string is double -strict $ratio]} {
        error "parameter ratio: '$ratio' is not a number"
    }
    if {$ratio < 1} {
        error "parameter ratio: $ratio is below 1"
    }
    if {![string is integer -strict $ratio]} {
        error "parameter ratio: $ratio is not a whole number"
    }
    foreach key {units_in cascode_units dummies} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "parameter $key: '$value' is not a whole count of 1 or more"
        }
    }
    dict set p units_out [expr {$ratio * [dict get $p units_in]}]
    dict set p cascode_units_out [expr {$ratio * [dict get $p cascode_units]}]

    # Sizes
    yg::draw::check_length $facts w [dict get $p w] [dict get $facts mos_wmin]
    yg::draw::check_length $facts l [dict get $p l] [dict get $facts mos_lmin] [dict get $facts mos_lmax]

    # Options
    if {[dict get $p cascode] ni {0 1}} {
        error "parameter cascode: '[dict get $p cascode]' is neither 0 nor 1"
    }
    return $p
}

# Interdigitate two devices in one run of slots, mirror-symmetric where the counts allow
#
# The run reads the same backwards unless both counts are odd. Then one unit of each sits in the
# middle, and the two centroids lie 1/(2 count_a) + 1/(2 count_b) slots apart.
proc yg::mirror::spread {count_a count_b a b} {
    set middle {}
    if {$count_a % 2 == 1 && $count_b % 2 == 1} {
        set middle [list $a $b]
    } elseif {$count_a % 2 == 1} {
        set middle [list $a]
    } elseif {$count_b % 2 == 1} {
        set middle [list $b]
    }
    set half_a [expr {$count_a / 2}]
    set half_b [expr {$count_b / 2}]
    set half [expr {$half_a + $half_b}]

    # Spread the units of a evenly over the left half, outermost slot first
    set left {}
    for {set i 0} {$i < $half} {incr i} {
        set before [expr {(2 * $i * $half_a + $half) / (2 * $half)}]
        set after [expr {(2 * ($i + 1) * $half_a + $half) / (2 * $half)}]
        lappend left [expr {$after > $before ? $a : $b}]
    }
    return [list {*}$left {*}$middle {*}[lreverse $left]]
}

# Return the rows of the array, bottom first
#
# Each row is a dict with its orientation (n, or v for mirrored in y), its role and its slots, where
# every slot names its device (MIN, MOUT, MINC, MOUTC or DUM).
proc yg::mirror::plan {p} {
    set ends [lrepeat [dict get $p dummies] DUM]
    set mirror [yg::mirror::spread [dict get $p units_in] [dict get $p units_out] MIN MOUT]
    set rows [list [dict create orient n role mirror slots [list {*}$ends {*}$mirror {*}$ends]]]
    if {[dict get $p cascode]} {
        set cascode [yg::mirror::spread [dict get $p cascode_units] [dict get $p cascode_units_out] \
            MINC MOUTC]
        lappend rows [dict create orient v role cascode slots [list {*}$ends {*}$cascode {*}$ends]]
    }
    return $rows
}

# Return the unit centroid of a device as {x y count}
#
# x is in slots from the middle of its row, so rows of unequal length share one axis.
proc yg::mirror::centroid {rows device} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $rows {
        set slots [dict get $row slots]
        set middle [expr {([llength $slots] - 1) / 2.0}]
        set x 0
        foreach slot $slots {
            if {$slot eq $device} {
                set sum_x [expr {$sum_x + $x - $middle}]
                set sum_y [expr {$sum_y + $y}]
                incr count
            }
            incr x
        }
        incr y
    }
    if {$count == 0} {
        error "device $device has no unit"
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}] $count]
}

# Tell whether every pair of devices that is matched shares one centroid
proc yg::mirror::common_centroid {rows} {
    set pairs {{MIN MOUT}}
    if {[llength $rows] > 1} {
        lappend pairs {MINC MOUTC}
    }
    foreach pair $pairs {
        lassign [yg::mirror::centroid $rows [lindex $pair 0]] xa ya
        lassign [yg::mirror::centroid $rows [lindex $pair 1]] xb yb
        if {abs($xa - $xb) > 1e-9 || abs($ya - $yb) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Return the name of the supply port, which holds the sources and the body
proc yg::mirror::supply {p} {
    return [expr {[dict get $p type] eq "p" ? "VDD" : "VSS"}]
}

# Return the ports of a mirror in order
proc yg::mirror::ports {p} {
    if {[dict get $p cascode]} {
        return [list IN OUT CG [yg::mirror::supply $p]]
    }
    return [list IN OUT [yg::mirror::supply $p]]
}

# Return the SPICE subcircuit of a mirror, written from its parameters
proc yg::mirror::netlist {p} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set device [dict get $facts [expr {[dict get $p type] eq "p" ? "pmos" : "nmos"}]]
    set size "w=[dict get $p w] l=[dict get $p l]"
    set name [dict get $p name]
    set supply [yg::mirror::supply $p]
    set cascode [dict get $p cascode]
    set drain_in [expr {$cascode ? "MID_IN" : "IN"}]
    set drain_out [expr {$cascode ? "MID_OUT" : "OUT"}]

    set lines [list "* $name: 1:[dict get $p ratio] mirror written by yg::mirror" \
        ".subckt $name [yg::mirror::ports $p]"]
    for {set i 0} {$i < [dict get $p units_in]} {incr i} {
        lappend lines "XMIN_$i $drain_in IN $supply $supply $device $size"
    }
    for {set i 0} {$i < [dict get $p units_out]} {incr i} {
        lappend lines "XMOUT_$i $drain_out IN $supply $supply $device $size"
    }
    if {$cascode} {
        for {set i 0} {$i < [dict get $p cascode_units]} {incr i} {
            lappend lines "XMINC_$i IN CG MID_IN $supply $device $size"
        }
        for {set i 0} {$i < [dict get $p cascode_units_out]} {incr i} {
            lappend lines "XMOUTC_$i OUT CG MID_OUT $supply $device $size"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Draw a mirror in Magic and write its layout and netlist
proc yg::mirror {params} {
    set p [yg::mirror::check $params]
    set rows [yg::mirror::plan $p]
    return [yg::draw::write_cell yg::mirror $p {unit dummy} [list yg::mirror::draw $p $rows] [yg::mirror::netlist $p]]
}

# Format a length in internal units as um for Magic
proc yg::mirror::um {value} {
    return [format %.3fum [expr {$value * 0.005}]]
}

# Draw the unit cells, the rows, their wiring and the tap ring
proc yg::mirror::draw {p rows magdir} {
    variable column_gap
    variable ring_margin
    variable ring_band
    variable outer_gap
    variable track_pitch
    variable track_half
    variable via_half
    variable pad_half_y
    variable band_half

    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    set cascode [dict get $p cascode]
    set type [dict get $p type]
    set supply [yg::mirror::supply $p]
    if {$type eq "p"} {
        set device_draw [dict get $facts magic_pmos_draw]
        set device_defaults [dict get $facts magic_pmos_defaults]
        set gate_layer pmos
        set tap [dict get $facts layer_ntap]
        set tap_contact [dict get $facts layer_ntapc]
    } else {
        set device_draw [dict get $facts magic_nmos_draw]
        set device_defaults [dict get $facts magic_nmos_defaults]
        set gate_layer nmos
        set tap [dict get $facts layer_ptap]
        set tap_contact [dict get $facts layer_ptapc]
    }

    # Start from empty cells
    foreach cell [list $name ${name}_unit ${name}_dummy] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }

    # Draw the unit and dummy cells with the kit's generator
    set device_params [$device_defaults]
    dict set device_params w [dict get $p w]
    dict set device_params l [dict get $p l]
    dict set device_params nf 1
    dict set device_params guard 0
    dict set device_params full_metal 1
    dict set device_params botc 1
    dict set device_params topc 0
    dict set device_params doports 0
    foreach cell [list ${name}_unit ${name}_dummy] {
        load $cell -silent
        box 0 0 0 0
        $device_draw $device_params
        if {$cell eq "${name}_unit"} {
            select top cell
            lassign [box values] ux0 uy0 ux1 uy1
            yg::draw::save_cell $cell $magdir
            set unit [yg::draw::device_geometry [file join $magdir $cell.mag] $gate_layer]
            lassign [dict get $unit source] sx0 sy0 sx1 sy1
            lassign [dict get $unit drain] dx0 dy0 dx1 dy1
            lassign [dict get $unit bar] bx0 by0 bx1 by1
        } else {
            # Staple the dummy's source, gate and drain together
            yg::draw::rect metal1 $sx0 $by0 $dx1 $by1
            yg::draw::rect metal1 $sx0 $by0 $sx1 $sy0
            yg::draw::rect metal1 $dx0 $by0 $dx1 $sy0
            yg::draw::save_cell $cell $magdir
        }
    }

    # Keep the pitch even so that a row of other parity sits half a pitch over on the grid
    set pitch [expr {$ux1 - $ux0 + $column_gap}]
    if {$pitch % 2 == 1} {
        incr pitch
    }
    set widest 0
    foreach row $rows {
        set widest [expr {max($widest, [llength [dict get $row slots]])}]
    }
    set axis [expr {$ring_band + $ring_margin - $ux0 + ($widest - 1) * $pitch / 2}]
    set track_x0 [expr {$axis - ($widest - 1) * $pitch / 2 + $ux0}]
    set track_x1 [expr {$axis + ($widest - 1) * $pitch / 2 + $ux1}]

    # Stack channels and rows upwards from the ring
    #
    # Each row has its own pair of MID tracks, joined at the ends, so that no wire of one row
    # reaches past a wire of the other when the rows sit half a pitch apart.
    if {$cascode} {
        set middle_tracks [list $supply MID_IN MID_OUT MID_IN_UPPER MID_OUT_UPPER IN OUT]
        set channel_tracks [list G $middle_tracks CG]
    } else {
        set middle_tracks [list $supply IN OUT]
        set channel_tracks [list G $middle_tracks]
    }
    set cursor $ring_band
    set centers {}
    set tracks {}
    set tap_bands {}
    set index 0
    foreach tracks_here $channel_tracks {
        set height [expr {[llength $tracks_here] * $track_pitch + 2 * $outer_gap}]
        set k 0
        foreach track $tracks_here {
            dict set tracks $track [expr {$cursor + $outer_gap + $track_pitch / 2 + $k * $track_pitch}]
            incr k
        }
        if {$index > 0 && $index < [llength $rows]} {
            lappend tap_bands [expr {$cursor + $height / 2}]
        }
        set cursor [expr {$cursor + $height}]
        if {$index < [llength $rows]} {
            set orient [dict get [lindex $rows $index] orient]
            lassign [yg::draw::orient_box [list $ux0 $uy0 $ux1 $uy1] $orient] - low - high
            set center [expr {$cursor - $low}]
            lappend centers $center
            set cursor [expr {$center + $high}]
        }
        incr index
    }
    set ring_x0 0
    set ring_y0 0
    set ring_x1 [expr {$track_x1 + $ring_margin + $ring_band}]
    set ring_y1 [expr {$cursor + $ring_band}]

    # Place the units, each row centred on the axis
    load $name -silent
    set counters {}
    set placed {}
    foreach row $rows center $centers {
        set orient [dict get $row orient]
        set slots [dict get $row slots]
        set x [expr {$axis - ([llength $slots] - 1) * $pitch / 2}]
        foreach slot $slots {
            set cell [expr {$slot eq "DUM" ? "${name}_dummy" : "${name}_unit"}]
            dict incr counters $slot
            set id "${slot}_[expr {[dict get $counters $slot] - 1}]"
            box [yg::mirror::um $x] [yg::mirror::um $center] [yg::mirror::um $x] [yg::mirror::um $center]
            if {$orient eq "v"} {
                getcell $cell v child 0 0 parent [yg::mirror::um $x] [yg::mirror::um $center]
            } else {
                getcell $cell child 0 0 parent [yg::mirror::um $x] [yg::mirror::um $center]
            }
            identify $id
            lappend placed [list $slot $x $center $orient [dict get $row role]]
            incr x $pitch
        }
    }

    # Draw the tap ring on the supply
    set ring_rects [list \
        $ring_x0 $ring_y0 $ring_x1 $ring_band \
        $ring_x0 [expr {$ring_y1 - $ring_band}] $ring_x1 $ring_y1 \
        $ring_x0 $ring_y0 $ring_band $ring_y1 \
        [expr {$ring_x1 - $ring_band}] $ring_y0 $ring_x1 $ring_y1]
    foreach {x0 y0 x1 y1} $ring_rects {
        yg::draw::rect $tap $x0 $y0 $x1 $y1
    }
    foreach {layer half} [list $tap_contact 17 [dict get $facts layer_li] 33 \
            [dict get $facts layer_mcon] 17 metal1 35] {
        set c0 [expr {$ring_band / 2 - $half}]
        set c1 [expr {$ring_band / 2 + $half}]
        yg::draw::rect $layer [expr {$ring_x0 + $c0}] [expr {$ring_y0 + $c0}] [expr {$ring_x1 - $c0}] [expr {$ring_y0 + $c1}]
        yg::draw::rect $layer [expr {$ring_x0 + $c0}] [expr {$ring_y1 - $c1}] [expr {$ring_x1 - $c0}] [expr {$ring_y1 - $c0}]
        yg::draw::rect $layer [expr {$ring_x0 + $c0}] [expr {$ring_y0 + $c0}] [expr {$ring_x0 + $c1}] [expr {$ring_y1 - $c0}]
        yg::draw::rect $layer [expr {$ring_x1 - $c1}] [expr {$ring_y0 + $c0}] [expr {$ring_x1 - $c0}] [expr {$ring_y1 - $c0}]
    }

    # Run a tap band through the channel between rows, in local interconnect only so that metal
    # crosses it, because a long row is otherwise too far from a tap (LU.2, LU.3)
    foreach y $tap_bands {
        yg::draw::rect $tap $ring_x0 [expr {$y - $band_half}] $ring_x1 [expr {$y + $band_half}]
        foreach layer [list $tap_contact [dict get $facts layer_li]] {
            yg::draw::rect $layer [expr {$ring_x0 + $ring_band / 2 - 17}] [expr {$y - 17}] \
                [expr {$ring_x1 - $ring_band / 2 + 17}] [expr {$y + 17}]
        }
    }

    # Cover the ring with n-well, enclosing the n-tap
    if {$type eq "p"} {
        set enclosure [yg::draw::units [dict get $facts nwell_tap_enclosure]]
        yg::draw::rect [dict get $facts layer_nwell] [expr {$ring_x0 - $enclosure}] \
            [expr {$ring_y0 - $enclosure}] [expr {$ring_x1 + $enclosure}] [expr {$ring_y1 + $enclosure}]
    }
    set ring_left_x [expr {$ring_x0 + $ring_band / 2}]
    set ring_right_x [expr {$ring_x1 - $ring_band / 2}]

    # Draw the tracks, the ports running out past the left side of the ring
    set port_x0 [expr {$ring_x0 - $outer_gap}]
    dict for {track y} $tracks {
        set x0 [expr {$track in {G IN OUT CG} ? $port_x0 : $track_x0}]
        set x1 [expr {$track eq $supply ? $ring_right_x + $via_half + 10 : $track_x1}]
        yg::draw::rect metal2 $x0 [expr {$y - $track_half}] $x1 [expr {$y + $track_half}]
    }

    # Wire each unit to its tracks
    if {$cascode} {
        set routes [dict create \
            mirror,MIN [list source $supply drain MID_IN gate G] \
            mirror,MOUT [list source $supply drain MID_OUT gate G] \
            cascode,MINC {source MID_IN_UPPER drain IN gate CG} \
            cascode,MOUTC {source MID_OUT_UPPER drain OUT gate CG}]
    } else {
        set routes [dict create \
            mirror,MIN [list source $supply drain IN gate G] \
            mirror,MOUT [list source $supply drain OUT gate G]]
    }
    set ring_bottom_y [expr {$ring_y0 + $ring_band / 2}]
    set ring_top_y [expr {$ring_y1 - $ring_band / 2}]
    foreach unit_place $placed {
        lassign $unit_place slot x center orient role

        # Tie a dummy through its gate bar to the nearer side of the ring
        if {$slot eq "DUM"} {
            lassign [yg::draw::orient_box [dict get $unit bar] $orient] - b0 - b1
            if {$orient eq "n"} {
                yg::draw::rect metal1 [expr {$x - 40}] $ring_bottom_y [expr {$x + 40}] [expr {$center + $b0}]
            } else {
                yg::draw::rect metal1 [expr {$x - 40}] [expr {$center + $b1}] [expr {$x + 40}] $ring_top_y
            }
            continue
        }
        foreach {terminal track} [dict get $routes $role,$slot] {
            set y [dict get $tracks $track]
            set part [expr {$terminal eq "gate" ? "bar" : $terminal}]
            lassign [yg::draw::orient_box [dict get $unit $part] $orient] a0 b0 a1 b1
            set x0 [expr {$x + $a0}]
            set x1 [expr {$x + $a1}]
            set b0 [expr {$center + $b0}]
            set b1 [expr {$center + $b1}]
            if {$y > $b1} {
                yg::draw::rect metal1 $x0 $b1 $x1 [expr {$y + $pad_half_y}]
            } else {
                yg::draw::rect metal1 $x0 [expr {$y - $pad_half_y}] $x1 $b0
            }
            yg::draw::via1 [expr {($x0 + $x1) / 2}] $y
        }
    }

    # Join the MID tracks of the two rows over the end dummies of the widest row
    if {$cascode} {
        foreach {low high x} [list MID_IN MID_IN_UPPER [expr {$track_x0 - $ux0}] \
                MID_OUT MID_OUT_UPPER [expr {$track_x1 - $ux1}]] {
            set y0 [dict get $tracks $low]
            set y1 [dict get $tracks $high]
            yg::draw::rect metal1 [expr {$x - $via_half}] $y0 [expr {$x + $via_half}] $y1
            yg::draw::via1 $x $y0
            yg::draw::via1 $x $y1
        }
    }

    # Join the gate track to IN outside the ring
    set join_x [expr {$port_x0 + $pad_half_y}]
    set gate_y [dict get $tracks G]
    set in_y [dict get $tracks IN]
    yg::draw::rect metal1 [expr {$join_x - $via_half}] $gate_y [expr {$join_x + $via_half}] $in_y
    yg::draw::via1 $join_x $gate_y
    yg::draw::via1 $join_x $in_y

    # Tie the supply track to the ring
    yg::draw::via1 $ring_right_x [dict get $tracks $supply]

    # Name the inner nets
    if {$cascode} {
        foreach net {MID_IN MID_OUT} {
            set y [dict get $tracks $net]
            box [yg::mirror::um [expr {$track_x0 + 20}]] [yg::mirror::um [expr {$y - 10}]] \
                [yg::mirror::um [expr {$track_x0 + 40}]] [yg::mirror::um [expr {$y + 10}]]
            label $net c metal2
        }
    }

    # Label the ports on metal
    set pins {}
    set index 1
    foreach port [yg::mirror::ports $p] {
        if {$port eq $supply} {
            set px $ring_left_x
            set py [expr {($ring_y0 + $ring_y1) / 2}]
            set layer metal1
        } else {
            set px [expr {$port_x0 + $pad_half_y}]
            set py [dict get $tracks $port]
            set layer metal2
        }
        yg::draw::port $port $index $layer $px $py
        incr index
        dict set pins $port [list [format %.3f [expr {$px * 0.005}]] [format %.3f [expr {$py * 0.005}]] $layer]
    }

    # Save the top cell
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [yg::mirror::ports $p] pins $pins \
        bbox [lmap value [list $bx0 $by0 $bx1 $by1] {format %.3f [expr {$value * 0.005}]}] \
        units [dict create MIN [dict get $p units_in] MOUT [dict get $p units_out] \
            MINC [expr {$cascode ? [dict get $p cascode_units] : 0}] \
            MOUTC [expr {$cascode ? [dict get $p cascode_units_out] : 0}]] \
        common_centroid [yg::mirror::common_centroid $rows]]
}
