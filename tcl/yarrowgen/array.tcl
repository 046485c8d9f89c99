# Matched-unit array

namespace eval yg::array {
    # Bounds of a plan, so that a mistyped count is refused at once instead of drawn for minutes
    variable max_units 128
    variable max_slots 48
    variable max_rows 16
    variable max_side_um 1000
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
    variable join_pitch 100
}

# Interleave two devices in one run of slots, mirror-symmetric where the counts allow
#
# The run reads the same backwards unless both counts are odd. Then one unit of each sits in the
# middle, and the two centroids lie 1/(2 count_a) + 1/(2 count_b) slots apart.
proc yg::array::spread {count_a count_b a b} {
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

# Return a row of a given width with a run in its middle and dummies elsewhere
#
# When the spare slots are odd, the extra dummy goes on the right.
proc yg::array::pad {run width} {
    set left [expr {($width - [llength $run]) / 2}]
    set right [expr {$width - [llength $run] - $left}]
    return [list {*}[lrepeat $left DUM] {*}$run {*}[lrepeat $right DUM]]
}

# Return the unit count of every device in a plan
proc yg::array::counts {rows} {
    set counts {}
    foreach row $rows {
        foreach slot [dict get $row slots] {
            if {$slot ne "DUM"} {
                dict incr counts $slot
            }
        }
    }
    return $counts
}

# Return the unit centroid of a device as {x y count}
#
# x is in slots from the middle of its row, so rows of unequal length share one axis.
proc yg::array::centroid {rows device} {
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

# Tell whether the two devices of every matched pair share one centroid
proc yg::array::coincide {rows pairs} {
    foreach pair $pairs {
        lassign [centroid $rows [lindex $pair 0]] xa ya
        lassign [centroid $rows [lindex $pair 1]] xb yb
        if {abs($xa - $xb) > 1e-9 || abs($ya - $yb) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Tell whether the first and last rows are all dummies and every row ends in a dummy on both sides
proc yg::array::dummy_ring {rows} {
    foreach row [list [lindex $rows 0] [lindex $rows end]] {
        if {[lsort -unique [dict get $row slots]] ne "DUM"} {
            return 0
        }
    }
    foreach row $rows {
        set slots [dict get $row slots]
        if {[lindex $slots 0] ne "DUM" || [lindex $slots end] ne "DUM"} {
            return 0
        }
    }
    return 1
}

# Refuse a plan that is empty, garbled or beyond the bounds
proc yg::array::check_plan {spec} {
    variable max_slots
    variable max_rows
    set rows [dict get $spec plan]
    set table [dict get $spec table]
    if {[llength $rows] == 0} {
        error "parameter plan: the plan has no row"
    }
    if {[llength $rows] > $max_rows} {
        error "parameter plan: [llength $rows] rows, over the bound of $max_rows"
    }
    set index 0
    foreach row $rows {
        if {[catch {dict get $row orient} orient] || $orient ni {n v}} {
            error "parameter plan: row $index has no orientation n or v"
        }
        if {[catch {dict get $row slots} slots] || [llength $slots] == 0} {
            error "parameter plan: row $index is empty"
        }
        if {[llength $slots] > $max_slots} {
            error "parameter plan: row $index holds [llength $slots] slots, over the bound of $max_slots"
        }
        foreach slot $slots {
            if {$slot ne "DUM" && ![dict exists $table $slot]} {
                error "parameter plan: row $index names device '$slot', which the table lacks"
            }
        }
        if {[lindex $slots 0] ne "DUM" || [lindex $slots end] ne "DUM"} {
            error "parameter plan: row $index does not end in a dummy on both sides"
        }
        incr index
    }
}

# Refuse a connection table with a device that has no unit, no net on a terminal or a stray body
proc yg::array::check_table {spec} {
    variable max_units
    set counts [counts [dict get $spec plan]]
    set terminals [dict get $spec terminals]
    dict for {device nets} [dict get $spec table] {
        if {$device eq "DUM" || ![regexp {^[A-Za-z][A-Za-z0-9]*$} $device]} {
            error "parameter table: '$device' can't name a device (DUM is the dummy)"
        }
        if {![dict exists $counts $device]} {
            error "parameter table: device $device has no unit in the plan"
        }
        if {[dict get $counts $device] > $max_units} {
            error "parameter table: device $device has [dict get $counts $device] units, over the bound of $max_units"
        }
        if {[catch {dict keys $nets} keys]} {
            error "parameter table: the connections of $device are not a dict"
        }
        foreach terminal $terminals {
            if {![dict exists $nets $terminal]} {
                error "parameter table: device $device has no net on terminal $terminal"
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $nets $terminal]]} {
                error "parameter table: '[dict get $nets $terminal]' on terminal $terminal of $device is not a net name"
            }
        }
        foreach key $keys {
            if {$key ni $terminals} {
                error "parameter table: device $device names terminal $key, which is none of $terminals"
            }
        }
        if {"b" in $terminals && [dict get $nets b] ne [dict get $spec ring]} {
            error "parameter table: the body of $device is on [dict get $nets b], not on the ring net [dict get $spec ring]"
        }
    }
    set used [nets $spec]
    foreach port [dict get $spec ports] {
        if {$port ni $used && $port ne [dict get $spec ring]} {
            error "parameter table: port $port is on no device"
        }
    }
    if {[dict get $spec ring] ni [dict get $spec ports]} {
        error "parameter table: the ring net [dict get $spec ring] is not a port"
    }
}

# Return every net of the table in order of first use
proc yg::array::nets {spec} {
    set result {}
    dict for {device nets} [dict get $spec table] {
        foreach terminal [dict get $spec terminals] {
            set net [dict get $nets $terminal]
            if {$net ni $result} {
                lappend result $net
            }
        }
    }
    return $result
}

# Check the plan and table of an array, and fill in the terminals, the kit's device and the size of
# every device and row
#
# type is n or p for a MOS array, whose terminals are d g s b, or mim for a capacitor array, whose
# terminals are top and bottom. sizes may give a MOS device a size {w W l L} of its own, and the
# devices of one row must share one size.
proc yg::array::check {spec} {
    foreach key {kit name type w l plan table ports ring title} {
        if {![dict exists $spec $key]} {
            error "parameter $key: the array needs a $key"
        }
    }
    if {[catch {dict size [dict get $spec table]}]} {
        error "parameter table: the connection table is not a dict of devices"
    }
    set type [dict get $spec type]
    set devices {n nmos p pmos mim mim}
    if {![dict exists $devices $type]} {
        error "parameter type: '$type' is none of n, p and mim"
    }
    dict set spec terminals [expr {$type eq "mim" ? {top bottom} : {d g s b}}]
    set facts [yg::kit::load_layout [dict get $spec kit]]
    dict set spec model [dict get $facts [dict get $devices $type]]
    check_plan $spec
    check_table $spec
    dummy_links [dict get $spec plan]
    dict set spec device_size [device_sizes $spec $facts]
    dict set spec row_size [row_sizes $spec]
    return $spec
}

# Return the size {w l} of every device of the table, refusing a garbled or unknown entry of sizes
#
# A device without an entry takes the spec's w and l, and so does one whose entry gives the same
# lengths, so that equal sizes share one unit cell. Entries of equal lengths written apart share the
# spelling met first.
proc yg::array::device_sizes {spec facts} {
    set default [list [dict get $spec w] [dict get $spec l]]
    set sizes [expr {[dict exists $spec sizes] ? [dict get $spec sizes] : {}}]
    if {[catch {dict size $sizes}]} {
        error "parameter sizes: '$sizes' is not a dict of devices and their sizes"
    }
    if {[dict size $sizes] > 0 && [dict get $spec type] ni {n p}} {
        error "parameter sizes: sizes of their own are drawn for MOS devices only, not for type [dict get $spec type]"
    }

    # Read the spelling of each size by its lengths in internal units
    set spelled [dict create [size_key $default] $default]
    set result {}
    dict for {device size} $sizes {
        if {![dict exists $spec table $device]} {
            error "parameter sizes: device '$device' is not in the table"
        }
        if {[catch {lsort [dict keys $size]} keys] || $keys ne {l w}} {
            error "parameter sizes: the size of $device is not a dict of w and l"
        }
        yg::draw::check_length $facts "sizes ($device w)" [dict get $size w] [dict get $facts mos_wmin]
        yg::draw::check_length $facts "sizes ($device l)" [dict get $size l] [dict get $facts mos_lmin] \
            [dict get $facts mos_lmax]
        set key [size_key [list [dict get $size w] [dict get $size l]]]
        if {![dict exists $spelled $key]} {
            dict set spelled $key [list [dict get $size w] [dict get $size l]]
        }
        dict set result $device [dict get $spelled $key]
    }
    foreach device [dict keys [dict get $spec table]] {
        if {![dict exists $result $device]} {
            dict set result $device $default
        }
    }
    return $result
}

# Return a size {w l} in um as its lengths in internal units
proc yg::array::size_key {size} {
    return [lmap length $size {yg::draw::units $length}]
}

# Return the size of every row, refusing a row whose devices differ in size
#
# A row of dummies alone takes the size of the nearest row with devices, the lower one of two at the
# same distance, so that the dummies beside a row are drawn at its size.
proc yg::array::row_sizes {spec} {
    set rows [dict get $spec plan]
    set own {}
    set r 0
    foreach row $rows {
        set size ""
        set first ""
        foreach slot [dict get $row slots] {
            if {$slot eq "DUM"} {
                continue
            }
            set other [dict get $spec device_size $slot]
            if {$size eq ""} {
                set size $other
                set first $slot
            } elseif {$other ne $size} {
                error "parameter plan: row $r mixes sizes, $first at w [lindex $size 0] l [lindex $size 1] and $slot at w [lindex $other 0] l [lindex $other 1] um"
            }
        }
        lappend own $size
        incr r
    }
    set filled [lsearch -all -not -exact $own ""]
    if {[llength $filled] == 0} {
        return [lrepeat [llength $rows] [list [dict get $spec w] [dict get $spec l]]]
    }
    set result {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set nearest [lindex $filled 0]
        foreach k $filled {
            if {abs($k - $r) < abs($nearest - $r)} {
                set nearest $k
            }
        }
        lappend result [lindex $own $nearest]
    }
    return $result
}

# Return the suffix of the unit and dummy cells of a size, empty for the spec's own w and l
proc yg::array::size_suffix {spec size} {
    if {$size eq [list [dict get $spec w] [dict get $spec l]]} {
        return ""
    }
    lassign $size w l
    return [string map {. p} "_w[format %g $w]_l[format %g $l]"]
}

# Return the sizes of the rows once each, in order of the rows
proc yg::array::sizes_drawn {spec} {
    set result {}
    foreach size [dict get $spec row_size] {
        if {$size ni $result} {
            lappend result $size
        }
    }
    return $result
}

# Return the wires that tie every dummy to the ring, refusing a dummy with no way there
#
# A dummy is tied to the dummy above it in the same column, and a dummy in the first or last row to
# the ring on its side, so a column of dummies reaches the ring when it touches either edge row.
# Each wire is {row slot row slot} or {row slot ring side}.
proc yg::array::dummy_links {rows} {
    set dummy {}
    set r 0
    foreach row $rows {
        set slots [dict get $row slots]
        set i 0
        foreach slot $slots {
            if {$slot eq "DUM"} {
                dict set dummy $r,[expr {2 * $i - [llength $slots] + 1}] $i
            }
            incr i
        }
        incr r
    }
    set last [expr {[llength $rows] - 1}]
    set links {}
    dict for {key i} $dummy {
        lassign [split $key ,] r position

        # Walk down and up through dummies to an edge row
        set reach 0
        foreach step {-1 1} {
            for {set k $r} {[dict exists $dummy $k,$position]} {incr k $step} {
                if {$k == 0 || $k == $last} {
                    set reach 1
                }
            }
        }
        if {!$reach} {
            error "parameter plan: the dummy in row $r, slot $i can't reach the ring through dummies"
        }
        set above [expr {$r + 1}]
        if {[dict exists $dummy $above,$position]} {
            lappend links [list $r $i $above [dict get $dummy $above,$position]]
        }
        if {$r == 0 && ($last > 0 || [dict get [lindex $rows 0] orient] eq "n")} {
            lappend links [list $r $i ring bottom]
        } elseif {$r == $last} {
            lappend links [list $r $i ring top]
        }
    }
    return $links
}

# Return the SPICE subcircuit of an array, one line for every unit
proc yg::array::netlist {spec} {
    set name [dict get $spec name]
    set counts [counts [dict get $spec plan]]
    set lines [list "* $name: [dict get $spec title], written by yg::array from its plan and table" \
        ".subckt $name [dict get $spec ports]"]
    set facts [yg::kit::load_layout [dict get $spec kit]]
    dict for {device nets} [dict get $spec table] {
        set line_nets [lmap terminal [dict get $spec terminals] {dict get $nets $terminal}]
        set size [yg::draw::size $facts {*}[dict get $spec device_size $device]]
        for {set i 0} {$i < [dict get $counts $device]} {incr i} {
            lappend lines "X${device}_$i [join $line_nets] [dict get $spec model] $size"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Fill in and check the cascode size of a pair or mirror, its unit size where none is given
#
# what names the primitive in the error of a cascode size without cascodes.
proc yg::array::cascode_size {p facts what} {
    foreach key {w l} {
        if {[dict get $p cascode_$key] eq ""} {
            dict set p cascode_$key [dict get $p $key]
        }
    }
    yg::draw::check_length $facts cascode_w [dict get $p cascode_w] [dict get $facts mos_wmin]
    yg::draw::check_length $facts cascode_l [dict get $p cascode_l] [dict get $facts mos_lmin] \
        [dict get $facts mos_lmax]
    if {[dict get $p cascode] ne "1"} {
        foreach key {w l} {
            if {[dict get $p cascode_$key] != [dict get $p $key]} {
                error "parameter cascode_$key: a $what without cascodes (cascode 0) has no cascode size of its own"
            }
        }
    }
    return $p
}

# Place the cells of every row, centred on an axis, and return each as {slot x y orient row column}
#
# cells maps each slot name to the suffix of the cell drawn there. suffixes and offsets may give each
# row an ending of those suffixes and a shift in x off its columns, for a row of units of another size.
proc yg::array::place {name rows cells axis pitch centers {suffixes {}} {offsets {}}} {
    load $name -silent
    set counters {}
    set placed {}
    set r 0
    foreach row $rows center $centers {
        set orient [dict get $row orient]
        set slots [dict get $row slots]
        set suffix [lindex $suffixes $r]
        set offset [expr {$r < [llength $offsets] ? [lindex $offsets $r] : 0}]
        set x [expr {$axis - ([llength $slots] - 1) * $pitch / 2 + $offset}]
        set column 0
        foreach slot $slots {
            dict incr counters $slot
            set cell ${name}_[dict get $cells $slot]$suffix
            yg::draw::place $cell "${slot}_[expr {[dict get $counters $slot] - 1}]" $x $center $orient
            lappend placed [list $slot $x $center $orient $r $column]
            incr x $pitch
            incr column
        }
        incr r
    }
    return $placed
}

# Draw a matched MOS array in Magic, and write its layout and netlist from one plan and table
#
# spec holds kit, name, type (n or p), w, l, plan, table, ports, ring, title, outdir, which is
# build/KIT when left out, and sizes, which is optional. A unit and a dummy cell are drawn for each
# size, those of w and l as NAME_unit and NAME_dummy and the others as NAME_unit_wW_lL and
# NAME_dummy_wW_lL with p for the decimal point.
proc yg::array::mos {spec} {
    set spec [check $spec]
    if {[dict get $spec type] ni {n p}} {
        error "parameter type: yg::array::mos draws MOS units of type n or p, not [dict get $spec type]"
    }
    if {![dict exists $spec outdir] || [dict get $spec outdir] eq ""} {
        dict set spec outdir [file join build [dict get $spec kit]]
    }
    set facts [yg::kit::load_layout [dict get $spec kit]]
    set subcells {}
    foreach size [sizes_drawn $spec] {
        set suffix [size_suffix $spec $size]
        lappend subcells unit$suffix dummy$suffix
    }

    # Remove unit cells of sizes that an earlier run drew and this one does not
    set name [dict get $spec name]
    set pattern {^((?:unit|dummy)_w\d+(?:p\d+)?_l\d+(?:p\d+)?)\.mag$}
    foreach path [glob -nocomplain -directory [file join [dict get $spec outdir] mag] -tails ${name}_*.mag] {
        set rest [string range $path [string length ${name}_] end]
        if {[regexp $pattern $rest -> suffix] && $suffix ni $subcells} {
            lappend subcells $suffix
        }
    }
    return [yg::draw::write_cell yg::array $spec $subcells [list yg::array::draw $spec $facts] \
        [netlist $spec]]
}

# Draw the unit cells, the rows, the ring, the wiring and the labels
proc yg::array::draw {spec facts magdir} {
    set name [dict get $spec name]
    set cells [list $name]
    foreach size [sizes_drawn $spec] {
        set suffix [size_suffix $spec $size]
        lappend cells ${name}_unit$suffix ${name}_dummy$suffix
    }
    foreach cell $cells {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }
    set units [units $spec $facts $magdir]
    set frame [frame $spec $units]
    set cells {DUM dummy}
    foreach device [dict keys [dict get $spec table]] {
        dict set cells $device unit
    }
    set suffixes [lmap size [dict get $spec row_size] {size_suffix $spec $size}]
    set offsets [lmap size [dict get $spec row_size] {dict get $frame offsets $size}]
    set placed [place $name [dict get $spec plan] $cells [dict get $frame axis] [dict get $frame pitch] \
        [dict get $frame centers] $suffixes $offsets]
    ring $spec $facts $frame
    tracks $spec $frame
    wire_units $spec $units $frame $placed
    wire_dummies $spec $units $frame $placed
    join_tracks $spec $frame
    set pins [label $spec $frame]

    # Save the top cell
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    yg::draw::save_cell $name $magdir
    return [dict create cell $name ports [dict get $spec ports] pins $pins \
        bbox [lmap value [list $bx0 $by0 $bx1 $by1] {format %.3f [expr {$value * 0.005}]}] \
        units [counts [dict get $spec plan]]]
}

# Draw the unit and dummy cells of every size with the kit's generator, and return each unit's geometry
#
# The dummy is the unit with its source, gate and drain stapled together in metal1. The result maps
# each size {w l} to its unit's geometry.
proc yg::array::units {spec facts magdir} {
    set result {}
    foreach size [sizes_drawn $spec] {
        dict set result $size [unit_cells $spec $facts $magdir $size]
    }
    return $result
}

# Draw the unit and dummy cells of one size, and return the unit's geometry
proc yg::array::unit_cells {spec facts magdir size} {
    set name [dict get $spec name]
    set type [dict get $spec type]mos
    set suffix [size_suffix $spec $size]
    foreach cell [list ${name}_unit$suffix ${name}_dummy$suffix] {
        set bbox [yg::draw::mos_cell $facts $cell $type {*}$size 1 0 1]
        if {$cell eq "${name}_unit$suffix"} {
            yg::draw::save_cell $cell $magdir
            set unit [yg::draw::device_geometry [file join $magdir $cell.mag] $type]
            dict set unit box $bbox
        } else {
            lassign [dict get $unit source] sx0 sy0 sx1 sy1
            lassign [dict get $unit drain] dx0 dy0 dx1 dy1
            lassign [dict get $unit bar] bx0 by0 bx1 by1
            yg::draw::rect metal1 $sx0 $by0 $dx1 $by1
            yg::draw::rect metal1 $sx0 $by0 $sx1 $sy0
            yg::draw::rect metal1 $dx0 $by0 $dx1 $sy0
            yg::draw::save_cell $cell $magdir
        }
    }
    return $unit
}

# Return the terminals that a unit of an orientation turns towards one side
#
# A unit in orientation n has its gate bar at the bottom, and v is n mirrored in y.
proc yg::array::facing {orient side} {
    if {($orient eq "n") == ($side eq "down")} {
        return g
    }
    return {s d}
}

# Return the nets that the units of a row reach on one side, in table order
proc yg::array::row_nets {spec r side} {
    set row [lindex [dict get $spec plan] $r]
    set slots [dict get $row slots]
    set nets {}
    foreach terminal [facing [dict get $row orient] $side] {
        dict for {device connections} [dict get $spec table] {
            set net [dict get $connections $terminal]
            if {$device in $slots && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Return the track keys of a channel as net@row.channel, those of the row below first
#
# Channel c lies under row c. Every row has tracks of its own, below those of the row above, so a
# wire of the row below always ends under a wire of the row above in the same column.
proc yg::array::channel_tracks {spec c} {
    set keys {}
    foreach r [list [expr {$c - 1}] $c] side {up down} {
        if {$r >= 0 && $r < [llength [dict get $spec plan]]} {
            foreach net [row_nets $spec $r $side] {
                lappend keys $net@$r.$c
            }
        }
    }
    return $keys
}

# Lay out the columns, channels, rows, ring and joins in internal units
#
# units maps each size {w l} of the rows to its unit's geometry. Every column is as wide as the
# widest unit, and a unit of another size sits in the middle of its column, shifted by its offset.
proc yg::array::frame {spec units} {
    variable column_gap
    variable ring_margin
    variable ring_band
    variable outer_gap
    variable track_pitch
    variable max_side_um
    set rows [dict get $spec plan]

    # Find the widest unit, the first of the rows when several are as wide
    set widest_box ""
    dict for {size unit} $units {
        lassign [dict get $unit box] bx0 - bx1 -
        if {$widest_box eq "" || $bx1 - $bx0 > [lindex $widest_box 2] - [lindex $widest_box 0]} {
            set widest_box [dict get $unit box]
        }
    }
    lassign $widest_box ux0 uy0 ux1 uy1
    set offsets {}
    dict for {size unit} $units {
        lassign [dict get $unit box] bx0 - bx1 -
        dict set offsets $size [expr {($ux0 + $ux1 - $bx0 - $bx1) / 2}]
    }

    # Keep the pitch even so that a row of other parity sits half a pitch over on the grid
    set pitch [expr {$ux1 - $ux0 + $column_gap}]
    if {$pitch % 2 == 1} {
        incr pitch
    }
    set widest [tcl::mathfunc::max {*}[lmap row $rows {llength [dict get $row slots]}]]
    set span [expr {($widest - 1) * $pitch / 2}]
    set axis [expr {$ring_band + $ring_margin - $ux0 + $span}]

    # Give a band that carries metal1 a track slot of its own between the two rows' tracks
    #
    # The units' wires are metal1 and reach only their own row's tracks, so that slot is free of
    # them. A band without metal1 sits in the middle of its channel, under the wires.
    set facts [yg::kit::load_layout [dict get $spec kit]]
    set own_slot [expr {"metal1" in [band_layers $facts]}]

    # Stack channels and rows upwards from the ring, with a tap band through every inner channel
    set cursor $ring_band
    set centers {}
    set tracks {}
    set bands {}
    set count [llength $rows]
    for {set c 0} {$c <= $count} {incr c} {
        set keys [channel_tracks $spec $c]
        set inner [expr {$c > 0 && $c < $count}]
        set slot [expr {$inner && $own_slot}]
        set below [llength [lsearch -all -glob $keys *@[expr {$c - 1}].$c]]
        set height $ring_margin
        if {$inner || [llength $keys] > 0} {
            set height [expr {max([llength $keys] + $slot, 1) * $track_pitch + 2 * $outer_gap}]
        }
        set k 0
        foreach key $keys {
            set place [expr {$slot && $k >= $below ? $k + 1 : $k}]
            dict set tracks $key [expr {$cursor + $outer_gap + $track_pitch / 2 + $place * $track_pitch}]
            incr k
        }
        if {$slot} {
            lappend bands [expr {$cursor + $outer_gap + $track_pitch / 2 + $below * $track_pitch}]
        } elseif {$inner} {
            lappend bands [expr {$cursor + $height / 2}]
        }
        set cursor [expr {$cursor + $height}]
        if {$c < $count} {
            set orient [dict get [lindex $rows $c] orient]
            set box [dict get $units [lindex [dict get $spec row_size] $c] box]
            lassign [yg::draw::orient_box $box $orient] - low - high
            lappend centers [expr {$cursor - $low}]
            set cursor [expr {$cursor - $low + $high}]
        }
    }
    set track_x0 [expr {$axis - $span + $ux0}]
    set track_x1 [expr {$axis + $span + $ux1}]
    set ring [list 0 0 [expr {$track_x1 + $ring_margin + $ring_band}] [expr {$cursor + $ring_band}]]

    lassign [joins $spec $tracks] places joins port_x0

    # Refuse an array beyond the bound before any unit is placed
    set width_um [expr {([lindex $ring 2] - $port_x0) * 0.005}]
    set height_um [expr {[lindex $ring 3] * 0.005}]
    if {max($width_um, $height_um) > $max_side_um} {
        error "parameter plan: the array would be [format %.0f $width_um] by [format %.0f $height_um] um, over the bound of $max_side_um um a side"
    }
    return [dict create pitch $pitch axis $axis offsets $offsets centers $centers tracks $tracks \
        bands $bands ring $ring track_x0 $track_x0 track_x1 $track_x1 port_x0 $port_x0 places $places \
        joins $joins cut [expr {[yg::draw::units [dict get $facts via1_size]] / 2}]]
}

# Return the track keys of every net, a join column left of the ring for every net with more than
# one track, and the left end of the port tracks
proc yg::array::joins {spec tracks} {
    variable outer_gap
    variable join_pitch
    set places {}
    dict for {key y} $tracks {
        dict lappend places [lindex [split $key @] 0] $key
    }
    set joins {}
    set x [expr {-$outer_gap - $join_pitch / 2}]
    dict for {net keys} $places {
        if {[llength $keys] > 1 && $net ne [dict get $spec ring]} {
            dict set joins $net $x
            incr x -$join_pitch
        }
    }
    return [list $places $joins [expr {[dict size $joins] > 0 ? $x : -$outer_gap}]]
}

# Return the layers that a tap band carries along its middle besides its diffusion
proc yg::array::band_layers {facts} {
    return [lmap role [dict get $facts tap_band_roles] {
        expr {$role eq "contact" ? "contact" : [dict get $facts layer_$role]}
    }]
}

# Draw the tap ring on the ring net, a tap band through every inner channel and, for PMOS, the n-well
#
# A band carries the layers of the kit's tap_band_roles, because the middle of a wide array is
# otherwise too far from a tap (LU.2, LU.3 on SKY130, LU.a, LU.b on SG13G2). Where the first wiring
# layer is local interconnect, the band's contacts and local interconnect run under the metal1
# wires. Where it is metal1, the band's contacts and metal1 run the whole band in a slot that no
# wire crosses (see frame), so no tap diffusion lies more than 6 um beyond a contact (LU.d, LU.d1).
# Only a dummy's tie to the dummy above crosses it, on the ring net itself.
proc yg::array::ring {spec facts frame} {
    variable ring_band
    variable band_half
    set well [expr {[dict get $spec type] eq "p" ? "n" : "p"}]
    set tap [dict get $facts layer_${well}tap]
    set contact [dict get $facts layer_${well}tapc]
    set li [dict get $facts layer_li]
    lassign [dict get $frame ring] x0 y0 x1 y1
    set b $ring_band
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 [expr {$y0 + $b}] $x0 [expr {$y1 - $b}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $b}] $y1 [expr {$x1 - $b}] $y0 $x1 $y1] {
        yg::draw::rect $tap $a0 $b0 $a1 $b1
    }
    foreach {layer half} [list $contact 17 $li 33 [dict get $facts layer_mcon] 17 metal1 35] {
        set c0 [expr {$b / 2 - $half}]
        set c1 [expr {$b / 2 + $half}]
        yg::draw::rect $layer [expr {$x0 + $c0}] [expr {$y0 + $c0}] [expr {$x1 - $c0}] [expr {$y0 + $c1}]
        yg::draw::rect $layer [expr {$x0 + $c0}] [expr {$y1 - $c1}] [expr {$x1 - $c0}] [expr {$y1 - $c0}]
        yg::draw::rect $layer [expr {$x0 + $c0}] [expr {$y0 + $c0}] [expr {$x0 + $c1}] [expr {$y1 - $c0}]
        yg::draw::rect $layer [expr {$x1 - $c1}] [expr {$y0 + $c0}] [expr {$x1 - $c0}] [expr {$y1 - $c0}]
    }
    set band_layers [lmap layer [band_layers $facts] {expr {$layer eq "contact" ? $contact : $layer}}]
    foreach y [dict get $frame bands] {
        yg::draw::rect $tap $x0 [expr {$y - $band_half}] $x1 [expr {$y + $band_half}]
        foreach layer $band_layers {
            yg::draw::rect $layer [expr {$x0 + $b / 2 - 17}] [expr {$y - 17}] [expr {$x1 - $b / 2 + 17}] [expr {$y + 17}]
        }
    }
    if {$well eq "n"} {
        set enclosure [yg::draw::units [dict get $facts nwell_tap_enclosure]]
        yg::draw::rect [dict get $facts layer_nwell] [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] \
            [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]
    }
}

# Draw the tracks on metal2, from the port column, the join column or the ring to the right end
proc yg::array::tracks {spec frame} {
    variable ring_band
    variable via_half
    variable track_half
    variable pad_half_y
    dict for {key y} [dict get $frame tracks] {
        set net [lindex [split $key @] 0]
        if {$net eq [dict get $spec ring]} {
            set x0 [expr {$ring_band / 2 - $via_half - 10}]
        } elseif {$net in [dict get $spec ports]} {
            set x0 [dict get $frame port_x0]
        } elseif {[dict exists $frame joins $net]} {
            set x0 [expr {[dict get $frame joins $net] - $pad_half_y}]
        } else {
            set x0 [dict get $frame track_x0]
        }
        yg::draw::rect metal2 $x0 [expr {$y - $track_half}] [dict get $frame track_x1] [expr {$y + $track_half}]
    }
}

# Wire every terminal of every unit to its track in the channel that the terminal faces
proc yg::array::wire_units {spec units frame placed} {
    variable via_half
    variable pad_half_y
    set parts {s source d drain g bar}
    foreach unit_place $placed {
        lassign $unit_place slot x center orient r
        if {$slot eq "DUM"} {
            continue
        }
        set unit [dict get $units [lindex [dict get $spec row_size] $r]]
        foreach terminal {s d g} {
            set c [expr {$terminal in [facing $orient down] ? $r : $r + 1}]
            set net [dict get $spec table $slot $terminal]
            set y [dict get $frame tracks $net@$r.$c]
            lassign [yg::draw::orient_box [dict get $unit [dict get $parts $terminal]] $orient] a0 b0 a1 b1
            set x0 [expr {$x + $a0}]
            set x1 [expr {$x + $a1}]
            if {$y > $center + $b1} {
                yg::draw::rect metal1 $x0 [expr {$center + $b1}] $x1 [expr {$y + $pad_half_y}]
            } else {
                yg::draw::rect metal1 $x0 [expr {$y - $pad_half_y}] $x1 [expr {$center + $b0}]
            }
            yg::draw::via1 [expr {($x0 + $x1) / 2}] $y $via_half $pad_half_y [dict get $frame cut]
        }
    }
}

# Tie every dummy along its source strip to the dummy above it, and the edge rows' dummies to the ring
#
# Between rows of two sizes the tie spans both source strips. It crosses only the dummies' own column
# and joins metal1 of dummies, whose terminals are all tied together.
proc yg::array::wire_dummies {spec units frame placed} {
    variable ring_band

    # Find the source strip and the reach of each unit's metal1 in both orientations
    set reach {}
    set strip {}
    dict for {size unit} $units {
        lassign [dict get $unit source] a0 - a1 -
        dict set strip $size [list $a0 $a1]
        foreach orient {n v} {
            set ys {}
            foreach part {source drain bar} {
                lassign [yg::draw::orient_box [dict get $unit $part] $orient] - b0 - b1
                lappend ys $b0 $b1
            }
            dict set reach $size $orient [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
    }
    set at {}
    foreach unit_place $placed {
        lassign $unit_place slot x center orient r column
        dict set at $r,$column [list $x $center $orient [lindex [dict get $spec row_size] $r]]
    }
    set ring_top_y [expr {[lindex [dict get $frame ring] 3] - $ring_band / 2}]

    # Draw each link
    foreach link [dummy_links [dict get $spec plan]] {
        lassign $link r i other side
        lassign [dict get $at $r,$i] x center orient size
        lassign [dict get $reach $size $orient] low high
        lassign [dict get $strip $size] a0 a1
        set x0 [expr {$x + $a0}]
        set x1 [expr {$x + $a1}]
        if {$other ne "ring"} {
            lassign [dict get $at $other,$side] x_above center_above orient_above size_above
            lassign [dict get $strip $size_above] b0 b1
            set x0 [expr {min($x0, $x_above + $b0)}]
            set x1 [expr {max($x1, $x_above + $b1)}]
            set y0 [expr {$center + $high}]
            set y1 [expr {$center_above + [lindex [dict get $reach $size_above $orient_above] 0]}]
        } elseif {$side eq "bottom"} {
            set y0 [expr {$ring_band / 2}]
            set y1 [expr {$center + $low}]
        } else {
            set y0 [expr {$center + $high}]
            set y1 $ring_top_y
        }
        yg::draw::rect metal1 $x0 $y0 $x1 $y1
    }
}

# Join the tracks of every net that has more than one left of the ring, and tie the ring net's tracks
proc yg::array::join_tracks {spec frame} {
    variable via_half
    variable pad_half_y
    variable ring_band
    dict for {net x} [dict get $frame joins] {
        set ys [lmap key [dict get $frame places $net] {dict get $frame tracks $key}]
        yg::draw::rect metal1 [expr {$x - $via_half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $via_half}] \
            [tcl::mathfunc::max {*}$ys]
        foreach y $ys {
            yg::draw::via1 $x $y $via_half $pad_half_y [dict get $frame cut]
        }
    }
    set ring [dict get $spec ring]
    if {[dict exists $frame places $ring]} {
        foreach key [dict get $frame places $ring] {
            yg::draw::via1 [expr {$ring_band / 2}] [dict get $frame tracks $key] $via_half $pad_half_y \
                [dict get $frame cut]
        }
    }
}

# Label the ports on metal and every inner net on its first track, and return the pins in um
proc yg::array::label {spec frame} {
    variable ring_band
    lassign [dict get $frame ring] x0 y0 x1 y1
    set pins {}
    set index 1
    foreach port [dict get $spec ports] {
        if {$port eq [dict get $spec ring]} {
            set px [expr {$ring_band / 2}]
            set py [expr {($y0 + $y1) / 2}]
            set layer metal1
        } else {
            set px [expr {[dict get $frame port_x0] + 30}]
            set py [dict get $frame tracks [lindex [dict get $frame places $port] 0]]
            set layer metal2
        }
        yg::draw::port $port $index $layer $px $py
        dict set pins $port [list [format %.3f [expr {$px * 0.005}]] [format %.3f [expr {$py * 0.005}]] $layer]
        incr index
    }
    dict for {net keys} [dict get $frame places] {
        if {$net ni [dict get $spec ports]} {
            set px [expr {[dict exists $frame joins $net] ? [dict get $frame joins $net] : [dict get $frame track_x0] + 30}]
            yg::draw::label $net metal2 $px [dict get $frame tracks [lindex $keys 0]]
        }
    }
    return $pins
}
