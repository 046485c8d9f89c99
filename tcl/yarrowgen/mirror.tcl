# Ratioed current mirror

namespace eval yg::mirror {
    variable defaults {
        kit sky130 name "" type p ratio 1 units_in 2 w "" l "" dummies 1 cascode 1 cascode_units 2
        cascode_w "" cascode_l "" input diode outdir ""
    }
    # Most units of the output side and most dummies at a row end
    variable max_units_out 40
    variable max_dummies 4
}

# Check a parameter dict and fill in defaults
proc yg::mirror::check {params} {
    variable defaults
    variable max_units_out
    variable max_dummies
    lassign [yg::draw::params yg::mirror $defaults $params] p facts

    # Device type
    if {[dict get $p type] ni {n p}} {
        error "parameter type: '[dict get $p type]' is neither n nor p"
    }

    # Ratio and unit counts
    set ratio [dict get $p ratio]
    if {![string is double -strict $ratio]} {
        error "parameter ratio: '$ratio' is not a number"
    }
    if {$ratio < 1} {
        error "parameter ratio: $ratio is below 1"
    }
    if {![string is integer -strict $ratio]} {
        error "parameter ratio: $ratio is not a whole number"
    }
    foreach key {units_in cascode_units dummies} {
        yg::draw::check_count $p $key "a whole count"
    }
    if {[dict get $p dummies] > $max_dummies} {
        error "parameter dummies: [dict get $p dummies] dummies at each end, over the bound of $max_dummies"
    }
    dict set p units_out [expr {$ratio * [dict get $p units_in]}]
    dict set p cascode_units_out [expr {$ratio * [dict get $p cascode_units]}]
    foreach {key out} {units_in units_out cascode_units cascode_units_out} {
        if {[dict get $p $out] > $max_units_out} {
            error "parameter $key: the output side would have [dict get $p $out] units, over the bound of $max_units_out"
        }
    }

    # Sizes and options
    yg::draw::check_length $facts w [dict get $p w] [dict get $facts mos_wmin]
    yg::draw::check_length $facts l [dict get $p l] [dict get $facts mos_lmin] [dict get $facts mos_lmax]
    if {[dict get $p cascode] ni {0 1}} {
        error "parameter cascode: '[dict get $p cascode]' is neither 0 nor 1"
    }
    if {[dict get $p input] ni {diode outside}} {
        error "parameter input: '[dict get $p input]' is neither diode nor outside"
    }

    # Cascode size, the mirror's own unless given
    return [yg::array::cascode_size $p $facts mirror]
}

# Return the rows of the array, bottom first
#
# The mirror row and the cascode row each interleave their two devices in common centroid, with
# the given number of dummies at each end. Each row is a dict with its orientation (n, or v for
# mirrored in y) and slots. With the input outside, the rows hold the output side alone.
proc yg::mirror::plan {p} {
    set ends [lrepeat [dict get $p dummies] DUM]
    set outside [expr {[dict get $p input] eq "outside"}]
    if {$outside} {
        set mirror [lrepeat [dict get $p units_out] MOUT]
    } else {
        set mirror [yg::array::spread [dict get $p units_in] [dict get $p units_out] MIN MOUT]
    }
    set rows [list [dict create orient n slots [list {*}$ends {*}$mirror {*}$ends]]]
    if {[dict get $p cascode]} {
        if {$outside} {
            set cascode [lrepeat [dict get $p cascode_units_out] MOUTC]
        } else {
            set cascode [yg::array::spread [dict get $p cascode_units] [dict get $p cascode_units_out] \
                MINC MOUTC]
        }
        lappend rows [dict create orient v slots [list {*}$ends {*}$cascode {*}$ends]]
    }
    return $rows
}

# Tell whether every pair of devices that is matched shares one centroid
proc yg::mirror::common_centroid {rows} {
    if {![dict exists [yg::array::counts $rows] MIN]} {
        return 0
    }
    set pairs {{MIN MOUT}}
    if {[llength $rows] > 1} {
        lappend pairs {MINC MOUTC}
    }
    return [yg::array::coincide $rows $pairs]
}

# Return the name of the supply port, which holds the sources and the body
proc yg::mirror::supply {p} {
    return [expr {[dict get $p type] eq "p" ? "VDD" : "VSS"}]
}

# Return the ports of a mirror in order
#
# With the input outside, G is the gate of the input device that another cell holds.
proc yg::mirror::ports {p} {
    set input [expr {[dict get $p input] eq "outside" ? "G" : "IN"}]
    if {[dict get $p cascode]} {
        return [list $input OUT CG [yg::mirror::supply $p]]
    }
    return [list $input OUT [yg::mirror::supply $p]]
}

# Return the connection table, each device's drain, gate, source and body
#
# The input side is wide-swing: both mirror gates sit on IN, the drain of the input cascode. With
# the input outside, the output's gate is the port G.
proc yg::mirror::table {p} {
    set supply [yg::mirror::supply $p]
    if {[dict get $p input] eq "outside"} {
        set table [dict create MOUT [list d OUT g G s $supply b $supply]]
        if {[dict get $p cascode]} {
            set table [dict create MOUT [list d MID_OUT g G s $supply b $supply] \
                MOUTC [list d OUT g CG s MID_OUT b $supply]]
        }
        return $table
    }
    if {[dict get $p cascode]} {
        return [dict create \
            MIN [list d MID_IN g IN s $supply b $supply] MOUT [list d MID_OUT g IN s $supply b $supply] \
            MINC [list d IN g CG s MID_IN b $supply] MOUTC [list d OUT g CG s MID_OUT b $supply]]
    }
    return [dict create MIN [list d IN g IN s $supply b $supply] MOUT [list d OUT g IN s $supply b $supply]]
}

# Return the array description of a mirror
proc yg::mirror::spec {p} {
    set spec [dict create kit [dict get $p kit] name [dict get $p name] outdir [dict get $p outdir] \
        type [dict get $p type] w [dict get $p w] l [dict get $p l] plan [yg::mirror::plan $p] \
        table [yg::mirror::table $p] ports [yg::mirror::ports $p] ring [yg::mirror::supply $p] \
        title "1:[dict get $p ratio] mirror"]
    if {[dict get $p input] eq "outside"} {
        dict set spec title "copy of 1:[dict get $p ratio] from an outside input"
    }
    if {[dict get $p cascode]} {
        set size [list w [dict get $p cascode_w] l [dict get $p cascode_l]]
        dict set spec sizes [dict create MINC $size MOUTC $size]
        if {[dict get $p input] eq "outside"} {
            dict set spec sizes [dict create MOUTC $size]
        }
    }
    return $spec
}

# Return the SPICE subcircuit of a mirror
proc yg::mirror::netlist {p} {
    return [yg::array::netlist [yg::array::check [yg::mirror::spec $p]]]
}

# Draw a mirror in Magic and write its layout and netlist
proc yg::mirror {params} {
    set p [yg::mirror::check $params]
    set spec [yg::mirror::spec $p]
    set result [yg::array::mos $spec]
    dict set result common_centroid [yg::mirror::common_centroid [dict get $spec plan]]
    return $result
}
