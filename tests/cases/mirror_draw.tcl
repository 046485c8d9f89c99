# Mirrors drawn for the layout tests
#
# Run in Magic with MIRROR_OUT naming the output folder and MIRROR_CELLS holding a list of
# parameter dicts.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    foreach params $::env(MIRROR_CELLS) {
        set result [yg::mirror [dict merge [dict create outdir $::env(MIRROR_OUT)] $params]]
        set cell [dict get $result cell]
        puts "mirror_draw: $cell bbox [dict get $result bbox]"
        puts "mirror_draw: $cell common_centroid [dict get $result common_centroid]"

        # Count DRC errors under the full rules, latch-up included
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set count [drc list count total]
        puts "mirror_draw: $cell drc [expr {$count eq "" ? 0 : $count}]"
        foreach {why boxes} [drc listall why] {
            puts "mirror_draw: $cell drc why $why ([llength $boxes])"
        }
    }
} message]} {
    puts stderr "mirror_draw: $message"
    exit 1
}
exit 0
