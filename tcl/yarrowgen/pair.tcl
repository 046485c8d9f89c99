# Common-centroid pair

namespace eval yg::pair {
    variable defaults {
        kit sky130 name "" ratio 10 units1 1 w "" l "" dummies 1 cascode 0 cascode_units 1
        cascode_ratio 1 cascode_w "" cascode_l "" body common outdir ""
    }
    # Most units of M2, well inside the array's bound of 128 units a device and 48 slots a row
    variable max_units2 40
}

# Check a parameter dict and fill in defaults
proc yg::pair::check {params} {
    variable defaults
    variable max_units2
    lassign [yg::draw::params yg::pair $defaults $params] p facts

    # Unit counts and ratios
    yg::draw::check_count $p units1 "a whole unit count"
    yg::draw::check_count $p cascode_units "a whole unit count"
    yg::draw::check_count $p cascode_ratio "a whole number"
    set ratio [dict get $p ratio]
    if {![string is double -strict $ratio]} {
        error "parameter ratio: '$ratio' is not a number"
    }
    if {$ratio < 1} {
        error "parameter ratio: $ratio is below 1"
    }
    set units2 [expr {$ratio * [dict get $p units1]}]
    if {abs($units2 - round($units2)) > 1e-9} {
        error "parameter ratio: $ratio times [dict get $p units1] units is not a whole unit count"
    }
    set units2 [expr {round($units2)}]
    if {$units2 > $max_units2} {
        error "parameter ratio: M2 would have $units2 units, over the bound of $max_units2"
    }
    if {$units2 % 2 != 0} {
        error "parameter ratio: M2 would have $units2 units, an odd count that has no common centroid in one row"
    }
    dict set p units2 $units2

    # Cascodes, M2C split evenly on both sides of M1C in a row no wider than the pair's
    set count1 [dict get $p cascode_units]
    set count2 [expr {$count1 * [dict get $p cascode_ratio]}]
    dict set p cascode_units2 $count2
    set inner [expr {[dict get $p units1] + $units2}]
    if {[dict get $p cascode] eq "1" && [dict get $p cascode_ratio] > 1} {
        if {$count2 % 2 != 0} {
            error "parameter cascode_ratio: M2C would have $count2 units, an odd count that has no common centroid in one row"
        }
        if {$count1 + $count2 > $inner} {
            error "parameter cascode_ratio: M1C and M2C would fill [expr {$count1 + $count2}] slots, more than the pair row's $inner"
        }
    } elseif {[dict get $p cascode] eq "1" && 2 * $count1 > $inner} {
        error "parameter cascode_units: $count1 units a side don't fit in a row of $inner slots"
    }

    # Sizes and options
    yg::draw::check_length $facts w [dict get $p w] [dict get $facts mos_wmin]
    yg::draw::check_length $facts l [dict get $p l] [dict get $facts mos_lmin] [dict get $facts mos_lmax]
    if {[dict get $p dummies] ni {1}} {
        error "parameter dummies: only 1 (a dummy on every edge) is drawn, not '[dict get $p dummies]'"
    }
    if {[dict get $p cascode] ni {0 1}} {
        error "parameter cascode: '[dict get $p cascode]' is neither 0 nor 1"
    }
    if {[dict get $p body] ne "common"} {
        error "parameter body: '[dict get $p body]' asks for a body per device, which interleaved units can't have (one shared p-well)"
    }

    # Cascode size, the pair's own unless given
    return [yg::array::cascode_size $p $facts pair]
}

# Return the rows of the array, bottom first
#
# A full dummy row lies below and above, drawn at the size of the row next to it. The pair row holds
# M1 in the middle and M2 split evenly on both sides, and the cascode row M1C and M2C interleaved the
# same way, padded with dummies to the pair row's width. Each row is a dict with its orientation (n,
# or v for mirrored in y) and slots.
proc yg::pair::plan {p} {
    set units1 [dict get $p units1]
    set width [expr {$units1 + [dict get $p units2] + 2}]
    set dummy_row [lrepeat $width DUM]
    set pair [list DUM {*}[yg::array::spread $units1 [dict get $p units2] M1 M2] DUM]
    set rows [list [dict create orient n slots $dummy_row] [dict create orient n slots $pair]]
    if {[dict get $p cascode]} {
        set run [yg::array::spread [dict get $p cascode_units] [dict get $p cascode_units2] M1C M2C]
        lappend rows [dict create orient v slots [yg::array::pad $run $width]]
    }
    lappend rows [dict create orient v slots $dummy_row]
    return $rows
}

# Return the connection table, each device's drain, gate, source and body
proc yg::pair::table {p} {
    if {[dict get $p cascode]} {
        return {
            M1 {d X1 g G s VSS b VSS} M2 {d X2 g G s S2 b VSS}
            M1C {d D1 g CG s X1 b VSS} M2C {d D2 g CG s X2 b VSS}
        }
    }
    return {M1 {d D1 g G s VSS b VSS} M2 {d D2 g G s S2 b VSS}}
}

# Return the ports of a pair in order
proc yg::pair::ports {p} {
    if {[dict get $p cascode]} {
        return {D1 D2 X1 X2 G CG S2 VSS}
    }
    return {D1 D2 G S2 VSS}
}

# Return the array description of a pair
#
# The cascodes get a size of their own, which the array draws as the pair's unit when it is the same.
proc yg::pair::spec {p} {
    set spec [dict create kit [dict get $p kit] name [dict get $p name] outdir [dict get $p outdir] type n \
        w [dict get $p w] l [dict get $p l] plan [yg::pair::plan $p] table [yg::pair::table $p] \
        ports [yg::pair::ports $p] ring VSS title "1:[dict get $p ratio] pair"]
    if {[dict get $p cascode]} {
        set size [list w [dict get $p cascode_w] l [dict get $p cascode_l]]
        dict set spec sizes [dict create M1C $size M2C $size]
    }
    return $spec
}

# Return the SPICE subcircuit of a pair
proc yg::pair::netlist {p} {
    return [yg::array::netlist [yg::array::check [yg::pair::spec $p]]]
}

# Draw a pair in Magic and write its layout and netlist
proc yg::pair {params} {
    set p [yg::pair::check $params]
    return [yg::array::mos [yg::pair::spec $p]]
}
