# Core bias cell drawn, checked and extracted for the layout tests
#
# Run in Magic with COREBIAS_OUT naming the output folder and COREBIAS_PARAMS holding extra
# parameters. It prints the DRC count under the full rules and writes a flat extracted netlist to
# COREBIAS_OUT/extracted.spice.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set out $::env(COREBIAS_OUT)
    set params [dict create kit sky130 name yg_corebias_test outdir $out \
        follower_w 4 follower_l 2 sink_w 4 sink_l 2 copy_w 8 copy_l 2 nbias_w 1 nbias_l 20 \
        pbias_w 0.42 pbias_l 20 kick_w 1 kick_l 1 sense_w 8 sense_l 4 leak_w 0.42 leak_l 1 \
        comp_pf 0.2 startup_pf 0.1]
    if {[info exists ::env(COREBIAS_PARAMS)]} {
        set params [dict merge $params $::env(COREBIAS_PARAMS)]
    }
    set result [yg::corebias $params]
    puts "corebias_draw: bbox [dict get $result bbox]"
    puts "corebias_draw: area [dict get $result area_um2]"
    puts "corebias_draw: pins [dict get $result pins]"

    # Count DRC errors under the full rules, latch-up included
    set cell [dict get $result cell]
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "corebias_draw: drc [expr {$count eq "" ? 0 : $count}]"
    foreach {why boxes} [drc listall why] {
        puts "corebias_draw: drc why $why ([llength $boxes]) [lrange $boxes 0 2]"
    }

    # Extract a flat netlist beside the layout
    cd [file join $out mag]
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh infinite
    ext2spice rthresh infinite
    ext2spice -o [file join $out extracted.spice]
    puts "corebias_draw: extracted [file join $out extracted.spice]"
} message]} {
    puts stderr "corebias_draw: $message"
    exit 1
}
exit 0
