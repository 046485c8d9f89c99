# Common-centroid pair

namespace eval yg::pair {
    variable defaults {
        kit sky130 name "" ratio 10 units1 1 w "" l "" dummies 1 cascode 0 cascode_units 1
        cascode_ratio 1 body common outdir ""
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
}

# Check a parameter dict and fill in defaults
proc yg::pair::check {params} {
    variable defaults
    lassign [yg::draw::params yg::pair $defaults $params] p facts

    # Unit counts
    foreach key {units1 cascode_units} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "parameter $key: '$value' is not a whole unit count of 1 or more"
        }
    }
    set value [dict get $p cascode_ratio]
    if {![string is integer -strict $value] || $value < 1} {
        error "parameter cascode_ratio: '$value' is not a whole number of 1 or more"
    }
    set ratio [dict get $p ratio]
    if {![string is double -strict $ratio]} {
        error "parameter ratio: '$ratio' is not a number"
    }
    if {$ratio < 1} {
        error "parameter ratio: $ratio is below 1"
    }
    set units2 [expr {$ratio * [dict get $p units1]}]
    if {abs($units2 - round($units2)) > 1e-9} {
        error "parameter ratio: $ratio times [dict get $p units1] units is not a whole unit count"
    }
    set units2 [expr {round($units2)}]
    if {$units2 % 2 != 0} {
        error "parameter ratio: M2 would have $units2 units, an odd count that has no common centroid in one row"
    }
    dict set p units2 $units2

    # Ratioed cascodes, M2C split evenly on both sides of M1C in a row no wider than the pair's
    set count1 [dict get $p cascode_units]
    set count2 [expr {$count1 * [dict get $p cascode_ratio]}]
    dict set p cascode_units2 $count2
    if {[dict get $p cascode] eq "1" && [dict get $p cascode_ratio] > 1} {
        if {$count2 % 2 != 0} {
            error "parameter cascode_ratio: M2C would have $count2 units, an odd count that has no common centroid in one row"
        }
        set inner [expr {[dict get $p units1] + $units2}]
        if {$count1 + $count2 > $inner} {
            error "parameter cascode_ratio: M1C and M2C would fill [expr {$count1 + $count2}] slots, more than the pair row's $inner"
        }
    }

    # Sizes
    yg::draw::check_length $facts w [dict get $p w] [dict get $facts mos_wmin]
    yg::draw::check_length $facts l [dict get $p l] [dict get $facts mos_lmin] [dict get $facts mos_lmax]

    # Options
    if {[dict get $p dummies] ni {1}} {
        error "parameter dummies: only 1 (a dummy on every edge) is drawn, not '[dict get $p dummies]'"
    }
    if {[dict get $p cascode] ni {0 1}} {
        error "parameter cascode: '[dict get $p cascode]' is neither 0 nor 1"
    }
    if {[dict get $p body] ne "common"} {
        error "parameter body: '[dict get $p body]' asks for a body per device, which interleaved units can't have (one shared p-well)"
    }
    return $p
}

# Return the rows of the array, bottom first
#
# Each row is a dict with its orientation (n or v, v being mirrored in y) and its slots, where every
# slot names the device it belongs to (M1, M2, M1C, M2C or DUM).
proc yg::pair::plan {p} {
    set units1 [dict get $p units1]
    set units2 [dict get $p units2]
    set half [expr {$units2 / 2}]
    set width [expr {$units1 + $units2 + 2}]

    # Pair row, M1 in the middle and M2 split evenly on both sides
    set pair [list DUM]
    lappend pair {*}[lrepeat $half M2] {*}[lrepeat $units1 M1] {*}[lrepeat $half M2] DUM

    set dummy_row [lrepeat $width DUM]
    set rows [list [dict create orient n role dummy slots $dummy_row] \
        [dict create orient n role pair slots $pair]]

    # Cascode row at 1:N, arranged like the pair row
    #
    # When the spare slots are odd, the extra dummy goes on the right, so the cascodes' common
    # centroid sits half a slot right of the pair's.
    if {[dict get $p cascode] && [dict get $p cascode_ratio] > 1} {
        set count1 [dict get $p cascode_units]
        set side [expr {[dict get $p cascode_units2] / 2}]
        set run [list {*}[lrepeat $side M2C] {*}[lrepeat $count1 M1C] {*}[lrepeat $side M2C]]
        set left [expr {($width - [llength $run]) / 2}]
        set slots [lrepeat $width DUM]
        set slots [lreplace $slots $left [expr {$left + [llength $run] - 1}] {*}$run]
        lappend rows [dict create orient v role cascode slots $slots]
    } elseif {[dict get $p cascode]} {
        # Alternate the two devices outwards from the middle (ABBA)
        set count [dict get $p cascode_units]
        set inner [expr {$width - 2}]
        if {2 * $count > $inner} {
            error "parameter cascode_units: $count units a side don't fit in a row of $inner slots"
        }
        # Give each mirrored pair of slots to one device, alternating outwards, so that both
        # centroids sit in the middle; an odd count splits the innermost pair.
        set run [lrepeat [expr {2 * $count}] ""]
        set owner M1C
        for {set i 0} {$i < $count} {incr i} {
            set left_slot [expr {$count - 1 - $i}]
            set right_slot [expr {$count + $i}]
            if {$count % 2 == 1 && $i == 0} {
                lset run $left_slot M1C
                lset run $right_slot M2C
                continue
            }
            lset run $left_slot $owner
            lset run $right_slot $owner
            set owner [expr {$owner eq "M1C" ? "M2C" : "M1C"}]
        }
        set left [expr {($width - 2 * $count) / 2}]
        set slots [lrepeat $width DUM]
        set slots [lreplace $slots $left [expr {$left + 2 * $count - 1}] {*}$run]
        lappend rows [dict create orient v role cascode slots $slots]
    }
    lappend rows [dict create orient v role dummy slots $dummy_row]
    return $rows
}

# Return the unit centroid of a device in slot units
proc yg::pair::centroid {rows device} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $rows {
        set x 0
        foreach slot [dict get $row slots] {
            if {$slot eq $device} {
                set sum_x [expr {$sum_x + $x}]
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

# Return the ports of a pair in order
proc yg::pair::ports {p} {
    if {[dict get $p cascode]} {
        return {D1 D2 X1 X2 G CG S2 VSS}
    }
    return {D1 D2 G S2 VSS}
}

# Return the SPICE subcircuit of a pair, written from its parameters
proc yg::pair::netlist {p} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set device [dict get $facts nmos]
    set size "w=[dict get $p w] l=[dict get $p l]"
    set name [dict get $p name]
    set cascode [dict get $p cascode]
    set drain1 [expr {$cascode ? "X1" : "D1"}]
    set drain2 [expr {$cascode ? "X2" : "D2"}]

    set lines [list "* $name: 1:[dict get $p ratio] pair written by yg::pair" \
        ".subckt $name [yg::pair::ports $p]"]
    for {set i 0} {$i < [dict get $p units1]} {incr i} {
        lappend lines "XM1_$i $drain1 G VSS VSS $device $size"
    }
    for {set i 0} {$i < [dict get $p units2]} {incr i} {
        lappend lines "XM2_$i $drain2 G S2 VSS $device $size"
    }
    if {$cascode} {
        for {set i 0} {$i < [dict get $p cascode_units]} {incr i} {
            lappend lines "XM1C_$i D1 CG X1 VSS $device $size"
        }
        for {set i 0} {$i < [dict get $p cascode_units2]} {incr i} {
            lappend lines "XM2C_$i D2 CG X2 VSS $device $size"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Draw a pair in Magic and write its layout and netlist
proc yg::pair {params} {
    set p [yg::pair::check $params]
    set rows [yg::pair::plan $p]
    return [yg::draw::write_cell yg::pair $p {unit dummy} [list yg::pair::draw $p $rows] [yg::pair::netlist $p]]
}

# Draw the unit cells, the array, its wiring and its tap ring
proc yg::pair::draw {p rows magdir} {
    variable column_gap
    variable ring_margin
    variable ring_band
    variable outer_gap
    variable track_pitch
    variable track_half
    variable via_half
    variable pad_half_y

    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    set cascode [dict get $p cascode]

    # Start from empty cells
    foreach cell [list $name ${name}_unit ${name}_dummy] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }

    # Draw the unit and dummy cells with the kit's generator
    set device_params [[dict get $facts magic_nmos_defaults]]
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
        [dict get $facts magic_nmos_draw] $device_params
        if {$cell eq "${name}_unit"} {
            select top cell
            lassign [box values] ux0 uy0 ux1 uy1
            yg::draw::save_cell $cell $magdir
            set unit [yg::draw::device_geometry [file join $magdir $cell.mag] nmos]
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

    # Lay out columns and rows in internal units
    set pitch [expr {$ux1 - $ux0 + $column_gap}]
    set columns [llength [dict get [lindex $rows 0] slots]]
    set ring_x0 0
    set ring_y0 0
    set first_x [expr {$ring_band + $ring_margin - $ux0}]
    set last_x [expr {$first_x + ($columns - 1) * $pitch}]
    if {$cascode} {
        set middle_tracks {S2 VSS X1 X2 X1C X2C D1 D2}
    } else {
        set middle_tracks {S2 VSS D1 D2}
    }
    set cursor [expr {$ring_band + $ring_margin}]
    set centers {}
    set channels {}
    set tap_bands {}
    set index 0
    foreach row $rows {
        set orient [dict get $row orient]
        lassign [yg::draw::orient_box [list $ux0 $uy0 $ux1 $uy1] $orient] - low - high
        set center [expr {$cursor - $low}]
        lappend centers $center
        set cursor [expr {$center + $high}]

        # Leave the channel above this row
        if {$index < [llength $rows] - 1} {
            set next [dict get [lindex $rows [expr {$index + 1}]] role]
            set role [dict get $row role]
            if {$role eq "pair"} {
                set tracks $middle_tracks
            } elseif {$next eq "pair"} {
                set tracks {G}
            } elseif {$role eq "cascode"} {
                set tracks {CG}
            } else {
                set tracks {}
            }
            set height [expr {[llength $tracks] * $track_pitch + 2 * $outer_gap}]
            if {$tracks eq ""} {
                set height $outer_gap
            }
            set track_y {}
            set k 0
            foreach track $tracks {
                dict set track_y $track [expr {$cursor + $outer_gap + $track_pitch / 2 + $k * $track_pitch}]
                incr k
            }
            lappend channels $track_y
            lappend tap_bands [expr {$cursor + $height / 2}]
            set cursor [expr {$cursor + $height}]
        }
        incr index
    }
    set ring_x1 [expr {$last_x + $ux1 + $ring_margin + $ring_band}]
    set ring_y1 [expr {$cursor + $ring_margin + $ring_band}]
    set tracks_all {}
    foreach channel $channels {
        set tracks_all [dict merge $tracks_all $channel]
    }

    # Place the units
    load $name -silent
    set counters {}
    set placed {}
    foreach row $rows center $centers {
        set orient [dict get $row orient]
        set x $first_x
        foreach slot [dict get $row slots] {
            set cell [expr {$slot eq "DUM" ? "${name}_dummy" : "${name}_unit"}]
            dict incr counters $slot
            set id "${slot}_[expr {[dict get $counters $slot] - 1}]"
            box [format %.3fum [expr {$x * 0.005}]] [format %.3fum [expr {$center * 0.005}]] \
                [format %.3fum [expr {$x * 0.005}]] [format %.3fum [expr {$center * 0.005}]]
            if {$orient eq "v"} {
                getcell $cell v child 0 0 parent [format %.3fum [expr {$x * 0.005}]] \
                    [format %.3fum [expr {$center * 0.005}]]
            } else {
                getcell $cell child 0 0 parent [format %.3fum [expr {$x * 0.005}]] \
                    [format %.3fum [expr {$center * 0.005}]]
            }
            identify $id
            lappend placed [list $slot $x $center $orient [dict get $row role]]
            incr x $pitch
        }
    }

    # Draw the tap ring on VSS
    set inner [expr {$ring_band}]
    foreach {x0 y0 x1 y1} [list \
            $ring_x0 $ring_y0 $ring_x1 $inner \
            $ring_x0 [expr {$ring_y1 - $inner}] $ring_x1 $ring_y1 \
            $ring_x0 $ring_y0 $inner $ring_y1 \
            [expr {$ring_x1 - $inner}] $ring_y0 $ring_x1 $ring_y1] {
        yg::draw::rect [dict get $facts layer_ptap] $x0 $y0 $x1 $y1
    }
    foreach {layer half} [list [dict get $facts layer_ptapc] 17 [dict get $facts layer_li] 33 \
            [dict get $facts layer_mcon] 17 metal1 35] {
        set c0 [expr {$inner / 2 - $half}]
        set c1 [expr {$inner / 2 + $half}]
        yg::draw::rect $layer [expr {$ring_x0 + $c0}] [expr {$ring_y0 + $c0}] [expr {$ring_x1 - $c0}] [expr {$ring_y0 + $c1}]
        yg::draw::rect $layer [expr {$ring_x0 + $c0}] [expr {$ring_y1 - $c1}] [expr {$ring_x1 - $c0}] [expr {$ring_y1 - $c0}]
        yg::draw::rect $layer [expr {$ring_x0 + $c0}] [expr {$ring_y0 + $c0}] [expr {$ring_x0 + $c1}] [expr {$ring_y1 - $c0}]
        yg::draw::rect $layer [expr {$ring_x1 - $c1}] [expr {$ring_y0 + $c0}] [expr {$ring_x1 - $c0}] [expr {$ring_y1 - $c0}]
    }

    # Run a tap band through every channel, in local interconnect only so that metal crosses it,
    # because the middle of a wide array is otherwise too far from a tap (LU.2)
    foreach y $tap_bands {
        yg::draw::rect [dict get $facts layer_ptap] $ring_x0 [expr {$y - 41}] $ring_x1 [expr {$y + 41}]
        yg::draw::rect [dict get $facts layer_ptapc] [expr {$ring_x0 + $inner / 2 - 17}] [expr {$y - 17}] \
            [expr {$ring_x1 - $inner / 2 + 17}] [expr {$y + 17}]
        yg::draw::rect [dict get $facts layer_li] [expr {$ring_x0 + $inner / 2 - 17}] [expr {$y - 17}] \
            [expr {$ring_x1 - $inner / 2 + 17}] [expr {$y + 17}]
    }
    set ring_left_x [expr {$ring_x0 + $inner / 2}]
    set ring_bottom_y [expr {$ring_y0 + $inner / 2}]
    set ring_top_y [expr {$ring_y1 - $inner / 2}]

    # Draw the tracks, the ports running out past the left side of the ring
    set track_x0 [expr {$first_x + $ux0}]
    set track_x1 [expr {$last_x + $ux1}]
    set port_x0 [expr {$ring_x0 - $outer_gap}]
    set port_tracks {S2 X1 X2 D1 D2 G CG}
    dict for {track y} $tracks_all {
        set x0 [expr {$track in $port_tracks ? $port_x0 : $track_x0}]
        if {$track eq "VSS"} {
            set x0 [expr {$ring_left_x - $via_half - 10}]
        }
        yg::draw::rect metal2 $x0 [expr {$y - $track_half}] $track_x1 [expr {$y + $track_half}]
    }

    # Wire each unit to its tracks
    set routes {
        pair,M1 {source VSS drain X1 gate G}
        pair,M2 {source S2 drain X2 gate G}
        cascode,M1C {source X1C drain D1 gate CG}
        cascode,M2C {source X2C drain D2 gate CG}
    }
    if {!$cascode} {
        set routes {
            pair,M1 {source VSS drain D1 gate G}
            pair,M2 {source S2 drain D2 gate G}
        }
    }
    foreach unit_place $placed {
        lassign $unit_place slot x center orient role
        if {$slot eq "DUM"} {
            yg::pair::wire_dummy $p $unit $x $center $orient $role $centers $rows $ring_bottom_y $ring_top_y
            continue
        }
        foreach {terminal track} [dict get $routes $role,$slot] {
            set y [dict get $tracks_all $track]
            if {$terminal eq "gate"} {
                lassign [yg::draw::orient_box [dict get $unit bar] $orient] a0 b0 a1 b1
                set x0 [expr {$x + $a0}]
                set x1 [expr {$x + $a1}]
                set mid [expr {($x0 + $x1) / 2}]
            } else {
                lassign [yg::draw::orient_box [dict get $unit $terminal] $orient] a0 b0 a1 b1
                set x0 [expr {$x + $a0}]
                set x1 [expr {$x + $a1}]
                set mid [expr {($x0 + $x1) / 2}]
            }
            set b0 [expr {$center + $b0}]
            set b1 [expr {$center + $b1}]
            if {$y > $b1} {
                yg::draw::rect metal1 $x0 $b1 $x1 [expr {$y + $pad_half_y}]
            } else {
                yg::draw::rect metal1 $x0 [expr {$y - $pad_half_y}] $x1 $b0
            }
            yg::draw::via1 $mid $y
        }
    }

    # Join the pair and cascode halves of X1 and X2 at the two ends
    if {$cascode} {
        foreach {low high x} [list X1 X1C $first_x X2 X2C $last_x] {
            set y0 [dict get $tracks_all $low]
            set y1 [dict get $tracks_all $high]
            yg::draw::rect metal1 [expr {$x - 23}] [expr {$y0 - $pad_half_y}] [expr {$x + 23}] [expr {$y1 + $pad_half_y}]
            yg::draw::via1 $x $y0
            yg::draw::via1 $x $y1
        }
    }

    # Tie the VSS track to the ring
    yg::draw::via1 $ring_left_x [dict get $tracks_all VSS]

    # Label the ports on metal
    set pins {}
    set index 1
    foreach port [yg::pair::ports $p] {
        if {$port eq "VSS"} {
            set px $ring_left_x
            set py [expr {($ring_y0 + $ring_y1) / 2}]
            set layer metal1
        } else {
            set px [expr {$port_x0 + 30}]
            set py [dict get $tracks_all $port]
            set layer metal2
        }
        yg::draw::port $port $index $layer $px $py
        incr index
        dict set pins $port [list [expr {$px * 0.005}] [expr {$py * 0.005}] $layer]
    }

    # Save the top cell
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [yg::pair::ports $p] pins $pins \
        bbox [list [expr {$bx0 * 0.005}] [expr {$by0 * 0.005}] [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}]] \
        units [dict create M1 [dict get $p units1] M2 [dict get $p units2] \
            M1C [expr {$cascode ? [dict get $p cascode_units] : 0}] \
            M2C [expr {$cascode ? [dict get $p cascode_units2] : 0}]]]
}

# Tie a dummy to its neighbour towards the ring, or to the ring itself
proc yg::pair::wire_dummy {p unit x center orient role centers rows ring_bottom_y ring_top_y} {
    lassign [yg::draw::orient_box [dict get $unit bar] $orient] - b0 - b1
    lassign [dict get $unit source] a0 - a1 -
    set row [lsearch -exact $centers $center]
    if {$row == 0} {
        yg::draw::rect metal1 [expr {$x - 40}] $ring_bottom_y [expr {$x + 40}] [expr {$center + $b0}]
    } elseif {$row == [llength $centers] - 1} {
        yg::draw::rect metal1 [expr {$x - 40}] [expr {$center + $b1}] [expr {$x + 40}] $ring_top_y
    } elseif {$orient eq "n"} {
        # Reach down to the source strip of the dummy below
        set below [lindex $centers [expr {$row - 1}]]
        set below_orient [dict get [lindex $rows [expr {$row - 1}]] orient]
        lassign [yg::draw::orient_box [dict get $unit source] $below_orient] - s0 - s1
        yg::draw::rect metal1 [expr {$x + $a0}] [expr {$below + $s1}] [expr {$x + $a1}] [expr {$center + $b0}]
    } else {
        # Reach up to the source strip of the dummy above
        set above [lindex $centers [expr {$row + 1}]]
        set above_orient [dict get [lindex $rows [expr {$row + 1}]] orient]
        lassign [yg::draw::orient_box [dict get $unit source] $above_orient] - s0 - s1
        yg::draw::rect metal1 [expr {$x + $a0}] [expr {$center + $b1}] [expr {$x + $a1}] [expr {$above + $s0}]
    }
}
