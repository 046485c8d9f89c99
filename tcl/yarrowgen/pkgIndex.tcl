# yarrowgen package index

package ifneeded yarrowgen 0.1 [list apply {{dir} {
    source [file join $dir kit.tcl]
    source [file join $dir draw.tcl]
    foreach path [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $path] ni {pkgIndex.tcl kit.tcl draw.tcl}} {
            source $path
        }
    }
    package provide yarrowgen 0.1
}} $dir]
