# Kit loader tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] .. tcl yarrowgen kit.tcl]

test kit-sky130-loads {the SKY130 facts load with the plan's values} -body {
    set facts [yg::kit::load sky130]
    list [dict get $facts vdd] [dict get $facts vref] [dict get $facts fref_hz] [dict get $facts mim]
} -result {1.8 0.75 1e6 sky130_fd_pr__cap_mim_m3_1}

test kit-sg13g2-loads {the SG13G2 simulation facts load} -body {
    set facts [yg::kit::load sg13g2]
    list [dict get $facts vdd] [dict get $facts nmos] [dict get $facts spice_length]
} -result {1.2 sg13_lv_nmos u}

test kit-sg13g2-layout {SG13G2 loads for drawing, with the kit's own generator} -body {
    dict get [yg::kit::load_layout sg13g2] magic_nmos_draw
} -result sg13g2::sg13_lv_nmos_draw

test kit-layout-missing {a kit without a layout fact is refused for drawing and the fact is named} -body {
    set facts [yg::kit::load sg13g2]
    dict unset facts layer_via1
    yg::kit::check_layout sg13g2 $facts
} -returnCodes error -result {parameter kit: kit 'sg13g2' has no layout facts yet (lacks 'layer_via1')}

test kit-sky130-layout {SKY130 loads for drawing} -body {
    dict get [yg::kit::load_layout sky130] magic_nmos_draw
} -result sky130::sky130_fd_pr__nfet_01v8_draw

test kit-unknown-refused {an unknown kit is refused and named} -body {
    yg::kit::load nokit
} -returnCodes error -result {parameter kit: unknown kit 'nokit' (known: sky130, sg13g2)}

test make-unknown-kit {make with an unknown kit stops with a message that names the known kits} -body {
    set rc [catch {exec make -n KIT=nokit 2>@1} output]
    list $rc [string match {*KIT=nokit is no kit of this project; the kits it knows are: sg13g2 sky130*} $output]
} -result {1 1}

test kit-grid-on {a length on the 5 nm grid passes} -body {
    yg::kit::on_grid [yg::kit::load sky130] 0.425
} -result 1

test kit-grid-off {a length 1 nm off the grid fails} -body {
    yg::kit::on_grid [yg::kit::load sky130] 0.426
} -result 0

cleanupTests
