# Whole core at its operating point

namespace eval yg::core {
    variable temperatures_c {0 27 50 85}
    variable supply_scales {0.9 1.0 1.1}
    variable corners {tt ss ff sf fs}
    variable topologies {plain wide follower}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable driver_limit_v 0.010
    variable kick_limit 0.01
    variable settle_limit_v 0.0005
    variable slow_ramps_us {100000 1000000}
    variable slow_temperatures_c {0 27}
    variable slow_scales {0.9 1.1}
    variable slow_hold_us 1000
    variable slow_match 0.01
    variable line_limit_pct_v 0.5
}

proc yg::core::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# Devices

# Return the device table of a core and its loop, one row a device
#
# A row is {name drain gate source body type size units role}. The role says which rule holds the
# device: sat (V_DS at least 4 V_T), driver (the named gate driver of M1), kick (start-up, off at the
# operating point) or free (start-up sense and leak, which sit in triode by design).
proc yg::core::devices {sizes topology} {
    variable topologies
    if {$topology ni $topologies} {
        error "parameter topology: '$topology' is not one of [join $topologies {, }]"
    }
    set ratio [dict get $sizes ratio_k]
    set casc [dict get $sizes casc_units]
    set casc2 [dict get $sizes casc_units2]
    set mirror [dict get $sizes mirror_units]
    set mirror_casc [dict get $sizes mirror_casc_units]

    # Pair and its cascodes: the plain diode has M1's drain on G under the PMOS cascode, the wide-swing
    # diode has M1C's drain on G
    if {$topology eq "plain"} {
        set rows [list [list m1 g g s1 0 n pair 1 sat]]
        set d1 g
    } else {
        set d1 [expr {$topology eq "wide" ? "g" : "d1"}]
        set rows [list [list m1 x1 g s1 0 n pair 1 sat] [list m1c $d1 cg x1 0 n casc $casc sat]]
    }
    lappend rows \
        [list m2 x2 g s2 0 n pair $ratio sat] \
        [list m2c pg cg x2 0 n casc $casc2 sat] \
        [list mp1 y1 pg vddc vddc p mirror $mirror sat] \
        [list mpc1 $d1 pcg y1 vddc p mirror $mirror_casc sat] \
        [list mp2 y2 pg vddc vddc p mirror $mirror sat] \
        [list mpc2 pg pcg y2 vddc p mirror $mirror_casc sat]

    # Level shift from the cascode's drain to G
    if {$topology eq "follower"} {
        lappend rows [list mf vddc d1 g 0 n follower 1 sat] [list ms g g 0 0 n sink 1 driver]
    }

    # Cascode biases that track, both fed from G
    lappend rows [list mn3 pcg g 0 0 n copy 1 sat] \
        [list mpw pcg pcg vddc vddc p pbias 1 sat] \
        [list mp3 cg pcg vddc vddc p pbias 1 sat] \
        [list mnw cg cg 0 0 n nbias 1 sat]

    # Kick into G while the core is off. A PMOS on PG pulls SUB up and an NMOS on CG pulls it down, so SUB
    # is high in the zero-current state, where leakage pulls PG low and leaves CG low, and near VSS once
    # the whole bias chain runs; a source follower from VDD on SUB drives G while SUB is high. The
    # pull-down sits on CG rather than G, because G rises with the kick before the biases do.
    lappend rows [list msu vddc sub gk 0 n kick 1 kick] \
        [list mss sub pg vddc vddc p sense 1 free] \
        [list msl sub cg 0 0 n leak 1 free]

    # Subtractor, F2I mirror and VCO bias at lock
    lappend rows [list mns xs g 0 0 n pair 1 sat] \
        [list mnsc vout cg xs 0 n casc $casc sat] \
        [list mpo yo oa vdd vdd p mirror $mirror sat] \
        [list mpoc vout pcg yo vdd p mirror $mirror_casc sat] \
        [list mpf yf oa vdd vdd p mirror $mirror sat] \
        [list mpfc xf pcg yf vdd p mirror $mirror_casc sat] \
        [list mv vin vout vdd vdd p vco_in 1 sat] \
        [list mvn vbn vbn 0 0 n vco_n 1 sat] \
        [list mvn2 vbp vbn 0 0 n vco_n 1 sat] \
        [list mvp vbp vbp vdd vdd p vco_p 1 sat]
    return $rows
}

proc yg::core::all_nodes {rows} {
    set nodes {}
    foreach row $rows {
        foreach node [lrange $row 1 3] {
            if {$node ni {0 vdd vddc s1 gk} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# Decks

proc yg::core::instance_lines {facts sizes rows {loop 1}} {
    set suffix [dict get $facts spice_length]
    set lines {}
    foreach row $rows {
        lassign $row name drain gate source body type size units
        if {!$loop && $name in {mns mnsc mpo mpoc mpf mpfc mv mvn mvn2 mvp}} {
            continue
        }
        set model [dict get $facts [expr {$type eq "n" ? "nmos" : "pmos"}]]
        set w [dict get $sizes ${size}_w]
        set l [dict get $sizes ${size}_l]
        # Repeat each unit as an instance of its own
        for {set unit 1} {$unit <= $units} {incr unit} {
            lappend lines "X${name}_$unit $drain $gate $source $body $model w=$w$suffix l=$l$suffix"
        }
    }
    return $lines
}

# Bench elements that stand in for what the core sees at lock
#
# R_S2 is the switched C_S2 as its mean resistance 1/(f_REF C_S2). Node X is held at V_REF, as the
# op-amp holds it. The op-amp output is the gate of a diode-connected replica of the F2I device that
# carries I_PTAT = V_S/R_S2, and V_OUT copies the gate of a diode-connected replica of the VCO input
# that carries its lock current. Ammeters read M1, the kick and the VCO input.
proc yg::core::bench_lines {facts sizes topology {loop 1}} {
    set lines [list "Rs2 s2 0 [dict get $sizes rs2_ohm]" "Vam1 s1 0 0" "Vamk gk g 0" "Vamc vdd vddc 0" \
        "Cdg [expr {$topology eq "follower" ? "d1 g" : "g 0"}] [expr {max([dict get $sizes comp_pf], 1e-6)}]p" \
        "Csu sub vddc [dict get $sizes startup_pf]p"]
    if {$loop} {
        set per_volt [expr {[dict get $sizes cap_ratio] * [dict get $sizes fref_hz] / [dict get $sizes vref]}]
        set amps_per_hz_volt [expr {[dict get $sizes vco_ref_na] * 1e-9 / [dict get $sizes vco_ref_hz] \
            / [dict get $sizes vco_ref_vdd]}]
        # Feed the replicas from a supply of their own, so that the supply current counts only the block
        set replicas [list \
            [list mprep yrep oa vddrep vddrep p mirror [dict get $sizes mirror_units]] \
            [list mpcrep oa pcg yrep vddrep p mirror [dict get $sizes mirror_casc_units]] \
            [list mvrep vrep vrep vddrep vddrep p vco_in 1]]
        lappend lines "Erep vddrep 0 vdd 0 1" {*}[instance_lines $facts $sizes $replicas] \
            "Bf2i oa 0 I = v(s2)/[dict get $sizes rs2_ohm]" \
            [format "Block vrep 0 I = %.6e*%.6e*v(s2)*v(vdd)" $amps_per_hz_volt $per_volt] \
            "Evout vout 0 vrep 0 1" "Vx xf 0 [dict get $sizes vref]" "Vamv vin vbn 0"

        # Set M1's drain target with a replica of M1C at M1's current, its drain where M2C's drain is
        lappend lines {*}[instance_lines $facts $sizes [list [list m1crep pgrep cg x1rep 0 n casc [dict get $sizes casc_units]]]] \
            "Epgrep pgrep 0 pg 0 1" "Fm1rep x1rep 0 vam1 1"
    }
    return $lines
}

proc yg::core::header {facts corner title} {
    set root [yg::kit::pdk_root]
    return [list "* yarrowgen core: $title" \
        ".lib [file join $root [dict get $facts spice_lib]] [dict get [dict get $facts corners] $corner]"]
}

proc yg::core::point_key {temp_c scale} {
    return p${temp_c}_[expr {round($scale * 100)}]
}

# Build the runs of one corner: at every temperature and supply the core and its loop power up from
# 0 V on every node, and each node is read at the end of the run and one window earlier
#
# Each point is its own power-up because the core has a zero-current state: an operating point found
# by Newton steps from a neighbouring point can land in it, while the real core leaves it through its
# power-on kick.
proc yg::core::points_deck {facts sizes topology corner {temperatures_c {}} {supply_scales {}}} {
    if {$temperatures_c eq ""} {
        set temperatures_c $yg::core::temperatures_c
    }
    if {$supply_scales eq ""} {
        set supply_scales $yg::core::supply_scales
    }
    set rows [devices $sizes $topology]
    set vdd [dict get $facts vdd]
    set ramp [dict get $sizes ramp_us]
    set stop [dict get $sizes settle_us]
    set early [expr {$stop - [dict get $sizes window_us]}]

    # Cap the time step at 100 ns, or for a slow ramp at half of the last window
    #
    # A slow ramp is quasi-static, so the coarse cap still catches the kick. Against a cap of a
    # twentieth of the window, V_S and the start time came out the same within 0.1 uV and 0.1 ms on
    # both kits, at a seventh to a tenth of the CPU.
    set step [expr {min(max(100, round($ramp * 0.5)), round([dict get $sizes window_us] * 500))}]
    set lines [header $facts $corner "power-up of the $topology core and loop at $corner"]
    lappend lines "Vdd vdd 0 pwl(0 0 ${ramp}u $vdd)" {*}[instance_lines $facts $sizes $rows] \
        {*}[bench_lines $facts $sizes $topology] ".options itl1=2000" ".control" "set num_threads=1"

    set nodes [concat [all_nodes $rows] x1rep]
    set names {}
    foreach temp $temperatures_c {
        foreach scale $supply_scales {
            set key [point_key $temp $scale]
            set level [expr {$scale * $vdd}]
            lappend lines "option temp=$temp" "alter @vdd\[pwl\] = \[ 0 0 ${ramp}u $level \]" \
                "tran 20n ${stop}u 0 ${step}n uic" "let last = length(time) - 1" "let time_end = time\[last\]"

            # Read every node at the end, and the largest change over the last window
            lappend lines "let drift = 0"
            foreach node $nodes {
                lappend lines "let value = v($node)\[last\]" "echo \"${key}_$node = \$&value\"" \
                    "meas tran early_$node find v($node) at=${early}u" \
                    "let change = abs(value - early_$node)" "if change > drift" "let drift = change" "end"
                lappend names ${key}_$node
            }
            lappend lines "echo \"${key}_drift = \$&drift\""
            # Average the currents over the last window, which holds the switching of no clock
            foreach {name probe} {im1 i(vam1) kick i(vamk) vco i(vamv) idd i(vdd) icore i(vamc)} {
                lappend lines "meas tran mean_$name avg $probe from=${early}u to=\$&time_end" \
                    "echo \"${key}_$name = \$&mean_$name\""
            }

            # Find the last time V_S stood 1 % off its end value
            lappend lines "let vs = v(s2)" "let vs_end = vs\[last\]" \
                "let off = abs(vs - vs_end) gt 0.01 * abs(vs_end)" "let t_up = vecmax(off * time)" \
                "echo \"${key}_t_up = \$&t_up\""
            lappend names ${key}_drift ${key}_im1 ${key}_kick ${key}_vco ${key}_idd ${key}_icore ${key}_t_up
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

# Judging

# Return the V_DS of a device, positive when it points the usual way for its type
proc yg::core::vds {row voltages} {
    lassign $row name drain gate source body type
    foreach node [list $drain $source] {
        if {![dict exists $voltages $node]} {
            error "operating point lacks node $node of $name"
        }
    }
    set value [expr {[dict get $voltages $drain] - [dict get $voltages $source]}]
    return [expr {$type eq "p" ? -$value : $value}]
}

# Return the device with the least margin over 4 V_T as {name margin}, refusing an empty table
proc yg::core::worst {margins} {
    if {[dict size $margins] == 0} {
        error "no device to judge"
    }
    set worst_name ""
    set worst_value 0.0
    dict for {name margin} $margins {
        if {$worst_name eq "" || $margin < $worst_value} {
            set worst_name $name
            set worst_value $margin
        }
    }
    return [list $worst_name $worst_value]
}

# Judge one operating point
#
# Every device of role sat needs V_DS of at least 4 V_T. The gate driver instead keeps M1's V_DS within
# 10 mV of its target, the source of a replica of M1C that carries M1's current with its drain where
# M2C's drain is, so the target is where the cascode bias puts M1's drain. The power-up must
# have settled (no node moving by more than 0.5 mV over the last window) and ended its kick (under 1 %
# of I_PTAT), and M1 must carry at least half of the current that V_S puts through R_S2, which turns
# away a core that never started.
proc yg::core::judge_point {rows values key temp_c vdd sizes} {
    variable driver_limit_v
    variable kick_limit
    variable settle_limit_v
    set voltages [dict create 0 0.0 vdd $vdd vddc $vdd s1 0.0 gk 0.0]
    foreach row $rows {
        foreach node [lrange $row 1 3] {
            if {$node ni {0 vdd vddc s1 gk}} {
                if {![dict exists $values ${key}_$node]} {
                    error "operating point $key lacks node $node"
                }
                dict set voltages $node [dict get $values ${key}_$node]
            }
        }
    }
    set vt [thermal_voltage $temp_c]
    set margins [dict create]
    set driver {}
    foreach row $rows {
        set role [lindex $row 8]
        if {$role eq "sat"} {
            dict set margins [lindex $row 0] [expr {[vds $row $voltages] - 4.0 * $vt}]
        } elseif {$role eq "driver"} {
            lappend driver [lindex $row 0]
        }
    }
    lassign [worst $margins] worst_name worst_margin

    # Hold the gate driver to M1's V_DS against its target
    set m1_row [lsearch -inline -index 0 $rows m1]
    set m1_error [expr {[vds $m1_row $voltages] - [dict get $values ${key}_x1rep]}]
    set driver_pass [expr {[llength $driver] == 0 || abs($m1_error) <= $driver_limit_v}]

    # Check that the core runs and the kick has ended
    set vs [dict get $voltages s2]
    set iptat [expr {$vs / [dict get $sizes rs2_ohm]}]
    set im1 [dict get $values ${key}_im1]
    set kick [dict get $values ${key}_kick]
    set running [expr {$iptat > 0 && $im1 >= 0.5 * $iptat}]
    set kick_pass [expr {abs($kick) <= $kick_limit * abs($iptat)}]
    set drift [dict get $values ${key}_drift]
    set settled [expr {$drift <= $settle_limit_v}]
    set pass [expr {$worst_margin >= 0 && $driver_pass && $running && $kick_pass && $settled}]
    set result [dict create margins $margins worst_name $worst_name worst_margin $worst_margin \
        driver $driver m1_error $m1_error driver_pass $driver_pass vs $vs iptat $iptat im1 $im1 \
        kick $kick kick_pass $kick_pass running $running drift $drift settled $settled \
        t_up [dict get $values ${key}_t_up] idd [expr {-[dict get $values ${key}_idd]}] \
        icore [dict get $values ${key}_icore] pass $pass]
    if {[dict exists $voltages vout]} {
        dict set result vout [dict get $voltages vout]
    }
    dict set result g [dict get $voltages g]
    return $result
}

# Judge every point of one corner
proc yg::core::judge_corner {facts sizes topology values} {
    variable temperatures_c
    variable supply_scales
    set rows [devices $sizes $topology]
    set points [dict create]
    foreach temp $temperatures_c {
        foreach scale $supply_scales {
            set key [point_key $temp $scale]
            dict set points $key [judge_point $rows $values $key $temp [expr {$scale * [dict get $facts vdd]}] $sizes]
        }
    }
    return $points
}

# Running

# Simulate one topology at every corner, a folder and an ngspice run a corner, and return the judged points
#
# With strict off, a corner whose runs fail holds {error message} in place of its points, so that a
# comparison can go on to the next connection.
proc yg::core::simulate {facts sizes topology folder {strict 1}} {
    variable corners
    set batch {}
    set wanted {}
    foreach corner $corners {
        lassign [points_deck $facts $sizes $topology $corner] deck names
        lappend batch [list [file join $folder core_${topology}_$corner] core $deck]
        lappend wanted $names
    }
    set results [dict create]
    foreach corner $corners log [yg::size::run_batch $batch [yg::size::jobs] $facts] names $wanted {
        if {[catch {judge_corner $facts $sizes $topology [yg::size::parse_output $log $names]} points]} {
            if {$strict} {
                error $points
            }
            set points [dict create error $points]
        }
        dict set results $corner $points
    }
    return $results
}

# Simulate power-ups from slow VDD ramps, which leakage can leave in the zero-current state, and judge
# each against the fast power-up at the same point: it must run within 1 ms of the ramp's end and come
# within 1 % of the fast power-up's V_S
proc yg::core::simulate_slow {facts sizes topology folder fast {strict 1}} {
    variable corners
    variable slow_ramps_us
    variable slow_temperatures_c
    variable slow_scales
    variable slow_hold_us
    set batch {}
    set wanted {}
    set runs {}

    # Start the longest ramps first, so that the short ones fill the cores left over
    foreach ramp [lsort -integer -decreasing $slow_ramps_us] {
        set slow_sizes [dict merge $sizes [dict create ramp_us $ramp settle_us [expr {$ramp + $slow_hold_us}] \
            window_us [expr {$slow_hold_us / 5}]]]
        foreach corner $corners {
            lassign [points_deck $facts $slow_sizes $topology $corner $slow_temperatures_c $slow_scales] deck names
            lappend batch [list [file join $folder core_${topology}_slow_${corner}_[expr {$ramp / 1000}]ms] core $deck]
            lappend wanted $names
            lappend runs [list $ramp $corner $slow_sizes]
        }
    }
    set results [dict create]
    foreach run $runs log [yg::size::run_batch $batch [yg::size::jobs] $facts] names $wanted {
        lassign $run ramp corner slow_sizes
        if {[catch {judge_slow $facts $slow_sizes $topology $corner [yg::size::parse_output $log $names] $fast} \
                points]} {
            if {$strict} {
                error $points
            }
            set points [dict create error $points]
        }
        dict set results $corner [expr {$ramp / 1000}] $points
    }
    return $results
}

proc yg::core::judge_slow {facts sizes topology corner values fast} {
    variable slow_temperatures_c
    variable slow_scales
    variable slow_match
    set rows [devices $sizes $topology]
    set points [dict create]
    foreach temp $slow_temperatures_c {
        foreach scale $slow_scales {
            set key [point_key $temp $scale]
            set point [judge_point $rows $values $key $temp [expr {$scale * [dict get $facts vdd]}] $sizes]
            set reference [dict get $fast $corner $key vs]
            set off [expr {[dict get $point vs] / $reference - 1.0}]
            dict set point off $off
            dict set point start_vdd [expr {$scale * [dict get $facts vdd] * \
                min(1.0, [dict get $point t_up] / ([dict get $sizes ramp_us] * 1e-6))}]
            dict set point pass [expr {[dict get $point pass] && abs($off) <= $slow_match}]
            dict set points $key $point
        }
    }
    return $points
}

# Return every slow power-up as {corner ramp error temp scale point} rows, error being empty for a run
# that gave its points and temp, scale and point empty for one that failed
proc yg::core::slow_each {slow} {
    set rows {}
    dict for {corner ramps} $slow {
        dict for {ramp points} $ramps {
            if {[dict exists $points error]} {
                lappend rows [list $corner $ramp [dict get $points error] {} {} {}]
                continue
            }
            dict for {key point} $points {
                lappend rows [list $corner $ramp {} {*}[scale_label $key] $point]
            }
        }
    }
    return $rows
}

# Return the failures of the slow power-ups as sentences
proc yg::core::slow_failures {slow} {
    set failures {}
    foreach row [slow_each $slow] {
        lassign $row corner ramp error temp scale point
        if {$error ne ""} {
            lappend failures "slow start-up: the run with a $ramp ms ramp at $corner failed: $error"
        } elseif {![dict get $point pass]} {
            lappend failures [format "slow start-up: with a %s ms ramp at %s, %s C, %s x VDD, V_S ends %.2f %% off the fast power-up" \
                $ramp $corner $temp $scale [expr {[dict get $point off] * 100}]]
        }
    }
    return $failures
}

# Summaries

proc yg::core::scale_label {key} {
    regexp {^p(\d+)_(\d+)$} $key -> temp percent
    return [list $temp [format %.1f [expr {$percent / 100.0}]]]
}

# Return the failures of a simulated core as sentences, one a failed rule and point
proc yg::core::failures {results} {
    set failures {}
    dict for {corner points} $results {
        dict for {key point} $points {
            lassign [scale_label $key] temp scale
            set where "$corner, $temp C, $scale x VDD"
            if {![dict get $point running]} {
                lappend failures "start-up: the core does not run at $where"
                continue
            }
            if {![dict get $point settled]} {
                lappend failures [format "settling: a node still moves %.2f mV over the last window at %s" \
                    [expr {[dict get $point drift] * 1e3}] $where]
            }
            if {![dict get $point kick_pass]} {
                lappend failures [format "start-up: the kick still carries %.3g nA at %s" \
                    [expr {[dict get $point kick] * 1e9}] $where]
            }
            dict for {device margin} [dict get $point margins] {
                if {$margin < 0} {
                    lappend failures [format "saturation: %s is %.1f mV short of 4 V_T at %s" \
                        $device [expr {-$margin * 1e3}] $where]
                }
            }
            if {![dict get $point driver_pass]} {
                lappend failures [format "gate driver: M1's V_DS is %.1f mV off its target at %s" \
                    [expr {[dict get $point m1_error] * 1e3}] $where]
            }
        }
    }
    return $failures
}

# Return the least margin of every device over all points as device -> {margin corner key}
proc yg::core::device_worst {results} {
    set worst [dict create]
    dict for {corner points} $results {
        dict for {key point} $points {
            dict for {device margin} [dict get $point margins] {
                if {![dict exists $worst $device] || $margin < [lindex [dict get $worst $device] 0]} {
                    dict set worst $device [list $margin $corner $key]
                }
            }
        }
    }
    return $worst
}

# Return the largest of a point figure over all points as {value corner key}, by absolute value
proc yg::core::largest {results figure} {
    set best {}
    dict for {corner points} $results {
        dict for {key point} $points {
            set value [dict get $point $figure]
            if {$best eq "" || abs($value) > abs([lindex $best 0])} {
                set best [list $value $corner $key]
            }
        }
    }
    return $best
}

# Return the points at one supply scale as {corner temp vs} rows, for the frequency plan
proc yg::core::source_points {results {scale 1.0}} {
    variable temperatures_c
    set rows {}
    dict for {corner points} $results {
        foreach temp $temperatures_c {
            lappend rows [list $corner $temp [dict get $points [point_key $temp $scale] vs]]
        }
    }
    return $rows
}

# Return what each device does, for reports
proc yg::core::describe {name} {
    set words [dict create \
        m1 {M1, one unit of the pair} m2 {M2, repeated units of the pair} \
        m1c {M1C, cascode of M1} m2c {M2C, cascode of M2, in the pair's ratio} \
        mp1 {PMOS mirror, output into M1's branch} mpc1 {cascode of that output} \
        mp2 {PMOS mirror, input on M2's branch} mpc2 {cascode of that input, its drain on both mirror gates} \
        mf {follower from M1C's drain to G} ms {sink of the follower on G} \
        mn3 {copy of G that feeds the PMOS cascode bias} mpw {diode of the PMOS cascode bias} \
        mp3 {copy that feeds the NMOS cascode bias} mnw {diode of the NMOS cascode bias} \
        msu {kick into G, a follower from VDD} mss {pull-up of the kick's gate, on PG} msl {pull-down of the kick's gate, on CG} \
        mns {subtractor sink, a copy of M1} mnsc {cascode of the subtractor sink} \
        mpo {subtractor source, a copy of I_OUT} mpoc {cascode of the subtractor source} \
        mpf {F2I device} mpfc {cascode of the F2I device, its drain at X} \
        mv {VCO input, its gate at V_OUT} mvn {NMOS diode of the VCO bias} mvn2 {NMOS copy of the VCO bias} \
        mvp {PMOS diode of the VCO bias}]
    if {![dict exists $words $name]} {
        error "device $name has no description"
    }
    return [dict get $words $name]
}

# Return the change of V_S over 0.9 to 1.1 x VDD in %/V at every corner and temperature, as
# {value corner temp} rows
proc yg::core::line_points {results vdd} {
    variable temperatures_c
    set rows {}
    dict for {corner points} $results {
        foreach temp $temperatures_c {
            set low [dict get $points [point_key $temp 0.9] vs]
            set high [dict get $points [point_key $temp 1.1] vs]
            set nominal [dict get $points [point_key $temp 1.0] vs]
            lappend rows [list [expr {100.0 * abs($high - $low) / $nominal / (0.2 * $vdd)}] $corner $temp]
        }
    }
    return $rows
}

# Return the largest change of V_S over 0.9 to 1.1 x VDD in %/V as {value corner temp}
proc yg::core::line_sensitivity {results vdd} {
    set best {}
    foreach row [line_points $results $vdd] {
        if {$best eq "" || [lindex $row 0] > [lindex $best 0]} {
            set best $row
        }
    }
    return $best
}

# Return the rows of a markdown table of every point: the least margin at each supply with the device
# that holds it, the worst error of M1's V_DS against its target, and the verdict
proc yg::core::point_rows {results} {
    variable corners
    variable temperatures_c
    variable supply_scales
    set lines [list "| corner | T (°C) | 0.9 × VDD | 1.0 × VDD | 1.1 × VDD | M1's V_DS against its target, worst | result |" \
        "|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        foreach temp $temperatures_c {
            set cells {}
            set error 0.0
            set pass 1
            foreach scale $supply_scales {
                set point [dict get $results $corner [point_key $temp $scale]]
                lappend cells [format "%.1f mV, %s" [expr {[dict get $point worst_margin] * 1e3}] \
                    [dict get $point worst_name]]
                if {abs([dict get $point m1_error]) > abs($error)} {
                    set error [dict get $point m1_error]
                }
                set pass [expr {$pass && [dict get $point pass]}]
            }
            lappend lines [format "| %s | %d | %s | %+.1f mV | %s |" $corner $temp [join $cells { | }] \
                [expr {$error * 1e3}] [expr {$pass ? "pass" : "FAIL"}]]
        }
    }
    return $lines
}

# Return a markdown section of the slow power-ups
proc yg::core::slow_rows {slow} {
    variable slow_hold_us
    set lines [list "### Start-up from slow VDD ramps" "" \
        "Leakage can leave the core in its zero-current state while VDD rises slowly. Each point below ramps VDD\
        from 0 V over the time given and holds it for [expr {$slow_hold_us / 1000}] ms; V_S must then come within 1 % of\
        the fast power-up at the same point, with every other rule of the fast power-up. The core starts once VDD\
        reaches the level given." "" \
        "| corner | T (°C) | supply | ramp (ms) | VDD at start (V) | V_S against the fast power-up | result |" \
        "|---|---|---|---|---|---|---|"]
    foreach row [slow_each $slow] {
        lassign $row corner ramp error temp scale point
        if {$error ne ""} {
            lappend lines "| $corner | | | $ramp | | the run failed | FAIL |"
        } else {
            lappend lines [format "| %s | %d | %s × VDD | %s | %.2f | %+.3f %% | %s |" $corner $temp $scale $ramp \
                [dict get $point start_vdd] [expr {[dict get $point off] * 100}] \
                [expr {[dict get $point pass] ? "pass" : "FAIL"}]]
        }
    }
    return $lines
}

# Return the points whose V_S moves more than the core's share of the line row, half of its 1 %/V, over
# 0.9 to 1.1 x VDD, as sentences
#
# A device can hold 4 V_T and still carry visibly less than its saturated current, which shows here
proc yg::core::line_failures {results vdd} {
    variable line_limit_pct_v
    set failures {}
    foreach row [line_points $results $vdd] {
        lassign $row value corner temp
        if {$value > $line_limit_pct_v} {
            lappend failures [format "line: V_S moves %.3f %%/V over 0.9 to 1.1 x VDD at %s, %d C, over %s %%/V" \
                $value $corner $temp $line_limit_pct_v]
        }
    }
    return $failures
}

# Return the lowest and highest V_OUT over every point
proc yg::core::vout_range {results} {
    set values {}
    dict for {corner points} $results {
        dict for {key point} $points {
            lappend values [dict get $point vout]
        }
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
