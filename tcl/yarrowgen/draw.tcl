# Shared drawing steps

namespace eval yg::draw {
    # Internal unit of the Magic database, in um
    variable unit_um 0.005
    # Width of a tap band in internal units
    variable tap_band 114
}

# Turn a length in um into internal units, refusing one off the 5 nm grid
proc yg::draw::units {um} {
    variable unit_um
    set steps [expr {$um / $unit_um}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "length $um um is off the $unit_um um grid"
    }
    return [expr {int(round($steps))}]
}

# Paint one rectangle given in internal units
proc yg::draw::rect {layer x0 y0 x1 y1} {
    variable unit_um
    box [format %.3fum [expr {$x0 * $unit_um}]] [format %.3fum [expr {$y0 * $unit_um}]] \
        [format %.3fum [expr {$x1 * $unit_um}]] [format %.3fum [expr {$y1 * $unit_um}]]
    paint $layer
}

# Draw a via1 with its metal1 and metal2 pads at a point in internal units
#
# cut is the half width of the via1 area when it is smaller than the metal1 pad's half width.
proc yg::draw::via1 {x y {half 26} {pad 32} {cut ""}} {
    if {$cut eq ""} {
        set cut $half
    }
    rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $half - 4}] [expr {$x + $pad}] [expr {$y + $half + 4}]
    rect via1 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Draw a via1 at a point in internal units with the kit's metal1 and metal2 pads
#
# The kit's pads are painted over the ones via1 draws, so a kit whose pads have the via1 sizes gets
# exactly the via1 boxes.
proc yg::draw::kit_via1 {facts x y} {
    via1 $x $y
    foreach {layer key} {metal1 via1_m1_pad metal2 via1_m2_pad} {
        lassign [dict get $facts $key] width height
        set half_x [units [expr {$width / 2.0}]]
        set half_y [units [expr {$height / 2.0}]]
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

# Save a cell into a folder, keeping its name
#
# Magic renames a cell saved under a path, so the save runs from inside the folder.
proc yg::draw::save_cell {cell folder} {
    set here [pwd]
    cd $folder
    if {[catch {save $cell} message options]} {
        cd $here
        return -options $options $message
    }
    cd $here
}

# Start a cell from nothing, deleting any earlier copy in memory
proc yg::draw::fresh_cell {cell} {
    if {$cell in [cellname list allcells]} {
        cellname delete $cell
    }
    load $cell -silent
}

# Return the bounding box of the cell in the edit window, in um
proc yg::draw::bbox_um {} {
    variable unit_um
    select top cell
    return [lmap value [box values] {expr {$value * $unit_um}}]
}

# Label a net on a metal layer at a point in internal units
proc yg::draw::label {name layer x y} {
    variable unit_um
    box [format %.3fum [expr {($x - 10) * $unit_um}]] [format %.3fum [expr {($y - 10) * $unit_um}]] \
        [format %.3fum [expr {($x + 10) * $unit_um}]] [format %.3fum [expr {($y + 10) * $unit_um}]]
    ::magic::label $name c $layer
}

# Label a port on a metal layer at a point in internal units
proc yg::draw::port {name index layer x y} {
    yg::draw::label $name $layer $x $y
    ::magic::port make $index
}

# Return the width and length of a netlist device line, in the kit's length unit
proc yg::draw::size {facts w l} {
    set unit [dict get $facts spice_length]
    return "w=$w$unit l=$l$unit"
}

# Draw one MOS device with the kit's generator into a fresh cell, and return its bounding box
#
# type is nmos or pmos. topc and botc put the gate contact bar on top or below.
proc yg::draw::mos_cell {facts cell type w l nf topc botc} {
    load $cell -silent
    box 0 0 0 0
    set params [[dict get $facts magic_${type}_defaults]]
    foreach {key value} [list w $w l $l nf $nf guard 0 full_metal 1 topc $topc botc $botc doports 0] {
        dict set params $key $value
    }
    if {[dict exists $facts magic_mos_extra]} {
        set params [dict merge $params [dict get $facts magic_mos_extra]]
    }
    [dict get $facts magic_${type}_draw] $params
    select top cell
    return [box values]
}

# Read the rectangles of a saved cell as a dict of layer to boxes in internal units
proc yg::draw::read_rects {path} {
    if {![file readable $path]} {
        error "device cell $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layer ""
    set rects {}
    # Scale lambda (0.01 um) to internal units, unless the file gives its own scale
    set scale 2
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$numerator == 0 || $denominator == 0 || (2 * $numerator) % $denominator != 0} {
                error "device cell $path has a scale of magscale $numerator $denominator, which is no whole number of internal units"
            }
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
        }
    }
    return $rects
}

# Read the gate, the source and drain strips and the gate bar of a saved device cell
#
# Metal1 above or below the gate is the bar, and the rest is sorted by side. Sort by height first,
# because a short gate leaves pieces of the bar beside the gate.
proc yg::draw::device_geometry {path gate_layer} {
    set rects [yg::draw::read_rects $path]
    set gate [expr {[dict exists $rects $gate_layer] ? [dict get $rects $gate_layer] : {}}]
    set metal [expr {[dict exists $rects metal1] ? [dict get $rects metal1] : {}}]
    if {[llength $gate] != 1} {
        error "device cell $path holds [llength $gate] $gate_layer gates, not one"
    }
    lassign [lindex $gate 0] gx0 gy0 gx1 gy1

    # Sort metal1 by position
    set boxes [dict create source {} drain {} bar {}]
    foreach rect $metal {
        lassign $rect x0 y0 x1 y1
        if {$y1 <= $gy0 || $y0 >= $gy1} {
            set part bar
        } elseif {$x1 <= $gx0} {
            set part source
        } elseif {$x0 >= $gx1} {
            set part drain
        } else {
            error "device cell $path has metal1 over its gate"
        }
        set old [dict get $boxes $part]
        if {$old eq ""} {
            dict set boxes $part $rect
        } else {
            lassign $old a0 b0 a1 b1
            dict set boxes $part [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] \
                [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
        }
    }
    foreach part {source drain bar} {
        if {[dict get $boxes $part] eq ""} {
            error "device cell $path has no $part metal1"
        }
    }
    dict set boxes gate [list $gx0 $gy0 $gx1 $gy1]
    return $boxes
}

# Mirror a box in y when the orientation asks for it
proc yg::draw::orient_box {rect orient} {
    lassign $rect x0 y0 x1 y1
    if {$orient eq "v"} {
        return [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]]
    }
    return $rect
}

# Merge a parameter dict with its defaults, refusing unknown keys and a bad name
#
# Returns the merged dict, with outdir filled in, and the kit facts.
proc yg::draw::params {who defaults params} {
    set p [dict merge $defaults $params]
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "parameter $key: unknown parameter of $who"
        }
    }
    set facts [yg::kit::load_layout [dict get $p kit]]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p name]]} {
        error "parameter name: '[dict get $p name]' is not a cell name"
    }
    if {[dict get $p outdir] eq ""} {
        dict set p outdir [file join build [dict get $p kit]]
    }
    return [list $p $facts]
}

# Refuse a length that is garbled, out of the kit's range or off its grid
proc yg::draw::check_length {facts key value minimum {maximum ""}} {
    if {![string is double -strict $value]} {
        error "parameter $key: '$value' is not a length in um"
    }
    if {$value < $minimum - 1e-9} {
        error "parameter $key: $value um is under the kit minimum of $minimum um"
    }
    if {$maximum ne "" && $value > $maximum + 1e-9} {
        error "parameter $key: $value um is over the kit maximum of $maximum um"
    }
    if {![yg::kit::on_grid $facts $value]} {
        error "parameter $key: $value um is off the [dict get $facts grid] um grid"
    }
}

# Refuse a count that is garbled or under 1, naming it as what it counts
proc yg::draw::check_count {p key what} {
    set value [dict get $p $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "parameter $key: '$value' is not $what of 1 or more"
    }
}

# Draw a cell and write its layout and netlist, moving them into place only when the whole cell is drawn
#
# subcells names the suffixes of the cell's own subcells, draw is a command that takes the layout
# folder and returns the proc's result, and netlist is the text of the netlist. Every file is drawn
# into a scratch folder first, so a step that fails, or a run that is stopped, leaves nothing of the
# cell in the output folder.
proc yg::draw::write_cell {who p subcells draw netlist} {
    if {[info commands ::magic::box] eq "" && [info commands ::box] eq ""} {
        error "$who draws inside Magic, which is not loaded"
    }
    set magdir [file join [dict get $p outdir] mag]
    set spicedir [file join [dict get $p outdir] spice]
    set name [dict get $p name]

    # Remove the cell's earlier files
    set written [list [file join $magdir $name.mag] [file join $spicedir $name.spice]]
    foreach suffix $subcells {
        lappend written [file join $magdir ${name}_$suffix.mag]
    }
    file delete {*}$written

    # Read boxes in internal units, which a kit's start-up file may have changed to microns
    ::magic::units internal

    # Draw and write the netlist in the scratch folder, then move every file
    set scratch [yg::draw::scratch $name]
    if {[catch {
        file mkdir [file join $scratch mag] [file join $scratch spice]
        set result [{*}$draw [file join $scratch mag]]
        set channel [open [file join $scratch spice $name.spice] w]
        puts -nonewline $channel $netlist
        close $channel
        file mkdir $magdir $spicedir
        foreach path [glob -directory [file join $scratch mag] *.mag] {
            file rename -force $path $magdir
        }
        file rename -force [file join $scratch spice $name.spice] $spicedir
    } message options]} {
        file delete -force $scratch {*}$written
        return -options $options $message
    }
    file delete -force $scratch
    return $result
}

# Return a new scratch folder for a cell, outside the output folder
proc yg::draw::scratch {name} {
    set root [expr {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $root yarrowgen_[pid]_$name]
    file delete -force $path
    return $path
}

# Return the box bounding a list of boxes
proc yg::draw::bound {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Place a cell with its origin at a point in internal units, mirrored in y when orient is v
proc yg::draw::place {cell id x y {orient n}} {
    variable unit_um
    set at [list [format %.3fum [expr {$x * $unit_um}]] [format %.3fum [expr {$y * $unit_um}]]]
    box {*}$at {*}$at
    if {$orient eq "v"} {
        getcell $cell v child 0 0 parent {*}$at
    } else {
        getcell $cell child 0 0 parent {*}$at
    }
    identify $id
}

# Paint a tap band with its contacts, local interconnect and metal1 along its long axis
proc yg::draw::tap_band {facts diff contact x0 y0 x1 y1} {
    variable tap_band
    set half [expr {$tap_band / 2}]
    set vertical [expr {$y1 - $y0 > $x1 - $x0}]
    set center [expr {$vertical ? $x0 + $half : $y0 + $half}]
    rect $diff $x0 $y0 $x1 $y1
    foreach {layer width} [list $contact 17 [dict get $facts layer_li] 33 [dict get $facts layer_mcon] 17 metal1 35] {
        if {$vertical} {
            rect $layer [expr {$center - $width}] [expr {$y0 + $half - $width}] \
                [expr {$center + $width}] [expr {$y1 - $half + $width}]
        } else {
            rect $layer [expr {$x0 + $half - $width}] [expr {$center - $width}] \
                [expr {$x1 - $half + $width}] [expr {$center + $width}]
        }
    }
}
