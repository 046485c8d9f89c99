# Sizing script tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sizing]
source [file join $root sizing size.tcl]

# Start from the defaults with no switch charge, which a request must give
set request_base [dict merge $yg::size::defaults {switch_cs1_ff 0 switch_cs2_ff 0}]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Run the script on a request into a scratch folder and return its exit status and output
proc size_run {arguments} {
    set scratch [file join [::tcltest::temporaryDirectory] sizing_[clock clicks]]
    file mkdir $scratch
    set command [list tclsh [file join $::root sizing size.tcl] {*}$arguments \
        -build [file join $scratch build] -out [file join $scratch out]]
    puts "sizing.test: running $arguments"
    set status [catch {exec {*}$command 2>@1} output]
    set written [llength [glob -nocomplain -directory [file join $scratch out] *.spice *.tcl]]
    file delete -force $scratch
    return [list $status $written $output]
}

# Weak inversion limit

test ic-just-under {IC 0.0999 is weak inversion} -body {
    yg::size::weak_pass 0.0999 0.1
} -result 1

test ic-at-limit {IC exactly 0.1 is not below the limit} -body {
    yg::size::weak_pass 0.1 0.1
} -result 0

test ic-just-over {IC 0.1001 fails} -body {
    yg::size::weak_pass 0.1001 0.1
} -result 0

test ic-from-gmid-deep {gm/ID equal to its weak reference gives IC 0} -body {
    near [yg::size::inversion_coefficient 1.0] 0.0 1e-12
} -result 1

test ic-from-gmid-hand {the gm/ID ratio of IC 0.1 by hand, 2/(1 + sqrt(1.4)) = 0.916080, gives back 0.1} -body {
    near [yg::size::inversion_coefficient 0.916080] 0.1 1e-5
} -result 1

test ic-from-gmid-refused {a gm/ID ratio of 2 or more is refused} -body {
    yg::size::inversion_coefficient 2.0
} -returnCodes error -match glob -result {gm/ID ratio 2.0 is outside*}

# Worst of several values

test worst-high-orders {the highest value is found in both orders} -body {
    list [yg::size::worst_high {3.5 7.25}] [yg::size::worst_high {7.25 3.5}]
} -result {7.25 7.25}

test worst-low-orders {the lowest value is found in both orders} -body {
    list [yg::size::worst_low {3.5 7.25}] [yg::size::worst_low {7.25 3.5}]
} -result {3.5 3.5}

# Eq. (7) against a hand calculation

test slope-hand {eq. (7) with eta 1 gives the hand value 8 x 1.3333 MHz/V x 86.17 uV/K x ln 10 = 2116.5 Hz/C} -body {
    near [yg::size::slope_hz_c 8.0 1e6 0.75 1.0 10] 2116.5 0.5
} -result 1

test slope-ln5 {K2/K1 = 5 gives ln 5 in place of ln 10 (1479 Hz/C)} -body {
    near [yg::size::slope_hz_c 8.0 1e6 0.75 1.0 5] 1479.4 0.5
} -result 1

test eta-one {V_S = V_T ln 10 gives eta_eff 1} -body {
    near [yg::size::eta_eff [expr {[yg::size::thermal_voltage 27] * log(10)}] 27] 1.0 1e-9
} -result 1

test iptat-hand {eq. (4) at 27 C with 1.6 pF, eta 1 gives 1 MHz x 1.6 pF x 25.865 mV x ln 10 = 95.29 nA} -body {
    near [expr {[yg::size::iptat_a 1e6 1.6e-12 1.0 10 27] * 1e9}] 95.29 0.01
} -result 1

test fit-slope {the fitted slope of a straight line is its slope} -body {
    near [yg::size::fit_slope {0 27 50 85} {100 154 200 270}] 2.0 1e-9
} -result 1

# Frequency plan

test frequency-pass {700 to 930 kHz with 700 kHz at 0 C passes} -body {
    yg::size::frequency_failures tt 700e3 930e3 1e6 400e3 700e3
} -result {}

test frequency-cold-just-under {f_PTAT(0 C) 399.9 kHz fails} -body {
    llength [yg::size::frequency_failures tt 399.9e3 480e3 1e6 400e3 399.9e3]
} -result 1

test frequency-cold-just-over {f_PTAT(0 C) 400.1 kHz passes} -body {
    llength [yg::size::frequency_failures tt 400.1e3 480e3 1e6 400e3 400.1e3]
} -result 0

test frequency-crosses-half {a range from 499.9 to 600 kHz crosses f_REF/2} -body {
    yg::size::frequency_failures tt 499.9e3 600e3 1e6 400e3 499.9e3
} -match glob -result {*crosses f_REF/2*}

test frequency-above-half {a range from 500.1 to 999.9 kHz crosses nothing} -body {
    yg::size::frequency_failures tt 500.1e3 999.9e3 1e6 400e3 500.1e3
} -result {}

test frequency-reaches-fref {a range from 900 kHz to 1.0001 MHz reaches f_REF} -body {
    yg::size::frequency_failures tt 900e3 1.0001e6 1e6 400e3 900e3
} -match glob -result {*reaches f_REF (*}

test frequency-above-fref {a range from 1.43 to 1.86 MHz, wholly above f_REF, fails} -body {
    yg::size::frequency_failures tt 1.43e6 1.86e6 1e6 400e3 1.43e6
} -match glob -result {*reaches f_REF (*}

# Unit counts

test pick-cs2-hand {95 nA over 1 MHz x 99.97 fF x 25.865 mV x ln 10 = 5.954 nA a unit gives 16 units} -body {
    yg::size::pick_cs2 {ratio_k 10 iptat_target_na 95 cs2_step 1} 1e6 99.97e-15
} -result 16

test pick-cs2-step {95 nA at 6.537 nA a wired unit is 14.5 units, so 16 in steps of 4} -body {
    yg::size::pick_cs2 {ratio_k 10 iptat_target_na 95 cs2_step 4} 1e6 109.77e-15
} -result 16

test pick-cs2-step-down {83 nA is 12.7 wired units, so 12 in steps of 4} -body {
    yg::size::pick_cs2 {ratio_k 10 iptat_target_na 83 cs2_step 4} 1e6 109.77e-15
} -result 12

test pick-cs2-under-half {a target under half of one unit is refused} -body {
    yg::size::pick_cs2 {ratio_k 10 iptat_target_na 2.9 cs2_step 1} 1e6 99.97e-15
} -returnCodes error -match glob -result {constraint C_S2:*}

test pick-cs2-over-half {a target just over half of one unit gives one unit} -body {
    yg::size::pick_cs2 {ratio_k 10 iptat_target_na 3.0 cs2_step 1} 1e6 99.97e-15
} -result 1

test pick-cs1-sized {the simulated V_S of the chosen pair gives 2 of 16 units} -body {
    lindex [yg::size::cs1_choices 16 1e6 0.75 400e3 {{0 0.06717} {85 0.08720}}] 0
} -result 2

test pick-cs1-orders {the same points in the other order give the same count} -body {
    lindex [yg::size::cs1_choices 16 1e6 0.75 400e3 {{85 0.08720} {0 0.06717}}] 0
} -result 2

test pick-cs1-moves {a V_S that takes the 8:1 range to f_REF gives 3 units} -body {
    lindex [yg::size::cs1_choices 16 1e6 0.75 400e3 {{0 0.075} {85 0.1}}] 0
} -result 3

test pick-cs1-step {in steps of 2 the count that moves to 3 units is not offered, so none fits} -body {
    lindex [yg::size::cs1_choices 16 1e6 0.75 400e3 {{0 0.075} {85 0.1}} 2] 0
} -result 0

test pick-cs1-none {a range too wide for every band gives no count} -body {
    lindex [yg::size::cs1_choices 16 1e6 0.75 400e3 {{0 0.01} {85 0.2}}] 0
} -result 0

# Switch settling

test settling-just-under {7 R_on C_S2 just under the 450 ns phase passes} -body {
    set phase [yg::size::phase_s 1e6 25e-9]
    yg::size::settling_failures [expr {0.999 * $phase / (7 * 1.6e-12)}] 1.6e-12 7 $phase 1e9
} -result {}

test settling-just-over {7 R_on C_S2 just over the 450 ns phase fails} -body {
    set phase [yg::size::phase_s 1e6 25e-9]
    yg::size::settling_failures [expr {1.001 * $phase / (7 * 1.6e-12)}] 1.6e-12 7 $phase 1e9
} -match glob -result {*switch settling*}

test ron-just-over {R_on 20.01 kOhm fails the 20 kOhm limit} -body {
    yg::size::settling_failures 20.01e3 1e-15 7 450e-9 20e3
} -match glob -result {*switch resistance*}

test ron-just-under {R_on 19.99 kOhm passes the 20 kOhm limit} -body {
    yg::size::settling_failures 19.99e3 1e-15 7 450e-9 20e3
} -result {}

test phase-hand {a 1 MHz clock with 25 ns gaps leaves 450 ns} -body {
    near [yg::size::phase_s 1e6 25e-9] 450e-9 1e-15
} -result 1

# ngspice output

test parse-good {a clean output gives every value} -body {
    set values [yg::size::parse_output [file join $cases good.out] {alpha beta gamma}]
    list [near [dict get $values alpha] 1.25e-6 1e-12] [dict get $values beta] [dict get $values gamma]
} -result {1 -3.5 42.0}

test parse-missing-file {a missing output fails} -body {
    yg::size::parse_output [file join $cases nothere.out] {alpha}
} -returnCodes error -match glob -result {*is missing}

test parse-empty {an empty output fails} -body {
    yg::size::parse_output [file join $cases empty.out] {alpha}
} -returnCodes error -match glob -result {*lacks alpha}

test parse-garbled {a garbled value fails} -body {
    yg::size::parse_output [file join $cases garbled.out] {alpha beta gamma}
} -returnCodes error -match glob -result {*garbled value for beta*}

test parse-nan {a nan fails} -body {
    yg::size::parse_output [file join $cases nan.out] {alpha beta gamma}
} -returnCodes error -match glob -result {*gives beta = nan}

test parse-missing-name {a missing name fails} -body {
    yg::size::parse_output [file join $cases missing_name.out] {alpha beta gamma}
} -returnCodes error -match glob -result {*lacks beta}

test parse-truncated {a name without a value fails} -body {
    yg::size::parse_output [file join $cases truncated.out] {alpha beta}
} -returnCodes error -match glob -result {*lacks beta}

test parse-repeated {a name given twice fails} -body {
    yg::size::parse_output [file join $cases repeated.out] {alpha beta gamma}
} -returnCodes error -match glob -result {*holds beta twice}

test parse-error-line {an ngspice error line fails} -body {
    yg::size::parse_output [file join $cases error.out] {alpha beta gamma}
} -returnCodes error -match glob -result {*reports an error*}

# Whole-core figures in the sizing

# Return a whole core whose nominal points carry the given V_S(T) at every corner, and the pair rows
proc core_of {vs_script {idd_of {}}} {
    set core [dict create]
    set pair_rows {}
    foreach corner {tt ss ff sf fs} {
        foreach temp {0 27 50 85} {
            set vs [apply [list {temp corner} $vs_script] $temp $corner]
            set idd [expr {$idd_of eq "" ? 1e-6 : [apply [list {corner} $idd_of] $corner]}]
            dict set core $corner [yg::core::point_key $temp 1.0] \
                [dict create vs $vs idd $idd icore 3e-7 iptat [expr {$vs / 569400.0}]]
            lappend pair_rows [dict create corner $corner temp $temp ic1 0.05 ic2 0.02 weak 1 slope_n 1.4]
        }
    }
    return [list $core [dict create rows $pair_rows]]
}

set sky_facts [yg::kit::load sky130]
set sky_plan [yg::size::plan $sky_facts $::request_base]

proc slope_error_case {error} {
    # V_S = V0 + b T fits b, while eq. (7) at eta_eff of 27 C gives (V0 + 27 b)/300.15
    set b 0.2e-3
    set v0 [expr {$b * (300.15 / (1.0 + $error) - 27.0)}]
    lassign [core_of "expr {$v0 + $b * \$temp}"] core pairs
    set judged [yg::size::judge_plan $::sky_facts $::request_base $::sky_plan $core $pairs]
    return [list [format %.2f [dict get $judged slope_err_pct]] [llength [dict get $judged failures]]]
}

test eq7-just-inside-high {a fit 7.9 % over eq. (7) passes, 2 % inside the row's 10 %} -body {
    slope_error_case 0.079
} -result {7.90 0}

test eq7-just-outside-high {a fit 8.1 % over eq. (7) fails, against node and drawn capacitances alike} -body {
    slope_error_case 0.081
} -result {8.10 2}

test eq7-just-outside-low {a fit 8.1 % under eq. (7) fails} -body {
    slope_error_case -0.081
} -result {-8.10 2}

# Plan with a switch charge on C_S1 that puts the node ratio a given error from the drawn one
proc drawn_case {drawn_err} {
    set unit_ff [expr {[dict get $::sky_plan unit_f] * 1e15}]
    set extra [expr {2 * $unit_ff * (1.0 / (1.0 + $drawn_err) - 1.0)}]
    set request [dict merge $::request_base [list switch_cs1_ff $extra]]
    set plan [yg::size::plan $::sky_facts $request 2]
    lassign [core_of {expr {0.0714 * ($temp + 273.15) / 300.15}}] core pairs
    set judged [yg::size::judge_plan $::sky_facts $request $plan $core $pairs]
    return [list [expr {abs([dict get $judged slope_err_pct]) < 1e-6}] [format %.2f [dict get $judged drawn_err_pct]] \
        [llength [dict get $judged failures]]]
}

test eq7-drawn-inside {a switch charge that moves the slope 7.9 % from the drawn plates passes} -body {
    drawn_case -0.079
} -result {1 -7.90 0}

test eq7-drawn-outside {a switch charge that moves the slope 8.1 % from the drawn plates fails} -body {
    drawn_case -0.081
} -result {1 -8.10 1}

test eq7-drawn-names {the failure names the drawn plates} -body {
    lassign [drawn_case -0.081] node drawn count
    set unit_ff [expr {[dict get $::sky_plan unit_f] * 1e15}]
    set request [dict merge $::request_base [list switch_cs1_ff [expr {2 * $unit_ff * (1.0 / 0.919 - 1.0)}]]]
    set plan [yg::size::plan $::sky_facts $request 2]
    lassign [core_of {expr {0.0714 * ($temp + 273.15) / 300.15}}] core pairs
    lindex [dict get [yg::size::judge_plan $::sky_facts $request $plan $core $pairs] failures] 0
} -match glob -result {*eq. (7) with the drawn plates*}

# Switch charge in the plan

test switch-node-ratio {the node ratio counts each node's switch charge by hand} -body {
    set request [dict merge $::request_base {switch_cs1_ff 5 switch_cs2_ff 17}]
    set plan [yg::size::plan $::sky_facts $request 2]
    set unit [dict get $plan unit_f]
    set hand [expr {(16 * $unit + 17e-15) / (2 * $unit + 5e-15)}]
    list [expr {abs([dict get $plan cap_ratio] / $hand - 1) < 1e-12}] [dict get $plan drawn_ratio] \
        [expr {abs([dict get $plan cs1_f] - 2 * $unit - 5e-15) < 1e-21}]
} -result {1 8.0 1}

test switch-choices-ratio {C_S1 counts are rated at the node ratio} -body {
    lassign [yg::size::cs1_choices 16 1e6 0.75 400e3 {{0 0.06} {85 0.08}} 2 1e-13 2e-14 0] best choices
    format %.4f [dict get [lindex $choices 0] ratio]
} -result [format %.4f [expr {16e-13 / 2.2e-13}]]

test switch-charge-missing {a request without the switch charge is refused, naming the bench} -body {
    lassign [size_run [list sky130 -request [file join $cases no_switch.req]]] status written output
    list $status $written [string match {*parameter switch_cs1_ff: 'none'*charge bench*} $output]
} -result {1 0 1}

test switch-charge-garbled {a switch charge with its unit written in is refused} -body {
    yg::size::check_request [dict merge $::request_base {switch_cs1_ff 4.9fF}]
} -returnCodes error -match glob -result {parameter switch_cs1_ff: '4.9fF'*}

test switch-charge-negative {a negative switch charge is refused} -body {
    yg::size::check_request [dict merge $::request_base {switch_cs2_ff -1}]
} -returnCodes error -match glob -result {parameter switch_cs2_ff: '-1'*}

test f2i-settling-just-under {2 x 7 R_on C_S1 just under the phase passes} -body {
    set phase [yg::size::phase_s 1e6 25e-9]
    yg::size::f2i_settling_failures [expr {0.999 * $phase / (14 * 0.22e-12)}] 0.22e-12 7 2 $phase
} -result {}

test f2i-settling-just-over {2 x 7 R_on C_S1 just over the phase fails} -body {
    set phase [yg::size::phase_s 1e6 25e-9]
    yg::size::f2i_settling_failures [expr {1.001 * $phase / (14 * 0.22e-12)}] 0.22e-12 7 2 $phase
} -match glob -result {*F2I switch settling*}

# Matching budget

test slope-error-constant {a constant ratio error moves the slope whole} -body {
    format %.6f [yg::size::slope_error 1.0 1.0]
} -result 1.000000

test slope-error-inverse {an error that falls as 1/T leaves the slope alone} -body {
    format %.6f [yg::size::slope_error [expr {2.0 / 273.15}] [expr {2.0 / 358.15}]]
} -result 0.000000

test slope-error-hand {a sample of the mirror bench by hand: -1.5530 % at 0 C, -1.2725 % at 85 C} -body {
    format %.4f [yg::size::slope_error -1.552951752 -1.272543667]
} -result -0.3714

test spread-hand {sample deviation and largest magnitude of 1 2 3 4} -body {
    lassign [yg::size::spread {1 2 3 4}] sigma largest mean
    list [format %.4f $sigma] $largest $mean
} -result {1.2910 4.0 2.5}

test spread-largest-orders {the largest magnitude is found in both orders} -body {
    list [lindex [yg::size::spread {-5 1}] 1] [lindex [yg::size::spread {1 -5}] 1]
} -result {5.0 5.0}

test spread-one-sample {one sample gives no spread} -body {
    yg::size::spread {0.3}
} -returnCodes error -match glob -result {matching: 1 samples*}

# Return matching deltas whose sample deviation is sigma for each name, two samples each
proc deltas_of {mirror sub opamp} {
    set deltas [dict create]
    foreach {name sigma} [list mirror $mirror mirror_bare $mirror sub $sub sub_bare $sub opamp $opamp] {
        set half [expr {$sigma / sqrt(2.0)}]
        dict set deltas $name [list $half [expr {-$half}]]
    }
    return $deltas
}

test matching-just-under {every term just under its share passes} -body {
    dict get [yg::size::judge_matching $::request_base [deltas_of 0.799 0.799 0.799]] failures
} -result {}

test matching-mirror-over {the F2I mirror just over 0.8 % fails and is named, and so does the same cell in the core} -body {
    set failures [dict get [yg::size::judge_matching $::request_base [deltas_of 0.801 0.1 0.1]] failures]
    list [llength $failures] [string match {*F2I mirror*0.801 %*} [lindex $failures 0]] \
        [string match {*PTAT core*} [lindex $failures 1]]
} -result {2 1 1}

test matching-sub-over {the subtractor just over 0.8 % fails, the mirror under it passes} -body {
    set failures [dict get [yg::size::judge_matching $::request_base [deltas_of 0.1 0.801 0.1]] failures]
    list [llength $failures] [string match {*subtractor*} [lindex $failures 0]]
} -result {1 1}

test matching-core-share {the core's share is the mirror's over ln 10} -body {
    set terms [dict get [yg::size::judge_matching $::request_base [deltas_of 0.5 0.1 0.1]] terms]
    list [format %.4f [dict get [lindex $terms 2] sigma]] [format %.4f [dict get [lindex $terms 2] share]]
} -result [list [format %.4f [expr {0.5 / log(10)}]] [format %.4f [expr {0.8 / log(10)}]]]

test matching-total-hand {the root sum of squares by hand} -body {
    set judged [yg::size::judge_matching $::request_base [deltas_of 0.5 0.2 0.3]]
    format %.4f [dict get $judged total]
} -result [format %.4f [expr {sqrt(0.25 + 0.04 + (0.5 / log(10)) ** 2 + 0.09 + 0.01)}]]

test matching-total-over {a total over 2 % fails though every term meets its share} -body {
    set request [dict merge $::request_base {matching_budget_pct 1.0}]
    set failures [dict get [yg::size::judge_matching $request [deltas_of 0.7 0.7 0.1]] failures]
    list [llength $failures] [string match {*root sum of squares*} [lindex $failures 0]]
} -result {1 1}

test eq7-ptat {an exactly PTAT V_S agrees with eq. (7)} -body {
    lassign [core_of {expr {0.0714 * ($temp + 273.15) / 300.15}}] core pairs
    expr {abs([dict get [yg::size::judge_plan $sky_facts $::request_base $sky_plan $core $pairs] slope_err_pct]) < 1e-9}
} -result 1

test core-scale-hand {V_S of 1.2 V_T ln 10 at every point carries 1.2 times the planned current} -body {
    lassign [core_of {expr {1.2 * [yg::size::thermal_voltage $temp] * log(10)}}] core
    format %.4f [yg::size::core_current_scale $sky_facts $sky_plan $core]
} -result 1.2000

test core-scale-orders {the largest ratio is taken whichever corner holds it} -body {
    set first [lindex [core_of {expr {($corner eq "ss" ? 1.3 : 1.2) * [yg::size::thermal_voltage $temp] * log(10)}}] 0]
    set second [lindex [core_of {expr {($corner eq "tt" ? 1.3 : 1.2) * [yg::size::thermal_voltage $temp] * log(10)}}] 0]
    list [format %.4f [yg::size::core_current_scale $sky_facts $sky_plan $first]] \
        [format %.4f [yg::size::core_current_scale $sky_facts $sky_plan $second]]
} -result {1.3000 1.3000}

test core-scale-floor {a core carrying less than planned keeps the planned current} -body {
    lassign [core_of {expr {0.9 * [yg::size::thermal_voltage $temp] * log(10)}}] core
    yg::size::core_current_scale $sky_facts $sky_plan $core
} -result 1.0

test supply-just-under {2.299 uA simulated and 1.7 uA of budgets pass the 4 uA row} -body {
    lassign [core_of {expr {0.07}} {expr {2.299e-6}}] core
    set supply [yg::size::judge_supply $::request_base $sky_plan $core]
    list [format %.3f [dict get $supply total_ua]] [llength [dict get $supply failures]]
} -result {3.999 0}

test supply-just-over {2.301 uA simulated fails the 4 uA row} -body {
    lassign [core_of {expr {0.07}} {expr {2.301e-6}}] core
    llength [dict get [yg::size::judge_supply $::request_base $sky_plan $core] failures]
} -result 1

test supply-orders {the largest current is taken whichever corner holds it} -body {
    set first [lindex [core_of {expr {0.07}} {expr {$corner eq "ff" ? 2.0e-6 : 1.0e-6}}] 0]
    set second [lindex [core_of {expr {0.07}} {expr {$corner eq "tt" ? 2.0e-6 : 1.0e-6}}] 0]
    list [dict get [yg::size::judge_supply $::request_base $sky_plan $first] corner] \
        [dict get [yg::size::judge_supply $::request_base $sky_plan $second] corner]
} -result {ff tt}

# V_REF pick

proc vref_entry {vref margins {failures {}}} {
    return [dict create vref $vref headroom [dict create {*}$margins] failures $failures]
}

test vref-highest {the highest candidate with every margin at 25 mV or more is picked} -body {
    dict get [yg::size::pick_vref [list [vref_entry 0.55 {a 0.08 b 0.06}] [vref_entry 0.6 {a 0.05 b 0.0425}] \
        [vref_entry 0.65 {a 0.03 b 0.009}]] 0.025] vref
} -result 0.6

test vref-just-past {a margin 0.1 mV under 25 mV turns the higher candidate away} -body {
    dict get [yg::size::pick_vref [list [vref_entry 0.6 {a 0.05 b 0.0251}] [vref_entry 0.65 {a 0.05 b 0.0249}]] 0.025] vref
} -result 0.6

test vref-at-margin {a margin of exactly 25 mV is enough} -body {
    dict get [yg::size::pick_vref [list [vref_entry 0.6 {a 0.05}] [vref_entry 0.65 {a 0.025}]] 0.025] vref
} -result 0.65

test vref-orders {unequal candidates give the same pick in both orders} -body {
    set low [vref_entry 0.5 {a 0.1}]
    set high [vref_entry 0.7 {a 0.04}]
    list [dict get [yg::size::pick_vref [list $low $high] 0.025] vref] \
        [dict get [yg::size::pick_vref [list $high $low] 0.025] vref]
} -result {0.7 0.7}

test vref-switch-failure {a candidate whose switch fails is not picked, however wide its margins} -body {
    dict get [yg::size::pick_vref [list [vref_entry 0.6 {a 0.05}] \
        [vref_entry 0.7 {a 0.2} {{switch settling: too slow}}]] 0.025] vref
} -result 0.6

test vref-none {no candidate with the margin names the V_REF constraint} -body {
    yg::size::pick_vref [list [vref_entry 0.6 {a 0.01}] [vref_entry 0.65 {a -0.02}]] 0.025
} -returnCodes error -match glob -result {constraint V_REF: no candidate of 0.6, 0.65 V*25.0 mV*}

test vref-empty {an empty candidate list is refused} -body {
    yg::size::pick_vref {} 0.025
} -returnCodes error -match glob -result {constraint V_REF: no candidate*}

test vref-garbled-margin {a garbled margin is refused and named} -body {
    yg::size::pick_vref [list [vref_entry 0.6 {a 0.05 b x1}]] 0.025
} -returnCodes error -match glob -result {*garbled margin for b*}

test vref-garbled-voltage {a garbled V_REF is refused} -body {
    yg::size::pick_vref [list [vref_entry 0,6 {a 0.05}]] 0.025
} -returnCodes error -match glob -result {*garbled voltage '0,6'*}

test vref-missing-headroom {a candidate without margins is refused} -body {
    yg::size::pick_vref [list [dict create vref 0.6 failures {}]] 0.025
} -returnCodes error -match glob -result {*lacks headroom*}

test vref-kit-value {a kit value is the only candidate} -body {
    yg::size::vref_candidates {vref 0.75 vdd 1.8}
} -result 0.75

test vref-kit-auto {auto takes the kit's candidates} -body {
    yg::size::vref_candidates {vref auto vdd 1.2 vref_candidates {0.5 0.6}}
} -result {0.5 0.6}

test vref-kit-auto-missing {auto without candidates is refused} -body {
    yg::size::vref_candidates {vref auto vdd 1.2}
} -returnCodes error -match glob -result {*gives no vref_candidates}

test vref-kit-garbled {a candidate at or above VDD is refused} -body {
    yg::size::vref_candidates {vref auto vdd 1.2 vref_candidates {0.5 1.2}}
} -returnCodes error -match glob -result {parameter vref_candidates: '1.2'*}

test vref-kit-word {a kit V_REF that is neither a voltage nor auto is refused} -body {
    yg::size::vref_candidates {vref high vdd 1.2}
} -returnCodes error -match glob -result {parameter vref: 'high'*}

# Loop time constant floor

proc loop_case {cc_pf floor_us} {
    set request [dict merge $::request_base [dict create cc_pf $cc_pf cc_tau_min_us $floor_us]]
    set plan [yg::size::plan $::sky_facts $request]
    set rows {}
    foreach temp {0 85} f {700e3 900e3} {
        lappend rows [dict create corner tt temp $temp fptat $f slope_n 1.4 iptat 100e-9]
    }
    set loop [yg::size::judge_loop $::sky_facts $request $plan [dict create rows $rows]]
    return [list [format %.3f [expr {[dict get $loop tau_fast_s] * 1e6}]] [dict get $loop fastest temp] \
        [llength [dict get $loop failures]]]
}

test loop-fastest {the fastest point is the cold one, 15 pF x 1.4 x 23.54 mV/(700 kHz x 219.5 fF x 0.75 V) = 4.289 us} -body {
    loop_case 15 0
} -result {4.289 0 0}

test loop-floor-just-under {a floor 0.01 us over the fastest tau fails} -body {
    lindex [loop_case 15 4.299] 2
} -result 1

test loop-floor-just-over {a floor 0.01 us under the fastest tau passes} -body {
    lindex [loop_case 15 4.279] 2
} -result 0

# Lock cap of the sensor benches

set lock_facts {vref 0.75 fref_hz 1e6}
set lock_plan {cc_f 15e-12 cs1_f 0.2e-12 cs2_f 1.6e-12 cb1_f 8e-12}

proc lock_row {corner temp f {iptat 100e-9}} {
    return [dict create corner $corner temp $temp fptat $f slope_n 1.25 iptat $iptat]
}

proc lock_figures {cap} {
    return [list [dict get $cap lock_corner] [format %.4f [expr {[dict get $cap lock_loop_s] * 1e6}]] \
        [format %.4f [expr {[dict get $cap lock_core_s] * 1e6}]] [format %.2f [expr {[dict get $cap lock_total_s] * 1e6}]] \
        [dict get $cap lock_cap_us]]
}

test lock-cap-hand {C_S2 halved at 700 kHz: loop 15 pF x 1.25 x 23.5382 mV/(350 kHz x 0.2 pF x 0.75 V) = 8.4065 us,\
        core 16 pF/((1.6 uS + 100 nA/(1.25 x 23.5382 mV))/2) = 6.4016 us, 8 x 8.4065 + 30/350 kHz = 152.97 us, so 160 us} -body {
    lock_figures [yg::size::lock_cap $lock_facts $lock_plan [list [lock_row tt 0 700e3] [lock_row tt 85 900e3]]]
} -result {tt 8.4065 6.4016 152.97 160}

test lock-cap-core-longer {C_B1 of 20 pF makes the core's 40 pF/2.4994 uS = 16.0041 us the one that counts, 214 us, so 220 us} -body {
    set cap [yg::size::lock_cap $lock_facts [dict replace $lock_plan cb1_f 20e-12] [list [lock_row tt 0 700e3]]]
    list [format %.4f [expr {[dict get $cap lock_tau_s] * 1e6}]] [dict get $cap lock_cap_us]
} -result {16.0041 220}

test lock-cap-orders {the slowest corner sets the cap in both orders} -body {
    set rows [list [lock_row tt 0 700e3] [lock_row ss 0 650e3]]
    list [dict get [yg::size::lock_cap $lock_facts $lock_plan $rows] lock_corner] \
        [dict get [yg::size::lock_cap $lock_facts $lock_plan [lreverse $rows]] lock_corner]
} -result {ss ss}

test lock-cap-round-at {a total of exactly 150 us stays 150 us} -body {
    yg::size::lock_cap_us [expr {(150e-6 - 30.0 / 400e3) / 8}] 400e3
} -result 150

test lock-cap-round-past {a total just past 150 us is rounded up to 160 us} -body {
    yg::size::lock_cap_us [expr {(150.01e-6 - 30.0 / 400e3) / 8}] 400e3
} -result 160

test lock-cap-no-cold-point {points without 0 C can't set the cap} -body {
    yg::size::lock_cap $lock_facts $lock_plan [list [lock_row tt 27 700e3]]
} -returnCodes error -result {no point at 0 C to set the lock cap}

test lock-cap-garbled {a point without its current is refused} -body {
    yg::size::lock_cap $lock_facts $lock_plan [list [dict create corner tt temp 0 fptat 700e3 slope_n 1.25]]
} -returnCodes error -match glob -result {*iptat*}

# Reasons of the committed reports

test report-reasons-plain {no reason in the committed reports is printed inside Tcl braces} -body {
    set lines {}
    foreach kit {sky130 sg13g2} {
        set channel [open [file join $root sizing $kit.md]]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[string match {| `yg_*} $line] && [regexp {[{}]} $line]} {
                lappend lines $line
            }
        }
    }
    set lines
} -result {}

# Cascode unit and pair area

test casc-default {a request without a cascode size takes the pair unit} -body {
    yg::size::cascode_size $::request_base 8 5.5
} -result {8 5.5}

test casc-own {a cascode size of its own is taken as given, each side apart} -body {
    list [yg::size::cascode_size [dict merge $::request_base {casc_w 0.4 casc_l 8.5}] 8 5.5] \
        [yg::size::cascode_size [dict merge $::request_base {casc_l 10}] 8 5.5]
} -result {{0.4 8.5} {8 10}}

test casc-garbled {a cascode width that is no number is refused and named} -body {
    yg::size::check_request [dict merge $::request_base {casc_w 0.4um}]
} -returnCodes error -result {parameter casc_w: '0.4um' is neither pair nor a positive length in um}

test casc-zero {a cascode length of 0 is refused} -body {
    yg::size::check_request [dict merge $::request_base {casc_l 0}]
} -returnCodes error -result {parameter casc_l: '0' is neither pair nor a positive length in um}

test casc-missing {a cascode key left without a value is refused} -body {
    yg::size::check_request [dict merge $::request_base {casc_l {}}]
} -returnCodes error -result {parameter casc_l: '' is neither pair nor a positive length in um}

test area-pair-unit {cascodes at the pair unit give the drawn estimate, 13 x 6.62 x 4 x 11.455 = 3943.3 um2} -body {
    set area [yg::size::pair_area $::request_base 8 5.5]
    list [format %.1f [dict get $area pair_um2]] [format %.1f [dict get $area gate_um2]] [dict get $area sites]
} -result {3943.3 968.0 52}

test area-own-cascode {0.4/8.5 cascodes set the pitch, 13 x 9.62 x 2 x (8 + 0.4 + 6.91) = 3829.3 um2} -body {
    set area [yg::size::pair_area [dict merge $::request_base {casc_w 0.4 casc_l 8.5}] 8 5.5]
    list [format %.1f [dict get $area pair_um2]] [format %.1f [dict get $area gate_um2]]
} -result {3829.3 521.4}

test area-just-under {0.4/8.92 cascodes give 3996.5 um2, within the budget} -body {
    set request [dict merge $::request_base {casc_w 0.4 casc_l 8.92}]
    yg::size::pair_area_failures $request [dict get [yg::size::pair_area $request 8 5.5] pair_um2]
} -result {}

test area-just-over {0.4/8.93 cascodes give 4000.5 um2, over the budget} -body {
    set request [dict merge $::request_base {casc_w 0.4 casc_l 8.93}]
    yg::size::pair_area_failures $request [dict get [yg::size::pair_area $request 8 5.5] pair_um2]
} -result {{pair area: 4001 um2 exceeds 4000 um2}}

test values-cascode-rows {the cascode size follows yg_casc_ratio, the pair unit unless the request gives its own} -body {
    set pairs {w 8 l 5.5}
    list [yg::size::values_cascode $::request_base $pairs {yg_casc_ratio 10 yg_cmim_w 8}] \
        [yg::size::values_cascode [dict merge $::request_base {casc_l 10}] $pairs {yg_casc_ratio 10 yg_cmim_w 8}]
} -result {{yg_casc_ratio 10 yg_casc_w 8 yg_casc_l 5.5 yg_cmim_w 8} {yg_casc_ratio 10 yg_casc_w 8 yg_casc_l 10 yg_cmim_w 8}}

# Whole runs that must stop

test run-nokit {an unknown kit exits non-zero and names the kit} -body {
    lassign [size_run nokit] status written output
    list $status $written [string match {*unknown kit 'nokit'*} $output]
} -result {1 0 1}

test run-unknown-key {an unknown request key exits non-zero and names it} -body {
    lassign [size_run [list sky130 -request [file join $cases unknown_key.req]]] status written output
    list $status $written [string match {*parameter cap_ratio*} $output]
} -result {1 0 1}

test run-frequency {f_PTAT(0 C) above f_REF can't be met and names the frequency plan} -body {
    lassign [size_run [list sky130 -request [file join $cases unmeetable_frequency.req]]] status written output
    list $status $written [string match {*constraint frequency plan*} $output]
} -result {1 0 1}

test run-settling {a 2 ns phase can't be met and names switch settling} -body {
    lassign [size_run [list sky130 -request [file join $cases unmeetable_settling.req]]] status written output
    list $status $written [string match {*constraint switch settling*} $output]
} -result {1 0 1}

test run-weak {a long, narrow unit at the sensor's current can't be met and names weak inversion} -body {
    lassign [size_run [list sky130 -request [file join $cases unmeetable_weak.req]]] status written output
    list $status $written [string match {*constraint weak inversion*} $output]
} -result {1 0 1}

test run-garbled-casc {a garbled cascode width exits non-zero and names it} -body {
    lassign [size_run [list sg13g2 -request [file join $cases garbled_casc.req]]] status written output
    list $status $written [string match {*parameter casc_w: '0.4um'*} $output]
} -result {1 0 1}

# Known misses of the open list

proc pending_file {rows} {
    return [makeFile [join $rows \n] pending_[clock clicks]]
}

test miss-key {a failure is named by the words before its colon} -body {
    yg::size::miss_key sg13g2 {gate driver: M1's V_DS is -11.0 mV off its target}
} -result sizing.sg13g2.gate_driver

test miss-key-garbled {a failure without a constraint name is refused} -body {
    yg::size::miss_key sg13g2 {M1's V_DS is off}
} -returnCodes error -match glob -result {*names no constraint*}

test miss-all-listed {failures whose constraints are listed are known misses} -body {
    set path [pending_file {{yarrowgen:miss:sizing.sg13g2.line        reason} {yarrowgen:bench:lock  other}}]
    yg::size::sort_misses sg13g2 {{line: 0.7 %/V at ss, 85 C} {line: 0.6 %/V at tt, 85 C}} $path
} -result {sizing.sg13g2.line {} {}}

test miss-one-unlisted {a failure that no row names stays a failure} -body {
    set path [pending_file {{yarrowgen:miss:sizing.sg13g2.line  reason}}]
    yg::size::sort_misses sg13g2 {{line: 0.7 %/V} {gate driver: -11.0 mV}} $path
} -result {sizing.sg13g2.line {{gate driver: -11.0 mV}} {}}

test miss-unlisted-first {the order of the failures does not change the sort} -body {
    set path [pending_file {{yarrowgen:miss:sizing.sg13g2.line  reason}}]
    yg::size::sort_misses sg13g2 {{gate driver: -11.0 mV} {line: 0.7 %/V}} $path
} -result {sizing.sg13g2.line {{gate driver: -11.0 mV}} {}}

test miss-stale {a listed miss of the kit that no longer fails must be dropped} -body {
    set path [pending_file {{yarrowgen:miss:sizing.sg13g2.line  reason} {yarrowgen:miss:sizing.sg13g2.gate_driver  reason}}]
    yg::size::sort_misses sg13g2 {{line: 0.7 %/V}} $path
} -result {sizing.sg13g2.line {} sizing.sg13g2.gate_driver}

test miss-other-kit {a listed miss of the other kit is left alone} -body {
    set path [pending_file {{yarrowgen:miss:sizing.sg13g2.line  reason}}]
    yg::size::sort_misses sky130 {} $path
} -result {{} {} {}}

test miss-no-pending {a missing open list is refused} -body {
    yg::size::sort_misses sg13g2 {{line: 0.7 %/V}} [file join [::tcltest::temporaryDirectory] no_such_pending]
} -returnCodes error -match glob -result {parameter pending: * is missing}

# CPU time of the ngspice runs

test cpu-added {a run's children line adds user and system time} -body {
    set yg::size::ngspice_cpu_s 1.5
    yg::size::add_cpu [makeFile "0m0.001s 0m0.002s\n1m2.500s 0m0.250s" run.cpu]
    format %.3f $yg::size::ngspice_cpu_s
} -result 64.250

test cpu-missing {a run that left no CPU time fails} -body {
    yg::size::add_cpu [file join [::tcltest::temporaryDirectory] no_such.cpu]
} -returnCodes error -match glob -result {*left no CPU time*}

test cpu-garbled {a garbled times line fails} -body {
    yg::size::add_cpu [makeFile "0m0.001s 0m0.002s\n1.2 0.3" garbled.cpu]
} -returnCodes error -match glob -result {*garbled CPU time*}

# Unit MIM side

test mim-side-ten-nm {a MIM side is rounded to 10 nm, because the generator centres the plate} -body {
    list [yg::size::mim_side $sky_facts [expr {2e-15 * (6.914 + 0.15) ** 2}]] \
        [yg::size::mim_side $sky_facts [expr {2e-15 * (6.916 + 0.15) ** 2}]] \
        [yg::size::mim_side $sky_facts [expr {2e-15 * (6.925 + 0.15) ** 2}]]
} -result {6.91 6.92 6.93}

test mim-side-under {a side that rounds under the kit minimum is refused} -body {
    yg::size::mim_side $sky_facts [expr {2e-15 * (1.99 + 0.15) ** 2}]
} -returnCodes error -match glob -result {constraint unit capacitor: side 1.990 um is under the kit minimum*}

cleanupTests
