# Pair placement tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen array.tcl]
source [file join $root tcl yarrowgen pair.tcl]

# Read the kit of this run, its minimum sizes and the sizes just under them
set kit [test_kit]
set facts [yg::kit::load_layout $kit]
set wmin [dict get $facts mos_wmin]
set lmin [dict get $facts mos_lmin]
set wunder [format %.3f [expr {$wmin - 0.005}]]
set lunder [format %.3f [expr {$lmin - 0.005}]]
set base [list kit $kit name yg_pair_t ratio 10 units1 1 w 4 l 1 cascode 1 cascode_units 2]

# Return the rows planned for a parameter dict
proc rows_of {params} {
    return [yg::pair::plan [yg::pair::check $params]]
}

test plan-centroid-1x10 {M1 and M2 unit centroids coincide at 1:10} -body {
    set rows [rows_of $base]
    lassign [yg::array::centroid $rows M1] x1 y1 n1
    lassign [yg::array::centroid $rows M2] x2 y2 n2
    list [expr {$x1 == $x2 && $y1 == $y2}] $n1 $n2
} -result {1 1 10}

test plan-centroid-1x1 {a 1:1 pair of two units a side keeps one centroid} -body {
    set rows [rows_of [dict merge $base {ratio 1 units1 2}]]
    lassign [yg::array::centroid $rows M1] x1 y1 n1
    lassign [yg::array::centroid $rows M2] x2 y2 n2
    list [expr {$x1 == $x2 && $y1 == $y2}] $n1 $n2
} -result {1 2 2}

test plan-centroid-cascode {cascode devices of two units each share one centroid} -body {
    set rows [rows_of $base]
    lassign [yg::array::centroid $rows M1C] x1 y1 n1
    lassign [yg::array::centroid $rows M2C] x2 y2 n2
    list [expr {$x1 == $x2 && $y1 == $y2}] $n1 $n2
} -result {1 2 2}

test plan-cascode-odd {three cascode units a side stay equal in count and one slot apart at most} -body {
    set rows [rows_of [dict merge $base {cascode_units 3}]]
    lassign [yg::array::centroid $rows M1C] x1 - n1
    lassign [yg::array::centroid $rows M2C] x2 - n2
    list $n1 $n2 [expr {abs($x1 - $x2) <= 1.0}]
} -result {3 3 1}

test plan-cascode-ratio10 {at 1:10 the cascode row repeats the pair row, so M1C and M2C share one centroid} -body {
    set rows [rows_of [dict merge $base {cascode_units 1 cascode_ratio 10}]]
    lassign [yg::array::centroid $rows M1C] x1 y1 n1
    lassign [yg::array::centroid $rows M2C] x2 y2 n2
    lassign [yg::array::centroid $rows M1] x0
    set pair [string map {M1 C M2 C} [dict get [lindex $rows 1] slots]]
    set cascode [string map {M1C C M2C C} [dict get [lindex $rows 2] slots]]
    list [expr {$x1 == $x2 && $y1 == $y2}] [expr {$x1 == $x0}] $n1 $n2 [expr {$pair eq $cascode}]
} -result {1 1 1 10 1}

test plan-cascode-ratio-other {at 1:4 and at 2 units of 1:2 M1C and M2C keep one centroid} -body {
    set result {}
    foreach extra {{cascode_units 1 cascode_ratio 4} {cascode_units 2 cascode_ratio 2}} {
        set rows [rows_of [dict merge $base $extra]]
        lassign [yg::array::centroid $rows M1C] x1 y1 n1
        lassign [yg::array::centroid $rows M2C] x2 y2 n2
        set slots [dict get [lindex $rows 2] slots]
        lappend result [list [expr {$x1 == $x2 && $y1 == $y2}] $n1 $n2 [lindex $slots 0] [lindex $slots end]]
    }
    set result
} -result {{1 1 4 DUM DUM} {1 2 4 DUM DUM}}

test plan-cascode-ratio1 {cascode_ratio 1 leaves the cascode row as it was} -body {
    expr {[rows_of $base] eq [rows_of [dict merge $base {cascode_ratio 1}]]}
} -result 1

test plan-dummy-edges {dummies fill all four edges, with and without cascodes} -body {
    list [edges_are_dummies [rows_of $base]] [edges_are_dummies [rows_of [dict merge $base {cascode 0}]]]
} -result {1 1}

test plan-ratio-counts {unit counts follow 1:N for N = 2, 4, 10 and 12} -body {
    set counts {}
    foreach ratio {2 4 10 12} {
        set rows [rows_of [dict merge $base [list ratio $ratio cascode_units 1]]]
        lappend counts [expr {[lindex [yg::array::centroid $rows M2] 2] / [lindex [yg::array::centroid $rows M1] 2]}]
    }
    set counts
} -result {2 4 10 12}

test check-ratio-limit {ratio 1 passes with two units and 0.999 is refused} -body {
    yg::pair::check [dict merge $base {ratio 1 units1 2}]
    yg::pair::check [dict merge $base {ratio 0.999 units1 2}]
} -returnCodes error -match glob -result {parameter ratio: 0.999 is below 1}

test check-units-fraction {a unit count of 1.5 is refused} -body {
    yg::pair::check [dict merge $base {units1 1.5}]
} -returnCodes error -match glob -result {parameter units1: *}

test check-ratio-fraction {a ratio that gives a fraction of a unit is refused} -body {
    yg::pair::check [dict merge $base {ratio 2.5}]
} -returnCodes error -match glob -result {parameter ratio: *not a whole unit count}

test check-w-minimum "w $wmin passes and w $wunder is refused" -body {
    yg::pair::check [dict merge $base [list w $wmin]]
    yg::pair::check [dict merge $base [list w $wunder]]
} -returnCodes error -match glob -result "parameter w: $wunder um is under the kit minimum*"

test check-l-minimum "l $lmin passes and l $lunder is refused" -body {
    yg::pair::check [dict merge $base [list l $lmin]]
    yg::pair::check [dict merge $base [list l $lunder]]
} -returnCodes error -match glob -result "parameter l: $lunder um is under the kit minimum*"

test check-off-grid {w 4.002 is off the 5 nm grid} -body {
    yg::pair::check [dict merge $base {w 4.002}]
} -returnCodes error -match glob -result {parameter w: 4.002 um is off the*grid}

test check-kit {an unknown kit is refused} -body {
    yg::pair::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-body {a body per device is refused with interleaved units} -body {
    yg::pair::check [dict merge $base {body source}]
} -returnCodes error -match glob -result {parameter body: *}

test check-cascode-fit {two cascode units a side don't fit beside a 1:2 pair} -body {
    yg::pair::check [dict merge $base {ratio 2}]
    rows_of [dict merge $base {ratio 2}]
} -returnCodes error -match glob -result {parameter cascode_units: 2 units a side don't fit*}

test check-odd-m2 {an odd M2 unit count is refused} -body {
    yg::pair::check [dict merge $base {ratio 3}]
} -returnCodes error -match glob -result {parameter ratio: M2 would have 3 units*}

test check-cascode-ratio-odd {an odd M2C unit count is refused, naming cascode_ratio} -body {
    yg::pair::check [dict merge $base {cascode_units 1 cascode_ratio 3}]
} -returnCodes error -match glob -result {parameter cascode_ratio: M2C would have 3 units, an odd count*}

test check-cascode-ratio-wide {a cascode row wider than the pair row is refused, naming cascode_ratio} -body {
    yg::pair::check [dict merge $base {cascode_units 1 cascode_ratio 10}]
    yg::pair::check [dict merge $base {cascode_units 2 cascode_ratio 10}]
} -returnCodes error -match glob -result {parameter cascode_ratio: M1C and M2C would fill 22 slots, more than the pair row's 11}

test check-cascode-ratio-garbled {a cascode ratio of 0, 1.5 or ten is refused} -body {
    set messages {}
    foreach bad {0 1.5 ten} {
        catch {yg::pair::check [dict merge $base [list cascode_ratio $bad]]} message
        lappend messages [string match {parameter cascode_ratio: * is not a whole number of 1 or more} $message]
    }
    set messages
} -result {1 1 1}

# Read the kit's longest unit and the lengths just past the limits for the cascodes
set lmax [dict get $facts mos_lmax]
set lover [format %.3f [expr {$lmax + 0.005}]]

test cascode-size-default {cascode_w and cascode_l default to the pair's w and l, and give the same netlist when equal} -body {
    set p [yg::pair::check $base]
    set same [yg::pair::check [dict merge $base {cascode_w 4.0 cascode_l 1}]]
    list [dict get $p cascode_w] [dict get $p cascode_l] \
        [expr {[yg::pair::netlist $p] eq [yg::pair::netlist $same]}] \
        [expr {[yg::array::netlist [yg::array::check [dict remove [yg::pair::spec $p] sizes]]] eq [yg::pair::netlist $p]}]
} -result {4 1 1 1}

test cascode-size-netlist {M1C and M2C are written at the cascode size and M1 and M2 at the pair's} -body {
    set p [yg::pair::check [dict merge $base {cascode_units 1 cascode_ratio 10 cascode_w 0.5 cascode_l 8}]]
    set text [yg::pair::netlist $p]
    set result {}
    foreach device {M1 M2 M1C M2C} {
        set lines [regexp -all -inline -line "^X${device}_\\d+ .*\$" $text]
        lappend result [llength $lines] [lsort -unique [lmap line $lines {
            regexp {w=(\S+) l=(\S+)$} $line -> w l
            list [length_um $w] [length_um $l]
        }]]
    }
    set result
} -result {1 {{4 1}} 10 {{4 1}} 1 {{0.5 8}} 10 {{0.5 8}}}

test cascode-size-rows {the cascode row and the dummy row above it are at the cascode size} -body {
    set p [yg::pair::check [dict merge $base {cascode_w 0.5 cascode_l 8}]]
    dict get [yg::array::check [yg::pair::spec $p]] row_size
} -result {{4 1} {4 1} {0.5 8} {0.5 8}}

test check-cascode-w-minimum "cascode_w $wmin passes and $wunder is refused" -body {
    yg::pair::check [dict merge $base [list cascode_w $wmin]]
    yg::pair::check [dict merge $base [list cascode_w $wunder]]
} -returnCodes error -result "parameter cascode_w: $wunder um is under the kit minimum of $wmin um"

test check-cascode-l-minimum "cascode_l $lmin passes and $lunder is refused" -body {
    yg::pair::check [dict merge $base [list cascode_l $lmin]]
    yg::pair::check [dict merge $base [list cascode_l $lunder]]
} -returnCodes error -result "parameter cascode_l: $lunder um is under the kit minimum of $lmin um"

test check-cascode-l-maximum "cascode_l $lmax passes and $lover is refused" -body {
    yg::pair::check [dict merge $base [list cascode_l $lmax]]
    yg::pair::check [dict merge $base [list cascode_l $lover]]
} -returnCodes error -result "parameter cascode_l: $lover um is over the kit maximum of $lmax um"

test check-cascode-off-grid {a cascode_w or cascode_l off the 5 nm grid is refused, naming it} -body {
    lmap bad {{cascode_w 0.502} {cascode_l 8.503}} {
        catch {yg::pair::check [dict merge $base $bad]} message
        set message
    }
} -match glob -result {{parameter cascode_w: 0.502 um is off the*grid} {parameter cascode_l: 8.503 um is off the*grid}}

test check-cascode-garbled {a cascode_w or cascode_l that is no length is refused, naming it} -body {
    lmap bad {{cascode_w wide} {cascode_l 8um}} {
        catch {yg::pair::check [dict merge $base $bad]} message
        set message
    }
} -result {{parameter cascode_w: 'wide' is not a length in um} {parameter cascode_l: '8um' is not a length in um}}

test check-cascode-size-without-cascode {a cascode size of its own is refused when the pair has no cascodes} -body {
    yg::pair::check [dict merge $base {cascode 0 cascode_w 4 cascode_l 1}]
    yg::pair::check [dict merge $base {cascode 0 cascode_l 8}]
} -returnCodes error -result {parameter cascode_l: a pair without cascodes (cascode 0) has no cascode size of its own}

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory refused]
    set written {}
    foreach bad [list {ratio 0.5} {units1 1.5} [list w $wunder] [list l $lunder] {w 4.001} {kit nokit} {body source} \
            {ratio 3} {cascode_units 1 cascode_ratio 3} {cascode_units 2 cascode_ratio 10} {cascode_ratio 0} \
            [list cascode_w $wunder] [list cascode_l $lover] {cascode_w 0.502}] {
        catch {yg::pair [dict merge $base $bad [list outdir $out]]}
        lappend written [llength [glob -nocomplain -directory $out -types f */* *]]
    }
    set written
} -cleanup {
    removeDirectory refused
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0}

test netlist-no-m {the netlist repeats units and carries no m=} -body {
    set text [yg::pair::netlist [yg::pair::check $base]]
    list [regexp -all {\nXM2_\d+ X2 G S2 VSS} $text] [regexp -all {\nXM1_\d+ X1 G VSS VSS} $text] \
        [regexp -all -nocase {\sm=} $text]
} -result {10 1 0}

test netlist-cascode-ratio {at cascode_ratio 10 the netlist repeats M2C ten times beside one M1C} -body {
    set p [yg::pair::check [dict merge $base {cascode_units 1 cascode_ratio 10}]]
    set text [yg::pair::netlist $p]
    list [regexp -all {\nXM1C_\d+ D1 CG X1 VSS} $text] [regexp -all {\nXM2C_\d+ D2 CG X2 VSS} $text] \
        [regexp -all -nocase {\sm=} $text] [lindex [regexp -line -inline {^\.subckt .*$} $text] 0]
} -result {1 10 0 {.subckt yg_pair_t D1 D2 X1 X2 G CG S2 VSS}}

test plan-netlist-agree {plan and netlist hold the same unit counts at cascode_ratio 10} -body {
    set p [yg::pair::check [dict merge $base {cascode_units 1 cascode_ratio 10}]]
    set rows [yg::pair::plan $p]
    set text [yg::pair::netlist $p]
    set result {}
    foreach device {M1 M2 M1C M2C} {
        lappend result [expr {[lindex [yg::array::centroid $rows $device] 2] == [regexp -all "\nX${device}_\\d+ " $text]}]
    }
    set result
} -result {1 1 1 1}

test refused-oversize {the review's pair of 1000 units a side is refused at once and writes nothing} -body {
    set out [makeDirectory oversize]
    set started [clock milliseconds]
    set rc [catch {yg::pair [list kit $kit name p5 ratio 10 units1 1000 w 17 l 2 outdir $out]} message]
    list $rc $message [expr {[clock milliseconds] - $started < 2000}] \
        [llength [glob -nocomplain -directory $out -types f */* *]]
} -cleanup {
    removeDirectory oversize
} -result {1 {parameter ratio: M2 would have 10000 units, over the bound of 40} 1 0}

test check-units-bound {40 M2 units pass and 42 are refused} -body {
    yg::pair::check [dict merge $base {ratio 20 units1 2 cascode 0}]
    yg::pair::check [dict merge $base {ratio 21 units1 2 cascode 0}]
} -returnCodes error -result {parameter ratio: M2 would have 42 units, over the bound of 40}

# Draw three pairs in Magic for the layout tests: cascodes of two units a side, 1:10 cascodes as
# the sensor has, and 1:10 cascodes narrow and long at a size of their own (2/10 um on SKY130,
# 0.4/8.5 um on SG13G2, within each kit's lengths)
set sensor_like {ratio 10 w 4 l 1 cascode 1 cascode_units 2}
set cascode_size [dict get {sky130 {cascode_w 2 cascode_l 10} sg13g2 {cascode_w 0.4 cascode_l 8.5}} $kit]
set drawn [makeDirectory drawn]
lassign [draw_cells $drawn [list \
    yg::pair [dict merge $sensor_like {name yg_pair_test}] \
    yg::pair [dict merge $sensor_like {name yg_pair_ratio cascode_units 1 cascode_ratio 10}] \
    yg::pair [dict merge $sensor_like {name yg_pair_casc cascode_units 1 cascode_ratio 10} $cascode_size]] \
    {drc extract}] rc drawlog
puts "pair.test: Magic drew the test pairs (status $rc)"

test layout-drawn {Magic draws the three test pairs and exits 0} -body {
    set rc
} -result 0

test layout-drc {the three test pairs are clean under Magic's full rules} -body {
    lmap cell {yg_pair_test yg_pair_ratio yg_pair_casc} {reported $drawlog $cell drc}
} -result {0 0 0}

test layout-casc-devices {the extracted pair with its own cascode size holds the written devices, and dummies at each row's size} -body {
    set extracted [device_rows [read_text [file join $drawn yg_pair_casc.extracted.spice]]]
    set written [device_rows [read_text [file join $drawn spice yg_pair_casc.spice]]]
    set model [dict get $facts nmos]
    set devices [lsearch -all -inline -not -regexp $extracted "^[list $model] \\{VSS VSS\\} VSS VSS "]
    set cascode [list [dict get $cascode_size cascode_w] [dict get $cascode_size cascode_l]]
    set dummies [list [list $model {VSS VSS} VSS VSS 4 1] [list $model {VSS VSS} VSS VSS {*}$cascode]]
    list [expr {$devices eq $written}] [llength $written] \
        [lmap dummy $dummies {llength [lsearch -all -exact $extracted $dummy]}] \
        [llength [lsearch -all -index 4 $written [lindex $cascode 0]]]
} -result {1 22 {15 15} 11}

test layout-casc-bands {each of the three inner tap bands of the pair with its own cascode size has contacts at most 12 um apart} -body {
    set gaps [band_gaps [yg::draw::read_rects [file join $drawn mag yg_pair_casc.mag]] \
        [list [dict get $facts layer_ptap]] [list [dict get $facts layer_ptapc]]]
    list [llength $gaps] [bands_tied $gaps]
} -result {3 1}

test layout-casc-centroid {in the pair with its own cascode size M1C over M2C shares one centroid, on the pair's axis} -body {
    set placed [placements [file join $drawn mag yg_pair_casc.mag]]
    lassign [mean_of $placed M1C] x1 y1 n1
    lassign [mean_of $placed M2C] x2 y2 n2
    lassign [mean_of $placed M1] x0
    list [expr {abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) < 1e-6}] [expr {abs($x1 - $x0) <= 1}] $n1 $n2
} -result {1 1 1 10}

test layout-bands {each of the three inner tap bands of both pairs has contacts at most 12 um apart} -body {
    lmap cell {yg_pair_test yg_pair_ratio} {
        set gaps [band_gaps [yg::draw::read_rects [file join $drawn mag $cell.mag]] \
            [list [dict get $facts layer_ptap]] [list [dict get $facts layer_ptapc]]]
        list [llength $gaps] [bands_tied $gaps]
    }
} -result {{3 1} {3 1}}

test layout-centroid {in the written layout M1 and M2 units share one centroid} -body {
    set placed [placements [file join $drawn mag yg_pair_test.mag]]
    lassign [mean_of $placed M1] x1 y1 n1
    lassign [mean_of $placed M2] x2 y2 n2
    list [expr {abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) < 1e-6}] $n1 $n2
} -result {1 1 10}

test layout-cascode-centroid {in the written layout the cascode units share one centroid} -body {
    set placed [placements [file join $drawn mag yg_pair_test.mag]]
    lassign [mean_of $placed M1C] x1 y1 n1
    lassign [mean_of $placed M2C] x2 y2 n2
    list [expr {abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) < 1e-6}] $n1 $n2
} -result {1 2 2}

test layout-dummy-edges {in the written layout every unit on the outline is a dummy} -body {
    outline_devices [placements [file join $drawn mag yg_pair_test.mag]]
} -result {13 4 {}}

test layout-netlist-written {the netlist is written beside the layout} -body {
    file exists [file join $drawn spice yg_pair_test.spice]
} -result 1

test layout-ratio-centroid {in the written layout M1C over M2C shares one centroid, on the pair's axis} -body {
    set placed [placements [file join $drawn mag yg_pair_ratio.mag]]
    lassign [mean_of $placed M1C] x1 y1 n1
    lassign [mean_of $placed M2C] x2 y2 n2
    lassign [mean_of $placed M1] x0
    list [expr {abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) < 1e-6}] [expr {abs($x1 - $x0) < 1e-6}] $n1 $n2
} -result {1 1 1 10}

test layout-ratio-netlist {the written netlist holds one M1C and ten M2C} -body {
    set text [read_text [file join $drawn spice yg_pair_ratio.spice]]
    list [regexp -all -line {^XM1C_\d+ } $text] [regexp -all -line {^XM2C_\d+ } $text]
} -result {1 10}

test layout-ports {ports are labelled on metal in the order of the .subckt line} -body {
    set labels [labels_of [file join $drawn mag yg_pair_ratio.mag]]
    set ports [lsort -integer -index 2 [lsearch -all -inline -not -index 2 $labels 0]]
    lmap label $ports {lindex $label 0}
} -result {D1 D2 X1 X2 G CG S2 VSS}

removeDirectory drawn
cleanupTests
