namespace eval ::sizer::guard {
    # The gain's sigma with each count of replica units that make size
    # weighs, and the model's error
    variable units {1 2 3 4}
    variable figures {sigma_db_1 sigma_db_2 sigma_db_3 sigma_db_4 model_error_db}
    variable sigma_corner ss_hot
    variable samples 40
}

proc ::sizer::guard::fail {message} {
    return -code error -errorcode {SIZER GUARD} $message
}

proc ::sizer::guard::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# FILE
# One figure a line: its name, its value in dB and the run that made it
proc ::sizer::guard::load {path} {
    variable figures
    if {![file readable $path]} {
        fail "guard band file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(.*\S)\s*$} $text -> name value run]} {
            fail "$path:$number: '$text' is not a figure, its value and its run"
        }
        if {$name ni $figures} {
            fail "$path:$number: figure '$name' is unknown (known: [join $figures {, }])"
        }
        if {[dict exists $result $name]} {
            fail "$path:$number: figure $name is given twice"
        }
        number $value "$path:$number: $name"
        if {[string match sigma_db_* $name] && $value < 0} {
            fail "$path:$number: a sigma of $value dB is negative"
        }
        dict set result $name [dict create value $value run $run]
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            fail "$path has no figure $name"
        }
    }
    return $result
}

proc ::sizer::guard::write {path sigmas sigma_run error error_run measured} {
    variable units
    set lines [list \
        "# Guard band of the design point's gain at its worst corner or crossing." \
        "# G is three times the sigma at the design's replica units plus" \
        "# model_error_db, where positive. Each figure names the run that made it." \
        "# Written by tclsh sizer/sizer.tcl guard, measured on $measured."]
    foreach count $units {
        lappend lines [format "sigma_db_%d      %.4f  %s" $count [dict get $sigmas $count] \
            [string map [list %d $count] $sigma_run]]
    }
    lappend lines [format "model_error_db  %.4f  %s" $error $error_run]
    set channel [open $path.partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.partial $path
    return $path
}

# G from the two figures at a count of replica units. The model carries
# the loops' term, so the loops' loss sits inside the modelled gain and is
# not added again. A model that reads below the block adds nothing.
proc ::sizer::guard::band {figures count} {
    if {![dict exists $figures sigma_db_$count]} {
        fail "the guard band has no sigma for $count replica units"
    }
    set sigma [dict get $figures sigma_db_$count value]
    set error [dict get $figures model_error_db value]
    return [expr {3 * $sigma + max(0.0, $error)}]
}

# MEASURED TERMS
# Sample standard deviation of the gains
proc ::sizer::guard::sigma {values} {
    if {[llength $values] < 2} {
        fail "a sigma needs two samples or more, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value "a sample's gain"]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# The model's largest excess over the block, as {error corner}; model and
# block are dicts of corner to gain and must hold the same corners
proc ::sizer::guard::model_error {model block} {
    if {[dict size $block] == 0} {
        fail "no block gains to compare with"
    }
    set worst {}
    foreach corner [lsort [dict keys $block]] {
        if {![dict exists $model $corner]} {
            fail "the model has no gain at $corner"
        }
        set error [expr {[number [dict get $model $corner] "the model's gain at $corner"] \
            - [number [dict get $block $corner] "the block's gain at $corner"]}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $corner]
        }
    }
    foreach corner [dict keys $model] {
        if {![dict exists $block $corner]} {
            fail "the block has no gain at $corner"
        }
    }
    return $worst
}

# The gain of every sample of a signoff sim run of the ac bench with
# samples, from each sample's log; a sample without its figure fails
proc ::sizer::guard::sample_gains {folder corner count} {
    set result {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $folder spec ac ${corner}_sample_$sample run.log]
        if {![file readable $path]} {
            fail "sample $sample has no log $path"
        }
        set channel [open $path r]
        set text [::read $channel]
        close $channel
        if {![regexp -line {^gain_1g9_db\s*=\s*(\S+)} $text -> value]} {
            fail "$path holds no gain_1g9_db"
        }
        lappend result [number $value "gain_1g9_db in $path"]
    }
    return $result
}

# The block's gain_1g9 on the schematic at each corner of a values file
proc ::sizer::guard::block_gains {path} {
    set result {}
    foreach fields [::sizer::model::values_rows $path "block gains"] {
        lassign $fields name place value unit netlist
        if {$name ne "gain_1g9" || $netlist ne "schematic"} continue
        if {[dict exists $result $place]} {
            fail "$path holds gain_1g9 at $place twice"
        }
        dict set result $place [number $value "gain_1g9 at $place in $path"]
    }
    if {[dict size $result] == 0} {
        fail "$path holds no gain_1g9 on the schematic"
    }
    return $result
}

# NETLISTS AT EACH REPLICA COUNT
# The design's netlists with another count of replica units, and the
# up-mirror that feeds them, one folder a count
proc ::sizer::guard::variants {sizes_path folder} {
    variable units
    set raw [::sizer::sizes::raw $sizes_path]
    set sizes [::sizer::sizes::load $sizes_path]
    foreach count $units {
        set out [file join $folder units_$count]
        file mkdir $out
        dict set raw replica units $count
        dict set sizes replica units $count
        dict set raw bias up_units [::sizer::sizes::derived_up_units $sizes]
        set path [::sizer::sizes::write [file join $out dcamp.sizes] \
            [list "$sizes_path with $count replica units, for make guard"] $raw]
        foreach cell {dcamp_core dcamp_bias dcamp dcamp_probe} {
            ::sizer::netlist::write $cell $path [file join $out $cell.spice]
        }
    }
}
