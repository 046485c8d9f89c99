# Capacitor array and MIM count tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen array.tcl]
source [file join $root tcl yarrowgen caparray.tcl]

# Take the sensor's unit side and the side limits of this run's kit
set kit [test_kit]
set facts [yg::kit::load_layout $kit]
set side [dict get {sky130 6.92 sg13g2 8.165} $kit]
set minimum [dict get $facts mim_min]
set maximum [dict get $facts mim_max]
set below [format %.3f [expr {$minimum - 0.005}]]
set above [format %.3f [expr {$maximum + 0.005}]]
set base [list kit $kit name yg_caparray_t units2 16 units1 2 w $side l $side]

# Count every Magic rule
#
# Magic's MIM.e on SG13G2 takes a plate's own TopMetal1 outside its MIM contact for unrelated metal,
# so it flags every strap to a top plate, the straps of the kit generator's own two-plate array (ny 2)
# included, while KLayout's MIM.e in the sign-off deck passes them. No rule is left out here, so
# layout-drc fails on SG13G2 and is listed as a known miss in signoff/pending.
set magic_skipped {}
puts "caparray.test: kit $kit, unit side $side um, sides from $minimum to $maximum um"

# Return the rows planned for a parameter dict
proc rows_of {params} {
    return [yg::caparray::plan [yg::caparray::check $params]]
}

# Run the MIM count and return its exit status and output
proc mim_count {args} {
    set status [catch {exec [info nameofexecutable] checks/mim_count.tcl {*}$args 2>@1} output]
    return [list $status $output]
}

# Return a string as a regular expression that matches it literally
proc literal {text} {
    return [regsub -all {[^A-Za-z0-9_= ]} $text {\\&}]
}

# Write a unit cell with the kit's MIM layers and return its path, leaving out one layer or the contact
proc unit_mag {facts name {without ""}} {
    set boxes [list [dict get $facts layer_m3] {-1185 -937 1045 937} [dict get $facts layer_via3] {921 -817 1045 817} \
        [dict get $facts layer_mimcap] {-1065 -817 569 -777} [dict get $facts layer_mimcapc] {-1025 -777 529 777} \
        [dict get $facts layer_m4] {857 -881 1185 881}]
    set text "magic\ntech [dict get $facts name]\nmagscale 1 2\n"
    foreach {layer rect} $boxes {
        if {$layer eq $without} {
            continue
        }
        if {$without eq "contact" && $layer eq [dict get $facts layer_m4]} {
            set rect {-1025 -777 529 777}
        }
        append text "<< $layer >>\nrect $rect\n"
    }
    append text "<< end >>\n"
    return [makeFile $text $name.mag]
}

# Return the DRC errors that Magic printed for a cell, less those of the rules left out
proc drc_count {log cell skipped} {
    set total [reported $log $cell drc]
    foreach line [split $log \n] {
        if {![regexp "^draw: $cell drc_why (.*) \\((\\d+)\\) " $line -> why count]} {
            continue
        }
        foreach rule $skipped {
            if {[string match "*($rule)*" $why]} {
                puts "caparray.test: $cell has $count errors of $rule in Magic, left to the sign-off deck"
                set total [expr {$total - $count}]
            }
        }
    }
    return $total
}

# Return the value printed under a name
proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no '$name' in output: $output"
    }
    return $value
}

test plan-counts {each capacitor gets exactly the units asked for} -body {
    set counts {}
    foreach {units2 units1} {16 2 8 2 4 4 12 6} {
        set rows [rows_of [dict merge $base [list units2 $units2 units1 $units1]]]
        lappend counts [lindex [yg::array::centroid $rows C2] 2] [lindex [yg::array::centroid $rows C1] 2]
    }
    set counts
} -result {16 2 8 2 4 4 12 6}

test plan-centroid {C_S2 and C_S1 share one centroid at 16:2 and 12:6} -body {
    set same {}
    foreach {units2 units1} {16 2 12 6} {
        set rows [rows_of [dict merge $base [list units2 $units2 units1 $units1]]]
        lassign [yg::array::centroid $rows C2] x2 y2
        lassign [yg::array::centroid $rows C1] x1 y1
        lappend same [expr {$x1 == $x2 && $y1 == $y2}]
    }
    set same
} -result {1 1}

test plan-dummy-ring {every edge slot is a dummy at 16:2 and 4:4} -body {
    list [edges_are_dummies [rows_of $base]] [edges_are_dummies [rows_of [dict merge $base {units2 4 units1 4}]]]
} -result {1 1}

test check-units-fraction {a unit count of 1.5 is refused} -body {
    yg::caparray::check [dict merge $base {units1 1.5}]
} -returnCodes error -match glob -result {parameter units1: '1.5' is not a whole unit count*}

test check-units-text {a unit count that is no number is refused} -body {
    yg::caparray::check [dict merge $base {units2 sixteen}]
} -returnCodes error -match glob -result {parameter units2: 'sixteen' is not a whole unit count*}

test check-units-zero {units1 of 0 is refused} -body {
    yg::caparray::check [dict merge $base {units1 0}]
} -returnCodes error -match glob -result {parameter units1: '0' is not a whole unit count*}

test check-ratio-limit {4:4 passes and 4:6 is a ratio below 1} -body {
    yg::caparray::check [dict merge $base {units2 4 units1 4}]
    yg::caparray::check [dict merge $base {units2 4 units1 6}]
} -returnCodes error -match glob -result {parameter units2: 4 units against 6 of C_S1 is a ratio below 1}

test check-units1-odd {units1 of 2 passes and 3 is refused} -body {
    yg::caparray::check [dict merge $base {units1 2}]
    yg::caparray::check [dict merge $base {units1 3}]
} -returnCodes error -match glob -result {parameter units1: 3 is odd*}

test check-units2-columns {units2 of 16 passes and 18 is refused} -body {
    yg::caparray::check [dict merge $base {units2 16}]
    yg::caparray::check [dict merge $base {units2 18}]
} -returnCodes error -match glob -result {parameter units2: 18 is no multiple of 4*}

test check-w-minimum {w at the kit minimum passes and 5 nm less is under it} -body {
    yg::caparray::check [dict merge $base [list w $minimum]]
    yg::caparray::check [dict merge $base [list w $below]]
} -returnCodes error -match glob -result "parameter w: $below um is under the kit minimum of $minimum um"

test check-l-minimum {l at the kit minimum passes and 5 nm less is under it} -body {
    yg::caparray::check [dict merge $base [list l $minimum]]
    yg::caparray::check [dict merge $base [list l $below]]
} -returnCodes error -match glob -result "parameter l: $below um is under the kit minimum of $minimum um"

test check-w-maximum {w at the kit maximum passes and 5 nm more is over it} -body {
    yg::caparray::check [dict merge $base [list w $maximum]]
    yg::caparray::check [dict merge $base [list w $above]]
} -returnCodes error -match glob -result "parameter w: $above um is over the kit maximum of $maximum um"

test check-l-maximum {l at the kit maximum passes and 5 nm more is over it} -body {
    yg::caparray::check [dict merge $base [list l $maximum]]
    yg::caparray::check [dict merge $base [list l $above]]
} -returnCodes error -match glob -result "parameter l: $above um is over the kit maximum of $maximum um"

test check-off-grid {w 6.922 is off the 5 nm grid} -body {
    yg::caparray::check [dict merge $base {w 6.922}]
} -returnCodes error -match glob -result {parameter w: 6.922 um is off the 0.005 um grid}

test check-l-off-grid {l 6.921 is off the 5 nm grid} -body {
    yg::caparray::check [dict merge $base {l 6.921}]
} -returnCodes error -match glob -result {parameter l: 6.921 um is off the 0.005 um grid}

test check-size-text {a side that is no number is refused} -body {
    yg::caparray::check [dict merge $base {w wide}]
} -returnCodes error -match glob -result {parameter w: 'wide' is not a length in um}

test check-kit {an unknown kit is refused} -body {
    yg::caparray::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-unknown {an unknown parameter is refused} -body {
    yg::caparray::check [dict merge $base {ratio 8}]
} -returnCodes error -match glob -result {parameter ratio: unknown parameter*}

test check-name {a name that is no cell name is refused} -body {
    yg::caparray::check [dict merge $base {name 9caps}]
} -returnCodes error -match glob -result {parameter name: *}

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory refused]
    set written {}
    foreach bad [list {units1 1.5} {units2 4 units1 6} {units1 3} {units2 18} [list w $below] [list l $below] \
            [list w $above] {w 6.922} {kit nokit} {name ""}] {
        set code [catch {yg::caparray [dict merge $base $bad [list outdir $out]]} message]
        lappend written $code[string match {parameter *} $message][llength [glob -nocomplain -directory $out -types f */* *]]
    }
    set written
} -cleanup {
    removeDirectory refused
} -result {110 110 110 110 110 110 110 110 110 110}

test netlist-units {the netlist repeats units, top plate first, and carries no m=} -body {
    set text [yg::caparray::netlist [yg::caparray::check $base]]
    set device [literal "[dict get $facts mim] [yg::draw::size $facts $side $side]"]
    list [regexp -all -line "^XC2_\\d+ C2 VSS $device\$" $text] [regexp -all -line "^XC1_\\d+ C1 VSS $device\$" $text] \
        [regexp -all -nocase {\sm=} $text] [regexp {\.subckt yg_caparray_t C2 C1 VSS\n} $text]
} -result {16 2 0 1}

test wiring-kit {the top-plate wiring takes the kit's sizes in internal units} -body {
    set wiring [yg::caparray::wiring $facts]
    set sizes [list [dict get $wiring line_width] [dict get $wiring line_gap] [expr {2 * [dict get $wiring stub_half]}] \
        [dict get $wiring outer_margin]]
    set expected [lmap key {mim_line_width mim_line_space mim_stub_width mim_margin} {
        expr {int(round([dict get $facts $key] / 0.005))}
    }]
    expr {$sizes eq $expected}
} -result 1

test wiring-stub-off-grid {a stub 1.64 um wide passes and one 1.645 um wide has no half on the grid} -body {
    yg::caparray::wiring [dict merge $facts {mim_stub_width 1.64}]
    yg::caparray::wiring [dict merge $facts {mim_stub_width 1.645}]
} -returnCodes error -result {length 0.8225 um is off the 0.005 um grid}

test wiring-missing {a kit without the top-plate line width is refused} -body {
    yg::caparray::wiring [dict remove $facts mim_line_width]
} -returnCodes error -match glob -result {key "mim_line_width" not known in dictionary}

test unit-geometry {a unit's plate, contact and bottom plate are read in the kit's layers} -body {
    set geometry [yg::caparray::unit_geometry $facts [unit_mag $facts unit_whole]]
    list [dict get $geometry plate] [dict get $geometry contact] [dict get $geometry bottom] [dict get $geometry capm]
} -cleanup {
    removeFile unit_whole.mag
} -result {{-1025 -777 529 777} {857 -881 1185 881} {-1185 -937 1045 937} {-1065 -817 569 777}}

test unit-no-via {a unit without the via to its bottom plate is refused} -body {
    yg::caparray::unit_geometry $facts [unit_mag $facts unit_novia [dict get $facts layer_via3]]
} -cleanup {
    removeFile unit_novia.mag
} -returnCodes error -match glob -result "unit cell * holds no [dict get $facts layer_via3]"

test unit-no-bottom {a unit without its bottom plate is refused} -body {
    yg::caparray::unit_geometry $facts [unit_mag $facts unit_nobottom [dict get $facts layer_m3]]
} -cleanup {
    removeFile unit_nobottom.mag
} -returnCodes error -match glob -result "unit cell * holds no [dict get $facts layer_m3]"

test unit-no-contact {a unit whose top metal lies all on its plate has no bottom-plate contact} -body {
    yg::caparray::unit_geometry $facts [unit_mag $facts unit_nocontact contact]
} -cleanup {
    removeFile unit_nocontact.mag
} -returnCodes error -match glob -result {unit cell * has no bottom-plate contact beside its plate}

test count-ratio {the count gives areas, perimeters and a ratio of 2} -body {
    lassign [mim_count tests/cases/caparray_count_two.mag A B] status output
    list $status [printed $output A_area_um2] [printed $output A_perimeter_um] [printed $output B_area_um2] \
        [printed $output B_perimeter_um] [printed $output B_c_ff] [printed $output ratio]
} -result {0 200.0000 80.0000 100.0000 40.0000 206.0450 2.000000}

test count-order {naming the nets the other way round gives the inverse ratio} -body {
    lassign [mim_count tests/cases/caparray_count_two.mag B A] status output
    list $status [printed $output ratio]
} -result {0 0.500000}

test count-rect-order {rects in another order and split otherwise give the same count} -body {
    lassign [mim_count tests/cases/caparray_count_reversed.mag A B] status output
    list $status [printed $output A_area_um2] [printed $output B_perimeter_um] [printed $output ratio]
} -result {0 200.0000 40.0000 2.000000}

test count-hierarchy {plates in subcells, one turned by 90 degrees, are counted} -body {
    lassign [mim_count tests/cases/caparray_count_top.mag P Q] status output
    list $status [printed $output P_area_um2] [printed $output Q_perimeter_um] [printed $output ratio]
} -result {0 200.0000 40.0000 2.000000}

test count-within-limit {2 against an expected 2.02 passes within 1 % and fails within 0.99 %} -body {
    lassign [mim_count -expect 2.02 -within 1 tests/cases/caparray_count_two.mag A B] pass_status
    lassign [mim_count -expect 2.02 -within 0.99 tests/cases/caparray_count_two.mag A B] fail_status output
    list $pass_status $fail_status [string match {*FAIL, A/B is 2.000000, 0.9901 % from 2.02*} $output]
} -result {0 1 1}

test count-swapped {the inverse ratio fails against the expected one} -body {
    lassign [mim_count -expect 2 -within 1 tests/cases/caparray_count_two.mag B A] status output
    list $status [string match {*FAIL*} $output]
} -result {1 1}

test count-missing {a missing .mag fails} -body {
    lassign [mim_count tests/cases/caparray_count_absent.mag A B] status output
    list $status [string match {*is missing or unreadable*} $output]
} -result {1 1}

test count-garbled {a rect line with three numbers fails and names the line} -body {
    lassign [mim_count tests/cases/caparray_count_garbled.mag A B] status output
    list $status [string match {*caparray_count_garbled.mag:11: unparsed line*} $output]
} -result {1 1}

test count-truncated {a .mag without its end line fails} -body {
    lassign [mim_count tests/cases/caparray_count_truncated.mag A B] status output
    list $status [string match {*truncated*} $output]
} -result {1 1}

test count-missing-subcell {a use of a cell with no file fails} -body {
    lassign [mim_count tests/cases/caparray_count_orphan.mag P Q] status output
    list $status [string match {*caparray_count_nothing.mag is missing*} $output]
} -result {1 1}

test count-shorted {two port labels on one net fail} -body {
    lassign [mim_count tests/cases/caparray_count_shorted.mag A B] status output
    list $status [string match {*labels A and B name one net*} $output]
} -result {1 1}

test count-unknown-net {a net without a plate fails} -body {
    lassign [mim_count tests/cases/caparray_count_two.mag A VSS] status output
    list $status [string match {*net VSS has no MIM plate*} $output]
} -result {1 1}

test count-options {-expect without -within fails} -body {
    lassign [mim_count -expect 2 tests/cases/caparray_count_two.mag A B] status output
    list $status [string match {*go together*} $output]
} -result {1 1}

# Draw the array at the sensor's sizes and at the kit minimum in Magic
set drawn [makeDirectory drawn]
lassign [draw_cells $drawn [list \
    yg::caparray [list name yg_caparray_16x2 units2 16 units1 2 w $side l $side] \
    yg::caparray [list name yg_caparray_min units2 4 units1 2 w $minimum l $minimum] \
] drc] rc drawlog
puts "caparray.test: Magic drew the sensor's and the smallest array (status $rc)"
set mag [file join $drawn mag yg_caparray_16x2.mag]

test layout-drawn {Magic draws both arrays and exits 0} -body {
    set rc
} -result 0

test layout-drc {Magic finds no DRC error in either array} -body {
    list [drc_count $drawlog yg_caparray_16x2 $magic_skipped] [drc_count $drawlog yg_caparray_min $magic_skipped]
} -result {0 0}

test drc-count-skipped {a skipped rule's errors are taken off the total and others are kept} -body {
    set log "draw: c drc 7\ndraw: c drc_why Spacing < 1 (M1.b) (3) {0 0 1 1}\ndraw: c drc_why Far (X.e) (4) {1 1 2 2}"
    list [drc_count $log c {}] [drc_count $log c X.e] [drc_count $log c M1.b] [drc_count $log c {M1.b X.e}]
} -result {7 3 4 0}

test layout-counts {the written layout holds 16 C2, 2 C1 and 26 dummy units} -body {
    set placed [placements $mag]
    list [lindex [mean_of $placed C2] 2] [lindex [mean_of $placed C1] 2] [lindex [mean_of $placed DUM] 2]
} -result {16 2 26}

test layout-centroid {in the written layout C2 and C1 units share one centroid} -body {
    set placed [placements $mag]
    lassign [mean_of $placed C2] x2 y2
    lassign [mean_of $placed C1] x1 y1
    expr {abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) < 1e-6}
} -result 1

test layout-dummy-ring {in the written layout every unit on the outline is a dummy} -body {
    outline_devices [placements $mag]
} -result {11 4 {}}

test layout-ports {the ports are labelled on metal in the order of the .subckt line} -body {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    regexp -all -inline {rlabel (metal\d) [-\d ]+ (\S+)\nport (\d+)} $text
} -match glob -result [string map [list M4 [dict get $facts layer_m4] M3 [dict get $facts layer_m3]] \
    {*M4 C2 1* *M4 C1 2* *M3 VSS 3*}]

test layout-count {the MIM count of the written layout gives 16 and 2 plates and a ratio of 8} -body {
    lassign [mim_count -kit $kit -expect 8 -within 0.01 $mag C2 C1] status output
    list $status [regexp -line {net C2: 16 plates} $output] [regexp -line {net C1: 2 plates} $output] \
        [printed $output ratio]
} -result {0 1 1 8.000000}

test layout-netlist-written {the netlist is written beside the layout} -body {
    file exists [file join $drawn spice yg_caparray_16x2.spice]
} -result 1

removeDirectory drawn
cleanupTests
