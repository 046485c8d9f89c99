# Router tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen route.tcl]

# Count the steps of a grid path
proc steps {points} {
    return [expr {[llength $points] - 1}]
}

# Shortest path on a small grid

test path-straight {a straight run of four steps} -body {
    yg::route::path 5 3 {} {0 1} {4 1}
} -result {{0 1} {1 1} {2 1} {3 1} {4 1}}

test path-same-point {a path from a point to itself is that point} -body {
    yg::route::path 3 3 {} {1 1} {1 1}
} -result {{1 1}}

test path-wall {a wall with one gap adds the detour and no more} -body {
    set wall {{2 0} {2 1} {2 2} {2 3}}
    set points [yg::route::path 5 5 $wall {0 0} {4 0}]
    list [steps $points] [lsearch -exact $points {2 4}]
} -result {12 6}

test path-orders {both directions give the same length} -body {
    set wall {{1 1} {2 1} {3 1} {1 3} {2 3}}
    list [steps [yg::route::path 5 5 $wall {0 0} {4 4}]] [steps [yg::route::path 5 5 $wall {4 4} {0 0}]]
} -result {8 8}

test path-one-bend {an open grid gives one bend for an L} -body {
    yg::route::corners [yg::route::path 6 6 {} {0 0} {5 3}]
} -result {{0 0} {5 0} {5 3}}

test path-closed {a closed wall gives no path} -body {
    yg::route::path 5 5 {{2 0} {2 1} {2 2} {2 3} {2 4}} {0 0} {4 0}
} -returnCodes error -match glob -result {no path from 0 0 to 4 0*}

test path-off-grid {a point just past the grid is refused} -body {
    yg::route::path 5 5 {} {0 0} {5 0}
} -returnCodes error -match glob -result {parameter to: point '5 0' lies off*}

test path-inside-grid {a point on the last column is taken} -body {
    steps [yg::route::path 5 5 {} {0 0} {4 0}]
} -result 4

# Route plans in um

test plan-straight {a route along one track is one segment} -body {
    dict get [yg::route::plan {kit sky130 from {0 0 metal2} to {2.3 0 metal2}}] points
} -result {{0.0 0.0} {2.3 0.0}}

test plan-block {a metal2 block across the way is passed below it} -body {
    set plan [yg::route::plan {kit sky130 from {0 0 metal1} to {4.6 0.92 metal3}
        blocked {{2.0 -1.0 2.5 3.0}}}]
    list [dict get $plan points] [dict get $plan length_um]
} -result {{{0.0 0.0} {1.38 0.0} {1.38 -1.38} {4.6 -1.38} {4.6 0.92}} 8.28}

test plan-orders {a route and its reverse have the same length} -body {
    set blocked {{2.0 -1.0 2.5 3.0}}
    set a [yg::route::plan [list kit sky130 from {0 0 metal2} to {4.6 0.92 metal2} blocked $blocked]]
    set b [yg::route::plan [list kit sky130 from {4.6 0.92 metal2} to {0 0 metal2} blocked $blocked]]
    expr {[dict get $a length_um] == [dict get $b length_um]}
} -result 1

test plan-space-just-kept {an obstacle exactly one wire space from the track leaves it free} -body {
    # Wire half-width 0.1 um plus 0.26 um of space reaches 0.36 um from the track
    dict get [yg::route::plan {kit sky130 from {0 0 metal2} to {2.3 0 metal2} blocked {{0.92 0.36 1.38 2.0}}}] points
} -result {{0.0 0.0} {2.3 0.0}}

test plan-space-just-broken {an obstacle 5 nm closer pushes the route off the track} -body {
    set plan [yg::route::plan {kit sky130 from {0 0 metal2} to {2.3 0 metal2} blocked {{0.92 0.355 1.38 2.0}}}]
    list [expr {[dict get $plan length_um] > 2.3}] [lsearch -exact [dict get $plan points] {1.38 0.0}]
} -result {1 -1}

test plan-stack {a stack from locali to metal3 takes three contacts} -body {
    yg::route::stack [yg::kit::load sky130] locali metal3
} -result {{locali metal1 viali} {metal1 metal2 via1} {metal2 metal3 via2}}

test plan-stack-down {a stack down from metal4 to metal2 takes two contacts} -body {
    yg::route::stack [yg::kit::load sky130] metal4 metal2
} -result {{metal3 metal4 via3} {metal2 metal3 via2}}

# Refused requests

test refuse-layer {an unknown routing layer is refused} -body {
    yg::route::plan {kit sky130 from {0 0 metal2} to {1 0 metal2} layer poly}
} -returnCodes error -match glob -result {parameter layer:*}

test refuse-pin {a pin without a layer is refused} -body {
    yg::route::plan {kit sky130 from {0 0} to {1 0 metal2}}
} -returnCodes error -match glob -result {parameter from:*}

test refuse-width {a metal3 wire 5 nm under its minimum is refused} -body {
    yg::route::plan {kit sky130 from {0 0 metal3} to {1 0 metal3} layer metal3 width 0.295}
} -returnCodes error -match glob -result {parameter width:*}

test refuse-width-minimum {a metal3 wire at its minimum is taken} -body {
    dict get [yg::route::plan {kit sky130 from {0 0 metal3} to {1.6 0 metal3} layer metal3 width 0.3}] width
} -result 0.3

test refuse-off-grid {a width off the 5 nm grid is refused} -body {
    yg::route::plan {kit sky130 from {0 0 metal2} to {1 0 metal2} width 0.203}
} -returnCodes error -match glob -result {parameter width:*off the*}

test refuse-kit {an unknown kit is refused} -body {
    yg::route::plan {kit nokit from {0 0 metal2} to {1 0 metal2}}
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test refuse-blocked {a garbled obstacle is refused} -body {
    yg::route::plan {kit sky130 from {0 0 metal2} to {1 0 metal2} blocked {{0 0 x 1}}}
} -returnCodes error -match glob -result {parameter blocked:*}

# Drawn routes

test draw-clean {two drawn routes with their via stacks are DRC-clean in Magic} -body {
    set out [file join [::tcltest::temporaryDirectory] route_out]
    file delete -force $out
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    puts "route.test: drawing the routes in Magic"
    set status [catch {exec env ROUTE_OUT=$out magic -dnull -noconsole -rcfile $rc \
        [file join $root tests cases route_draw.tcl] 2>@1} output]
    set drc [regexp -inline {route_draw: drc (\d+)} $output]
    set channel [open [file join $out yg_route_test.mag]]
    set text [read $channel]
    close $channel
    set layers [lmap layer {viali via1 via2 via3 metal4} {regexp "<< $layer >>" $text}]
    list $status [lindex $drc 1] $layers
} -cleanup {
    file delete -force $out
} -result {0 0 {1 1 1 1 1}}

cleanupTests
