#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require sizer

namespace eval ::crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/crossings.toml
    variable corners {ss_cold ff_hot ss_bcs ff_wcs}

    # Run folder of each crossing, its bench and options
    variable runs {
        ac                {ac --schematic}
        dc                {dc --schematic}
        core_ac           {core_ac --schematic}
        core_ac_extracted {core_ac}
    }

    # Table lines: label, run, row of values.csv and the netlist it must be on
    variable columns {
        {gain_1g9_db                  ac                gain_1g9       schematic}
        {gain_10k_db                  ac                gain_10k       schematic}
        {idd_ma                       dc                supply_current schematic}
        {vcm_err_mv                   dc                cm_error       schematic}
        {vos_mv                       dc                offset         schematic}
        {gate_low_v                   dc                gate_low       schematic}
        {gate_high_v                  dc                gate_high      schematic}
        {"core gain_1g9_db schematic" core_ac           core_gain_1g9  schematic}
        {"core gain_1g9_db extracted" core_ac_extracted core_gain_1g9  layout}
    }

    variable mc_figures {idd_ma vcm_err_mv vos_mv}

    # Rows of signoff's own mean and 3 sigma, held against ours
    variable mc_rows {idd_ma supply_current_mc vos_mv offset_3sigma}
}

proc ::crossings::fail {message} {
    return -code error -errorcode {CROSSINGS} $message
}

# READING
proc ::crossings::finite {text} {
    return [expr {[string is double -strict $text] && ![catch {expr {abs($text) < Inf}} small] && $small}]
}

# The one value of a row at a place, on the given netlist
proc ::crossings::figure {rows path row where netlist} {
    set found [lsearch -all -inline -index 0 -exact \
        [lsearch -all -inline -index 1 -exact $rows $where] $row]
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] rows $row at $where, not one"
    }
    lassign [lindex $found 0] - - value - on
    if {![finite $value]} {
        fail "$path: row $row at $where is '$value', not a finite number"
    }
    if {$on ne $netlist} {
        fail "$path: row $row at $where is on the $on netlist, not the $netlist"
    }
    return $value
}

# The figures that a ngspice log prints as 'name = number', each once
proc ::crossings::log_figures {path names} {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            fail "$path prints $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![finite $value]} {
            fail "$path: $name is '$value', not a finite number"
        }
        dict set result $name $value
    }
    return $result
}

# SIGNOFF OUTPUT
# A row that a failed run voids is 'not measured', and signoff sim also
# exits 1 for a binding row that is missed, which is printed and no fault.
proc ::crossings::run_faults {code output} {
    set faults {}
    set missed 0
    foreach line [split $output \n] {
        if {[regexp {^row (\S+), not measured: (.*)$} $line -> row why]} {
            lappend faults "row $row not measured: $why"
        } elseif {[regexp {^row \S+, missed} $line]} {
            incr missed
        }
    }
    if {![regexp -line {^Not a sign-off\.} $output]} {
        lappend faults "signoff sim did not finish: [lindex [split [string trim $output] \n] end]"
    } elseif {$code != 0 && $faults eq {} && !$missed} {
        lappend faults "signoff sim exited with $code and no row failed"
    }
    return $faults
}

proc ::crossings::missed_rows {output} {
    return [lsearch -all -inline -regexp [split $output \n] {^row \S+, missed}]
}

# Samples that signoff counted as failed, from its line 'dc CORNER mismatch: ...'
proc ::crossings::failed_samples {output bench corner} {
    set prefix "$bench $corner mismatch: "
    set line [lsearch -inline -glob [split $output \n] "$prefix*"]
    if {$line eq ""} {
        fail "signoff sim printed no line for the samples of $bench at $corner"
    }
    if {[regexp {^(\d+) of (\d+) runs failed} [string range $line [string length $prefix] end] -> count]} {
        return $count
    }
    return 0
}

# RUNNING
proc ::crossings::sim {bench options corner folder jobs samples} {
    variable root
    variable config
    file delete -force $folder
    set command [list signoff sim $config $bench {*}$options --corner $corner \
        --samples $samples -j $jobs --out $folder]
    set code [catch {exec sh -c {cd "$0" && exec "$@" 2>&1} $root {*}$command} output details]
    if {$code} {
        set status [dict get $details -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return [list 127 "$command: $output"]
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    file mkdir $folder
    set channel [open [file join $folder signoff.log] w]
    puts $channel $output
    close $channel
    return [list $code $output]
}

# CROSSINGS
proc ::crossings::run_crossings {folder jobs} {
    variable corners
    variable runs
    set faults {}
    set missed {}
    foreach corner $corners {
        dict for {run setting} $runs {
            lassign [sim [lindex $setting 0] [lrange $setting 1 end] $corner \
                [file join $folder $corner $run] $jobs 0] code output
            puts "$corner $run: exit $code"
            foreach fault [run_faults $code $output] {
                lappend faults "$corner $run: $fault"
            }
            foreach line [missed_rows $output] {
                lappend missed "$corner $run: $line"
            }
        }
    }
    return [list $faults $missed]
}

# The table of every figure at every crossing, and the faults of reading it
proc ::crossings::table {folder corners} {
    variable columns
    set faults {}
    set cache {}
    set lines [list [format "%-28s%s" figure [join [lmap corner $corners {format %11s $corner}] ""]]]
    foreach column $columns {
        lassign $column label run row netlist
        set cells ""
        foreach corner $corners {
            set path [file join $folder $corner $run spec values.csv]
            if {![dict exists $cache $path]} {
                if {[catch {::sizer::model::values_rows $path values} rows]} {
                    lappend faults $rows
                    set rows {}
                }
                dict set cache $path $rows
            }
            set rows [dict get $cache $path]
            set cell -
            if {$rows ne {}} {
                if {[catch {figure $rows $path $row $corner $netlist} value]} {
                    lappend faults $value
                } else {
                    set cell [format %.4g $value]
                }
            }
            append cells [format %11s $cell]
        }
        lappend lines [format "%-28s%s" $label $cells]
    }
    return [list [join $lines \n] $faults]
}

# MISMATCH SAMPLES
proc ::crossings::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count samples give no sigma"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# Every sample's figures from its own run folder, which signoff names
# CORNER_sample_K. A sample without one of the figures is failed.
proc ::crossings::samples {folder bench corner count} {
    variable mc_figures
    set values {}
    foreach name $mc_figures {
        dict set values $name {}
    }
    set failed {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log [file join $folder spec $bench ${corner}_sample_$sample run.log]
        if {[catch {log_figures $log $mc_figures} found]} {
            lappend failed [list $sample $found]
            continue
        }
        dict for {name value} $found {
            dict lappend values $name $value
        }
    }
    return [list $values $failed]
}

# Our mean plus and minus 3 sigma against the two values of signoff's row
proc ::crossings::agrees {rows path row corner count figures} {
    set where "$corner, 3sigma of $count samples"
    set found [lsearch -all -inline -index 0 -exact [lsearch -all -inline -index 1 -exact $rows $where] $row]
    if {[llength $found] != 2} {
        fail "$path holds [llength $found] rows $row at '$where', not two"
    }
    set signoff [lsort -real [lmap fields $found {lindex $fields 2}]]
    set ours [list [expr {[dict get $figures mean] - 3 * [dict get $figures sigma]}] \
        [expr {[dict get $figures mean] + 3 * [dict get $figures sigma]}]]
    foreach theirs $signoff mine $ours {
        if {abs($theirs - $mine) > 1e-6 * max(1.0, abs($theirs))} {
            fail "$row at $corner: signoff gives mean and 3 sigma [join $signoff { to }], the samples read here give [join $ours { to }]"
        }
    }
}

# The statistics of one corner's samples, with their faults
proc ::crossings::mc_corner {folder corner count output} {
    variable mc_figures
    variable mc_rows
    set faults {}
    set lines {}
    lassign [samples $folder dc $corner $count] values failed
    foreach entry $failed {
        lappend faults "$corner sample [lindex $entry 0]: [lindex $entry 1]"
    }
    if {[catch {failed_samples $output dc $corner} voided]} {
        lappend faults "$corner: $voided"
        set voided -1
    } elseif {$voided > 0} {
        lappend faults "$corner: signoff counts $voided of $count samples as failed"
    }

    # A failed sample voids signoff's rows, so only a clean run is held against them
    set path [file join $folder spec values.csv]
    set checked 0
    if {$failed eq {} && $voided == 0} {
        if {[catch {::sizer::model::values_rows $path values} rows]} {
            lappend faults "$corner: $rows"
        } else {
            set checked 1
        }
    }
    foreach name $mc_figures {
        set found [dict get $values $name]
        if {[catch {statistics $found} figures]} {
            lappend faults "$corner $name: $figures"
            lappend lines [format "%-8s %-11s %5d %6d" $corner $name [llength $found] [llength $failed]]
            continue
        }
        if {$checked && [dict exists $mc_rows $name] &&
                [catch {agrees $rows $path [dict get $mc_rows $name] $corner $count $figures} message]} {
            lappend faults $message
        }
        dict with figures {
            lappend lines [format "%-8s %-11s %5d %6d %10.4g %10.4g %10.4g %10.4g %10.4g" \
                $corner $name [llength $found] [llength $failed] $mean $sigma [expr {$mean + 3 * $sigma}] $least $greatest]
        }
    }
    return [list $lines $faults]
}

proc ::crossings::mc_header {} {
    return [format "%-8s %-11s %5s %6s %10s %10s %10s %10s %10s" \
        corner figure n failed mean sigma mean+3s least greatest]
}

# COMMAND LINE
proc ::crossings::usage {} {
    puts stderr "usage: tclsh benches/crossings.tcl crossings ?-jobs N? FOLDER
       tclsh benches/crossings.tcl table FOLDER
       tclsh benches/crossings.tcl mc ?-jobs N? ?-samples N? FOLDER CORNER ..."
    exit 2
}

proc ::crossings::main {arguments} {
    variable corners
    set options {-jobs 1 -samples 200}
    set command [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    while {[string match -* [lindex $arguments 0]]} {
        set key [lindex $arguments 0]
        set value [lindex $arguments 1]
        if {![dict exists $options $key] || ![string is integer -strict $value] || $value < 1} {
            usage
        }
        dict set options $key $value
        set arguments [lrange $arguments 2 end]
    }
    set folder [lindex $arguments 0]
    set faults {}
    switch -- $command {
        crossings - table {
            if {[llength $arguments] != 1} usage
            set missed {}
            if {$command eq "crossings"} {
                lassign [run_crossings $folder [dict get $options -jobs]] faults missed
            }
            lassign [table $folder $corners] text read_faults
            lappend faults {*}$read_faults
            puts "\n$text"
            if {$missed ne {}} {
                puts "\nRows that signoff judged missed:"
                puts [join $missed \n]
            }
        }
        mc {
            set mc_corners [lsearch -all -inline -not -exact [split [join [lrange $arguments 1 end] ,] ,] ""]
            if {$mc_corners eq {}} usage
            set count [dict get $options -samples]
            if {$count < 2} usage
            set lines {}
            foreach corner $mc_corners {
                set out [file join $folder $corner]
                lassign [sim dc --schematic $corner $out [dict get $options -jobs] $count] code output
                puts "$corner: exit $code"
                foreach line [missed_rows $output] {
                    puts "$corner: $line"
                }
                foreach fault [run_faults $code $output] {
                    lappend faults "$corner: $fault"
                }
                lassign [mc_corner $out $corner $count $output] corner_lines corner_faults
                lappend lines {*}$corner_lines
                lappend faults {*}$corner_faults
            }
            puts "\n[mc_header]\n[join $lines \n]"
        }
        default usage
    }
    if {$faults ne {}} {
        puts "\nFAILED"
        puts [join $faults \n]
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::crossings::main $argv]
}
