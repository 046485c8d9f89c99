# Own test runner
#
# tcltest exits 0 when a case fails, so each file runs in its own tclsh and its summary line is read
# here. A file that prints no summary, exits non-zero, skips a case or holds no case counts as failed.
# Every file runs once on each kit (YG_KITS narrows the list while you work), with YG_KIT set. A
# failing case listed as yarrowgen:miss:test.FILE.CASE in signoff/pending (FILE without .test) is
# a known miss and is only reported; a listed miss that passes again on every kit fails, so that its
# row gets dropped. Rows yarrowgen:miss:sizing.KIT.CHECK belong to the sizing script.

set here [file dirname [file normalize [info script]]]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {[llength $files] == 0} {
    puts stderr "run.tcl: no test file matches $pattern"
    exit 1
}

# Read the listed misses
set misses {}
set pending [file join $here .. signoff pending]
if {![file readable $pending]} {
    puts stderr "run.tcl: $pending is missing"
    exit 1
}
set channel [open $pending]
set foreign {}
foreach row [split [read $channel] \n] {
    if {[regexp {^yarrowgen:miss:test\.(\S+)} $row -> case]} {
        lappend misses $case
    } elseif {[regexp {^yarrowgen:miss:(\S+)} $row -> name] && ![string match sizing.* $name]} {
        lappend foreign $name
    }
}
close $channel

set passed 0
set failed [llength $foreign]
set missed 0
set broken {}
set seen {}
set outputs [dict create]
set kits {sky130 sg13g2}
if {[info exists env(YG_KITS)]} {
    set kits $env(YG_KITS)
}
foreach kit $kits {
    if {$kit ni {sky130 sg13g2}} {
        puts stderr "run.tcl: YG_KITS names '$kit', which is no kit of this project"
        exit 1
    }
}
foreach path $files {
    foreach kit $kits {
        set name "[file tail $path] on $kit"
        puts "== $name"
        flush stdout

        # Run the file on the kit and keep its output
        set env(YG_KIT) $kit
        set status [catch {exec [info nameofexecutable] $path -verbose bpe 2>@1} output options]
        puts $output
        set summary [regexp -line -- {^[^:]+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]

        # Sort failed cases into listed misses and failures
        set listed 0
        set stem [file rootname [file tail $path]]
        dict append outputs $stem $output \n
        foreach {-> case} [regexp -all -inline -line -- {^==== (\S+) FAILED} $output] {
            if {"$stem.$case" in $misses} {
                incr listed
                lappend seen $stem.$case
                puts "run.tcl: $stem.$case fails on $kit and is listed as a miss"
            }
        }

        # Judge the file
        if {!$summary} {
            lappend broken "$name: no tcltest summary"
            incr failed
            continue
        }
        incr passed $pass
        incr missed $listed
        incr failed [expr {$fail - $listed + $skip}]
        if {$status != 0 && $fail == 0} {
            lappend broken "$name: exited non-zero"
            incr failed
        } elseif {$total == 0} {
            lappend broken "$name: holds no case"
            incr failed
        } elseif {$skip > 0} {
            lappend broken "$name: $skip cases skipped"
        }
    }
}

# Fail a listed miss that ran and passed on every kit
foreach miss $misses {
    if {![regexp {^([^.]+)\.(.+)$} $miss -> stem case]} {
        lappend broken "yarrowgen:miss:test.$miss names no test file and case as test.FILE.CASE"
        incr failed
        continue
    }
    if {$miss ni $seen && [dict exists $outputs $stem] && \
            [regexp -line -- "^\\+\\+\\+\\+ [string map {. \\.} $case] PASSED" [dict get $outputs $stem]]} {
        lappend broken "$miss passes now: drop yarrowgen:miss:test.$miss from signoff/pending"
        incr failed
    }
}

foreach name $foreign {
    lappend broken "yarrowgen:miss:$name is neither a test miss (test.FILE.CASE) nor a sizing miss (sizing.KIT.CHECK)"
}
foreach line $broken {
    puts "run.tcl: $line"
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
