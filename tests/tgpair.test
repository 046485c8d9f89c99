# Switch pair tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen tgpair.tcl]

# Take the sizes and limits of the kit of this run
set kit [test_kit]
set facts [yg::kit::load_layout $kit]
set nfet [dict get $facts nmos]
set pfet [dict get $facts pmos]
set wmin [dict get $facts mos_wmin]
set lmin [dict get $facts mos_lmin]
set lmax [dict get $facts mos_lmax]
set sensor [dict get {sky130 {wn 4 wp 8 l 0.15} sg13g2 {wn 2 wp 4 l 0.13}} $kit]
set base [dict merge [list kit $kit name yg_tgpair_t] $sensor]
puts "tgpair.test: kit $kit, sensor sizes $sensor"

# Return a length one grid step under or over a value, as written in messages
proc below {value} {
    return [format %g [expr {$value - 0.005}]]
}
proc above {value} {
    return [format %g [expr {$value + 0.005}]]
}

# Return the device rows a pair of given sizes must have
proc expected_rows {wn wp l} {
    global nfet pfet
    set wn [format %g $wn]
    set wp [format %g $wp]
    set l [format %g $l]
    return [lsort [list \
        [list $nfet {A C} P1 VSS $wn $l] [list $pfet {A C} P1B VDD $wp $l] \
        [list $nfet {B C} P2 VSS $wn $l] [list $pfet {B C} P2B VDD $wp $l]]]
}

# Read the placed subcells of a .mag as id -> {a x y}, a being the x entry of the transform
proc transforms {path} {
    set result {}
    foreach {-> id a x y} [regexp -all -inline {use \S+\s+(\S+)\n[^\n]*\ntransform (-?1) 0 (-?\d+) 0 -?1 (-?\d+)} \
            [read_text $path]] {
        dict set result $id [list $a $x $y]
    }
    return $result
}

# Run the tg bench on the stand-in pair and return what it prints
#
# With no resistances the stand-in is left out, as if the cell were missing.
proc run_bench {folder resistances} {
    global root
    set lines [split [read_text [file join $root benches tg.spice]] \n]
    if {$resistances ne ""} {
        set resistances [dict merge {fa_low 1e3 fa_ref 1e3 fb_low 1e3 fb_ref 1e3} $resistances]
    }
    set deck [list [lindex $lines 0] ".param vdd=1.8 yg_vref=0.75 [join [lmap {k v} $resistances {string cat $k = $v}]]"]
    if {$resistances ne ""} {
        lappend deck ".include [file join $root tests cases tgpair_standin.spice]"
    }
    lappend deck {*}[lrange $lines 1 end]
    set path [file join $folder tg_test.spice]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set printed {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set printed $name [format %g $value]
    }
    if {![dict exists $printed ron_kohm]} {
        error "tg bench printed no ron_kohm"
    }
    return $printed
}

test check-wn-minimum "wn $wmin passes and wn [below $wmin] is refused" -body {
    yg::tgpair::check [dict merge $base [list wn $wmin]]
    yg::tgpair::check [dict merge $base [list wn [below $wmin]]]
} -returnCodes error -match glob -result "parameter wn: [below $wmin] um is under the kit minimum*"

test check-wp-minimum "wp $wmin passes and wp [below $wmin] is refused" -body {
    yg::tgpair::check [dict merge $base [list wp $wmin]]
    yg::tgpair::check [dict merge $base [list wp [below $wmin]]]
} -returnCodes error -match glob -result "parameter wp: [below $wmin] um is under the kit minimum*"

test check-l-minimum "l $lmin passes and l [below $lmin] is refused" -body {
    yg::tgpair::check [dict merge $base [list l $lmin]]
    yg::tgpair::check [dict merge $base [list l [below $lmin]]]
} -returnCodes error -match glob -result "parameter l: [below $lmin] um is under the kit minimum*"

test check-l-maximum "l $lmax passes and l [above $lmax] is refused" -body {
    yg::tgpair::check [dict merge $base [list l $lmax]]
    yg::tgpair::check [dict merge $base [list l [above $lmax]]]
} -returnCodes error -match glob -result "parameter l: [above $lmax] um is over the kit maximum*"

test check-off-grid {sizes 2 nm off the 5 nm grid are refused, each naming its parameter} -body {
    set messages {}
    foreach key {wn wp l} {
        set bad [format %g [expr {[dict get $base $key] + 0.002}]]
        catch {yg::tgpair::check [dict merge $base [list $key $bad]]} message
        lappend messages [regexp {^parameter (\w+): \S+ um is off the 0.005 um grid$} $message -> name] $name
    }
    set messages
} -result {1 wn 1 wp 1 l}

test check-kit {an unknown kit is refused} -body {
    yg::tgpair::check [dict merge $base {kit nokit}]
} -returnCodes error -match glob -result {parameter kit: unknown kit 'nokit'*}

test check-garbled {garbled sizes, names and keys are refused, each naming its parameter} -body {
    set keys {}
    foreach bad {{wn four} {wp {}} {l 0.15um} {name {}} {name 9cell} {fingers 2}} {
        catch {yg::tgpair::check [dict merge $base $bad]} message
        regexp {^parameter (\w+):} $message -> key
        lappend keys $key
    }
    set keys
} -result {wn wp l name name fingers}

test check-missing-size {a dict without wp is refused} -body {
    yg::tgpair::check [dict remove $base wp]
} -returnCodes error -match glob -result {parameter wp: '' is not a length in um}

test refused-writes-nothing {every refused dict leaves the output folder empty} -body {
    set out [makeDirectory refused]
    set written {}
    foreach bad [list [list wn [below $wmin]] [list wp [format %g [expr {$wmin - 0.02}]]] \
            [list l [format %g [expr {$lmin - 0.03}]]] [list l [above $lmax]] [list wn [expr {[dict get $base wn] + 0.001}]] \
            {kit nokit} {name {}} {wn four}] {
        catch {yg::tgpair [dict merge $base $bad [list outdir $out]]} message
        lappend written [llength [glob -nocomplain -directory $out -types f */* *]]
    }
    set written
} -cleanup {
    removeDirectory refused
} -result {0 0 0 0 0 0 0 0}

test netlist-devices {each gate has one NMOS of wn and one PMOS of wp at l, C shared, phases as asked} -body {
    set p [yg::tgpair::check [dict merge $base {wn 3 wp 7 l 0.2}]]
    expr {[device_rows [yg::tgpair::netlist $p]] eq [expected_rows 3 7 0.2]}
} -result 1

test netlist-ports {the subcircuit line holds the ports in order and no device has m=} -body {
    set text [yg::tgpair::netlist [yg::tgpair::check $base]]
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] [regexp -all -nocase {\sm=} $text]
} -result {{.subckt yg_tgpair_t A B C P1 P1B P2 P2B VDD VSS} 0}

test netlist-lengths {device rows read lengths bare and with the u of SG13G2, and refuse a garbled one} -body {
    set rows [device_rows "XA A P1 C VSS sg13_lv_nmos w=2u l=0.13u\nXB B P2 C VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15"]
    list $rows [catch {device_rows "XA A P1 C VSS sg13_lv_nmos w=2um l=0.13u"} message] $message
} -result {{{sg13_lv_nmos {A C} P1 VSS 2 0.13} {sky130_fd_pr__nfet_01v8 {B C} P2 VSS 2 0.15}} 1 {length '2um' is no length in um}}

# Run the bench on stand-in resistances, putting the worst in each of the four places
set benchdir [makeDirectory bench]
puts "tgpair.test: running the tg bench on the stand-in pair"

test bench-worst-a-0v {the worst is gate A at 0 V} -body {
    dict get [run_bench $benchdir {ra_low 9e3 ra_ref 2e3 rb_low 3e3 rb_ref 4e3}] ron_kohm
} -result 9

test bench-worst-b-vref {the worst is gate B at V_REF, the others reversed} -body {
    dict get [run_bench $benchdir {ra_low 4e3 ra_ref 3e3 rb_low 2e3 rb_ref 9e3}] ron_kohm
} -result 9

test bench-worst-a-vref {the worst is gate A at V_REF} -body {
    dict get [run_bench $benchdir {ra_low 3e3 ra_ref 9e3 rb_low 4e3 rb_ref 2e3}] ron_kohm
} -result 9

test bench-worst-b-0v {the worst is gate B at 0 V} -body {
    dict get [run_bench $benchdir {ra_low 2e3 ra_ref 4e3 rb_low 9e3 rb_ref 3e3}] ron_kohm
} -result 9

test bench-four-values {the bench prints each of the four values in its own name} -body {
    set printed [run_bench $benchdir {ra_low 1e3 ra_ref 2e3 rb_low 3e3 rb_ref 4e3}]
    lmap name {ron_a_0v_kohm ron_a_vref_kohm ron_b_0v_kohm ron_b_vref_kohm} {dict get $printed $name}
} -result {1 2 3 4}

test bench-f2i-worst-a-0v {the F2I pair's worst is gate A at 0 V, apart from the C_S2 pair's} -body {
    set printed [run_bench $benchdir {ra_low 1e3 ra_ref 1e3 rb_low 1e3 rb_ref 1e3 fa_low 90e3 fa_ref 20e3 fb_low 30e3 fb_ref 40e3}]
    list [dict get $printed ron_f2i_kohm] [dict get $printed ron_kohm]
} -result {90 1}

test bench-f2i-worst-b-vref {the F2I pair's worst is gate B at V_REF, the others reversed} -body {
    dict get [run_bench $benchdir {ra_low 1e3 ra_ref 1e3 rb_low 1e3 rb_ref 1e3 fa_low 40e3 fa_ref 30e3 fb_low 20e3 fb_ref 90e3}] ron_f2i_kohm
} -result 90

test bench-missing-cell {without the cell the bench prints no figure} -body {
    run_bench $benchdir {}
} -returnCodes error -result {tg bench printed no ron_kohm}

removeDirectory bench

# Draw the pair in Magic at the sensor's sizes, at the kit minimum and at the kit's longest gate, and
# extract each
#
# On SKY130 the long pair is long and wide enough for a tap column on the axis. On SG13G2 even the
# longest gate of 10 um keeps every strip within reach of the outer taps.
set cases [dict get {
    sky130 {sensor {wn 4 wp 8 l 0.15} minimum {wn 0.42 wp 0.84 l 0.5} long {wn 20 wp 20 l 20}}
    sg13g2 {sensor {wn 2 wp 4 l 0.13} minimum {wn 0.15 wp 0.15 l 0.13} long {wn 20 wp 20 l 10}}
} $kit]
set axis_expected [dict get {sky130 {{} {} {nsubdiff psubdiff}} sg13g2 {{} {} {}}} $kit]
set drawn [makeDirectory drawn]
lassign [draw_cells $drawn [concat {*}[lmap {case sizes} $cases {
    list yg::tgpair [dict merge $sizes [list name yg_tgpair_$case]]
}]] {drc extract}] rc drawlog
puts "tgpair.test: Magic drew the three pairs (status $rc)"

# Return the DRC count a Magic run printed, refusing a run that printed none
proc drc_count {log cell} {
    if {![regexp -line "^draw: $cell drc (\\d+)\$" $log -> count]} {
        error "Magic printed no DRC count"
    }
    return $count
}

test layout-drawn {Magic draws the three pairs and exits 0} -body {
    set rc
} -result 0

foreach {case sizes} $cases {
    set cell yg_tgpair_$case
    set mag [file join $drawn mag $cell.mag]

    test layout-drc-$case "Magic finds no DRC error in the $case pair" -body {
        drc_count $drawlog $cell
    } -result 0

    test layout-devices-$case "the extracted $case pair has the written devices and nets" -body {
        dict with sizes {}
        set extracted [device_rows [read_text [file join $drawn $cell.extracted.spice]]]
        set written [device_rows [read_text [file join $drawn spice $cell.spice]]]
        list [expr {$extracted eq [expected_rows $wn $wp $l]}] [expr {$extracted eq $written}]
    } -result {1 1}

    test layout-ports-$case "the $case pair labels every port on metal in subcircuit order" -body {
        set labels [port_labels $mag]
        list [lmap label $labels {lindex $label 1}] \
            [llength [lsearch -all -inline -regexp [lmap label $labels {lindex $label 2}] {^metal\d$}]]
    } -result {{A B C P1 P1B P2 P2B VDD VSS} 9}

    test layout-mirror-$case "gate B of the $case pair is gate A mirrored about C" -body {
        set placed [transforms $mag]
        set result {}
        foreach kind {N P} {
            lassign [dict get $placed ${kind}A] a_a a_x a_y
            lassign [dict get $placed ${kind}B] b_a b_x b_y
            lappend result [list $a_a $b_a [expr {$a_x == -$b_x && $a_y == $b_y}]]
        }
        lassign [dict get $placed NA] - n_x -
        lassign [dict get $placed PA] - p_x -
        lappend result [expr {$n_x == $p_x}]
    } -result {{1 -1 1} {1 -1 1} 1}
}

# Return the tap layers that have a column on the axis, inside the gap between the two gates
proc axis_columns {path} {
    set layers {}
    set layer ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer in {psubdiff nsubdiff} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]
                && $x0 >= -57 && $x1 <= 57 && $y1 - $y0 > 114 && $layer ni $layers} {
            lappend layers $layer
        }
    }
    return [lsort $layers]
}

test layout-axis-taps {only a pair whose inner strips are out of reach of the outer taps has tap columns on the axis} -body {
    lmap case {sensor minimum long} {
        axis_columns [file join $drawn mag yg_tgpair_$case.mag]
    }
} -result $axis_expected

test drc-count-garbled {a Magic log without a DRC count fails} -body {
    drc_count "draw: yg_tgpair_sensor bbox 0 0 1 1" yg_tgpair_sensor
} -returnCodes error -result {Magic printed no DRC count}

removeDirectory drawn
cleanupTests
