# Pin-to-pin router

namespace eval yg::route {
    variable defaults {kit sky130 from "" to "" layer metal2 width "" pitch "" blocked {}}
}

# Find a shortest path between two grid points, with as few bends as the greedy walk finds
#
# The grid has columns 0..columns-1 and rows 0..rows-1. blocked lists {column row} points. The result
# runs from the first point to the second, both included.
proc yg::route::path {columns rows blocked from to} {
    foreach {name point} [list from $from to $to] {
        lassign $point c r
        if {![string is integer -strict $c] || ![string is integer -strict $r]
                || $c < 0 || $r < 0 || $c >= $columns || $r >= $rows} {
            error "parameter $name: point '$point' lies off the $columns x $rows grid"
        }
    }
    set wall [dict create]
    foreach point $blocked {
        dict set wall $point 1
    }
    dict unset wall $from
    dict unset wall $to

    # Spread distances out from the target
    set distance [dict create $to 0]
    set front [list $to]
    while {[llength $front] > 0 && ![dict exists $distance $from]} {
        set next {}
        foreach point $front {
            lassign $point c r
            set d [dict get $distance $point]
            foreach {dc dr} {1 0 -1 0 0 1 0 -1} {
                set n [list [expr {$c + $dc}] [expr {$r + $dr}]]
                lassign $n nc nr
                if {$nc < 0 || $nr < 0 || $nc >= $columns || $nr >= $rows} {
                    continue
                }
                if {[dict exists $wall $n] || [dict exists $distance $n]} {
                    continue
                }
                dict set distance $n [expr {$d + 1}]
                lappend next $n
            }
        }
        set front $next
    }
    if {![dict exists $distance $from]} {
        error "no path from $from to $to on the $columns x $rows grid"
    }

    # Walk back down the distances, keeping the direction while it still descends
    set points [list $from]
    set here $from
    set heading {}
    while {$here ne $to} {
        lassign $here c r
        set want [expr {[dict get $distance $here] - 1}]
        set moves [list {1 0} {-1 0} {0 1} {0 -1}]
        if {$heading ne ""} {
            set moves [linsert [lsearch -all -inline -not -exact $moves $heading] 0 $heading]
        }
        foreach move $moves {
            lassign $move dc dr
            set n [list [expr {$c + $dc}] [expr {$r + $dr}]]
            if {[dict exists $distance $n] && [dict get $distance $n] == $want} {
                set heading $move
                set here $n
                break
            }
        }
        lappend points $here
    }
    return $points
}

# Reduce a point list to its corners
proc yg::route::corners {points} {
    if {[llength $points] < 3} {
        return $points
    }
    set result [list [lindex $points 0]]
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] c0 r0
        lassign [lindex $points $i] c1 r1
        lassign [lindex $points [expr {$i + 1}]] c2 r2
        if {($c1 - $c0) != ($c2 - $c1) || ($r1 - $r0) != ($r2 - $r1)} {
            lappend result [lindex $points $i]
        }
    }
    lappend result [lindex $points end]
    return $result
}

# Return the layers from one to another, with the contacts between them
proc yg::route::stack {facts from_layer to_layer} {
    set levels [dict keys [dict get $facts route_width]]
    set a [lsearch -exact $levels $from_layer]
    set b [lsearch -exact $levels $to_layer]
    foreach {name index value} [list layer $a $from_layer layer $b $to_layer] {
        if {$index < 0} {
            error "parameter $name: '$value' is not a routing layer of kit [dict get $facts name]"
        }
    }
    set contacts [dict get $facts route_contacts]
    set steps {}
    set step [expr {$b > $a ? 1 : -1}]
    for {set i $a} {$i != $b} {incr i $step} {
        set low [expr {min($i, $i + $step)}]
        lappend steps [list [lindex $levels $low] [lindex $levels [expr {$low + 1}]] [lindex $contacts $low]]
    }
    return $steps
}

# Check a route request and fill in the kit's defaults
proc yg::route::check {params} {
    variable defaults
    set p [dict merge $defaults $params]
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "parameter $key: unknown parameter of yg::route"
        }
    }
    set facts [yg::kit::load_layout [dict get $p kit]]
    set widths [dict get $facts route_width]
    if {![dict exists $widths [dict get $p layer]]} {
        error "parameter layer: '[dict get $p layer]' is not a routing layer of kit [dict get $p kit]"
    }
    foreach key {from to} {
        set pin [dict get $p $key]
        if {[llength $pin] != 3 || ![string is double -strict [lindex $pin 0]]
                || ![string is double -strict [lindex $pin 1]] || ![dict exists $widths [lindex $pin 2]]} {
            error "parameter $key: '$pin' is not a pin {x_um y_um layer}"
        }
    }
    if {[dict get $p width] eq ""} {
        dict set p width [dict get [dict get $facts route_wire] [dict get $p layer]]
    }
    if {[dict get $p pitch] eq ""} {
        dict set p pitch [dict get [dict get $facts route_pitch] [dict get $p layer]]
    }
    set minimum [dict get $widths [dict get $p layer]]
    if {![string is double -strict [dict get $p width]] || [dict get $p width] < $minimum - 1e-9} {
        error "parameter width: '[dict get $p width]' is under the [dict get $p layer] minimum of $minimum um"
    }
    foreach key {width pitch} {
        if {![yg::kit::on_grid $facts [dict get $p $key]]} {
            error "parameter $key: [dict get $p $key] um is off the [dict get $facts grid] um grid"
        }
    }
    if {[dict get $p pitch] <= [dict get $p width]} {
        error "parameter pitch: [dict get $p pitch] um leaves no space beside a [dict get $p width] um wire"
    }
    return [list $p $facts]
}

# Plan a route in um: the corner points of the wire on the routing layer
proc yg::route::plan {params} {
    lassign [check $params] p facts
    lassign [dict get $p from] x0 y0
    lassign [dict get $p to] x1 y1
    set pitch [dict get $p pitch]
    set space [expr {$pitch - [dict get $p width]}]

    # Lay a grid with the start on a point and two spare tracks round the pins and obstacles
    set c1 [expr {int(round(($x1 - $x0) / $pitch))}]
    set r1 [expr {int(round(($y1 - $y0) / $pitch))}]
    set c_low [expr {min(0, $c1)}]
    set c_high [expr {max(0, $c1)}]
    set r_low [expr {min(0, $r1)}]
    set r_high [expr {max(0, $r1)}]
    foreach box [dict get $p blocked] {
        if {[llength $box] != 4 || [llength [lsearch -all -not -regexp $box {^-?[0-9.eE+-]+$}]] > 0} {
            error "parameter blocked: '$box' is not a box {x0 y0 x1 y1} in um"
        }
        lassign $box bx0 by0 bx1 by1
        set c_low [expr {min($c_low, int(floor(($bx0 - $x0) / $pitch)))}]
        set c_high [expr {max($c_high, int(ceil(($bx1 - $x0) / $pitch)))}]
        set r_low [expr {min($r_low, int(floor(($by0 - $y0) / $pitch)))}]
        set r_high [expr {max($r_high, int(ceil(($by1 - $y0) / $pitch)))}]
    }
    set c_low [expr {$c_low - 2}]
    set r_low [expr {$r_low - 2}]
    set columns [expr {$c_high + 2 - $c_low + 1}]
    set rows [expr {$r_high + 2 - $r_low + 1}]

    # Block every grid point whose wire would come too close to an obstacle
    set blocked {}
    set reach [expr {[dict get $p width] / 2.0 + $space - 1e-9}]
    foreach box [dict get $p blocked] {
        lassign $box bx0 by0 bx1 by1
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x0 + ($c + $c_low) * $pitch}]
            if {$x + $reach <= $bx0 || $x - $reach >= $bx1} {
                continue
            }
            for {set r 0} {$r < $rows} {incr r} {
                set y [expr {$y0 + ($r + $r_low) * $pitch}]
                if {$y + $reach > $by0 && $y - $reach < $by1} {
                    lappend blocked [list $c $r]
                }
            }
        }
    }
    set start [list [expr {-$c_low}] [expr {-$r_low}]]
    set end [list [expr {$c1 - $c_low}] [expr {$r1 - $r_low}]]
    set cells [path $columns $rows $blocked $start $end]

    # Turn grid corners into um and finish on the exact target
    set points {}
    foreach cell [corners $cells] {
        lassign $cell c r
        lappend points [list [expr {$x0 + ($c + $c_low) * $pitch}] [expr {$y0 + ($r + $r_low) * $pitch}]]
    }
    lset points 0 [list $x0 $y0]
    lassign [lindex $points end] xe ye
    if {abs($ye - $y1) > 1e-9} {
        lappend points [list $xe $y1]
    }
    if {abs($xe - $x1) > 1e-9} {
        lappend points [list $x1 $y1]
    }
    set points [lmap point $points {lmap value $point {expr {[format %.3f $value] + 0.0}}}]
    set length 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] ax ay
        lassign [lindex $points $i] bx by
        set length [expr {$length + abs($bx - $ax) + abs($by - $ay)}]
    }
    return [dict create points $points length_um [expr {[format %.3f $length] + 0.0}] layer [dict get $p layer] width [dict get $p width] \
        grid_cells [llength $cells] facts $facts params $p]
}

# Draw a via stack with its pads at a point in um
proc yg::route::draw_stack {facts x y from_layer to_layer} {
    set pads [dict get $facts route_pad]
    foreach step [stack $facts $from_layer $to_layer] {
        lassign $step low high contact
        lassign [dict get $pads $contact] size low_side high_side
        foreach {layer side} [list $low $low_side $high $high_side $contact $size] {
            set half [expr {[yg::draw::units $side] / 2}]
            set cx [expr {int(round($x / 0.005))}]
            set cy [expr {int(round($y / 0.005))}]
            yg::draw::rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
        }
    }
}

# Draw a wire with via stacks between two pins in the cell being edited
proc yg::route {params} {
    set plan [yg::route::plan $params]
    set facts [dict get $plan facts]
    set p [dict get $plan params]
    if {[info commands ::magic::box] eq "" && [info commands ::box] eq ""} {
        error "yg::route draws inside Magic, which is not loaded"
    }
    set layer [dict get $plan layer]
    set half [expr {[yg::draw::units [dict get $plan width]] / 2}]

    # Draw the segments with square ends that cover each corner
    set points [dict get $plan points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] ax ay
        lassign [lindex $points $i] bx by
        set ax [expr {int(round($ax / 0.005))}]
        set ay [expr {int(round($ay / 0.005))}]
        set bx [expr {int(round($bx / 0.005))}]
        set by [expr {int(round($by / 0.005))}]
        yg::draw::rect $layer [expr {min($ax, $bx) - $half}] [expr {min($ay, $by) - $half}] \
            [expr {max($ax, $bx) + $half}] [expr {max($ay, $by) + $half}]
    }

    # Drop to each pin's layer
    foreach key {from to} {
        lassign [dict get $p $key] x y pin_layer
        if {$pin_layer ne $layer} {
            yg::route::draw_stack $facts $x $y $pin_layer $layer
        }
    }
    dict unset plan facts
    dict unset plan params
    return $plan
}
