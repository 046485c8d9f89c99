# Mirror arrangement, parameter and bench tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen array.tcl]
source [file join $root tcl yarrowgen mirror.tcl]

# Read the kit of this run, its size limits and the sizes just past them
set kit [test_kit]
set facts [yg::kit::load_layout $kit]
set wmin [dict get $facts mos_wmin]
set lmin [dict get $facts mos_lmin]
set lmax [dict get $facts mos_lmax]
set wunder [format %.3f [expr {$wmin - 0.005}]]
set lunder [format %.3f [expr {$lmin - 0.005}]]
set lover [format %.3f [expr {$lmax + 0.005}]]
set base [list kit $kit name yg_mirror_t type p ratio 1 units_in 2 w 8 l 4 cascode 1 cascode_units 2]

# Return the rows planned for a parameter dict
proc rows_of {params} {
    return [yg::mirror::plan [yg::mirror::check $params]]
}

# Return the slots of each row
proc slots_of {params} {
    return [lmap row [rows_of $params] {dict get $row slots}]
}

# Count the slots of a device over all rows
proc count_of {rows device} {
    set count 0
    foreach row $rows {
        foreach slot [dict get $row slots] {
            if {$slot eq $device} {
                incr count
            }
        }
    }
    return $count
}

# Tell whether every row starts and ends with a given number of dummies and has none inside
proc dummies_at_ends {rows dummies} {
    foreach row $rows {
        set slots [dict get $row slots]
        set ends [lrepeat $dummies DUM]
        if {[lrange $slots 0 $dummies-1] ne $ends || [lrange $slots end-[expr {$dummies - 1}] end] ne $ends} {
            return 0
        }
        if {"DUM" in [lrange $slots $dummies end-$dummies]} {
            return 0
        }
    }
    return 1
}

# Return the rows of a written layout, bottom first, each a list of {device x} left to right
proc layout_rows {placed} {
    set rows {}
    foreach unit [lsort -integer -index 1 $placed] {
        lassign $unit id x y
        dict lappend rows $y [list [regsub {_\d+$} $id {}] $x]
    }
    return [lmap y [lsort -integer [dict keys $rows]] {dict get $rows $y}]
}

# Tell whether two devices share one centroid in a written layout
proc shared_centroid {placed a b} {
    lassign [mean_of $placed $a] xa ya
    lassign [mean_of $placed $b] xb yb
    return [expr {abs($xa - $xb) < 1e-6 && abs($ya - $yb) < 1e-6}]
}

test spread-sensor {two units a side interdigitate as A B B A} -body {
    yg::array::spread 2 2 A B
} -result {A B B A}

test spread-even {two units among eight spread evenly and mirror-symmetric} -body {
    yg::array::spread 2 8 A B
} -result {B B A B B B B A B B}

test spread-odd-one {one unit among four sits in the middle} -body {
    yg::array::spread 1 4 A B
} -result {B B A B B}

test spread-odd-odd {one unit and three units put one of each in the middle} -body {
    yg::array::spread 1 3 A B
} -result {B A B B}

test plan-sensor {the sensor mirror plans A B B A rows with a dummy at each end} -body {
    slots_of $base
} -result {{DUM MIN MOUT MOUT MIN DUM} {DUM MINC MOUTC MOUTC MINC DUM}}

test plan-ratio-counts {unit counts follow 1:M for both levels} -body {
    set counts {}
    foreach {ratio units_in cascode_units} {1 2 2 2 1 2 3 2 1 4 1 1 10 1 3} {
        set rows [rows_of [dict merge $base [list ratio $ratio units_in $units_in cascode_units $cascode_units]]]
        lappend counts [expr {[count_of $rows MOUT] == $ratio * [count_of $rows MIN]
            && [count_of $rows MIN] == $units_in
            && [count_of $rows MOUTC] == $ratio * [count_of $rows MINC]
            && [count_of $rows MINC] == $cascode_units}]
    }
    set counts
} -result {1 1 1 1 1}

test plan-centroid-claimed {centroids coincide wherever common centroid is claimed} -body {
    set result {}
    foreach {ratio units_in cascode_units} {1 2 2 2 1 2 4 1 1 10 1 3 3 2 2} {
        set rows [rows_of [dict merge $base [list ratio $ratio units_in $units_in cascode_units $cascode_units]]]
        lassign [yg::array::centroid $rows MIN] x1 y1
        lassign [yg::array::centroid $rows MOUT] x2 y2
        lassign [yg::array::centroid $rows MINC] x3 y3
        lassign [yg::array::centroid $rows MOUTC] x4 y4
        lappend result [yg::mirror::common_centroid $rows] \
            [expr {$x1 == $x2 && $y1 == $y2 && $x3 == $x4 && $y3 == $y4}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test plan-centroid-odd {two odd counts are not claimed, and sit 1/2 + 1/6 slot apart at 1:3} -body {
    set rows [rows_of [dict merge $base {ratio 3 units_in 1 cascode 0}]]
    lassign [yg::array::centroid $rows MIN] x1
    lassign [yg::array::centroid $rows MOUT] x2
    list [yg::mirror::common_centroid $rows] [format %.4f [expr {abs($x1 - $x2)}]] \
        [yg::mirror::common_centroid [rows_of [dict merge $base {units_in 1 cascode 0}]]]
} -result {0 0.6667 0}

test plan-centroid-cascode-odd {an odd cascode pair alone withdraws the claim} -body {
    yg::mirror::common_centroid [rows_of [dict merge $base {ratio 3 units_in 2 cascode_units 1}]]
} -result 0

test plan-dummy-ends {every row ends in dummies on both sides, one or two deep, and none inside} -body {
    list [dummies_at_ends [rows_of $base] 1] \
        [dummies_at_ends [rows_of [dict merge $base {dummies 2 ratio 4 units_in 1 cascode_units 1}]] 2] \
        [dummies_at_ends [rows_of [dict merge $base {cascode 0 ratio 3 units_in 1}]] 1]
} -result {1 1 1}

test plan-symmetric {every row reads the same backwards, save the middle pair of two odd counts} -body {
    set result {}
    foreach {ratio units_in cascode_units} {1 2 2 2 1 2 4 1 1 3 1 1} {
        foreach slots [slots_of [dict merge $base [list ratio $ratio units_in $units_in cascode_units $cascode_units]]] {
            set middle [expr {[llength $slots] / 2}]
            set odd_pair [expr {[llength $slots] % 2 == 0 && [lindex $slots $middle-1] ne [lindex $slots $middle]}]
            if {[lreverse $slots] eq $slots} {
                lappend result mirrored
            } elseif {$odd_pair && [lreplace [lreverse $slots] $middle-1 $middle {*}[lrange $slots $middle-1 $middle]] eq $slots} {
                lappend result middle_pair
            } else {
                lappend result asymmetric
            }
        }
    }
    set result
} -result {mirrored mirrored mirrored mirrored mirrored mirrored middle_pair middle_pair}

test check-ratio-limit {ratio 1 passes and 0.999 is refused} -body {
    yg::mirror::check [dict merge $base {ratio 1}]
    yg::mirror::check [dict merge $base {ratio 0.999}]
} -returnCodes error -result {parameter ratio: 0.999 is below 1}

test check-ratio-fraction {a ratio of 1.5 is not a whole number} -body {
    yg::mirror::check [dict merge $base {ratio 1.5}]
} -returnCodes error -result {parameter ratio: 1.5 is not a whole number}

test check-ratio-garbled {a ratio that is no number is refused} -body {
    yg::mirror::check [dict merge $base {ratio 1:2}]
} -returnCodes error -result {parameter ratio: '1:2' is not a number}

test check-units-limit {units_in 1 passes and 0 is refused} -body {
    yg::mirror::check [dict merge $base {units_in 1}]
    yg::mirror::check [dict merge $base {units_in 0}]
} -returnCodes error -match glob -result {parameter units_in: '0' is not a whole count*}

test check-units-fraction {a unit count of 1.5 is refused} -body {
    yg::mirror::check [dict merge $base {units_in 1.5}]
} -returnCodes error -match glob -result {parameter units_in: '1.5' *}

test check-cascode-units-limit {cascode_units 1 passes and 0 is refused} -body {
    yg::mirror::check [dict merge $base {cascode_units 1}]
    yg::mirror::check [dict merge $base {cascode_units 0}]
} -returnCodes error -match glob -result {parameter cascode_units: '0' *}

test check-dummies-limit {dummies 1 passes and 0 is refused} -body {
    yg::mirror::check [dict merge $base {dummies 1}]
    yg::mirror::check [dict merge $base {dummies 0}]
} -returnCodes error -match glob -result {parameter dummies: '0' *}

test check-w-minimum "w $wmin passes and $wunder is refused" -body {
    yg::mirror::check [dict merge $base [list w $wmin]]
    yg::mirror::check [dict merge $base [list w $wunder]]
} -returnCodes error -result "parameter w: $wunder um is under the kit minimum of $wmin um"

test check-l-minimum "l $lmin passes and $lunder is refused" -body {
    yg::mirror::check [dict merge $base [list l $lmin]]
    yg::mirror::check [dict merge $base [list l $lunder]]
} -returnCodes error -result "parameter l: $lunder um is under the kit minimum of $lmin um"

test check-l-maximum "l $lmax passes and $lover is refused" -body {
    yg::mirror::check [dict merge $base [list l $lmax]]
    yg::mirror::check [dict merge $base [list l $lover]]
} -returnCodes error -result "parameter l: $lover um is over the kit maximum of $lmax um"

test check-off-grid {w 4.002 is off the 5 nm grid} -body {
    yg::mirror::check [dict merge $base {w 4.002}]
} -returnCodes error -match glob -result {parameter w: 4.002 um is off the*grid}

test check-w-missing {a dict without w is refused} -body {
    yg::mirror::check [dict remove $base w]
} -returnCodes error -result {parameter w: '' is not a length in um}

test check-l-garbled {a length with its unit written in is refused} -body {
    yg::mirror::check [dict merge $base {l 4um}]
} -returnCodes error -result {parameter l: '4um' is not a length in um}

test check-type {a device type other than n or p is refused} -body {
    yg::mirror::check [dict merge $base {type nmos}]
} -returnCodes error -result {parameter type: 'nmos' is neither n nor p}

test check-kit {an unknown kit is refused} -body {
    yg::mirror::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-name {a name that is no cell name is refused} -body {
    yg::mirror::check [dict merge $base {name 1x1}]
} -returnCodes error -result {parameter name: '1x1' is not a cell name}

test check-cascode {cascode 2 is refused} -body {
    yg::mirror::check [dict merge $base {cascode 2}]
} -returnCodes error -result {parameter cascode: '2' is neither 0 nor 1}

test check-unknown {an unknown parameter is refused} -body {
    yg::mirror::check [dict merge $base {m 2}]
} -returnCodes error -result {parameter m: unknown parameter of yg::mirror}

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory refused]
    set written {}
    foreach bad [list {ratio 0.999} {ratio 1.5} {units_in 0} {cascode_units 0} {dummies 0} [list w $wunder] \
            [list l $lunder] [list l $lover] {w 4.002} {w ""} {type x} {kit nokit} {name 1x1} {cascode 2} {m 2}] {
        set rc [catch {yg::mirror [dict merge $base $bad [list outdir $out]]} message]
        lappend written [list $rc [string match "parameter *" $message] \
            [llength [glob -nocomplain -directory $out -types f */* *]]]
    }
    lsort -unique $written
} -cleanup {
    removeDirectory refused
} -result {{1 1 0}}

test netlist-units {the netlist repeats units, wires the wide-swing cascode and carries no m=} -body {
    set text [yg::mirror::netlist [yg::mirror::check [dict merge $base {ratio 3 units_in 1 cascode_units 2}]]]
    list [regexp -all "\nXMIN_\\d+ MID_IN IN VDD VDD [dict get $facts pmos] [yg::draw::size $facts 8 4]" $text] \
        [regexp -all {\nXMOUT_\d+ MID_OUT IN VDD VDD } $text] \
        [regexp -all {\nXMINC_\d+ IN CG MID_IN VDD } $text] \
        [regexp -all {\nXMOUTC_\d+ OUT CG MID_OUT VDD } $text] \
        [regexp -all -nocase {\sm=} $text] [regexp {\n.subckt yg_mirror_t IN OUT CG VDD\n} $text]
} -result {1 3 2 6 0 1}

test netlist-nmos-plain {an NMOS mirror without cascodes is diode-connected at IN and tied to VSS} -body {
    set text [yg::mirror::netlist [yg::mirror::check [dict merge $base {type n cascode 0 ratio 2}]]]
    list [regexp -all "\nXMIN_\\d+ IN IN VSS VSS [dict get $facts nmos] " $text] \
        [regexp -all {\nXMOUT_\d+ OUT IN VSS VSS } $text] [regexp {\n.subckt yg_mirror_t IN OUT VSS\n} $text]
} -result {2 4 1}

test ports-order {ports follow the type and the cascode option} -body {
    list [yg::mirror::ports [yg::mirror::check $base]] \
        [yg::mirror::ports [yg::mirror::check [dict merge $base {type n cascode 0}]]]
} -result {{IN OUT CG VDD} {IN OUT VSS}}

test outside-plan {with the input outside, each row holds the output side alone between its dummies} -body {
    slots_of [dict merge $base {type n units_in 1 cascode_units 1 input outside}]
} -result {{DUM MOUT DUM} {DUM MOUTC DUM}}

test outside-ratio {with the input outside, the output still carries the ratio times the input units} -body {
    set rows [rows_of [dict merge $base {type n ratio 3 units_in 1 cascode_units 1 input outside}]]
    list [count_of $rows MOUT] [count_of $rows MOUTC] [count_of $rows MIN]
} -result {3 3 0}

test outside-netlist {with the input outside, the gates sit on port G and no input device is written} -body {
    set text [yg::mirror::netlist [yg::mirror::check [dict merge $base {type n units_in 1 cascode_units 1 input outside}]]]
    list [regexp -all "\nXMOUT_\\d+ MID_OUT G VSS VSS [dict get $facts nmos] " $text] \
        [regexp -all {\nXMOUTC_\d+ OUT CG MID_OUT VSS } $text] [regexp -all {XMIN} $text] \
        [regexp {\n.subckt yg_mirror_t G OUT CG VSS\n} $text]
} -result {1 1 0 1}

test outside-no-centroid {with the input outside, no common centroid is claimed} -body {
    yg::mirror::common_centroid [rows_of [dict merge $base {type n units_in 1 cascode_units 1 input outside}]]
} -result 0

test check-input {an input other than diode or outside is refused} -body {
    yg::mirror::check [dict merge $base {input gate}]
} -returnCodes error -result {parameter input: 'gate' is neither diode nor outside}

# Draw four mirrors in one Magic run: the sensor's, a longer cascode row of other parity, a
# longer mirror row with an odd cascode pair and two dummies, and a plain one at the kit minimum
set cells [list \
    {name yg_mirror_test_p type p ratio 1 units_in 2 w 8 l 4 cascode 1 cascode_units 2} \
    {name yg_mirror_test_n12 type n ratio 2 units_in 1 w 2 l 1 cascode 1 cascode_units 2} \
    {name yg_mirror_test_n13 type n ratio 3 units_in 2 w 1 l 0.5 cascode 1 cascode_units 1 dummies 2} \
    [list name yg_mirror_test_pmin type p ratio 1 units_in 1 w $wmin l $lmin cascode 0] \
]
set drawn [makeDirectory drawn]
lassign [draw_cells $drawn [concat {*}[lmap params $cells {list yg::mirror $params}]] drc] rc drawlog
puts "mirror.test: Magic drew [llength $cells] test mirrors (status $rc)"

# Return the placements of a drawn test cell
proc drawn_units {cell} {
    global drawn
    return [placements [file join $drawn mag $cell.mag]]
}

test layout-drawn {Magic draws the test mirrors and exits 0} -body {
    set rc
} -result 0

test layout-drc {every test mirror is clean under Magic's full rules} -body {
    lmap params $cells {reported $drawlog [dict get $params name] drc}
} -result {0 0 0 0}

test layout-bands {the tap band between the mirror and cascode rows has contacts at most 12 um apart} -body {
    lmap params $cells {
        set well [expr {[dict get $params type] eq "p" ? "n" : "p"}]
        set gaps [band_gaps [yg::draw::read_rects [file join $drawn mag [dict get $params name].mag]] \
            [list [dict get $facts layer_${well}tap]] [list [dict get $facts layer_${well}tapc]]]
        list [llength $gaps] [bands_tied $gaps]
    }
} -result {{1 1} {1 1} {1 1} {0 1}}

test layout-counts {the written unit counts equal the ratio times the input units} -body {
    lmap params $cells {
        set placed [drawn_units [dict get $params name]]
        set ratio [dict get $params ratio]
        set cascode_units [expr {[dict get $params cascode] ? [dict get $params cascode_units] : 0}]
        expr {[lindex [mean_of $placed MIN] 2] == [dict get $params units_in]
            && [lindex [mean_of $placed MOUT] 2] == $ratio * [dict get $params units_in]
            && [lindex [mean_of $placed MINC] 2] == $cascode_units
            && [lindex [mean_of $placed MOUTC] 2] == $ratio * $cascode_units}
    }
} -result {1 1 1 1}

test layout-centroid {written centroids coincide exactly where the cell claims it} -body {
    lmap params $cells {
        set cell [dict get $params name]
        set placed [drawn_units $cell]
        list [reported $drawlog $cell common_centroid] [shared_centroid $placed MIN MOUT] \
            [expr {[dict get $params cascode] ? [shared_centroid $placed MINC MOUTC] : "-"}]
    }
} -result {{1 1 1} {1 1 1} {0 1 0} {0 0 -}}

test layout-dummy-ends {every written row ends in its dummies on both sides} -body {
    lmap params $cells {
        set dummies [expr {[dict exists $params dummies] ? [dict get $params dummies] : 1}]
        set ends [lrepeat $dummies DUM]
        set result 1
        foreach row [layout_rows [drawn_units [dict get $params name]]] {
            set names [lmap unit $row {lindex $unit 0}]
            if {[lrange $names 0 $dummies-1] ne $ends || [lrange $names end-[expr {$dummies - 1}] end] ne $ends} {
                set result 0
            }
        }
        set result
    }
} -result {1 1 1 1}

test layout-symmetric {written rows are centred on one axis, at even spacing} -body {
    lmap params $cells {
        set rows [layout_rows [drawn_units [dict get $params name]]]
        set axes {}
        set steps {}
        foreach row $rows {
            set xs [lmap unit $row {lindex $unit 1}]
            lappend axes [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                lappend steps [expr {$b - $a}]
            }
        }
        list [llength $rows] [llength [lsort -unique $axes]] [llength [lsort -unique $steps]]
    }
} -result {{2 1 1} {2 1 1} {2 1 1} {1 1 1}}

test layout-row-lengths {the longer row is picked in both orders and the other centred on it} -body {
    lmap cell {yg_mirror_test_n12 yg_mirror_test_n13} {
        lmap row [layout_rows [drawn_units $cell]] {llength $row}
    }
} -result {{5 8} {12 8}}

test layout-ports {ports are labelled on metal in the order of the .subckt line} -body {
    lmap params $cells {
        set cell [dict get $params name]
        set labels [labels_of [file join $drawn mag $cell.mag]]
        set ports [lsort -integer -index 2 [lsearch -all -inline -not -index 2 $labels 0]]
        regexp -line {^\.subckt \S+ (.*)$} [read_text [file join $drawn spice $cell.spice]] -> subckt
        expr {[lmap label $ports {lindex $label 0}] eq $subckt}
    }
} -result {1 1 1 1}

removeDirectory drawn

test cascode-size-netlist {MINC and MOUTC are written at the cascode size and MIN and MOUT at the mirror's} -body {
    set text [yg::mirror::netlist [yg::mirror::check [dict merge $base {cascode_w 0.5 cascode_l 8}]]]
    lmap device {MIN MOUT MINC MOUTC} {
        lsort -unique [lmap {-> w l} [regexp -all -inline -line "^X${device}_\\d+ .* w=(\\S+) l=(\\S+)\$" $text] {
            list [length_um $w] [length_um $l]
        }]
    }
} -result {{{8 4}} {{8 4}} {{0.5 8}} {{0.5 8}}}

test cascode-size-default {the cascode size defaults to the mirror's, and an equal one changes nothing} -body {
    set p [yg::mirror::check $base]
    list [dict get $p cascode_w] [dict get $p cascode_l] [expr {[yg::mirror::netlist $p] eq
        [yg::mirror::netlist [yg::mirror::check [dict merge $base {cascode_w 8.0 cascode_l 4}]]]}]
} -result {8 4 1}

test cascode-size-limits "cascode_l $lmax passes, and cascode_w $wunder and cascode_l $lover are refused" -body {
    yg::mirror::check [dict merge $base [list cascode_l $lmax]]
    lmap bad [list [list cascode_w $wunder] [list cascode_l $lover] {cascode_w 0.502} {cascode_l long}] {
        catch {yg::mirror::check [dict merge $base $bad]} message
        lindex [split $message :] 0
    }
} -result {{parameter cascode_w} {parameter cascode_l} {parameter cascode_w} {parameter cascode_l}}

test cascode-size-without-cascode {a cascode size of its own is refused without cascodes} -body {
    yg::mirror::check [dict merge $base {cascode 0 cascode_w 2}]
} -returnCodes error -result {parameter cascode_w: a mirror without cascodes (cascode 0) has no cascode size of its own}

# Draw an NMOS mirror whose cascodes are narrow and long at a size of their own, checked and extracted
set sized [makeDirectory sized]
set sized_cell {name yg_mirror_test_sized type n ratio 2 units_in 2 w 1 l 4 cascode 1 cascode_units 2 cascode_w 0.5 cascode_l 8}
lassign [draw_cells $sized [list yg::mirror $sized_cell] {drc extract}] rc drawlog
puts "mirror.test: Magic drew the mirror with its own cascode size (status $rc)"

test layout-sized-drc {the mirror with its own cascode size is clean under Magic's full rules} -body {
    list $rc [reported $drawlog yg_mirror_test_sized drc]
} -result {0 0}

test layout-sized-devices {the extracted mirror holds the written devices, and dummies at each row's size} -body {
    set extracted [device_rows [read_text [file join $sized yg_mirror_test_sized.extracted.spice]]]
    set written [device_rows [read_text [file join $sized spice yg_mirror_test_sized.spice]]]
    set model [dict get $facts nmos]
    set devices [lsearch -all -inline -not -regexp $extracted "^[list $model] \\{VSS VSS\\} VSS VSS "]
    list [expr {$devices eq $written}] [llength $written] \
        [llength [lsearch -all -exact $extracted [list $model {VSS VSS} VSS VSS 1 4]]] \
        [llength [lsearch -all -exact $extracted [list $model {VSS VSS} VSS VSS 0.5 8]]]
} -result {1 12 2 2}

removeDirectory sized

# Run the bench on the stand-in with given errors and return its printed figures
proc bench_figures {params {stub 1}} {
    global root
    set deck [makeFile {} mirror_bench_run.spice]
    set channel [open [file join $root benches mirror.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set text "[lindex $lines 0]\n.param $params\n"
    if {$stub} {
        append text ".include [file join $root tests cases mirror_stub.spice]\n"
    }
    append text [join [lrange $lines 1 end] \n]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set rc [catch {exec ngspice -b $deck 2>@1} output]
    removeFile mirror_bench_run.spice
    set figures [dict create status $rc]
    foreach {-> name value} [regexp -all -inline -line {^(ratio_err\w*) = (\S+)} $output] {
        dict set figures $name [format %.4f $value]
    }
    return $figures
}

set supply "vdd=1.8 yg_iptat_na=95.261 yg_vref=0.75"

test bench-worst-hot {a larger error at 85 C than at 0 C is taken, as an absolute value} -body {
    set figures [bench_figures "$supply stub_e0=0.5 stub_e85=-0.8 stub_bump=0"]
    dict get $figures ratio_err_pct
} -result 0.8000

test bench-worst-cold {a larger error at 0 C than at 85 C is taken} -body {
    set figures [bench_figures "$supply stub_e0=-0.8 stub_e85=0.5 stub_bump=0"]
    dict get $figures ratio_err_pct
} -result 0.8000

test bench-worst-room {an error that peaks at 27 C is taken there} -body {
    set figures [bench_figures "$supply stub_e0=0.1 stub_e85=0.1 stub_bump=-1.2"]
    list [dict get $figures ratio_err_pct] [dict get $figures ratio_err_27c_pct]
} -result {1.1000 -1.1000}

test bench-three-points {the three printed values are the errors at 0, 27 and 85 C} -body {
    set figures [bench_figures "$supply stub_e0=0.85 stub_e85=0.17 stub_bump=0"]
    lmap name {ratio_err_0c_pct ratio_err_27c_pct ratio_err_85c_pct} {dict get $figures $name}
} -result {0.8500 0.6340 0.1700}

test bench-missing-size {the bench fails and prints no figure without the sizing parameters} -body {
    set figures [bench_figures "vdd=1.8 stub_e0=0 stub_e85=0 stub_bump=0"]
    list [expr {[dict get $figures status] != 0}] [dict exists $figures ratio_err_pct]
} -result {1 0}

test bench-missing-cell {the bench fails and prints no figure without the mirror cell} -body {
    set figures [bench_figures $supply 0]
    list [expr {[dict get $figures status] != 0}] [dict exists $figures ratio_err_pct]
} -result {1 0}

cleanupTests
