# Core bias cell tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen corebias.tcl]

set base {kit sky130 name yg_corebias_t follower_w 4 follower_l 2 sink_w 4 sink_l 2 copy_w 8 copy_l 2
    nbias_w 1 nbias_l 20 pbias_w 0.42 pbias_l 20 kick_w 1 kick_l 1 sense_w 8 sense_l 4
    leak_w 0.42 leak_l 1 comp_pf 0.2 startup_pf 0.1}
set minimum {follower_w 0.42 follower_l 0.15 sink_w 0.42 sink_l 0.15 copy_w 0.42 copy_l 0.15
    nbias_w 0.42 nbias_l 0.15 pbias_w 0.42 pbias_l 0.15 kick_w 0.42 kick_l 0.15 sense_w 0.42
    sense_l 0.15 leak_w 0.42 leak_l 0.15 comp_pf 0.01 startup_pf 0.01}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

# Return the device rows the cell must have for a parameter dict, from the table of the design
proc expected_rows {params} {
    global nfet pfet mim
    set rows {}
    foreach {type size drain gate source} {
        n follower VDD D1 G  n sink G G VSS  n copy PCG G VSS  n nbias CG CG VSS  n leak SUB CG VSS
        n kick VDD SUB G  p pbias PCG PCG VDD  p pbias CG PCG VDD  p sense SUB PG VDD
    } {
        set model [expr {$type eq "n" ? $nfet : $pfet}]
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
        lappend rows [list $model [lsort [list $drain $source]] $gate $body \
            [format %g [dict get $params ${size}_w]] [format %g [dict get $params ${size}_l]]]
    }
    foreach {size top bottom} {comp D1 G startup SUB VDD} {
        set side [format %g [yg::corebias::mim_side [yg::kit::load sky130] ${size}_pf [dict get $params ${size}_pf]]]
        lappend rows [list $mim [list $top $bottom] $side $side]
    }
    return [lsort $rows]
}

test check-kit {an unknown kit is refused} -body {
    yg::corebias::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-w-minimum {follower_w 0.42 passes and 0.415 is refused} -body {
    yg::corebias::check [dict merge $base {follower_w 0.42}]
    yg::corebias::check [dict merge $base {follower_w 0.415}]
} -returnCodes error -match glob -result {parameter follower_w: 0.415 um is under the kit minimum*}

test check-l-minimum {kick_l 0.15 passes and 0.145 is refused} -body {
    yg::corebias::check [dict merge $base {kick_l 0.15}]
    yg::corebias::check [dict merge $base {kick_l 0.145}]
} -returnCodes error -match glob -result {parameter kick_l: 0.145 um is under the kit minimum*}

test check-l-maximum {nbias_l 20 passes and pbias_l 20.005 is refused at the kit's 20 um} -body {
    yg::corebias::check [dict merge $base {nbias_l 20}]
    yg::corebias::check [dict merge $base {pbias_l 20.005}]
} -returnCodes error -match glob -result {parameter pbias_l: 20.005 um is over the kit maximum of 20 um}

test check-off-grid {sizes 2 nm off the 5 nm grid are refused, each naming its parameter} -body {
    set keys {}
    foreach bad {{sink_w 4.002} {copy_l 2.002} {sense_w 8.002} {leak_l 1.002}} {
        catch {yg::corebias::check [dict merge $base $bad]} message
        regexp {^parameter (\w+): \S+ um is off the 0.005 um grid$} $message -> key
        lappend keys $key
    }
    set keys
} -result {sink_w copy_l sense_w leak_l}

test check-mim-minimum {a capacitance whose side falls under the kit's 2 um MIM is refused} -body {
    yg::corebias::check [dict merge $base {startup_pf 0.01}]
    yg::corebias::check [dict merge $base {comp_pf 0.005}]
} -returnCodes error -match glob -result {parameter comp_pf: 0.005 pF needs a side of * um, under the kit minimum of 2.0 um*}

test check-mim-maximum {a capacitance whose side passes the kit's 30 um MIM is refused} -body {
    yg::corebias::check [dict merge $base {startup_pf 2}]
} -returnCodes error -match glob -result {parameter startup_pf: 2 pF needs a side of * um, over the kit maximum*}

test check-garbled {garbled sizes, names and keys are refused, each naming its parameter} -body {
    set keys {}
    foreach bad {{copy_w eight} {sense_l {}} {comp_pf 0.2pF} {startup_pf -0.1} {name {}} {cascode 1}} {
        catch {yg::corebias::check [dict merge $base $bad]} message
        regexp {^parameter (\w+):} $message -> key
        lappend keys $key
    }
    set keys
} -result {copy_w sense_l comp_pf startup_pf name cascode}

test check-missing-size {a dict without nbias_w is refused} -body {
    yg::corebias::check [dict remove $base nbias_w]
} -returnCodes error -result {parameter nbias_w: '' is not a length in um}

test mim-side {MIM sides come from the kit's capacitance per area and edge, on the 5 nm grid} -body {
    set facts [yg::kit::load sky130]
    set result {}
    foreach pf {0.2 0.1 0.0333} {
        set side [yg::corebias::mim_side $facts comp_pf $pf]
        set back [expr {[dict get $facts mim_ca_f_um2] * ($side + [dict get $facts mim_dw_um]) ** 2 * 1e12}]
        lappend result $side [yg::kit::on_grid $facts $side] [expr {abs($back - $pf) < 0.002 * $pf + 1e-4}]
    }
    set result
} -result {9.85 1 1 6.92 1 1 3.93 1 1}

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory refused]
    set written {}
    foreach bad {{kit nokit} {follower_w 0.4} {kick_l 0.1} {nbias_l 20.005} {copy_w 8.001} {comp_pf 0.005}
            {startup_pf nothing} {name {}}} {
        catch {yg::corebias [dict merge $base $bad [list outdir $out]]}
        lappend written [llength [glob -nocomplain -directory $out -types f */* *]]
    }
    set written
} -cleanup {
    removeDirectory refused
} -result {0 0 0 0 0 0 0 0}

test netlist-devices {the netlist holds every device of the table with its nets, body and size} -body {
    set result {}
    foreach extra [list {} $minimum {copy_w 10 sense_l 6 comp_pf 0.5}] {
        set params [dict merge $base $extra]
        lappend result [expr {[device_rows [yg::corebias::netlist [yg::corebias::check $params]]] eq [expected_rows $params]}]
    }
    set result
} -result {1 1 1}

test netlist-ports {the subcircuit line holds the ports in order, MIMs list their top plate first, and no device has m=} -body {
    set text [yg::corebias::netlist [yg::corebias::check $base]]
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] \
        [lindex [regexp -line -inline {^XCDG .*$} $text] 0] [lindex [regexp -line -inline {^XCSU .*$} $text] 0] \
        [regexp -all -nocase {\sm=} $text] [regexp -all -line {^X} $text]
} -result {{.subckt yg_corebias_t D1 G CG PCG PG VDD VSS} {XCDG D1 G sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85} {XCSU SUB VDD sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92} 0 11}

test channels-no-rail-tracks {no channel carries a track of its own row's rail, and every port off the rails has a middle track} -body {
    set nets [yg::corebias::channels]
    set middle [concat [dict get $nets gate_n] [dict get $nets gate_p]]
    list [expr {"VSS" in [dict get $nets nsd]}] [expr {"VDD" in [dict get $nets psd]}] \
        [lmap port {D1 G CG PCG PG SUB} {expr {$port in $middle}}]
} -result {0 0 {1 1 1 1 1 1}}

# Draw the cell in Magic at the sensor's sizes, at the kit minimum, at sizes large enough for
# middle tap bands and a MIM beside the NMOS row, and with every transistor 20 um wide beside MIMs
# taller than the row, and extract each
set wide {follower_w 20 sink_w 20 copy_w 20 nbias_w 20 pbias_w 20 kick_w 20 sense_w 20 leak_w 20
    follower_l 4 sink_l 4 copy_l 4 kick_l 4 sense_l 4 leak_l 4 comp_pf 1.8 startup_pf 1.5}
set cases [list sensor {} minimum $minimum large {copy_w 20 sense_w 15 comp_pf 1 startup_pf 0.5 nbias_l 5} \
    wide $wide]
set drawn [makeDirectory drawn]
lassign [draw_cells $drawn [concat {*}[lmap {case extra} $cases {
    list yg::corebias [dict merge $base $extra [list name yg_corebias_$case]]
}]] {drc extract}] rc drawlog
puts "corebias.test: Magic drew the four cells (status $rc)"

# Return the DRC count a Magic run printed, refusing a run that printed none
proc drc_count {log cell} {
    if {![regexp -line "^draw: $cell drc (\\d+)\$" $log -> count]} {
        error "Magic printed no DRC count"
    }
    return $count
}

test layout-drawn {Magic draws the four cells and exits 0} -body {
    set rc
} -result 0

foreach {case extra} $cases {
    set cell yg_corebias_$case
    set mag [file join $drawn mag $cell.mag]

    test layout-drc-$case "Magic finds no DRC error in the $case cell under the full rules" -body {
        drc_count $drawlog $cell
    } -result 0

    test layout-devices-$case "the extracted $case cell has the written devices, nets and sizes" -body {
        set extracted [device_rows [read_text [file join $drawn $cell.extracted.spice]]]
        set written [device_rows [read_text [file join $drawn spice $cell.spice]]]
        list [expr {$extracted eq [expected_rows [dict merge $base $extra]]}] [expr {$extracted eq $written}]
    } -result {1 1}

    test layout-ports-$case "the $case cell labels every port on metal in subcircuit order, and SUB as no port" -body {
        set labels [labels_of $mag]
        set ports [lsort -integer -index 2 [lsearch -all -inline -not -index 2 $labels 0]]
        list [lmap label $ports {lindex $label 0}] [lmap label $ports {lindex $label 2}] \
            [llength [lsearch -all -inline -regexp [lmap label $ports {lindex $label 1}] {^metal\d$}]] \
            [lsearch -all -inline -index 2 $labels 0]
    } -result {{D1 G CG PCG PG VDD VSS} {1 2 3 4 5 6 7} 7 {{SUB metal2 0}}}
}

test layout-area {the cell at the sensor's sizes stays inside 60 x 32 um} -body {
    lassign [reported $drawlog yg_corebias_sensor bbox] x0 y0 x1 y1
    list [expr {$x1 - $x0 <= 60}] [expr {$y1 - $y0 <= 32}]
} -result {1 1}

test drc-count-garbled {a Magic log without a DRC count fails} -body {
    drc_count "draw: yg_corebias_sensor bbox 0 0 1 1" yg_corebias_sensor
} -returnCodes error -result {Magic printed no DRC count}

removeDirectory drawn

# Draw a cell whose follower is too wide for the tap bands of its row to reach
set far [makeDirectory drawn_far]
lassign [draw_cells $far [list yg::corebias [dict merge $base {name yg_corebias_far follower_w 28}]]] far_rc far_log
puts "corebias.test: Magic tried the out-of-reach cell (status $far_rc)"

test layout-refused-reach {a transistor with diffusion out of reach of both tap bands is refused, naming its width, and leaves no file} -body {
    list $far_rc [regexp -line {^draw: yg_corebias_far refused parameter follower_w: 28 um leaves \S+ um of the diffusion of MF over 14 um from the tap bands} $far_log] \
        [llength [glob -nocomplain -directory $far -types f */* *]]
} -result {1 1 0}
removeDirectory drawn_far
cleanupTests
