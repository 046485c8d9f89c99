# Unit-capacitor ratio array

namespace eval yg::caparray {
    variable defaults {kit sky130 name "" units2 16 units1 2 w "" l "" outdir ""}
    # Set spacings in internal units of 5 nm
    variable line_width 80
    variable line_gap 80
    variable stub_half 40
    variable row_gap 240
    variable outer_margin 200
}

# Check a parameter dict and fill in defaults
proc yg::caparray::check {params} {
    variable defaults
    lassign [yg::draw::params yg::caparray $defaults $params] p facts

    # Check the unit counts
    foreach key {units2 units1} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "parameter $key: '$value' is not a whole unit count of 1 or more"
        }
    }
    set units2 [dict get $p units2]
    set units1 [dict get $p units1]
    if {$units2 < $units1} {
        error "parameter units2: $units2 units against $units1 of C_S1 is a ratio below 1"
    }
    if {$units1 % 2 != 0} {
        error "parameter units1: $units1 is odd, and the two-row array keeps one centroid only with whole columns of C_S1"
    }
    if {$units2 % 4 != 0} {
        error "parameter units2: $units2 is no multiple of 4, so its columns can't split evenly on both sides of C_S1"
    }

    # Check the sides
    foreach key {w l} {
        yg::draw::check_length $facts $key [dict get $p $key] [dict get $facts mim_min] [dict get $facts mim_max]
    }
    return $p
}

# Return the rows of the array, bottom first
#
# Each row is a list of slots naming C2, C1 or DUM. Two rows of active units sit inside a ring of
# dummies, C_S1 taking the middle columns whole and C_S2 the columns on both sides.
proc yg::caparray::plan {p} {
    set columns1 [expr {[dict get $p units1] / 2}]
    set columns2 [expr {[dict get $p units2] / 2}]
    set side [expr {$columns2 / 2}]
    set width [expr {$columns1 + $columns2 + 2}]

    set active [list DUM {*}[lrepeat $side C2] {*}[lrepeat $columns1 C1] {*}[lrepeat $side C2] DUM]
    set ring [lrepeat $width DUM]
    return [list $ring $active $active $ring]
}

# Return the unit centroid of a capacitor in slot units
proc yg::caparray::centroid {rows device} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set y 0
    foreach row $rows {
        set x 0
        foreach slot $row {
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
        error "capacitor $device has no unit"
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}] $count]
}

# Return the ports of the array in order
proc yg::caparray::ports {} {
    return {C2 C1 VSS}
}

# Return the SPICE subcircuit of an array, written from its parameters
proc yg::caparray::netlist {p} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set device [dict get $facts mim]
    set size "w=[dict get $p w] l=[dict get $p l]"
    set name [dict get $p name]

    # List the top plate first, as Magic extracts it
    set lines [list "* $name: C_S2 of [dict get $p units2] and C_S1 of [dict get $p units1] units written by yg::caparray" \
        ".subckt $name [yg::caparray::ports]"]
    for {set i 0} {$i < [dict get $p units2]} {incr i} {
        lappend lines "XC2_$i C2 VSS $device $size"
    }
    for {set i 0} {$i < [dict get $p units1]} {incr i} {
        lappend lines "XC1_$i C1 VSS $device $size"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Draw an array in Magic and write its layout and netlist
proc yg::caparray {params} {
    set p [yg::caparray::check $params]
    set rows [yg::caparray::plan $p]
    return [yg::draw::write_cell yg::caparray $p {unit dummy} [list yg::caparray::draw $p $rows] [yg::caparray::netlist $p]]
}

# Read the plates, bottom contact and metal3 of a saved unit cell
proc yg::caparray::unit_geometry {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layer ""
    set boxes {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend boxes $layer [list $x0 $y0 $x1 $y1]
        }
    }
    foreach layer {mimcap mimcapcontact metal3 metal4 via3} {
        if {![dict exists $boxes $layer]} {
            error "unit cell $path holds no $layer"
        }
    }

    # Sort metal4 into top plate and bottom contact by the via3 beside the plate
    set capm [yg::draw::bound [concat [dict get $boxes mimcap] [dict get $boxes mimcapcontact]]]
    set plate [dict get $boxes mimcapcontact]
    set contact {}
    foreach rect [dict get $boxes metal4] {
        if {[lindex $rect 0] >= [lindex $capm 2]} {
            lappend contact $rect
        } else {
            lappend plate $rect
        }
    }
    if {$contact eq ""} {
        error "unit cell $path has no bottom-plate contact beside its plate"
    }
    return [dict create capm $capm plate [yg::draw::bound $plate] \
        contact [yg::draw::bound $contact] metal3 [yg::draw::bound [dict get $boxes metal3]]]
}

# Draw the unit cells, the array and its wiring
proc yg::caparray::draw {p rows magdir} {
    variable line_width
    variable line_gap
    variable stub_half
    variable row_gap
    variable outer_margin

    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    set m3 [dict get $facts layer_m3]
    set m4 [dict get $facts layer_m4]

    # Start from empty cells
    foreach cell [list $name ${name}_unit ${name}_dummy] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }

    # Draw the unit and dummy cells with the kit's generator
    set device_params [[dict get $facts magic_mim_defaults]]
    dict set device_params w [dict get $p w]
    dict set device_params l [dict get $p l]
    foreach cell [list ${name}_unit ${name}_dummy] {
        load $cell -silent
        box 0 0 0 0
        [dict get $facts magic_mim_draw] $device_params
        if {$cell eq "${name}_unit"} {
            yg::draw::save_cell $cell $magdir
            set unit [yg::caparray::unit_geometry [file join $magdir $cell.mag]]
            lassign [dict get $unit plate] px0 py0 px1 py1
            lassign [dict get $unit contact] cx0 cy0 cx1 cy1
            lassign [dict get $unit metal3] mx0 my0 mx1 my1
        } else {
            # Tie the dummy's top plate to its bottom-plate contact
            yg::draw::rect $m4 $px1 [expr {-$stub_half}] $cx0 $stub_half
            yg::draw::save_cell $cell $magdir
        }
    }

    # Set the pitch so that a line of the top-plate net fits left of every unit
    set pitch_x [expr {$cx1 - $px0 + 2 * $line_gap + $line_width}]
    set pitch_y [expr {$my1 - $my0 + $row_gap}]
    set columns [llength [lindex $rows 0]]
    set last_x [expr {($columns - 1) * $pitch_x}]
    set last_y [expr {([llength $rows] - 1) * $pitch_y}]

    # Place the units
    load $name -silent
    set counters {}
    set placed {}
    set y 0
    foreach row $rows {
        set x 0
        foreach slot $row {
            set cell [expr {$slot eq "DUM" ? "${name}_dummy" : "${name}_unit"}]
            dict incr counters $slot
            yg::draw::place $cell "${slot}_[expr {[dict get $counters $slot] - 1}]" $x $y
            lappend placed [list $slot $x $y]
            incr x $pitch_x
        }
        incr y $pitch_y
    }

    # Merge the bottom plates into one metal3 sheet on VSS
    yg::draw::rect $m3 $mx0 $my0 [expr {$last_x + $mx1}] [expr {$last_y + $my1}]

    # Join the bottom-plate contacts of each column into one metal4 strip
    for {set x 0} {$x <= $last_x} {incr x $pitch_x} {
        yg::draw::rect $m4 [expr {$x + $cx0}] $cy0 [expr {$x + $cx1}] [expr {$last_y + $cy1}]
    }

    # Give every active column a line left of its units, running out past the ring at both ends,
    # and every active unit the same stub into it
    set line_top [expr {$last_y + $my1 + $outer_margin}]
    set line_bottom [expr {$my0 - $outer_margin}]
    set lines {C2 {} C1 {}}
    foreach row [lrange $rows 1 end-1] {
        set x 0
        foreach slot $row {
            if {$slot ne "DUM" && [lsearch -exact [dict get $lines $slot] $x] < 0} {
                dict lappend lines $slot $x
            }
            incr x $pitch_x
        }
    }
    foreach unit $placed {
        lassign $unit slot x y
        if {$slot ne "DUM"} {
            yg::draw::rect $m4 [expr {$x + $px0 - $line_gap}] [expr {$y - $stub_half}] [expr {$x + $px0}] [expr {$y + $stub_half}]
        }
    }

    # Join the C2 lines along the top, the C1 lines stopping short of it
    set line_x0 [expr {$px0 - $line_gap - $line_width}]
    set first2 [expr {[lindex [dict get $lines C2] 0] + $line_x0}]
    set last2 [expr {[lindex [dict get $lines C2] end] + $line_x0 + $line_width}]
    set collector_y1 [expr {$line_top + $line_width}]
    yg::draw::rect $m4 $first2 $line_top $last2 $collector_y1
    foreach x [dict get $lines C2] {
        yg::draw::rect $m4 [expr {$x + $line_x0}] $line_bottom [expr {$x + $line_x0 + $line_width}] $collector_y1
    }

    # Run the C1 lines on past the bottom so that C1 carries its share of the C2 collector
    #
    # Every column's line and stubs are alike, so only the C2 collector and the C1 lead differ. The
    # C1 lead is drawn as long as the collector times units1/units2, which keeps the wiring of both
    # capacitors in proportion to their unit counts.
    set c1_lines [dict get $lines C1]
    set count1 [llength $c1_lines]
    set first1 [expr {[lindex $c1_lines 0] + $line_x0}]
    set last1 [expr {[lindex $c1_lines end] + $line_x0 + $line_width}]
    set share [expr {double([dict get $p units1]) / [dict get $p units2]}]
    set drop [expr {$line_gap + ($share * ($last2 - $first2) - ($last1 - $first1 - $line_width)) / $count1}]
    set drop [expr {max(int(round($drop)), $line_gap + $line_width)}]
    set lead_y0 [expr {$line_bottom - $drop}]
    foreach x $c1_lines {
        yg::draw::rect $m4 [expr {$x + $line_x0}] $lead_y0 [expr {$x + $line_x0 + $line_width}] [expr {$line_top - $line_gap}]
    }
    yg::draw::rect $m4 $first1 $lead_y0 $last1 [expr {$lead_y0 + $line_width}]

    # Label the ports on metal
    set half [expr {$line_width / 2}]
    set spots [list \
        C2 [list [expr {$first2 + $half}] [expr {$line_top + $half}] $m4] \
        C1 [list [expr {$first1 + $half}] [expr {$lead_y0 + $half}] $m4] \
        VSS [list [expr {$mx0 + $half}] [expr {$my0 + $half}] $m3]]
    set pins {}
    set index 1
    foreach port [yg::caparray::ports] {
        lassign [dict get $spots $port] px py layer
        yg::draw::port $port $index $layer $px $py
        dict set pins $port [list [expr {$px * 0.005}] [expr {$py * 0.005}] $layer]
        incr index
    }

    # Save the top cell
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [yg::caparray::ports] pins $pins \
        bbox [list [expr {$bx0 * 0.005}] [expr {$by0 * 0.005}] [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}]] \
        units [dict create C2 [dict get $p units2] C1 [dict get $p units1]] \
        c1_lead_um [expr {$drop * 0.005}]]
}
