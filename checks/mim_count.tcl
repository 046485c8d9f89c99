# MIM area and perimeter count

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl yarrowgen kit.tcl]

namespace eval mim_count {
    variable classes {}
    variable mimcap ""
    variable mimcapc ""
    variable unit_um 0.005
}

# Give each layer of a kit's MIM its conductor classes, a via belonging to both metals
proc mim_count::use_kit {facts} {
    variable classes
    variable mimcap
    variable mimcapc
    set mimcap [dict get $facts layer_mimcap]
    set mimcapc [dict get $facts layer_mimcapc]
    set classes [dict create [dict get $facts layer_m3] {m3} [dict get $facts layer_via3] {m3 m4} \
        [dict get $facts layer_m4] {m4} $mimcapc {m4 capm} $mimcap {capm}]
}

# Read one .mag file into rects, uses and labels
proc mim_count::read_mag {path} {
    variable classes
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: not a Magic layout (first line '[lindex $lines 0]')"
    }

    set layer ""
    set rects {}
    set uses {}
    set labels {}
    set use ""
    set number 0
    set ended 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer eq "end"} {
                set ended 1
            }
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$x0 > $x1 || $y0 > $y1} {
                error "$path:$number: rect with its corners swapped: $line"
            }
            if {[dict exists $classes $layer]} {
                lappend rects [list $layer $x0 $y0 $x1 $y1]
            }
            continue
        }
        if {[regexp {^use (\S+)(?:\s+(\S+))?$} $line -> cell id]} {
            if {$use ne ""} {
                error "$path:$number: use of [lindex $use 0] has no transform"
            }
            set use [list $cell $id]
            continue
        }
        if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            if {$use eq ""} {
                error "$path:$number: transform without a use"
            }
            lappend uses [list {*}$use [list $a $b $c $d $e $f]]
            set use ""
            continue
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> on x0 y0 x1 y1 name]} {
            lappend labels [list $name $on $x0 $y0 $x1 $y1]
            continue
        }
        if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (?:-?\d+ ){6}(\S+)$} $line -> on x0 y0 x1 y1 name]} {
            lappend labels [list $name $on $x0 $y0 $x1 $y1]
            continue
        }
        if {[regexp {^array } $line]} {
            error "$path:$number: arrayed uses are not read"
        }
        if {[regexp {^(magic|tech \S+|magscale \d+ \d+|timestamp \d+|box -?\d+ -?\d+ -?\d+ -?\d+|port \d+ \S+|string .*)$} $line]} {
            continue
        }
        error "$path:$number: unparsed line '$line'"
    }
    if {!$ended} {
        error "$path: truncated, no << end >> line"
    }
    if {$use ne ""} {
        error "$path: use of [lindex $use 0] has no transform"
    }
    return [dict create rects $rects uses $uses labels $labels]
}

# Map a rect through a Magic transform
proc mim_count::transform {rect matrix} {
    lassign $rect layer x0 y0 x1 y1
    lassign $matrix a b c d e f
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# Return every rect of a cell and its subcells in the top cell's coordinates
proc mim_count::flatten {folder cell {depth 0}} {
    variable cache
    if {$depth > 20} {
        error "cell $cell: hierarchy deeper than 20 levels"
    }
    if {![info exists cache($cell)]} {
        set cache($cell) [read_mag [file join $folder $cell.mag]]
    }
    set rects [dict get $cache($cell) rects]
    foreach use [dict get $cache($cell) uses] {
        lassign $use child id matrix
        foreach rect [flatten $folder $child [expr {$depth + 1}]] {
            lappend rects [transform $rect $matrix]
        }
    }
    return $rects
}

# Tell whether two rects overlap or share an edge of some length
proc mim_count::touch {a b} {
    lassign $a - ax0 ay0 ax1 ay1
    lassign $b - bx0 by0 bx1 by1
    set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# Find the root of an index in a union-find array
proc mim_count::find {parents_name i} {
    upvar 1 $parents_name parents
    while {$parents($i) != $i} {
        set parents($i) $parents($parents($i))
        set i $parents($i)
    }
    return $i
}

# Group rects that touch and share a class, returning one root per rect
proc mim_count::group {rects wanted} {
    variable classes
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parents($i) $i
    }

    # Sweep the rects in x so that only neighbours are compared
    set order [lsort -integer -index 1 -indices $rects]
    set n [llength $order]
    for {set k 0} {$k < $n} {incr k} {
        set i [lindex $order $k]
        set a [lindex $rects $i]
        set a_classes [dict get $classes [lindex $a 0]]
        for {set m [expr {$k + 1}]} {$m < $n} {incr m} {
            set j [lindex $order $m]
            set b [lindex $rects $j]
            if {[lindex $b 1] > [lindex $a 3]} {
                break
            }
            set shared 0
            foreach class [dict get $classes [lindex $b 0]] {
                if {$class in $a_classes && $class in $wanted} {
                    set shared 1
                }
            }
            if {$shared && [touch $a $b]} {
                set ri [find parents $i]
                set rj [find parents $j]
                if {$ri != $rj} {
                    set parents($ri) $rj
                }
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend roots [find parents $i]
    }
    return $roots
}

# Return the area and perimeter of a union of rects, in internal units
proc mim_count::outline {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect - x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # Mark the covered cells of the grid the rect edges make
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set covered($i,$j) 0
            foreach rect $rects {
                lassign $rect - x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    set covered($i,$j) 1
                    break
                }
            }
        }
    }

    # Add covered areas and every edge between covered and empty cells
    set area 0
    set perimeter 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {!$covered($i,$j)} {
                continue
            }
            set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
            set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
            incr area [expr {$width * $height}]
            foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
                set key "[expr {$i + $di}],[expr {$j + $dj}]"
                if {![info exists covered($key)] || !$covered($key)} {
                    incr perimeter $length
                }
            }
        }
    }
    return [list $area $perimeter]
}

# Count the plates of each net of a layout
proc mim_count::count {path} {
    variable unit_um
    variable cache
    variable mimcap
    variable mimcapc
    array unset cache
    set folder [file dirname $path]
    set cell [file rootname [file tail $path]]
    set rects [flatten $folder $cell]
    set labels [dict get $cache($cell) labels]

    # Join conductors into nets and plates
    set net_roots [group $rects {m3 m4}]
    set plate_roots [group $rects {capm}]

    # Name nets by the labels of the top cell
    set names {}
    foreach label $labels {
        lassign $label name on x0 y0 x1 y1
        set spot [list $on $x0 $y0 $x1 $y1]
        set found 0
        set index 0
        foreach rect $rects {
            if {[lindex $rect 0] eq $on && [touch $rect $spot]} {
                set root [lindex $net_roots $index]
                if {[dict exists $names $root] && [dict get $names $root] ne $name} {
                    error "labels [dict get $names $root] and $name name one net"
                }
                dict set names $root $name
                set found 1
                break
            }
            incr index
        }
        if {!$found} {
            error "label $name on $on touches no $on"
        }
    }

    # Gather each plate's rects and the net of its contact
    set plates {}
    set plate_net {}
    set index 0
    foreach rect $rects {
        set layer [lindex $rect 0]
        if {$layer in [list $mimcap $mimcapc]} {
            set plate [lindex $plate_roots $index]
            dict lappend plates $plate $rect
            if {$layer eq $mimcapc} {
                set root [lindex $net_roots $index]
                set name [expr {[dict exists $names $root] ? [dict get $names $root] : "unnamed"}]
                if {[dict exists $plate_net $plate] && [dict get $plate_net $plate] ne $name} {
                    error "a plate at [lrange $rect 1 end] has contacts on [dict get $plate_net $plate] and $name"
                }
                dict set plate_net $plate $name
            }
        }
        incr index
    }
    if {[dict size $plates] == 0} {
        error "$path holds no MIM plate"
    }

    # Sum area and perimeter by net, in um
    set nets {}
    dict for {plate plate_rects} $plates {
        set name [expr {[dict exists $plate_net $plate] ? [dict get $plate_net $plate] : "floating"}]
        lassign [outline $plate_rects] area perimeter
        foreach {key value} [list plates 1 area_um2 [expr {$area * $unit_um * $unit_um}] \
                perimeter_um [expr {$perimeter * $unit_um}]] {
            if {![dict exists $nets $name $key]} {
                dict set nets $name $key 0
            }
            dict set nets $name $key [expr {[dict get $nets $name $key] + $value}]
        }
    }
    return $nets
}

# Return the capacitance of a net in fF from the kit's model values
#
# The kit's model takes C = Ca (w + dw)(l + dw) for each plate, which is Ca times the area, plus
# Ca dw/2 times the perimeter, plus Ca dw^2 once a plate.
proc mim_count::capacitance_ff {facts net} {
    set ca_ff [expr {[dict get $facts mim_ca_f_um2] * 1e15}]
    set dw [dict get $facts mim_dw_um]
    return [expr {$ca_ff * [dict get $net area_um2] + $ca_ff * $dw / 2.0 * [dict get $net perimeter_um] \
        + $ca_ff * $dw * $dw * [dict get $net plates]}]
}

# Read the arguments, count and judge
proc mim_count::main {argv} {
    set kit sky130
    set expect ""
    set within ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -kit {set kit $value}
            -expect {set expect $value}
            -within {set within $value}
            default {error "unknown option $option"}
        }
    }
    if {[llength $argv] != 3} {
        error "usage: tclsh checks/mim_count.tcl ?-kit NAME? ?-expect RATIO -within PCT? CELL.mag NET_A NET_B"
    }
    lassign $argv path net_a net_b
    if {($expect eq "") != ($within eq "")} {
        error "-expect and -within go together"
    }
    foreach {name value} [list -expect $expect -within $within] {
        if {$value ne "" && (![string is double -strict $value] || $value <= 0)} {
            error "$name '$value' is not a positive number"
        }
    }
    set facts [yg::kit::load $kit]
    use_kit $facts

    puts "mim_count: reading $path"
    set nets [count $path]
    foreach name [lsort [dict keys $nets]] {
        set net [dict get $nets $name]
        dict set nets $name c_ff [capacitance_ff $facts $net]
        puts [format "mim_count: net %s: %d plates, area %.4f um2, perimeter %.4f um, C %.3f fF" $name \
            [dict get $net plates] [dict get $net area_um2] [dict get $net perimeter_um] [dict get $nets $name c_ff]]
    }
    foreach name [list $net_a $net_b] {
        if {![dict exists $nets $name]} {
            error "net $name has no MIM plate in $path"
        }
        puts [format "%s_area_um2 = %.4f" $name [dict get $nets $name area_um2]]
        puts [format "%s_perimeter_um = %.4f" $name [dict get $nets $name perimeter_um]]
        puts [format "%s_c_ff = %.4f" $name [dict get $nets $name c_ff]]
    }
    set ratio [expr {[dict get $nets $net_a c_ff] / [dict get $nets $net_b c_ff]}]
    puts [format "ratio = %.6f" $ratio]

    # Judge the ratio against the expected one
    if {$expect ne ""} {
        set off_pct [expr {abs($ratio / $expect - 1) * 100}]
        puts [format "off_pct = %.4f" $off_pct]
        if {$off_pct > $within} {
            puts "mim_count: FAIL, $net_a/$net_b is [format %.6f $ratio], [format %.4f $off_pct] % from $expect (at most $within %)"
            return 1
        }
        puts "mim_count: pass, $net_a/$net_b is within $within % of $expect"
    }
    return 0
}

if {[catch {mim_count::main $argv} status]} {
    puts stderr "mim_count: $status"
    exit 1
}
exit $status
