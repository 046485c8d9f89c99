# yarrowgen package index

package ifneeded yarrowgen 0.1 [list apply {{dir} {
    source [file join $dir kit.tcl]
    source [file join $dir pair.tcl]
    package provide yarrowgen 0.1
}} $dir]
