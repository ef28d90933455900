namespace eval ::sizer::guard {
    # The gain's sigma with each count of replica units that make size
    # weighs, and the model's error
    variable units {1 2 3 4}
    variable figures {sigma_db_1 sigma_db_2 sigma_db_3 sigma_db_4 model_error_db}
    variable point_fields {scales density_ua_um replica_units samples}
    variable sigma_corner ss_hot
    variable samples 200

    # Two points are the same within 1 % of density. The bisection of make
    # size ends within 0.012 mA of the least current, 0.35 % at 3.4 mA, on
    # a grid that moves with the cap, so two passes at one goal can differ
    # by that much. The bias cell holds the block's current only to 2 %,
    # so the block cannot tell two points 1 % apart.
    variable density_tolerance 0.01

    # A count of replica units other than the chosen one must win with its
    # sigma raised by this many standard errors
    variable challenge_errors 2
    variable pass_limit 6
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
# The point that the terms were measured at, a field a line, then one
# figure a line: its name, its value in dB and the run that made it
proc ::sizer::guard::load {path} {
    variable figures
    variable point_fields
    if {![file readable $path]} {
        fail "guard band file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set result {}
    set point {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        set name [lindex [split $text] 0]
        if {$name in $point_fields} {
            if {[dict exists $point $name]} {
                fail "$path:$number: $name is given twice"
            }
            dict set point $name [point_field $name [string trim [string range $text [string length $name] end]] \
                "$path:$number"]
            continue
        }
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
    foreach name $point_fields {
        if {![dict exists $point $name]} {
            fail "$path has no $name, so the point that it was measured at is not known"
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            fail "$path has no figure $name"
        }
    }
    dict set result samples [dict get $point samples]
    dict set result point [dict remove $point samples]
    return $result
}

# One field of the point, checked
proc ::sizer::guard::point_field {name text where} {
    variable units
    switch -- $name {
        scales {
            set scales [split [regsub -all {\s+} $text " "]]
            if {[llength $scales] != 3 || [lsearch -not -regexp $scales {^[1-9][0-9]*$}] >= 0} {
                fail "$where: scales '$text' are not three whole stage scales"
            }
            return [lmap scale $scales {scan $scale %d}]
        }
        density_ua_um {
            if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text] || $text <= 0} {
                fail "$where: density_ua_um '$text' is not a positive number"
            }
            return $text
        }
        replica_units {
            if {$text ni $units} {
                fail "$where: replica_units '$text' is not one of the counts measured ([join $units {, }])"
            }
            return [scan $text %d]
        }
        samples {
            if {![regexp {^[0-9]+$} $text] || [scan $text %d] < 2} {
                fail "$where: samples '$text' is not a whole count of 2 or more"
            }
            return [scan $text %d]
        }
    }
}

proc ::sizer::guard::write {path point samples sigmas sigma_run error error_run} {
    variable units
    set lines [list \
        "# Guard band of the design point's gain at its worst corner or crossing." \
        "# G is three times the sigma at the design's replica units plus" \
        "# model_error_db, where positive. Each figure names the run that made it." \
        "# Written by tclsh sizer/sizer.tcl guard at the point below." \
        [format "scales          %s" [join [dict get $point scales]]] \
        [format "density_ua_um   %s" [dict get $point density_ua_um]] \
        [format "replica_units   %d" [dict get $point replica_units]] \
        [format "samples         %d" $samples]]
    foreach count $units {
        lappend lines [format "sigma_db_%d      %.4f  %s" $count [dict get $sigmas $count] \
            [string map [list %d $count] $sigma_run]]
    }
    lappend lines [format "model_error_db  %.4f  %s" $error $error_run]
    set channel [open $path.partial w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {load $path.partial} message]} {
        file delete $path.partial
        fail "the guard file written for $path does not load: $message"
    }
    file rename -force $path.partial $path
    return $path
}

# G from the two figures at a count of replica units. The model carries
# the loops' term, so the loops' loss sits inside the modelled gain and is
# not added again. A model that reads below the block adds nothing. With
# errors, the sigma is raised by that many of its standard errors.
proc ::sizer::guard::band {figures count {errors 0}} {
    if {![dict exists $figures sigma_db_$count]} {
        fail "the guard band has no sigma for $count replica units"
    }
    set sigma [dict get $figures sigma_db_$count value]
    if {$errors != 0} {
        if {![dict exists $figures samples]} {
            fail "the guard band has no sample count, so its sigma has no standard error"
        }
        set sigma [expr {$sigma + $errors * [standard_error $sigma [dict get $figures samples]]}]
    }
    set error [dict get $figures model_error_db value]
    return [expr {3 * $sigma + max(0.0, $error)}]
}

# Standard error of a sample sigma over a count of normal samples
proc ::sizer::guard::standard_error {sigma samples} {
    if {$samples < 2} {
        fail "a sigma over $samples samples has no standard error"
    }
    return [expr {$sigma / sqrt(2.0 * ($samples - 1))}]
}

# POINT
proc ::sizer::guard::point_of {sizes} {
    return [dict create \
        scales [lmap stage [dict get $sizes stages] {dict get $stage scale}] \
        density_ua_um [dict get $sizes density_ua_um] \
        replica_units [dict get $sizes replica units]]
}

proc ::sizer::guard::describe {point} {
    set units [dict get $point replica_units]
    return [format "N %s at %s uA/um with %d replica unit%s" [join [dict get $point scales] {, }] \
        [dict get $point density_ua_um] $units [expr {$units == 1 ? "" : "s"}]]
}

# The one test of the same point: equal stage scales and replica units,
# and densities within the tolerance of the larger
proc ::sizer::guard::same_point {first second} {
    variable density_tolerance
    set scales [dict get $first scales]
    set others [dict get $second scales]
    if {[llength $scales] != [llength $others]} {
        return 0
    }
    foreach scale $scales other $others {
        if {$scale != $other} {
            return 0
        }
    }
    if {[dict get $first replica_units] != [dict get $second replica_units]} {
        return 0
    }
    set density [dict get $first density_ua_um]
    set other [dict get $second density_ua_um]
    return [expr {abs($density - $other) <= $density_tolerance * max($density, $other)}]
}

# Stage current and the current with the replica in mA, both at the
# design density
proc ::sizer::guard::currents {sizes} {
    set stages [expr {[::sizer::sizes::stage_ua $sizes] * 1e-3}]
    return [list $stages [expr {$stages + [::sizer::sizes::replica_ua $sizes] * 1e-3}]]
}

# FIXED POINT
# Passes of make guard and make size from the committed point: each pass
# is a dict of the point that make size gave, its G and its currents.
# Returns same when the last pass gave the point it was measured at, next
# when another pass is due, and fails on a point that comes back after
# another one came between, or on the limit of passes.
proc ::sizer::guard::verdict {start passes {limit {}}} {
    variable pass_limit
    if {$limit eq ""} {
        set limit $pass_limit
    }
    set points [list $start {*}[lmap pass $passes {dict get $pass point}]]
    set last [lindex $points end]
    set count [llength $passes]
    if {$count == 0} {
        return next
    }
    if {[same_point $last [lindex $points end-1]]} {
        return same
    }
    for {set index 0} {$index < $count - 1} {incr index} {
        if {[same_point $last [lindex $points $index]]} {
            fail "pass $count came back to the point of [expr {$index == 0 ? "the start" : "pass $index"}], a cycle:\n[passes_text $start $passes]"
        }
    }
    if {$count >= $limit} {
        fail "no same point after $count passes:\n[passes_text $start $passes]"
    }
    return next
}

proc ::sizer::guard::passes_text {start passes} {
    set lines [list "Start: [describe $start]"]
    set measured $start
    set index 0
    foreach pass $passes {
        incr index
        lappend lines [format "Pass %d: guard at %s; make size gave %s, G %.2f dB, %.3f mA in the stages, %.3f mA with the replica" \
            $index [describe $measured] [describe [dict get $pass point]] [dict get $pass band] \
            [dict get $pass stage_ma] [dict get $pass total_ma]]
        set measured [dict get $pass point]
    }
    return [join $lines \n]
}

# The driver: run a pass, adopt its sizes, and judge the sequence, until
# the same point comes back. run_pass is called with the pass's number
# and returns its dict; adopt is called with that dict. The sizes of the
# last pass are adopted too, since make size in CI must rebuild them
# exactly from the committed guard file.
proc ::sizer::guard::fixed_point {start run_pass adopt {limit {}}} {
    set passes {}
    while 1 {
        lappend passes [{*}$run_pass [expr {[llength $passes] + 1}]]
        set outcome [verdict $start $passes $limit]
        {*}$adopt [lindex $passes end]
        if {$outcome eq "same"} {
            return [list $passes [passes_text $start $passes]]
        }
    }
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
