# Core connections compared on both kits

source [file join [file dirname [file normalize [info script]]] size.tcl]

namespace eval yg::compare {
    variable kits {sky130 sg13g2}
    variable requests {sky130 {} sg13g2 sizing/sg13g2.req}
    variable names {
        plain {plain diode} wide {diode through the cascode} follower {level-shifted diode}
    }
    # Sizes tried on SG13G2 against the line share, the last being the request's own
    variable attempts {
        {mirror 0.5/10, follower 0.15/10} {f2i_w 0.5 core_follower_w 0.15}
        {mirror 1/10, follower 0.6/10} {f2i_w 1 core_follower_w 0.6}
        {mirror 0.8/10, follower 0.2/10} {}
    }
}

proc yg::compare::say {text} {
    puts "compare.tcl: $text"
    flush stdout
}

# Return the facts, request, plan and pair unit of a kit
#
# SKY130 takes its pair unit and C_S1 from the committed sizing in sizing/sky130.tcl, so that the
# comparison simulates the sized design. SG13G2 takes the provisional request and plans C_S1 at eta = 1.
proc yg::compare::setup {kit} {
    variable requests
    set root $yg::size::root
    set facts [yg::kit::load $kit]
    set request $yg::size::defaults
    set file [dict get $requests $kit]
    if {$file ne ""} {
        set request [dict merge $request [yg::size::read_request [file join $root $file]]]
    }
    yg::size::check_request $request

    # Pick V_REF as the sizing does where the kit leaves it open
    if {[dict get $facts vref] eq "auto"} {
        set folder [file join $root build compare $kit vref]
        file mkdir $folder
        yg::size::spiceinit $folder $facts
        dict set facts vref [dict get [yg::size::rate_vrefs $facts $request \
            [yg::size::vref_candidates $facts] $folder] vref]
    }
    if {$kit eq "sky130"} {
        set path [file join $root sizing sky130.tcl]
        if {![file readable $path]} {
            error "$path is missing: run make size first"
        }
        set sized [source $path]
        set plan [yg::size::plan $facts $request [dict get $sized yg_cs1_units]]
        set pair [dict create w [dict get $sized yg_pair_w] l [dict get $sized yg_pair_l]]
    } else {
        set plan [yg::size::plan $facts $request]
        set pair [dict create w [lindex [dict get $request pair_widths] 0] l [lindex [dict get $request pair_lengths] 0]]
    }
    return [list $facts $request $plan $pair]
}

# Sum up one simulated topology, counting a corner whose runs failed as 12 failed points
proc yg::compare::summary {facts request plan all_corners} {
    set core [dict filter $all_corners script {corner points} {expr {![dict exists $points error]}}]
    set failures [yg::core::failures $core]
    set points 0
    set failed 0
    set errors {}
    dict for {corner points_of} $all_corners {
        if {[dict exists $points_of error]} {
            incr points 12
            incr failed 12
            lappend errors "$corner: [dict get $points_of error]"
        }
    }
    dict for {corner points_of} $core {
        dict for {key point} $points_of {
            incr points
            if {![dict get $point pass]} {
                incr failed
            }
        }
    }
    set worst {}
    dict for {device row} [yg::core::device_worst $core] {
        if {$worst eq "" || [lindex $row 0] < [lindex $worst 1]} {
            set worst [list $device {*}$row]
        }
    }
    set running [expr {[llength $errors] == 0}]
    dict for {corner points_of} $core {
        dict for {key point} $points_of {
            set running [expr {$running && [dict get $point running]}]
        }
    }
    set result [dict create failures $failures points $points failed $failed worst $worst running $running \
        error [yg::core::largest $core m1_error] errors $errors core $core]
    if {$running} {
        dict set result supply [yg::size::judge_supply $request $plan $core]
    }
    return $result
}

proc yg::compare::where {corner key} {
    lassign [yg::core::scale_label $key] temp scale
    return "$corner, $temp °C, $scale × VDD"
}

# Run the SG13G2 attempts at the line share, and return {label summary} pairs
proc yg::compare::run_attempts {} {
    variable attempts
    lassign [setup sg13g2] facts request plan pair
    set results {}
    set index 0
    foreach {label overrides} $attempts {
        incr index
        say "simulating SG13G2 attempt $index, $label"
        set tried [dict merge $request $overrides]
        set sizes [yg::size::core_sizes $facts $tried $plan $pair]
        set core [yg::core::simulate $facts $sizes follower \
            [file join $yg::size::root build compare sg13g2 attempt$index] 0]
        set summary [summary $facts $tried $plan $core]
        dict set summary line [yg::core::line_sensitivity [dict get $summary core] [dict get $facts vdd]]
        lappend results $label $summary
    }
    return $results
}

# Run every topology on every kit
proc yg::compare::run {} {
    variable kits
    set root $yg::size::root
    set all [dict create]
    foreach kit $kits {
        lassign [setup $kit] facts request plan pair
        set folder [file join $root build compare $kit]
        file mkdir $folder
        dict set all $kit setup [list $facts $request $plan $pair]
        foreach topology $yg::core::topologies {
            say "simulating the $topology core on $kit at every corner, 0 to 85 C, 0.9 to 1.1 x VDD"
            set sizes [yg::size::core_sizes $facts $request $plan $pair]
            set core [yg::core::simulate $facts $sizes $topology [file join $folder $topology] 0]
            set summary [summary $facts $request $plan $core]
            if {$topology eq "follower"} {
                say "simulating slow VDD ramps of the follower core on $kit"
                set slow [yg::core::simulate_slow $facts $sizes $topology [file join $folder $topology] \
                    [dict get $summary core] 0]
                dict set all $kit slow $slow
                dict set summary slow_failures [yg::core::slow_failures $slow]
                dict set summary line_failures [yg::core::line_failures [dict get $summary core] [dict get $facts vdd]]
                dict set summary line [yg::core::line_sensitivity [dict get $summary core] [dict get $facts vdd]]
                dict set summary vout [yg::core::vout_range [dict get $summary core]]
            }
            dict set all $kit $topology [dict create core $core summary $summary]
            set worst [dict get $summary worst]
            say [format "%s on %s: %d of %d points fail, least margin %.1f mV (%s at %s)" $topology $kit \
                [dict get $summary failed] [dict get $summary points] [expr {[lindex $worst 1] * 1e3}] \
                [lindex $worst 0] [where [lindex $worst 2] [lindex $worst 3]]]
        }
    }
    dict set all attempts [run_attempts]
    return $all
}

# Write the circuit of the chosen connection with the sizes of both kits
proc yg::compare::write_circuit {all} {
    upvar 1 out out
    variable kits
    lappend out "## Circuit" ""
    lappend out "The level-shifted diode, with its loop devices at lock, is below. Nets: G is the gate of M1 and M2,\
        X1 and X2 their drains, S2 the source of M2 (V_S), D1 the drain of M1C, PG the drain of M2C and the gate of\
        the PMOS mirror, Y1 and Y2 the mirror drains, CG and PCG the NMOS and PMOS cascode gates, SUB the kick's\
        gate, VOUT the integrator node, XF node X, OA the op-amp output, VIN, VBN and VBP the VCO bias. VDDC is VDD\
        through an ammeter, and S1, GK and VIN are ammeter nodes tied by 0 V sources to VSS, G and VBN. Every\
        NMOS body is on VSS (0), every PMOS body on VDD. Units are repeated instances." ""
    set kit_sizes {}
    foreach kit $kits {
        lassign [dict get $all $kit setup] facts request plan pair
        dict set kit_sizes $kit [yg::size::core_sizes $facts $request $plan $pair]
    }
    lappend out "| device | does | drain | gate | source | SKY130 W/L (µm) × units | SG13G2 W/L (µm) × units |" \
        "|---|---|---|---|---|---|---|"
    foreach row [yg::core::devices [dict get $kit_sizes sky130] follower] \
            other [yg::core::devices [dict get $kit_sizes sg13g2] follower] {
        lassign $row device drain gate source body type size units
        set sky [dict get $kit_sizes sky130]
        set sg [dict get $kit_sizes sg13g2]
        lappend out [format "| %s | %s | %s | %s | %s | %s/%s × %d | %s/%s × %d |" $device [yg::core::describe $device] \
            $drain $gate $source [dict get $sky ${size}_w] [dict get $sky ${size}_l] $units \
            [dict get $sg ${size}_w] [dict get $sg ${size}_l] [lindex $other 7]]
    }
    lappend out ""
    set rows {}
    foreach kit $kits {
        set sizes [dict get $kit_sizes $kit]
        lappend rows [format "| %s | %.1f kΩ | %s pF | %s pF | %s V |" $kit [expr {[dict get $sizes rs2_ohm] / 1e3}] \
            [dict get $sizes comp_pf] [dict get $sizes startup_pf] [dict get $sizes vref]]
    }
    lappend out "Two capacitors complete the core: C_DG from D1 to G, and C_SU from VDD to SUB, which raises SUB with a\
        fast VDD ramp. The bench elements are R_S2 from S2 to VSS, a source holding XF at V_REF, and the two\
        replicas that set OA and VOUT." ""
    lappend out "| kit | R_S2 | C_DG | C_SU | V_REF |" "|---|---|---|---|---|" {*}$rows ""
}

# Write the table of every connection on both kits and the choice
proc yg::compare::write_summary {all} {
    upvar 1 out out
    variable kits
    variable names
    lappend out "| kit | connection | points failing (of 60) | least V_DS − 4 V_T | M1's V_DS against its target | core current | result |" \
        "|---|---|---|---|---|---|---|"
    set passing {}
    foreach kit $kits {
        foreach topology $yg::core::topologies {
            set summary [dict get $all $kit $topology summary]
            lassign [dict get $summary worst] device margin corner key
            lassign [dict get $summary error] error error_corner error_key
            set current [expr {[dict get $summary running] ? [format "%.2f × I_PTAT" \
                [dict get [dict get $summary supply] core_iptat]] : "does not run everywhere"}]
            set error_text [expr {$topology eq "follower" ? [format "%+.1f mV" [expr {$error * 1e3}]] : "no driver"}]
            set pass [expr {[dict get $summary failed] == 0}]
            if {$pass} {
                dict lappend passing $topology $kit
            }
            lappend out [format "| %s | %s | %d | %.1f mV (%s at %s) | %s | %s | %s |" $kit [dict get $names $topology] \
                [dict get $summary failed] [expr {$margin * 1e3}] $device [where $corner $key] $error_text $current \
                [yg::size::verdict $pass]]
        }
    }
    lappend out ""

    # Choice
    set both {}
    dict for {topology kits_passed} $passing {
        if {[llength $kits_passed] == [llength $kits]} {
            lappend both $topology
        }
    }
    if {$both eq "follower"} {
        lappend out "## Choice" ""
        lappend out "The level-shifted diode is chosen, because it is the only connection that holds every device on\
            both kits. On SKY130, where M1's V_GS stays near 0.4 V, all three pass. On SG13G2, M1's V_GS falls to\
            about 50 mV at ff, 85 °C, so the plain diode leaves M1 under 4 V_T, and the diode through the cascode,\
            which needs V_GS of M1 ≥ 8 V_T, leaves M1C under 4 V_T. The follower lifts M1C's drain by its own V_GS\
            and leaves M1's drain to the cascode bias, so its sink, the gate driver, may sit under 4 V_T without\
            moving M1's V_DS. Its cost is a follower branch, a capacitor from M1C's drain to G that keeps the local\
            loop stable (the core oscillates without it), and, on SG13G2, a follower sink twice the pair unit, so\
            that the follower carries several times I_PTAT, because its V_GS falls with temperature while the lift\
            it must give rises." ""
    } else {
        lappend out "## Choice" ""
        lappend out "Connections that pass on both kits: [expr {$both eq "" ? "none" : [join $both {, }]}]. The sizing\
            uses \`core_topology\` of its request." ""
    }
    write_other_rules $all
}

# Return the lowest V(G), the V_DS of the follower's sink, as {value corner key}
proc yg::compare::least_gate {core} {
    set least {}
    dict for {corner points} $core {
        dict for {key point} $points {
            if {$least eq "" || [dict get $point g] < [lindex $least 0]} {
                set least [list [dict get $point g] $corner $key]
            }
        }
    }
    return $least
}

# Write the start-up, line, driver and V_OUT figures of the chosen connection on both kits
proc yg::compare::write_other_rules {all} {
    upvar 1 out out
    variable kits
    lappend out "### More than saturation" ""
    lappend out "A device can hold 4 V_T and still carry visibly less than its saturated current when it is not in\
        weak inversion, and that shows as a change of V_S with VDD. The core's share of the 1 %/V \`line\` row is\
        taken as half of it. The start-up check ramps VDD over 100 ms and 1 s at 0 and 27 °C and 0.9 and 1.1 × VDD\
        and needs V_S within 1 % of the fast power-up 1 ms after the ramp. M1's target is the source of a replica\
        of M1C that carries M1's current (V_S/R_S2) with its drain at PG, where M2C's drain is; M1C sets M1's\
        drain, so the rule shows that the follower lifts M1C's drain far enough. The sink \`ms\` has V_DS = V(G),\
        given in the last column; it is the one device held to that rule instead of 4 V_T." ""
    lappend out "| kit | slow start-ups failing (of 40) | largest change of V_S with VDD | V_OUT over every point | least V_DS of \`ms\` |" \
        "|---|---|---|---|---|"
    foreach kit $kits {
        set summary [dict get $all $kit follower summary]
        lassign [dict get $summary line] line line_corner line_temp
        lassign [dict get $summary vout] vout_low vout_high
        lassign [least_gate [dict get $summary core]] gate gate_corner gate_key
        lappend out [format "| %s | %d | %.3f %%/V at %s, %d °C (%s) | %.0f to %.0f mV | %.1f mV at %s |" $kit \
            [llength [dict get $summary slow_failures]] $line $line_corner $line_temp \
            [expr {[llength [dict get $summary line_failures]] == 0 ? "pass" : "FAIL"}] \
            [expr {$vout_low * 1e3}] [expr {$vout_high * 1e3}] [expr {$gate * 1e3}] [where $gate_corner $gate_key]]
    }
    lappend out ""
    lappend out "On SG13G2 at 1.08 V the M1 branch leaves its two PMOS devices little more than 4 V_T each, and they\
        are in moderate inversion, so V_S follows VDD. The three mirror and follower sizes below were tried on top\
        of the SG13G2 request, the last being the one the table above uses. The cascode unit of its own that\
        holds V_S within the core's share of the \`line\` row is the SG13G2 request's, and *SG13G2 attempts at the\
        line share* gives the sizes tried on the way." ""
    lappend out "| attempt | points failing (of 60) | least V_DS − 4 V_T | largest change of V_S with VDD |" "|---|---|---|---|"
    set index 0
    foreach {label summary} [dict get $all attempts] {
        incr index
        lassign [dict get $summary worst] device margin corner key
        lassign [dict get $summary line] line line_corner line_temp
        lappend out [format "| %d, %s | %d | %.1f mV (%s at %s) | %.2f %%/V at %s, %d °C |" $index $label \
            [dict get $summary failed] [expr {$margin * 1e3}] $device [where $corner $key] $line $line_corner $line_temp]
    }
    lappend out ""
}

# Write the current and area of the chosen connection on both kits
proc yg::compare::write_budgets {all} {
    upvar 1 out out
    variable kits
    lappend out "## Budgets" ""
    lappend out "The supply estimate adds the largest simulated DC current at nominal VDD (core, subtractor, F2I device,\
        VCO bias) to the whole budgets of the op-amp, VCO and clock generators. The capacitor plates count C_C,\
        C_B1 and C_B2 as each kit's sizing request gives them (design review R33) and the core's compensation and\
        kick capacitors, all as MIM." ""
    lappend out "| kit | supply estimate | core current | capacitor plates |" "|---|---|---|---|"
    foreach kit $kits {
        lassign [dict get $all $kit setup] facts request plan pair
        set summary [dict get $all $kit follower summary]
        if {![dict get $summary running]} {
            continue
        }
        set supply [dict get $summary supply]
        lappend out [format "| %s | %.2f µA against 4 µA (%s) | %.2f × I_PTAT against 2 × I_PTAT of the plan | %.0f µm² against 15,000 µm² (%s) |" \
            $kit [dict get $supply total_ua] [yg::size::verdict [expr {[dict get $supply total_ua] <= 4.0}]] \
            [dict get $supply core_iptat] [dict get $plan cap_um2] \
            [yg::size::verdict [expr {[dict get $plan cap_um2] <= [dict get $request cap_budget_um2]}]]]
    }
    lappend out ""
    lappend out "The core draws more than the 2 × I_PTAT that the plan gave it, for the follower and the two bias\
        branches, and the excess comes out of the margin between the sum of the plan's budgets and the 4 µA row.\
        The SG13G2 MIM holds 1.5 fF/µm² against 2 fF/µm², which is why its request takes a smaller C_C, C_B1\
        and C_B2 (*SG13G2 sizing report*)." ""
}

# Write every point of the chosen connection on both kits
proc yg::compare::write_points {all} {
    upvar 1 out out
    variable kits
    foreach kit $kits {
        set core [dict get $all $kit follower core]
        if {[llength [dict get $all $kit follower summary errors]] > 0} {
            lappend out "## Level-shifted diode on $kit" "" \
                "Runs failed: [join [dict get $all $kit follower summary errors] {; }]" ""
            continue
        }
        lappend out "## Level-shifted diode on $kit, every point" ""
        lappend out "The least V_DS − 4 V_T at each point, with the device that holds it." ""
        lappend out {*}[yg::core::point_rows $core] ""
    }
}

# Write where the other connections fail
proc yg::compare::write_failures {all} {
    upvar 1 out out
    variable kits
    variable names
    lappend out "## Where the other connections fail" ""
    lappend out "| kit | connection | device | least V_DS − 4 V_T | at |" "|---|---|---|---|---|"
    foreach kit $kits {
        foreach topology {plain wide} {
            foreach error [dict get $all $kit $topology summary errors] {
                regexp {^(\S+): .*reports an error: (.*)$} $error -> corner message
                lappend out "| $kit | [dict get $names $topology] | all | the power-up does not converge ($message) | $corner |"
            }
            set worst [yg::core::device_worst [dict get $all $kit $topology summary core]]
            set failing [lsort -real -index 1 [lmap {device row} $worst {list $device [lindex $row 0] [lindex $row 1] [lindex $row 2]}]]
            foreach row [lrange $failing 0 2] {
                lassign $row device margin corner key
                if {$margin >= 0} {
                    continue
                }
                lappend out [format "| %s | %s | %s | %.1f mV | %s |" $kit [dict get $names $topology] $device \
                    [expr {$margin * 1e3}] [where $corner $key]]
            }
        }
    }
    lappend out ""
}

# Write the comparison report
proc yg::compare::write_doc {path all run cpu_s} {
    set out {}
    lappend out "# Core connection on SKY130 and SG13G2" ""
    lappend out "This file is generated by sizing/compare.tcl. Don't edit it by hand. It was made by the run\
        \`$run\`, which took [format %.0f $cpu_s] s of CPU with one ngspice thread a run." ""
    lappend out "The PTAT core must keep every device whose drain current sets or copies I_PTAT, and every device\
        that carries a loop current, at V_DS ≥ 4 V_T at the 5 corners, at 0, 27, 50 and 85 °C and at 0.9, 1.0 and\
        1.1 × VDD, in one topology for both kits. The device that drives M1's gate is held instead to keeping M1's\
        V_DS within 10 mV of its target. Three connections of M1 were simulated with the same devices around them:\
        the cascoded pair with M1C:M2C in the pair's 1:10 ratio, a wide-swing PMOS mirror, cascode biases that\
        track (PMOS and NMOS diodes fed from G), a start-up kick, and the subtractor, F2I device and VCO bias at\
        lock." ""
    lappend out "| connection | M1's gate | M1's V_DS |" "|---|---|---|"
    lappend out "| plain diode | on M1's own drain, M1 without a cascode | V_GS of M1 |"
    lappend out "| diode through the cascode | on M1C's drain (wide swing) | set by the cascode bias; M1C needs V_GS of M1 ≥ 8 V_T |"
    lappend out "| level-shifted diode | driven by a follower from M1C's drain, with a sink on G | set by the cascode bias; the follower's V_GS lifts M1C's drain |"
    lappend out ""
    lappend out "Each point is a power-up from 0 V, read once it has settled, and the bench elements are those of the\
        sizing report: C_S2 as 1/(f_REF C_S2), X held at V_REF, replicas that set the op-amp output and V_OUT at lock.\
        SKY130 uses the sizes of the *SKY130 sizing report*. SG13G2 uses the sizes of its sizing request, at 1.2 V\
        with V_REF = [dict get [lindex [dict get $all sg13g2 setup] 0] vref] V as its sizing picks it, and C_S1\
        planned at η = 1; the *SG13G2 sizing report* holds its full sizing." ""

    write_circuit $all
    write_summary $all
    write_budgets $all
    write_points $all
    write_failures $all

    set channel [open $path w]
    puts -nonewline $channel [join $out \n]\n
    close $channel
}

proc yg::compare::main {} {
    set root $yg::size::root
    set run "tclsh sizing/compare.tcl, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    set yg::size::ngspice_cpu_s 0.0
    set all [run]
    set cpu_s [expr {$yg::size::ngspice_cpu_s + [yg::size::own_cpu_s]}]
    set path [file join $root doc core_sky130_sg13g2.md]
    write_doc $path $all $run $cpu_s
    say "wrote $path"
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[catch {yg::compare::main} message]} {
        puts stderr "compare.tcl: FAIL $message"
        exit 1
    }
    exit 0
}
