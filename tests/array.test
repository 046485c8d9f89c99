# Matched-unit array tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib.tcl]
source [file join $root tcl yarrowgen kit.tcl]
source [file join $root tcl yarrowgen draw.tcl]
source [file join $root tcl yarrowgen array.tcl]
foreach primitive {pair mirror caparray} {
    source [file join $root tcl yarrowgen $primitive.tcl]
}

# An input pair over its tail source, written by hand: the pair row faces its gates down and the
# tail row, mirrored, faces its drains down into the same channel
set tail_spec {
    kit sky130 name yg_array_tail type n w 2 l 1 ring VSS title "input pair over its tail"
    plan {
        {orient n slots {DUM DUM DUM DUM DUM DUM}}
        {orient n slots {DUM A B B A DUM}}
        {orient v slots {DUM T T T T DUM}}
        {orient v slots {DUM DUM DUM DUM DUM DUM}}
    }
    table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b VSS} T {d TAIL g VB s VSS b VSS}}
    ports {OA OB INP INN VB VSS}
}

# Return the specs of several arrays: the sensor's pair, a mirror with rows of unequal length, the
# capacitor array and the hand-written tail
proc specs {} {
    global tail_spec
    set pair [yg::pair::check {kit sky130 name p ratio 10 units1 1 w 20 l 2 cascode 1 cascode_units 1 cascode_ratio 10}]
    set mirror [yg::mirror::check {kit sky130 name m type n ratio 3 units_in 2 w 1 l 0.5 cascode 1 cascode_units 1}]
    set caparray [yg::caparray::check {kit sky130 name c units2 16 units1 2 w 6.92 l 6.92}]
    return [list [yg::pair::spec $pair] [yg::mirror::spec $mirror] [yg::caparray::spec $caparray] $tail_spec]
}

# Return the spec with one key replaced
proc with {spec key value} {
    dict set spec $key $value
    return $spec
}

# Return a plan of rows of given slot lists, all in orientation n
proc plan_of {args} {
    return [lmap slots $args {dict create orient n slots $slots}]
}

# Tell whether every dummy reaches the ring through the returned links, walking out from the ring
proc dummies_tied {rows links} {
    set next {}
    foreach link $links {
        lassign $link r i other side
        set a $r,$i
        set b [expr {$other eq "ring" ? "ring" : "$other,$side"}]
        dict lappend next $a $b
        dict lappend next $b $a
    }
    set reached {ring 1}
    set front {ring}
    while {[llength $front] > 0} {
        set front [lassign $front node]
        if {[dict exists $next $node]} {
            foreach other [dict get $next $node] {
                if {![dict exists $reached $other]} {
                    dict set reached $other 1
                    lappend front $other
                }
            }
        }
    }
    set r 0
    foreach row $rows {
        set i 0
        foreach slot [dict get $row slots] {
            if {$slot eq "DUM" && ![dict exists $reached $r,$i]} {
                return 0
            }
            incr i
        }
        incr r
    }
    return 1
}

# Return a spec of one row of slots holding device A, with its ports
proc one_device {spec rows} {
    dict set spec table {A {d OA g INP s VSS b VSS}}
    dict set spec ports {OA INP VSS}
    dict set spec plan $rows
    return $spec
}

test centroid-several {every matched pair shares one centroid in the pair, mirror, array and tail plans} -body {
    lmap spec [specs] pairs {{{M1 M2} {M1C M2C}} {{MIN MOUT}} {{C2 C1}} {{A B}}} {
        yg::array::coincide [dict get $spec plan] $pairs
    }
} -result {1 1 1 1}

test centroid-apart {a pair apart is found in either order, and behind a pair that coincides} -body {
    set rows [plan_of {DUM A B B DUM} {DUM C D D C DUM}]
    list [yg::array::coincide $rows {{A B}}] [yg::array::coincide $rows {{B A}}] \
        [yg::array::coincide $rows {{C D} {A B}}] [yg::array::coincide $rows {{A B} {C D}}] \
        [yg::array::coincide $rows {{C D}}]
} -result {0 0 0 0 1}

test centroid-rows-unequal {rows of unequal length share the middle as their axis} -body {
    set rows [plan_of {DUM A DUM} {DUM B B DUM}]
    list [yg::array::centroid $rows A] [yg::array::centroid $rows B]
} -result {{0.0 0.0 1} {0.0 1.0 2}}

test centroid-missing {a device with no unit is refused} -body {
    yg::array::centroid [plan_of {DUM A DUM}] B
} -returnCodes error -result {device B has no unit}

test dummy-ring-several {the pair and the capacitor array have a full ring of dummies, the mirror has not} -body {
    lmap spec [specs] {yg::array::dummy_ring [dict get $spec plan]}
} -result {1 0 1 1}

test dummy-ring-each-edge {a device on any edge breaks the ring} -body {
    set full {DUM DUM DUM DUM}
    list [yg::array::dummy_ring [plan_of $full {DUM A A DUM} $full]] \
        [yg::array::dummy_ring [plan_of {DUM A DUM DUM} {DUM A A DUM} $full]] \
        [yg::array::dummy_ring [plan_of $full {DUM A A DUM} {DUM DUM A DUM}]] \
        [yg::array::dummy_ring [plan_of $full {A A A DUM} $full]] \
        [yg::array::dummy_ring [plan_of $full {DUM A A A} $full]]
} -result {1 0 0 0 0}

test dummies-tied-several {every dummy of every plan is tied to the ring} -body {
    lmap spec [specs] {
        set rows [dict get $spec plan]
        dummies_tied $rows [yg::array::dummy_links $rows]
    }
} -result {1 1 1 1}

test dummies-tied-checked {the test's own grouping finds a dummy left loose} -body {
    set rows [plan_of {DUM DUM DUM} {DUM A DUM}]
    dummies_tied $rows {{0 0 ring bottom} {0 1 ring bottom} {0 2 ring bottom} {1 0 0 0}}
} -result 0

test dummy-enclosed {a dummy with devices above and below is refused, naming the plan} -body {
    set spec [with $tail_spec plan [list \
        {orient n slots {DUM DUM DUM DUM DUM DUM}} {orient n slots {DUM A B B A DUM}} \
        {orient v slots {DUM T DUM DUM T DUM}} {orient v slots {DUM A T T B DUM}} \
        {orient v slots {DUM DUM DUM DUM DUM DUM}}]]
    yg::array::check $spec
} -returnCodes error -result {parameter plan: the dummy in row 2, slot 2 can't reach the ring through dummies}

test netlist-several {each netlist holds every unit of the plan once, with its table's nets} -body {
    lmap spec [specs] {
        set spec [yg::array::check $spec]
        set text [yg::array::netlist $spec]
        set found {}
        set wrong 0
        foreach {-> device index nets} [regexp -all -inline -line {^X(\w+)_(\d+) (.*) sky130_\S+ w=\S+ l=\S+$} $text] {
            dict incr found $device
            set expected [lmap terminal [dict get $spec terminals] {dict get $spec table $device $terminal}]
            if {$nets ne [join $expected]} {
                incr wrong
            }
        }
        list [expr {[lsort -stride 2 $found] eq [lsort -stride 2 [yg::array::counts [dict get $spec plan]]]}] $wrong \
            [regexp -all -nocase {\sm=} $text]
    }
} -result {{1 0 0} {1 0 0} {1 0 0} {1 0 0}}

test netlist-hand {the tail's netlist, counted by hand: 2 A, 2 B and 4 T units with the ports in order} -body {
    set text [yg::array::netlist [yg::array::check $tail_spec]]
    list [regexp -all -line {^XA_\d+ OA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1$} $text] \
        [regexp -all -line {^XB_\d+ OB INN TAIL VSS } $text] [regexp -all -line {^XT_\d+ TAIL VB VSS VSS } $text] \
        [regexp -line {^\.subckt yg_array_tail OA OB INP INN VB VSS$} $text]
} -result {2 2 4 1}

test frame-order {each channel holds the tracks of the row below under those of the row above} -body {
    set spec [yg::array::check [yg::mirror::spec [yg::mirror::check {kit sky130 name m type p ratio 1 units_in 2 w 8 l 4}]]]
    set frame [yg::array::frame $spec {box {0 0 400 1700}}]
    set tracks [dict get $frame tracks]
    set below [tcl::mathfunc::max {*}[lmap key [dict keys $tracks *@0.1] {dict get $tracks $key}]]
    set above [tcl::mathfunc::min {*}[lmap key [dict keys $tracks *@1.1] {dict get $tracks $key}]]
    list [expr {$below < $above}] [lsort [dict keys [dict get $frame joins]]] [llength [dict keys $tracks *@0.1]]
} -result {1 {IN MID_IN MID_OUT} 3}

test frame-width-bound {an array of 999.98 um passes and one of 1000.01 um is refused} -body {
    # Width in internal units is 724 + 3 x for a unit x wide in a row of three slots, with no join
    set spec [yg::array::check [one_device $tail_spec {{orient n slots {DUM A DUM}}}]]
    yg::array::frame $spec {box {0 0 66424 100}}
    yg::array::frame $spec {box {0 0 66426 100}}
} -returnCodes error -result {parameter plan: the array would be 1000 by 6 um, over the bound of 1000 um a side}

test frame-height-bound {an array of 999.995 um passes in height and one of 1000.005 um is refused} -body {
    # Height in internal units is 1044 + y for a unit y high, with one track below and two above
    set spec [yg::array::check [one_device $tail_spec {{orient n slots {DUM A DUM}}}]]
    yg::array::frame $spec {box {0 0 100 198955}}
    yg::array::frame $spec {box {0 0 100 198957}}
} -returnCodes error -result {parameter plan: the array would be 5 by 1000 um, over the bound of 1000 um a side}

test bound-slots {a row of 48 slots passes and one of 49 is refused} -body {
    set row [list DUM {*}[lrepeat 46 A] DUM]
    yg::array::check [one_device $tail_spec [plan_of $row]]
    yg::array::check [one_device $tail_spec [plan_of [linsert $row 1 A]]]
} -returnCodes error -result {parameter plan: row 0 holds 49 slots, over the bound of 48}

test bound-units {128 units of a device pass and 129 are refused} -body {
    set full [list DUM {*}[lrepeat 46 A] DUM]
    yg::array::check [one_device $tail_spec [plan_of $full $full [list DUM {*}[lrepeat 36 A] DUM]]]
    yg::array::check [one_device $tail_spec [plan_of $full $full [list DUM {*}[lrepeat 37 A] DUM]]]
} -returnCodes error -result {parameter table: device A has 129 units, over the bound of 128}

test bound-rows {16 rows pass and 17 are refused} -body {
    yg::array::check [one_device $tail_spec [plan_of {*}[lrepeat 16 {DUM A DUM}]]]
    yg::array::check [one_device $tail_spec [plan_of {*}[lrepeat 17 {DUM A DUM}]]]
} -returnCodes error -result {parameter plan: 17 rows, over the bound of 16}

# Return the message of a refused spec and the files it left in a fresh folder
proc refused {spec} {
    set out [makeDirectory refused]
    set rc [catch {yg::array::mos [with $spec outdir $out]} message]
    set files [glob -nocomplain -directory $out -types f */* *]
    removeDirectory refused
    return [list $rc $message [llength $files]]
}

test refused-bad {a bad plan or table is refused with the parameter named, and nothing is written} -body {
    set bad [list \
        plan {{orient n slots {DUM A X DUM}}} \
        table {A {d OA g INP s TAIL b VSS} B {} T {d TAIL g VB s VSS b VSS}} \
        table {A {d OA g INP s TAIL b VSS} B} \
        table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b VSS} T {d TAIL g VB s VSS b VSS} DUM {d X g X s X b VSS}} \
        plan {{orient n slots {DUM A B B A DUM}} {orient v slots {}} {orient v slots {DUM T T T T DUM}}} \
        plan {{orient n slots {DUM A B B A DUM}} {slots {DUM T T T T DUM}}} \
        plan {{orient n slots {DUM A B B A}} {orient v slots {DUM T T T T DUM}}} \
        plan {} \
        table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b TAIL} T {d TAIL g VB s VSS b VSS}} \
        table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b VSS} T {d TAIL g VB s VSS b VSS x Q}} \
        table {A {d OA g INP s TAIL b VSS} B {d OB g 2N s TAIL b VSS} T {d TAIL g VB s VSS b VSS}} \
        table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b VSS} T {d TAIL g VB s VSS b VSS} U {d U g U s U b VSS}} \
        ports {OA OB INP INN VB VSS OUT} \
        ports {OA OB INP INN VB} \
        type q]
    set result [lmap {key value} $bad {
        lassign [refused [with $tail_spec $key $value]] rc message files
        list $rc [lindex [split $message :] 0] $files
    }]
    expr {$result eq [list {*}{{1 {parameter plan} 0} {1 {parameter table} 0} {1 {parameter table} 0} {1 {parameter table} 0} {1 {parameter plan} 0} {1 {parameter plan} 0}
    {1 {parameter plan} 0} {1 {parameter plan} 0} {1 {parameter table} 0} {1 {parameter table} 0}
    {1 {parameter table} 0} {1 {parameter table} 0} {1 {parameter table} 0} {1 {parameter table} 0}
    {1 {parameter type} 0}}]}
} -result 1

test refused-messages {each refusal says what is wrong} -body {
    lmap {key value} {
        plan {{orient n slots {DUM A X DUM}}}
        table {A {d OA g INP s TAIL b VSS} B {} T {d TAIL g VB s VSS b VSS}}
        plan {{orient n slots {DUM A B B A DUM}} {orient v slots {}} {orient v slots {DUM T T T T DUM}}}
    } {
        lindex [refused [with $tail_spec $key $value]] 1
    }
} -result {{parameter plan: row 0 names device 'X', which the table lacks} {parameter table: device B has no net on terminal d} {parameter plan: row 1 is empty}}

# Draw the tail array, and in the same run a row of 48 units 20 um long that is over the bound
set drawn [makeDirectory drawn]
set scratch [makeDirectory scratch]
set env(TMPDIR) $scratch
set long [one_device $tail_spec [plan_of [list DUM {*}[lrepeat 46 A] DUM]]]
set long [dict merge $long {name yg_array_long l 20}]
lassign [draw_cells $drawn [list yg::array::mos $tail_spec yg::array::mos $long] {drc extract}] rc drawlog
unset env(TMPDIR)
puts "array.test: Magic drew the tail array and refused the long row (status $rc)"

test layout-refused-long {the long row is refused after its unit cell is drawn, and leaves no file} -body {
    list $rc [regexp -line {^draw: yg_array_long refused parameter plan: the array would be (\d+) by} $drawlog -> width] \
        [expr {$width > 1000}] [glob -nocomplain -directory $drawn -tails */yg_array_long*] \
        [glob -nocomplain -directory $scratch *]
} -result {1 1 1 {} {}}

test layout-drc {the tail array is clean under Magic's full rules} -body {
    reported $drawlog yg_array_tail drc
} -result 0

test layout-devices {the extracted tail array holds the written devices on the written nets, and dummies on VSS} -body {
    set extracted [device_rows [read_text [file join $drawn yg_array_tail.extracted.spice]]]
    set written [device_rows [read_text [file join $drawn spice yg_array_tail.spice]]]
    set dummy {sky130_fd_pr__nfet_01v8 {VSS VSS} VSS VSS 2 1}
    list [expr {[lsearch -all -inline -not -exact $extracted $dummy] eq $written}] \
        [llength [lsearch -all -exact $extracted $dummy]] [llength $written]
} -result {1 16 8}

test layout-centroid {in the written tail array A and B share one centroid} -body {
    set placed [placements [file join $drawn mag yg_array_tail.mag]]
    lassign [mean_of $placed A] xa ya na
    lassign [mean_of $placed B] xb yb nb
    list [expr {abs($xa - $xb) < 1e-6 && abs($ya - $yb) < 1e-6}] $na $nb [lindex [mean_of $placed T] 2]
} -result {1 2 2 4}

test layout-ports {the tail array labels its ports in subcircuit order and TAIL as an inner net} -body {
    set labels [labels_of [file join $drawn mag yg_array_tail.mag]]
    set ports [lsort -integer -index 2 [lsearch -all -inline -not -index 2 $labels 0]]
    list [lmap label $ports {lindex $label 0}] [lmap label [lsearch -all -inline -index 2 $labels 0] {lindex $label 0}]
} -result {{OA OB INP INN VB VSS} TAIL}

removeDirectory scratch
removeDirectory drawn
cleanupTests
