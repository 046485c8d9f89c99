# Shared helpers of the own tests

# Return the kit that this run of a test file draws on, which tests/run.tcl sets
proc test_kit {} {
    global env
    if {![info exists env(YG_KIT)]} {
        return sky130
    }
    if {$env(YG_KIT) ni {sky130 sg13g2}} {
        error "YG_KIT '$env(YG_KIT)' names no kit of this project"
    }
    return $env(YG_KIT)
}

# Draw cells in one Magic run and return its exit status and log
#
# cells is a flat list of a drawing proc and its parameter dict, and checks may name drc and
# extract. The log keeps only the driver's own lines.
proc draw_cells {out cells {checks {}}} {
    global env
    set kit [test_kit]
    set env(DRAW_OUT) $out
    set env(DRAW_CELLS) $cells
    set env(DRAW_CHECKS) $checks
    set env(DRAW_KIT) $kit
    set rcfile [file join $env(PDK_ROOT) [dict get [source [file join kits $kit.tcl]] magicrc]]
    set rc [catch {exec magic -dnull -noconsole -rcfile $rcfile tests/cases/draw_cells.tcl 2>@1} log]
    unset env(DRAW_OUT) env(DRAW_CELLS) env(DRAW_CHECKS) env(DRAW_KIT)
    set lines [lsearch -all -inline -glob [split $log \n] {draw: *}]
    foreach line $lines {
        puts $line
    }
    return [list $rc [join $lines \n]]
}

# Return what a Magic run printed under a key for a cell, refusing a run that printed none
proc reported {log cell key} {
    if {![regexp -line "^draw: $cell $key (.*)$" $log -> value]} {
        error "Magic printed no $key for $cell"
    }
    return $value
}

# Return a file's text
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read unit placements from a written .mag as {id x y}, refusing a layout that places none
proc placements {path} {
    set result {}
    foreach {-> id x y} [regexp -all -inline {use \S+\s+(\S+)\n[^\n]*\ntransform -?1 0 (-?\d+) 0 -?1 (-?\d+)} \
            [read_text $path]] {
        lappend result [list $id $x $y]
    }
    if {$result eq ""} {
        error "$path places no unit"
    }
    return $result
}

# Return the mean position and count of the units whose id starts with a device name
proc mean_of {placed device} {
    set sx 0.0
    set sy 0.0
    set n 0
    foreach unit $placed {
        lassign $unit id x y
        if {[string match ${device}_* $id]} {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            incr n
        }
    }
    if {$n == 0} {
        return {0 0 0}
    }
    return [list [expr {$sx / $n}] [expr {$sy / $n}] $n]
}

# Return the ids of written units on the outline of the array that are no dummy, and the grid size
proc outline_devices {placed} {
    set xs [lsort -integer -unique [lmap unit $placed {lindex $unit 1}]]
    set ys [lsort -integer -unique [lmap unit $placed {lindex $unit 2}]]
    set bad {}
    foreach unit $placed {
        lassign $unit id x y
        set edge [expr {$x == [lindex $xs 0] || $x == [lindex $xs end] || $y == [lindex $ys 0] || $y == [lindex $ys end]}]
        if {$edge && ![string match DUM_* $id]} {
            lappend bad $id
        }
    }
    return [list [llength $xs] [llength $ys] $bad]
}

# Tell whether every slot on the four edges of a plan is a dummy
proc edges_are_dummies {rows} {
    set last_row [expr {[llength $rows] - 1}]
    set r 0
    foreach row $rows {
        set slots [dict get $row slots]
        set last_column [expr {[llength $slots] - 1}]
        set c 0
        foreach slot $slots {
            set edge [expr {$r == 0 || $r == $last_row || $c == 0 || $c == $last_column}]
            if {$edge && $slot ne "DUM"} {
                return 0
            }
            incr c
        }
        incr r
    }
    return 1
}

# Return the labels of a written .mag as {name layer port_index}, port_index 0 for a plain label
proc labels_of {path} {
    set labels {}
    foreach {-> layer name port} [regexp -all -inline {rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\n(?:port (\d+))?} \
            [read_text $path]] {
        lappend labels [list $name $layer [expr {$port eq "" ? 0 : $port}]]
    }
    return $labels
}

# Return a netlist length in um, written bare or with the u of SG13G2 netlists
proc length_um {value} {
    if {![regexp {^([-+0-9.eE]+)u?$} $value -> number] || ![string is double -strict $number]} {
        error "length '$value' is no length in um"
    }
    return [format %g $number]
}

# Return the devices of a netlist as sorted rows
#
# A transistor gives {model {drain source} gate body w l}, a MIM {model {top bottom} w l}, with w and
# l in um whether the line writes them bare or with the unit u.
proc device_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(.*)$} $line -> rest]} {
            continue
        }
        set nets {}
        set model ""
        foreach word $rest {
            if {$model eq "" && [regexp {^(sky130_|sg13_|cap_cmim$)} $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        if {![regexp {\mw=(\S+)} $rest -> w] || ![regexp {\ml=(\S+)} $rest -> l]} {
            error "device line without w or l: $line"
        }
        if {[llength $nets] == 4} {
            lassign $nets d g s b
            lappend rows [list $model [lsort [list $d $s]] $g $b [length_um $w] [length_um $l]]
        } else {
            lappend rows [list $model $nets [length_um $w] [length_um $l]]
        }
    }
    return [lsort $rows]
}

# Read the port labels of a .mag as {index name layer} in port order
proc port_labels {path} {
    set labels {}
    foreach {-> layer name index} [regexp -all -inline {rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+)} \
            [read_text $path]] {
        lappend labels [list $index $name $layer]
    }
    return [lsort -integer -index 0 $labels]
}

# Return the contact gaps of every inner tap band of an array as {y_um widest_gap_um end_gap_um}
#
# rects maps layers to boxes in internal units, as yg::draw::read_rects returns them, and taps names
# the tap diffusion layers and contacts the tap contact layers. A band is a stripe of tap layers
# that runs the whole width of the ring, other than the ring's own bottom and top. Along its middle
# the widest stretch between two contacts and the longer stretch from a band end to its nearest
# contact are measured. A band with no contact has gaps as wide as itself.
proc band_gaps {rects taps contacts} {
    set tiles {}
    set cuts {}
    foreach layer [concat $taps $contacts] {
        if {[dict exists $rects $layer]} {
            lappend tiles {*}[dict get $rects $layer]
            if {$layer in $contacts} {
                lappend cuts {*}[dict get $rects $layer]
            }
        }
    }
    if {[llength $tiles] == 0} {
        error "no tap layer among [concat $taps $contacts]"
    }
    set xmin [tcl::mathfunc::min {*}[lmap tile $tiles {lindex $tile 0}]]
    set xmax [tcl::mathfunc::max {*}[lmap tile $tiles {lindex $tile 2}]]

    # Find the slabs in y that the tap layers cross from end to end
    set levels [lsort -integer -unique [concat {*}[lmap tile $tiles {list [lindex $tile 1] [lindex $tile 3]}]]]
    set stripes {}
    foreach y0 [lrange $levels 0 end-1] y1 [lrange $levels 1 end] {
        set spans [lsort -integer -index 0 [lmap tile $tiles {
            lassign $tile a0 b0 a1 b1
            if {$b0 > $y0 || $b1 < $y1} {
                continue
            }
            list $a0 $a1
        }]]
        set reach $xmin
        foreach span $spans {
            if {[lindex $span 0] > $reach} {
                break
            }
            set reach [expr {max($reach, [lindex $span 1])}]
        }
        if {$reach < $xmax} {
            continue
        }
        if {[llength $stripes] > 0 && [lindex $stripes end 1] == $y0} {
            lset stripes end 1 $y1
        } else {
            lappend stripes [list $y0 $y1]
        }
    }
    if {[llength $stripes] < 2} {
        error "the tap layers hold no ring"
    }

    # Measure the contacts along the middle of every inner band
    set result {}
    foreach stripe [lrange $stripes 1 end-1] {
        set y [expr {([lindex $stripe 0] + [lindex $stripe 1]) / 2.0}]
        set spans [lsort -real -index 0 [lmap cut $cuts {
            lassign $cut a0 b0 a1 b1
            if {$b0 > $y || $b1 < $y} {
                continue
            }
            list $a0 $a1
        }]]
        set widest 0
        set ends [expr {$xmax - $xmin}]
        if {[llength $spans] > 0} {
            set reach [lindex $spans 0 1]
            foreach span [lrange $spans 1 end] {
                set widest [expr {max($widest, [lindex $span 0] - $reach)}]
                set reach [expr {max($reach, [lindex $span 1])}]
            }
            set ends [expr {max([lindex $spans 0 0] - $xmin, $xmax - $reach, 0)}]
        } else {
            set widest $ends
        }
        lappend result [list [format %.3f [expr {$y * 0.005}]] [format %.3f [expr {$widest * 0.005}]] \
            [format %.3f [expr {$ends * 0.005}]]]
    }
    return $result
}

# Tell whether every band of band_gaps has its contacts at most spacing um apart and its ends at most
# reach um from a contact, as LU.d and LU.d1 of SG13G2 ask for 6 um of reach
proc bands_tied {gaps {spacing 12} {reach 6}} {
    foreach band $gaps {
        if {[llength $band] != 3 || ![string is double -strict [lindex $band 1]] || ![string is double -strict [lindex $band 2]]} {
            error "'$band' is no band of y, widest gap and end gap"
        }
        lassign $band - widest ends
        if {$widest > $spacing + 1e-9 || $ends > $reach + 1e-9} {
            return 0
        }
    }
    return 1
}
