# PTAT core bias and start-up

namespace eval yg::corebias {
    variable defaults {
        kit sky130 name "" follower_w "" follower_l "" sink_w "" sink_l "" copy_w "" copy_l ""
        nbias_w "" nbias_l "" pbias_w "" pbias_l "" kick_w "" kick_l "" sense_w "" sense_l ""
        leak_w "" leak_l "" comp_pf "" startup_pf "" outdir ""
    }
    variable ports {D1 G CG PCG PG VDD VSS}
    # Label the start-up node as well, so that benches can probe it
    variable labels {SUB}
    # Devices as name, type, size key, drain, gate and source. A MIM has its top plate in the drain
    # column and its bottom plate in the source column.
    variable devices {
        MF  n   follower VDD D1  G
        MS  n   sink     G   G   VSS
        MN3 n   copy     PCG G   VSS
        MNW n   nbias    CG  CG  VSS
        MSL n   leak     SUB CG  VSS
        MSU n   kick     VDD SUB G
        MPW p   pbias    PCG PCG VDD
        MP3 p   pbias    CG  PCG VDD
        MSS p   sense    SUB PG  VDD
        CDG mim comp     D1  -   G
        CSU mim startup  SUB -   VDD
    }
    variable rails {n VSS p VDD}
    # Spacing in internal units of 5 nm
    variable tap_band $::yg::draw::tap_band
    variable column_gap 68
    variable outer_gap 120
    variable track_pitch 112
    variable track_half 30
    variable pad_half_y 32
    variable jumper_half 20
    variable strap_half 50
    variable mim_gap 280
    variable pocket_gap 60
    variable band_half 41
    variable margin 120
    # Keep every diffusion within 14 um of a tap of its own kind, against the 15 um of LU.2 and LU.3
    variable tap_reach 2800
}

# Check a parameter dict and fill in defaults and the MIM sides
proc yg::corebias::check {params} {
    variable defaults
    variable devices
    lassign [yg::draw::params yg::corebias $defaults $params] p facts
    foreach {device type size drain gate source} $devices {
        if {$type eq "mim"} {
            dict set p ${size}_side [yg::corebias::mim_side $facts ${size}_pf [dict get $p ${size}_pf]]
            continue
        }
        yg::draw::check_length $facts ${size}_w [dict get $p ${size}_w] [dict get $facts mos_wmin]
        yg::draw::check_length $facts ${size}_l [dict get $p ${size}_l] [dict get $facts mos_lmin] \
            [dict get $facts mos_lmax]
    }
    return $p
}

# Return the side in um of a square MIM of a capacitance in pF
#
# The kit generator draws a plate about its centre, so the side is rounded to twice the grid to
# keep both edges on it.
proc yg::corebias::mim_side {facts key value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "parameter $key: '$value' is not a capacitance in pF"
    }
    set area [dict get $facts mim_ca_f_um2]
    set dw [dict get $facts mim_dw_um]
    set grid [expr {2 * [dict get $facts grid]}]
    set side [expr {sqrt($value * 1e-12 / $area) - $dw}]
    set side [format %g [format %.3f [expr {round($side / $grid) * $grid}]]]
    set minimum [dict get $facts mim_min]
    set maximum [dict get $facts mim_max]
    foreach {limit bound word} [list $minimum [expr {$side < $minimum - 1e-9}] "under the kit minimum" \
            $maximum [expr {$side > $maximum + 1e-9}] "over the kit maximum"] {
        if {$bound} {
            set pf [format %.4g [expr {$area * ($limit + $dw) ** 2 * 1e12}]]
            error "parameter $key: $value pF needs a side of $side um, $word of $limit um ($pf pF)"
        }
    }
    return $side
}

# Return the ports in subcircuit order
proc yg::corebias::ports {} {
    variable ports
    return $ports
}

# Return the SPICE subcircuit, written from the device table
proc yg::corebias::netlist {p} {
    variable devices
    variable rails
    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    set lines [list "* $name: level shifter, cascode biases and power-on kick written by yg::corebias" \
        ".subckt $name [yg::corebias::ports]"]
    foreach {device type size drain gate source} $devices {
        if {$type eq "mim"} {
            # List the top plate first, as Magic extracts it
            set side [dict get $p ${size}_side]
            lappend lines "X$device $drain $source [dict get $facts mim] [yg::draw::size $facts $side $side]"
        } else {
            set model [dict get $facts [expr {$type eq "n" ? "nmos" : "pmos"}]]
            lappend lines "X$device $drain $gate $source [dict get $rails $type] $model\
                [yg::draw::size $facts [dict get $p ${size}_w] [dict get $p ${size}_l]]"
        }
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Return the suffixes of the device cells
proc yg::corebias::subcells {} {
    variable devices
    set suffixes {}
    foreach {device type size drain gate source} $devices {
        lappend suffixes [string tolower $device]
    }
    return $suffixes
}

# Draw the cell in Magic and write its layout and netlist
proc yg::corebias {params} {
    set p [yg::corebias::check $params]
    return [yg::draw::write_cell yg::corebias $p [yg::corebias::subcells] [list yg::corebias::draw $p] \
        [yg::corebias::netlist $p]]
}

# Return the nets each channel carries, in table order
#
# NMOS strips reach down into nsd and their gate bars up into gate_n, PMOS strips up into psd and
# their gate bars down into gate_p. A terminal on its own row's rail runs into the rail instead.
# Every labelled net and MIM terminal off the rails also gets a track in the middle channel.
proc yg::corebias::channels {} {
    variable devices
    variable rails
    variable ports
    variable labels
    set where {n,drain nsd n,source nsd n,gate gate_n p,drain psd p,source psd p,gate gate_p}
    set nets {nsd {} gate_n {} gate_p {} psd {}}
    set extra [concat $ports $labels]
    foreach {device type size drain gate source} $devices {
        if {$type eq "mim"} {
            lappend extra $drain $source
            continue
        }
        foreach {terminal net} [list drain $drain source $source gate $gate] {
            set channel [dict get $where $type,$terminal]
            if {$net ne [dict get $rails $type] && $net ni [dict get $nets $channel]} {
                dict lappend nets $channel $net
            }
        }
    }
    foreach net $extra {
        if {$net ni {VDD VSS} && $net ni [dict get $nets gate_n] && $net ni [dict get $nets gate_p]} {
            dict lappend nets gate_n $net
        }
    }
    return $nets
}

# Draw every device once with the kit's generators and read its geometry
#
# NMOS gate bars are drawn on top and PMOS gate bars below, so that all face the middle channel.
proc yg::corebias::draw_devices {p facts magdir} {
    variable devices
    set geometry {}
    foreach {device type size drain gate source} $devices {
        set cell [dict get $p name]_[string tolower $device]
        if {$type eq "mim"} {
            load $cell -silent
            box 0 0 0 0
            set device_params [[dict get $facts magic_mim_defaults]]
            dict set device_params w [dict get $p ${size}_side]
            dict set device_params l [dict get $p ${size}_side]
            [dict get $facts magic_mim_draw] $device_params
            yg::draw::save_cell $cell $magdir
            set shape [yg::caparray::unit_geometry $facts [file join $magdir $cell.mag]]
            dict set shape bbox [dict get $shape bottom]
        } else {
            set kind [expr {$type eq "n" ? "nmos" : "pmos"}]
            set bbox [yg::draw::mos_cell $facts $cell $kind [dict get $p ${size}_w] [dict get $p ${size}_l] 1 \
                [expr {$type eq "n"}] [expr {$type eq "p"}]]
            yg::draw::save_cell $cell $magdir
            set shape [yg::draw::device_geometry [file join $magdir $cell.mag] $kind]
            dict set shape bbox $bbox
        }
        dict set shape cell $cell
        dict set shape type $type
        dict set shape nets [list $drain $gate $source]
        dict set geometry $device $shape
    }
    return $geometry
}

# Shift a box by an offset
proc yg::corebias::shift {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Lay out jumpers, rows, MIMs and channels in internal units
#
# Each MIM goes into a pocket that a short device leaves in its row. A MIM that fits no pocket
# either goes to the right of the NMOS row or gets a pocket made tall enough by a taller channel,
# whichever gives the smaller cell.
proc yg::corebias::plan {geometry} {
    set mims {}
    dict for {device shape} $geometry {
        if {[dict get $shape type] eq "mim"} {
            lassign [dict get $shape bbox] x0 y0 x1 y1
            lappend mims [list $device [expr {($x1 - $x0) * ($y1 - $y0)}]]
        }
    }
    set mims [lmap mim [lsort -integer -decreasing -index 1 $mims] {lindex $mim 0}]
    set layout [yg::corebias::arrange $geometry {} {}]
    lassign [yg::corebias::fill_pockets $layout $geometry $mims] filled left
    if {[llength $left] == 0} {
        return $filled
    }

    # Try the MIMs left over beside the NMOS row
    set inside {}
    foreach mim $mims {
        if {$mim ni $left} {
            lappend inside $mim
        }
    }
    set beside [yg::corebias::arrange $geometry $left {}]
    set options [list [lindex [yg::corebias::fill_pockets $beside $geometry $inside] 0]]

    # Try taller channels
    set grown [yg::corebias::arrange $geometry {} [yg::corebias::shortfall $layout $geometry $left]]
    lassign [yg::corebias::fill_pockets $grown $geometry $mims] grown rest
    if {[llength $rest] == 0} {
        lappend options $grown
    }
    set areas [lmap option $options {expr {[dict get $option x_right] * [dict get $option vdd_y1]}}]
    return [lindex $options [lsearch -exact $areas [tcl::mathfunc::min {*}$areas]]]
}

# Return the pockets of a layout as {row x0 y0 x1 y1}
#
# A pocket lies between a device's strips, below an NMOS device down to the VSS band or above a
# PMOS device up to the VDD band, so that only metal2 tracks pass under a MIM in it.
proc yg::corebias::pockets {layout geometry} {
    variable tap_band
    variable outer_gap
    variable pocket_gap
    set pockets {}
    dict for {device shape} $geometry {
        set type [dict get $shape type]
        if {$type eq "mim"} {
            continue
        }
        lassign [dict get $layout place $device] dx dy
        lassign [yg::corebias::shift [dict get $shape bbox] $dx $dy] - b0 - b1
        set x0 [expr {$dx + [lindex [dict get $shape source] 2] + $outer_gap}]
        set x1 [expr {$dx + [lindex [dict get $shape drain] 0] - $outer_gap}]
        if {$type eq "n"} {
            lappend pockets [list n $x0 [expr {$tap_band + $outer_gap}] $x1 [expr {$b0 - $pocket_gap}]]
        } else {
            lappend pockets [list p $x0 [expr {$b1 + $pocket_gap}] $x1 [expr {[dict get $layout vdd_y0] - $outer_gap}]]
        }
    }
    return $pockets
}

# Tell whether a MIM may sit in a pocket of a row and fits its width
#
# A MIM on a rail stays on that rail's side, so that no strap of it crosses the other row.
proc yg::corebias::may_hold {shape pocket} {
    lassign $pocket row x0 - x1 -
    lassign [dict get $shape bbox] m0 - m1 -
    set other [dict get {n VDD p VSS} $row]
    return [expr {$other ni [dict get $shape nets] && $m1 - $m0 <= $x1 - $x0}]
}

# Return how much taller the nsd and psd channels must be for each MIM to fit a pocket
proc yg::corebias::shortfall {layout geometry mims} {
    set grow {nsd 0 psd 0}
    foreach mim $mims {
        set shape [dict get $geometry $mim]
        lassign [dict get $shape bbox] - n0 - n1
        set least ""
        foreach pocket [yg::corebias::pockets $layout $geometry] {
            lassign $pocket row - y0 - y1
            set short [expr {$n1 - $n0 - ($y1 - $y0)}]
            if {[yg::corebias::may_hold $shape $pocket] && ($least eq "" || $short < [lindex $least 1])} {
                set least [list [expr {$row eq "n" ? "nsd" : "psd"}] $short]
            }
        }
        if {$least ne ""} {
            lassign $least channel short
            dict set grow $channel [expr {max([dict get $grow $channel], $short)}]
        }
    }
    return $grow
}

# Put MIMs into the pockets, largest MIM first, each into the smallest pocket that holds it
#
# Returns the layout and the MIMs that found no room.
proc yg::corebias::fill_pockets {layout geometry mims} {
    variable mim_gap
    set pockets [yg::corebias::pockets $layout $geometry]
    set left {}
    foreach mim $mims {
        set shape [dict get $geometry $mim]
        lassign [dict get $shape bbox] m0 n0 m1 n1
        set best -1
        set k 0
        foreach pocket $pockets {
            lassign $pocket - x0 y0 x1 y1
            set room [expr {($x1 - $x0) * ($y1 - $y0)}]
            if {[yg::corebias::may_hold $shape $pocket] && $n1 - $n0 <= $y1 - $y0
                    && ($best < 0 || $room < $best_room)} {
                set best $k
                set best_room $room
            }
            incr k
        }
        if {$best < 0} {
            lappend left $mim
            continue
        }
        lassign [lindex $pockets $best] - x0 y0 x1 y1
        dict set layout place $mim [list [expr {$x0 - $m0}] [expr {($y0 + $y1 - $n1 - $n0) / 2}]]
        lset pockets $best 1 [expr {$x0 + $m1 - $m0 + $mim_gap}]
    }
    return [list $layout $left]
}

# Lay out jumpers, rows, channels and the MIMs named in beside, with the nsd and psd channels
# taller by the amounts in grow
#
# Bottom to top: the VSS tap band, the nsd channel, the NMOS row with those MIMs on its right, the
# middle channel (gate_n below gate_p), the PMOS row in its n-well, the psd channel and the VDD tap
# band. bands names the rails that also get a tap band in the middle channel, which is added by
# itself for a row whose far side is out of a tap band's reach.
proc yg::corebias::arrange {geometry beside grow {bands auto}} {
    variable tap_band
    variable outer_gap
    variable band_half
    variable tap_reach
    set nets [yg::corebias::channels]
    set grow [dict merge {nsd 0 psd 0} $grow]
    set middle {}

    # Stack the channels, rows and middle tap bands
    set tracks {}
    set place {}
    set y [yg::corebias::stack_tracks tracks [dict filter $nets key nsd] $tap_band [dict get $grow nsd]]
    set mim_y [expr {$tap_band + $outer_gap}]
    set y [yg::corebias::stack_row place $geometry n $y $mim_y $beside]

    # Run the middle VSS band just over the NMOS devices, under any taller MIM beside them, so that
    # it stays in reach of their diffusion
    if {"VSS" in $bands} {
        set band_y [expr {[yg::corebias::devices_top $place $geometry n] + $outer_gap / 2 + $band_half}]
        dict set middle VSS $band_y
        set y [expr {max($y, $band_y + $band_half)}]
    }
    set y [yg::corebias::stack_tracks tracks [dict filter $nets key gate_n gate_p] $y]
    set well_y0 $y
    if {"VDD" in $bands} {
        dict set middle VDD [expr {$y + $band_half}]
        set y [expr {$y + 2 * $band_half + $outer_gap / 2}]
    }
    set y [yg::corebias::stack_row place $geometry p $y $mim_y $beside]
    set y [yg::corebias::stack_tracks tracks [dict filter $nets key psd] $y [dict get $grow psd]]

    # Lay out the columns
    lassign [yg::corebias::columns $geometry $nets $middle $beside] jumpers columns x_right
    dict for {device x} $columns {
        dict set place $device [list $x [lindex [dict get $place $device] 1]]
    }
    set layout [dict create place $place tracks $tracks jumpers $jumpers x_right $x_right \
        well_y0 $well_y0 vdd_y0 $y vdd_y1 [expr {$y + $tap_band}] middle $middle \
        rail_y [dict create VSS [expr {$tap_band / 2}] VDD [expr {$y + $tap_band / 2}]]]

    # Add middle tap bands where the rails are out of reach (LU.2, LU.3)
    if {$bands ne "auto"} {
        return $layout
    }
    set far {}
    dict for {device shape} $geometry {
        set type [dict get $shape type]
        if {$type eq "mim"} {
            continue
        }
        lassign [dict get $shape gate] - g0 - g1
        set y [lindex [dict get $place $device] 1]
        if {($type eq "n" && $y + $g1 - $tap_band > $tap_reach)
                || ($type eq "p" && $y + $g0 + $tap_reach < [dict get $layout vdd_y0])} {
            lappend far [dict get {n VSS p VDD} $type]
        }
    }
    if {[llength $far] == 0} {
        return $layout
    }
    return [yg::corebias::arrange $geometry $beside $grow [lsort -unique $far]]
}

# Return the jumper columns, the device columns and the right edge
#
# A net in more than one channel, or a rail's net in a channel or a middle tap band, rises in a
# metal1 jumper left of the rows. The transistors follow left to right, and the MIMs named in
# beside follow the NMOS row.
proc yg::corebias::columns {geometry nets middle beside} {
    variable column_gap
    variable outer_gap
    variable track_pitch
    variable mim_gap
    variable margin
    set seen {}
    dict for {channel list} $nets {
        foreach net $list {
            dict lappend seen $net $channel
        }
    }
    dict for {net y} $middle {
        dict lappend seen $net middle
    }
    set jumpers {}
    set x [expr {$margin + $track_pitch / 2}]
    dict for {net list} $seen {
        if {$net in {VDD VSS} || [llength $list] > 1} {
            dict set jumpers $net $x
            incr x $track_pitch
        }
    }
    set start [expr {$x - $track_pitch / 2 + $outer_gap}]
    set cursor [dict create n $start p $start]
    set columns {}
    dict for {device shape} $geometry {
        set type [dict get $shape type]
        lassign [dict get $shape bbox] x0 - x1 -
        if {$type eq "mim"} {
            if {$device ni $beside} {
                continue
            }
            dict set cursor n [expr {[dict get $cursor n] + $mim_gap - $column_gap}]
            set type n
        }
        dict set columns $device [expr {[dict get $cursor $type] - $x0}]
        dict set cursor $type [expr {[dict get $cursor $type] - $x0 + $x1 + $column_gap}]
    }
    return [list $jumpers $columns [expr {max([dict get $cursor n], [dict get $cursor p]) - $column_gap + $margin}]]
}

# Give the nets of one or more channels their tracks above a height, one channel after the other,
# and return the top with room to spare above the tracks
proc yg::corebias::stack_tracks {tracks_name channels y {spare 0}} {
    variable outer_gap
    variable track_pitch
    upvar 1 $tracks_name tracks
    set k 0
    dict for {channel nets} $channels {
        dict set tracks $channel {}
        foreach net $nets {
            dict set tracks $channel $net [expr {$y + $outer_gap + $track_pitch / 2 + $k * $track_pitch}]
            incr k
        }
    }
    return [expr {$y + 2 * $outer_gap + $k * $track_pitch + $spare}]
}

# Set the heights of one row above a height and return the row's top
#
# NMOS gate bars are level on top and PMOS gate bars level below. The MIMs sit at mim_y beside the
# NMOS row, and the row's top clears them.
proc yg::corebias::stack_row {place_name geometry row y mim_y beside} {
    variable outer_gap
    upvar 1 $place_name place
    set reach 0
    dict for {device shape} $geometry {
        if {[dict get $shape type] eq $row} {
            lassign [dict get $shape bbox] - b0 - b1
            lassign [dict get $shape bar] - r0 - r1
            set reach [expr {max($reach, $row eq "n" ? $r1 - $b0 : $r0 - $b0)}]
        }
    }
    set level [expr {$y + $reach}]
    set top $y
    dict for {device shape} $geometry {
        set type [dict get $shape type]
        lassign [dict get $shape bbox] - b0 - b1
        if {$type eq $row} {
            set origin [expr {$level - [lindex [dict get $shape bar] [expr {$row eq "n" ? 3 : 1}]]}]
        } elseif {$row eq "n" && $device in $beside} {
            set origin [expr {$mim_y - $b0}]
        } else {
            continue
        }
        dict set place $device [list 0 $origin]
        set top [expr {max($top, $origin + $b1 + ($type eq "mim" ? $outer_gap : 0))}]
    }
    return $top
}

# Return the top of the transistors of a row, MIMs left out
proc yg::corebias::devices_top {place geometry row} {
    set top 0
    dict for {device shape} $geometry {
        if {[dict get $shape type] eq $row} {
            set top [expr {max($top, [lindex [dict get $place $device] 1] + [lindex [dict get $shape bbox] 3])}]
        }
    }
    return $top
}

# Refuse a transistor whose diffusion runs out of reach of both tap bands of its row
#
# The bands span the whole width, so only heights count. Such a transistor is refused naming its
# width, because the cell has no tap beside its rows.
proc yg::corebias::check_reach {p layout geometry} {
    variable devices
    variable tap_band
    variable band_half
    variable tap_reach
    foreach {device type size drain gate source} $devices {
        if {$type eq "mim"} {
            continue
        }
        set y [lindex [dict get $layout place $device] 1]
        lassign [dict get $geometry $device gate] - g0 - g1
        set g0 [expr {$y + $g0}]
        set g1 [expr {$y + $g1}]

        # Find the span out of reach of the outer band and of the middle band, if any
        if {$type eq "n"} {
            set low [expr {max($g0, $tap_band + $tap_reach)}]
            set high $g1
            if {[dict exists $layout middle VSS]} {
                set high [expr {min($g1, [dict get $layout middle VSS] - $band_half - $tap_reach)}]
            }
        } else {
            set low $g0
            set high [expr {min($g1, [dict get $layout vdd_y0] - $tap_reach)}]
            if {[dict exists $layout middle VDD]} {
                set low [expr {max($g0, [dict get $layout middle VDD] + $band_half + $tap_reach)}]
            }
        }
        if {$low < $high} {
            error [format "parameter %s_w: %s um leaves %.2f um of the diffusion of %s over %g um from the\
                tap bands of its row, the reach kept against latch-up (LU.2, LU.3)" $size [dict get $p ${size}_w] \
                [expr {($high - $low) * 0.005}] $device [expr {$tap_reach * 0.005}]]
        }
    }
}

# Wire a transistor's strips and gate bar to their tracks, or into its rail
#
# Returns the points {channel net x} where it meets a track.
proc yg::corebias::wire_mos {layout device shape drain gate source} {
    variable rails
    variable pad_half_y
    lassign [dict get $layout place $device] dx dy
    set type [dict get $shape type]
    set rail [dict get $rails $type]
    set rail_y [dict get $layout rail_y $rail]
    set up [expr {$type eq "p"}]
    set points {}

    # Run each strip to its track or rail
    foreach {part net} [list source $source drain $drain] {
        lassign [yg::corebias::shift [dict get $shape $part] $dx $dy] x0 y0 x1 y1
        if {$net eq $rail} {
            set y $rail_y
        } else {
            set channel [expr {$up ? "psd" : "nsd"}]
            set y [dict get $layout tracks $channel $net]
            yg::draw::via1 [expr {($x0 + $x1) / 2}] $y
            lappend points [list $channel $net [expr {($x0 + $x1) / 2}]]
        }
        if {$up} {
            yg::draw::rect metal1 $x0 $y1 $x1 [expr {$y + $pad_half_y}]
        } else {
            yg::draw::rect metal1 $x0 [expr {$y - $pad_half_y}] $x1 $y0
        }
    }

    # Tie a gate on the rail to its source strip
    lassign [yg::corebias::shift [dict get $shape bar] $dx $dy] bx0 by0 bx1 by1
    if {$gate eq $rail} {
        if {$source ne $rail} {
            error "device $device: a gate on $rail needs its source on $rail"
        }
        lassign [yg::corebias::shift [dict get $shape source] $dx $dy] sx0 sy0 sx1 sy1
        yg::draw::rect metal1 $sx0 $by0 $bx1 $by1
        if {$up} {
            yg::draw::rect metal1 $sx0 $by0 $sx1 $sy0
        } else {
            yg::draw::rect metal1 $sx0 $sy1 $sx1 $by1
        }
        return $points
    }

    # Run the gate bar to its track
    set channel [expr {$up ? "gate_p" : "gate_n"}]
    set y [dict get $layout tracks $channel $gate]
    set x [expr {($bx0 + $bx1) / 2}]
    if {$up} {
        yg::draw::rect metal1 [expr {$x - 26}] [expr {$y - $pad_half_y}] [expr {$x + 26}] $by0
    } else {
        yg::draw::rect metal1 [expr {$x - 26}] $by1 [expr {$x + 26}] [expr {$y + $pad_half_y}]
    }
    yg::draw::via1 $x $y
    lappend points [list $channel $gate $x]
    return $points
}

# Strap a MIM's plates to their tracks, or to a rail's band
#
# The top plate leaves on metal4 from its left part and the bottom plate on metal3 above its
# contact, so that the two straps and their via stacks stay well apart.
proc yg::corebias::wire_mim {layout facts device shape top bottom} {
    variable strap_half
    lassign [dict get $layout place $device] dx dy
    lassign [yg::corebias::shift [dict get $shape plate] $dx $dy] px0 py0 px1 py1
    lassign [yg::corebias::shift [dict get $shape bottom] $dx $dy] mx0 my0 mx1 my1
    lassign [yg::corebias::shift [dict get $shape contact] $dx $dy] cx0 - cx1 -
    set points {}
    foreach {net layer x middle} [list $top metal4 [expr {$px0 + 2 * $strap_half}] [expr {($py0 + $py1) / 2}] \
            $bottom metal3 [expr {($cx0 + $cx1) / 2}] [expr {($my0 + $my1) / 2}]] {
        if {$net in {VDD VSS}} {
            set y [dict get $layout rail_y $net]
            set from metal1
        } else {
            set channel [expr {[dict exists $layout tracks gate_n $net] ? "gate_n" : "gate_p"}]
            set y [dict get $layout tracks $channel $net]
            set from metal2
            lappend points [list $channel $net $x]
        }
        yg::draw::rect $layer [expr {$x - $strap_half}] [expr {min($y, $middle) - $strap_half}] \
            [expr {$x + $strap_half}] [expr {max($y, $middle) + $strap_half}]
        yg::route::draw_stack $facts [expr {$x * 0.005}] [expr {$y * 0.005}] $from $layer
    }
    return $points
}

# Raise every jumper through its net's tracks, or into its rail
proc yg::corebias::wire_jumpers {layout facts} {
    variable jumper_half
    variable pad_half_y
    set points {}
    dict for {net x} [dict get $layout jumpers] {
        set ys {}
        if {$net in {VDD VSS}} {
            lappend ys [dict get $layout rail_y $net]
        }
        if {[dict exists $layout middle $net]} {
            set y [dict get $layout middle $net]
            lappend ys $y
            yg::draw::rect [dict get $facts layer_mcon] [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
            yg::draw::rect metal1 [expr {$x - 26}] [expr {$y - $pad_half_y}] [expr {$x + 26}] [expr {$y + $pad_half_y}]
        }
        dict for {channel tracks} [dict get $layout tracks] {
            if {[dict exists $tracks $net]} {
                lappend ys [dict get $tracks $net]
                yg::draw::via1 $x [dict get $tracks $net]
                lappend points [list $channel $net $x]
            }
        }
        yg::draw::rect metal1 [expr {$x - $jumper_half}] [expr {[tcl::mathfunc::min {*}$ys] - $pad_half_y}] \
            [expr {$x + $jumper_half}] [expr {[tcl::mathfunc::max {*}$ys] + $pad_half_y}]
    }
    return $points
}

# Draw each track from its first to its last point, a labelled net's middle track from the left edge
proc yg::corebias::draw_tracks {layout points} {
    variable ports
    variable labels
    variable track_half
    set spans {}
    foreach point $points {
        lassign $point channel net x
        dict lappend spans $channel,$net $x
    }
    dict for {channel tracks} [dict get $layout tracks] {
        dict for {net y} $tracks {
            set xs [dict get $spans $channel,$net]
            if {$channel in {gate_n gate_p} && $net in [concat $ports $labels]} {
                lappend xs 0
            }
            yg::draw::rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - $track_half}] \
                [tcl::mathfunc::max {*}$xs] [expr {$y + $track_half}]
        }
    }
}

# Tap the substrate on VSS along the bottom and the n-well on VDD along the top
proc yg::corebias::draw_taps {layout facts} {
    variable tap_band
    variable band_half
    set x_right [dict get $layout x_right]
    yg::draw::tap_band $facts [dict get $facts layer_ptap] [dict get $facts layer_ptapc] 0 0 $x_right $tap_band
    yg::draw::tap_band $facts [dict get $facts layer_ntap] [dict get $facts layer_ntapc] \
        0 [dict get $layout vdd_y0] $x_right [dict get $layout vdd_y1]
    set enclosure [yg::draw::units [dict get $facts nwell_tap_enclosure]]
    set well_y0 [dict get $layout well_y0]
    if {[dict exists $layout middle VDD]} {
        set well_y0 [expr {$well_y0 - $enclosure}]
    }
    yg::draw::rect [dict get $facts layer_nwell] [expr {-$enclosure}] $well_y0 \
        [expr {$x_right + $enclosure}] [expr {[dict get $layout vdd_y1] + $enclosure}]

    # Run the middle bands in local interconnect only, so that gate stubs cross them on metal1
    dict for {net y} [dict get $layout middle] {
        set kind [expr {$net eq "VSS" ? "ptap" : "ntap"}]
        yg::draw::rect [dict get $facts layer_$kind] 0 [expr {$y - $band_half}] $x_right [expr {$y + $band_half}]
        foreach layer [list [dict get $facts layer_${kind}c] [dict get $facts layer_li]] reach {17 33} {
            yg::draw::rect $layer [expr {$tap_band / 2 - $reach}] [expr {$y - 17}] \
                [expr {$x_right - $tap_band / 2 + $reach}] [expr {$y + 17}]
        }
    }
}

# Label the ports in order, signals at the left end of their middle tracks and rails on their bands,
# then the probed inner nets
proc yg::corebias::draw_labels {layout} {
    variable labels
    set pins {}
    set index 1
    foreach net [concat [yg::corebias::ports] $labels] {
        if {$net in {VDD VSS}} {
            set spot [list [expr {[dict get $layout x_right] / 2}] [dict get $layout rail_y $net] metal1]
        } else {
            set channel [expr {[dict exists $layout tracks gate_n $net] ? "gate_n" : "gate_p"}]
            set spot [list 30 [dict get $layout tracks $channel $net] metal2]
        }
        lassign $spot x y layer
        if {$net in $labels} {
            yg::draw::label $net $layer $x $y
            continue
        }
        yg::draw::port $net $index $layer $x $y
        dict set pins $net [list [format %.3f [expr {$x * 0.005}]] [format %.3f [expr {$y * 0.005}]] $layer]
        incr index
    }
    return $pins
}

# Draw the devices, place them, wire them and label the ports
proc yg::corebias::draw {p magdir} {
    variable devices
    set facts [yg::kit::load_layout [dict get $p kit]]
    set name [dict get $p name]
    foreach cell [list $name {*}[lmap suffix [yg::corebias::subcells] {string cat ${name}_ $suffix}]] {
        if {$cell in [cellname list allcells]} {
            cellname delete $cell
        }
    }
    set geometry [yg::corebias::draw_devices $p $facts $magdir]
    set layout [yg::corebias::plan $geometry]
    yg::corebias::check_reach $p $layout $geometry

    # Place every device
    load $name -silent
    dict for {device shape} $geometry {
        yg::draw::place [dict get $shape cell] $device {*}[dict get $layout place $device]
    }

    # Wire the jumpers, the devices and the tracks
    set points [yg::corebias::wire_jumpers $layout $facts]
    foreach {device type size drain gate source} $devices {
        set shape [dict get $geometry $device]
        if {$type eq "mim"} {
            lappend points {*}[yg::corebias::wire_mim $layout $facts $device $shape $drain $source]
        } else {
            lappend points {*}[yg::corebias::wire_mos $layout $device $shape $drain $gate $source]
        }
    }
    yg::corebias::draw_tracks $layout $points

    # Tap, label and save
    yg::corebias::draw_taps $layout $facts
    set pins [yg::corebias::draw_labels $layout]
    set bbox [lmap value [yg::draw::bbox_um] {format %.3f $value}]
    yg::draw::save_cell $name $magdir
    lassign $bbox x0 y0 x1 y1
    return [dict create cell $name ports [yg::corebias::ports] pins $pins bbox $bbox \
        area_um2 [format %.1f [expr {($x1 - $x0) * ($y1 - $y0)}]]]
}
