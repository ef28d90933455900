package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc loop_worksheet.tcl]

set tables [file join $root build tables]
set cases [file join $root tests cases]
set design [file join $root design dcamp.sizes]
set worksheet [file join $root doc loop_worksheet.tcl]

# HELPERS
proc near {value expected {tolerance 0.001}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected"
}

# A tables folder with the given files of build/tables, and the given
# case files under table names
proc tables_with {copies {cases_as {}}} {
    global tables cases
    set folder [makeDirectory worksheet_tables]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach name $copies {
        file copy [file join $tables $name] $folder
    }
    foreach {case name} $cases_as {
        file copy [file join $cases $case] [file join $folder $name]
    }
    ::sizer::tables::forget
    return $folder
}

proc fails_with {script pattern} {
    set caught [catch {uplevel 1 $script} message]
    list $caught [string match $pattern $message]
}

proc row {ugf margin} {
    dict create ugf_khz $ugf pm_deg $margin
}

# BIAS CHAIN
# 20 uA through 3 feeds of 0.3/1 um against 3 diode units of 4/1 um is
# 1.5 uA, shared by 12 tail diode units
test tail-1 {the tail is ibias times a feed over an up-mirror diode unit, over the tail diode's units} -body {
    format %.2f [::worksheet::tail_na [::sizer::sizes::load [file join $root tests cases block_counts.sizes]]]
} -result 125.00

# The kit's rhigh (0.5 by 17 um) by ngspice op: 55.368 kohm at res_typ and
# 27 C, 60.396 kohm at res_wcs and 85 C, 48.409 kohm at res_bcs and -40 C,
# and 0.856 fF from one end to the substrate at 1.9 GHz
test rhigh-1 {the hand rhigh matches the kit's model at the three passive corners} -body {
    set entry {w 0.5 l 17.0}
    list [near [::worksheet::rhigh_ohm $entry typ 27] 55368] \
        [near [::worksheet::rhigh_ohm $entry wcs 85] 60396] \
        [near [::worksheet::rhigh_ohm $entry bcs -40] 48409]
} -result {near near near}

test rhigh-2 {half of the body's capacitance sits on each end} -body {
    near [::worksheet::rhigh_end_ff {w 0.5 l 17.0}] 0.856 0.01
} -result near

# ONE CORNER
test corner-ugf {the loop's crossing is gm_p r_out times f_ota} -body {
    set result [::worksheet::compute $tables $design tt]
    set stage [lindex [dict get $result stages] 0]
    near [dict get $result ugf_khz] [expr {[dict get $stage stage_gain] * [dict get $result f_ota_khz]}]
} -result near

test corner-fota {f_ota is gm_ota over 2 pi Cint} -body {
    set result [::worksheet::compute $tables $design tt]
    near [dict get $result f_ota_khz] \
        [expr {[dict get $result gm_ota_us] * 1e-6 / (2 * acos(-1) * [dict get $result cint_pf] * 1e-12) / 1e3}]
} -result near

test corner-chain {the chain's gain at 10 kHz is the product of the stage gains} -body {
    set result [::worksheet::compute $tables $design ss_hot]
    set sum 0.0
    foreach stage [dict get $result stages] {
        set sum [expr {$sum + [dict get $stage gain_10k_db]}]
    }
    near [dict get $result gain_10k_db] $sum
} -result near

test corner-loss {the loss is the sum of the Rs and gate-hold terms of the three stages} -body {
    set result [::worksheet::compute $tables $design ff_cold]
    set sum 0.0
    foreach stage [dict get $result stages] {
        set sum [expr {$sum + [dict get $stage loss_rs_db] + [dict get $stage loss_hold_db]}]
    }
    near [dict get $result loss_db] $sum
} -result near

test corner-cint {Cint follows the MIM's corner, 0.9 times at ff_cold and 1.1 times at ss_hot} -body {
    set typical [dict get [::worksheet::compute $tables $design tt] cint_pf]
    list [near [dict get [::worksheet::compute $tables $design ff_cold] cint_pf] [expr {0.9 * $typical}] 0.01] \
        [near [dict get [::worksheet::compute $tables $design ss_hot] cint_pf] [expr {1.1 * $typical}] 0.01]
} -result {near near}

# WORST LOOP
test worst-1 {the highest crossing and least margin are taken, the worst loop first} -body {
    ::worksheet::worst [list [row 600 60] [row 500 70] [row 550 65]]
} -result {600 60}

test worst-2 {the highest crossing and least margin are taken, the worst loop last} -body {
    ::worksheet::worst [list [row 550 65] [row 500 70] [row 600 60]]
} -result {600 60}

test worst-3 {crossing and margin are each taken from their own loop} -body {
    ::worksheet::worst [list [row 500 60] [row 600 70]]
} -result {600 60}

test worst-4 {no loop fails} -body {
    fails_with {::worksheet::worst {}} {no loops to choose from}
} -result {1 1}

# BAD INPUTS
test input-corner {an unknown corner fails and names the known ones} -body {
    fails_with {::worksheet::compute $tables $design ss_125} {corner 'ss_125' has no worksheet (known: tt, *}
} -result {1 1}

test input-missing-table {a missing PMOS table fails and names it} -body {
    set folder [tables_with {sg13_lv_nmos_tt_27.csv sg13_lv_nmos_tt_27_w20.csv}]
    fails_with {::worksheet::compute $folder $design tt} {the sg13_lv_pmos table at tt_27 in * cannot be used: table * cannot be read*}
} -cleanup {
    ::sizer::tables::forget
} -result {1 1}

test input-missing-wide {a missing wide twin fails and names it} -body {
    set folder [tables_with {sg13_lv_nmos_tt_27.csv sg13_lv_pmos_tt_27.csv sg13_lv_nmos_tt_27_w20.csv}]
    fails_with {::worksheet::compute $folder $design tt} {the sg13_lv_pmos table at tt_27 in * cannot be used: *sg13_lv_pmos_tt_27_w20.csv cannot be read*}
} -cleanup {
    ::sizer::tables::forget
} -result {1 1}

test input-garbled-table {a PMOS table with a short row fails} -body {
    set folder [tables_with {sg13_lv_nmos_tt_27.csv sg13_lv_nmos_tt_27_w20.csv sg13_lv_pmos_tt_27_w20.csv} \
        {table_short_row.csv sg13_lv_pmos_tt_27.csv}]
    fails_with {::worksheet::compute $folder $design tt} {*sg13_lv_pmos_tt_27.csv line 3 has 13 fields, the header 14*}
} -cleanup {
    ::sizer::tables::forget
} -result {1 1}

test input-garbled-sizes {a garbled sizes file fails} -body {
    list [catch {::worksheet::compute $tables [file join $cases garbled.sizes] tt}]
} -result 1

test input-no-loops {sizes of the core alone fail and name the missing section} -body {
    fails_with {::worksheet::compute $tables [file join $cases first_slice.sizes] tt} {*first_slice.sizes has no loop section}
} -result {1 1}

test input-no-up-units {sizes without the up-mirror's units fail} -body {
    fails_with {::worksheet::compute $tables [file join $cases worksheet_no_up_units.sizes] tt} {*has no bias up_units}
} -result {1 1}

test cli-1 {the command prints the table at the three corners} -body {
    set text [exec tclsh $worksheet -tables $tables -sizes $design]
    list [regexp {^\s+tt\s+ss_hot\s+ff_cold\n} $text] [llength [regexp -all -inline -line {^phase margin \(deg\)} $text]]
} -result {1 1}

test cli-2 {a missing tables folder fails with status 1 and says why} -body {
    set status [catch {exec tclsh $worksheet -tables [file join $root build no_tables]} message options]
    list $status [lindex [dict get $options -errorcode] 2] [string match {loop worksheet: the sg13_lv_nmos table*cannot be read*} $message]
} -result {1 1 1}

test cli-3 {an unknown option fails with status 2} -body {
    set status [catch {exec tclsh $worksheet -table $tables} message options]
    list $status [lindex [dict get $options -errorcode] 2] [string match usage:* $message]
} -result {1 2 1}

# BENCH VALUES
test values-1 {a row at a corner is read} -body {
    ::worksheet::bench_value [file join $cases worksheet_values.csv] loop_ugf tt
} -result 588.717

test values-2 {a row at a corner with a condition is told apart from the plain corner} -body {
    list [::worksheet::bench_value [file join $cases worksheet_values.csv] gain_1g9 tt] \
        [::worksheet::bench_value [file join $cases worksheet_values.csv] gain_1g9_125c {tt temp=125}]
} -result {27.44196 24.42818}

test values-missing-file {a missing values file fails} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values_none.csv] loop_ugf tt} {bench values * cannot be read}
} -result {1 1}

test values-missing-row {a row that the run did not print fails} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values.csv] loop_ugf ss_hot} {* holds 0 rows loop_ugf at ss_hot, not one}
} -result {1 1}

test values-header {a file with another header fails} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values_header.csv] loop_ugf tt} {* does not start with the header *}
} -result {1 1}

test values-garbled {a value that is not a number fails} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values_garbled.csv] loop_ugf tt} {*row loop_ugf at tt is 'nan', not a number}
} -result {1 1}

test values-short {a line with a field missing fails} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values_short.csv] loop_ugf tt} {* does not have 5 fields}
} -result {1 1}

test values-layout {a figure of the extracted netlist fails, the worksheet being held to the schematic} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values_layout.csv] loop_ugf tt} {*is on the 'layout', not the schematic}
} -result {1 1}

test values-twice {a row printed twice at one corner fails} -body {
    fails_with {::worksheet::bench_value [file join $cases worksheet_values_twice.csv] loop_ugf tt} {* holds 2 rows loop_ugf at tt, not one}
} -result {1 1}

# LIMITS
test within-1 {a figure just inside either limit passes} -body {
    list [::worksheet::within x 0.901 0.9 1.9] [::worksheet::within x 1.899 0.9 1.9]
} -result {{} {}}

test within-2 {a figure just below the lower limit is a miss} -body {
    ::worksheet::within x 0.899 0.9 1.9
} -result {x is 0.899, outside 0.9 to 1.9}

test within-3 {a figure just above the upper limit is a miss} -body {
    ::worksheet::within x 1.901 0.9 1.9
} -result {x is 1.901, outside 0.9 to 1.9}

test within-4 {a figure that is not a number fails} -body {
    fails_with {::worksheet::within x nan 0.9 1.9} {x: 'nan' is not a number}
} -result {1 1}

test ratio-1 {a ratio of a figure to a worksheet figure of zero fails} -body {
    fails_with {::worksheet::bench_ratio 588 0} {a ratio needs two positive numbers, got '0'}
} -result {1 1}

test ratio-2 {a negative figure fails} -body {
    fails_with {::worksheet::bench_ratio -588 445} {a ratio needs two positive numbers, got '-588'}
} -result {1 1}

test ratio-3 {a figure that is not a number fails} -body {
    fails_with {::worksheet::bench_ratio NaN 445} {a ratio needs two positive numbers, got 'NaN'}
} -result {1 1}

# AGAINST THE BENCHES
# The worksheet takes the OTA tail from the W/L ratios. The feed is now
# cascoded and its drain matched to its diode's, so the built chain runs
# near that tail, and at tt the bench's crossing is 1.04 times the
# worksheet's and its 10 kHz gain 1.7 dB lower. Each band holds that offset
# and is narrow enough that a crossing off by a factor of 2 (18 dB at
# 10 kHz over three stages) fails, and a loop of the wrong sense moves the
# margin by 180 degrees.
set ugf_ratio_low 0.7
set ugf_ratio_high 1.4
set margin_span 10.0
set gain_10k_low -7.0
set gain_10k_high 4.0

# One signoff sim of both benches at tt, about 15 s
proc bench_values {} {
    global root bench_folder
    if {![info exists bench_folder]} {
        set folder [file join $root build worksheet_test]
        exec sh -c {cd "$0" && signoff sim signoff/dcamp.toml loopgain ac --schematic --corner tt --samples 0 -j 2 --out "$1" 2>&1} \
            $root $folder
        set bench_folder $folder
    }
    return [file join $bench_folder spec values.csv]
}

test bench-ugf "the loop-gain bench's highest crossing at tt is $ugf_ratio_low to $ugf_ratio_high times the worksheet's" -body {
    set bench [::worksheet::bench_value [bench_values] loop_ugf tt]
    set hand [dict get [::worksheet::compute $tables $design tt] ugf_khz]
    ::worksheet::within "loop_ugf over the worksheet's" [::worksheet::bench_ratio $bench $hand] \
        $ugf_ratio_low $ugf_ratio_high
} -result {}

test bench-margin "the loop-gain bench's least phase margin at tt is within $margin_span degrees of the worksheet's" -body {
    set bench [::worksheet::bench_value [bench_values] loop_phase_margin tt]
    set hand [dict get [::worksheet::compute $tables $design tt] pm_deg]
    ::worksheet::within "loop_phase_margin less the worksheet's" [expr {$bench - $hand}] \
        [expr {-$margin_span}] $margin_span
} -result {}

test bench-10k "the ac bench's gain at 10 kHz at tt is $gain_10k_low to $gain_10k_high dB from the worksheet's" -body {
    set bench [::worksheet::bench_value [bench_values] gain_10k tt]
    set hand [dict get [::worksheet::compute $tables $design tt] gain_10k_db]
    ::worksheet::within "gain_10k less the worksheet's" [expr {$bench - $hand}] $gain_10k_low $gain_10k_high
} -result {}

cleanupTests
