#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require sizer

proc usage {} {
    puts stderr "usage: tclsh sizer/sizer.tcl netlist ?-cell dcamp_core|dcamp_bias? SIZES OUT"
    puts stderr "       tclsh sizer/sizer.tcl tables ?-kit KIT? ?-jobs N? OUT"
    puts stderr "       tclsh sizer/sizer.tcl estimate ?-kit KIT? ?-wire FF? ?-budgets MA_LIST? TABLES"
    puts stderr "       tclsh sizer/sizer.tcl wiring EXTRACTED_NETLIST"
    puts stderr "       tclsh sizer/sizer.tcl prediction TABLES SIZES WIRING_FIT SIGNOFF_VALUES"
    puts stderr "       tclsh sizer/sizer.tcl wiring-fit ?-like SIZES? OUT SIZES EXTRACTED_NETLIST ?SIZES EXTRACTED_NETLIST ...?"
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
        set cell dcamp_core
        set words [lrange $argv 1 end]
        if {[lindex $words 0] eq "-cell"} {
            set cell [lindex $words 1]
            set words [lrange $words 2 end]
        }
        if {[llength $words] != 2} usage
        lassign $words sizes_path out_path
        run {::sizer::netlist::write $cell $sizes_path $out_path}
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
    wiring-fit {
        set words [lrange $argv 1 end]
        set design ""
        if {[lindex $words 0] eq "-like"} {
            set design [lindex $words 1]
            set words [lrange $words 2 end]
        }
        if {[llength $words] < 1 || [llength $words] % 2 != 1} usage
        set out_path [lindex $words 0]
        run {
            set points {}
            foreach {sizes_path netlist_path} [lrange $words 1 end] {
                if {$design ne ""} {
                    ::sizer::wiring::same_design $sizes_path $design
                }
                lappend points [::sizer::wiring::point $sizes_path $netlist_path]
            }
            lassign [::sizer::wiring::fit_file $out_path $points] report outside
            puts $report
            if {$outside} {
                error "the wiring fit is outside its tolerance, so $out_path is not written"
            }
        }
        puts "sizer: wrote $out_path"
    }
    prediction {
        if {[llength $argv] != 5} usage
        lassign $argv -> tables sizes_path fit_path values_path
        run {
            set sizes [::sizer::sizes::load $sizes_path]
            set wiring [::sizer::model::fitted_wiring $fit_path $sizes]
            set extracted [::sizer::model::signoff_values $values_path core_gain_1g9]
            set schematic [::sizer::model::schematic_gains signoff/dcamp.toml \
                $::sizer::estimate::spec_corners]
            lassign [::sizer::model::compare $tables $sizes $wiring $schematic $extracted] text failures
        }
        puts "Gain at 1.9 GHz (dB): model, core_ac on the schematic and after extraction"
        puts $text
        puts "The loops' load is left out, as core_ac has none."
        if {[llength $failures] > 0} {
            puts stderr "sizer: the prediction misses by more than 1.5 dB:\n[join $failures \n]"
            exit 1
        }
        puts "sizer: the model is within 1.5 dB of core_ac at every corner, on the schematic and extracted"
    }
    default usage
}
