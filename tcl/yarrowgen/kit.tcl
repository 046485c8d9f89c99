# Kit facts loader

namespace eval yg::kit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable known {sky130 sg13g2}
    variable required {name pdk magicrc spice_lib corners spice_length vdd vref fref_hz grid nmos pmos
        mos_wmin mos_lmin mos_lmax mim}
    variable layout_required {magic_nmos_draw magic_nmos_defaults layer_m1 layer_m2 layer_via1}
}

# Return the fact dict of a kit, refusing any name without a kit file
proc yg::kit::load {name} {
    variable root
    variable known
    variable required
    if {$name ni $known} {
        error "parameter kit: unknown kit '$name' (known: [join $known {, }])"
    }
    set path [file join $root kits $name.tcl]
    if {![file readable $path]} {
        error "parameter kit: kit file $path is missing"
    }
    set facts [source $path]
    foreach key $required {
        if {![dict exists $facts $key]} {
            error "parameter kit: kit file $path lacks '$key'"
        }
    }
    return $facts
}

# Return the fact dict of a kit for drawing, refusing a kit without layout facts
proc yg::kit::load_layout {name} {
    set facts [load $name]
    check_layout $name $facts
    return $facts
}

# Refuse a fact dict that lacks a layout fact, naming the first one missing
proc yg::kit::check_layout {name facts} {
    variable layout_required
    foreach key $layout_required {
        if {![dict exists $facts $key]} {
            error "parameter kit: kit '$name' has no layout facts yet (lacks '$key')"
        }
    }
}

# Return the kit root folder, refusing a missing PDK_ROOT
proc yg::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set to a folder"
    }
    return $::env(PDK_ROOT)
}

# Tell whether a length in um lies on the kit grid
proc yg::kit::on_grid {facts value} {
    set grid [dict get $facts grid]
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}
