#!/usr/bin/env tclsh
lappend auto_path [file dirname [file normalize [info script]]]
package require sizer

proc usage {} {
    puts stderr "usage: tclsh sizer/sizer.tcl netlist ?-cell dcamp_core|dcamp_bias|dcamp|dcamp_probe? SIZES OUT"
    puts stderr "       tclsh sizer/sizer.tcl tables ?-kit KIT? ?-jobs N? OUT"
    puts stderr "       tclsh sizer/sizer.tcl estimate ?-kit KIT? ?-wire FF? ?-budgets MA_LIST? TABLES"
    puts stderr "       tclsh sizer/sizer.tcl wiring EXTRACTED_NETLIST"
    puts stderr "       tclsh sizer/sizer.tcl prediction TABLES SIZES WIRING_FIT SIGNOFF_VALUES"
    puts stderr "       tclsh sizer/sizer.tcl spread ?-check OUT? SIZES TABLES"
    puts stderr "       tclsh sizer/sizer.tcl size -guard GUARD ?-loops LOOPS? TABLES WIRING_FIT OUT"
    puts stderr "       tclsh sizer/sizer.tcl guard-netlists SIZES FOLDER"
    puts stderr "       tclsh sizer/sizer.tcl guard ?-samples N? TABLES SIZES FOLDER OUT"
    puts stderr "       tclsh sizer/sizer.tcl fixed-point ?-samples N? ?-jobs N?"
    puts stderr "       tclsh sizer/sizer.tcl bias SIZES FOLDER"
    puts stderr "       tclsh sizer/sizer.tcl currents ?-jobs N? SIZES NETLISTS FOLDER"
    puts stderr "       tclsh sizer/sizer.tcl unlimited TABLES"
    puts stderr "       tclsh sizer/sizer.tcl perturb ?-extracted? ?-jobs N? TABLES WIRING_FIT ?SIZES?"
    puts stderr "       tclsh sizer/sizer.tcl bench-optimiser ?-jobs N? TABLES ?SIZES?"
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
            set corners $::sizer::estimate::spec_corners
            set extracted [::sizer::model::extracted_gains $values_path $corners]

            # The sign-off run holds the block after extraction only, so its
            # schematic gains come from signoff sim
            set schematic [dict create \
                core [::sizer::model::schematic_gains signoff/dcamp.toml $corners core_ac] \
                block [::sizer::model::schematic_gains signoff/dcamp.toml $corners ac]]
            lassign [::sizer::model::prediction $tables $sizes $wiring $schematic $extracted] report failures
        }
        puts $report
        if {[llength $failures] > 0} {
            puts stderr "sizer: the prediction misses by more than 1.5 dB:\n[join $failures \n]"
            exit 1
        }
        puts "sizer: the model is within 1.5 dB of core_ac at every corner, on the schematic and extracted, and of the block on the schematic and extracted"
    }
    size {
        set words [lrange $argv 1 end]
        set loops {}
        set guard_path ""
        while {[string match -* [lindex $words 0]]} {
            set words [lassign $words key value]
            switch -- $key {
                -loops {run {set loops [::sizer::sizes::load_loops $value]}}
                -guard {set guard_path $value}
                default usage
            }
        }
        if {[llength $words] != 3 || $guard_path eq ""} usage
        lassign $words tables fit_path out_path
        set started [clock milliseconds]
        run {
            set guard [::sizer::guard::load $guard_path]
            set fit [::sizer::wiring::read_fit $fit_path]
            set outcome [::sizer::optimise::size $tables $fit $guard $loops $out_path]
        }
        dict with outcome {}
        puts "Guard file measured at [::sizer::guard::describe [dict get $guard point]], [dict get $guard samples] samples a count"
        puts [format "Guard band G at %d replica units %.2f dB: 3 sigma %.2f dB (%s), model error %.2f dB (%s)" \
            $units [dict get $outcome band] [expr {3 * [dict get $guard sigma_db_$units value]}] \
            [dict get $guard sigma_db_$units run] [dict get $guard model_error_db value] [dict get $guard model_error_db run]]
        foreach line $rounds {
            puts $line
        }
        puts "Replica units against the spread, each with its measured sigma of the gain; another count than the guard file's replaces it only with its sigma two standard errors up:"
        foreach line $units_table {
            puts $line
        }
        puts "Best worst-corner gain at the limit, by length:"
        dict for {length gain} [dict get $result leaders] {
            if {$gain eq "none"} {
                puts [format "  L %-5s no candidate inside the tables and bounds" $length]
            } else {
                puts [format "  L %-5s %6.2f dB" $length $gain]
            }
        }
        if {$spread ne ""} {
            puts [format "Budget cap at the design's scales: %.3f mA of stage current, from its spread" \
                [dict get $spread cap_ma]]
        }
        if {![dict get $result met]} {
            puts stderr [format "sizer: no budget up to the cap reaches %.2f dB; the best falls %.2f dB short" \
                [dict get $result goal] [dict get $result shortfall]]
            if {$design eq ""} {
                exit 1
            }
            puts "Designing for the most worst-corner gain at the cap."
        }
        dict with design {
            puts [format "Design: %.3f mA, N %s, L %g um, Vov at tt %.3f V, %.2f uA/um, neutralisers %s, MIM %.4f fF a unit" \
                $current_ma $scales $length $vov $density $neutrals $cap_ff]
            puts -nonewline "Gain with wiring and loops (dB):"
            dict for {corner gain} $gains {
                puts -nonewline [format " %s %.2f" $corner $gain]
            }
            puts ""
        }
        puts "Margins, the least bound the design:"
        foreach margin [lsort -real -index 1 [::sizer::optimise::margins $tables $design [dict get $result goal]]] {
            lassign $margin name value unit
            puts [format "  %-46s %8.3f %s" $name $value $unit]
        }
        if {$sizing ne ""} {
            puts [::sizer::bias::report [dict get $sizing bias_cell]]
            puts [::sizer::loops::report $sizing]
            puts [::sizer::loops::corner_table $sizing]
        } else {
            puts "Loops and bias carried from the loops file, not sized."
        }
        puts [format "sizer: wrote %s in %.1f s" $out_path [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    guard-netlists {
        if {[llength $argv] != 3} usage
        lassign $argv -> sizes_path folder
        run {::sizer::guard::variants $sizes_path $folder}
        puts "sizer: wrote the netlists of [llength $::sizer::guard::units] replica counts under $folder"
    }
    guard {
        set words [lrange $argv 1 end]
        set samples $::sizer::guard::samples
        if {[lindex $words 0] eq "-samples"} {
            set words [lassign $words -> samples]
        }
        if {[llength $words] != 4} usage
        if {![regexp {^[0-9]+$} $samples] || $samples < 2} {
            puts stderr "sizer: -samples takes a whole count of 2 or more, got '$samples'"
            exit 1
        }
        lassign $words tables sizes_path folder out_path
        run {
            set sizes [::sizer::sizes::load $sizes_path]
            set point [::sizer::guard::point_of $sizes]
            set sigmas {}
            set lines {}
            foreach count $::sizer::guard::units {
                set gains [::sizer::guard::sample_gains [file join $folder sigma_$count] \
                    $::sizer::guard::sigma_corner $samples]
                dict set sigmas $count [::sizer::guard::sigma $gains]
                lappend lines [format "  %d replica units: sigma %.3f dB over %d samples at %s" $count \
                    [dict get $sigmas $count] [llength $gains] $::sizer::guard::sigma_corner]
            }
            set values [file join $folder block spec values.csv]
            set block [::sizer::guard::block_gains $values]
            lassign [::sizer::model::compare_block $tables $sizes $block] comparison - model
            lassign [::sizer::guard::model_error $model $block] error worst_corner
            ::sizer::guard::write $out_path $point $samples $sigmas \
                [format "make guard: gain_1g9_db of ac over %d samples at %s on the schematic, %%d replica units (%s)" \
                    $samples $::sizer::guard::sigma_corner [file join $folder sigma_%d]] \
                $error [format "make guard: model with the loops' term against ac on the schematic, largest at %s (%s)" \
                    $worst_corner $values]
        }
        puts "Gain at 1.9 GHz (dB): model with the loops' term and no wiring, against ac on the schematic"
        puts $comparison
        puts [join $lines \n]
        puts [format "model error %.3f dB at %s" $error $worst_corner]
        puts "sizer: wrote $out_path, measured at [::sizer::guard::describe $point]"
    }
    fixed-point {
        set words [lrange $argv 1 end]
        if {[llength $words] % 2} usage
        set settings [list GUARD_SAMPLES=$::sizer::guard::samples]
        foreach {key value} $words {
            switch -- $key {
                -samples {lappend settings GUARD_SAMPLES=$value}
                -jobs {lappend settings SIM_JOBS=$value}
                default usage
            }
        }

        # One pass: the guard band at the committed sizes, then make size
        # from it. The guard file must be the one that make size reads.
        proc pass {settings number} {
            puts "=== fixed point, pass $number"
            foreach step [list [list guard {*}$settings GUARD_DIR=build/guard GUARD_FILE=design/dcamp.guard] size] {
                if {[catch {exec make {*}$step >@ stdout 2>@ stderr}]} {
                    error "make [lindex $step 0] failed in pass $number"
                }
            }
            set sizes [::sizer::sizes::load build/size/dcamp.sizes]
            set guard [::sizer::guard::load design/dcamp.guard]
            lassign [::sizer::guard::currents $sizes] stage_ma total_ma
            set point [::sizer::guard::point_of $sizes]
            return [dict create point $point stage_ma $stage_ma total_ma $total_ma \
                band [::sizer::guard::band $guard [dict get $point replica_units]]]
        }
        # The pass's sizes are copied as they are, because make update-size
        # would run make size once more through the wiring target
        proc adopt {pass} {
            file copy -force build/size/dcamp.sizes design/dcamp.sizes
            if {[catch {exec make update-netlist >@ stdout 2>@ stderr}]} {
                error "make update-netlist failed"
            }
        }
        run {
            set start [::sizer::guard::point_of [::sizer::sizes::load design/dcamp.sizes]]
            lassign [::sizer::guard::fixed_point $start [list ::pass $settings] ::adopt] passes text
        }
        puts $text
        puts "sizer: the same point after [llength $passes] passes, [::sizer::guard::describe [dict get [lindex $passes end] point]]"
    }
    spread {
        set words [lrange $argv 1 end]
        set out ""
        if {[lindex $words 0] eq "-check"} {
            set words [lassign $words -> out]
        }
        if {[llength $words] != 2} usage
        lassign $words sizes_path tables
        if {$out eq ""} {
            run {puts [::sizer::spread::report $sizes_path $tables]}
        } else {
            run {lassign [::sizer::spread::check $sizes_path $tables $out] text passed}
            puts $text
            if {!$passed} {
                exit 1
            }
        }
    }
    bias {
        if {[llength $argv] != 3} usage
        lassign $argv -> sizes_path folder
        run {
            set sizes [::sizer::sizes::load $sizes_path]
            puts [::sizer::bias::report [::sizer::bias::size [dict remove $sizes bias] $folder]]
        }
    }
    currents {
        set words [lrange $argv 1 end]
        set jobs 0
        if {[lindex $words 0] eq "-jobs"} {
            set words [lassign $words -> jobs]
        }
        if {[llength $words] != 3} usage
        lassign $words sizes_path netlists folder
        run {
            set sizes [::sizer::sizes::load $sizes_path]
            set currents [::sizer::bias::block_currents $sizes $netlists [::sizer::estimate::judged_corners] $folder $jobs]
            puts [::sizer::bias::currents_table $currents]
            puts [::sizer::bias::hand_table $sizes $currents]
            set misses [::sizer::bias::current_misses [dict map {corner entry} $currents {dict get $entry errors}] 2.0]
        }
        if {[llength $misses] > 0} {
            puts stderr "sizer: branches more than 2 % from the sizes:\n[join $misses \n]"
            exit 1
        }
        puts "sizer: the replica and every stage are within 2 % of the sizes at every corner and crossing"
    }
    unlimited {
        if {[llength $argv] < 2 || [llength $argv] > 3} usage
        run {puts [::sizer::unlimited::report {*}[lrange $argv 1 end]]}
    }
    perturb - bench-optimiser {
        run {::sizer::perturb::command $command [lrange $argv 1 end]}
    }
    default usage
}
