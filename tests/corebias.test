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

# Choose the sizes and limits of the kit of this run
#
# The SG13G2 sizes are the provisional SG13G2 sizing's. Its area bound holds that cell (78.5 x 31.1
# um, with both MIMs beside the NMOS row) and is no floorplan figure.
set kit [test_kit]
set facts [yg::kit::load $kit]
set nfet [dict get $facts nmos]
set pfet [dict get $facts pmos]
set mim [dict get $facts mim]
set sizes {
    sky130 {
        base {follower_w 4 follower_l 2 sink_w 4 sink_l 2 copy_w 8 copy_l 2 nbias_w 1 nbias_l 20
            pbias_w 0.42 pbias_l 20 kick_w 1 kick_l 1 sense_w 8 sense_l 4 leak_w 0.42 leak_l 1
            comp_pf 0.2 startup_pf 0.1}
        w_min 0.42 w_under 0.415 w_bad 0.4 l_min 0.15 l_under 0.145 l_max 20 l_over 20.005
        mim_min 2.0 mim_least_pf 0.01 mim_under_pf 0.005 sides {9.85 6.92 3.93}
        ports {{XCDG D1 G sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85} {XCSU SUB VDD sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92}}
        wide_pf {comp_pf 1.8 startup_pf 1.5} area {60 32} far_w 28 reach 14
    }
    sg13g2 {
        base {follower_w 0.2 follower_l 10 sink_w 16 sink_l 4 copy_w 8 copy_l 4 nbias_w 0.5 nbias_l 10
            pbias_w 0.3 pbias_l 10 kick_w 0.15 kick_l 10 sense_w 0.3 sense_l 10 leak_w 8 leak_l 4
            comp_pf 0.2 startup_pf 0.1}
        w_min 0.15 w_under 0.145 w_bad 0.145 l_min 0.13 l_under 0.125 l_max 10 l_over 10.005
        mim_min 1.54 mim_least_pf 0.00381 mim_under_pf 0.00376 sides {11.49 8.11 4.66}
        ports {{XCDG D1 G cap_cmim w=11.49u l=11.49u} {XCSU SUB VDD cap_cmim w=8.11u l=8.11u}}
        wide_pf {comp_pf 1.35 startup_pf 1.2} area {80 32} far_w 40 reach 19
    }
}
set sizes [dict get $sizes $kit]
set base [dict merge [list kit $kit name yg_corebias_t] [dict get $sizes base]]
set w_min [dict get $sizes w_min]
set l_min [dict get $sizes l_min]
set minimum {}
foreach device {follower sink copy nbias pbias kick sense leak} {
    dict set minimum ${device}_w $w_min
    dict set minimum ${device}_l $l_min
}
dict set minimum comp_pf [dict get $sizes mim_least_pf]
dict set minimum startup_pf [dict get $sizes mim_least_pf]
puts "corebias.test: kit $kit"

# Return the device rows the cell must have for a parameter dict, from the table of the design
proc expected_rows {params} {
    global nfet pfet mim facts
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
        set side [format %g [yg::corebias::mim_side $facts ${size}_pf [dict get $params ${size}_pf]]]
        lappend rows [list $mim [list $top $bottom] $side $side]
    }
    return [lsort $rows]
}

test check-kit {an unknown kit is refused} -body {
    yg::corebias::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-w-minimum "follower_w $w_min passes and [dict get $sizes w_under] is refused" -body {
    yg::corebias::check [dict merge $base [list follower_w $w_min]]
    yg::corebias::check [dict merge $base [list follower_w [dict get $sizes w_under]]]
} -returnCodes error -match glob -result "parameter follower_w: [dict get $sizes w_under] um is under the kit minimum*"

test check-l-minimum "kick_l $l_min passes and [dict get $sizes l_under] is refused" -body {
    yg::corebias::check [dict merge $base [list kick_l $l_min]]
    yg::corebias::check [dict merge $base [list kick_l [dict get $sizes l_under]]]
} -returnCodes error -match glob -result "parameter kick_l: [dict get $sizes l_under] um is under the kit minimum*"

test check-l-maximum "nbias_l [dict get $sizes l_max] passes and pbias_l [dict get $sizes l_over] is refused at the kit's [dict get $sizes l_max] um" -body {
    yg::corebias::check [dict merge $base [list nbias_l [dict get $sizes l_max]]]
    yg::corebias::check [dict merge $base [list pbias_l [dict get $sizes l_over]]]
} -returnCodes error -result "parameter pbias_l: [dict get $sizes l_over] um is over the kit maximum of [dict get $sizes l_max] um"

test check-off-grid {sizes 2 nm off the 5 nm grid are refused, each naming its parameter} -body {
    set keys {}
    foreach bad {{sink_w 4.002} {copy_l 2.002} {sense_w 8.002} {leak_l 1.002}} {
        catch {yg::corebias::check [dict merge $base $bad]} message
        regexp {^parameter (\w+): \S+ um is off the 0.005 um grid$} $message -> key
        lappend keys $key
    }
    set keys
} -result {sink_w copy_l sense_w leak_l}

test check-mim-minimum "a capacitance whose side falls under the kit's [dict get $sizes mim_min] um MIM is refused, naming the least capacitance" -body {
    yg::corebias::check [dict merge $base [list startup_pf [dict get $sizes mim_least_pf]]]
    yg::corebias::check [dict merge $base [list comp_pf [dict get $sizes mim_under_pf]]]
} -returnCodes error -match glob -result "parameter comp_pf: [dict get $sizes mim_under_pf] pF needs a side of * um, under the kit minimum of [dict get $sizes mim_min] um (* pF)"

test check-mim-least {the least capacitance that a refusal names passes} -body {
    catch {yg::corebias::check [dict merge $base [list comp_pf [dict get $sizes mim_under_pf]]]} message
    regexp {\((\S+) pF\)$} $message -> least
    expr {[dict get [yg::corebias::check [dict merge $base [list comp_pf $least]]] comp_side] == [dict get $sizes mim_min]}
} -result 1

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
    set result {}
    foreach pf {0.2 0.1 0.0333} {
        set side [yg::corebias::mim_side $facts comp_pf $pf]
        set back [expr {[dict get $facts mim_ca_f_um2] * ($side + [dict get $facts mim_dw_um]) ** 2 * 1e12}]
        lappend result $side [yg::kit::on_grid $facts $side] [expr {abs($back - $pf) < 0.002 * $pf + 1e-4}]
    }
    set result
} -result [concat {*}[lmap side [dict get $sizes sides] {list $side 1 1}]]

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory refused]
    set written {}
    foreach bad [list {kit nokit} [list follower_w [dict get $sizes w_bad]] {kick_l 0.1} \
            [list nbias_l [dict get $sizes l_over]] {copy_w 8.001} [list comp_pf [dict get $sizes mim_under_pf]] \
            {startup_pf nothing} {name {}}] {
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
} -result [list {.subckt yg_corebias_t D1 G CG PCG PG VDD VSS} {*}[dict get $sizes ports] 0 11]

test channels-no-rail-tracks {no channel carries a track of its own row's rail, and every port off the rails has a middle track} -body {
    set nets [yg::corebias::channels]
    set middle [concat [dict get $nets gate_n] [dict get $nets gate_p]]
    list [expr {"VSS" in [dict get $nets nsd]}] [expr {"VDD" in [dict get $nets psd]}] \
        [lmap port {D1 G CG PCG PG SUB} {expr {$port in $middle}}]
} -result {0 0 {1 1 1 1 1 1}}

test band-pieces-gaps {band pieces keep the spacing clear of crossings, overlapping crossings too} -body {
    list [yg::corebias::band_pieces {} 0 1000 36 100] \
        [yg::corebias::band_pieces {{400 452}} 0 1000 36 100] \
        [yg::corebias::band_pieces {{300 352} {340 392}} 0 1000 36 100] \
        [yg::corebias::band_pieces {{980 1032}} 0 1000 36 100]
} -result {{{0 1000}} {{0 364} {488 1000}} {{0 264} {428 1000}} {{0 944}}}

test band-pieces-shortest {a piece exactly as long as the shortest stays, and one unit shorter goes} -body {
    list [yg::corebias::band_pieces {{136 188}} 0 1000 36 100] [yg::corebias::band_pieces {{135 187}} 0 1000 36 100]
} -result {{{0 100} {224 1000}} {{223 1000}}}

test band-pieces-none {a band crossed all along has no piece} -body {
    yg::corebias::band_pieces {{0 400} {420 1000}} 0 1000 36 100
} -result {}

# Write a MIM cell in the kit's layers, with or without a bottom contact right of the plate
proc write_mim {path layers} {
    set channel [open $path w]
    puts $channel "magic\ntech test\nmagscale 1 2"
    dict for {layer rects} $layers {
        puts $channel "<< $layer >>"
        foreach rect $rects {
            puts $channel "rect $rect"
        }
    }
    puts $channel "<< end >>"
    close $channel
}

test mim-geometry {the MIM reader finds plate, bottom plate and any contact right of the MIM, in the kit's layers} -body {
    set folder [makeDirectory mim]
    set bottom [dict get $facts layer_m3]
    set top [dict get $facts layer_m4]
    set plain [dict create mimcap {{-100 -100 100 -80}} mimcapcontact {{-80 -80 80 80}} $bottom {{-160 -160 160 160}}]
    write_mim [file join $folder plain.mag] $plain
    write_mim [file join $folder contact.mag] [dict merge $plain [list $top {{-81 -81 81 81} {120 -90 150 90}}]]
    set result {}
    foreach name {plain contact} {
        set shape [yg::corebias::mim_geometry $facts [file join $folder $name.mag]]
        lappend result [dict get $shape plate] [dict get $shape contact] [dict get $shape bottom]
    }
    set result
} -cleanup {
    removeDirectory mim
} -result {{-80 -80 80 80} {} {-160 -160 160 160} {-81 -81 81 81} {120 -90 150 90} {-160 -160 160 160}}

test mim-geometry-missing {a MIM cell without a plate contact, or no file at all, is refused} -body {
    set folder [makeDirectory mim]
    write_mim [file join $folder bare.mag] [list mimcap {{-100 -100 100 100}} [dict get $facts layer_m3] {{-160 -160 160 160}}]
    set messages {}
    foreach name {bare none} {
        catch {yg::corebias::mim_geometry $facts [file join $folder $name.mag]} message
        lappend messages [regsub {^\S+ cell \S+/} $message {}]
    }
    set messages
} -cleanup {
    removeDirectory mim
} -result {{bare.mag holds no mimcapcontact} {none.mag is missing}}

# Draw the cell in Magic at the sensor's sizes, at the kit minimum, at sizes large enough for
# middle tap bands and a MIM beside the NMOS row, and with every transistor 20 um wide beside MIMs
# taller than the row, and extract each
set wide [dict merge {follower_w 20 sink_w 20 copy_w 20 nbias_w 20 pbias_w 20 kick_w 20 sense_w 20 leak_w 20
    follower_l 4 sink_l 4 copy_l 4 kick_l 4 sense_l 4 leak_l 4} [dict get $sizes wide_pf]]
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

lassign [dict get $sizes area] width_um height_um
test layout-area "the cell at the sensor's sizes stays inside $width_um x $height_um um" -body {
    lassign [reported $drawlog yg_corebias_sensor bbox] x0 y0 x1 y1
    list [expr {$x1 - $x0 <= $width_um}] [expr {$y1 - $y0 <= $height_um}]
} -result {1 1}

test drc-count-garbled {a Magic log without a DRC count fails} -body {
    drc_count "draw: yg_corebias_sensor bbox 0 0 1 1" yg_corebias_sensor
} -returnCodes error -result {Magic printed no DRC count}

removeDirectory drawn

# Draw a cell whose follower is too wide for the tap bands of its row to reach
set far [makeDirectory drawn_far]
set far_w [dict get $sizes far_w]
lassign [draw_cells $far [list yg::corebias [dict merge $base [list name yg_corebias_far follower_w $far_w]]]] far_rc far_log
puts "corebias.test: Magic tried the out-of-reach cell (status $far_rc)"

test layout-refused-reach {a transistor with diffusion out of reach of both tap bands is refused, naming its width, and leaves no file} -body {
    list $far_rc [regexp -line "^draw: yg_corebias_far refused parameter follower_w: $far_w um leaves \\S+ um of the diffusion of MF over [dict get $sizes reach] um from the tap bands" $far_log] \
        [llength [glob -nocomplain -directory $far -types f */* *]]
} -result {1 1 0}
removeDirectory drawn_far
cleanupTests
