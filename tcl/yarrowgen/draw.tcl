# Shared drawing steps

namespace eval yg::draw {
    # Internal unit of the Magic database, in um
    variable unit_um 0.005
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
proc yg::draw::via1 {x y {half 26} {pad 32}} {
    rect metal1 [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $half - 4}] [expr {$x + $pad}] [expr {$y + $half + 4}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# Label a port on a metal layer at a point in internal units
proc yg::draw::port {name index layer x y} {
    variable unit_um
    box [format %.3fum [expr {($x - 10) * $unit_um}]] [format %.3fum [expr {($y - 10) * $unit_um}]] \
        [format %.3fum [expr {($x + 10) * $unit_um}]] [format %.3fum [expr {($y + 10) * $unit_um}]]
    label $name c $layer
    ::magic::port make $index
}
