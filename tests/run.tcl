# Own test runner
#
# tcltest exits 0 when a case fails, so each file runs in its own tclsh and its summary line is read
# here. A file that prints no summary, exits non-zero, skips a case or holds no case counts as failed.
# Every file runs once on each kit (YG_KITS narrows the list while you work), with YG_KIT set, and
# YG_JOBS files run at once, each with a scratch folder of its own. A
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
# Run every file on every kit, YG_JOBS at a time, each in a tclsh and a scratch folder of its own
set jobs 1
if {[info exists env(YG_JOBS)] && [string is integer -strict $env(YG_JOBS)] && $env(YG_JOBS) > 0} {
    set jobs $env(YG_JOBS)
}
set queue {}
foreach path $files {
    foreach kit $kits {
        lappend queue [list $path $kit]
    }
}
set results [dict create]
set running 0

# Start one file on one kit, its output collected by a file event
proc start {path kit} {
    global running env
    set env(YG_KIT) $kit
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        yg_test_[pid]_[file rootname [file tail $path]]_$kit]
    file delete -force $scratch
    file mkdir $scratch
    set channel [open |[list [info nameofexecutable] $path -verbose bpe -tmpdir $scratch 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $path $kit $scratch]
    set ::collected($channel) ""
    incr running
    puts "run.tcl: started [file tail $path] on $kit"
    flush stdout
}

# Collect output, and on its end the exit status
proc collect {channel path kit scratch} {
    global running results
    append ::collected($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    file delete -force $scratch
    dict set results [list $path $kit] [list $status $::collected($channel)]
    unset ::collected($channel)
    incr running -1
}

while {[llength $queue] > 0 || $running > 0} {
    while {$running < $jobs && [llength $queue] > 0} {
        start {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

foreach path $files {
    foreach kit $kits {
        set name "[file tail $path] on $kit"
        puts "== $name"
        lassign [dict get $results [list $path $kit]] status output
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
