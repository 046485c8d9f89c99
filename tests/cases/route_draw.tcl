# Routes drawn for the router tests
#
# Run in Magic with ROUTE_OUT naming the output folder. Prints the DRC count of the routed cell.

if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require yarrowgen
    yg::draw::fresh_cell yg_route_test

    # Route from metal1 to metal3 round a metal2 block
    yg::draw::rect metal2 [yg::draw::units 2.0] [yg::draw::units -1.0] [yg::draw::units 2.5] [yg::draw::units 3.0]
    set one [yg::route {kit sky130 from {0 0 metal1} to {4.6 0.92 metal3} layer metal2
        blocked {{2.0 -1.0 2.5 3.0}}}]
    puts "route_draw: points [dict get $one points] length [dict get $one length_um]"

    # Route from locali straight up to metal4 off the grid
    set two [yg::route {kit sky130 from {0 6 locali} to {3.13 6 metal4} layer metal3}]
    puts "route_draw: points [dict get $two points] length [dict get $two length_um]"

    # Count DRC errors
    select top cell
    drc check
    drc catchup
    puts "route_draw: drc [drc list count total]"
    file mkdir $::env(ROUTE_OUT)
    yg::draw::save_cell yg_route_test $::env(ROUTE_OUT)
} message]} {
    puts stderr "route_draw: $message"
    exit 1
}
exit 0
