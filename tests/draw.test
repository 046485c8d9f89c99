# Shared drawing step tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl yarrowgen draw.tcl]

# Device geometry

test geometry-sorted {strips fall to their sides and the bar above the gate} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< nmos >>\nrect -15 -200 15 200\n<< metal1 >>\nrect -67 -200 -21 200\nrect 21 -200 67 200\nrect -30 210 30 250\n<< end >>" sorted.mag]
    set boxes [yg::draw::device_geometry $path nmos]
    list [dict get $boxes source] [dict get $boxes drain] [dict get $boxes bar]
} -cleanup {
    removeFile sorted.mag
} -result {{-67 -200 -21 200} {21 -200 67 200} {-30 210 30 250}}

test geometry-short-gate {bar pieces beside a short gate still count as bar} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< nmos >>\nrect -15 -200 15 200\n<< metal1 >>\nrect -67 -200 -21 200\nrect 21 -200 67 200\nrect -60 210 -20 250\nrect -20 210 60 250\n<< end >>" short.mag]
    set boxes [yg::draw::device_geometry $path nmos]
    list [dict get $boxes source] [dict get $boxes bar]
} -cleanup {
    removeFile short.mag
} -result {{-67 -200 -21 200} {-60 210 60 250}}

test geometry-missing {a missing device cell is refused} -body {
    yg::draw::device_geometry [file join [temporaryDirectory] no_such.mag] nmos
} -returnCodes error -match glob -result {device cell * is missing}

test geometry-no-gate {a device cell without a gate is refused} -body {
    set path [makeFile "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect -67 -369 -21 431\n<< end >>" no_gate.mag]
    yg::draw::device_geometry $path nmos
} -cleanup {
    removeFile no_gate.mag
} -returnCodes error -match glob -result {device cell * holds 0 nmos gates, not one}

test geometry-two-gates {a device cell with two gates is refused} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< nmos >>\nrect -63 -200 -33 200\nrect 33 -200 63 200\n<< metal1 >>\nrect -119 -200 -73 200\n<< end >>" two_gates.mag]
    yg::draw::device_geometry $path nmos
} -cleanup {
    removeFile two_gates.mag
} -returnCodes error -match glob -result {device cell * holds 2 nmos gates, not one}

test geometry-no-bar {a device cell whose gate has no metal1 bar is refused} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< nmos >>\nrect -15 -369 15 431\n<< metal1 >>\nrect -67 -369 -21 431\nrect 21 -369 67 431\n<< end >>" no_bar.mag]
    yg::draw::device_geometry $path nmos
} -cleanup {
    removeFile no_bar.mag
} -returnCodes error -match glob -result {device cell * has no bar metal1}

test geometry-metal-over-gate {metal1 over the gate is refused} -body {
    set path [makeFile "magic\nmagscale 1 2\n<< nmos >>\nrect -15 -200 15 200\n<< metal1 >>\nrect -67 -200 -21 200\nrect -10 -100 10 100\n<< end >>" over.mag]
    yg::draw::device_geometry $path nmos
} -cleanup {
    removeFile over.mag
} -returnCodes error -match glob -result {device cell * has metal1 over its gate}

# Orientation and units

test orient-mirrored {a box mirrored in y swaps and negates its y edges} -body {
    yg::draw::orient_box {1 2 3 5} v
} -result {1 -5 3 -2}

test orient-plain {a box in n orientation is unchanged} -body {
    yg::draw::orient_box {1 2 3 5} n
} -result {1 2 3 5}

test units-on-grid {0.425 um is 85 internal units} -body {
    yg::draw::units 0.425
} -result 85

test units-off-grid {0.426 um is refused} -body {
    yg::draw::units 0.426
} -returnCodes error -match glob -result {length 0.426 um is off the*}

test rects-lambda {a file without magscale is in lambda, two internal units each} -body {
    set path [makeFile "magic\ntech ihp-sg13g2\n<< metal5 >>\nrect -560 -560 560 560\n<< end >>" lambda.mag]
    dict get [yg::draw::read_rects $path] metal5
} -result {{-1120 -1120 1120 1120}}

test rects-half-lambda {a file with magscale 1 2 is in internal units} -body {
    set path [makeFile "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal5 >>\nrect -560 -560 560 560\n<< end >>" half.mag]
    dict get [yg::draw::read_rects $path] metal5
} -result {{-560 -560 560 560}}

test rects-bad-scale {a magscale with a zero is refused} -body {
    set path [makeFile "magic\nmagscale 0 2\n<< metal5 >>\nrect -560 -560 560 560\n<< end >>" zero.mag]
    yg::draw::read_rects $path
} -returnCodes error -match glob -result {*magscale 0 2*}

cleanupTests
