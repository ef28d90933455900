package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set cases [file join $root tests cases]
set built [file join $root build tables]

# The procs are called through an ensemble so that 'tables load' never
# reaches the Tcl command load.
set map {}
foreach name {build kit_setup deck parse_log read_csv load value vov_span solve_vov} {
    dict set map $name ::sizer::tables::$name
}
namespace ensemble create -command ::tables -map $map

# HELPERS
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc scratch {name} {
    removeDirectory $name
    return [makeDirectory $name]
}

# Hand table: Vov -0.1 to 0.3 V, L 0.13 to 1.0 um, |Vds| 0.4 to 0.7 V, ng 1 and 4
proc grid {} {
    return [tables read_csv [file join $::cases table_grid.csv]]
}

# Real table, built by make tables
proc real {} {
    return [tables load $::built sg13_lv_nmos tt_27]
}

proc between {value low high} {
    expr {$value > min($low, $high) && $value < max($low, $high)}
}

# 1 when the value is close enough, otherwise the value itself
proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return 1
    }
    return $value
}

# Whether the figure halfway is strictly between its two neighbours, and the
# figure itself. Each point is {vov l vds} at ng 1 of the hand table.
proc halfway {figure first second middle} {
    set table [grid]
    set low [tables value $table $figure {*}$first 1]
    set high [tables value $table $figure {*}$second 1]
    set value [tables value $table $figure {*}$middle 1]
    return [list [between $value $low $high] $value]
}

# Runs a script that is meant to fail. A file matching the pattern left in
# the folder turns the result into a normal return, which fails the test.
proc leaves_no {pattern folder script} {
    set code [catch {uplevel 1 $script} message]
    set left [glob -nocomplain -tails -directory $folder $pattern]
    if {$left ne ""} {
        return "left [join $left {, }] in $folder"
    }
    return -code $code $message
}

# Fixture log: instance 1 (L 0.13 um, ng 1, |Vds| 0.4 V, 5 um) of sg13_lv_nmos at tt_27
set first {{1 0.13 1 0.4 5.0}}

proc good_log {} {
    set lines [split [read_text [file join $::cases ngspice_error.log]] \n]
    return [join [lsearch -all -inline -not -regexp $lines {(?i)error}] \n]
}

# HAND TABLE EDGES
test edge-vov-below {Vov just below the lowest of the group fails} -body {
    tables value [grid] gm_uS_per_um -0.100001 0.13 0.4 1
} -returnCodes error -match glob -result {*Vov -0.100001 V is outside the table*table_grid.csv (-0.1 to 0.3 V)*}

test edge-vov-above {Vov just above the highest of the group fails} -body {
    tables value [grid] gm_uS_per_um 0.300001 0.13 0.4 1
} -returnCodes error -match glob -result {*Vov 0.300001 V is outside the table*(-0.1 to 0.3 V)*}

test edge-l-below {L just below 0.13 um fails} -body {
    tables value [grid] gm_uS_per_um 0.1 0.129999 0.4 1
} -returnCodes error -match glob -result {*L 0.129999 um is outside the table*(0.13 to 1 um)*}

test edge-l-above {L just above 1.0 um fails} -body {
    tables value [grid] gm_uS_per_um 0.1 1.000001 0.4 1
} -returnCodes error -match glob -result {*L 1.000001 um is outside the table*(0.13 to 1 um)*}

test edge-vds-below {|Vds| just below 0.4 V fails} -body {
    tables value [grid] gm_uS_per_um 0.1 0.13 0.399999 1
} -returnCodes error -match glob -result {*|Vds| 0.399999 V is outside the table*(0.4 to 0.7 V)*}

test edge-vds-above {|Vds| just above 0.7 V fails} -body {
    tables value [grid] gm_uS_per_um 0.1 0.13 0.700001 1
} -returnCodes error -match glob -result {*|Vds| 0.700001 V is outside the table*(0.4 to 0.7 V)*}

test edge-ng {ng 3 lies between the tabulated 1 and 4 and still fails} -body {
    tables value [grid] gm_uS_per_um 0.1 0.13 0.4 3
} -returnCodes error -match glob -result {*ng 3 is not in the table*(has 1, 4)*}

test edge-vov-inside {Vov just inside either end gives a number} -body {
    set table [grid]
    list [format %.3f [tables value $table gm_uS_per_um -0.099999 0.13 0.4 1]] \
        [format %.3f [tables value $table gm_uS_per_um 0.299999 0.13 0.4 1]]
} -result {100.000 180.000}

test edge-l-inside {L just inside either end gives a number} -body {
    set table [grid]
    list [format %.3f [tables value $table gm_uS_per_um -0.1 0.130001 0.4 1]] \
        [format %.3f [tables value $table gm_uS_per_um -0.1 0.999999 0.4 1]]
} -result {100.000 140.000}

test edge-vds-inside {|Vds| just inside either end gives a number} -body {
    set table [grid]
    list [format %.3f [tables value $table gm_uS_per_um -0.1 0.13 0.400001 1]] \
        [format %.3f [tables value $table gm_uS_per_um -0.1 0.13 0.699999 1]]
} -result {100.000 120.000}

test edge-ng-inside {both tabulated finger counts give a number} -body {
    set table [grid]
    list [format %.3f [tables value $table gm_uS_per_um -0.1 0.13 0.4 1]] \
        [format %.3f [tables value $table gm_uS_per_um -0.1 0.13 0.4 4]]
} -result {100.000 100.000}

# REAL TABLE EDGES
# The edges are taken from the table itself, so these hold for any sweep
# grid. real-axes checks that the grid covers the range the sizer needs.
test real-axes {sg13_lv_nmos tt_27 spans L 0.13 to 1.0 um, |Vds| 0.4 to 0.7 V and ng 1, 2, 4} -body {
    set table [real]
    set drains [dict get $table drains]
    list [lindex [dict get $table lengths] 0] [lindex [dict get $table lengths] end] \
        [expr {[lindex $drains 0] <= 0.4 && [lindex $drains end] >= 0.7}] [dict get $table fingers]
} -result {0.13 1 1 {1 2 4}}

test real-vov-below {on sg13_lv_nmos tt_27, Vov just below the group fails} -body {
    set table [real]
    set lowest [lindex [dict get $table groups {1 0.13 0.4} vov_V] 0]
    tables value $table id_uA_per_um [expr {$lowest - 1e-6}] 0.13 0.4 1
} -returnCodes error -match glob -result {*Vov * V is outside the table*sg13_lv_nmos_tt_27.csv*}

test real-vov-above {on sg13_lv_nmos tt_27, Vov just above the group fails} -body {
    set table [real]
    set highest [lindex [dict get $table groups {1 0.13 0.4} vov_V] end]
    tables value $table id_uA_per_um [expr {$highest + 1e-6}] 0.13 0.4 1
} -returnCodes error -match glob -result {*Vov * V is outside the table*sg13_lv_nmos_tt_27.csv*}

test real-l-below {on sg13_lv_nmos tt_27, L just below the shortest fails} -body {
    set table [real]
    set shortest [lindex [dict get $table lengths] 0]
    tables value $table id_uA_per_um 0.2 [expr {$shortest - 1e-6}] 0.55 2
} -returnCodes error -match glob -result {*L * um is outside the table*sg13_lv_nmos_tt_27.csv*}

test real-l-above {on sg13_lv_nmos tt_27, L just above the longest fails} -body {
    set table [real]
    set longest [lindex [dict get $table lengths] end]
    tables value $table id_uA_per_um 0.2 [expr {$longest + 1e-6}] 0.55 2
} -returnCodes error -match glob -result {*L * um is outside the table*sg13_lv_nmos_tt_27.csv*}

test real-vds-below {on sg13_lv_nmos tt_27, |Vds| just below the lowest fails} -body {
    set table [real]
    set lowest [lindex [dict get $table drains] 0]
    tables value $table id_uA_per_um 0.2 0.25 [expr {$lowest - 1e-6}] 2
} -returnCodes error -match glob -result {*|Vds| * V is outside the table*sg13_lv_nmos_tt_27.csv*}

test real-vds-above {on sg13_lv_nmos tt_27, |Vds| just above the highest fails} -body {
    set table [real]
    set highest [lindex [dict get $table drains] end]
    tables value $table id_uA_per_um 0.2 0.25 [expr {$highest + 1e-6}] 2
} -returnCodes error -match glob -result {*|Vds| * V is outside the table*sg13_lv_nmos_tt_27.csv*}

test real-ng {on sg13_lv_nmos tt_27, ng 3 fails} -body {
    tables value [real] id_uA_per_um 0.2 0.25 0.55 3
} -returnCodes error -match glob -result {*ng 3 is not in the table*(has 1, 2, 4)*}

test real-inside {on sg13_lv_nmos tt_27, every point just inside an edge gives a number} -body {
    set table [real]
    set vovs [dict get $table groups {1 0.13 0.4} vov_V]
    set lengths [dict get $table lengths]
    set drains [dict get $table drains]
    set points [list \
        [list [expr {[lindex $vovs 0] + 1e-6}] 0.13 0.4 1] \
        [list [expr {[lindex $vovs end] - 1e-6}] 0.13 0.4 1] \
        [list 0.2 [expr {[lindex $lengths 0] + 1e-6}] 0.55 2] \
        [list 0.2 [expr {[lindex $lengths end] - 1e-6}] 0.55 2] \
        [list 0.2 0.25 [expr {[lindex $drains 0] + 1e-6}] 2] \
        [list 0.2 0.25 [expr {[lindex $drains end] - 1e-6}] 2] \
        {0.2 0.25 0.55 1} {0.2 0.25 0.55 4}]
    lmap point $points {string is double -strict [tables value $table id_uA_per_um {*}$point]}
} -result {1 1 1 1 1 1 1 1}

# INTERPOLATION
# On the hand table gm rises and gds falls along every axis, so both orders
# are covered. The expected figures are the means of the two neighbours.
test interp-vov-rise {gm rising along Vov gives the mean of its neighbours halfway} -body {
    lassign [halfway gm_uS_per_um {-0.1 0.13 0.4} {0.3 0.13 0.4} {0.1 0.13 0.4}] inside value
    list $inside [near $value [expr {(100 + 180) / 2.0}]]
} -result {1 1}

test interp-vov-fall {gds falling along Vov gives the mean of its neighbours halfway} -body {
    lassign [halfway gds_uS_per_um {-0.1 0.13 0.4} {0.3 0.13 0.4} {0.1 0.13 0.4}] inside value
    list $inside [near $value [expr {(50 + 34) / 2.0}]]
} -result {1 1}

test interp-l-rise {gm rising along L gives the mean of its neighbours halfway} -body {
    lassign [halfway gm_uS_per_um {-0.1 0.13 0.4} {-0.1 1.0 0.4} {-0.1 0.565 0.4}] inside value
    list $inside [near $value [expr {(100 + 140) / 2.0}]]
} -result {1 1}

test interp-l-fall {gds falling along L gives the mean of its neighbours halfway} -body {
    lassign [halfway gds_uS_per_um {-0.1 0.13 0.4} {-0.1 1.0 0.4} {-0.1 0.565 0.4}] inside value
    list $inside [near $value [expr {(50 + 42) / 2.0}]]
} -result {1 1}

test interp-vds-rise {gm rising along |Vds| gives the mean of its neighbours halfway} -body {
    lassign [halfway gm_uS_per_um {-0.1 0.13 0.4} {-0.1 0.13 0.7} {-0.1 0.13 0.55}] inside value
    list $inside [near $value [expr {(100 + 120) / 2.0}]]
} -result {1 1}

test interp-vds-fall {gds falling along |Vds| gives the mean of its neighbours halfway} -body {
    lassign [halfway gds_uS_per_um {-0.1 0.13 0.4} {-0.1 0.13 0.7} {-0.1 0.13 0.55}] inside value
    list $inside [near $value [expr {(50 + 46) / 2.0}]]
} -result {1 1}

test interp-centre {the centre of the grid is the mean of its eight corners} -body {
    set table [grid]
    list [near [tables value $table gm_uS_per_um 0.1 0.565 0.55 1] \
            [expr {(100 + 180 + 120 + 200 + 140 + 220 + 160 + 240) / 8.0}]] \
        [near [tables value $table gds_uS_per_um 0.1 0.565 0.55 1] \
            [expr {(50 + 34 + 46 + 30 + 42 + 26 + 38 + 22) / 8.0}]]
} -result {1 1}

# GARBLED TABLES
test csv-missing-column {a table without the gds column fails} -body {
    tables read_csv [file join $cases table_missing_column.csv]
} -returnCodes error -match glob -result {*table_missing_column.csv has no column 'gds_uS_per_um'*}

test csv-unknown-column {a table with a column the reader does not know fails} -body {
    tables read_csv [file join $cases table_unknown_column.csv]
} -returnCodes error -match glob -result {*table_unknown_column.csv has an unknown column 'ft_GHz'*}

test csv-not-number {a field that is not a number fails and names line and column} -body {
    tables read_csv [file join $cases table_not_number.csv]
} -returnCodes error -match glob -result {*table_not_number.csv line 3: id_uA_per_um is not a number ('n/a')*}

test csv-nan {a field holding nan fails when the table is read} -body {
    tables read_csv [file join $cases table_nan.csv]
} -returnCodes error -match glob -result {*table_nan.csv line 3: id_uA_per_um is not a number ('nan')*}

test csv-empty {an empty table fails} -body {
    tables read_csv [file join $cases table_empty.csv]
} -returnCodes error -match glob -result {*table_empty.csv is empty*}

test csv-header-only {a header with no rows fails} -body {
    tables read_csv [file join $cases table_header_only.csv]
} -returnCodes error -match glob -result {*table_header_only.csv has a header and no rows*}

test csv-short-row {a row one field short fails} -body {
    tables read_csv [file join $cases table_short_row.csv]
} -returnCodes error -match glob -result {*table_short_row.csv line 3 has 13 fields, the header 14*}

test csv-missing-group {a grid without the L 1.0 um, |Vds| 0.7 V group fails} -body {
    tables read_csv [file join $cases table_missing_group.csv]
} -returnCodes error -match glob -result {*table_missing_group.csv has no rows for ng 1, L 1 um, |Vds| 0.7 V*}

test csv-repeated-vov {a group that holds the same Vov twice fails} -body {
    tables read_csv [file join $cases table_repeated_vov.csv]
} -returnCodes error -match glob -result {*table_repeated_vov.csv repeats Vov 0.1 V for ng 1, L 0.13 um, |Vds| 0.4 V*}

test csv-no-file {a table that does not exist fails} -body {
    tables load $cases sg13_lv_nmos tt_27
} -returnCodes error -match glob -result {*sg13_lv_nmos_tt_27.csv cannot be read*}

test csv-keeps-sweep {reading a table leaves the sweep of the next build alone} -body {
    set before [lindex [tables deck sg13_lv_nmos tt_27] 1]
    tables read_csv [file join $cases table_grid.csv]
    expr {[lindex [tables deck sg13_lv_nmos tt_27] 1] eq $before}
} -result 1

# KIT
test kit-setup-nokit {kit_setup refuses the kit nokit} -body {
    tables kit_setup nokit
} -returnCodes error -match glob -result {*kit 'nokit' is not supported (known: ihp-sg13g2)*}

test kit-build-nokit {a build for the kit nokit fails and writes nothing} -body {
    set out [scratch tables_nokit]
    leaves_no * $out {
        tables build -kit nokit -devices sg13_lv_nmos -corners tt_27 -out $out
    }
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

# NGSPICE LOG
test log-error {a log with an ngspice error line among good lines fails} -body {
    tables parse_log [read_text [file join $cases ngspice_error.log]] $first sg13_lv_nmos
} -returnCodes error -match glob -result {*ngspice log line 72 holds an error: Error: no such vector*}

test log-good {the same log without its error line gives one row a gate voltage} -body {
    set rows [tables parse_log [good_log] $first sg13_lv_nmos]
    list [llength $rows] [lrange [lindex $rows 20] 0 5]
} -result {41 {5.0 0.13 1 0.4 0.600 0.435052}}

test log-missing-line {a log without one gate line fails and names it} -body {
    set text [regsub -line {^gate 0\.600 1 .*\n} [good_log] {}]
    tables parse_log $text $first sg13_lv_nmos
} -returnCodes error -match glob -result {*no gate line for Vgs 0.600 V, instance 1*}

test log-not-number {a log with a word in place of Vth fails} -body {
    set text [regsub -line {^(op 0\.600 1 \S+) \S+} [good_log] {\1 unknown}]
    tables parse_log $text $first sg13_lv_nmos
} -returnCodes error -match glob -result {*op 0.600 1 * holds 'unknown', which is not a number*}

test log-nan {a log with nan in place of Vth fails and names the line} -body {
    set text [regsub -line {^(op 0\.600 1 \S+) \S+} [good_log] {\1 nan}]
    tables parse_log $text $first sg13_lv_nmos
} -returnCodes error -match glob -result {*op 0.600 1 * holds 'nan', which is not a number*}

# FAILED BUILDS
test build-nodevice {a build of the device nodevice fails and leaves no table} -body {
    set out [scratch tables_nodevice]
    leaves_no *.csv $out {
        tables build -devices nodevice -out $out
    }
} -returnCodes error -match glob -result {*device 'nodevice' has no table*}

# The patch is applied to a copy in its own interpreter, so the package
# loaded above is never touched. An old table is placed first because a
# failed run must also remove it.
test build-bad-section {ngspice failing on a missing model section names the run and writes no table} -setup {
    set patched [file join [scratch tables_patched] tables.tcl]
    file copy [file join $root sizer tables.tcl] $patched
    exec patch --silent $patched [file join $root tests faults tables_bad_section.patch]
    set out [scratch tables_bad_section]
    file copy [file join $cases table_grid.csv] [file join $out sg13_lv_nmos_tt_27.csv]
    set child [interp create]
    $child eval [list source $patched]
} -body {
    leaves_no *.csv $out {
        $child eval [list ::sizer::tables::build -devices sg13_lv_nmos -corners tt_27 -out $out]
    }
} -cleanup {
    interp delete $child
} -returnCodes error -match glob -result {*no table written for 1 run*sg13_lv_nmos_tt_27: *run.log*}

# SOLVING FOR VOV
test solve-real {solve_vov finds the Vov of 20 uA/um at L 0.3 um, |Vds| 0.6 V, ng 2} -body {
    set table [real]
    set vov [tables solve_vov $table id_uA_per_um 20.0 0.3 0.6 2]
    lassign [tables vov_span $table 0.3 0.6 2] low high
    list [between $vov $low $high] [near [tables value $table id_uA_per_um $vov 0.3 0.6 2] 20.0 1e-6]
} -result {1 1}

test solve-grid {solve_vov on the hand table lands on the hand-calculated Vov} -body {
    # id runs from 2 to 40 uA/um over Vov -0.1 to 0.3 V, so 21 uA/um is at 0.1 V
    near [tables solve_vov [grid] id_uA_per_um 21.0 0.13 0.4 1] 0.1
} -result 1

test solve-above {a current just above the top of the table fails} -body {
    set table [real]
    lassign [tables vov_span $table 0.3 0.6 2] low high
    set top [tables value $table id_uA_per_um $high 0.3 0.6 2]
    tables solve_vov $table id_uA_per_um [expr {$top * 1.001}] 0.3 0.6 2
} -returnCodes error -match glob -result {*id_uA_per_um of * lies outside the table*sg13_lv_nmos_tt_27.csv*}

cleanupTests
