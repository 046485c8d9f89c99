# Cells drawn, checked and extracted for the layout tests
#
# Run in Magic from the project root. DRAW_KIT names the kit, DRAW_OUT the output folder, and
# DRAW_CELLS holds a flat list of a drawing proc and its parameter dict for each cell. DRAW_CHECKS
# may name drc (Magic's full rules, latch-up included) and extract (a flat netlist in
# DRAW_OUT/CELL.extracted.spice). A refused cell is reported and the rest are still drawn, and the
# run then exits 1.

set refused 0
if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set out [file normalize $::env(DRAW_OUT)]
    set checks [expr {[info exists ::env(DRAW_CHECKS)] ? $::env(DRAW_CHECKS) : ""}]
    set here [pwd]
    foreach {command params} $::env(DRAW_CELLS) {
        set name [dict get $params name]

        # Draw the cell and print its result
        if {[catch {$command [dict merge [dict create kit $::env(DRAW_KIT) outdir $out] $params]} result]} {
            puts "draw: $name refused $result"
            set refused 1
            continue
        }
        set cell [dict get $result cell]
        dict for {key value} $result {
            puts "draw: $cell $key $value"
        }

        # Count DRC errors under the full rules
        if {"drc" in $checks} {
            load $cell
            select top cell
            drc style drc(full)
            drc check
            drc catchup
            set count [drc list count total]
            puts "draw: $cell drc [expr {$count eq "" ? 0 : $count}]"
            foreach {why boxes} [drc listall why] {
                puts "draw: $cell drc_why $why ([llength $boxes]) [lrange $boxes 0 2]"
            }
        }

        # Extract a flat netlist beside the layout
        if {"extract" in $checks} {
            load $cell
            cd [file join $out mag]
            extract all
            ext2spice hierarchy off
            ext2spice format ngspice
            ext2spice cthresh infinite
            ext2spice rthresh infinite
            ext2spice -o [file join $out $cell.extracted.spice]
            cd $here
            puts "draw: $cell extracted [file join $out $cell.extracted.spice]"
        }
    }
} message]} {
    puts stderr "draw: $message"
    exit 1
}
exit $refused
