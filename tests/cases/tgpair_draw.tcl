# Switch pair drawn, checked and extracted for the layout tests
#
# Run in Magic with TGPAIR_OUT naming the output folder and TGPAIR_PARAMS holding extra parameters.
# It prints the DRC count under the full rules and writes a flat extracted netlist to TGPAIR_OUT/extracted.spice.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set out $::env(TGPAIR_OUT)
    set params [dict create kit sky130 name yg_tgpair_test wn 4 wp 8 l 0.15 outdir $out]
    if {[info exists ::env(TGPAIR_PARAMS)]} {
        set params [dict merge $params $::env(TGPAIR_PARAMS)]
    }
    set result [yg::tgpair $params]
    puts "tgpair_draw: bbox [dict get $result bbox]"
    puts "tgpair_draw: pins [dict get $result pins]"

    # Count DRC errors over the whole cell under the full rules, latch-up included
    set cell [dict get $result cell]
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "tgpair_draw: drc [expr {$count eq "" ? 0 : $count}]"
    foreach {why boxes} [drc listall why] {
        puts "tgpair_draw: drc why $why ([llength $boxes]) [lrange $boxes 0 2]"
    }

    # Extract a flat netlist beside the layout
    cd [file join $out mag]
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh infinite
    ext2spice rthresh infinite
    ext2spice -o [file join $out extracted.spice]
    puts "tgpair_draw: extracted [file join $out extracted.spice]"
} message]} {
    puts stderr "tgpair_draw: $message"
    exit 1
}
exit 0
