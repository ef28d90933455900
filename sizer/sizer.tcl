#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require sizer

proc usage {} {
    puts stderr "usage: tclsh sizer/sizer.tcl netlist SIZES OUT"
    exit 2
}

lassign $argv command
switch -- $command {
    netlist {
        if {[llength $argv] != 3} usage
        lassign $argv -> sizes_path out_path
        if {[catch {::sizer::netlist::write_core $sizes_path $out_path} message]} {
            puts stderr "sizer: $message"
            exit 1
        }
        puts "sizer: wrote $out_path"
    }
    default usage
}
