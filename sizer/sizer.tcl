#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require sizer

proc usage {} {
    puts stderr "usage: tclsh sizer/sizer.tcl netlist SIZES OUT"
    puts stderr "       tclsh sizer/sizer.tcl tables ?-kit KIT? ?-jobs N? OUT"
    puts stderr "       tclsh sizer/sizer.tcl estimate ?-kit KIT? ?-wire FF? ?-budgets MA_LIST? TABLES"
    puts stderr "       tclsh sizer/sizer.tcl wiring EXTRACTED_NETLIST"
    exit 2
}

proc run {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "sizer: $message"
        exit 1
    }
}

lassign $argv command
switch -- $command {
    netlist {
        if {[llength $argv] != 3} usage
        lassign $argv -> sizes_path out_path
        run {::sizer::netlist::write_core $sizes_path $out_path}
        puts "sizer: wrote $out_path"
    }
    tables {
        set words [lrange $argv 1 end]
        if {[llength $words] % 2 != 1} usage
        set out_path [lindex $words end]
        set options [lrange $words 0 end-1]
        dict for {key value} $options {
            if {$key ni {-kit -jobs}} usage
        }
        set started [clock milliseconds]
        run {::sizer::tables::build {*}$options -out $out_path}
        puts [format "sizer: wrote the device tables in %s in %.1f s" $out_path \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    estimate {
        set words [lrange $argv 1 end]
        if {[llength $words] % 2 != 1} usage
        set folder [lindex $words end]
        run {puts [::sizer::estimate::report $folder {*}[lrange $words 0 end-1]]}
    }
    wiring {
        if {[llength $argv] != 2} usage
        run {puts [::sizer::wiring::report [lindex $argv 1]]}
    }
    default usage
}
