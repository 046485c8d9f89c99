# Sizing of the PTAT frequency-locked loop

namespace eval yg::size {
    # CPU seconds of the ngspice runs of this sizing run
    variable ngspice_cpu_s 0.0
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable temperatures_c {0 27 50 85}
    variable corners {tt ss ff sf fs}
    variable lock_taus 8
    variable lock_windows 3
    variable lock_periods 10

    # Default request, every value can be overridden by a request file
    variable defaults [dict create \
        ratio_k          10 \
        iptat_target_na  95 \
        cs2_units        auto \
        cs1_units        auto \
        cs2_step         4 \
        cs1_step         2 \
        unit_wiring_ff   9.8 \
        unit_cap_ff      100 \
        switch_cs1_ff    none \
        switch_cs2_ff    none \
        f2i_tg_wn        1 \
        f2i_tg_wp        2 \
        f2i_settle_margin 2 \
        fptat_min_0c_hz  400e3 \
        gap_ns           25 \
        ic_limit         0.1 \
        pair_lengths     {2 3 4} \
        pair_widths      {4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} \
        casc_units       1 \
        casc_ratio       10 \
        casc_w           pair \
        casc_l           pair \
        core_topology    follower \
        core_follower_w  4 \
        core_follower_l  2 \
        core_sink_w      4 \
        core_sink_l      2 \
        core_copy_w      8 \
        core_copy_l      2 \
        core_nbias_w     1 \
        core_nbias_l     20 \
        core_pbias_w     0.42 \
        core_pbias_l     20 \
        core_kick_w      1 \
        core_kick_l      1 \
        core_sense_w     2 \
        core_sense_l     4 \
        core_leak_w      8 \
        core_leak_l      2 \
        core_comp_pf     0.2 \
        core_startup_pf  0.1 \
        core_ramp_us     5 \
        core_settle_us   60 \
        core_window_us   10 \
        vco_in_w         8 \
        vco_in_l         4 \
        vco_n_w          4 \
        vco_n_l          4 \
        vco_p_w          4 \
        vco_p_l          4 \
        vco_ref_khz      784.5 \
        tg_widths        {1 2 4 8} \
        tg_p_ratio       2 \
        tg_l             0.15 \
        ron_limit_kohm   20 \
        ron_target_kohm  10 \
        ron_probe_ua     1 \
        settle_taus      7 \
        f2i_w            8 \
        mirror_units     2 \
        csinv_i_na       108 \
        csinv_wn         1.5 \
        csinv_ln         0.25 \
        csinv_wp         3 \
        csinv_lp         0.25 \
        csinv_wsn        10 \
        csinv_lsn        0.2 \
        csinv_wsp        10 \
        csinv_lsp        0.2 \
        csinv_fingers    1 \
        mirror_casc_units 2 \
        f2i_l            4 \
        opamp_w          8 \
        opamp_l          2 \
        opamp_ua         0.6 \
        vco_ua           0.8 \
        clock_ua         0.3 \
        idd_budget_ua    4 \
        cap_budget_um2   15000 \
        pair_budget_um2  4000 \
        cb1_ratio        5 \
        cb2_pf           1 \
        cc_pf            15 \
        lock_budget_us   80 \
        slope_tolerance_pct 10 \
        slope_margin_pct 2 \
        cap_tolerance_pct 1 \
        mim_lib          {} \
        vref_margin_mv   25 \
        cc_tau_min_us    0 \
        line_attempts    {} \
        matching_samples 40 \
        matching_budget_pct 2 \
        mirror_share_pct 0.8 \
        opamp_share_pct  0.8 \
        cap_share_pct    0.1 \
    ]
}

# Physics

proc yg::size::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# Invert the EKV interpolation gm/ID = (1/(n V_T)) 2/(1 + sqrt(1 + 4 IC)) for the ratio r of gm/ID to its
# deep weak inversion value
proc yg::size::inversion_coefficient {ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0 || $ratio >= 2} {
        error "gm/ID ratio $ratio is outside 0 to 2"
    }
    set root [expr {2.0 / $ratio - 1.0}]
    return [expr {($root * $root - 1.0) / 4.0}]
}

proc yg::size::weak_pass {ic limit} {
    return [expr {$ic < $limit}]
}

proc yg::size::worst_high {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc yg::size::worst_low {values} {
    return [tcl::mathfunc::min {*}$values]
}

# Eq. (7) slope in Hz/K, which equals Hz/°C
proc yg::size::slope_hz_c {cap_ratio fref_hz vref eta ratio_k} {
    variable boltzmann
    variable charge
    return [expr {$cap_ratio * $fref_hz / $vref * $eta * $boltzmann / $charge * log($ratio_k)}]
}

# Eq. (7) with the simulated V_S standing for eta V_T ln(K2/K1)
proc yg::size::fptat_hz {cap_ratio fref_hz vref source_v} {
    return [expr {$cap_ratio * $fref_hz / $vref * $source_v}]
}

proc yg::size::eq7_fptat_hz {cap_ratio fref_hz vref eta ratio_k temp_c} {
    return [expr {[slope_hz_c $cap_ratio $fref_hz $vref $eta $ratio_k] * ($temp_c + 273.15)}]
}

# Eq. (4)
proc yg::size::iptat_a {fref_hz cs2_f eta ratio_k temp_c} {
    return [expr {$fref_hz * $cs2_f * $eta * [thermal_voltage $temp_c] * log($ratio_k)}]
}

proc yg::size::eta_eff {source_v temp_c} {
    return [expr {$source_v / ([thermal_voltage $temp_c] * log(10))}]
}

proc yg::size::fit_slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}

# Capacitors

proc yg::size::mim_f {facts w l} {
    set dw [dict get $facts mim_dw_um]
    return [expr {[dict get $facts mim_ca_f_um2] * ($w + $dw) * ($l + $dw)}]
}

proc yg::size::mim_side {facts target_f} {
    set side [expr {sqrt($target_f / [dict get $facts mim_ca_f_um2]) - [dict get $facts mim_dw_um]}]
    # Round to two grid steps, because the kit generators draw the plate about its centre
    set step [expr {2 * [dict get $facts grid]}]
    set side [expr {round($side / $step) * $step}]
    set side [format %.3f $side]
    if {$side < [dict get $facts mim_min]} {
        error "constraint unit capacitor: side $side um is under the kit minimum [dict get $facts mim_min] um"
    }
    return [expr {$side + 0.0}]
}

# Count array positions with a ring of dummies around the smallest near-square grid
proc yg::size::array_cells {active} {
    set columns [expr {int(ceil(sqrt($active)))}]
    set rows [expr {int(ceil($active / double($columns)))}]
    return [expr {($rows + 2) * ($columns + 2)}]
}

proc yg::size::plate_um2 {facts cap_f} {
    return [expr {$cap_f / [dict get $facts mim_ca_f_um2]}]
}

# Checks, each returning a list of failures

proc yg::size::frequency_failures {label fmin_hz fmax_hz fref_hz min_0c_hz f0c_hz} {
    set failures {}
    if {$f0c_hz < $min_0c_hz} {
        lappend failures [format "frequency plan: %s f_PTAT(0 C) %.1f kHz is under %.1f kHz" \
            $label [expr {$f0c_hz / 1e3}] [expr {$min_0c_hz / 1e3}]]
    }
    set half [expr {$fref_hz / 2.0}]
    if {$fmin_hz <= $half && $fmax_hz >= $half} {
        lappend failures [format "frequency plan: %s f_PTAT %.1f to %.1f kHz crosses f_REF/2 (%.1f kHz)" \
            $label [expr {$fmin_hz / 1e3}] [expr {$fmax_hz / 1e3}] [expr {$half / 1e3}]]
    }

    # Keep f_PTAT under f_REF, because the VCO and clock currents of the supply budget are set for it
    if {$fmax_hz >= $fref_hz} {
        lappend failures [format "frequency plan: %s f_PTAT %.1f to %.1f kHz reaches f_REF (%.1f kHz)" \
            $label [expr {$fmin_hz / 1e3}] [expr {$fmax_hz / 1e3}] [expr {$fref_hz / 1e3}]]
    }
    return $failures
}

proc yg::size::phase_s {fref_hz gap_s} {
    return [expr {0.5 / $fref_hz - 2.0 * $gap_s}]
}

proc yg::size::f2i_settling_failures {ron_ohm cs1_f taus margin phase_s} {
    set settle_s [expr {$margin * $taus * $ron_ohm * $cs1_f}]
    if {$settle_s > $phase_s} {
        return [list [format "F2I switch settling: %s x %d R_on C_S1 = %.1f ns exceeds the %.1f ns phase" \
            $margin $taus [expr {$settle_s * 1e9}] [expr {$phase_s * 1e9}]]]
    }
    return {}
}

proc yg::size::settling_failures {ron_ohm cs2_f taus phase_s ron_limit_ohm} {
    set failures {}
    set settle_s [expr {$taus * $ron_ohm * $cs2_f}]
    if {$phase_s <= 0 || $settle_s > $phase_s} {
        lappend failures [format "switch settling: %d R_on C_S2 = %.1f ns exceeds the %.1f ns phase" \
            $taus [expr {$settle_s * 1e9}] [expr {$phase_s * 1e9}]]
    }
    if {$ron_ohm > $ron_limit_ohm} {
        lappend failures [format "switch resistance: R_on %.2f kOhm exceeds %.2f kOhm" \
            [expr {$ron_ohm / 1e3}] [expr {$ron_limit_ohm / 1e3}]]
    }
    return $failures
}

# ngspice output

# Read name = value lines, refusing a missing file, an ngspice error, a missing or repeated name, and any
# value that is not a finite number
proc yg::size::parse_output {path names} {
    if {![file readable $path]} {
        error "ngspice output $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror:|simulation interrupted|timestep too small|singular matrix} $line]} {
            error "ngspice output $path reports an error: [string trim $line]"
        }
    }
    set wanted [dict create]
    foreach name $names {
        dict set wanted $name 1
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![dict exists $wanted $name]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "ngspice output $path holds $name twice"
        }
        if {[regexp -nocase {nan|inf} $value]} {
            error "ngspice output $path gives $name = $value"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "ngspice output $path gives a garbled value for $name: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice output $path lacks $name"
        }
    }
    return $values
}

proc yg::size::run_ngspice {folder deck_name deck_text} {
    set deck [file join $folder $deck_name.spice]
    set log [file join $folder $deck_name.log]
    file delete -force $log
    set channel [open $deck w]
    puts -nonewline $channel $deck_text
    close $channel
    set env_before [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    file delete -force $deck_name.cpu
    set status [catch {exec sh -c "ngspice -b '$deck_name.spice' > '$deck_name.log' 2>&1; code=\$?;\
        times > '$deck_name.cpu'; exit \$code"} message]
    cd $here
    if {$status} {
        set code [lindex $::errorCode 0]
        if {$code eq "CHILDSTATUS"} {
            error "ngspice exited [lindex $::errorCode 2] on $deck (see $log)"
        }
        if {$code ne "NONE"} {
            error "ngspice failed on $deck: $message"
        }
    }
    add_cpu [file join $folder $deck_name.cpu]
    return $log
}

# Run several decks at once, each in a folder of its own with one ngspice thread, at most jobs at a time,
# and return their logs in order
proc yg::size::run_batch {runs jobs facts} {
    set pending {}
    foreach run $runs {
        lassign $run folder deck_name deck_text
        file mkdir $folder
        spiceinit $folder $facts
        set channel [open [file join $folder $deck_name.spice] w]
        puts -nonewline $channel $deck_text
        close $channel
        file delete -force [file join $folder $deck_name.log] [file join $folder $deck_name.rc] \
            [file join $folder $deck_name.cpu]
        lappend pending [list $folder $deck_name]
    }
    set running {}
    set logs {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        # Start runs up to the job count
        while {[llength $running] < $jobs && [llength $pending] > 0} {
            lassign [lindex $pending 0] folder deck_name
            set pending [lrange $pending 1 end]
            exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b '$deck_name.spice' > '$deck_name.log' 2>&1;\
                code=\$?; times > '$deck_name.cpu'; echo \$code > '$deck_name.rc'" &
            lappend running [list $folder $deck_name]
        }

        # Collect the runs that have ended
        after 100
        set still {}
        foreach item $running {
            lassign $item folder deck_name
            set rc_path [file join $folder $deck_name.rc]
            if {![file exists $rc_path] || [file size $rc_path] == 0} {
                lappend still $item
                continue
            }
            set channel [open $rc_path]
            set code [string trim [read $channel]]
            close $channel
            if {$code ne "0"} {
                error "ngspice exited $code on [file join $folder $deck_name.spice] (see $deck_name.log)"
            }
            add_cpu [file join $folder $deck_name.cpu]
        }
        set running $still
    }
    return [lmap run $runs {file join [lindex $run 0] [lindex $run 1].log}]
}

# Return how many runs may go at once: the cores that this process may use
#
# nproc counts OMP_NUM_THREADS as a core limit, and every ngspice run here sets it to 1, so it is
# asked without the OpenMP variables.
proc yg::size::jobs {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || \
            ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Requests

proc yg::size::read_request {path} {
    variable defaults
    if {![file readable $path]} {
        error "parameter request: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set request [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        if {![dict exists $defaults $key]} {
            error "parameter $key: unknown request key in $path"
        }
        dict set request $key [lrange $line 1 end]
        if {[llength [dict get $request $key]] == 1} {
            dict set request $key [lindex $line 1]
        }
    }
    return $request
}

proc yg::size::check_request {request} {
    foreach key {cs2_units cs1_units cs2_step cs1_step ratio_k casc_units casc_ratio mirror_units mirror_casc_units} {
        set value [dict get $request $key]
        if {$key in {cs2_units cs1_units} && $value eq "auto"} {
            continue
        }
        if {![string is integer -strict $value] || $value < 1} {
            error "parameter $key: '$value' is not a positive integer"
        }
    }
    if {[dict get $request ratio_k] < 2} {
        error "parameter ratio_k: K2/K1 must be at least 2"
    }
    foreach key {casc_w casc_l} {
        set value [dict get $request $key]
        if {$value ne "pair" && (![string is double -strict $value] || $value <= 0)} {
            error "parameter $key: '$value' is neither pair nor a positive length in um"
        }
    }
    foreach key {switch_cs1_ff switch_cs2_ff} {
        set value [dict get $request $key]
        if {![string is double -strict $value] || $value < 0} {
            error "parameter $key: '$value' is no capacitance in fF; measure it with the charge bench on the extracted switch pair"
        }
    }
}

proc yg::size::own_cascode {request} {
    return [expr {[dict get $request casc_w] ne "pair" || [dict get $request casc_l] ne "pair"}]
}

# Add the cascode unit after yg_casc_ratio, the pair unit unless the request gives it a size of its own
proc yg::size::values_cascode {request pairs values} {
    lassign [cascode_size $request [dict get $pairs w] [dict get $pairs l]] casc_w casc_l
    set placed [dict create]
    dict for {name value} $values {
        dict set placed $name $value
        if {$name eq "yg_casc_ratio"} {
            dict set placed yg_casc_w $casc_w
            dict set placed yg_casc_l $casc_l
        }
    }
    return $placed
}

# Return the cascode size {w l} of M1C and M2C, the pair unit's wherever the request says pair
proc yg::size::cascode_size {request w l} {
    set size {}
    foreach key {casc_w casc_l} unit [list $w $l] {
        set value [dict get $request $key]
        lappend size [expr {$value eq "pair" ? $unit : $value}]
    }
    return $size
}

# Decks

proc yg::size::spiceinit {folder facts} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* ngspice settings of the sizing runs"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    # Load the compiled device models that the kit's netlists name
    if {[dict exists $facts spice_osdi]} {
        foreach model [dict get $facts spice_osdi] {
            puts $channel "osdi '[file join [yg::kit::pdk_root] $model]'"
        }
    }
    close $channel
}

proc yg::size::lib_line {facts corner} {
    set lib [file join [yg::kit::pdk_root] [dict get $facts spice_lib]]
    return ".lib $lib [dict get [dict get $facts corners] $corner]"
}

# Return the line that loads the MIM model, empty where the MOS library holds it
proc yg::size::mim_line {request} {
    set mim_lib [dict get $request mim_lib]
    if {[llength $mim_lib] == 0} {
        return {}
    }
    if {[llength $mim_lib] != 2} {
        error "parameter mim_lib: '$mim_lib' is not a library path and a section"
    }
    lassign $mim_lib path section
    return [list ".lib [file join [yg::kit::pdk_root] $path] $section"]
}

proc yg::size::device {facts name d g s b model w l} {
    set suffix [dict get $facts spice_length]
    return "X$name $d $g $s $b $model w=$w$suffix l=$l$suffix"
}

# Return an operating-point quantity of a kit device instance, gm or id
#
# A compiled (OSDI) model sits in the kit's subcircuit as an N instance and names its drain current ids.
proc yg::size::op_vector {facts instance model quantity} {
    if {[dict exists $facts spice_osdi]} {
        set quantity [dict get {gm gm id ids} $quantity]
        return "@n.x$instance.n$model\[$quantity\]"
    }
    return "@m.x$instance.m$model\[$quantity\]"
}

# Build the switch, headroom and capacitor benches at ss, 0 °C, 0.9 x VDD
proc yg::size::switch_deck {facts request plan} {
    set nmos [dict get $facts nmos]
    set pmos [dict get $facts pmos]
    set vdd_low [expr {0.9 * [dict get $facts vdd]}]
    set vref [dict get $facts vref]
    set probe [expr {[dict get $request ron_probe_ua] * 1e-6}]
    set lt [dict get $request tg_l]
    set lines [list "* yarrowgen sizing: switch, headroom and capacitor benches at ss, 0 C, 0.9 x VDD" \
        [lib_line $facts ss] {*}[mim_line $request] ".temp 0" "Vdd vdd 0 $vdd_low"]
    set measures {}

    lappend lines "* transmission gates at 0 V and at V_REF, probed with a small current"
    set index 0
    foreach wn [dict get $request tg_widths] {
        incr index
        set wp [expr {[dict get $request tg_p_ratio] * $wn}]
        foreach tag {z r} level [list 0 $vref] {
            set p $tag$index
            lappend lines "Va$p a$p 0 $level" \
                [device $facts tn$p a$p vdd b$p 0 $nmos $wn $lt] \
                [device $facts tp$p a$p 0 b$p vdd $pmos $wp $lt] \
                "Ib$p 0 b$p $probe"
            lappend measures "let ron = (v(b$p)-v(a$p))/$probe" "echo \"tg${index}_ron_$tag = \$&ron\""
        }
    }

    lappend lines "* C_S1 switch of the F2I at 0 V and at V_REF"
    foreach tag {z r} level [list 0 $vref] {
        set p f$tag
        lappend lines "Va$p a$p 0 $level" \
            [device $facts tn$p a$p vdd b$p 0 $nmos [dict get $request f2i_tg_wn] $lt] \
            [device $facts tp$p a$p 0 b$p vdd $pmos [dict get $request f2i_tg_wp] $lt] \
            "Ib$p 0 b$p $probe"
        lappend measures "let ron = (v(b$p)-v(a$p))/$probe" "echo \"f2i_tg_ron_$tag = \$&ron\""
    }

    lappend lines "* F2I PMOS diode at the F2I current"
    lappend lines [device $facts f2i pd pd vdd vdd $pmos [dict get $request f2i_w] [dict get $request f2i_l]] \
        "If2i pd 0 [dict get $plan iptat_0c_a]"

    lappend lines "* op-amp input NMOS under its PMOS diode load, the whole op-amp current in one side"
    lappend lines "Vref vref 0 $vref" \
        [device $facts oin od vref os 0 $nmos [dict get $request opamp_w] [dict get $request opamp_l]] \
        [device $facts oload od od vdd vdd $pmos [dict get $request f2i_w] [dict get $request f2i_l]] \
        "Itail os 0 [expr {[dict get $request opamp_ua] * 1e-6}]"

    lappend lines "* C_S2 from repeated unit capacitors"
    set suffix [dict get $facts spice_length]
    lappend lines "Vcap ctop 0 dc 0 ac 1"
    for {set unit 1} {$unit <= [dict get $plan cs2_units]} {incr unit} {
        lappend lines "Xcu$unit ctop 0 [dict get $facts mim] w=[dict get $plan cmim_w]$suffix l=[dict get $plan cmim_l]$suffix"
    }

    lappend lines ".control" "set num_threads=1" "op" {*}$measures \
        "echo \"f2i_vd = \$&v(pd)\"" "echo \"opamp_vs = \$&v(os)\"" "echo \"opamp_vd = \$&v(od)\"" \
        "ac lin 1 1e6 1e6" "let cmeas = mag(i(vcap))/(2*pi*1e6)" "echo \"cs2_f = \$&cmeas\"" \
        ".endc" ".end"
    return [join $lines \n]\n
}

proc yg::size::switch_names {request} {
    set names {f2i_vd opamp_vs opamp_vd cs2_f f2i_tg_ron_z f2i_tg_ron_r}
    for {set index 1} {$index <= [llength [dict get $request tg_widths]]} {incr index} {
        lappend names tg${index}_ron_z tg${index}_ron_r
    }
    return $names
}


# Build the pair benches of every candidate at one corner: the operating current times a scale, and the
# same at I/1000 for the weak inversion reference
proc yg::size::pair_deck {facts request plan corner candidates {scale 1.0}} {
    variable temperatures_c
    set nmos [dict get $facts nmos]
    set drain [expr {[dict get $facts vdd] / 2.0}]
    set ratio [dict get $request ratio_k]
    set i27 [expr {[dict get $plan iptat_27c_a] * $scale}]
    set lines [list "* yarrowgen sizing: pair benches at $corner" [lib_line $facts $corner]]
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate w l
        lappend lines "* candidate $index, W $w um, L $l um"
        foreach bench {a w} factor {1 1e-3} {
            set p $bench$index
            set current "I = [expr {$i27 * $factor}]*(temper+273.15)/300.15"
            lappend lines "B${p}g 0 ${p}g $current" [device $facts ${p}m1 ${p}g ${p}g 0 0 $nmos $w $l]
            for {set unit 1} {$unit <= $ratio} {incr unit} {
                lappend lines [device $facts ${p}m2u$unit ${p}d ${p}g ${p}s 0 $nmos $w $l]
            }
            lappend lines "V${p}d ${p}d 0 $drain" "B${p}s ${p}s 0 $current"
        }
    }

    lappend lines ".control" "set num_threads=1"
    set names {}
    foreach temp $temperatures_c {
        lappend lines "option temp=$temp" "op"
        for {set k 1} {$k <= [llength $candidates]} {incr k} {
            set key k${k}_t$temp
            foreach bench {a w} suffix {{} w} {
                foreach device [list ${bench}${k}m1 ${bench}${k}m2u1] which {1 2} {
                    set gm [op_vector $facts $device $nmos gm]
                    set id [op_vector $facts $device $nmos id]
                    lappend lines "let q = $gm/$id" "echo \"${key}_gmid$which$suffix = \$&q\""
                    lappend names ${key}_gmid$which$suffix
                }
            }
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

proc yg::size::candidates {request} {
    set list {}
    foreach l [dict get $request pair_lengths] {
        foreach w [dict get $request pair_widths] {
            lappend list [list $w $l]
        }
    }
    return $list
}

# Unit counts

# Count C_S2 units from eq. (4) for the target I_PTAT at 27 C with eta = 1, in whole steps of the array
proc yg::size::pick_cs2 {request fref_hz unit_f} {
    set per_unit [iptat_a $fref_hz $unit_f 1.0 [dict get $request ratio_k] 27]
    set step [dict get $request cs2_step]
    set units [expr {$step * round([dict get $request iptat_target_na] * 1e-9 / $per_unit / $step)}]
    if {$units < 1} {
        error "constraint C_S2: the target I_PTAT is under half of one step of $step units\
            ([format %.2f [expr {$step * $per_unit * 1e9}]] nA)"
    }
    return $units
}

# Rate every C_S1 count against the frequency plan over a list of points {temp_c source_v}, and take the
# count whose range sits furthest, in ratio, from the nearest edge it must not cross
#
# The ratio is that of the nodes: unit_f a unit, with the switch pairs' own charge on each node.
proc yg::size::cs1_choices {cs2_units fref_hz vref min_0c_hz points {step 1} {unit_f 1.0} {switch1_f 0.0}
        {switch2_f 0.0}} {
    set choices {}
    set best 0
    set best_margin 0.0
    for {set units $step} {$units <= $cs2_units} {incr units $step} {
        set ratio [expr {($cs2_units * $unit_f + $switch2_f) / ($units * $unit_f + $switch1_f)}]
        set freqs {}
        set cold {}
        foreach point $points {
            lassign $point temp source_v
            set f [fptat_hz $ratio $fref_hz $vref $source_v]
            lappend freqs $f
            if {$temp == 0} {
                lappend cold $f
            }
        }
        set fmin [worst_low $freqs]
        set fmax [worst_high $freqs]
        set failures [frequency_failures "C_S1 $units units" $fmin $fmax $fref_hz $min_0c_hz [worst_low $cold]]

        # Measure the margin to the nearest edge below and above the range
        set margin 1e9
        foreach edge [list $min_0c_hz [expr {$fref_hz / 2.0}] $fref_hz] {
            if {$edge <= $fmin} {
                set margin [worst_low [list $margin [expr {log($fmin / $edge)}]]]
            }
            if {$edge >= $fmax} {
                set margin [worst_low [list $margin [expr {log($edge / $fmax)}]]]
            }
        }
        set pass [expr {[llength $failures] == 0}]
        lappend choices [dict create units $units ratio $ratio fmin $fmin fmax $fmax margin_pct \
            [expr {100.0 * (exp($margin) - 1.0)}] pass $pass]
        if {$pass && ($best == 0 || $margin > $best_margin)} {
            set best $units
            set best_margin $margin
        }
    }
    return [list $best $choices]
}

# Points at 0 and 85 C from eq. (7) with eta = 1
proc yg::size::ideal_points {ratio_k} {
    return [lmap temp {0 85} {list $temp [expr {[thermal_voltage $temp] * log($ratio_k)}]}]
}

# Plan from eqs. (4) to (7) before any simulation

proc yg::size::plan {facts request {simulated_cs1 0}} {
    variable temperatures_c
    set fref [dict get $facts fref_hz]
    set vref [dict get $facts vref]
    set ratio_k [dict get $request ratio_k]
    set failures {}

    # Size the unit capacitor
    set side [mim_side $facts [expr {[dict get $request unit_cap_ff] * 1e-15}]]
    set mim_unit_f [mim_f $facts $side $side]
    set unit_f [expr {$mim_unit_f + [dict get $request unit_wiring_ff] * 1e-15}]
    set switch1_f [expr {[dict get $request switch_cs1_ff] * 1e-15}]
    set switch2_f [expr {[dict get $request switch_cs2_ff] * 1e-15}]

    # Count the units, C_S1 from eta = 1 until the pair is simulated
    set cs2_units [dict get $request cs2_units]
    if {$cs2_units eq "auto"} {
        set cs2_units [pick_cs2 $request $fref $unit_f]
    }
    set cs1_units [dict get $request cs1_units]
    set choices {}
    if {$simulated_cs1 > 0} {
        set cs1_units $simulated_cs1
    } elseif {$cs1_units eq "auto"} {
        lassign [cs1_choices $cs2_units $fref $vref [dict get $request fptat_min_0c_hz] [ideal_points $ratio_k] \
            [dict get $request cs1_step] $unit_f $switch1_f $switch2_f] cs1_units choices
        if {$cs1_units == 0} {
            error "constraint frequency plan: no C_S1 count of 1 to $cs2_units units puts f_PTAT at eta = 1 inside\
                the plan"
        }
    }
    # Count the switch pairs' charge on each node, so that the currents follow the drawn nodes
    set drawn_ratio [expr {double($cs2_units) / $cs1_units}]
    set cs2_wired_f [expr {$cs2_units * $unit_f}]
    set cs1_wired_f [expr {$cs1_units * $unit_f}]
    set cs2_f [expr {$cs2_wired_f + $switch2_f}]
    set cs1_f [expr {$cs1_wired_f + $switch1_f}]
    set cap_ratio [expr {$cs2_f / $cs1_f}]
    set cs2_mim_f [expr {$cs2_units * $mim_unit_f}]
    set cs1_mim_f [expr {$cs1_units * $mim_unit_f}]

    # Plan the frequencies at eta = 1, unless the count comes from the simulated points
    set f0 [eq7_fptat_hz $cap_ratio $fref $vref 1.0 $ratio_k 0]
    set f85 [eq7_fptat_hz $cap_ratio $fref $vref 1.0 $ratio_k 85]
    if {$simulated_cs1 == 0} {
        lappend failures {*}[frequency_failures "planned" $f0 $f85 $fref [dict get $request fptat_min_0c_hz] $f0]
    }

    # Set the currents at eta = 1, which the whole core replaces once it is simulated
    set i27 [iptat_a $fref $cs2_f 1.0 $ratio_k 27]
    set i0 [iptat_a $fref $cs2_f 1.0 $ratio_k 0]
    set i85 [iptat_a $fref $cs2_f 1.0 $ratio_k 85]

    # Add up the capacitor plates, the core's compensation and kick capacitors among them
    set cb1_f [expr {[dict get $request cb1_ratio] * $cs2_wired_f}]
    set cb2_f [expr {[dict get $request cb2_pf] * 1e-12}]
    set cc_f [expr {[dict get $request cc_pf] * 1e-12}]
    set core_f [expr {([dict get $request core_comp_pf] + [dict get $request core_startup_pf]) * 1e-12}]
    set cells [array_cells [expr {$cs2_units + $cs1_units}]]
    set array_um2 [expr {$cells * ($side + [dict get $facts mim_dw_um]) ** 2}]
    set cap_um2 [expr {$array_um2 + [plate_um2 $facts $cb1_f] + [plate_um2 $facts $cb2_f] + [plate_um2 $facts $cc_f] \
        + [plate_um2 $facts $core_f]}]
    if {$cap_um2 > [dict get $request cap_budget_um2]} {
        lappend failures [format "capacitor area: %.0f um2 exceeds %.0f um2" $cap_um2 [dict get $request cap_budget_um2]]
    }

    # Check the phase time left by the gaps
    set phase [phase_s $fref [expr {[dict get $request gap_ns] * 1e-9}]]
    if {$phase <= 0} {
        lappend failures [format "switch settling: gaps of %s ns leave no phase" [dict get $request gap_ns]]
    }

    return [dict create cs2_units $cs2_units cs1_units $cs1_units choices $choices cap_ratio $cap_ratio \
        drawn_ratio $drawn_ratio cs2_wired_f $cs2_wired_f cs1_wired_f $cs1_wired_f switch1_f $switch1_f \
        switch2_f $switch2_f cmim_w $side cmim_l $side unit_f $unit_f \
        mim_unit_f $mim_unit_f cs2_f $cs2_f cs1_f $cs1_f cs2_mim_f $cs2_mim_f cs1_mim_f $cs1_mim_f \
        cb1_f $cb1_f cb2_f $cb2_f cc_f $cc_f cells $cells array_um2 $array_um2 cap_um2 $cap_um2 \
        iptat_0c_a $i0 iptat_27c_a $i27 iptat_85c_a $i85 core_f $core_f phase_s $phase \
        plan_f0_hz $f0 plan_f85_hz $f85 failures $failures]
}

# Judge the switch stage

proc yg::size::judge_switch {facts request plan values} {
    set vdd_low [expr {0.9 * [dict get $facts vdd]}]
    set vref [dict get $facts vref]
    set vt0 [thermal_voltage 0]
    set failures {}

    # Take the first switch width under the R_on target
    set gates {}
    set chosen 0
    set index 0
    foreach wn [dict get $request tg_widths] {
        incr index
        set ron_z [dict get $values tg${index}_ron_z]
        set ron_r [dict get $values tg${index}_ron_r]
        lappend gates [list $wn [expr {[dict get $request tg_p_ratio] * $wn}] $ron_z $ron_r]
        if {$chosen == 0 && [worst_high [list $ron_z $ron_r]] <= [dict get $request ron_target_kohm] * 1e3} {
            set chosen $index
        }
    }
    if {$chosen == 0} {
        set chosen [llength $gates]
    }
    lassign [lindex $gates [expr {$chosen - 1}]] wn wp ron_z ron_r
    set ron [worst_high [list $ron_z $ron_r]]
    lappend failures {*}[settling_failures $ron [dict get $plan cs2_f] [dict get $request settle_taus] \
        [dict get $plan phase_s] [expr {[dict get $request ron_limit_kohm] * 1e3}]]

    # Settle C_S1 through the F2I switch with margin, in a phase no longer than f_REF's
    set f2i_ron [worst_high [list [dict get $values f2i_tg_ron_z] [dict get $values f2i_tg_ron_r]]]
    set f2i_settle_s [expr {[dict get $request settle_taus] * $f2i_ron * [dict get $plan cs1_f]}]
    lappend failures {*}[f2i_settling_failures $f2i_ron [dict get $plan cs1_f] [dict get $request settle_taus] \
        [dict get $request f2i_settle_margin] [dict get $plan phase_s]]

    # Check the headroom of the op-amp and of the directly driven F2I PMOS
    set vgs_p [expr {$vdd_low - [dict get $values f2i_vd]}]
    set vgs_n [expr {$vref - [dict get $values opamp_vs]}]
    set headroom [dict create \
        f2i_stack [expr {$vdd_low - $vref - 8.0 * $vt0}] \
        opamp_output [expr {$vdd_low - $vgs_p - [dict get $values opamp_vs] - 4.0 * $vt0}] \
        opamp_tail [expr {[dict get $values opamp_vs] - 4.0 * $vt0}] \
        opamp_input [expr {[dict get $values opamp_vd] - [dict get $values opamp_vs] - 4.0 * $vt0}] \
    ]
    dict for {name margin} $headroom {
        if {$margin < 0} {
            lappend failures [format "V_REF headroom: %s short by %.1f mV" $name [expr {-$margin * 1e3}]]
        }
    }

    # Rate the follower F2I, a pass NMOS at node X under a PMOS diode
    set follower_margin [expr {$vdd_low - $vref - $vgs_p - 4.0 * $vt0}]

    # Compare the simulated C_S2 with the kit formula, which doesn't depend on V_REF
    set vref_failures $failures
    set cap_failures {}
    set cap_err_pct [expr {100.0 * ([dict get $values cs2_f] / [dict get $plan cs2_mim_f] - 1.0)}]
    if {abs($cap_err_pct) > [dict get $request cap_tolerance_pct]} {
        set cap_failures [list [format "capacitor model: simulated C_S2 differs from the kit formula by %.2f %%" $cap_err_pct]]
    }

    return [dict create gates $gates tg_wn $wn tg_wp $wp ron_0v_ohm $ron_z ron_vref_ohm $ron_r ron_ohm $ron \
        f2i_ron_0v_ohm [dict get $values f2i_tg_ron_z] f2i_ron_vref_ohm [dict get $values f2i_tg_ron_r] \
        f2i_ron_ohm $f2i_ron f2i_settle_s $f2i_settle_s \
        settle_s [expr {[dict get $request settle_taus] * $ron * [dict get $plan cs2_f]}] \
        vgs_p $vgs_p vgs_n $vgs_n headroom $headroom follower_margin $follower_margin \
        opamp_vd [dict get $values opamp_vd] cap_err_pct $cap_err_pct vref_failures $vref_failures \
        cap_failures $cap_failures failures [concat $failures $cap_failures]]
}

# V_REF

# Return the V_REF values to rate: the kit's value, or its candidates where the kit says auto
proc yg::size::vref_candidates {facts} {
    set vref [dict get $facts vref]
    if {$vref ne "auto"} {
        if {![string is double -strict $vref] || $vref <= 0} {
            error "parameter vref: '$vref' is neither a voltage nor auto"
        }
        return [list $vref]
    }
    if {![dict exists $facts vref_candidates] || [llength [dict get $facts vref_candidates]] == 0} {
        error "parameter vref: the kit says auto but gives no vref_candidates"
    }
    foreach value [dict get $facts vref_candidates] {
        if {![string is double -strict $value] || $value <= 0 || $value >= [dict get $facts vdd]} {
            error "parameter vref_candidates: '$value' is not a voltage between 0 and VDD"
        }
    }
    return [dict get $facts vref_candidates]
}

# Take the highest V_REF whose headroom margins all reach margin_v and whose switch passes
#
# Each rated entry is a dict with vref, headroom (rule -> margin in V) and failures. Return the entry
# chosen, refusing a garbled entry and naming the constraint when none serves.
proc yg::size::pick_vref {rated margin_v} {
    if {![string is double -strict $margin_v]} {
        error "parameter vref_margin_mv: '$margin_v' is not a number"
    }
    if {[llength $rated] == 0} {
        error "constraint V_REF: no candidate was rated"
    }
    set best {}
    foreach entry $rated {
        foreach key {vref headroom failures} {
            if {[catch {dict exists $entry $key} present] || !$present} {
                error "V_REF candidate '$entry' lacks $key"
            }
        }
        set vref [dict get $entry vref]
        if {![string is double -strict $vref]} {
            error "V_REF candidate gives a garbled voltage '$vref'"
        }
        if {[catch {dict size [dict get $entry headroom]} size] || $size == 0} {
            error "V_REF candidate $vref has no headroom margins"
        }
        set pass [expr {[llength [dict get $entry failures]] == 0}]
        dict for {name margin} [dict get $entry headroom] {
            if {![string is double -strict $margin]} {
                error "V_REF candidate $vref gives a garbled margin for $name: '$margin'"
            }
            if {$margin < $margin_v} {
                set pass 0
            }
        }
        if {$pass && ($best eq "" || $vref > [dict get $best vref])} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error [format "constraint V_REF: no candidate of %s V keeps every headroom margin at %.1f mV or more" \
            [join [lmap entry $rated {dict get $entry vref}] {, }] [expr {$margin_v * 1e3}]]
    }
    return $best
}

# Simulate the switch stage at every V_REF candidate, and return the judged switch of the one picked
# with every candidate's entry in vref_choices
#
# C_S2 and the switch currents don't depend on V_REF, so one plan at the first candidate serves all.
proc yg::size::rate_vrefs {facts request candidates runs} {
    say "simulating switch, headroom and C_S2 at ss, 0 C, 0.9 x VDD for V_REF of [join $candidates {, }] V"
    set plan [plan [dict replace $facts vref [lindex $candidates 0]] $request 1]
    set batch {}
    foreach vref $candidates {
        set tried [dict replace $facts vref $vref]
        lappend batch [list [file join $runs switch_vref_$vref] switch [switch_deck $tried $request $plan]]
    }
    set rated {}
    foreach vref $candidates log [run_batch $batch [jobs] $facts] {
        set tried [dict replace $facts vref $vref]
        set judged [judge_switch $tried $request $plan [parse_output $log [switch_names $request]]]
        lappend rated [dict merge $judged [dict create vref $vref failures [dict get $judged vref_failures] \
            all_failures [dict get $judged failures]]]
    }
    set chosen [pick_vref $rated [expr {[dict get $request vref_margin_mv] * 1e-3}]]
    dict set chosen failures [dict get $chosen all_failures]
    dict set chosen vref_choices $rated
    return $chosen
}

# Judge the pair stage

proc yg::size::point {request values key temp} {
    set limit [dict get $request ic_limit]
    set ic1 [inversion_coefficient [expr {[dict get $values ${key}_gmid1] / [dict get $values ${key}_gmid1w]}]]
    set ic2 [inversion_coefficient [expr {[dict get $values ${key}_gmid2] / [dict get $values ${key}_gmid2w]}]]
    set vt [thermal_voltage $temp]
    return [dict create ic1 $ic1 ic2 $ic2 weak [expr {[weak_pass $ic1 $limit] && [weak_pass $ic2 $limit]}] \
        slope_n [expr {1.0 / ($vt * [dict get $values ${key}_gmid1w])}]]
}

# Take the first candidate in weak inversion at every point
proc yg::size::judge_pairs {request results candidates} {
    variable corners
    variable temperatures_c
    set failures {}
    set chosen 0
    set index 0
    foreach candidate $candidates {
        incr index
        set pass 1
        foreach corner $corners {
            foreach temp $temperatures_c {
                if {![dict get [point $request [dict get $results $corner] k${index}_t$temp $temp] weak]} {
                    set pass 0
                }
            }
        }
        if {$pass} {
            set chosen $index
            break
        }
    }
    if {$chosen == 0} {
        set chosen [llength $candidates]
        lappend failures "weak inversion: no candidate keeps IC under [dict get $request ic_limit] at every point"
    }
    lassign [lindex $candidates [expr {$chosen - 1}]] w l

    # Collect the points of the chosen unit
    set rows {}
    foreach corner $corners {
        foreach temp $temperatures_c {
            set row [point $request [dict get $results $corner] k${chosen}_t$temp $temp]
            dict set row corner $corner
            dict set row temp $temp
            lappend rows $row
        }
    }

    set area [pair_area $request $w $l]
    lappend failures {*}[pair_area_failures $request [dict get $area pair_um2]]
    return [dict merge [dict create chosen $chosen w $w l $l rows $rows failures $failures] $area]
}

proc yg::size::pair_area_failures {request pair_um2} {
    if {$pair_um2 > [dict get $request pair_budget_um2]} {
        return [list [format "pair area: %.0f um2 exceeds %.0f um2" $pair_um2 [dict get $request pair_budget_um2]]]
    }
    return {}
}

# Estimate the drawn pair: a dummy row, the pair row, the cascode row and a dummy row, each as wide as
# the pair row with a dummy at each end. The column pitch and the row overhead are those of yg_pair_ptat
# as drawn at W 17 and W 20 um (3319 and 3805 um2).
#
# A cascode of its own size draws its row and the dummy row beside it at its own pitch, so the longer of
# the two lengths sets the width of every row.
proc yg::size::pair_area {request w l} {
    set ratio_k [dict get $request ratio_k]
    lassign [cascode_size $request $w $l] casc_w casc_l
    set columns [expr {1 + $ratio_k + 2}]
    set casc_count [expr {[dict get $request casc_units] * (1 + [dict get $request casc_ratio])}]
    return [dict create units [expr {1 + $ratio_k + $casc_count}] sites [expr {4 * $columns}] \
        gate_um2 [expr {(1 + $ratio_k) * $w * $l + $casc_count * $casc_w * $casc_l}] \
        pair_um2 [expr {$columns * (max($l, $casc_l) + 1.12) * 2 * ($w + $casc_w + 2 * 3.455)}]]
}

# Simulate the pair candidates at every corner with the current scaled
proc yg::size::pair_results {facts request plan candidates runs scale} {
    variable corners
    say [format "simulating %d pair candidates at every corner, 0 to 85 C, %.3f x the planned current" \
        [llength $candidates] $scale]
    set batch {}
    set wanted {}
    foreach corner $corners {
        lassign [pair_deck $facts $request $plan $corner $candidates $scale] deck names
        lappend batch [list [file join $runs pair_$corner] pair $deck]
        lappend wanted $names
    }
    set results [dict create]
    foreach corner $corners log [run_batch $batch [jobs] $facts] names $wanted {
        dict set results $corner [parse_output $log $names]
    }
    return $results
}

# Return the size dict of the whole core and its loop for yg::core
proc yg::size::core_sizes {facts request plan pairs} {
    lassign [cascode_size $request [dict get $pairs w] [dict get $pairs l]] casc_w casc_l
    set sizes [dict create pair_w [dict get $pairs w] pair_l [dict get $pairs l] casc_w $casc_w casc_l $casc_l \
        ratio_k [dict get $request ratio_k] casc_units [dict get $request casc_units] \
        casc_units2 [expr {[dict get $request casc_units] * [dict get $request casc_ratio]}] \
        mirror_w [dict get $request f2i_w] mirror_l [dict get $request f2i_l] \
        mirror_units [dict get $request mirror_units] mirror_casc_units [dict get $request mirror_casc_units] \
        rs2_ohm [expr {1.0 / ([dict get $facts fref_hz] * [dict get $plan cs2_f])}] \
        cap_ratio [dict get $plan cap_ratio] fref_hz [dict get $facts fref_hz] vref [dict get $facts vref] \
        vco_ref_na [dict get $request csinv_i_na] vco_ref_hz [expr {[dict get $request vco_ref_khz] * 1e3}] \
        vco_ref_vdd [dict get $facts vdd]]
    foreach key {follower sink copy nbias pbias kick sense leak} {
        dict set sizes ${key}_w [dict get $request core_${key}_w]
        dict set sizes ${key}_l [dict get $request core_${key}_l]
    }
    foreach key {vco_in vco_n vco_p} {
        dict set sizes ${key}_w [dict get $request ${key}_w]
        dict set sizes ${key}_l [dict get $request ${key}_l]
    }
    foreach key {comp_pf startup_pf ramp_us settle_us window_us} {
        dict set sizes $key [dict get $request core_$key]
    }
    return $sizes
}

# Return how much more current than planned the core carries, the largest ratio over every point at
# nominal supply, and never under 1
proc yg::size::core_current_scale {facts plan core} {
    set scale 1.0
    foreach row [yg::core::source_points $core] {
        lassign $row corner temp vs
        set planned [iptat_a [dict get $facts fref_hz] [dict get $plan cs2_f] 1.0 10 $temp]
        set real [expr {$vs * [dict get $facts fref_hz] * [dict get $plan cs2_f]}]
        set scale [worst_high [list $scale [expr {$real / $planned}]]]
    }
    return $scale
}

# Judge the frequency plan and eq. (7) from V_S of the whole core at nominal supply
proc yg::size::judge_plan {facts request plan core pairs} {
    variable corners
    variable temperatures_c
    set fref [dict get $facts fref_hz]
    set vref [dict get $facts vref]
    set ratio [dict get $plan cap_ratio]
    set failures {}
    set by_point [dict create]
    foreach pair_row [dict get $pairs rows] {
        dict set by_point [dict get $pair_row corner],[dict get $pair_row temp] $pair_row
    }
    set rows {}
    foreach corner $corners {
        set freqs {}
        foreach temp $temperatures_c {
            set vs [dict get $core $corner [yg::core::point_key $temp 1.0] vs]
            set pair_row [dict get $by_point $corner,$temp]
            set f [fptat_hz $ratio $fref $vref $vs]
            lappend freqs $f
            lappend rows [dict create corner $corner temp $temp vs $vs eta [eta_eff $vs $temp] fptat $f \
                iptat [expr {$vs * $fref * [dict get $plan cs2_f]}] ic1 [dict get $pair_row ic1] \
                ic2 [dict get $pair_row ic2] weak [dict get $pair_row weak] slope_n [dict get $pair_row slope_n]]
        }
        set corner_failures [frequency_failures $corner [worst_low $freqs] [worst_high $freqs] $fref \
            [dict get $request fptat_min_0c_hz] [lindex $freqs 0]]
        lappend failures {*}$corner_failures
        dict set frequency_pass $corner [expr {[llength $corner_failures] == 0}]
    }
    set marked {}
    foreach row $rows {
        dict set row pass [expr {[dict get $row weak] && [dict get $frequency_pass [dict get $row corner]]}]
        lappend marked $row
    }
    set rows $marked

    # Fit the tt slope and compare with eq. (7)
    set tt_rows [lrange $rows 0 [expr {[llength $temperatures_c] - 1}]]
    set temps [lmap row $tt_rows {dict get $row temp}]
    set freqs [lmap row $tt_rows {dict get $row fptat}]
    set eta27 [dict get [lindex $tt_rows [lsearch $temps 27]] eta]
    set fit [fit_slope $temps $freqs]
    set drawn [dict get $plan drawn_ratio]
    set eq7 [slope_hz_c $ratio $fref $vref $eta27 [dict get $request ratio_k]]
    set eq7_drawn [slope_hz_c $drawn $fref $vref $eta27 [dict get $request ratio_k]]
    set hand [slope_hz_c $drawn $fref $vref 1.0 [dict get $request ratio_k]]
    set slope_err_pct [expr {100.0 * ($fit / $eq7 - 1.0)}]
    set drawn_err_pct [expr {100.0 * ($fit / $eq7_drawn - 1.0)}]

    # Keep both errors clear of the eq7 row by the margin, against node and drawn capacitances
    set allowed [expr {[dict get $request slope_tolerance_pct] - [dict get $request slope_margin_pct]}]
    foreach {label err target} [list "the node capacitances" $slope_err_pct $eq7 "the drawn plates" $drawn_err_pct $eq7_drawn] {
        if {abs($err) > $allowed} {
            lappend failures [format "eq. (7) slope: fitted %.1f Hz/C differs from eq. (7) with %s, %.1f Hz/C, by %.1f %%,\
                over %.1f %%" $fit $label $target $err $allowed]
        }
    }
    set row27 [lindex $tt_rows [lsearch $temps 27]]
    return [dict create rows $rows fit_hz_c $fit eq7_hz_c $eq7 hand_hz_c $hand eta27 $eta27 \
        eq7_drawn_hz_c $eq7_drawn drawn_err_pct $drawn_err_pct \
        slope_err_pct $slope_err_pct tt_f0 [lindex $freqs 0] tt_f85 [lindex $freqs end] \
        tt_f27 [dict get $row27 fptat] vs27 [dict get $row27 vs] iptat27 [dict get $row27 iptat] failures $failures]
}

# Simulate the whole core and its loop at every corner, temperature and supply
proc yg::size::run_core {facts request plan pairs runs} {
    set topology [dict get $request core_topology]
    say "simulating the $topology core and its loop at every corner, 0 to 85 C, 0.9 to 1.1 x VDD"
    set core [yg::core::simulate $facts [core_sizes $facts $request $plan $pairs] $topology $runs]
    set worst [lindex [lsort -real -index 1 [lmap {device row} [yg::core::device_worst $core] \
        {list $device [lindex $row 0]}]] 0]
    say [format "least margin over 4 V_T: %s, %.1f mV" [lindex $worst 0] [expr {[lindex $worst 1] * 1e3}]]
    return $core
}

# Estimate the supply current from the simulated core and loop and the budgets of the rest
#
# The simulated current holds the core, the subtractor, the F2I device and the VCO bias at every point
# at nominal supply. The op-amp, VCO and clock budgets are added whole, so the VCO bias counts twice.
proc yg::size::judge_supply {request plan core} {
    lassign [lindex [lsort -real -decreasing -index 0 [lmap row [yg::core::source_points $core] {
        lassign $row corner temp
        set point [dict get $core $corner [yg::core::point_key $temp 1.0]]
        list [dict get $point idd] [dict get $point icore] [dict get $point iptat] $corner $temp
    }]] 0] idd icore iptat corner temp
    set fixed_ua [expr {[dict get $request opamp_ua] + [dict get $request vco_ua] + [dict get $request clock_ua]}]
    set total_ua [expr {$idd * 1e6 + $fixed_ua}]
    set failures {}
    if {$total_ua > [dict get $request idd_budget_ua]} {
        lappend failures [format "supply budget: %.2f uA at %s, %d C exceeds %.2f uA" $total_ua $corner $temp \
            [dict get $request idd_budget_ua]]
    }
    return [dict create simulated_ua [expr {$idd * 1e6}] core_ua [expr {$icore * 1e6}] \
        core_iptat [expr {$icore / $iptat}] iptat_na [expr {$iptat * 1e9}] corner $corner temp $temp \
        fixed_ua $fixed_ua total_ua $total_ua failures $failures]
}

# Loop time constant at the slowest point, with K_VCO = f/(n V_T) of a current-starved VCO

proc yg::size::loop_tau_s {cc_f slope_n vt fptat_hz cs1_f vref} {
    set kvco [expr {$fptat_hz / ($slope_n * $vt)}]
    return [expr {$cc_f / ($kvco * $cs1_f * $vref)}]
}

proc yg::size::judge_loop {facts request plan judged} {
    set rows [dict get $judged rows]
    set slowest [lindex [lsort -real -index 1 [lmap row $rows {list $row [dict get $row fptat]}]] 0 0]
    set tau [loop_tau_s [dict get $plan cc_f] [dict get $slowest slope_n] [thermal_voltage [dict get $slowest temp]] \
        [dict get $slowest fptat] [dict get $plan cs1_f] [dict get $facts vref]]
    set failures {}
    if {8e6 * $tau > [dict get $request lock_budget_us]} {
        lappend failures [format "loop time: 8 tau = %.1f us exceeds %s us" [expr {8e6 * $tau}] [dict get $request lock_budget_us]]
    }

    # Find the fastest point, where the loop comes nearest the op-amp pole
    set fastest {}
    set tau_fast 0.0
    foreach row $rows {
        set value [loop_tau_s [dict get $plan cc_f] [dict get $row slope_n] [thermal_voltage [dict get $row temp]] \
            [dict get $row fptat] [dict get $plan cs1_f] [dict get $facts vref]]
        if {$fastest eq "" || $value < $tau_fast} {
            set fastest $row
            set tau_fast $value
        }
    }
    set floor_us [dict get $request cc_tau_min_us]
    if {$floor_us > 0 && 1e6 * $tau_fast < $floor_us} {
        lappend failures [format "loop stability: tau = %.2f us at %s, %d C is under the %s us of the loop that locked" \
            [expr {1e6 * $tau_fast}] [dict get $fastest corner] [dict get $fastest temp] $floor_us]
    }
    return [dict merge [dict create slowest $slowest tau_s $tau fastest $fastest tau_fast_s $tau_fast \
        failures $failures] [lock_cap $facts $plan $rows]]
}

# Lock cap of the sensor benches
#
# The slowest lock that a bench must still reach is a slope fault at 0 C: C_S2 halved halves f_PTAT
# and doubles the loop's time constant, while M2 at 5 units only takes f_PTAT to ln 5/ln 10 of its
# value. At each corner the cap is eight time constants, of the loop or of the core through C_B1,
# whichever is longer, plus three windows of 10 periods, and the largest corner sets it, rounded up to
# 10 us. The core's time constant is 2 C_B1/(g_CS2 + g_M2), with g_M2 = I/(n V_T), and both
# conductances halve with C_S2.
proc yg::size::lock_cap {facts plan rows} {
    set worst {}
    foreach row $rows {
        if {[dict get $row temp] != 0} {
            continue
        }
        set vt [thermal_voltage 0]
        set fault_hz [expr {[dict get $row fptat] / 2.0}]
        set loop_s [loop_tau_s [dict get $plan cc_f] [dict get $row slope_n] $vt $fault_hz [dict get $plan cs1_f] \
            [dict get $facts vref]]
        set conductance [expr {([dict get $facts fref_hz] * [dict get $plan cs2_f] + \
            [dict get $row iptat] / ([dict get $row slope_n] * $vt)) / 2.0}]
        set core_s [expr {2.0 * [dict get $plan cb1_f] / $conductance}]
        set tau_s [expr {max($loop_s, $core_s)}]
        set total_s [lock_total_s $tau_s $fault_hz]
        if {$worst eq "" || $total_s > [dict get $worst lock_total_s]} {
            set worst [dict create lock_corner [dict get $row corner] lock_fault_hz $fault_hz lock_loop_s $loop_s \
                lock_core_s $core_s lock_tau_s $tau_s lock_total_s $total_s]
        }
    }
    if {$worst eq ""} {
        error "no point at 0 C to set the lock cap"
    }
    dict set worst lock_cap_us [lock_cap_us [dict get $worst lock_tau_s] [dict get $worst lock_fault_hz]]
    return $worst
}

# Return eight time constants and three 10-period windows in seconds
proc yg::size::lock_total_s {tau_s fault_hz} {
    variable lock_taus
    variable lock_windows
    variable lock_periods
    return [expr {$lock_taus * $tau_s + $lock_windows * $lock_periods / $fault_hz}]
}

# Round the lock time up to whole 10 us
proc yg::size::lock_cap_us {tau_s fault_hz} {
    return [expr {10 * int(ceil(1e5 * [lock_total_s $tau_s $fault_hz] - 1e-9))}]
}

# Matching

# Build one mismatch sample of the matching budget's terms at tt, 27 °C
#
# Each mirror stands in the circuit of its bench: the F2I mirror with I_PTAT(T) pulled from its
# diode side and its output at V_REF, and the subtractor's sink against M1 and M1C, G held 0.5 V
# under M1C's drain and CG where M1's drain sits at 0.25 V. Their bare devices, without cascodes,
# stand beside them as the prediction, and the op-amp's input pair is two diodes at half the op-amp
# current each.
proc yg::size::matching_deck {facts request values seed} {
    set nmos [dict get $facts nmos]
    set pmos [dict get $facts pmos]
    set vdd [dict get $facts vdd]
    set vref [dict get $facts vref]
    set lib [file join [yg::kit::pdk_root] [dict get $facts spice_lib]]
    set iptat [expr {[dict get $values yg_iptat_na] * 1e-9}]
    set source "i = $iptat * (temper + 273.15) / 300.15"
    set mw [dict get $request f2i_w]
    set ml [dict get $request f2i_l]
    set pw [dict get $values yg_pair_w]
    set pl [dict get $values yg_pair_l]
    set cw [dict get $values yg_casc_w]
    set cl [dict get $values yg_casc_l]
    set lines [list "* yarrowgen sizing: mismatch sample $seed of the matching budget at tt" \
        ".lib $lib [dict get $facts mismatch]" ".option seed=$seed" ".temp 27" "Vdd vdd 0 $vdd"]

    lappend lines "* F2I mirror, wide-swing and cascoded, in its bench circuit"
    for {set unit 1} {$unit <= [dict get $request mirror_units]} {incr unit} {
        lappend lines [device $facts min$unit mmid min vdd vdd $pmos $mw $ml] \
            [device $facts mout$unit mmo min vdd vdd $pmos $mw $ml]
    }
    for {set unit 1} {$unit <= [dict get $request mirror_casc_units]} {incr unit} {
        lappend lines [device $facts minc$unit min mcg mmid vdd $pmos $mw $ml] \
            [device $facts moutc$unit mout mcg mmo vdd $pmos $mw $ml]
    }
    lappend lines "Vmin min mins 0" "Bmin mins 0 $source" "Vmout mout 0 $vref" "Emcg mcg mcgb min 0 1" \
        "Vmcgb mcgb 0 -0.3"

    lappend lines "* F2I mirror's bare devices"
    for {set unit 1} {$unit <= [dict get $request mirror_units]} {incr unit} {
        lappend lines [device $facts pin$unit pin pin vdd vdd $pmos $mw $ml] \
            [device $facts pout$unit pout pin vdd vdd $pmos $mw $ml]
    }
    lappend lines "Vpin pin pins 0" "Bpin pins 0 $source" "Vpout pout 0 $vref"

    lappend lines "* subtractor's copy of I_PTAT, M1 and M1C against the sink and its cascode"
    lappend lines [device $facts s1 sx1 sg 0 0 $nmos $pw $pl] [device $facts s1c sd1 scg sx1 0 $nmos $cw $cl] \
        [device $facts ss sxs sg 0 0 $nmos $pw $pl] [device $facts ssc sout scg sxs 0 $nmos $cw $cl] \
        "Bsin vdd sfeed $source" "Vsin sfeed sd1 0" "Esg sg sgb sd1 0 1" "Vsgb sgb 0 -0.5" \
        "Escg scg sg sx1ref sx1 1000" "Vsx1ref sx1ref 0 0.25" "Vsout sout 0 [expr {$vdd / 2.0}]"

    lappend lines "* subtractor's bare devices"
    lappend lines [device $facts q1 q1 q1 0 0 $nmos $pw $pl] [device $facts q2 q2 q1 0 0 $nmos $pw $pl] \
        "Bqin vdd qfeed $source" "Vqin qfeed q1 0" "Vq2 q2 0 [expr {$vdd / 2.0}]"

    lappend lines "* op-amp input pair at half the op-amp current each"
    set half [expr {[dict get $request opamp_ua] * 0.5e-6}]
    lappend lines [device $facts o1 o1 o1 0 0 $nmos [dict get $request opamp_w] [dict get $request opamp_l]] \
        [device $facts o2 o2 o2 0 0 $nmos [dict get $request opamp_w] [dict get $request opamp_l]] \
        "Io1 vdd o1 $half" "Io2 vdd o2 $half"

    lappend lines ".control" "set num_threads=1" "dc temp 0 85 85" \
        "let mirror = 100 * (i(vmout) / i(vmin) - 1)" \
        "let mirror_bare = 100 * (i(vpout) / i(vpin) - 1)" \
        "let sub = 100 * (-i(vsout) / i(vsin) - 1)" \
        "let sub_bare = 100 * (-i(vq2) / i(vqin) - 1)" \
        "let opamp = -100 * (v(o1) - v(o2)) / $vref"
    foreach name {mirror mirror_bare sub sub_bare opamp} {
        foreach index {0 1} temp {0 85} {
            lappend lines "let value = ${name}\[$index\]" "echo \"${name}_${temp} = \$&value\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Return the slope error of one sample, the part of a relative error that does not fall as 1/T
proc yg::size::slope_error {err_0 err_85} {
    return [expr {(358.15 * $err_85 - 273.15 * $err_0) / 85.0}]
}

# Return the sample standard deviation and the largest magnitude of a list
proc yg::size::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "matching: [llength $values] samples can't give a spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    set largest 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
        set largest [expr {double([worst_high [list $largest [expr {abs($value)}]]])}]
    }
    return [list [expr {sqrt($sum / ($count - 1))}] $largest $mean]
}

# Run the mismatch samples and judge every term of the matching budget against its share
proc yg::size::run_matching {facts request values runs} {
    set count [dict get $request matching_samples]
    set jobs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend jobs [list [file join $runs matching sample$seed] matching [matching_deck $facts $request $values $seed]]
    }
    set names {}
    foreach name {mirror mirror_bare sub sub_bare opamp} {
        lappend names ${name}_0 ${name}_85
    }
    set deltas [dict create]
    foreach log [run_batch $jobs [jobs] $facts] {
        set sample [parse_output $log $names]
        foreach name {mirror mirror_bare sub sub_bare opamp} {
            dict lappend deltas $name [slope_error [dict get $sample ${name}_0] [dict get $sample ${name}_85]]
        }
    }
    return [judge_matching $request $deltas]
}

# Judge the terms from the slope errors of every sample, {name {delta ...}}
#
# The core's PMOS mirror is the F2I mirror's cell at the same current, and its error reaches V_S
# through ln 10. The capacitor ratio is held by the cap_ratio row and counted at its share.
proc yg::size::judge_matching {request deltas} {
    set ln10 [expr {log(10)}]
    set mirror_share [dict get $request mirror_share_pct]
    set terms {}
    foreach {term enters predicted measured divide share} [list \
            "F2I mirror (\`yg_mirror_f2i\`)" "δ" mirror_bare mirror 1.0 $mirror_share \
            "subtractor's copy of I_PTAT (M1 against \`yg_mirror_sub\`)" "δ" sub_bare sub 1.0 $mirror_share \
            "1:1 PMOS mirror of the PTAT core (\`yg_mirror_f2i\`)" "δ / ln 10" mirror_bare mirror $ln10 \
                [expr {$mirror_share / $ln10}] \
            "op-amp offset over V_REF (input pair)" "V_os / V_REF" opamp "" 1.0 [dict get $request opamp_share_pct]] {
        lassign [spread [dict get $deltas $predicted]] predicted_sigma
        set sigma ""
        set largest ""
        set used [expr {$predicted_sigma / $divide}]
        if {$measured ne ""} {
            lassign [spread [dict get $deltas $measured]] sigma largest
            set sigma [expr {$sigma / $divide}]
            set largest [expr {$largest / $divide}]
            set used $sigma
        }
        lappend terms [dict create term $term enters $enters predicted [expr {$predicted_sigma / $divide}] \
            sigma $sigma largest $largest used $used share $share pass [expr {$used <= $share}]]
    }
    set cap [dict get $request cap_share_pct]
    lappend terms [dict create term "C_S2/C_S1 of the extracted array" enters "\`cap_ratio\` error" predicted "" \
        sigma "" largest "" used $cap share $cap pass 1]
    set sum 0.0
    set failures {}
    foreach term $terms {
        set sum [expr {$sum + [dict get $term used] ** 2}]
        if {![dict get $term pass]} {
            lappend failures [format "matching: %s gives sigma(delta) %.3f %% over its share of %.3f %%" \
                [dict get $term term] [dict get $term used] [dict get $term share]]
        }
    }
    set total [expr {sqrt($sum)}]
    if {$total > [dict get $request matching_budget_pct]} {
        lappend failures [format "matching: the root sum of squares %.3f %% exceeds %s %%" $total \
            [dict get $request matching_budget_pct]]
    }
    return [dict create terms $terms total $total samples [llength [dict get $deltas mirror]] failures $failures]
}

# Write the matching table
proc yg::size::write_report_matching {name facts request matching run} {
    upvar 1 $name out
    lappend out "## Matching" ""
    lappend out [format "One-point calibration turns a relative slope error δ into about 50 δ °C at 0 °C, so the whole\
        slope is held to σ(δ) ≤ %s %% as a root sum of squares. Only the part of a term's error that does not fall as\
        1/T moves the slope: from its errors ε_0 at 0 °C and ε_85 at 85 °C in one sample, δ = (358.15 ε_85 −\
        273.15 ε_0)/85. The figures come from %d mismatch samples at tt of this run (\`%s\`, seeds 1 to %d), on the\
        schematic of each term. The prediction is the term's bare matched devices, without cascodes. The circuit\
        column holds the cell as its bench holds it, and \`signoff run\` judges its extracted figure in the row\
        given wherever the kit's primitive configuration holds that row.\
        ΔV_T of M1 and M2 is a constant offset of V_S, which the trim at 50 °C removes to first order, so it is not\
        counted." [dict get $request matching_budget_pct] [dict get $matching samples] $run \
        [dict get $matching samples]] ""
    lappend out "| term | enters f_PTAT as | prediction, σ(δ) | circuit, σ(δ) | circuit, largest \\|δ\\| | share | row | result |" \
        "|---|---|---|---|---|---|---|---|"
    set rows [dict create "F2I mirror (\`yg_mirror_f2i\`)" "\`mirror_slope_sigma\`" \
        "subtractor's copy of I_PTAT (M1 against \`yg_mirror_sub\`)" "\`subtractor_slope_sigma\`" \
        "1:1 PMOS mirror of the PTAT core (\`yg_mirror_f2i\`)" "\`mirror_slope_sigma\`, divided by ln 10" \
        "C_S2/C_S1 of the extracted array" "\`cap_ratio\`, at most 0.5 %"]
    foreach term [dict get $matching terms] {
        set cells {}
        foreach key {predicted sigma largest} {
            set value [dict get $term $key]
            lappend cells [expr {$value eq "" ? "" : [format "%.3f %%" $value]}]
        }
        set row [expr {[dict exists $rows [dict get $term term]] ? [dict get $rows [dict get $term term]] : ""}]
        set note [expr {[dict get $term sigma] eq "" && [dict get $term predicted] eq "" ? "counted at its share" : \
            [verdict [dict get $term pass]]}]
        lappend out [format "| %s | %s | %s | %s | %s | %.3f %% | %s | %s |" [dict get $term term] [dict get $term enters] \
            {*}$cells [dict get $term share] $row $note]
    }
    lappend out [format "| root sum of squares, the circuit where there is one | | | %.3f %% | | %s %% | | %s |" \
        [dict get $matching total] [dict get $request matching_budget_pct] \
        [verdict [expr {[dict get $matching total] <= [dict get $request matching_budget_pct]}]]]
    lappend out ""
    lappend out "The op-amp is not drawn yet, so its term counts the input pair alone at its provisional size." ""
}

# Outputs

proc yg::size::values {facts request plan switch pairs judged loop} {
    set fmt {%.6g}
    set values [dict create \
        yg_vref [dict get $facts vref] \
        yg_fref_hz [format $fmt [dict get $facts fref_hz]] \
        yg_iptat_na [format %.3f [expr {[dict get $judged iptat27] * 1e9}]] \
        yg_vs_mv [format %.4f [expr {[dict get $judged vs27] * 1e3}]] \
        yg_pair_w [dict get $pairs w] \
        yg_pair_l [dict get $pairs l] \
        yg_pair_units1 1 \
        yg_pair_ratio [dict get $request ratio_k] \
        yg_casc_units [dict get $request casc_units] \
        yg_casc_ratio [dict get $request casc_ratio] \
        {*}[plan_values $plan] \
        yg_unit_wiring_ff [dict get $request unit_wiring_ff] \
        yg_tg_wn [dict get $switch tg_wn] \
        yg_tg_wp [dict get $switch tg_wp] \
        yg_tg_l [dict get $request tg_l] \
        yg_f2i_tg_wn [dict get $request f2i_tg_wn] \
        yg_f2i_tg_wp [dict get $request f2i_tg_wp] \
        yg_switch_cs1_ff [dict get $request switch_cs1_ff] \
        yg_switch_cs2_ff [dict get $request switch_cs2_ff] \
        yg_fptat_0c_khz [format %.2f [expr {[dict get $judged tt_f0] / 1e3}]] \
        yg_fptat_27c_khz [format %.3f [expr {[dict get $judged tt_f27] / 1e3}]] \
        yg_fptat_85c_khz [format %.2f [expr {[dict get $judged tt_f85] / 1e3}]] \
        yg_slope_hz_c [format %.1f [dict get $judged fit_hz_c]] \
        yg_eta_eff [format %.4f [dict get $judged eta27]] \
        yg_gap_ns [dict get $request gap_ns] \
        yg_f2i_w [dict get $request f2i_w] \
        yg_f2i_l [dict get $request f2i_l] \
        yg_mirror_units [dict get $request mirror_units] \
        yg_csinv_i_na [dict get $request csinv_i_na] \
        yg_csinv_wn [dict get $request csinv_wn] \
        yg_csinv_ln [dict get $request csinv_ln] \
        yg_csinv_wp [dict get $request csinv_wp] \
        yg_csinv_lp [dict get $request csinv_lp] \
        yg_csinv_wsn [dict get $request csinv_wsn] \
        yg_csinv_lsn [dict get $request csinv_lsn] \
        yg_csinv_wsp [dict get $request csinv_wsp] \
        yg_csinv_lsp [dict get $request csinv_lsp] \
        yg_csinv_fingers [dict get $request csinv_fingers] \
        yg_mirror_casc_units [dict get $request mirror_casc_units] \
        yg_opamp_w [dict get $request opamp_w] \
        yg_opamp_l [dict get $request opamp_l] \
        yg_lock_fault_khz [format %.2f [expr {[dict get $loop lock_fault_hz] / 1e3}]] \
        yg_lock_tau_us [format %.3f [expr {[dict get $loop lock_tau_s] * 1e6}]] \
        yg_lock_cap_us [dict get $loop lock_cap_us] \
    ]
    set values [values_cascode $request $pairs $values]
    foreach key {follower sink copy nbias pbias kick sense leak} {
        dict set values yg_core_${key}_w [dict get $request core_${key}_w]
        dict set values yg_core_${key}_l [dict get $request core_${key}_l]
    }
    dict set values yg_core_comp_pf [dict get $request core_comp_pf]
    dict set values yg_core_startup_pf [dict get $request core_startup_pf]
    foreach key {vco_in vco_n vco_p} {
        dict set values yg_${key}_w [dict get $request ${key}_w]
        dict set values yg_${key}_l [dict get $request ${key}_l]
    }
    return $values
}

# Return the values that the arithmetic of eqs. (4) to (7) sets, as they are written
proc yg::size::plan_values {plan} {
    return [dict create \
        yg_cmim_w [dict get $plan cmim_w] \
        yg_cmim_l [dict get $plan cmim_l] \
        yg_cs2_units [dict get $plan cs2_units] \
        yg_cs1_units [dict get $plan cs1_units] \
        yg_cs2_pf [format %.4f [expr {[dict get $plan cs2_mim_f] * 1e12}]] \
        yg_cs1_pf [format %.4f [expr {[dict get $plan cs1_mim_f] * 1e12}]] \
        yg_cs2_wired_pf [format %.4f [expr {[dict get $plan cs2_wired_f] * 1e12}]] \
        yg_cs1_wired_pf [format %.4f [expr {[dict get $plan cs1_wired_f] * 1e12}]] \
        yg_cs2_node_pf [format %.4f [expr {[dict get $plan cs2_f] * 1e12}]] \
        yg_cs1_node_pf [format %.4f [expr {[dict get $plan cs1_f] * 1e12}]] \
        yg_cc_pf [format %.3f [expr {[dict get $plan cc_f] * 1e12}]] \
        yg_cb1_pf [format %.3f [expr {[dict get $plan cb1_f] * 1e12}]] \
        yg_cb2_pf [format %.3f [expr {[dict get $plan cb2_f] * 1e12}]]]
}

proc yg::size::write_params {path values run_id records} {
    set lines [list "* yarrowgen sizing parameters"]
    dict for {name value} $values {
        lappend lines ".param $name=$value"
    }
    write_generated $path $run_id $records [join $lines \n]\n
}

proc yg::size::write_dict {path values run_id records} {
    set lines [list "# yarrowgen sizing parameters" "return \[dict create \\"]
    dict for {name value} $values {
        lappend lines "    $name $value \\"
    }
    lappend lines "\]"
    write_generated $path $run_id $records [join $lines \n]\n
}

# Records of a generated file
#
# Each generated file opens with a header in the comments of its format: a line that names the
# generator and the run, a line for every input that the run read with its sha256, and the sha256 of
# the body that follows. No file age is used, because a clone gives every file the same time.

# Return the comment prefix and suffix of a generated file, from its extension
proc yg::size::comment_style {path} {
    set styles [dict create .spice {{* } {}} .tcl {{# } {}} .md {{<!-- } { -->}}]
    set extension [file extension $path]
    if {![dict exists $styles $extension]} {
        error "$path is no generated sizing file (.spice, .tcl or .md)"
    }
    return [dict get $styles $extension]
}

proc yg::size::sha256_bytes {bytes} {
    set channel [open |[list sha256sum] r+]
    fconfigure $channel -translation binary
    puts -nonewline $channel $bytes
    chan close $channel write
    set sum [lindex [read $channel] 0]
    close $channel
    return $sum
}

proc yg::size::sha256_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "input $path is missing or unreadable"
    }
    return [lindex [exec sha256sum $path] 0]
}

# Return the model files that libraries read, each once
#
# Each entry is {path section}, an empty section standing for a whole file. A section runs from
# ".lib NAME" to ".endl". Inside what is read, ".lib FILE NAME" reads that section and ".include FILE"
# the whole file, while the sections that a whole file defines are read only where named.
proc yg::size::model_files {entries} {
    set files {}
    set seen {}
    set queue $entries
    while {[llength $queue] > 0} {
        lassign [lindex $queue 0] path section
        set queue [lrange $queue 1 end]
        set path [file normalize $path]
        set section [string tolower $section]
        if {[list $path $section] in $seen} {
            continue
        }
        lappend seen [list $path $section]
        if {![file isfile $path] || ![file readable $path]} {
            error "model file $path is missing or unreadable"
        }
        if {$path ni $files} {
            lappend files $path
        }
        set channel [open $path]
        set text [read $channel]
        close $channel

        # Walk the lines, keeping track of the section that each stands in
        set inside ""
        set found [expr {$section eq ""}]
        foreach line [split $text \n] {
            set words [regexp -inline -all {\S+} $line]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".lib" && [llength $words] == 2} {
                set inside [string tolower [lindex $words 1]]
                if {$inside eq $section} {
                    set found 1
                }
                continue
            }
            if {$keyword eq ".endl"} {
                set inside ""
                continue
            }
            if {$inside ne $section} {
                continue
            }
            if {$keyword in {.include .inc} && [llength $words] >= 2} {
                set next [list [lindex $words 1] ""]
            } elseif {$keyword eq ".lib" && [llength $words] >= 3} {
                set next [list [lindex $words 1] [lindex $words 2]]
            } else {
                continue
            }
            set name [string trim [lindex $next 0] {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend queue [list $name [lindex $next 1]]
        }
        if {!$found} {
            error "model file $path has no section $section"
        }
    }
    return $files
}

# Return the name of a file for a record: relative to the project or to the kits where it lies there
proc yg::size::input_name {path base} {
    set path [file normalize $path]
    set base [file normalize $base]
    if {[string first $base/ $path] == 0} {
        return [string range $path [string length $base/] end]
    }
    return $path
}

# Return the input records of a run as {kind name sha256} rows: the scripts, the kit file, the request
# (name and hash none where there is none), every model file and the ngspice version
proc yg::size::inputs {kit facts request request_path {root {}}} {
    if {$root eq ""} {
        set root $yg::size::root
    }
    set records {}
    foreach path {sizing/size.tcl sizing/core.tcl tcl/yarrowgen/kit.tcl} {
        lappend records [list script $path [sha256_file [file join $root $path]]]
    }
    lappend records [list kit kits/$kit.tcl [sha256_file [file join $root kits $kit.tcl]]]
    if {$request_path eq ""} {
        lappend records {request none none}
    } else {
        lappend records [list request [input_name $request_path $root] [sha256_file $request_path]]
    }

    # Follow the MOS and MIM libraries, and add the compiled models
    set pdk [yg::kit::pdk_root]
    set libraries [lmap {corner section} [dict get $facts corners] {
        list [file join $pdk [dict get $facts spice_lib]] $section
    }]
    if {[dict exists $facts mismatch]} {
        lappend libraries [list [file join $pdk [dict get $facts spice_lib]] [dict get $facts mismatch]]
    }
    if {[llength [dict get $request mim_lib]] == 2} {
        lassign [dict get $request mim_lib] path section
        lappend libraries [list [file join $pdk $path] $section]
    }
    set models [model_files $libraries]
    if {[dict exists $facts spice_osdi]} {
        lappend models {*}[lmap model [dict get $facts spice_osdi] {file join $pdk $model}]
    }
    foreach path $models {
        lappend records [list model [input_name $path $pdk] [sha256_file $path]]
    }

    # Hash the version text, which names the build as well as the release
    if {[catch {exec ngspice -v 2>@1} version]} {
        error "ngspice -v failed: $version"
    }
    if {![regexp {ngspice-(\S+)} $version release]} {
        error "ngspice -v names no release: [string range $version 0 200]"
    }
    lappend records [list ngspice $release [sha256_bytes [encoding convertto utf-8 $version]]]
    return $records
}

# Write a generated file: its header, then the body
proc yg::size::write_generated {path run_id records body} {
    lassign [comment_style $path] prefix suffix
    set bytes [encoding convertto utf-8 $body]
    set lines [list "generated by sizing/size.tcl, run $run_id"]
    foreach record $records {
        lappend lines "input [join $record { }]"
    }
    lappend lines "body [sha256_bytes $bytes]"
    set header [join [lmap line $lines {string cat $prefix $line $suffix}] \n]\n
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto utf-8 $header]$bytes
    close $channel
}

# Read a generated file as a dict of run, records and body, refusing a missing file, a garbled header
# and a body that doesn't match its hash
proc yg::size::read_generated {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing or unreadable"
    }
    lassign [comment_style $path] prefix suffix
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set offset 0
    set run_id ""
    set records {}
    set body_hash ""
    while {$body_hash eq ""} {
        set end [string first \n $bytes $offset]
        if {$end < 0} {
            error "$path: the header ends before its body line"
        }
        set line [encoding convertfrom utf-8 [string range $bytes $offset [expr {$end - 1}]]]
        set offset [expr {$end + 1}]
        set inner [string range $line [string length $prefix] end-[string length $suffix]]
        if {[string range $line 0 [string length $prefix]-1] ne $prefix || \
                ($suffix ne "" && [string range $line end-[expr {[string length $suffix] - 1}] end] ne $suffix)} {
            error "$path: garbled header line '$line'"
        }
        if {$run_id eq ""} {
            if {![regexp {^generated by sizing/size\.tcl, run (\S+)$} $inner -> run_id]} {
                error "$path: its first line names no generator and run: '$line'"
            }
        } elseif {[regexp {^input (\S+) (\S+) ([0-9a-f]{64}|none)$} $inner -> kind name hash]} {
            lappend records [list $kind $name $hash]
        } elseif {![regexp {^body ([0-9a-f]{64})$} $inner -> body_hash]} {
            error "$path: garbled header line '$line'"
        }
    }
    set body [string range $bytes $offset end]
    if {[sha256_bytes $body] ne $body_hash} {
        error "$path: the body does not match the hash in its header"
    }
    return [dict create run $run_id records $records body [encoding convertfrom utf-8 $body]]
}

# Return the request: the defaults, overridden by a request file where one is given
proc yg::size::load_request {path} {
    variable defaults
    set request $defaults
    if {$path ne ""} {
        set request [dict merge $request [read_request $path]]
    }
    check_request $request
    return $request
}

proc yg::size::kit_label {facts} {
    return [string map {sky130 SKY130 sg13g2 SG13G2} [dict get $facts name]]
}

proc yg::size::verdict {flag} {
    return [expr {$flag ? "pass" : "FAIL"}]
}

proc yg::size::write_report {path facts request plan switch pairs judged core slow supply loop values matching run times failures
        listed records run_id} {
    lassign $times cpu_s wall_s jobs
    set status [expr {[llength $failures] == 0 ? "Every check passes." : "The run FAILS."}]
    if {[llength $failures] > 0 && [llength $listed] > 0} {
        append status " The open list names [join [lmap key $listed {string cat `yarrowgen:miss:$key`}] {, }]\
            as known misses."
    }
    set topology [dict get $request core_topology]
    set sizes [core_sizes $facts $request $plan $pairs]

    set out {}
    set kit [dict get $facts name]
    lappend out "# [kit_label $facts] sizing report" ""
    lappend out "This file is generated by sizing/size.tcl (\`make size KIT=$kit\`). Don't edit it by hand." ""
    lappend out "It was made by the run \`$run\`, which took [format %.1f $wall_s] s of wall time with up to $jobs\
        ngspice runs at once, one thread each, and [format %.1f $cpu_s] s of CPU in ngspice and tclsh. $status" ""
    if {[llength $failures] > 0} {
        lappend out "| failed constraint |" "|---|"
        foreach failure [lrange $failures 0 29] {
            lappend out "| $failure |"
        }
        if {[llength $failures] > 30} {
            lappend out "| and [expr {[llength $failures] - 30}] more |"
        }
        lappend out ""
    }

    lappend out "## Design" ""
    lappend out "You get the values below in \`sizing/$kit.spice\` as \`.param\` lines and in\
        \`sizing/$kit.tcl\` as a Tcl dict. Both are written only when every check passes, and\
        \`make size-check KIT=$kit\` holds them to this run.\
        M1 and M2 have their bodies on VSS (design review R1). C_S2 and C_S1 are unit counts of one\
        \`[dict get $facts mim]\` unit, so their ratio is exact in the schematic. The core connection\
        is \`$topology\` (see Core, below)." ""
    lappend out "| name | value | unit | reason |" "|---|---|---|---|"
    set reasons [dict create \
        yg_vref {V kit value} \
        yg_fref_hz {Hz kit value} \
        yg_iptat_na {nA V_S/R_S2 of the whole core at tt, 27 °C} \
        yg_vs_mv {mV V_S of the whole core at tt, 27 °C, nominal VDD} \
        yg_pair_w {µm first candidate in weak inversion at all 20 points, at the core's current} \
        yg_pair_l {µm first candidate in weak inversion at all 20 points, at the core's current} \
        yg_pair_units1 {units M1} \
        yg_pair_ratio {units K2/K1} \
        yg_casc_units {units M1C, of the pair unit} \
        yg_casc_ratio {{} M2C over M1C, the pair's ratio} \
        yg_cs2_units {units eq. (4) for the target I_PTAT at 27 °C with η = 1, in steps of the array} \
        yg_cs1_units {units widest margin of the whole core's f_PTAT to the plan's edges, see below} \
        yg_cs2_pf {pF MIM plates, kit formula} \
        yg_cs1_pf {pF MIM plates, kit formula} \
        yg_unit_wiring_ff {fF wiring of one unit in the drawn array, see below} \
        yg_cs2_wired_pf {pF plates and wiring, as extracted} \
        yg_cs1_wired_pf {pF plates and wiring, as extracted} \
        yg_cs2_node_pf {pF plates, wiring and the switch pair's charge, see Switch charge} \
        yg_cs1_node_pf {pF plates, wiring and the switch pair's charge, see Switch charge} \
        yg_tg_wn {µm C_S2 switch, first width with R_on under the target (provisional)} \
        yg_tg_wp {µm C_S2 switch PMOS (provisional)} \
        yg_tg_l {µm switch length of both pairs} \
        yg_f2i_tg_wn {µm C_S1 switch of the F2I, see Switch charge} \
        yg_f2i_tg_wp {µm C_S1 switch PMOS of the F2I, see Switch charge} \
        yg_switch_cs1_ff {fF charge of the F2I switch pair on the C_S1 node, see Switch charge} \
        yg_switch_cs2_ff {fF charge of the C_S2 switch pair on its node, see Switch charge} \
        yg_cc_pf {pF integrator, the value that locked in the loop probe (design review R26, R33)} \
        yg_cb1_pf {pF noise filter on the source of M2, 5 × C_S2 (design review R33)} \
        yg_cb2_pf {pF noise filter on node X, about 5 × C_S1 (design review R33)} \
        yg_fptat_0c_khz {kHz whole core, tt} \
        yg_fptat_27c_khz {kHz whole core, tt, eq. (7) from V_S} \
        yg_lock_fault_khz {kHz slowest faulted f_PTAT(0 °C), C_S2 halved, see Lock cap} \
        yg_lock_tau_us {µs longer of the loop's and the core's time constant there, see Lock cap} \
        yg_lock_cap_us {µs lock cap of the sensor benches, see Lock cap} \
        yg_fptat_85c_khz {kHz whole core, tt} \
        yg_slope_hz_c {Hz/°C fit of the four tt points of the whole core} \
        yg_eta_eff {{} whole core at tt, 27 °C} \
        yg_gap_ns {ns non-overlap gap of each clock edge} \
        yg_f2i_w {µm F2I and core mirror PMOS (provisional)} \
        yg_f2i_l {µm F2I and core mirror PMOS (provisional)} \
        yg_csinv_i_na {nA per-stage VCO bias at lock, tt, 27 °C, see below} \
        yg_csinv_wn {µm VCO inverter NMOS, see below} \
        yg_csinv_ln {µm VCO inverter NMOS} \
        yg_csinv_wp {µm VCO inverter PMOS} \
        yg_csinv_lp {µm VCO inverter PMOS} \
        yg_csinv_wsn {µm starving NMOS, see below} \
        yg_csinv_lsn {µm starving NMOS} \
        yg_csinv_wsp {µm starving PMOS, see below} \
        yg_csinv_lsp {µm starving PMOS} \
        yg_csinv_fingers {fingers of each starving device} \
        yg_mirror_units {units each side of a 1:1 PMOS mirror at the F2I unit (provisional, mismatch about 2 % σ)} \
        yg_mirror_casc_units {units each side of its cascode (provisional)} \
        yg_opamp_w {µm op-amp input NMOS (provisional)} \
        yg_opamp_l {µm op-amp input NMOS (provisional)} \
        yg_core_comp_pf {pF from M1C's drain to G, see Core} \
        yg_core_startup_pf {pF holding the kick on at power-up, see Core} \
    ]
    if {[own_cascode $request]} {
        dict set reasons yg_casc_units {units M1C, of the cascode unit}
        foreach name {yg_casc_w yg_casc_l} {
            dict set reasons $name {µm cascode unit of M1C, M2C and the subtractor's cascode, a size of its own, see Attempts at the line share}
        }
    } else {
        foreach name {yg_casc_w yg_casc_l} {
            dict set reasons $name {µm cascode unit of M1C, M2C and the subtractor's cascode, the pair unit}
        }
    }
    if {[dict exists $switch vref_choices]} {
        dict set reasons yg_vref "V highest candidate with every headroom margin at\
            [dict get $request vref_margin_mv] mV or more, see V_REF headroom"
    }
    foreach name {yg_cmim_w yg_cmim_l} {
        dict set reasons $name [list µm "unit MIM side for [dict get $request unit_cap_ff] fF, see Unit counts"]
    }
    if {[dict get $request cc_tau_min_us] > 0} {
        dict set reasons yg_cc_pf {pF integrator, no faster than the loop that locked in the probe (design review R26, R33), see Capacitors}
        dict set reasons yg_cb1_pf [list pF "noise filter on the source of M2, [dict get $request cb1_ratio] × C_S2 (design review R33)"]
        dict set reasons yg_cb2_pf {pF noise filter on node X (design review R33)}
    }
    if {$kit ne "sky130"} {
        foreach name {yg_unit_wiring_ff yg_csinv_i_na yg_csinv_wn yg_csinv_ln yg_csinv_wp yg_csinv_lp yg_csinv_wsn \
                yg_csinv_lsn yg_csinv_wsp yg_csinv_lsp yg_csinv_fingers} {
            dict set reasons $name [concat [dict get $reasons $name] (provisional)]
        }
    }
    foreach key {follower sink copy nbias pbias kick sense leak} {
        foreach side {w l} {
            dict set reasons yg_core_${key}_$side [list µm "[yg::core::describe [dict get \
                {follower mf sink ms copy mn3 nbias mnw pbias mpw kick msu sense mss leak msl} $key]], see Core"]
        }
    }
    foreach key {vco_in vco_n vco_p} device {mv mvn mvp} {
        foreach side {w l} {
            dict set reasons yg_${key}_$side [list µm "[yg::core::describe $device] (provisional)"]
        }
    }
    dict for {name value} $values {
        set reason [dict get $reasons $name]
        lappend out "| `$name` | $value | [lindex $reason 0] | [join [lrange $reason 1 end]] |"
    }
    lappend out ""

    write_report_core out $facts $request $sizes $topology $core $supply
    lappend out {*}[yg::core::slow_rows $slow] ""
    if {[llength [dict get $request line_attempts]] > 0} {
        lappend out "### Attempts at the line share" "" "The [expr {[llength [dict get $request line_attempts]] / 2}]\
            earlier sizes of the request's line_attempts are simulated only by \`make attempts KIT=[dict get $facts name]\`,\
            which writes *[kit_label $facts] attempts at the line share* with the core above as its last row." ""
    }
    write_report_plan out $facts $request $plan $judged
    write_report_matching out $facts $request $matching $run
    write_report_rest out $facts $request $plan $switch $pairs $supply $loop $judged
    write_lock_cap out $facts $plan $loop
    write_generated $path $run_id $records [join $out \n]\n
}

# Write the lock cap of the sensor benches
proc yg::size::write_lock_cap {name facts plan loop} {
    variable lock_taus
    variable lock_windows
    variable lock_periods
    upvar 1 $name out
    set fault_hz [dict get $loop lock_fault_hz]
    lappend out "## Lock cap" ""
    lappend out [format "Every lock of the sensor benches runs until its windows agree, up to the lock cap of the kit, so\
        that a slope fault still locks and shows its slope (design review R42). The slowest such lock is the fault\
        with C_S2 halved at 0 °C, which halves f_PTAT and doubles the loop's time constant. M2 at 5 units only takes\
        f_PTAT to ln 5/ln 10 of its value. The cap is %d time constants, of the loop (C_C n V_T/(f_PTAT C_S1 V_REF))\
        or of the core (2 C_B1/(g_CS2 + g_M2), both conductances halved), whichever is longer, plus %d windows of %d\
        periods at the faulted frequency, at the corner where that is longest, rounded up to 10 µs." \
        $lock_taus $lock_windows $lock_periods]
    lappend out ""
    lappend out "| quantity | value |" "|---|---|"
    lappend out "| corner | [dict get $loop lock_corner], 0 °C |"
    lappend out [format "| faulted f_PTAT(0 °C) | %.2f kHz |" [expr {$fault_hz / 1e3}]]
    lappend out [format "| loop time constant there | %.3f µs |" [expr {[dict get $loop lock_loop_s] * 1e6}]]
    lappend out [format "| core time constant there (C_B1 %.3f pF) | %.3f µs |" [expr {[dict get $plan cb1_f] * 1e12}] \
        [expr {[dict get $loop lock_core_s] * 1e6}]]
    lappend out [format "| %d τ + %d × %d periods | %.1f µs + %.1f µs = %.1f µs |" $lock_taus $lock_windows $lock_periods \
        [expr {$lock_taus * [dict get $loop lock_tau_s] * 1e6}] [expr {1e6 * $lock_windows * $lock_periods / $fault_hz}] \
        [expr {[dict get $loop lock_total_s] * 1e6}]]
    lappend out "| lock cap (\`yg_lock_cap_us\`) | [dict get $loop lock_cap_us] µs |"
    lappend out ""
}

# Name a point of the core runs
proc yg::size::where {corner key} {
    lassign [yg::core::scale_label $key] temp scale
    return "$corner, $temp °C, $scale × VDD"
}

# Write the core section: the connection, its devices and the saturation check
proc yg::size::write_report_core {name facts request sizes topology core supply} {
    upvar 1 $name out
    set vdd [dict get $facts vdd]
    lappend out "## Core" ""
    lappend out "The core is the 1:[dict get $request ratio_k] pair with its cascodes in the same ratio (M1C one unit,\
        M2C [dict get $sizes casc_units2] units, so M1's drain sits near M2's drain less V_T ln 10), a wide-swing\
        PMOS mirror, and a level-shifted diode: a follower from M1C's drain drives G, so M1's V_DS is set by the\
        cascode bias and not by its V_GS, which falls to a few tens of mV at ff, 85 °C on SG13G2. A capacitor from\
        M1C's drain to G keeps that local loop stable (without it the core oscillates). The two cascode biases track\
        corner and temperature: G feeds a PMOS diode whose gate biases the PMOS cascodes, and a copy of it feeds an\
        NMOS diode whose gate biases the NMOS cascodes. Both are fed from G, so the core has one zero-current state.\
        A source follower from VDD drives G while its gate SUB is high: a small PMOS copy on PG pulls SUB up and an\
        NMOS on G pulls it down, so SUB is high while the core is off (leakage then leaves G low and pulls PG low) and\
        near VSS once the core runs, whatever the VDD ramp. A capacitor from VDD to SUB raises SUB with a fast ramp.\
        The comparison with the\
        other connections on both kits is in *Core connection on SKY130 and SG13G2*." ""
    if {[own_cascode $request]} {
        lappend out "M1C, M2C and the subtractor's cascode use a cascode unit of their own,\
            [dict get $sizes casc_w]/[dict get $sizes casc_l] µm against the pair's\
            [dict get $sizes pair_w]/[dict get $sizes pair_l] µm. PG follows VDD one to one, and M2C passes part\
            of that swing to M2's drain while the follower holds M1C's drain, so X2 − X1 and with it V_S move\
            with VDD. A narrow, long cascode in moderate inversion passes less of it. M1 and M2 alone must stay\
            under IC 0.1. The cascode's higher V_GS is taken back by a higher CG, from more bias current\
            through a narrower NMOS bias diode, with a wider PMOS bias diode that keeps PCG in place." ""
    }
    lappend out "Every point below is a power-up from 0 V on every node, with VDD ramped in\
        [dict get $sizes ramp_us] µs and read after [dict get $sizes settle_us] µs, at the 5 corners, at 0, 27, 50 and\
        85 °C, and at 0.9, 1.0 and 1.1 × VDD. The loop is held at lock by bench elements: C_S2 is its mean resistance\
        1/(f_REF C_S2) = [format %.1f [expr {[dict get $sizes rs2_ohm] / 1e3}]] kΩ, X is held at V_REF, the op-amp\
        output is the gate of a diode-connected replica of the F2I device that carries V_S/R_S2, and V_OUT is the\
        gate of a replica of the VCO input that carries the lock current, [dict get $sizes vco_ref_na] nA at\
        [dict get $request vco_ref_khz] kHz and [format %g $vdd] V, scaled with f_PTAT and VDD (the \`csinv\` figure, provisional\
        until the schematic locks). The replicas have a supply of their own." ""
    lappend out "| device | does | type | W/L (µm) | units | rule |" "|---|---|---|---|---|---|"
    foreach row [yg::core::devices $sizes $topology] {
        lassign $row device drain gate source body type size units role
        set rule [dict get {sat {V_DS ≥ 4 V_T} driver {M1's V_DS within 10 mV of its target} \
            kick {off at the operating point, under 1 % of I_PTAT} free {in triode by design, not checked}} $role]
        lappend out "| $device | [yg::core::describe $device] | $type | [dict get $sizes ${size}_w]/[dict get $sizes ${size}_l]\
            | $units | $rule |"
    }
    lappend out ""

    lappend out "Each device's least margin over 4 V_T, over all 60 points, is below. The core ends at \`mnw\`; the\
        rows from \`mns\` on are the loop devices at lock." ""
    lappend out "| device | least V_DS − 4 V_T (mV) | at |" "|---|---|---|"
    dict for {device worst} [yg::core::device_worst $core] {
        lassign $worst margin corner key
        lappend out [format "| %s | %.1f | %s |" $device [expr {$margin * 1e3}] [where $corner $key]]
    }
    lappend out ""

    lappend out "The least margin at each point, and the device that holds it, is below." ""
    lappend out {*}[yg::core::point_rows $core] ""

    # Sum up the driver, the kick, the power-up and V_OUT
    lassign [yg::core::largest $core m1_error] error error_corner error_key
    lassign [yg::core::largest $core kick] kick kick_corner kick_key
    lassign [yg::core::largest $core t_up] t_up up_corner up_key
    lassign [yg::core::largest $core drift] drift drift_corner drift_key
    set vout_ff [worst_low [lmap scale $yg::core::supply_scales {dict get $core ff [yg::core::point_key 85 $scale] vout}]]
    set vt85 [thermal_voltage 85]
    lappend out "The device that drives M1's gate is \`ms\`, the follower's sink, whose drain is G, so its V_DS is M1's\
        V_GS, which on SG13G2 falls under 4 V_T at ff, 85 °C. It is held instead to keeping M1's V_DS within 10 mV of\
        its target, which is the source of a replica of M1C that carries M1's current with its drain where M2C's\
        drain is. M1C sets M1's drain, so the rule holds while M1C stays saturated; it shows that the follower lifts\
        M1C's drain far enough and that the sink's own V_DS does not matter." ""
    lappend out "| check | value | limit | at |" "|---|---|---|---|"
    lappend out [format "| M1's V_DS against its target | %+.2f mV | ±10 mV | %s |" \
        [expr {$error * 1e3}] [where $error_corner $error_key]]
    lappend out [format "| kick current at the operating point | %.3g pA | 1 %% of I_PTAT | %s |" \
        [expr {$kick * 1e12}] [where $kick_corner $kick_key]]
    lappend out [format "| last time V_S stood 1 %% off its end value | %.1f µs | within the %s µs run | %s |" \
        [expr {$t_up * 1e6}] [dict get $sizes settle_us] [where $up_corner $up_key]]
    lappend out [format "| largest node change over the last %s µs | %.3f mV | 0.5 mV | %s |" \
        [dict get $sizes window_us] [expr {$drift * 1e3}] [where $drift_corner $drift_key]]
    lassign [yg::core::line_sensitivity $core [dict get $facts vdd]] line line_corner line_temp
    lappend out [format "| change of V_S over 0.9 to 1.1 × VDD | %.3f %%/V | %s %%/V, half of the \`line\` row | %s, %d °C |" \
        $line $yg::core::line_limit_pct_v $line_corner $line_temp]
    lappend out [format "| V_OUT at ff, 85 °C, lowest of the three supplies | %.1f mV | 8 V_T = %.1f mV | ff, 85 °C |" \
        [expr {$vout_ff * 1e3}] [expr {8e3 * $vt85}]]
    lassign [yg::core::vout_range $core] vout_low vout_high
    lappend out [format "| V_OUT over every point | %.1f to %.1f mV | above V(XS) + 4 V_T, the \`mnsc\` row | all |" \
        [expr {$vout_low * 1e3}] [expr {$vout_high * 1e3}]]
    lappend out [format "| core current against I_PTAT | %.2f | reported | %s, %d °C |" [dict get $supply core_iptat] \
        [dict get $supply corner] [dict get $supply temp]]
    lappend out ""
    lappend out "The VCO input is a PMOS with its gate at V_OUT, as in *Low-power temperature-to-frequency converter\
        consisting of subthreshold CMOS circuits for integrated smart temperature sensors*, eq. (5), so V_OUT sits one\
        PMOS V_GS below VDD, far above the 8 V_T that the subtractor's cascoded sink needs, and the binding rule is\
        the subtractor source's cascode above it, which the table above holds." ""
}

# Write the slope, the weak inversion and frequency plan, and the unit counts
proc yg::size::write_report_plan {name facts request plan judged} {
    upvar 1 $name out
    set ratio [dict get $plan drawn_ratio]
    set fref [dict get $facts fref_hz]
    set vref [dict get $facts vref]
    set kq_uv [expr {1e6 * $yg::size::boltzmann / $yg::size::charge}]
    set ln_k [expr {log([dict get $request ratio_k])}]
    set rows [dict get $judged rows]

    lappend out "## Slope of eq. (7)" ""
    # Work the hand figure with rounded constants, apart from the script's own
    set per_volt_mhz [expr {$fref / $vref / 1e6}]
    set hand [expr {$ratio * $per_volt_mhz * 198.4}]
    lappend out [format "With η = 1 the hand calculation is %g × (%g MHz / %g V) × 86.17 µV/K × ln 10 =\
        %.4f MHz/V × 198.4 µV/K × %g = %.0f Hz/°C. The script computes the same quantity from its inputs\
        and the whole core's points." $ratio [expr {$fref / 1e6}] $vref $per_volt_mhz $ratio $hand] ""
    lappend out "| quantity | value |" "|---|---|"
    lappend out [format "| hand calculation, η = 1 | %.0f Hz/°C |" $hand]
    lappend out [format "| script, eq. (7) with η = 1 (%.0f × %.4f MHz/V × %.2f µV/K × %.4f) | %.1f Hz/°C |" \
        $ratio [expr {$fref / $vref / 1e6}] $kq_uv $ln_k [dict get $judged hand_hz_c]]
    lappend out [format "| script, eq. (7) with η_eff = %.4f (whole core, tt, 27 °C), drawn plates | %.1f Hz/°C |" \
        [dict get $judged eta27] [dict get $judged eq7_drawn_hz_c]]
    lappend out [format "| script, eq. (7) with η_eff, node capacitances (C_S2/C_S1 = %.4f) | %.1f Hz/°C |" \
        [dict get $plan cap_ratio] [dict get $judged eq7_hz_c]]
    lappend out [format "| script, fit of the whole core's tt points over 0 to 85 °C | %.1f Hz/°C |" [dict get $judged fit_hz_c]]
    set allowed [expr {[dict get $request slope_tolerance_pct] - [dict get $request slope_margin_pct]}]
    lappend out [format "| fit against eq. (7) with η_eff, node capacitances (at most ±%s %%, the row's %s %% less %s %%) | %+.2f %% |" \
        $allowed [dict get $request slope_tolerance_pct] [dict get $request slope_margin_pct] [dict get $judged slope_err_pct]]
    lappend out [format "| fit against eq. (7) with η_eff, drawn plates (at most ±%s %%) | %+.2f %% |" \
        $allowed [dict get $judged drawn_err_pct]]
    lappend out ""
    lappend out [format "A factor of 2 would show as about %.0f or %.0f Hz/°C, and ln 5 in place of ln 10 as about %.0f Hz/°C." \
        [expr {10.0 * round(0.2 * $hand)}] [expr {$hand / 2.0}] [expr {$hand * log(5) / log(10)}]]
    lappend out ""

    lappend out "## Weak inversion and the frequency plan" ""
    lappend out [format "V_S is V(S2) of the whole core at nominal VDD, η_eff = V_S/(V_T ln 10), and f_PTAT is\
        (C_S2/C_S1)(f_REF/V_REF) V_S. The inversion coefficients come from a DC run of the pair alone, which forces\
        %.3f × I_PTAT(T) of eq. (4) with η = 1, the most that the whole core carries over the 20 points, into M1\
        (diode-connected) and M2 (ten repeated unit instances, drain at VDD/2). IC comes from gm/I_D of the device\
        against the same device at I/1000, through the EKV interpolation IC = ((2/r − 1)² − 1)/4. A value just under\
        zero means the device is as deep in weak inversion as its reference." [dict get $plan pair_scale]]
    lappend out ""
    lappend out "| corner | T (°C) | IC of M1 | IC of M2 | V_S (mV) | η_eff | I_PTAT (nA) | f_PTAT (kHz) | result |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend out [format "| %s | %d | %.4f | %.4f | %.2f | %.4f | %.2f | %.1f | %s |" [dict get $row corner] \
            [dict get $row temp] [dict get $row ic1] [dict get $row ic2] [expr {[dict get $row vs] * 1e3}] \
            [dict get $row eta] [expr {[dict get $row iptat] * 1e9}] [expr {[dict get $row fptat] / 1e3}] \
            [verdict [dict get $row pass]]]
    }
    lappend out ""
    lappend out [format "The weak inversion limit is IC < %s for M1 and for one unit of M2. The frequency plan\
        needs f_PTAT(0 °C) ≥ %.0f kHz at every corner, and the 0 to 85 °C range of each corner must not cross\
        f_REF/2 (%.0f kHz). f_PTAT must also stay under f_REF, because the VCO and clock currents of the supply\
        budget are set for that." [dict get $request ic_limit] [expr {[dict get $request fptat_min_0c_hz] / 1e3}] \
        [expr {$fref / 2e3}]]
    lappend out ""

    lappend out "## Unit counts" ""
    set drawn [expr {[dict get $facts name] eq "sky130" ? "" : " on SKY130, which stands in until the array is drawn on this kit"}]
    lappend out [format "A unit is %.2f fF of MIM plate and %s fF of wiring, the share of one unit that the extracted\
        \`yg_caparray_cs\` carries%s (see the unit-capacitor array report, Results). The currents and the loop use\
        the %.2f fF sum, so that they follow the drawn array. C_S2 is %d units, the count in steps of %d (the\
        array's common centroid needs whole columns) that eq. (4) gives for the %s nA target at 27 °C with η = 1.\
        C_S1 is then rated in steps of %d units against V_S of the whole core at all 20 points, and the count with\
        the widest margin, in ratio, between its f_PTAT range and the nearest edge of the frequency plan (%.0f kHz at\
        0 °C, f_REF/2 and f_REF) is taken." [expr {[dict get $plan mim_unit_f] * 1e15}] \
        [dict get $request unit_wiring_ff] $drawn [expr {[dict get $plan unit_f] * 1e15}] [dict get $plan cs2_units] \
        [dict get $request cs2_step] [dict get $request iptat_target_na] [dict get $request cs1_step] \
        [expr {[dict get $request fptat_min_0c_hz] / 1e3}]]
    lappend out ""
    set choices [dict get $plan simulated_choices]
    if {[llength $choices] == 0} {
        lappend out "The request gave C_S1 as [dict get $plan cs1_units] units, so no count was rated." ""
    } else {
        lappend out "| C_S1 units | C_S2/C_S1 | lowest f_PTAT (kHz) | highest f_PTAT (kHz) | margin (%) | result |" \
            "|---|---|---|---|---|---|"
        foreach choice $choices {
            if {[dict get $choice ratio] < 2} {
                continue
            }
            set mark [expr {[dict get $choice units] == [dict get $plan cs1_units] ? "chosen" : \
                ([dict get $choice pass] ? "pass" : "FAIL")}]
            lappend out [format "| %d | %.3f | %.1f | %.1f | %s | %s |" [dict get $choice units] \
                [dict get $choice ratio] [expr {[dict get $choice fmin] / 1e3}] [expr {[dict get $choice fmax] / 1e3}] \
                [expr {[dict get $choice pass] ? [format %.1f [dict get $choice margin_pct]] : ""}] $mark]
        }
        lappend out ""
    }
}

# Write the switch, VCO, headroom, capacitor, supply and area sections
proc yg::size::write_report_charge {name facts request plan switch judged} {
    upvar 1 $name out
    set margin [dict get $request f2i_settle_margin]
    set taus [dict get $request settle_taus]
    lappend out "## Switch charge" ""
    lappend out [format "Each switch pair adds charge to its capacitor node: the junctions, overlaps and channels of its\
        devices and its own wiring (design review R29). The \`charge\` bench measures it on the extracted cells at tt,\
        \`yg_tgpair_cs\` on the C_S2 node, which swings by V_S, and \`yg_tgpair_f2i\` on the C_S1 node, which swings by\
        V_REF, as the charge that the held side gives in one period less that of the wired array. The request gives\
        the two figures (\`switch_cs2_ff\` and \`switch_cs1_ff\`), and the currents, the loop and f_PTAT use the node\
        capacitances below. Only the F2I's C_S1 node is small enough for this to matter, so the F2I has a switch pair\
        of its own, %s/%s µm, sized so that %s × %d R_on C_S1 still fits one phase." \
        [dict get $request f2i_tg_wn] [dict get $request f2i_tg_wp] $margin $taus] ""
    lappend out "| node | plates and wiring (pF) | switch charge (fF) | node (pF) | share of the node |" "|---|---|---|---|---|"
    foreach label {C_S2 C_S1} index {2 1} {
        set wired [dict get $plan cs${index}_wired_f]
        set extra [dict get $plan switch${index}_f]
        lappend out [format "| %s | %.4f | %.1f | %.4f | %.2f %% |" $label [expr {$wired * 1e12}] [expr {$extra * 1e15}] \
            [expr {($wired + $extra) * 1e12}] [expr {100.0 * $extra / ($wired + $extra)}]]
    }
    lappend out ""
    set wired_ratio [expr {[dict get $plan cs2_wired_f] / [dict get $plan cs1_wired_f]}]
    set node_ratio [dict get $plan cap_ratio]
    set f27 [dict get $judged tt_f27]
    lappend out [format "The switch charge moves C_S2/C_S1 from %.4f to %.4f, so f_PTAT at tt, 27 °C falls by %.2f %%,\
        from %.1f kHz to %.1f kHz at the same V_S. The fit of the whole core's slope sits %+.2f %% from eq. (7) with\
        the node capacitances and %+.2f %% from eq. (7) with the drawn plates (Slope of eq. (7), above)." \
        $wired_ratio $node_ratio [expr {100.0 * (1.0 - $node_ratio / $wired_ratio)}] \
        [expr {$f27 * $wired_ratio / $node_ratio / 1e3}] [expr {$f27 / 1e3}] [dict get $judged slope_err_pct] \
        [dict get $judged drawn_err_pct]] ""
    set settle [dict get $switch f2i_settle_s]
    set pass [expr {$margin * $settle <= [dict get $plan phase_s]}]
    lappend out "| F2I switch at ss, 0 °C, 0.9 × VDD | value | limit | result |" "|---|---|---|---|"
    lappend out [format "| R_on at 0 V | %.3f kΩ | reported | |" [expr {[dict get $switch f2i_ron_0v_ohm] / 1e3}]]
    lappend out [format "| R_on at V_REF | %.3f kΩ | reported | |" [expr {[dict get $switch f2i_ron_vref_ohm] / 1e3}]]
    lappend out [format "| %s × %d R_on C_S1 | %.1f ns | %.0f ns, one f_REF phase, no longer than one of f_PTAT | %s |" \
        $margin $taus [expr {$margin * $settle * 1e9}] [expr {[dict get $plan phase_s] * 1e9}] [verdict $pass]]
    lappend out ""
}

proc yg::size::write_report_rest {name facts request plan switch pairs supply loop judged} {
    upvar 1 $name out
    set vt0 [thermal_voltage 0]
    set slowest [dict get $loop slowest]
    set tau [dict get $loop tau_s]
    lappend out "## Switch settling" ""
    lappend out [format "Each switch is a transmission gate of length %s µm with a PMOS %s times as wide as its NMOS. The\
        script probes every listed width with %s µA at ss, 0 °C and 0.9 × VDD, at 0 V and at V_REF, and takes the\
        first whose worse R_on is under %s kΩ. That leaves half of the %s kΩ \`tg_ron\` limit for the layout. One\
        phase is half an f_REF period less two non-overlap gaps of %s ns." \
        [dict get $request tg_l] [dict get $request tg_p_ratio] [dict get $request ron_probe_ua] \
        [dict get $request ron_target_kohm] [dict get $request ron_limit_kohm] [dict get $request gap_ns]]
    lappend out ""
    lappend out "| NMOS W (µm) | PMOS W (µm) | R_on at 0 V (kΩ) | R_on at V_REF (kΩ) | chosen |" "|---|---|---|---|---|"
    foreach gate [dict get $switch gates] {
        lassign $gate wn wp ron_z ron_r
        lappend out [format "| %s | %s | %.3f | %.3f | %s |" $wn $wp [expr {$ron_z / 1e3}] [expr {$ron_r / 1e3}] \
            [expr {$wn == [dict get $switch tg_wn] ? "yes" : ""}]]
    }
    lappend out ""
    set settle_pass [expr {[dict get $switch settle_s] <= [dict get $plan phase_s]}]
    set ron_pass [expr {[dict get $switch ron_ohm] <= [dict get $request ron_limit_kohm] * 1e3}]
    lappend out "| check | value | limit | result |" "|---|---|---|---|"
    lappend out [format "| worse R_on of the chosen gate | %.3f kΩ | %s kΩ | %s |" [expr {[dict get $switch ron_ohm] / 1e3}] \
        [dict get $request ron_limit_kohm] [verdict $ron_pass]]
    lappend out [format "| %d R_on C_S2 | %.1f ns | %.0f ns | %s |" [dict get $request settle_taus] \
        [expr {[dict get $switch settle_s] * 1e9}] [expr {[dict get $plan phase_s] * 1e9}] [verdict $settle_pass]]
    lappend out [format "| simulated C_S2 against the kit formula | %+.3f %% | ±%s %% | %s |" [dict get $switch cap_err_pct] \
        [dict get $request cap_tolerance_pct] [verdict [expr {abs([dict get $switch cap_err_pct]) <= [dict get $request cap_tolerance_pct]}]]]
    lappend out ""
    write_report_charge out $facts $request $plan $switch $judged

    lappend out "## VCO inverter" ""
    if {[dict get $facts name] ne "sky130"} {
        lappend out "The sizes of the current-starved inverter are provisional request values, chosen with schematic runs\
            of the \`csinv\` bench and judged on the extracted \`yg_csinv_vco\` by \`signoff run\
            signoff/prims_[dict get $facts name].toml\`. This run checks only the VCO bias devices of the core table.\
            Their replica takes [dict get $request csinv_i_na] nA a stage at [dict get $request vco_ref_khz] kHz and\
            scales it with f_PTAT and VDD." ""
    } else {
    lappend out "The sizes of the current-starved inverter are request values, chosen with the \`csinv\` bench on the\
        extracted \`yg_csinv_vco\` (third of five stages, so that it sees the edge of a ring) at the four corners of\
        \`signoff/prims_sky130.toml\`, tt, ss, ff and ss_hot (ss, 85 °C, 1.62 V), and with gm/I_D runs at the 20\
        points. They are not simulated again here, so the figures of this section come from \`signoff run\
        signoff/prims_sky130.toml\` and those runs, of 2026-12-23. At I = [dict get $request csinv_i_na] nA a stage\
        delays 91.04 ns at tt, 27 °C, which is 1/(14 × 784.5 kHz), and the VCO replica of the core scales the current\
        with f_PTAT." ""
    lappend out "Two effects set the spread of delay × current. The inverter device that turns off still conducts\
        during the slow tail of its input edge, a crowbar current set by the input voltage rather than by the bias,\
        so it takes a larger share of I than of 4I, and it grows steeply with heat (the 3/0.25 µm inverter PMOS\
        carries 31 nA at V_SG = 0.5 V at ss, 85 °C against 0.32 nA at ss, 0 °C). A 0.2 µm starving device copies\
        less current as its bias rises, because the diode's own V_DS rises with its V_GS (1.071, 1.044 and 1.019 of\
        the diode's current at I, 2I and 4I at ss_hot and 0.5 V of V_DS), which lifts delay × current by 7 to 10 %\
        from I to 4I at every corner. With ideal starving sources the inverter alone spreads 15.9 % at tt and 19.4 %\
        at ss_hot. The first sizes (inverter 1.5/0.25 and 3/0.25 µm, starving devices 10/0.2 µm, 108 nA) let the\
        two cancel at tt but not at 85 °C: \`csinv_lin\` was 5.11 % at ss_hot (design review R17), where the\
        products of the falling edge fell from 68.1 to 62.5 from I to 4I." ""
    lappend out [format "The starving PMOS is now narrow (%s/%s µm), so the slow rising edge spreads by less than 3 %%\
        at 0 and 85 °C and makes up about 72 %% of the stage delay (130 ns rise against 52 ns fall at tt). The\
        falling edge, whose crowbar through the inverter PMOS still grows with heat, weighs less, and the length of\
        the inverter PMOS (%s/%s µm) balances ss against ss_hot. The inverter NMOS is %s/%s µm and the starving NMOS\
        %s/%s µm. The rise and fall times differ, so a seven-stage ring runs near 53/47 %% duty." \
        [dict get $request csinv_wsp] [dict get $request csinv_lsp] [dict get $request csinv_wp] \
        [dict get $request csinv_lp] [dict get $request csinv_wn] [dict get $request csinv_ln] \
        [dict get $request csinv_wsn] [dict get $request csinv_lsn]] ""
    lappend out "| corner | \`csinv_lin\` | limit |" "|---|---|---|"
    foreach {corner figure} {tt 0.68 ss 1.78 ff 0.73 ss_hot 1.88} {
        lappend out "| $corner | $figure % | 5 % |"
    }
    lappend out "" "The starving NMOS keeps IC under 0.1 up to 4I at every point (worst 0.086 at ss, 0 °C). The\
        starving PMOS is in moderate inversion (worst IC 1.12 at 4I, sf, 85 °C) and is sized for the linearity of\
        delay × current instead. At ff, 85 °C the ring needs about 160 nA to reach 904 kHz, and the starving NMOS\
        is then at IC 0.079 there, 0.099 at worst over the 20 points at that current."
    lappend out ""
    }

    lappend out "## V_REF headroom" ""
    lappend out [format "The rule is provisional until the op-amp is drawn. Every figure comes from devices simulated at\
        ss, 0 °C and 0.9 × VDD, where 4 V_T is %.1f mV. The F2I PMOS (%s/%s µm) carries I_PTAT(0 °C) = %.2f nA and has\
        |V_GS,p| = %.1f mV. The op-amp input NMOS (%s/%s µm, body at VSS, gate at V_REF) carries the whole %s µA of the\
        op-amp under a PMOS diode load of the F2I size, and has V_GS,n = %.1f mV." \
        [expr {4e3 * $vt0}] [dict get $request f2i_w] [dict get $request f2i_l] [expr {[dict get $plan iptat_0c_a] * 1e9}] \
        [expr {[dict get $switch vgs_p] * 1e3}] [dict get $request opamp_w] [dict get $request opamp_l] \
        [dict get $request opamp_ua] [expr {[dict get $switch vgs_n] * 1e3}]]
    lappend out ""
    if {[dict exists $switch vref_choices]} {
        write_vref_choices out $request $switch
    }
    if {[dict get $switch follower_margin] >= 0} {
        lappend out [format "An F2I in which a pass NMOS holds node X under a diode-connected PMOS mirror would need\
            0.9 × VDD − V_REF ≥ |V_GS,p| + 4 V_T. On %s that holds by %.1f mV at this V_REF, but on SKY130 it fails\
            for every V_REF, and one topology serves both kits (the plan, Section 1). The F2I therefore follows\
            *Low-power temperature-to-frequency converter consisting of subthreshold CMOS circuits for integrated\
            smart temperature sensors*, Section 2.1.4, with the op-amp output driving the gate of the F2I PMOS and its\
            drain at node X, and the rules below apply to it." [kit_label $facts] \
            [expr {[dict get $switch follower_margin] * 1e3}]]
    } else {
    lappend out [format "An F2I in which a pass NMOS holds node X under a diode-connected PMOS mirror would need\
        0.9 × VDD − V_REF ≥ |V_GS,p| + 4 V_T. On [kit_label $facts] that fails by %.1f mV, because \`%s\` needs\
        [expr {[dict get $switch vgs_p] > 0.95 ? "about 1 V of" : [format "%.0f mV of" [expr {[dict get $switch vgs_p] * 1e3}]]}]\
        |V_GS,p| at this current, and [expr {[dict exists $switch vref_choices] ? "a lower V_REF starves the op-amp input" : "no V_REF can fix it"}],\
        since the op-amp input needs V_REF ≥ V_GS,n + 4 V_T.\
        The F2I therefore follows *Low-power temperature-to-frequency converter consisting of subthreshold CMOS\
        circuits for integrated smart temperature sensors*, Section 2.1.4, with the op-amp output driving the gate of the F2I\
        PMOS and its drain at node X, and the rules below apply to it." \
        [expr {-[dict get $switch follower_margin] * 1e3}] [dict get $facts pmos]]
    }
    lappend out ""
    lappend out "| device | rule | margin (mV) | result |" "|---|---|---|---|"
    set rules [dict create \
        f2i_stack {{F2I PMOS and its cascode} {0.9 × VDD − V_REF ≥ 8 V_T (wide-swing cascode bias)}} \
        opamp_output {{op-amp output} {0.9 × VDD − \|V_GS,p\| ≥ V_REF − V_GS,n + 4 V_T}} \
        opamp_tail {{op-amp tail} {V_REF − V_GS,n ≥ 4 V_T}} \
        opamp_input {{op-amp input NMOS} {V_DS ≥ 4 V_T under the PMOS diode}} \
    ]
    dict for {name margin} [dict get $switch headroom] {
        lassign [dict get $rules $name] device rule
        lappend out [format "| %s | %s | %.1f | %s |" $device $rule [expr {$margin * 1e3}] [verdict [expr {$margin >= 0}]]]
    }
    lappend out [format "| follower F2I (rejected) | 0.9 × VDD − V_REF ≥ \\|V_GS,p\\| + 4 V_T | %.1f | not used |" \
        [expr {[dict get $switch follower_margin] * 1e3}]]
    lappend out ""

    lappend out "## Capacitors, supply and area" ""
    if {[dict get $request cc_tau_min_us] > 0} {
        write_capacitors out $facts $request $plan $loop
    } else {
    lappend out [format "C_C is %.0f pF, the value that locked in the loop probe (design review R26), and C_B1 (5 × C_S2) and\
        C_B2 (%.0f pF) are half of their first values, so that the plates stay within the capacitor budget (design review\
        R33). With K_VCO = f/(n V_T) for a current-starved VCO in weak inversion, the loop time constant is\
        τ = C_C n V_T/(f_PTAT C_S1 V_REF). At the slowest point (%s, %d °C, n = %.3f from the weak reference of M1) τ\
        is %.2f µs, so 8τ = %.1f µs fits within %s µs. The op-amp pole is left out of this estimate, which the loop's\
        own bench replaces." [expr {[dict get $plan cc_f] * 1e12}] [expr {[dict get $plan cb2_f] * 1e12}] \
        [dict get $slowest corner] [dict get $slowest temp] [dict get $slowest slope_n] [expr {$tau * 1e6}] \
        [expr {8e6 * $tau}] [dict get $request lock_budget_us]]
    lappend out ""
    }
    lappend out [format "The supply row adds the largest DC current of the core, the subtractor, the F2I device and the\
        VCO bias over the 20 points at nominal VDD (%.3f µA at %s, %d °C, of which the core draws %.3f µA, %.2f ×\
        I_PTAT) to the whole budgets of the op-amp, the VCO and the clock generators (%.2f µA), so the VCO bias counts\
        twice." [dict get $supply simulated_ua] [dict get $supply corner] [dict get $supply temp] \
        [dict get $supply core_ua] [dict get $supply core_iptat] [dict get $supply fixed_ua]]
    lappend out ""
    set pair_pass [expr {[dict get $pairs pair_um2] <= [dict get $request pair_budget_um2]}]
    lappend out "| quantity | value | budget | result |" "|---|---|---|---|"
    lappend out [format "| capacitor plates (array of %d cells with its dummy ring, C_B1, C_B2, C_C and the core's %.1f pF) | %.0f µm² | %s µm² | %s |" \
        [dict get $plan cells] [expr {[dict get $plan core_f] * 1e12}] [dict get $plan cap_um2] \
        [dict get $request cap_budget_um2] [verdict [expr {[dict get $plan cap_um2] <= [dict get $request cap_budget_um2]}]]]
    lappend out [format "| pair, %d sites (dummy rows, pair and cascode rows) at the drawn pitch | %.0f µm² (gates %.0f µm²) | %s µm² | %s |" \
        [dict get $pairs sites] [dict get $pairs pair_um2] [dict get $pairs gate_um2] [dict get $request pair_budget_um2] \
        [verdict $pair_pass]]
    lappend out [format "| supply, simulated DC current + op-amp, VCO and clocks | %.2f µA | %s µA | %s |" \
        [dict get $supply total_ua] [dict get $request idd_budget_ua] \
        [verdict [expr {[llength [dict get $supply failures]] == 0}]]]
    lappend out [format "| 8τ of the loop | %.1f µs | %s µs | %s |" [expr {8e6 * $tau}] [dict get $request lock_budget_us] \
        [verdict [expr {8e6 * $tau <= [dict get $request lock_budget_us]}]]]
    if {[dict get $request cc_tau_min_us] > 0} {
        set tau_fast [dict get $loop tau_fast_s]
        lappend out [format "| τ of the loop at its fastest point | %.2f µs | at least %s µs | %s |" [expr {1e6 * $tau_fast}] \
            [dict get $request cc_tau_min_us] [verdict [expr {1e6 * $tau_fast >= [dict get $request cc_tau_min_us]}]]]
    }
    lappend out ""
}

# Write the attempts at the line share beside the sizes taken into a report of their own
proc yg::size::write_attempts_report {path facts request core pair_um2 attempts run} {
    set out [list "# [kit_label $facts] attempts at the line share" ""]
    lappend out "This file is generated by sizing/size.tcl through \`make attempts KIT=[dict get $facts name]\`.\
        Don't edit it by hand. It was made by the run \`$run\`." ""
    write_attempts out $facts $request $core $pair_um2 $attempts
    set channel [open $path w]
    puts -nonewline $channel [join $out \n]
    close $channel
}

# Write the table of the attempts at the line share beside the sizes taken
proc yg::size::write_attempts {name facts request core pair_um2 attempts} {
    upvar 1 $name out
    set vdd [dict get $facts vdd]
    lappend out "The sizes below were tried with the same plan as the sizing report, and the last row is the core\
        that it takes. Every row gives the points that fail any rule of the core (of 60), the least margin over\
        4 V_T, the largest change of V_S over 0.9 to 1.1 × VDD and the pair's area, which must stay within\
        [format %.0f [dict get $request pair_budget_um2]] µm²." ""
    lappend out "| sizes | points failing | least V_DS − 4 V_T | largest change of V_S with VDD | pair area |" \
        "|---|---|---|---|---|"
    foreach {label tried area} [concat $attempts [list "taken, the sizes of the sizing report" $core $pair_um2]] {
        set good [dict filter $tried script {corner points} {expr {![dict exists $points error]}}]
        if {[dict size $good] < [dict size $tried]} {
            lappend out [format "| %s | runs failed | | | %.0f µm² |" $label $area]
            continue
        }
        set failed 0
        dict for {corner points} $good {
            dict for {key point} $points {
                incr failed [expr {![dict get $point pass]}]
            }
        }
        set least {}
        dict for {device row} [yg::core::device_worst $good] {
            if {$least eq "" || [lindex $row 0] < [lindex $least 1]} {
                set least [list $device {*}$row]
            }
        }
        lassign $least device margin corner key
        lassign [yg::core::line_sensitivity $good $vdd] line line_corner line_temp
        lappend out [format "| %s | %d | %.1f mV (%s at %s) | %.3f %%/V at %s, %d °C | %.0f µm² |" $label $failed \
            [expr {$margin * 1e3}] $device [where $corner $key] $line $line_corner $line_temp $area]
    }
    lappend out ""
}

# Write the V_REF candidates and the reason for the one picked
proc yg::size::write_vref_choices {name request switch} {
    upvar 1 $name out
    set margin [dict get $request vref_margin_mv]
    lappend out [format "V_REF is picked by this run. Every candidate below is simulated with the benches of this section,\
        and the highest whose four headroom margins all reach %s mV, and whose switch meets the settling rule, is\
        taken. A high V_REF is wanted, because I_OUT = f_PTAT C_S1 V_REF, so an op-amp offset at node X moves\
        f_PTAT by its ratio to V_REF. The margin leaves room for the op-amp that is still to be drawn. The ceiling\
        comes from the op-amp input, whose source rises with V_REF while its drain stays one PMOS diode below VDD.\
        The figures of the rest of this section are those of the V_REF picked, %s V." $margin [dict get $switch vref]]
    lappend out ""
    set names [dict keys [dict get [lindex [dict get $switch vref_choices] 0] headroom]]
    lappend out "| V_REF (V) | [join [lmap key $names {string cat $key { (mV)}}] { | }] | R_on (kΩ) | result |" \
        "|---|[string repeat ---| [llength $names]]---|---|"
    foreach entry [dict get $switch vref_choices] {
        set cells [lmap key $names {format %.1f [expr {[dict get $entry headroom $key] * 1e3}]}]
        set low [worst_low [dict values [dict get $entry headroom]]]
        set result [expr {[dict get $entry vref] == [dict get $switch vref] ? "picked" : \
            ([llength [dict get $entry failures]] > 0 || $low < 0 ? "FAIL" : \
            ($low < $margin * 1e-3 ? "under the margin" : "pass"))}]
        lappend out [format "| %s | %s | %.2f | %s |" [dict get $entry vref] [join $cells { | }] \
            [expr {[dict get $entry ron_ohm] / 1e3}] $result]
    }
    lappend out ""
}

# Write the capacitor paragraph where the loop check holds C_C to a floor
proc yg::size::write_capacitors {name facts request plan loop} {
    upvar 1 $name out
    set slowest [dict get $loop slowest]
    set fastest [dict get $loop fastest]
    lappend out [format "With K_VCO = f/(n V_T) for a current-starved VCO in weak inversion, the loop time constant is\
        τ = C_C n V_T/(f_PTAT C_S1 V_REF). The loop probe limit-cycled with 5 pF and locked with 15 pF on SKY130\
        (design review R26), where 15 pF gives τ ≥ %s µs over every point. C_C is therefore held to the same τ at the\
        fastest point, where the loop comes nearest the op-amp pole, and %.1f pF gives %.2f µs there (%s, %d °C).\
        This sets C_C from the loop and not from the probe's value, and it wins the area back (design review R33).\
        At the slowest point (%s, %d °C, n = %.3f from the weak reference of M1) τ is %.2f µs, so 8τ = %.1f µs fits\
        within %s µs. C_B1 is %s × C_S2 and C_B2 is %.2f pF. The op-amp pole itself is left out of this estimate,\
        which the loop's own bench replaces." \
        [dict get $request cc_tau_min_us] [expr {[dict get $plan cc_f] * 1e12}] [expr {[dict get $loop tau_fast_s] * 1e6}] \
        [dict get $fastest corner] [dict get $fastest temp] [dict get $slowest corner] [dict get $slowest temp] \
        [dict get $slowest slope_n] [expr {[dict get $loop tau_s] * 1e6}] [expr {8e6 * [dict get $loop tau_s]}] \
        [dict get $request lock_budget_us] [dict get $request cb1_ratio] [expr {[dict get $plan cb2_f] * 1e12}]]
    lappend out ""
}

# Main

proc yg::size::say {text} {
    puts "size.tcl: $text"
    flush stdout
}

proc yg::size::main {arguments} {
    variable root
    variable defaults
    variable corners

    # Read the arguments
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: tclsh sizing/size.tcl KIT ?-request FILE? ?-build FOLDER? ?-out FOLDER? ?-pending FILE? ?-attempts FILE?"
    }
    set kit [lindex $arguments 0]
    set options [dict create -request {} -build {} -out [file join $root sizing] -pending [file join $root signoff pending] \
        -attempts {}]
    foreach {flag value} [lrange $arguments 1 end] {
        if {![dict exists $options $flag]} {
            error "parameter $flag: unknown option"
        }
        dict set options $flag $value
    }
    set facts [yg::kit::load $kit]
    set request [load_request [dict get $options -request]]
    set build [dict get $options -build]
    if {$build eq ""} {
        set build [file join $root build $kit]
    }
    set out [dict get $options -out]
    set report [file join $out $kit.md]
    set start [clock milliseconds]
    set run_id "$kit-[clock format [expr {$start / 1000}] -format %Y%m%dT%H%M%SZ -gmt 1]"
    set run "tclsh sizing/size.tcl [join $arguments { }], run $run_id"

    # Delete the outputs first
    set params_path [file join $out $kit.spice]
    set dict_path [file join $out $kit.tcl]
    file delete -force $params_path $dict_path $report
    file mkdir $out
    set records [inputs $kit $facts $request [dict get $options -request]]
    set runs [file join $build sizing_runs]
    file delete -force $runs
    file mkdir $runs
    spiceinit $runs $facts
    variable ngspice_cpu_s
    set ngspice_cpu_s 0.0

    # Pick V_REF where the kit leaves it to the sizing
    set vrefs [vref_candidates $facts]
    if {[dict get $facts vref] eq "auto"} {
        set switch [rate_vrefs $facts $request $vrefs $runs]
        dict set facts vref [dict get $switch vref]
        say [format "V_REF %s V, the highest of %s V with every headroom margin at %s mV or more" \
            [dict get $facts vref] [join $vrefs {, }] [dict get $request vref_margin_mv]]
    }

    # Plan from the equations
    say "planning from eqs. (4) to (7) for $kit"
    set plan [plan $facts $request]
    say [format "C_S2 %d units, C_S1 %d units, unit %.3f um square, C_S2 %.4f pF, I_PTAT(27 C) %.2f nA" \
        [dict get $plan cs2_units] [dict get $plan cs1_units] [dict get $plan cmim_w] \
        [expr {[dict get $plan cs2_f] * 1e12}] [expr {[dict get $plan iptat_27c_a] * 1e9}]]
    if {[llength [dict get $plan failures]] > 0} {
        error "constraint [join [dict get $plan failures] {; constraint }]"
    }

    # Simulate the switch stage at the kit's V_REF
    if {![info exists switch]} {
        say "simulating switch, headroom and C_S2 at ss, 0 C, 0.9 x VDD"
        set log [run_ngspice $runs switch [switch_deck $facts $request $plan]]
        set switch_values [parse_output $log [switch_names $request]]
        set switch [judge_switch $facts $request $plan $switch_values]
    }
    say [format "R_on %.3f kOhm worst, 7 tau %.1f ns against %.1f ns" [expr {[dict get $switch ron_ohm] / 1e3}] \
        [expr {[dict get $switch settle_s] * 1e9}] [expr {[dict get $plan phase_s] * 1e9}]]
    if {[llength [dict get $switch vref_failures]] > 0} {
        error "constraint [join [dict get $switch vref_failures] {; constraint }]"
    }

    # Simulate the pair at every corner and pick the unit
    set candidates [candidates $request]
    set scale 1.0
    set pairs [judge_pairs $request [pair_results $facts $request $plan $candidates $runs $scale] $candidates]
    say "pair unit W [dict get $pairs w] um, L [dict get $pairs l] um (candidate [dict get $pairs chosen])"

    # Stop before the core when no unit serves, because the core runs would only add noise to the reason
    if {[llength [dict get $pairs failures]] > 0} {
        error "constraint [join [dict get $pairs failures] {; constraint }]"
    }

    # Simulate the whole core, and pick the unit again at the current that the core really carries
    set core [run_core $facts $request $plan $pairs $runs]
    set core_scale [core_current_scale $facts $plan $core]
    if {$core_scale > $scale} {
        set scale $core_scale
        set chosen [dict get $pairs chosen]
        set pairs [judge_pairs $request [pair_results $facts $request $plan $candidates $runs $scale] $candidates]
        if {[dict get $pairs chosen] != $chosen} {
            say "pair unit moves to W [dict get $pairs w] um, L [dict get $pairs l] um at the core's current"
            set core [run_core $facts $request $plan $pairs $runs]
        }
    }

    # Count C_S1 again from V_S of the whole core, and simulate again if the count moves
    set simulated_choices {}
    if {[dict get $request cs1_units] eq "auto"} {
        set points [lmap row [yg::core::source_points $core] {lrange $row 1 2}]
        lassign [cs1_choices [dict get $plan cs2_units] [dict get $facts fref_hz] [dict get $facts vref] \
            [dict get $request fptat_min_0c_hz] $points [dict get $request cs1_step] [dict get $plan unit_f] \
            [dict get $plan switch1_f] [dict get $plan switch2_f]] cs1_units simulated_choices
        # Keep the planned count when none fits, so that the judged points name every failure
        if {$cs1_units == 0} {
            say "no C_S1 count puts the simulated f_PTAT inside the plan, keeping [dict get $plan cs1_units] units"
        } elseif {$cs1_units != [dict get $plan cs1_units]} {
            say "C_S1 moves from [dict get $plan cs1_units] to $cs1_units units after the core runs"
            set plan [plan $facts $request $cs1_units]
            if {[llength [dict get $plan failures]] > 0} {
                error "constraint [join [dict get $plan failures] {; constraint }]"
            }
            set core [run_core $facts $request $plan $pairs $runs]
        }
    }
    dict set plan simulated_choices $simulated_choices
    dict set plan pair_scale $scale

    # Simulate the earlier attempts at the line share, only for their own report
    set attempts {}
    foreach {label overrides} [expr {[dict get $options -attempts] eq "" ? {} : [dict get $request line_attempts]}] {
        say "simulating the line attempt $label"
        set tried [dict merge $request $overrides]
        check_request $tried
        set tried_pairs [dict create w [lindex [dict get $tried pair_widths] 0] l [lindex [dict get $tried pair_lengths] 0]]
        set tried_core [yg::core::simulate $facts [core_sizes $facts $tried $plan $tried_pairs] \
            [dict get $request core_topology] [file join $runs attempt[expr {[llength $attempts] / 3 + 1}]] 0]
        lappend attempts $label $tried_core \
            [dict get [pair_area $tried [dict get $tried_pairs w] [dict get $tried_pairs l]] pair_um2]
    }
    dict set plan line_attempts $attempts

    # Power the core up from slow ramps too
    set topology [dict get $request core_topology]
    say "simulating slow VDD ramps of [join [lmap ramp $yg::core::slow_ramps_us {expr {$ramp / 1000}}] { and }] ms\
        at 0 and 27 C, 0.9 and 1.1 x VDD"
    set slow [yg::core::simulate_slow $facts [core_sizes $facts $request $plan $pairs] $topology $runs $core]
    set judged [judge_plan $facts $request $plan $core $pairs]
    say [format "eta_eff %.4f, slope %.1f Hz/C, I_PTAT(tt, 27 C) %.2f nA" [dict get $judged eta27] \
        [dict get $judged fit_hz_c] [expr {[dict get $judged iptat27] * 1e9}]]

    # Write the report and, when every check passes, the parameters
    set loop [judge_loop $facts $request $plan $judged]
    set supply [judge_supply $request $plan $core]
    set failures [concat [dict get $switch cap_failures] [dict get $pairs failures] [dict get $judged failures] \
        [yg::core::failures $core] \
        [yg::core::slow_failures $slow] [yg::core::line_failures $core [dict get $facts vdd]] \
        [dict get $loop failures] [dict get $supply failures]]
    set values [values $facts $request $plan $switch $pairs $judged $loop]
    say "simulating [dict get $request matching_samples] mismatch samples of the matching budget at tt"
    set matching [run_matching $facts $request $values $runs]
    say [format "sigma(delta) of the slope %.3f %% as a root sum of squares" [dict get $matching total]]
    lappend failures {*}[dict get $matching failures]
    set cpu_s [expr {$ngspice_cpu_s + [own_cpu_s]}]
    set wall_s [expr {([clock milliseconds] - $start) / 1e3}]
    lassign [sort_misses $kit $failures [dict get $options -pending]] listed unlisted stale
    write_report $report $facts $request $plan $switch $pairs $judged $core $slow $supply $loop $values $matching $run \
        [list $cpu_s $wall_s [jobs]] $failures $listed $records $run_id
    say "wrote $report"
    if {[dict get $options -attempts] ne ""} {
        write_attempts_report [dict get $options -attempts] $facts $request $core [dict get $pairs pair_um2] \
            [dict get $plan line_attempts] $run
        say "wrote [dict get $options -attempts]"
    }
    if {[llength $unlisted] > 0} {
        error "constraint [join $unlisted {; constraint }]"
    }
    if {[llength $stale] > 0} {
        error "[join [lmap key $stale {string cat $key " passes now: drop yarrowgen:miss:$key from signoff/pending"}] {; }]"
    }
    if {[llength $listed] > 0} {
        say "every failed constraint is a known miss of the open list: [join $listed {, }]"
    }
    write_params $params_path $values $run_id $records
    write_dict $dict_path $values $run_id $records
    say "wrote $params_path and $dict_path"
    say [format "done in %.1f s wall, %.1f s CPU" $wall_s $cpu_s]
}

# Known misses

# Return the open-list name of a failed constraint, from the words before its colon
proc yg::size::miss_key {kit failure} {
    if {![regexp {^([a-zA-Z0-9 ()]+):} $failure -> words]} {
        error "failure '$failure' names no constraint"
    }
    set slug [string trim [regsub -all {[^a-z0-9]+} [string tolower $words] _] _]
    return sizing.$kit.$slug
}

# Sort failures by the yarrowgen:miss rows of the open list
#
# Returns the listed keys, the failures that no row names, and the rows of this kit's sizing that
# name no failure, which must be dropped once the constraint is met.
proc yg::size::sort_misses {kit failures pending_path} {
    if {![file readable $pending_path]} {
        error "parameter pending: $pending_path is missing"
    }
    set channel [open $pending_path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^yarrowgen:miss:(sizing\.\S+)} $line -> key]} {
            lappend rows $key
        }
    }
    close $channel
    set listed {}
    set unlisted {}
    foreach failure $failures {
        set key [miss_key $kit $failure]
        if {$key in $rows} {
            if {$key ni $listed} {
                lappend listed $key
            }
        } else {
            lappend unlisted $failure
        }
    }
    set stale {}
    foreach key $rows {
        if {[string match sizing.$kit.* $key] && $key ni $listed} {
            lappend stale $key
        }
    }
    return [list $listed $unlisted $stale]
}

# Read CPU time of finished children and of this process from /proc

proc yg::size::proc_times {} {
    set channel [open /proc/self/stat]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    # Fields after the name start at state, so utime is the 12th and cutime the 14th
    set fields [lrange $fields 1 end]
    set ticks 100.0
    return [list [expr {([lindex $fields 11] + [lindex $fields 12]) / $ticks}] \
        [expr {([lindex $fields 13] + [lindex $fields 14]) / $ticks}]]
}

# Add the CPU time of a finished ngspice run, read from the shell's times line of its children
#
# Runs are started in the background and reaped by Tcl only now and then, so the children's CPU of
# this process misses most of them.
proc yg::size::add_cpu {path} {
    variable ngspice_cpu_s
    if {![file readable $path]} {
        error "ngspice run left no CPU time in $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "ngspice run left a garbled CPU time in $path"
    }
    set ngspice_cpu_s [expr {$ngspice_cpu_s + 60 * $um + $us + 60 * $sm + $ss}]
}

proc yg::size::own_cpu_s {} {
    return [lindex [proc_times] 0]
}

proc yg::size::child_cpu_s {} {
    return [lindex [proc_times] 1]
}

source [file join $yg::size::root tcl yarrowgen kit.tcl]
source [file join $yg::size::root sizing core.tcl]

if {[info exists argv0] && [file tail $argv0] eq "size.tcl"} {
    if {[catch {yg::size::main $argv} message]} {
        puts stderr "size.tcl: FAIL $message"
        exit 1
    }
    exit 0
}
