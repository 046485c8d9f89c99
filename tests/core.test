# Whole-core check tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases core]
source [file join $root sizing size.tcl]

# Start from the defaults with no switch charge, which a request must give
set request_base [dict merge $yg::size::defaults {switch_cs1_ff 0 switch_cs2_ff 0}]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Build a small device table and an operating point that passes every rule
set vt27 [yg::core::thermal_voltage 27]
puts "core.test: 4 V_T at 27 C is [format %.4f [expr {4e3 * $vt27}]] mV"
set rows {
    {m1 x1 g s1 0 n pair 1 sat}
    {m2 x2 g s2 0 n pair 10 sat}
    {mp1 y1 pg vddc vddc p mirror 2 sat}
    {ms g g 0 0 n sink 1 driver}
    {mv vin vout vdd vdd p vco_in 1 sat}
}
set sizes {rs2_ohm 569400.0}
set base [dict create p27_100_x1 0.2 p27_100_g 0.44 p27_100_s2 0.0714 p27_100_x2 0.3 p27_100_y1 1.5 \
    p27_100_pg 0.8 p27_100_vin 0.4 p27_100_vout 0.9 p27_100_x1rep 0.2 p27_100_im1 [expr {0.0714 / 569400.0}] \
    p27_100_kick 1e-12 p27_100_drift 1e-6 p27_100_t_up 2e-5 p27_100_idd -1e-6 p27_100_icore 4e-7]

proc judge {values {table {}}} {
    if {$table eq ""} {
        set table $::rows
    }
    return [yg::core::judge_point $table $values p27_100 27 1.8 $::sizes]
}

proc with {args} {
    return [dict merge $::base $args]
}

# Saturation rule

test base-passes {the base point passes and M1 holds the least margin} -body {
    set point [judge $base]
    list [dict get $point pass] [dict get $point worst_name] [near [dict get $point worst_margin] [expr {0.2 - 4 * $vt27}] 1e-12]
} -result {1 m1 1}

test nmos-just-over {V_DS 0.1 mV over 4 V_T passes} -body {
    dict get [judge [with p27_100_x1 [expr {4 * $vt27 + 1e-4}] p27_100_x1rep [expr {4 * $vt27 + 1e-4}]]] pass
} -result 1

test nmos-just-under {V_DS 0.1 mV under 4 V_T fails and names M1} -body {
    set point [judge [with p27_100_x1 [expr {4 * $vt27 - 1e-4}] p27_100_x1rep [expr {4 * $vt27 - 1e-4}]]]
    list [dict get $point pass] [dict get $point worst_name] [near [dict get $point worst_margin] -1e-4 1e-9]
} -result {0 m1 1}

test pmos-just-over {a PMOS V_SD 0.1 mV over 4 V_T passes} -body {
    dict get [judge [with p27_100_y1 [expr {1.8 - 4 * $vt27 - 1e-4}]]] pass
} -result 1

test pmos-just-under {a PMOS V_SD 0.1 mV under 4 V_T fails and names it, so the sense of a PMOS is right} -body {
    set point [judge [with p27_100_y1 [expr {1.8 - 4 * $vt27 + 1e-4}]]]
    list [dict get $point pass] [dict get $point worst_name]
} -result {0 mp1}

test pmos-reversed {a PMOS with its drain above its source has a negative V_SD and fails} -body {
    set point [judge [with p27_100_vin 1.9]]
    list [dict get $point pass] [dict get $point worst_name]
} -result {0 mv}

# Worst device in both orders

test worst-order-one {of two short devices the shorter is named, M2 first short by more} -body {
    set point [judge [with p27_100_x1 [expr {4 * $vt27 - 0.001}] p27_100_x1rep [expr {4 * $vt27 - 0.001}] \
        p27_100_x2 [expr {0.0714 + 4 * $vt27 - 0.002}]]]
    dict get $point worst_name
} -result m2

test worst-order-two {the same with M1 short by more} -body {
    set point [judge [with p27_100_x1 [expr {4 * $vt27 - 0.002}] p27_100_x1rep [expr {4 * $vt27 - 0.002}] \
        p27_100_x2 [expr {0.0714 + 4 * $vt27 - 0.001}]]]
    dict get $point worst_name
} -result m1

test worst-table-order {the table in the other order names the same device} -body {
    set values [with p27_100_x1 [expr {4 * $vt27 - 0.002}] p27_100_x1rep [expr {4 * $vt27 - 0.002}] \
        p27_100_x2 [expr {0.0714 + 4 * $vt27 - 0.001}]]
    list [dict get [judge $values] worst_name] [dict get [judge $values [lreverse $rows]] worst_name]
} -result {m1 m1}

test worst-proc-orders {yg::core::worst finds the least in both orders} -body {
    list [yg::core::worst {a -0.002 b -0.001}] [yg::core::worst {b -0.001 a -0.002}]
} -result {{a -0.002} {a -0.002}}

test worst-proc-empty {an empty margin table is refused} -body {
    yg::core::worst {}
} -returnCodes error -result {no device to judge}

# Gate driver, kick, start and settling

test driver-just-inside {M1's V_DS 9.9 mV off its target passes} -body {
    dict get [judge [with p27_100_x1rep [expr {0.2 - 0.0099}]]] pass
} -result 1

test driver-just-outside {M1's V_DS 10.1 mV above its target fails} -body {
    set point [judge [with p27_100_x1rep [expr {0.2 - 0.0101}]]]
    list [dict get $point pass] [dict get $point driver_pass]
} -result {0 0}

test driver-just-outside-below {M1's V_DS 10.1 mV under its target fails} -body {
    dict get [judge [with p27_100_x1rep [expr {0.2 + 0.0101}]]] driver_pass
} -result 0

test driver-absent {a table without a driver does not judge the target} -body {
    dict get [judge [with p27_100_x1rep 0.5] [lrange $rows 0 2]] driver_pass
} -result 1

test kick-just-under {a kick of 0.99 % of I_PTAT passes} -body {
    dict get [judge [with p27_100_kick [expr {0.0099 * 0.0714 / 569400.0}]]] kick_pass
} -result 1

test kick-just-over {a kick of 1.01 % of I_PTAT fails} -body {
    dict get [judge [with p27_100_kick [expr {-0.0101 * 0.0714 / 569400.0}]]] pass
} -result 0

test running-just-under {M1 at 0.49 of V_S/R_S2 is a core that never started} -body {
    dict get [judge [with p27_100_im1 [expr {0.49 * 0.0714 / 569400.0}]]] running
} -result 0

test running-just-over {M1 at 0.51 of V_S/R_S2 runs} -body {
    dict get [judge [with p27_100_im1 [expr {0.51 * 0.0714 / 569400.0}]]] running
} -result 1

test settled-just-over {a node moving 0.51 mV over the last window fails} -body {
    dict get [judge [with p27_100_drift 0.00051]] pass
} -result 0

test settled-just-under {a node moving 0.49 mV passes} -body {
    dict get [judge [with p27_100_drift 0.00049]] pass
} -result 1

test missing-node {a point without a node of the table is refused and names it} -body {
    judge [dict remove $base p27_100_x2]
} -returnCodes error -result {operating point p27_100 lacks node x2}

test missing-figure {a point without its drift is refused} -body {
    judge [dict remove $base p27_100_drift]
} -returnCodes error -match glob -result {*p27_100_drift*}

# Summaries

set results [dict create \
    tt [dict create p27_100 [dict create margins {m1 0.01 m2 0.03} m1_error 0.002 vs 0.0714]] \
    ss [dict create p27_100 [dict create margins {m1 0.02 m2 0.005} m1_error -0.004 vs 0.0716]]]

test device-worst-orders {each device's least margin is found whichever corner holds it} -body {
    set worst [yg::core::device_worst $results]
    list [dict get $worst m1] [dict get $worst m2]
} -result {{0.01 tt p27_100} {0.005 ss p27_100}}

test largest-orders {the largest error by size is found in both orders} -body {
    set swapped [dict create ss [dict get $results ss] tt [dict get $results tt]]
    list [yg::core::largest $results m1_error] [yg::core::largest $swapped m1_error]
} -result {{-0.004 ss p27_100} {-0.004 ss p27_100}}

test failures-name-point {a short device is named with its point} -body {
    set point [judge [with p27_100_x1 0.1 p27_100_x1rep 0.1]]
    yg::core::failures [dict create tt [dict create p27_100 $point]]
} -result {{saturation: m1 is 3.5 mV short of 4 V_T at tt, 27 C, 1.0 x VDD}}

test line-hand {V_S of 70.0, 70.1 and 70.2 mV at 0.9, 1.0 and 1.1 x 1.8 V is 100 x 0.2/70.1/0.36 = 0.7925 %/V} -body {
    set points {}
    foreach temp {0 27 50 85} {
        foreach scale {0.9 1.0 1.1} vs {0.0700 0.0701 0.0702} {
            dict set points [yg::core::point_key $temp $scale] vs $vs
        }
    }
    lassign [yg::core::line_sensitivity [dict create tt $points] 1.8] value corner
    list [near $value 0.7925 0.0001] $corner
} -result {1 tt}

test key-round-trip {a point key gives back its temperature and supply} -body {
    yg::core::scale_label [yg::core::point_key 85 1.1]
} -result {85 1.1}

# Line share, slow start-ups and V_OUT

proc line_case {high} {
    set points {}
    foreach temp {0 27 50 85} {
        foreach scale {0.9 1.0 1.1} vs [list 0.0700 0.0701 $high] {
            dict set points [yg::core::point_key $temp $scale] vs $vs
        }
    }
    return [yg::core::line_failures [dict create tt $points] 1.8]
}

test line-just-under {V_S moving 0.49 %/V passes the core's share of the line row} -body {
    # 0.49 %/V of 70.1 mV over 0.36 V is 0.1237 mV
    llength [line_case [expr {0.0700 + 0.0049 * 0.0701 * 0.36}]]
} -result 0

test line-just-over {V_S moving 0.51 %/V fails at every temperature and names the point} -body {
    set failures [line_case [expr {0.0700 + 0.0051 * 0.0701 * 0.36}]]
    list [llength $failures] [string match {line: V_S moves 0.510 %/V * at tt, 0 C,*} [lindex $failures 0]]
} -result {4 1}

test line-falling {V_S falling with VDD counts the same as rising} -body {
    llength [line_case [expr {0.0700 - 0.0051 * 0.0701 * 0.36}]]
} -result 4

# Judge slow power-ups against a fast one at 0.9 x VDD, 0 and 27 C
proc slow_case {ratio} {
    set table {{m1 x1 g s1 0 n pair 1 sat} {m2 x2 g s2 0 n pair 10 sat} {ms g g 0 0 n sink 1 driver}}
    set fast [dict create tt [dict create p0_90 {vs 0.0714} p27_90 {vs 0.0714}]]
    set values {}
    foreach key {p0_90 p27_90} {
        set vs [expr {0.0714 * $ratio}]
        dict set values ${key}_x1 0.2
        dict set values ${key}_x2 0.3
        dict set values ${key}_g 0.44
        dict set values ${key}_s2 $vs
        dict set values ${key}_x1rep 0.2
        dict set values ${key}_im1 [expr {$vs / 569400.0}]
        foreach {name value} {kick 1e-12 drift 1e-6 t_up 0.7 idd -1e-6 icore 4e-7} {
            dict set values ${key}_$name $value
        }
    }
    set saved [list $yg::core::slow_temperatures_c $yg::core::slow_scales]
    set yg::core::slow_temperatures_c {0 27}
    set yg::core::slow_scales {0.9}
    set sizes {rs2_ohm 569400.0 ramp_us 1000000 ratio_k 10 casc_units 1 casc_units2 10 mirror_units 2 mirror_casc_units 2}
    set facts {vdd 1.8}
    # Stand a small table in for the core's own while judging
    rename ::yg::core::devices ::core_test_devices
    proc ::yg::core::devices {sizes topology} [list return $table]
    set status [catch {yg::core::judge_slow $facts $sizes follower tt $values $fast} points]
    rename ::yg::core::devices {}
    rename ::core_test_devices ::yg::core::devices
    lassign $saved yg::core::slow_temperatures_c yg::core::slow_scales
    if {$status} {
        error $points
    }
    return $points
}

test slow-just-inside {a slow power-up 0.99 % off the fast one passes} -body {
    dict get [slow_case 0.9901] p0_90 pass
} -result 1

test slow-just-outside {a slow power-up 1.01 % off the fast one fails and is named} -body {
    set points [slow_case 1.0101]
    list [dict get $points p0_90 pass] \
        [string match {slow start-up: with a 1000 ms ramp at tt, 0 C, 0.9 x VDD, V_S ends 1.01 % off*} \
            [lindex [yg::core::slow_failures [dict create tt [dict create 1000 $points]]] 0]]
} -result {0 1}

test slow-start-voltage {a core up at 0.7 of a 1 s ramp to 1.62 V started at 1.134 V} -body {
    format %.3f [dict get [slow_case 1.0] p27_90 start_vdd]
} -result 1.134

test slow-failed-run {a slow run that failed is named} -body {
    yg::core::slow_failures [dict create ss [dict create 100 [dict create error {timestep too small}]]]
} -result {{slow start-up: the run with a 100 ms ramp at ss failed: timestep too small}}

test vout-orders {the V_OUT range is found whichever corner holds each end} -body {
    set one [dict create tt [dict create p0_90 {vout 0.7}] ss [dict create p0_90 {vout 0.9}]]
    set two [dict create ss [dict create p0_90 {vout 0.9}] tt [dict create p0_90 {vout 0.7}]]
    list [yg::core::vout_range $one] [yg::core::vout_range $two]
} -result {{0.7 0.9} {0.7 0.9}}

# Device tables

set table_sizes {ratio_k 10 casc_units 1 casc_units2 10 mirror_units 2 mirror_casc_units 2}

test table-unknown {an unknown connection is refused and named} -body {
    yg::core::devices $table_sizes diode
} -returnCodes error -result {parameter topology: 'diode' is not one of plain, wide, follower}

test table-follower {the level-shifted diode names one driver, the sink on G} -body {
    lmap row [yg::core::devices $table_sizes follower] {expr {[lindex $row 8] eq "driver" ? [lindex $row 0] : [continue]}}
} -result ms

test table-plain {the plain diode has no M1C and M1's drain on G} -body {
    set table [yg::core::devices $table_sizes plain]
    list [lsearch -index 0 $table m1c] [lrange [lsearch -inline -index 0 $table m1] 1 2]
} -result {-1 {g g}}

test table-wide {the wide-swing diode has M1C's drain on G} -body {
    lindex [lsearch -inline -index 0 [yg::core::devices $table_sizes wide] m1c] 1
} -result g

test table-ratio {M2C carries the pair's ratio} -body {
    lindex [lsearch -inline -index 0 [yg::core::devices $table_sizes follower] m2c] 7
} -result 10

test table-cascode-size {M1C, M2C, the subtractor's cascode and nothing else take the cascode unit} -body {
    lsort [lmap row [yg::core::devices $table_sizes follower] {expr {[lindex $row 6] eq "casc" ? [lindex $row 0] : [continue]}}]
} -result {m1c m2c mnsc}

# ngspice output of the point runs

test output-good {a clean point output gives its values} -body {
    dict get [yg::size::parse_output [file join $cases points_good.out] {p27_100_s2 p27_100_g}] p27_100_g
} -result 0.44

test output-missing {an output without a node fails} -body {
    yg::size::parse_output [file join $cases points_missing.out] {p27_100_s2 p27_100_g}
} -returnCodes error -match glob -result {*lacks p27_100_g}

test output-garbled {a measure line left with its window fails} -body {
    yg::size::parse_output [file join $cases points_garbled.out] {p27_100_s2 p27_100_g}
} -returnCodes error -match glob -result {*garbled value for p27_100_g*}

test output-failed {an operating point that ngspice could not find fails} -body {
    yg::size::parse_output [file join $cases points_failed.out] {p27_100_s2 p27_100_g}
} -returnCodes error -match glob -result {*reports an error*}

# Decks and one power-up against a DC solution

set facts [yg::kit::load sky130]
set request $::request_base
set plan [yg::size::plan $facts $request]
set sky_sizes [yg::size::core_sizes $facts $request $plan {w 20 l 2}]

test deck-points {a deck holds one power-up a point and names every node of each} -body {
    lassign [yg::core::points_deck $facts $sky_sizes follower tt] deck names
    set nodes [llength [yg::core::all_nodes [yg::core::devices $sky_sizes follower]]]
    list [regexp -all -line {^tran } $deck] [expr {[llength $names] == 12 * ($nodes + 1 + 7)}] \
        [regexp -line [format {^Rs2 s2 0 %s$} [dict get $sky_sizes rs2_ohm]] $deck]
} -result {12 1 1}

test deck-cascode-default {without a cascode size M2C and the M1C replica are drawn at the pair unit} -body {
    lassign [yg::core::points_deck $facts $sky_sizes follower tt] deck names
    list [regexp -line {^Xm2c_10 pg cg x2 0 \S+ w=20 l=2$} $deck] [regexp -line {^Xm1crep_1 pgrep cg x1rep 0 \S+ w=20 l=2$} $deck]
} -result {1 1}

test deck-cascode-own {a cascode size of its own reaches M2C and the M1C replica, and leaves M2 at the pair unit} -body {
    set own [yg::size::core_sizes $facts [dict merge $request {casc_w 0.4 casc_l 8.5}] $plan {w 20 l 2}]
    lassign [yg::core::points_deck $facts $own follower tt] deck names
    list [regexp -line {^Xm2c_10 pg cg x2 0 \S+ w=0.4 l=8.5$} $deck] \
        [regexp -line {^Xm1crep_1 pgrep cg x1rep 0 \S+ w=0.4 l=8.5$} $deck] \
        [regexp -line {^Xm2_10 x2 g s2 0 \S+ w=20 l=2$} $deck]
} -result {1 1 1}

test power-up-equals-dc {the settled power-up at tt, 27 C equals a DC solution started from it} -body {
    set folder [file join [::tcltest::temporaryDirectory] core_dc_[pid]]
    file mkdir $folder
    yg::size::spiceinit $folder $facts
    puts "core.test: one power-up and one operating point at tt, 27 C"
    lassign [yg::core::points_deck $facts $sky_sizes follower tt 27 1.0] deck names
    set values [yg::size::parse_output [yg::size::run_ngspice $folder up $deck] $names]

    # Solve the same circuit at DC from the power-up's end state
    set nodes [yg::core::all_nodes [yg::core::devices $sky_sizes follower]]
    set sets [lmap node $nodes {string cat "v($node)=" [dict get $values p27_100_$node]}]
    set dc [string map [list "Vdd vdd 0 pwl(0 0 5u 1.8)" "Vdd vdd 0 1.8"] [lindex [split $deck .] 0]]
    set lines [lrange [split $deck \n] 0 [lsearch [split $deck \n] .control]-1]
    set lines [lmap line $lines {expr {[string match {Vdd vdd 0 pwl*} $line] ? "Vdd vdd 0 1.8" : $line}}]
    lappend lines ".nodeset [join $sets]" ".control" "set num_threads=1" "option temp=27" "op"
    foreach node $nodes {
        lappend lines "echo \"dc_$node = \$&v($node)\""
    }
    lappend lines ".endc" ".end"
    set dc_values [yg::size::parse_output [yg::size::run_ngspice $folder dc [join $lines \n]\n] \
        [lmap node $nodes {string cat dc_ $node}]]
    file delete -force $folder

    # Compare V_S within 0.05 mV and every node within 2 mV
    set far {}
    foreach node $nodes {
        set limit [expr {$node eq "s2" ? 5e-5 : 2e-3}]
        if {abs([dict get $values p27_100_$node] - [dict get $dc_values dc_$node]) > $limit} {
            lappend far $node
        }
    }
    set far
} -result {}

cleanupTests
