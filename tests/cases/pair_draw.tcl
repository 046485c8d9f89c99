# Pair drawn for the placement tests
#
# Run in Magic with PAIR_OUT naming the output folder and PAIR_PARAMS holding extra parameters.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set params [dict create kit sky130 name yg_pair_test ratio 10 w 4 l 1 cascode 1 cascode_units 2 \
        outdir $::env(PAIR_OUT)]
    if {[info exists ::env(PAIR_PARAMS)]} {
        set params [dict merge $params $::env(PAIR_PARAMS)]
    }
    set result [yg::pair $params]
    puts "pair_draw: [dict get $result bbox]"
} message]} {
    puts stderr "pair_draw: $message"
    exit 1
}
exit 0
