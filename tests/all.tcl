package require tcltest

set here [file dirname [file normalize [info script]]]

# Cases listed in known_misses fail today and stay in as listed misses:
# they are run and printed, and only an unlisted failure fails the suite.
set misses {}
set list_path [file join $here known_misses]
if {[file exists $list_path]} {
    set channel [open $list_path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set listed 0
set unlisted {}
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file -verbose pe 2>@1]
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            incr passed
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            incr failed
            if {$name in $misses} {
                incr listed
                puts "listed miss: $name"
            } else {
                lappend unlisted $name
            }
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p skipped f]} {
        puts $output
        puts "[file tail $file]: no tcltest summary, so the file did not run to its end"
        lappend unlisted [file tail $file]
    } elseif {$skipped > 0} {
        puts "[file tail $file]: $skipped skipped"
        lappend unlisted [file tail $file]
    }
}

foreach name $unlisted {
    puts "FAILED: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
