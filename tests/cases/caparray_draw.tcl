# Capacitor array drawn for the layout tests
#
# Run in Magic from the project root with CAPARRAY_OUT naming the output folder and CAPARRAY_PARAMS
# holding parameters over the sensor's sizes of 16 and 2 units of 6.92 um. CAPARRAY_DRC set to 1 also
# prints Magic's DRC count.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    set params [dict create kit sky130 name yg_caparray_16x2 units2 16 units1 2 w 6.92 l 6.92 \
        outdir $::env(CAPARRAY_OUT)]
    if {[info exists ::env(CAPARRAY_PARAMS)]} {
        set params [dict merge $params $::env(CAPARRAY_PARAMS)]
    }
    set result [yg::caparray $params]
    puts "caparray_draw: [dict get $result cell] bbox [dict get $result bbox] um, C1 lead [dict get $result c1_lead_um] um"

    # Count DRC errors on request
    if {[info exists ::env(CAPARRAY_DRC)] && $::env(CAPARRAY_DRC)} {
        load [dict get $result cell]
        select top cell
        drc check
        drc catchup
        set count [drc list count total]
        if {![string is integer -strict $count]} {
            error "Magic gave no DRC count ('$count')"
        }
        puts "caparray_draw: drc errors $count"
        foreach {why boxes} [drc listall why] {
            puts "caparray_draw: $why ([llength $boxes] places)"
        }
    }
} message]} {
    puts stderr "caparray_draw: $message"
    exit 1
}
exit 0
