# Size check tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib.tcl]
source [file join $root sizing check.tcl]
set kit [test_kit]
set request_path [file join $root sizing $kit.req]
puts "sizecheck.test: reading the inputs of the $kit sizing as they are now"
set expected [yg::size::inputs $kit [yg::kit::load $kit] [yg::size::load_request $request_path] $request_path]

# Copy the three committed files into a scratch folder and return it
proc committed {} {
    set folder [makeDirectory copy_[clock clicks]]
    foreach extension {spice tcl md} {
        file copy -force [file join $::root sizing $::kit.$extension] $folder
    }
    return $folder
}

# Rewrite the body of a copied file through a string map, with a new body hash as make size would write it
proc rewrite_body {folder extension map} {
    set path [file join $folder $::kit.$extension]
    set file [yg::size::read_generated $path]
    yg::size::write_generated $path [dict get $file run] [dict get $file records] \
        [string map $map [dict get $file body]]
}

# Edit the raw text of a copied file, header included, leaving every hash as it is
proc edit_raw {folder extension map} {
    set path [file join $folder $::kit.$extension]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string map $map $bytes]
    close $channel
}

# Return the committed value of a key, read from the .tcl body
proc committed_value {name} {
    return [dict get [yg::sizecheck::tcl_values [dict get [yg::size::read_generated \
        [file join $::root sizing $::kit.tcl]] body]] $name]
}

# Return the map that moves a key by a factor in both value files
proc move_map {name factor} {
    set value [committed_value $name]
    set moved [format %.6g [expr {$value * $factor}]]
    return [list ".param $name=$value\n" ".param $name=$moved\n" "    $name $value \\\n" "    $name $moved \\\n"]
}

# Return the failures of the recorded inputs of a folder against the tree now
proc input_check {folder} {
    lassign [yg::sizecheck::read_files $::kit $folder] run records
    return [yg::sizecheck::input_failures $run $records $::expected]
}

# Run make size-check on a folder and return its exit status and output
proc make_check {folder} {
    puts "sizecheck.test: make size-check KIT=$::kit on $folder"
    set status [catch {exec make -C $::root size-check KIT=$::kit SIZING_DIR=$folder 2>@1} output]
    return [list $status $output]
}

# The committed files

test committed-pass {make size-check passes on the committed files} -body {
    lassign [make_check [file join $root sizing]] status output
    list $status [string match "*check.tcl: PASS $kit*" $output]
} -result {0 1}

test committed-inputs {every recorded input is as the tree holds it now} -body {
    input_check [file join $root sizing]
} -result {}

# A value moved by 0.2 %

test moved-raw {I_PTAT moved by 0.2 % in the .spice file alone breaks its body hash} -body {
    set folder [committed]
    edit_raw $folder spice [lrange [move_map yg_iptat_na 1.002] 0 1]
    lassign [make_check $folder] status output
    list $status [string match "*$kit.spice: the body does not match the hash in its header*" $output]
} -result {1 1}

test moved-iptat {I_PTAT moved by 0.2 % in both files, with new body hashes, fails the operating point} -body {
    set folder [committed]
    rewrite_body $folder spice [move_map yg_iptat_na 1.002]
    rewrite_body $folder tcl [move_map yg_iptat_na 1.002]
    lassign [make_check $folder] status output
    list $status [regexp {I_PTAT: \S+ now against \S+ committed, -0\.\d+ % over the 0\.1 % allowed} $output]
} -result {1 1}

test moved-vs {V_S moved down by 0.2 % in both files fails the operating point} -body {
    set folder [committed]
    rewrite_body $folder spice [move_map yg_vs_mv 0.998]
    rewrite_body $folder tcl [move_map yg_vs_mv 0.998]
    lassign [make_check $folder] status output
    list $status [regexp {V_S: \S+ now against \S+ committed, \+0\.\d+ % over} $output]
} -result {1 1}

test moved-cc {C_C raised from its value to 18 pF in both files fails the arithmetic} -body {
    set folder [committed]
    set value [committed_value yg_cc_pf]
    set map [list ".param yg_cc_pf=$value\n" ".param yg_cc_pf=18.000\n" "    yg_cc_pf $value \\\n" "    yg_cc_pf 18.000 \\\n"]
    rewrite_body $folder spice $map
    rewrite_body $folder tcl $map
    set values [yg::sizecheck::values {*}[lmap extension {spice tcl} {
        yg::sizecheck::${extension}_values [dict get [yg::size::read_generated [file join $folder $kit.$extension]] body]
    }]]
    yg::sizecheck::plan_failures [yg::sizecheck::facts $kit $values] [yg::size::load_request $request_path] $values
} -match glob -result {{yg_cc_pf: the arithmetic gives * the committed file 18.000}}

# Tolerance of the operating point

test tolerance-over-high {a figure 0.1001 % over its committed value fails} -body {
    string match {*over the 0.1 % allowed} [yg::sizecheck::moved I_PTAT 100.1001 100]
} -result 1

test tolerance-over-low {a figure 0.1001 % under its committed value fails} -body {
    string match {*over the 0.1 % allowed} [yg::sizecheck::moved I_PTAT 99.8999 100]
} -result 1

test tolerance-inside-high {a figure 0.0999 % over its committed value passes} -body {
    yg::sizecheck::moved I_PTAT 100.0999 100
} -result {}

test tolerance-inside-low {a figure 0.0999 % under its committed value passes} -body {
    yg::sizecheck::moved I_PTAT 99.9001 100
} -result {}

test tolerance-garbled {a committed value that is no number fails} -body {
    yg::sizecheck::moved I_PTAT 100 12x
} -match glob -result {I_PTAT: cannot compare*}

test point-worst-of-three {each moved figure of the operating point is named, in both orders of size} -body {
    set values {yg_vs_mv 70 yg_iptat_na 100 yg_fptat_27c_khz 700 yg_eta_eff 1.2}
    list [llength [yg::sizecheck::point_failures {vs 0.0702 iptat 100e-9 fptat 700e3 eta 1.2} $values]] \
        [llength [yg::sizecheck::point_failures {vs 0.07 iptat 100.2e-9 fptat 701.4e3 eta 1.2} $values]] \
        [llength [yg::sizecheck::point_failures {vs 0.07 iptat 100e-9 fptat 700e3 eta 1.2} $values]]
} -result {1 2 0}

# Inputs that changed

test input-script {a script that changed since the run is named} -body {
    set folder [committed]
    foreach extension {spice tcl md} {
        edit_raw $folder $extension [list "input script sizing/core.tcl [lindex [lsearch -inline -index 1 $expected sizing/core.tcl] 2]" \
            "input script sizing/core.tcl [string repeat 0 64]"]
    }
    input_check $folder
} -match glob -result {{script sizing/core.tcl has changed since run *: run make size}}

test input-kit-file {a kit file edited in a copy of the tree is named} -body {
    set tree [makeDirectory tree_[clock clicks]]
    foreach path [list sizing/size.tcl sizing/core.tcl tcl/yarrowgen/kit.tcl kits/$kit.tcl sizing/$kit.req] {
        file mkdir [file join $tree [file dirname $path]]
        file copy [file join $root $path] [file join $tree $path]
    }
    set channel [open [file join $tree kits $kit.tcl] a]
    puts $channel "# an edit"
    close $channel
    set copy [file join $tree sizing $kit.req]
    lassign [yg::sizecheck::read_files $kit [file join $root sizing]] run records
    yg::sizecheck::input_failures $run $records \
        [yg::size::inputs $kit [yg::kit::load $kit] [yg::size::load_request $copy] $copy $tree]
} -match glob -result {{kit kits/*.tcl has changed since run *: run make size}}

test input-request {a request that changed since the run is named} -body {
    set folder [committed]
    set record [lsearch -inline -index 0 $expected request]
    foreach extension {spice tcl md} {
        edit_raw $folder $extension [list "input request [lindex $record 1] [lindex $record 2]" \
            "input request [lindex $record 1] [string repeat 1 64]"]
    }
    input_check $folder
} -match glob -result {{request sizing/*.req has changed since run *: run make size}}

test input-model {a model file that changed since the run is named} -body {
    set folder [committed]
    set record [lsearch -inline -index 0 $expected model]
    foreach extension {spice tcl md} {
        edit_raw $folder $extension [list "input model [lindex $record 1] [lindex $record 2]" \
            "input model [lindex $record 1] [string repeat a 64]"]
    }
    input_check $folder
} -match glob -result {{model * has changed since run *: run make size}}

test input-ngspice {another ngspice build is named} -body {
    set folder [committed]
    set record [lsearch -inline -index 0 $expected ngspice]
    foreach extension {spice tcl md} {
        edit_raw $folder $extension [list "input ngspice [lindex $record 1] [lindex $record 2]" \
            "input ngspice [lindex $record 1] [string repeat b 64]"]
    }
    input_check $folder
} -match glob -result {{ngspice ngspice-* has changed since run *: run make size}}

test input-request-added {a request where the run had none is named} -body {
    set folder [committed]
    set record [lsearch -inline -index 0 $expected request]
    foreach extension {spice tcl md} {
        edit_raw $folder $extension [list "input request [lindex $record 1] [lindex $record 2]" "input request none none"]
    }
    input_check $folder
} -match glob -result {{request * exists, while run * had none: run make size}}

test input-model-dropped {a model file that the run read and the tree no longer does is named} -body {
    set folder [committed]
    foreach extension {spice tcl md} {
        lassign [yg::size::comment_style x.$extension] prefix suffix
        edit_raw $folder $extension [list "${prefix}input ngspice " \
            "${prefix}input model gone/extra.lib [string repeat c 64]$suffix\n${prefix}input ngspice "]
    }
    input_check $folder
} -match glob -result {{model gone/extra.lib was read by run *, but is not read now: run make size}}

# Files that can't be trusted

test body-edited {a body edited with its header kept fails} -body {
    set folder [committed]
    edit_raw $folder md [list "## Design" "## Design, edited"]
    yg::sizecheck::read_files $kit $folder
} -returnCodes error -match glob -result {*.md: the body does not match the hash in its header}

test two-runs {files of two runs fail} -body {
    set folder [committed]
    set run [lindex [yg::sizecheck::read_files $kit $folder] 0]
    edit_raw $folder tcl [list "run $run" "run $kit-20261224T000000Z"]
    yg::sizecheck::read_files $kit $folder
} -returnCodes error -match glob -result "*.tcl comes from run $kit-20261224T000000Z, while $kit.spice comes from run *"

test file-missing {a missing file fails} -body {
    set folder [committed]
    file delete [file join $folder $kit.md]
    yg::sizecheck::read_files $kit $folder
} -returnCodes error -match glob -result {*.md is missing or unreadable}

test file-garbled-header {a garbled header line fails} -body {
    set folder [committed]
    edit_raw $folder spice [list "* input script sizing/size.tcl" "* inptu script sizing/size.tcl"]
    yg::sizecheck::read_files $kit $folder
} -returnCodes error -match glob -result {*.spice: garbled header line '* inptu script sizing/size.tcl *'}

test file-no-generator {a file whose first line names no generator fails} -body {
    set folder [committed]
    edit_raw $folder tcl [list "# generated by sizing/size.tcl" "# written by hand"]
    yg::sizecheck::read_files $kit $folder
} -returnCodes error -match glob -result {*.tcl: its first line names no generator and run*}

test file-garbled-body {a garbled body line fails, even with a matching hash} -body {
    set folder [committed]
    rewrite_body $folder spice [list ".param yg_cc_pf=" ".parm yg_cc_pf="]
    yg::sizecheck::spice_values [dict get [yg::size::read_generated [file join $folder $kit.spice]] body]
} -returnCodes error -match glob -result {spice: garbled line '.parm yg_cc_pf=*'}

test file-empty {an empty file fails} -body {
    set folder [committed]
    close [open [file join $folder $kit.spice] w]
    yg::sizecheck::read_files $kit $folder
} -returnCodes error -match glob -result {*.spice: the header ends before its body line}

# Keys

proc key_values {folder} {
    return [yg::sizecheck::values {*}[lmap extension {spice tcl} {
        yg::sizecheck::${extension}_values [dict get [yg::size::read_generated [file join $folder $::kit.$extension]] body]
    }]]
}

test key-missing-both {a key missing from both files fails} -body {
    set folder [committed]
    set value [committed_value yg_cb2_pf]
    rewrite_body $folder spice [list ".param yg_cb2_pf=$value\n" ""]
    rewrite_body $folder tcl [list "    yg_cb2_pf $value \\\n" ""]
    key_values $folder
} -returnCodes error -result {key yg_cb2_pf is missing from both files}

test key-missing-one {a key missing from one file fails} -body {
    set folder [committed]
    rewrite_body $folder tcl [list "    yg_lock_cap_us [committed_value yg_lock_cap_us] \\\n" ""]
    key_values $folder
} -returnCodes error -result {tcl: key yg_lock_cap_us is missing, while spice gives it}

test key-repeated {a repeated key fails} -body {
    set folder [committed]
    set line ".param yg_tg_l=[committed_value yg_tg_l]\n"
    rewrite_body $folder spice [list $line $line$line]
    key_values $folder
} -returnCodes error -result {spice: key yg_tg_l is repeated}

test key-different {a key that differs between the files fails} -body {
    set folder [committed]
    set value [committed_value yg_cs1_units]
    rewrite_body $folder tcl [list "    yg_cs1_units $value \\\n" "    yg_cs1_units [expr {$value + 2}] \\\n"]
    key_values $folder
} -returnCodes error -match glob -result {key yg_cs1_units is * in spice but * in tcl}

test key-not-number {a value that is no number fails} -body {
    set folder [committed]
    set value [committed_value yg_tg_l]
    rewrite_body $folder spice [list ".param yg_tg_l=$value\n" ".param yg_tg_l=short\n"]
    rewrite_body $folder tcl [list "    yg_tg_l $value \\\n" "    yg_tg_l short \\\n"]
    key_values $folder
} -returnCodes error -result {key yg_tg_l is not a number: 'short'}

cleanupTests
