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
# A transistor gives {model {drain source} gate body w l}, a MIM {model {top bottom} w l}.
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
