# Size check of the committed sizing files

source [file join [file dirname [file normalize [info script]]] size.tcl]

namespace eval yg::sizecheck {
    variable tolerance_pct 0.1

    # Keys that the layout, the benches and this check read
    variable required {yg_vref yg_fref_hz yg_iptat_na yg_vs_mv yg_pair_w yg_pair_l yg_pair_units1 yg_pair_ratio
        yg_casc_units yg_casc_ratio yg_casc_w yg_casc_l yg_cmim_w yg_cmim_l yg_cs2_units yg_cs1_units yg_cs2_pf
        yg_cs1_pf yg_cs2_wired_pf yg_cs1_wired_pf yg_cs2_node_pf yg_cs1_node_pf yg_tg_wn yg_tg_wp yg_tg_l
        yg_f2i_tg_wn yg_f2i_tg_wp yg_switch_cs1_ff yg_switch_cs2_ff yg_cc_pf yg_cb1_pf yg_cb2_pf
        yg_fptat_27c_khz yg_eta_eff yg_f2i_w yg_f2i_l yg_mirror_units yg_mirror_casc_units yg_csinv_i_na
        yg_csinv_wn yg_csinv_ln yg_csinv_wp yg_csinv_lp yg_csinv_wsn yg_csinv_lsn yg_csinv_wsp yg_csinv_lsp
        yg_csinv_fingers yg_core_follower_w yg_core_follower_l yg_core_sink_w yg_core_sink_l yg_core_copy_w
        yg_core_copy_l yg_core_nbias_w yg_core_nbias_l yg_core_pbias_w yg_core_pbias_l yg_core_kick_w
        yg_core_kick_l yg_core_sense_w yg_core_sense_l yg_core_leak_w yg_core_leak_l yg_core_comp_pf
        yg_core_startup_pf yg_vco_in_w yg_vco_in_l yg_vco_n_w yg_vco_n_l yg_vco_p_w yg_vco_p_l
        yg_lock_fault_khz yg_lock_tau_us yg_lock_cap_us}
}

proc yg::sizecheck::say {text} {
    puts "check.tcl: $text"
    flush stdout
}

# Records

# Read the three files of a kit, and return {run records spice tcl} once they share one run and one set
# of input records
proc yg::sizecheck::read_files {kit folder} {
    set run ""
    set records ""
    set bodies {}
    foreach extension {spice tcl md} {
        set path [file join $folder $kit.$extension]
        set file [yg::size::read_generated $path]
        if {$run eq ""} {
            set run [dict get $file run]
            set records [dict get $file records]
        } elseif {[dict get $file run] ne $run} {
            error "$path comes from run [dict get $file run], while $kit.spice comes from run $run"
        } elseif {[dict get $file records] ne $records} {
            error "$path records other inputs than $kit.spice for the same run $run"
        }
        dict set bodies $extension [dict get $file body]
    }
    return [list $run $records [dict get $bodies spice] [dict get $bodies tcl]]
}

# Compare the recorded inputs with those of the tree now, and return the differences as sentences
proc yg::sizecheck::input_failures {run recorded expected} {
    set failures {}
    set names [dict create]
    foreach record $recorded {
        lassign $record kind name hash
        dict set names $kind $name $hash
    }
    foreach record $expected {
        lassign $record kind name hash
        if {$kind eq "request" && [dict exists $names request none] && $name ne "none"} {
            lappend failures "request $name exists, while run $run had none: run make size"
        } elseif {![dict exists $names $kind $name]} {
            lappend failures "$kind $name is read now, but run $run did not read it: run make size"
        } elseif {[dict get $names $kind $name] ne $hash} {
            lappend failures "$kind $name has changed since run $run: run make size"
        }
    }
    set now [lmap record $expected {lrange $record 0 1}]
    foreach record $recorded {
        if {[lrange $record 0 1] ni $now && !([lindex $record 0] eq "request" && [lindex $record 1] eq "none")} {
            lappend failures "[lindex $record 0] [lindex $record 1] was read by run $run, but is not read now:\
                run make size"
        }
    }
    return $failures
}

# Values

# Return the .param values of a body as a list of name value pairs, refusing any other line
proc yg::sizecheck::spice_values {body} {
    set pairs {}
    foreach line [split $body \n] {
        if {$line eq "" || [string match {\* *} $line]} {
            continue
        }
        if {![regexp {^\.param ([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $line -> name value]} {
            error "spice: garbled line '$line'"
        }
        lappend pairs $name $value
    }
    return $pairs
}

# Return the dict entries of a body as a list of name value pairs, without running the file
proc yg::sizecheck::tcl_values {body} {
    set pairs {}
    set lines [lmap line [split [string trimright $body \n] \n] {
        if {$line eq "" || [string match {# *} $line]} continue
        set line
    }]
    if {[lindex $lines 0] ne "return \[dict create \\" || [lindex $lines end] ne "\]"} {
        error "tcl: the body is not one dict create"
    }
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^    ([A-Za-z_][A-Za-z0-9_]*) (\S+) \\$} $line -> name value]} {
            error "tcl: garbled line '$line'"
        }
        lappend pairs $name $value
    }
    return $pairs
}

# Return the values that both files give alike as a dict, refusing a key that is repeated, missing or
# different between them
proc yg::sizecheck::values {spice_pairs tcl_pairs} {
    variable required
    set files [dict create spice $spice_pairs tcl $tcl_pairs]
    set failures {}
    set read [dict create]
    dict for {file pairs} $files {
        dict set read $file [dict create]
        foreach {name value} $pairs {
            if {[dict exists $read $file $name]} {
                lappend failures "$file: key $name is repeated"
            }
            dict set read $file $name $value
        }
    }
    foreach name [lsort -unique [concat [dict keys [dict get $read spice]] [dict keys [dict get $read tcl]]]] {
        foreach {file other} {spice tcl tcl spice} {
            if {![dict exists $read $file $name]} {
                lappend failures "$file: key $name is missing, while $other gives it"
            }
        }
        if {[dict exists $read spice $name] && [dict exists $read tcl $name] && \
                [dict get $read spice $name] ne [dict get $read tcl $name]} {
            lappend failures "key $name is [dict get $read spice $name] in spice but [dict get $read tcl $name] in tcl"
        }
    }
    foreach name $required {
        if {![dict exists $read spice $name] && ![dict exists $read tcl $name]} {
            lappend failures "key $name is missing from both files"
        }
    }
    foreach name [dict keys [dict get $read spice]] {
        if {![string is double -strict [dict get $read spice $name]]} {
            lappend failures "key $name is not a number: '[dict get $read spice $name]'"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return [dict get $read spice]
}

# Arithmetic

# Return the failure of a figure that moved by more than the tolerance from its committed value, or
# nothing
proc yg::sizecheck::moved {name value committed} {
    variable tolerance_pct
    if {![string is double -strict $value] || ![string is double -strict $committed] || $committed == 0} {
        return "$name: cannot compare '$value' with the committed '$committed'"
    }
    set change_pct [expr {100.0 * ($value / $committed - 1.0)}]
    if {abs($change_pct) > $tolerance_pct} {
        return [format "%s: %.6g now against %.6g committed, %+.3f %% over the %.1f %% allowed" $name $value \
            $committed $change_pct $tolerance_pct]
    }
    return {}
}

# Return the facts of the kit with the committed V_REF where the kit leaves it to the sizing
proc yg::sizecheck::facts {kit values} {
    set facts [yg::kit::load $kit]
    if {[dict get $facts vref] eq "auto"} {
        if {[dict get $values yg_vref] ni [yg::size::vref_candidates $facts]} {
            error "yg_vref [dict get $values yg_vref] is none of the kit's candidates"
        }
        dict set facts vref [dict get $values yg_vref]
    }
    return $facts
}

# Repeat the plan of eqs. (4) to (7) from the request and the committed C_S1 count, and return the
# values that differ as sentences
proc yg::sizecheck::plan_failures {facts request values} {
    set plan [yg::size::plan $facts $request [dict get $values yg_cs1_units]]
    set failures [dict get $plan failures]
    set planned [yg::size::plan_values $plan]
    dict set planned yg_lock_cap_us [yg::size::lock_cap_us [expr {[dict get $values yg_lock_tau_us] * 1e-6}] \
        [expr {[dict get $values yg_lock_fault_khz] * 1e3}]]
    dict for {name value} $planned {
        if {$value != [dict get $values $name]} {
            lappend failures "$name: the arithmetic gives $value, the committed file [dict get $values $name]"
        }
    }
    return $failures
}

# Return the core sizes of the committed values, so that a value edited by hand moves the run
proc yg::sizecheck::core_sizes {facts request values} {
    foreach {key name} {casc_w yg_casc_w casc_l yg_casc_l casc_units yg_casc_units casc_ratio yg_casc_ratio
            f2i_w yg_f2i_w f2i_l yg_f2i_l mirror_units yg_mirror_units mirror_casc_units yg_mirror_casc_units
            csinv_i_na yg_csinv_i_na ratio_k yg_pair_ratio} {
        dict set request $key [dict get $values $name]
    }
    foreach key {follower sink copy nbias pbias kick sense leak} {
        foreach side {w l} {
            dict set request core_${key}_$side [dict get $values yg_core_${key}_$side]
        }
    }
    foreach key {vco_in vco_n vco_p} {
        foreach side {w l} {
            dict set request ${key}_$side [dict get $values yg_${key}_$side]
        }
    }
    dict set request core_comp_pf [dict get $values yg_core_comp_pf]
    dict set request core_startup_pf [dict get $values yg_core_startup_pf]
    set plan [dict create cs2_f [expr {[dict get $values yg_cs2_node_pf] * 1e-12}] \
        cap_ratio [expr {[dict get $values yg_cs2_node_pf] / [dict get $values yg_cs1_node_pf]}]]
    set pairs [dict create w [dict get $values yg_pair_w] l [dict get $values yg_pair_l]]
    return [yg::size::core_sizes $facts $request $plan $pairs]
}

# Power the whole core up at tt, 27 C and nominal VDD, and return V_S, I_PTAT, f_PTAT and eta_eff
proc yg::sizecheck::operating_point {facts request values folder} {
    set sizes [core_sizes $facts $request $values]
    set topology [dict get $request core_topology]
    lassign [yg::core::points_deck $facts $sizes $topology tt {27} {1.0}] deck names
    file mkdir $folder
    yg::size::spiceinit $folder $facts
    set log [yg::size::run_ngspice $folder core_tt_27 $deck]
    set point [yg::core::judge_point [yg::core::devices $sizes $topology] [yg::size::parse_output $log $names] \
        [yg::core::point_key 27 1.0] 27 [dict get $facts vdd] $sizes]
    if {![dict get $point running]} {
        error "the core does not run at tt, 27 C, nominal VDD"
    }
    set vs [dict get $point vs]
    return [dict create vs $vs iptat [expr {$vs / [dict get $sizes rs2_ohm]}] fptat [yg::size::fptat_hz [dict get $sizes cap_ratio] [dict get $facts fref_hz] \
        [dict get $facts vref] $vs] eta [yg::size::eta_eff $vs 27]]
}

# Return the figures of the operating point that moved from the committed values, as sentences
proc yg::sizecheck::point_failures {point values} {
    set failures {}
    foreach {name value committed} [list \
            "V_S" [expr {[dict get $point vs] * 1e3}] [dict get $values yg_vs_mv] \
            "I_PTAT" [expr {[dict get $point iptat] * 1e9}] [dict get $values yg_iptat_na] \
            "f_PTAT" [expr {[dict get $point fptat] / 1e3}] [dict get $values yg_fptat_27c_khz] \
            "eta_eff" [dict get $point eta] [dict get $values yg_eta_eff]] {
        set failure [moved $name $value $committed]
        if {$failure ne ""} {
            lappend failures $failure
        }
    }
    return $failures
}

# Main

proc yg::sizecheck::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error "usage: tclsh sizing/check.tcl KIT ?-dir FOLDER? ?-request FILE? ?-build FOLDER?"
    }
    set kit [lindex $arguments 0]
    set root $yg::size::root
    set options [dict create -dir [file join $root sizing] -request {} -build [file join $root build $kit size_check_[pid]]]
    foreach {flag value} [lrange $arguments 1 end] {
        if {![dict exists $options $flag]} {
            error "parameter $flag: unknown option"
        }
        dict set options $flag $value
    }
    set request_path [dict get $options -request]
    if {$request_path eq "" && [file exists [file join $root sizing $kit.req]]} {
        set request_path [file join $root sizing $kit.req]
    }
    yg::kit::load $kit

    # Hold the three files to one run and to the inputs of the tree now
    lassign [read_files $kit [dict get $options -dir]] run records spice_body tcl_body
    say "$kit: the three files come from run $run"
    set request [yg::size::load_request $request_path]
    set failures [input_failures $run $records [yg::size::inputs $kit [yg::kit::load $kit] $request $request_path]]
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    say "$kit: every input is as run $run read it"

    # Read the values and repeat the arithmetic
    set values [values [spice_values $spice_body] [tcl_values $tcl_body]]
    set facts [facts $kit $values]
    set failures [plan_failures $facts $request $values]
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    say "$kit: [dict size $values] values, and the arithmetic of eqs. (4) to (7) gives the committed ones"

    # Repeat the whole core at tt, 27 C
    set point [operating_point $facts $request $values [dict get $options -build]]
    file delete -force [dict get $options -build]
    set failures [point_failures $point $values]
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    say [format "%s: V_S %.4f mV, I_PTAT %.3f nA, f_PTAT %.3f kHz at tt, 27 C, within %.1f %% of run %s" $kit \
        [expr {[dict get $point vs] * 1e3}] [expr {[dict get $point iptat] * 1e9}] \
        [expr {[dict get $point fptat] / 1e3}] $yg::sizecheck::tolerance_pct $run]
}

if {[info exists argv0] && [file tail $argv0] eq "check.tcl"} {
    if {[catch {yg::sizecheck::main $argv} message]} {
        puts stderr "check.tcl: FAIL $message"
        exit 1
    }
    puts "check.tcl: PASS [lindex $argv 0]"
    exit 0
}
