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

# Read the facts of the kit that this run draws on
set kit [test_kit]
set facts [yg::kit::load_layout $kit]

# An input pair over its tail source, written by hand: the pair row faces its gates down and the
# tail row, mirrored, faces its drains down into the same channel
set tail_spec {
    name yg_array_tail type n w 2 l 1 ring VSS title "input pair over its tail"
    plan {
        {orient n slots {DUM DUM DUM DUM DUM DUM}}
        {orient n slots {DUM A B B A DUM}}
        {orient v slots {DUM T T T T DUM}}
        {orient v slots {DUM DUM DUM DUM DUM DUM}}
    }
    table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b VSS} T {d TAIL g VB s VSS b VSS}}
    ports {OA OB INP INN VB VSS}
}
dict set tail_spec kit $kit

# Return the specs of several arrays: the sensor's pair, a mirror with rows of unequal length, the
# capacitor array and the hand-written tail
proc specs {} {
    global tail_spec kit
    set pair [yg::pair::check [list kit $kit name p ratio 10 units1 1 w 20 l 2 cascode 1 cascode_units 1 cascode_ratio 10]]
    set mirror [yg::mirror::check [list kit $kit name m type n ratio 3 units_in 2 w 1 l 0.5 cascode 1 cascode_units 1]]
    set caparray [yg::caparray::check [list kit $kit name c units2 16 units1 2 w 6.92 l 6.92]]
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

# Return the units of a checked spec of one size, all of one bounding box in internal units
proc one_unit {spec box} {
    return [dict create [list [dict get $spec w] [dict get $spec l]] [dict create box $box]]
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
        foreach {-> device index nets} [regexp -all -inline -line {^X(\w+)_(\d+) (.*) \S+ w=\S+ l=\S+$} $text] {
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
    list [regexp -all -line "^XA_\\d+ OA INP TAIL VSS [dict get $facts nmos] [yg::draw::size $facts 2 1]\$" $text] \
        [regexp -all -line {^XB_\d+ OB INN TAIL VSS } $text] [regexp -all -line {^XT_\d+ TAIL VB VSS VSS } $text] \
        [regexp -line {^\.subckt yg_array_tail OA OB INP INN VB VSS$} $text]
} -result {2 2 4 1}

test frame-order {each channel holds the tracks of the row below under those of the row above} -body {
    set spec [yg::array::check [yg::mirror::spec [yg::mirror::check [list kit $kit name m type p ratio 1 units_in 2 w 8 l 4]]]]
    set frame [yg::array::frame $spec [one_unit $spec {0 0 400 1700}]]
    set tracks [dict get $frame tracks]
    set below [tcl::mathfunc::max {*}[lmap key [dict keys $tracks *@0.1] {dict get $tracks $key}]]
    set above [tcl::mathfunc::min {*}[lmap key [dict keys $tracks *@1.1] {dict get $tracks $key}]]
    list [expr {$below < $above}] [lsort [dict keys [dict get $frame joins]]] [llength [dict keys $tracks *@0.1]]
} -result {1 {IN MID_IN MID_OUT} 3}

# Return how far the band of a two-row spec lies above the highest track of the row below and below
# the lowest track of the row above, and the via1 half width, in internal units
proc band_clearance {spec} {
    set spec [yg::array::check $spec]
    set frame [yg::array::frame $spec [one_unit $spec {0 0 400 1700}]]
    set band [lindex [dict get $frame bands] 0]
    set tracks [dict get $frame tracks]
    set below [tcl::mathfunc::max {*}[lmap key [dict keys $tracks *@0.1] {dict get $tracks $key}]]
    set above [tcl::mathfunc::min {*}[lmap key [dict keys $tracks *@1.1] {dict get $tracks $key}]]
    return [list [expr {$band - $below}] [expr {$above - $band}] [dict get $frame cut]]
}

test frame-band-slot {a band with metal1 takes a slot of its own, with more tracks below or above, and one without sits mid-channel} -body {
    set two_rows {{orient n slots {DUM A B B A DUM}} {orient v slots {DUM T T T T DUM}}}
    set tail [with $tail_spec plan $two_rows]
    set mirror [yg::mirror::spec [yg::mirror::check {name m type p ratio 1 units_in 2 w 8 l 4}]]
    lmap name {sky130 sg13g2} {
        list [band_clearance [with $tail kit $name]] [band_clearance [with $mirror kit $name]]
    }
} -result {{{0 112 26} {112 0 26}} {{112 112 20} {112 112 20}}}

test frame-width-bound {an array of 999.98 um passes and one of 1000.01 um is refused} -body {
    # Width in internal units is 724 + 3 x for a unit x wide in a row of three slots, with no join
    set spec [yg::array::check [one_device $tail_spec {{orient n slots {DUM A DUM}}}]]
    yg::array::frame $spec [one_unit $spec {0 0 66424 100}]
    yg::array::frame $spec [one_unit $spec {0 0 66426 100}]
} -returnCodes error -result {parameter plan: the array would be 1000 by 6 um, over the bound of 1000 um a side}

test frame-height-bound {an array of 999.995 um passes in height and one of 1000.005 um is refused} -body {
    # Height in internal units is 1044 + y for a unit y high, with one track below and two above
    set spec [yg::array::check [one_device $tail_spec {{orient n slots {DUM A DUM}}}]]
    yg::array::frame $spec [one_unit $spec {0 0 100 198955}]
    yg::array::frame $spec [one_unit $spec {0 0 100 198957}]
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

# Return the tap rects of a ring of x1 by y1 um and bands at given heights, all in internal units
#
# Each band is {y_um contacts}, contacts a list of {x0_um x1_um}. The ring's sides carry contacts
# unless sides is 0, so that a band's ends can be measured to its own contacts.
proc ring_rects {x1 y1 bands {sides 1}} {
    set x [expr {round($x1 / 0.005)}]
    set y [expr {round($y1 / 0.005)}]
    set taps [list [list 0 0 $x 114] [list 0 [expr {$y - 114}] $x $y] [list 0 0 114 $y] [list [expr {$x - 114}] 0 $x $y]]
    set cuts [list [list 40 40 [expr {$x - 40}] 74] [list 40 [expr {$y - 74}] [expr {$x - 40}] [expr {$y - 40}]]]
    if {$sides} {
        lappend cuts [list 40 40 74 [expr {$y - 40}]] [list [expr {$x - 74}] 40 [expr {$x - 40}] [expr {$y - 40}]]
    }
    foreach band $bands {
        lassign $band band_y contacts
        set middle [expr {round($band_y / 0.005)}]
        lappend taps [list 0 [expr {$middle - 41}] $x [expr {$middle + 41}]]
        foreach contact $contacts {
            lassign $contact a0 a1
            lappend cuts [list [expr {round($a0 / 0.005)}] [expr {$middle - 17}] [expr {round($a1 / 0.005)}] [expr {$middle + 17}]]
        }
    }
    return [dict create psubdiff $taps psubdiffcont $cuts]
}

# Return the band gaps of a ring and whether they are tied
proc ring_gaps {args} {
    set gaps [band_gaps [ring_rects {*}$args] psubdiff psubdiffcont]
    return [list $gaps [bands_tied $gaps]]
}

test band-gaps-limits {contacts 12 um apart with ends 6 um out pass, and 12.005 or 6.005 at either end fail} -body {
    list [ring_gaps 24.34 10 {{5 {{6 6.17} {18.17 18.34}}}} 0] \
        [ring_gaps 24.345 10 {{5 {{6 6.17} {18.175 18.345}}}} 0] \
        [ring_gaps 24.345 10 {{5 {{6.005 6.175} {18.175 18.345}}}} 0] \
        [ring_gaps 24.345 10 {{5 {{6 6.17} {18.17 18.34}}}} 0]
} -result {{{{5.000 12.000 6.000}} 1} {{{5.000 12.005 6.000}} 0} {{{5.000 12.000 6.005}} 0} {{{5.000 12.000 6.005}} 0}}

test band-gaps-order {the widest gap and the farther end are picked in either order} -body {
    list [ring_gaps 20 10 {{5 {{2 2.2} {5.2 5.4} {14.4 14.6}}}} 0] \
        [ring_gaps 20 10 {{5 {{5.4 5.6} {14.6 14.8} {17.8 18}}}} 0]
} -result {{{{5.000 9.000 5.400}} 1} {{{5.000 9.000 5.400}} 1}}

test band-gaps-several {every band is measured, the ring's sides count as contacts, and the ring is no band} -body {
    ring_gaps 40 30 {{10 {{20 20.17}}} {20 {{10 10.17} {25 25.17}}}}
} -result {{{10.000 19.630 0.200} {20.000 14.830 0.200}} 0}

test band-gaps-bare {a band without contact, in a ring without side contacts, has gaps as wide as itself} -body {
    ring_gaps 30 10 {{5 {}}} 0
} -result {{{5.000 30.000 30.000}} 0}

test band-gaps-missing {no tap layer, or taps that hold no ring, are refused, and a ring alone has no band} -body {
    list [catch {band_gaps {metal1 {{0 0 10 10}}} psubdiff psubdiffcont} message] $message \
        [catch {band_gaps {psubdiff {{0 0 100 10}}} psubdiff psubdiffcont} message] $message \
        [ring_gaps 20 10 {}]
} -result {1 {no tap layer among psubdiff psubdiffcont} 1 {the tap layers hold no ring} {{} 1}}

test bands-tied-garbled {a garbled band is refused} -body {
    bands_tied {{5.000 twelve 0.200}}
} -returnCodes error -result {'5.000 twelve 0.200' is no band of y, widest gap and end gap}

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

# The tail with its tail source T at a size of its own, longer than the pair's units
set sized_spec [dict merge $tail_spec {name yg_array_sized sizes {T {w 1 l 4}}}]

# Return the size of every device line of a netlist as {device w l}, lengths in um
proc line_sizes {text} {
    set result {}
    foreach {-> device w l} [regexp -all -inline -line {^X(\w+)_\d+ .* w=(\S+) l=(\S+)$} $text] {
        set row [list $device [length_um $w] [length_um $l]]
        if {$row ni $result} {
            lappend result $row
        }
    }
    return [lsort $result]
}

test sizes-netlist {each device is written at its own size, and a device without one at the spec's} -body {
    line_sizes [yg::array::netlist [yg::array::check $sized_spec]]
} -result {{A 2 1} {B 2 1} {T 1 4}}

test sizes-netlist-unit {a size of its own is written in the kit's length unit} -body {
    set text [yg::array::netlist [yg::array::check $sized_spec]]
    list [regexp -all -line "^XT_\\d+ TAIL VB VSS VSS [dict get $facts nmos] [yg::draw::size $facts 1 4]\$" $text] \
        [regexp -all -line "^XA_\\d+ .* [yg::draw::size $facts 2 1]\$" $text]
} -result {4 2}

test sizes-same {an entry of the spec's own lengths, spelled apart, is the spec's size and changes nothing} -body {
    set spec [yg::array::check [dict merge $tail_spec {sizes {T {w 2.0 l 1.00}}}]]
    list [dict get $spec device_size T] [lsort -unique [dict get $spec row_size]] \
        [expr {[yg::array::netlist $spec] eq [yg::array::netlist [yg::array::check $tail_spec]]}]
} -result {{2 1} {{2 1}} 1}

test sizes-spelling {two entries of equal lengths spelled apart share the spelling met first} -body {
    set spec [yg::array::check [dict merge $tail_spec {sizes {A {w 1.5 l 3} B {w 1.50 l 3.0}}}]]
    list [dict get $spec device_size A] [dict get $spec device_size B] [lindex [dict get $spec row_size] 1]
} -result {{1.5 3} {1.5 3} {1.5 3}}

test sizes-rows {a row of dummies alone takes the size of the nearest row with devices} -body {
    dict get [yg::array::check $sized_spec] row_size
} -result {{2 1} {2 1} {1 4} {1 4}}

test sizes-rows-tie {a row of dummies alone halfway between two sizes takes the lower row's, in either order} -body {
    set plan [list {orient n slots {DUM A B B A DUM}} {orient n slots {DUM DUM DUM DUM DUM DUM}} \
        {orient v slots {DUM T T T T DUM}}]
    set spec [dict create w 2 l 1 plan $plan device_size {A {2 1} B {2 1} T {1 4}}]
    list [yg::array::row_sizes $spec] [yg::array::row_sizes [dict set spec plan [lreverse $plan]]]
} -result {{{2 1} {2 1} {1 4}} {{1 4} {1 4} {2 1}}}

test sizes-mixed-row {a row of devices of two sizes is refused, naming the row, in either order} -body {
    lmap sizes {{A {w 1 l 4}} {B {w 1 l 4}}} {
        lindex [refused [dict merge $tail_spec [list sizes $sizes]]] 1
    }
} -result {{parameter plan: row 1 mixes sizes, A at w 1 l 4 and B at w 2 l 1 um} {parameter plan: row 1 mixes sizes, A at w 2 l 1 and B at w 1 l 4 um}}

test sizes-refused {a garbled, unknown, off-grid or out-of-range size is refused, naming sizes, and writes nothing} -body {
    set wmin [dict get $facts mos_wmin]
    set lmin [dict get $facts mos_lmin]
    set lmax [dict get $facts mos_lmax]
    set bad [list {T {w 1 l}} {X {w 1 l 4}} {T {w 1}} {T {w 1 l 4 m 2}} {T {w 1.002 l 4}} \
        [list T [list w [expr {$wmin - 0.005}] l 4]] [list T [list w 1 l [expr {$lmin - 0.005}]]] \
        [list T [list w 1 l [expr {$lmax + 0.005}]]] {T {w wide l 4}}]
    lmap sizes $bad {
        lassign [refused [dict merge $tail_spec [list sizes $sizes]]] rc message files
        list $rc [regexp {^parameter sizes( \(T [wl]\))?: } $message] $files
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test sizes-limits {a size at the kit's minimum width and length and at its maximum length passes} -body {
    set wmin [dict get $facts mos_wmin]
    set lmin [dict get $facts mos_lmin]
    set lmax [dict get $facts mos_lmax]
    lmap size [list [list w $wmin l $lmin] [list w $wmin l $lmax]] {
        dict get [yg::array::check [dict merge $tail_spec [list sizes [list T $size]]]] device_size T
    }
} -result [list [list [dict get $facts mos_wmin] [dict get $facts mos_lmin]] \
    [list [dict get $facts mos_wmin] [dict get $facts mos_lmax]]]

test sizes-mim {sizes of their own are refused for a capacitor array} -body {
    set spec [lindex [specs] 2]
    yg::array::check [dict merge $spec {sizes {C1 {w 5 l 5}}}]
} -returnCodes error -result {parameter sizes: sizes of their own are drawn for MOS devices only, not for type mim}

test frame-sizes {the columns take the widest unit's pitch, and a narrower unit sits in the middle of its column} -body {
    set spec [yg::array::check $sized_spec]
    set units [dict create {2 1} {box {0 0 400 1700}} {1 4} {box {-100 0 700 300}}]
    set frame [yg::array::frame $spec $units]
    set wide [yg::array::frame $spec [dict create {2 1} {box {0 0 400 1700}} {1 4} {box {0 0 400 300}}]]
    list [dict get $frame pitch] [dict get $frame offsets] [dict get $wide pitch] [dict get $wide offsets] \
        [expr {[lindex [dict get $frame centers] 3] - [lindex [dict get $frame centers] 2]
            < [lindex [dict get $frame centers] 1] - [lindex [dict get $frame centers] 0]}]
} -result {868 {{2 1} 100 {1 4} 0} 468 {{2 1} 0 {1 4} 0} 1}

test frame-sizes-order {the widest unit sets the pitch whichever row it is drawn in} -body {
    set spec [yg::array::check $sized_spec]
    lmap units [list [dict create {2 1} {box {0 0 800 1700}} {1 4} {box {0 0 400 300}}] \
            [dict create {2 1} {box {0 0 400 1700}} {1 4} {box {0 0 800 300}}]] {
        dict get [yg::array::frame $spec $units] pitch
    }
} -result {868 868}

# Draw the tail array, and in the same run a row of 48 units that is over the bound: 20 um long on
# SKY130, and on SG13G2, whose longest unit of 10 um keeps the row under 1000 um, also 1000 um wide
set drawn [makeDirectory drawn]
set scratch [makeDirectory scratch]
set env(TMPDIR) $scratch
set long [one_device $tail_spec [plan_of [list DUM {*}[lrepeat 46 A] DUM]]]
set long [dict merge $long {name yg_array_long} [dict get {sky130 {l 20} sg13g2 {l 10 w 1000}} $kit]]
set sized_earlier [dict merge $sized_spec {sizes {T {w 1 l 3}}}]
lassign [draw_cells $drawn [list yg::array::mos $tail_spec yg::array::mos $long yg::array::mos $sized_earlier \
    yg::array::mos $sized_spec] {drc extract}] rc drawlog
unset env(TMPDIR)
puts "array.test: Magic drew the tail arrays and refused the long row (status $rc)"

test layout-refused-long {the long row is refused after its unit cell is drawn, and leaves no file} -body {
    list $rc [regexp -line {^draw: yg_array_long refused parameter plan: the array would be (\d+) by (\d+) um} $drawlog \
        -> width height] [expr {max($width, $height) > 1000}] [glob -nocomplain -directory $drawn -tails */yg_array_long*] \
        [glob -nocomplain -directory $scratch *]
} -result {1 1 1 {} {}}

test layout-drc {the tail array is clean under Magic's full rules} -body {
    reported $drawlog yg_array_tail drc
} -result 0

test layout-devices {the extracted tail array holds the written devices on the written nets, and dummies on VSS} -body {
    set extracted [device_rows [read_text [file join $drawn yg_array_tail.extracted.spice]]]
    set written [device_rows [read_text [file join $drawn spice yg_array_tail.spice]]]
    set dummy [list [dict get $facts nmos] {VSS VSS} VSS VSS 2 1]
    list [expr {[lsearch -all -inline -not -exact $extracted $dummy] eq $written}] \
        [llength [lsearch -all -exact $extracted $dummy]] [llength $written]
} -result {1 16 8}

test layout-bands {each of the tail array's three inner tap bands has contacts at most 12 um apart} -body {
    set gaps [band_gaps [yg::draw::read_rects [file join $drawn mag yg_array_tail.mag]] \
        [list [dict get $facts layer_ptap]] [list [dict get $facts layer_ptapc]]]
    list [llength $gaps] [bands_tied $gaps]
} -result {3 1}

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

test layout-sized-drc {the tail array with T at a size of its own is clean under Magic's full rules} -body {
    reported $drawlog yg_array_sized drc
} -result 0

test layout-sized-devices {the extracted sized tail holds the written devices, and dummies at the size of their rows} -body {
    set extracted [device_rows [read_text [file join $drawn yg_array_sized.extracted.spice]]]
    set written [device_rows [read_text [file join $drawn spice yg_array_sized.spice]]]
    set model [dict get $facts nmos]
    set dummies [list [list $model {VSS VSS} VSS VSS 2 1] [list $model {VSS VSS} VSS VSS 1 4]]
    set devices [lsearch -all -inline -not -regexp $extracted "^[list $model] \{VSS VSS\} VSS VSS "]
    list [expr {$devices eq $written}] [lmap dummy $dummies {llength [lsearch -all -exact $extracted $dummy]}] \
        [llength $written] [llength $extracted]
} -result {1 {8 8} 8 24}

test layout-sized-cells {the sized tail writes a unit and a dummy cell of each size, and none of an earlier size} -body {
    lsort [glob -nocomplain -directory [file join $drawn mag] -tails yg_array_sized*.mag]
} -result {yg_array_sized.mag yg_array_sized_dummy.mag yg_array_sized_dummy_w1_l4.mag yg_array_sized_unit.mag yg_array_sized_unit_w1_l4.mag}

test layout-sized-bands {each of the sized tail's three inner tap bands has contacts at most 12 um apart} -body {
    set gaps [band_gaps [yg::draw::read_rects [file join $drawn mag yg_array_sized.mag]] \
        [list [dict get $facts layer_ptap]] [list [dict get $facts layer_ptapc]]]
    list [llength $gaps] [bands_tied $gaps]
} -result {3 1}

test layout-sized-centroid {in the written sized tail A and B share one centroid, and T's centroid is on their axis} -body {
    set placed [placements [file join $drawn mag yg_array_sized.mag]]
    lassign [mean_of $placed A] xa ya na
    lassign [mean_of $placed B] xb yb nb
    lassign [mean_of $placed T] xt yt nt
    list [expr {abs($xa - $xb) < 1e-6 && abs($ya - $yb) < 1e-6}] [expr {abs($xt - $xa) <= 1}] $na $nb $nt
} -result {1 1 2 2 4}

removeDirectory scratch
removeDirectory drawn
cleanupTests
