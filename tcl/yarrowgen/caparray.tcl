# Unit-capacitor ratio array

namespace eval yg::caparray {
    variable defaults {kit sky130 name "" units2 16 units1 2 w "" l "" outdir ""}
    # Set the gap between rows in internal units of 5 nm
    variable row_gap 240
    # Most units of C_S2 and of C_S1, which keep a row within the array's bound of 48 slots
    variable max_units2 64
    variable max_units1 16
}

# Check a parameter dict and fill in defaults
proc yg::caparray::check {params} {
    variable defaults
    variable max_units2
    variable max_units1
    lassign [yg::draw::params yg::caparray $defaults $params] p facts

    # Check the unit counts
    foreach key {units2 units1} {
        yg::draw::check_count $p $key "a whole unit count"
    }
    set units2 [dict get $p units2]
    set units1 [dict get $p units1]
    foreach key {units2 units1} {
        set bound [set max_$key]
        if {[dict get $p $key] > $bound} {
            error "parameter $key: [dict get $p $key] units, over the bound of $bound"
        }
    }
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
# Two rows of active units sit inside a ring of dummies, C_S1 taking the middle columns whole and
# C_S2 the columns on both sides. Each row is a dict with its orientation and its slots, as the
# matched-unit array takes them.
proc yg::caparray::plan {p} {
    set columns1 [expr {[dict get $p units1] / 2}]
    set columns2 [expr {[dict get $p units2] / 2}]
    set side [expr {$columns2 / 2}]
    set width [expr {$columns1 + $columns2 + 2}]

    set active [list DUM {*}[lrepeat $side C2] {*}[lrepeat $columns1 C1] {*}[lrepeat $side C2] DUM]
    set ring [dict create orient n slots [lrepeat $width DUM]]
    set middle [dict create orient n slots $active]
    return [list $ring $middle $middle $ring]
}

# Return the ports of the array in order
proc yg::caparray::ports {} {
    return {C2 C1 VSS}
}

# Return the array description, the top plate listed first as Magic extracts it
proc yg::caparray::spec {p} {
    return [dict create kit [dict get $p kit] name [dict get $p name] outdir [dict get $p outdir] type mim \
        w [dict get $p w] l [dict get $p l] plan [yg::caparray::plan $p] \
        table {C2 {top C2 bottom VSS} C1 {top C1 bottom VSS}} ports [yg::caparray::ports] ring VSS \
        title "C_S2 of [dict get $p units2] and C_S1 of [dict get $p units1] units"]
}

# Return the SPICE subcircuit of an array
proc yg::caparray::netlist {p} {
    return [yg::array::netlist [yg::array::check [yg::caparray::spec $p]]]
}

# Draw an array in Magic and write its layout and netlist
proc yg::caparray {params} {
    set p [yg::caparray::check $params]
    set spec [yg::array::check [yg::caparray::spec $p]]
    return [yg::draw::write_cell yg::caparray $p {unit dummy} [list yg::caparray::draw $p $spec] \
        [yg::array::netlist $spec]]
}

# Return the top-plate wiring sizes of a kit in internal units
proc yg::caparray::wiring {facts} {
    return [dict create line_width [yg::draw::units [dict get $facts mim_line_width]] \
        line_gap [yg::draw::units [dict get $facts mim_line_space]] \
        stub_half [yg::draw::units [expr {[dict get $facts mim_stub_width] / 2.0}]] \
        outer_margin [yg::draw::units [dict get $facts mim_margin]]]
}

# Read the plates, bottom contact and bottom plate of a saved unit cell
#
# The kit's layer_m3 is the bottom plate and layer_m4 the top plate, reached from the bottom plate
# through layer_via3 beside the plate.
proc yg::caparray::unit_geometry {facts path} {
    set boxes [yg::draw::read_rects $path]
    set layers [lmap role {mimcap mimcapc m3 m4 via3} {dict get $facts layer_$role}]
    lassign $layers mimcap mimcapc m3 m4
    foreach layer $layers {
        if {![dict exists $boxes $layer]} {
            error "unit cell $path holds no $layer"
        }
    }

    # Sort the top metal into top plate and bottom contact by the via beside the plate
    set capm [yg::draw::bound [concat [dict get $boxes $mimcap] [dict get $boxes $mimcapc]]]
    set plate [dict get $boxes $mimcapc]
    set contact {}
    foreach rect [dict get $boxes $m4] {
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
        contact [yg::draw::bound $contact] bottom [yg::draw::bound [dict get $boxes $m3]]]
}

# Draw the unit cells, the array and its wiring
proc yg::caparray::draw {p spec magdir} {
    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    set rows [dict get $spec plan]
    if {![yg::array::dummy_ring $rows]} {
        error "parameter plan: the array has no complete ring of dummies"
    }
    set unit [yg::caparray::units $p $facts $magdir]

    # Set the pitch so that a line of the top-plate net fits left of every unit
    variable row_gap
    set wiring [yg::caparray::wiring $facts]
    set line_width [dict get $wiring line_width]
    set line_gap [dict get $wiring line_gap]
    lassign [dict get $unit plate] px0
    lassign [dict get $unit contact] - - cx1
    lassign [dict get $unit bottom] - my0 - my1
    set pitch_x [expr {$cx1 - $px0 + 2 * $line_gap + $line_width}]
    set pitch_y [expr {$my1 - $my0 + $row_gap}]
    set columns [llength [dict get [lindex $rows 0] slots]]
    set centers {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lappend centers [expr {$r * $pitch_y}]
    }
    set grid [dict create pitch_x $pitch_x last_x [expr {($columns - 1) * $pitch_x}] \
        last_y [lindex $centers end]]

    # Place the units and wire the plates
    set placed [yg::array::place $name $rows {C2 unit C1 unit DUM dummy} \
        [expr {($columns - 1) * $pitch_x / 2}] $pitch_x $centers]
    yg::caparray::bottom_plates $facts $unit $grid
    set wires [yg::caparray::top_plates $p $facts $unit $grid $placed]
    set pins [yg::caparray::label $facts $unit $wires]

    # Save the top cell
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [yg::caparray::ports] pins $pins \
        bbox [lmap value [list $bx0 $by0 $bx1 $by1] {format %.3f [expr {$value * 0.005}]}] \
        units [dict create C2 [dict get $p units2] C1 [dict get $p units1]] \
        c1_lead_um [expr {[dict get $wires drop] * 0.005}]]
}

# Draw the unit and dummy cells with the kit's generator, and return the unit's geometry
#
# The dummy is the unit with its top plate tied to its bottom-plate contact.
proc yg::caparray::units {p facts magdir} {
    set stub_half [dict get [yg::caparray::wiring $facts] stub_half]
    set name [dict get $p name]
    set params [[dict get $facts magic_mim_defaults]]
    dict set params w [dict get $p w]
    dict set params l [dict get $p l]
    if {[dict exists $facts magic_mim_extra]} {
        set params [dict merge $params [dict get $facts magic_mim_extra]]
    }
    foreach cell [list $name ${name}_unit ${name}_dummy] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }
    foreach cell [list ${name}_unit ${name}_dummy] {
        load $cell -silent
        box 0 0 0 0
        [dict get $facts magic_mim_draw] $params
        if {$cell eq "${name}_unit"} {
            yg::draw::save_cell $cell $magdir
            set unit [yg::caparray::unit_geometry $facts [file join $magdir $cell.mag]]
        } else {
            lassign [dict get $unit plate] - - px1
            lassign [dict get $unit contact] cx0
            yg::draw::rect [dict get $facts layer_m4] $px1 [expr {-$stub_half}] $cx0 $stub_half
            yg::draw::save_cell $cell $magdir
        }
    }
    return $unit
}

# Merge the bottom plates into one sheet on VSS, and join each column's contacts in the top metal
proc yg::caparray::bottom_plates {facts unit grid} {
    lassign [dict get $unit bottom] mx0 my0 mx1 my1
    lassign [dict get $unit contact] cx0 cy0 cx1 cy1
    set last_x [dict get $grid last_x]
    set last_y [dict get $grid last_y]
    yg::draw::rect [dict get $facts layer_m3] $mx0 $my0 [expr {$last_x + $mx1}] [expr {$last_y + $my1}]
    for {set x 0} {$x <= $last_x} {incr x [dict get $grid pitch_x]} {
        yg::draw::rect [dict get $facts layer_m4] [expr {$x + $cx0}] $cy0 [expr {$x + $cx1}] [expr {$last_y + $cy1}]
    }
}

# Draw the top-plate lines, stubs, C2 collector and C1 lead, and return where the ports go
#
# Every active column gets a line left of its units, running out past the ring at both ends, and
# every active unit the same stub into it. Every column's line and stubs are alike, so only the C2
# collector and the C1 lead differ. The C1 lead is drawn as long as the collector times
# units1/units2, which keeps the wiring of both capacitors in proportion to their unit counts.
proc yg::caparray::top_plates {p facts unit grid placed} {
    set wiring [yg::caparray::wiring $facts]
    set line_width [dict get $wiring line_width]
    set line_gap [dict get $wiring line_gap]
    set stub_half [dict get $wiring stub_half]
    set outer_margin [dict get $wiring outer_margin]
    set m4 [dict get $facts layer_m4]
    lassign [dict get $unit plate] px0
    lassign [dict get $unit bottom] - my0 - my1
    set line_top [expr {[dict get $grid last_y] + $my1 + $outer_margin}]
    set line_bottom [expr {$my0 - $outer_margin}]

    # Find the active columns and draw the stubs
    set lines {C2 {} C1 {}}
    foreach unit_place $placed {
        lassign $unit_place slot x y
        if {$slot ne "DUM"} {
            if {$x ni [dict get $lines $slot]} {
                dict lappend lines $slot $x
            }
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
    set c1_lines [dict get $lines C1]
    set first1 [expr {[lindex $c1_lines 0] + $line_x0}]
    set last1 [expr {[lindex $c1_lines end] + $line_x0 + $line_width}]
    set share [expr {double([dict get $p units1]) / [dict get $p units2]}]
    set drop [expr {$line_gap + ($share * ($last2 - $first2) - ($last1 - $first1 - $line_width)) / [llength $c1_lines]}]
    set drop [expr {max(int(round($drop)), $line_gap + $line_width)}]
    set lead_y0 [expr {$line_bottom - $drop}]
    foreach x $c1_lines {
        yg::draw::rect $m4 [expr {$x + $line_x0}] $lead_y0 [expr {$x + $line_x0 + $line_width}] [expr {$line_top - $line_gap}]
    }
    yg::draw::rect $m4 $first1 $lead_y0 $last1 [expr {$lead_y0 + $line_width}]
    return [dict create C2 [list $first2 $line_top] C1 [list $first1 $lead_y0] drop $drop]
}

# Label the ports on metal and return the pins in um
proc yg::caparray::label {facts unit wires} {
    set half [expr {[dict get [yg::caparray::wiring $facts] line_width] / 2}]
    lassign [dict get $unit bottom] mx0 my0
    set spots [dict create VSS [list [expr {$mx0 + $half}] [expr {$my0 + $half}] [dict get $facts layer_m3]]]
    foreach port {C2 C1} {
        lassign [dict get $wires $port] x y
        dict set spots $port [list [expr {$x + $half}] [expr {$y + $half}] [dict get $facts layer_m4]]
    }
    set pins {}
    set index 1
    foreach port [yg::caparray::ports] {
        lassign [dict get $spots $port] px py layer
        yg::draw::port $port $index $layer $px $py
        dict set pins $port [list [expr {$px * 0.005}] [expr {$py * 0.005}] $layer]
        incr index
    }
    return $pins
}
