# Current-starved inverter tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen csinv.tcl]

# Take the sizes and limits of the kit of this run
set kit [test_kit]
set facts [yg::kit::load_layout $kit]
set nfet [dict get $facts nmos]
set pfet [dict get $facts pmos]
set wmin [dict get $facts mos_wmin]
set lmin [dict get $facts mos_lmin]
set lmax [dict get $facts mos_lmax]
set sensor [dict get {
    sky130 {wn 1.5 ln 0.25 wp 3 lp 0.25 wsn 10 lsn 0.2 wsp 10 lsp 0.2}
    sg13g2 {wn 1 ln 0.5 wp 2 lp 0.5 wsn 0.5 lsn 8 wsp 1 lsp 4}
} $kit]
set base [dict merge [list kit $kit name yg_csinv_t] $sensor]
set ports {IN OUT VBN VBP VDD VSS}
puts "csinv.test: kit $kit, sensor sizes $sensor"

# Return a length one grid step under or over a value, as written in messages
proc below {value} {
    return [format %g [expr {$value - 0.005}]]
}
proc above {value} {
    return [format %g [expr {$value + 0.005}]]
}

# Return the devices of a netlist as sorted {model {drain source} gate body w l} rows
#
# A net that is no port is named XP when a device gated by VBP touches it and XN when one gated
# by VBN does, so that written and extracted netlists compare.
proc inverter_rows {text} {
    global ports
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> d g s b model rest]} {
            continue
        }
        if {![regexp {\mw=(\S+)} $rest -> w] || ![regexp {\ml=(\S+)} $rest -> l]} {
            error "device line without w or l: $line"
        }
        lappend devices [list $model $d $g $s $b [length_um $w] [length_um $l]]
    }
    set names {}
    foreach device $devices {
        lassign $device - d g s
        foreach net [list $d $s] {
            if {$net ni $ports && $g in {VBP VBN}} {
                dict set names $net [expr {$g eq "VBP" ? "XP" : "XN"}]
            }
        }
    }
    set rows {}
    foreach device $devices {
        lassign $device model d g s b w l
        set d [expr {[dict exists $names $d] ? [dict get $names $d] : $d}]
        set s [expr {[dict exists $names $s] ? [dict get $names $s] : $s}]
        lappend rows [list $model [lsort [list $d $s]] $g $b $w $l]
    }
    return [lsort $rows]
}

# Return the device rows an inverter of given sizes must have
proc expected_rows {sizes} {
    global nfet pfet
    set p [dict merge {fingers 1} $sizes]
    set fingers [dict get $p fingers]
    set g {value {format %g $value}}
    set rows [list \
        [list $pfet {OUT XP} IN VDD [apply $g [dict get $p wp]] [apply $g [dict get $p lp]]] \
        [list $nfet {OUT XN} IN VSS [apply $g [dict get $p wn]] [apply $g [dict get $p ln]]]]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend rows [list $pfet {VDD XP} VBP VDD [apply $g [expr {[dict get $p wsp] / double($fingers)}]] \
            [apply $g [dict get $p lsp]]]
        lappend rows [list $nfet {VSS XN} VBN VSS [apply $g [expr {[dict get $p wsn] / double($fingers)}]] \
            [apply $g [dict get $p lsn]]]
    }
    return [lsort $rows]
}

# Run the csinv bench on the stand-in inverter with delays d1, d2 and d4 and return what it prints
#
# With no delays the stand-in is left out, as if the cell were missing.
proc run_bench {folder delays} {
    global root
    set lines [split [read_text [file join $root benches csinv.spice]] \n]
    set params ".param vdd=1.8 yg_csinv_i_na=100 yg_csinv_wsn=1 yg_csinv_lsn=1 yg_csinv_wsp=1 yg_csinv_lsp=1"
    append params " yg_csinv_fingers=1 [join [lmap {k v} $delays {string cat $k = $v}]]"
    set deck [list [lindex $lines 0] $params]
    if {$delays ne ""} {
        lappend deck ".include [file join $root tests cases csinv_standin.spice]"
    }
    lappend deck {*}[lrange $lines 1 end]
    set path [file join $folder csinv_test.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set printed {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set printed $name $value
    }
    if {![dict exists $printed lin_err_pct]} {
        error "csinv bench printed no lin_err_pct"
    }
    return $printed
}

# Return the spread the bench must print for three delays
proc spread_of {delays} {
    lassign $delays d1 d2 d4
    set products [list $d1 [expr {2 * $d2}] [expr {4 * $d4}]]
    set mean [expr {([lindex $products 0] + [lindex $products 1] + [lindex $products 2]) / 3.0}]
    return [expr {100 * ([tcl::mathfunc::max {*}$products] - [tcl::mathfunc::min {*}$products]) / $mean}]
}

test check-w-minimum "each width passes at $wmin um and is refused at [below $wmin] um" -body {
    set keys {}
    foreach key {wn wp wsn wsp} {
        yg::csinv::check [dict merge $base [list $key $wmin]]
        catch {yg::csinv::check [dict merge $base [list $key [below $wmin]]]} message
        lappend keys [regexp "^parameter $key: [below $wmin] um is under the kit minimum" $message]
    }
    set keys
} -result {1 1 1 1}

test check-l-minimum "each length passes at $lmin um and is refused at [below $lmin] um" -body {
    set keys {}
    foreach key {ln lp lsn lsp} {
        yg::csinv::check [dict merge $base [list $key $lmin]]
        catch {yg::csinv::check [dict merge $base [list $key [below $lmin]]]} message
        lappend keys [regexp "^parameter $key: [below $lmin] um is under the kit minimum" $message]
    }
    set keys
} -result {1 1 1 1}

test check-l-maximum "each length passes at $lmax um and is refused at [above $lmax] um" -body {
    set keys {}
    foreach key {ln lp lsn lsp} {
        yg::csinv::check [dict merge $base [list $key $lmax]]
        catch {yg::csinv::check [dict merge $base [list $key [above $lmax]]]} message
        lappend keys [regexp "^parameter $key: [above $lmax] um is over the kit maximum" $message]
    }
    set keys
} -result {1 1 1 1}

test check-off-grid {sizes 2 nm off the 5 nm grid are refused, each naming its parameter} -body {
    set keys {}
    foreach key {wn ln wp lp wsn lsn wsp lsp} {
        catch {yg::csinv::check [dict merge $base [list $key 1.002]]} message
        regexp {^parameter (\w+): 1.002 um is off the 0.005 um grid$} $message -> name
        lappend keys $name
    }
    set keys
} -result {wn ln wp lp wsn lsn wsp lsp}

set two_fingers [format %g [expr {2 * $wmin}]]
set two_short [format %g [expr {2 * $wmin - 0.01}]]
test check-finger-minimum "a finger of $wmin um passes and one of [below $wmin] um is refused" -body {
    yg::csinv::check [dict merge $base [list fingers 2 wsn $two_fingers wsp 1 lsn 0.26 lsp 0.26]]
    yg::csinv::check [dict merge $base [list fingers 2 wsn $two_short wsp 1 lsn 0.26 lsp 0.26]]
} -returnCodes error -result "parameter wsn: $two_short um in 2 fingers gives [below $wmin] um a finger, under the kit minimum of $wmin um"

test check-finger-grid {a finger off the grid is refused though the total is on it} -body {
    yg::csinv::check [dict merge $base {fingers 3 wsn 9 wsp 1.5 lsn 0.26 lsp 0.26}]
    yg::csinv::check [dict merge $base {fingers 3 wsn 9 wsp 1.51 lsn 0.26 lsp 0.26}]
} -returnCodes error -match glob -result {parameter wsp: 1.51 um in 3 fingers gives 0.50333* um a finger, off the 0.005 um grid}

test check-folded-length {folded, lsn passes at 0.26 um and is refused at 0.255 um} -body {
    yg::csinv::check [dict merge $base {fingers 2 lsn 0.26 lsp 0.26}]
    yg::csinv::check [dict merge $base {fingers 2 lsn 0.255 lsp 0.26}]
} -returnCodes error -match glob -result {parameter lsn: 0.255 um is under 0.26 um, the shortest gate*}

test check-folded-length-p "folded, lsp at 0.255 um is refused while one finger takes $lmin um" -body {
    yg::csinv::check [dict merge $base [list fingers 1 lsn $lmin lsp $lmin]]
    yg::csinv::check [dict merge $base {fingers 2 lsn 0.26 lsp 0.255}]
} -returnCodes error -match glob -result {parameter lsp: 0.255 um is under 0.26 um*}

test check-fingers {finger counts of 0, 1.5, two and none are refused} -body {
    set results {}
    foreach bad {0 1.5 two {}} {
        lappend results [catch {yg::csinv::check [dict merge $base [list fingers $bad]]} message] \
            [string match {parameter fingers: *} $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test check-kit {an unknown kit is refused} -body {
    yg::csinv::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-garbled {garbled sizes, names and keys are refused, each naming its parameter} -body {
    set keys {}
    foreach bad {{wn four} {lp {}} {wsn 10um} {name {}} {name 9cell} {ratio 2}} {
        catch {yg::csinv::check [dict merge $base $bad]} message
        regexp {^parameter (\w+):} $message -> key
        lappend keys $key
    }
    set keys
} -result {wn lp wsn name name ratio}

test check-missing-size {a dict without lsn is refused} -body {
    yg::csinv::check [dict remove $base lsn]
} -returnCodes error -result {parameter lsn: '' is not a length in um}

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory csinv_refused]
    set written {}
    foreach bad [list [list wn [below $wmin]] [list lp [format %g [expr {$lmin - 0.03}]]] [list lsn [above $lmax]] \
            [list wsp [expr {[dict get $base wsp] + 0.001}]] {kit nokit} {name {}} {fingers 0} \
            [list fingers 2 wsn $two_short wsp 1 lsn 0.26 lsp 0.26] {fingers 2 wsn 1 wsp 1 lsn 0.2 lsp 0.26}] {
        catch {yg::csinv [dict merge $base $bad [list outdir $out]]} message
        lappend written [llength [glob -nocomplain -directory $out -types f */* *]]
    }
    set written
} -cleanup {
    removeDirectory csinv_refused
} -result {0 0 0 0 0 0 0 0 0}

test netlist-devices {the inverter sits between the starving devices, gates on IN, VBP and VBN} -body {
    set sizes {wn 0.84 ln 0.5 wp 1.4 lp 0.4 wsn 12 lsn 0.26 wsp 8 lsp 0.3}
    set p [yg::csinv::check [dict merge $base $sizes]]
    expr {[device_rows [yg::csinv::netlist $p]] eq [expected_rows $sizes]}
} -result 1

test netlist-fingers {folded starving devices are repeated instances of a finger each} -body {
    set sizes {wn 1 ln 0.5 wp 2 lp 0.5 wsn 12 lsn 0.26 wsp 9 lsp 0.3 fingers 3}
    set p [yg::csinv::check [dict merge $base $sizes]]
    set text [yg::csinv::netlist $p]
    list [expr {[device_rows $text] eq [expected_rows $sizes]}] [regexp -all {\nXMSN_\d+ XN VBN VSS VSS} $text] \
        [regexp -all {\nXMSP_\d+ XP VBP VDD VDD} $text]
} -result {1 3 3}

test netlist-ports {the subcircuit line holds the ports in order and no device has m=} -body {
    set text [yg::csinv::netlist [yg::csinv::check $base]]
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] [regexp -all -nocase {\sm=} $text]
} -result {{.subckt yg_csinv_t IN OUT VBN VBP VDD VSS} 0}

test bound-orders {the bounding box is the same whichever box comes first} -body {
    set boxes {{0 0 10 10} {-5 3 4 20} {2 -7 30 1}}
    list [yg::draw::bound $boxes] [yg::draw::bound [lreverse $boxes]]
} -result {{-5 -7 30 20} {-5 -7 30 20}}

test merge-columns-orders {touching pieces merge into left-to-right strips in either order} -body {
    set pieces {{0 0 6 100} {6 0 40 10} {100 0 140 100} {34 0 40 100} {100 -5 140 0}}
    list [yg::csinv::merge_columns $pieces] [yg::csinv::merge_columns [lreverse $pieces]]
} -result {{{0 0 40 100} {100 -5 140 100}} {{0 0 40 100} {100 -5 140 100}}}

# Read device cells of both kits, each with the layers its kit reads as metal1
set sky130_metal [dict get [yg::kit::load_layout sky130] device_metal1_layers]
set sg13g2_metal [dict get [yg::kit::load_layout sg13g2] device_metal1_layers]

test geometry-two-fingers {a two-finger device reads as three strips and one bar over both pads} -body {
    set shape [yg::csinv::device_geometry tests/cases/csinv_device_two.mag nmos 2 $sky130_metal]
    list [dict get $shape strips] [dict get $shape bar] [dict get $shape diffusion] [dict get $shape well]
} -result {{{-133 -569 -87 631} {-23 -569 23 631} {87 -569 133 631}} {-84 -647 84 -601} {-139 -569 139 631} {}}

test geometry-two-fingers-sg13g2 {an SG13G2 two-finger device, its metal1 split around the contacts, reads as three strips} -body {
    set shape [yg::csinv::device_geometry tests/cases/csinv_device_two_sg13g2.mag nmos 2 $sg13g2_metal]
    list [dict get $shape strips] [dict get $shape bar] [dict get $shape diffusion]
} -result {{{-154 -47 -102 9} {-26 -47 26 9} {102 -47 154 9}} {-90 51 90 83} {-158 -61 158 23}}

test geometry-contacts-unread {the SG13G2 device read without its contact layers falls apart into six pieces} -body {
    yg::csinv::device_geometry tests/cases/csinv_device_two_sg13g2.mag nmos 2 $sky130_metal
} -returnCodes error -match glob -result {device cell * has 6 metal1 strips, not 3}

test geometry-narrow-sg13g2 {a narrow SG13G2 PMOS reads its diffusion wider than the gate at the contacts, and its own n-well} -body {
    set shape [yg::csinv::device_geometry tests/cases/csinv_device_narrow_sg13g2.mag pmos 1 $sg13g2_metal]
    list [dict get $shape gate] [dict get $shape diffusion] [dict get $shape well]
} -result {{-13 12 13 42} {-87 -3 87 57} {-149 -65 149 119}}

test geometry-wrong-count {a device with one gate fewer than asked is refused} -body {
    yg::csinv::device_geometry tests/cases/csinv_device_two.mag nmos 3 $sky130_metal
} -returnCodes error -match glob -result {device cell * holds 2 nmos gates, not 3}

test geometry-garbled {a device whose metal1 was cut short is refused} -body {
    yg::csinv::device_geometry tests/cases/csinv_device_garbled.mag nmos 2 $sky130_metal
} -returnCodes error -match glob -result {device cell * has 2 metal1 strips, not 3}

test geometry-garbled-sg13g2 {an SG13G2 device without its middle contact is refused} -body {
    yg::csinv::device_geometry tests/cases/csinv_device_garbled_sg13g2.mag nmos 2 $sg13g2_metal
} -returnCodes error -match glob -result {device cell * has 2 metal1 strips, not 3}

test geometry-missing {a missing device cell is refused} -body {
    yg::csinv::device_geometry tests/cases/csinv_device_none.mag nmos 2 $sky130_metal
} -returnCodes error -match glob -result {device cell * is missing}

# Clear the gate bar of the strips, above and below, at and just under the metal1 space of 36
set strips {{0 0 30 100} {100 -10 130 90}}
test clear-bar-above {a bar 36 over the strips stays and one 35 over moves up by 1, keeping its height} -body {
    list [yg::csinv::clear_bar [dict create strips $strips bar {20 136 110 168}] 36] \
        [yg::csinv::clear_bar [dict create strips $strips bar {20 135 110 167}] 36]
} -result {{20 136 110 168} {20 136 110 168}}

test clear-bar-below {a bar 36 under the strips stays and one 35 under moves down by 1, keeping its height} -body {
    list [yg::csinv::clear_bar [dict create strips $strips bar {20 -78 110 -46}] 36] \
        [yg::csinv::clear_bar [dict create strips $strips bar {20 -77 110 -45}] 36]
} -result {{20 -78 110 -46} {20 -78 110 -46}}

test clear-bar-order {the strips may come in either order} -body {
    yg::csinv::clear_bar [dict create strips [lreverse $strips] bar {20 135 110 167}] 36
} -result {20 136 110 168}

# Run the bench on the stand-in, whose delays land exactly on the bench's 0.5 ns time grid
set benchdir [makeDirectory csinv_bench]
puts "csinv.test: running the csinv bench on the stand-in inverter"

test bench-equal {delays halving with each doubling of the current give no spread} -body {
    dict get [run_bench $benchdir {d1 100n d2 50n d4 25n}] lin_err_pct
} -result 0.000000e+00

test bench-slowest-first {the largest product at I gives the spread of the formula} -body {
    set printed [run_bench $benchdir {d1 106n d2 50n d4 25n}]
    list [format %.4f [dict get $printed lin_err_pct]] [format %.4f [spread_of {106 50 25}]]
} -result {5.8824 5.8824}

test bench-slowest-last {the largest product at 4I gives the same spread} -body {
    format %.4f [dict get [run_bench $benchdir {d1 100n d2 50n d4 26.5n}] lin_err_pct]
} -result 5.8824

test bench-fastest-middle {the smallest product at 2I, largest at I, gives the spread of the formula} -body {
    set printed [run_bench $benchdir {d1 102n d2 47n d4 25n}]
    list [format %.4f [dict get $printed lin_err_pct]] [format %.4f [spread_of {102 47 25}]]
} -result {8.1081 8.1081}

test bench-just-under {a product 5 % over the other two stays under the 5 % row} -body {
    expr {[dict get [run_bench $benchdir {d1 100n d2 52.5n d4 25n}] lin_err_pct] < 5}
} -result 1

test bench-just-over {a product 5.5 % over the other two exceeds the 5 % row} -body {
    expr {[dict get [run_bench $benchdir {d1 105.5n d2 50n d4 25n}] lin_err_pct] > 5}
} -result 1

test bench-delays {the bench prints the three delays in ns} -body {
    set printed [run_bench $benchdir {d1 120n d2 61n d4 30.5n}]
    lmap name {delay_i_ns delay_2i_ns delay_4i_ns} {format %g [dict get $printed $name]}
} -result {120 61 30.5}

test bench-missing-cell {without the cell the bench prints no figure} -body {
    run_bench $benchdir {}
} -returnCodes error -result {csinv bench printed no lin_err_pct}

test bench-stuck-chain {a chain that never switches leaves the bench without a figure} -body {
    run_bench $benchdir {d1 100n d2 50n d4 1}
} -returnCodes error -result {csinv bench printed no lin_err_pct}

removeDirectory csinv_bench

# Draw the sensor's inverter, one at the kit minimum, a folded one, a tall one and a long one that
# needs middle tap columns in Magic
set cases [dict get {
    sky130 {
        sensor {wn 1.5 ln 0.25 wp 3 lp 0.25 wsn 10 lsn 0.2 wsp 10 lsp 0.2}
        minimum {wn 0.42 ln 0.15 wp 0.42 lp 0.15 wsn 0.42 lsn 0.15 wsp 0.42 lsp 0.15}
        folded {wn 0.84 ln 0.5 wp 1.4 lp 0.5 wsn 12 lsn 0.26 wsp 8 lsp 0.3 fingers 2}
        tall {wn 1.5 ln 0.25 wp 3 lp 0.25 wsn 10 lsn 0.2 wsp 20 lsp 0.2}
        long {wn 20 ln 20 wp 20 lp 20 wsn 20 lsn 20 wsp 20 lsp 20}
    }
    sg13g2 {
        sensor {wn 1 ln 0.5 wp 2 lp 0.5 wsn 0.5 lsn 8 wsp 1 lsp 4}
        minimum {wn 0.15 ln 0.13 wp 0.15 lp 0.13 wsn 0.15 lsn 0.13 wsp 0.15 lsp 0.13}
        folded {wn 0.5 ln 0.13 wp 1 lp 0.13 wsn 0.45 lsn 0.3 wsp 0.9 lsp 0.3 fingers 3}
        tall {wn 1 ln 0.5 wp 2 lp 0.5 wsn 5 lsn 0.2 wsp 20 lsp 0.2}
        long {wn 20 ln 10 wp 20 lp 10 wsn 30 lsn 10 wsp 60 lsp 10 fingers 3}
    }
} $kit]
set drawn [makeDirectory csinv_drawn]
lassign [draw_cells $drawn [concat {*}[lmap {case sizes} $cases {
    list yg::csinv [dict merge [list name yg_csinv_$case] $sizes]
}]] {drc extract}] rc drawlog
puts "csinv.test: Magic drew [dict size $cases] inverters (status $rc)"

# Return the DRC count Magic printed for a cell, refusing a log that holds none
proc drc_count {log cell} {
    if {![regexp -line "^draw: $cell drc (\\d+)$" $log -> count]} {
        error "Magic printed no DRC count for $cell"
    }
    return $count
}

test layout-drawn {Magic draws every inverter and exits 0} -body {
    set rc
} -result 0

dict for {case sizes} $cases {
    set cell yg_csinv_$case

    test layout-drc-$case "Magic finds no DRC error in the $case inverter under the full rules" -body {
        drc_count $drawlog $cell
    } -result 0

    test layout-devices-$case "the extracted $case inverter has the written devices and nets" -body {
        set extracted [inverter_rows [read_text [file join $drawn $cell.extracted.spice]]]
        set written [inverter_rows [read_text [file join $drawn spice $cell.spice]]]
        list [expr {$extracted eq [expected_rows $sizes]}] [expr {$extracted eq $written}]
    } -result {1 1}

    test layout-ports-$case "the $case inverter labels every port on metal in subcircuit order" -body {
        set labels [port_labels [file join $drawn mag $cell.mag]]
        list [lmap label $labels {lindex $label 1}] \
            [llength [lsearch -all -inline -regexp [lmap label $labels {lindex $label 2}] {^metal\d$}]]
    } -result {{IN OUT VBN VBP VDD VSS} 6}
}

# Return the tap layers that have a column inside the cell, clear of the two outer columns
proc middle_columns {path} {
    set rects [yg::draw::read_rects $path]
    set right [lindex [yg::draw::bound [dict get $rects psubdiff]] 2]
    set layers {}
    foreach layer {nsubdiff psubdiff} {
        foreach rect [dict get $rects $layer] {
            lassign $rect x0 y0 x1 y1
            if {$x0 >= 114 && $x1 <= $right - 114 && $y1 - $y0 > 114 && $layer ni $layers} {
                lappend layers $layer
            }
        }
    }
    return $layers
}

test layout-middle-taps {only the long inverter, whose inner strips are out of reach of the outer taps, has middle tap columns} -body {
    lmap case [dict keys $cases] {
        middle_columns [file join $drawn mag yg_csinv_$case.mag]
    }
} -result {{} {} {} {} {nsubdiff psubdiff}}

test drc-count-garbled {a Magic log without a DRC count fails} -body {
    drc_count "draw: yg_csinv_sensor bbox 0 0 1 1" yg_csinv_sensor
} -returnCodes error -result {Magic printed no DRC count for yg_csinv_sensor}

# Draw an inverter whose long, wide starving fingers no tap can reach
set far [dict get {
    sky130 {wn 20 ln 20 wp 20 lp 20 wsn 80 lsn 20 wsp 80 lsp 20 fingers 4}
    sg13g2 {wn 20 ln 10 wp 20 lp 10 wsn 80 lsn 10 wsp 80 lsp 10 fingers 4}
} $kit]
lassign [draw_cells $drawn [list yg::csinv [dict merge {name yg_csinv_far} $far]]] far_rc far_log
puts "csinv.test: Magic tried the out-of-reach inverter (status $far_rc)"

test layout-refused-reach {an inverter with diffusion out of reach of every tap is refused, naming the width, and leaves no file} -body {
    list $far_rc [regexp -line {^draw: yg_csinv_far refused parameter wsp: 80 um puts diffusion \S+ um from the nearest tap, over the 14 um kept against latch-up} $far_log] \
        [llength [glob -nocomplain -directory $drawn mag/yg_csinv_far* spice/yg_csinv_far*]]
} -result {1 1 0}

removeDirectory csinv_drawn
cleanupTests
