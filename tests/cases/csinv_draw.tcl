# Current-starved inverters drawn, checked and extracted for the layout tests
#
# Run in Magic with CSINV_OUT naming the output folder and CSINV_CELLS holding a list of parameter
# dicts. It prints each cell's DRC count under the full rules and writes a flat extracted netlist
# to CSINV_OUT/CELL.extracted.spice.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set out $::env(CSINV_OUT)
    foreach params $::env(CSINV_CELLS) {
        set result [yg::csinv [dict merge [dict create kit sky130 outdir $out] $params]]
        set cell [dict get $result cell]
        puts "csinv_draw: $cell bbox [dict get $result bbox]"
        puts "csinv_draw: $cell pins [dict get $result pins]"

        # Count DRC errors under the full rules, latch-up included
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set count [drc list count total]
        puts "csinv_draw: $cell drc [expr {$count eq "" ? 0 : $count}]"
        foreach {why boxes} [drc listall why] {
            puts "csinv_draw: $cell drc why $why ([llength $boxes])"
        }

        # Extract a flat netlist beside the layout
        set here [pwd]
        cd [file join $out mag]
        extract all
        ext2spice hierarchy off
        ext2spice format ngspice
        ext2spice cthresh infinite
        ext2spice rthresh infinite
        ext2spice -o [file join $out $cell.extracted.spice]
        cd $here
        puts "csinv_draw: $cell extracted [file join $out $cell.extracted.spice]"
    }
} message]} {
    puts stderr "csinv_draw: $message"
    exit 1
}
exit 0
