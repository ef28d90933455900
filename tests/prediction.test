package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
set cases [file join $root tests cases]
set design [::sizer::sizes::load [file join $root design dcamp.sizes]]
set corners $::sizer::estimate::spec_corners
set wiring {input {2.0 0.5 1.0} n1 {5.0 1.0 2.0} n2 {5.0 1.0 2.0} output {8.0 1.0 3.0}}

# Schematic gains as signoff sim would give them, for the comparisons
set schematic [dict create \
    core {tt 29.41 ss_hot 27.36 ff_cold 30.30 sf 29.77 fs 29.31} \
    block {tt 28.76 ss_hot 26.70 ff_cold 29.61 sf 29.10 fs 28.70}]

# HELPERS
proc case {name} {
    return [file join $::cases $name]
}

# The model with the loops' term and the wiring at each corner
proc model_gains {} {
    global tables design wiring corners
    set result {}
    foreach corner $corners {
        dict set result $corner [dict get [::sizer::model::evaluate $tables $design $corner \
            -loop [dict get $design loop] -wiring $wiring] gain_db]
    }
    return $result
}

# The block's extracted gains at every corner, the model's moved by offset
proc offset_gains {offset} {
    set result {}
    dict for {corner gain} [model_gains] {
        dict set result $corner [expr {$gain - $offset}]
    }
    return $result
}

proc table_rows {text} {
    return [lmap line [lrange [split $text \n] 1 end] {regexp -inline -all {\S+} $line}]
}

# EXTRACTED GAINS
test extracted-read "the core's and the block's extracted gains are read at the five corners" -body {
    ::sizer::model::extracted_gains [case prediction_values.csv] $corners
} -result {core {tt 27.41093 ss_hot 25.38720 ff_cold 28.47451 sf 27.73168 fs 27.30129} block {tt 25.61204 ss_hot 23.70311 ff_cold 26.58407 sf 25.90922 fs 25.57716}}

test extracted-schematic "a values file whose block rows are on the schematic fails" -body {
    ::sizer::model::extracted_gains [case prediction_values_schematic.csv] $corners
} -returnCodes error -match glob -result {*row gain_1g9 at tt is '25.61204' on 'schematic', not an extracted figure}

test extracted-no-layout "a values file with no layout rows fails" -body {
    ::sizer::model::extracted_gains [case prediction_values_no_layout.csv] $corners
} -returnCodes error -match glob -result {*row core_gain_1g9 at tt is '27.41093' on 'schematic', not an extracted figure}

test extracted-garbled "a values row of four fields fails" -body {
    ::sizer::model::extracted_gains [case prediction_values_garbled.csv] $corners
} -returnCodes error -match glob -result {*'gain_1g9,sf,25.90922,dB' does not have 5 fields}

test extracted-nan "a gain that is not a number fails" -body {
    ::sizer::model::extracted_gains [case prediction_values_nan.csv] $corners
} -returnCodes error -match glob -result {*row gain_1g9 at ff_cold is 'nan', not a number}

test extracted-twice "a corner given twice fails" -body {
    ::sizer::model::extracted_gains [case prediction_values_twice.csv] $corners
} -returnCodes error -match glob -result {*holds row gain_1g9 at tt twice}

test extracted-corner-missing "a corner without its extracted gain fails" -body {
    ::sizer::model::extracted_gains [case prediction_values_four.csv] $corners
} -returnCodes error -match glob -result {*holds no extracted gain_1g9 at fs}

test extracted-corner-other "a gain at a place that is none of the corners fails" -body {
    ::sizer::model::extracted_gains [case prediction_values.csv] {tt ss_hot ff_cold sf}
} -returnCodes error -match glob -result {*row core_gain_1g9 at 'fs' is at none of the corners tt, ss_hot, ff_cold, sf}

test extracted-missing "a missing values file fails" -body {
    ::sizer::model::extracted_gains [case no_such_values.csv] $corners
} -returnCodes error -match glob -result {sign-off values */no_such_values.csv cannot be read; run signoff first}

# COMPARISON AFTER EXTRACTION
test extracted-table "the terms add up to the model, and the error is the model less the extracted gain" -body {
    set extracted [dict get [::sizer::model::extracted_gains [case prediction_values.csv] $corners] block]
    lassign [::sizer::model::compare_block_extracted $tables $design $wiring $extracted] text failures
    set checks {}
    foreach row [table_rows $text] {
        lassign $row corner bare loops wiring_term model measured error
        lappend checks $corner [expr {abs($bare + $loops + $wiring_term - $model) < 0.015}] \
            [expr {abs($model - $measured - $error) < 0.015}] \
            [expr {abs($measured - [dict get $extracted $corner]) <= 0.005}] \
            [expr {$loops < 0 && $wiring_term < 0}]
    }
    list [lindex [split $text \n] 0] $checks
} -result {{corner       bare    loops   wiring    model  extract   error} {tt 1 1 1 1 ss_hot 1 1 1 1 ff_cold 1 1 1 1 sf 1 1 1 1 fs 1 1 1 1}}

test extracted-model "the model column is the model with the loops' term and the wiring" -body {
    set extracted [dict get [::sizer::model::extracted_gains [case prediction_values.csv] $corners] block]
    lassign [::sizer::model::compare_block_extracted $tables $design $wiring $extracted] text
    set model [model_gains]
    lmap row [table_rows $text] {
        expr {abs([lindex $row 4] - [dict get $model [lindex $row 0]]) < 0.005}
    }
} -result {1 1 1 1 1}

test extracted-past-limit "an extracted block just past 1.5 dB either way fails at every corner, naming it" -body {
    lmap offset {1.51 -1.51} {
        lindex [::sizer::model::compare_block_extracted $tables $design $wiring [offset_gains $offset]] 1
    }
} -result {{{tt: 1.51 dB off the extracted block} {ss_hot: 1.51 dB off the extracted block} {ff_cold: 1.51 dB off the extracted block} {sf: 1.51 dB off the extracted block} {fs: 1.51 dB off the extracted block}} {{tt: -1.51 dB off the extracted block} {ss_hot: -1.51 dB off the extracted block} {ff_cold: -1.51 dB off the extracted block} {sf: -1.51 dB off the extracted block} {fs: -1.51 dB off the extracted block}}}

test extracted-inside "an extracted block equal to the model, or 1.49 dB off either way, passes" -body {
    lmap offset {0 1.49 -1.49} {
        llength [lindex [::sizer::model::compare_block_extracted $tables $design $wiring [offset_gains $offset]] 1]
    }
} -result {0 0 0}

test extracted-at-limit "an error of exactly the limit passes" -body {
    set model [dict get [model_gains] tt]
    set measured [expr {$model - 1.5}]
    set limit [expr {abs($model - $measured)}]
    llength [lindex [::sizer::model::compare_block_extracted $tables $design $wiring \
        [dict create tt $measured] $limit] 1]
} -result 0

test extracted-one-corner "one corner past the limit fails alone" -body {
    set extracted [offset_gains 0]
    dict set extracted ss_hot [expr {[dict get $extracted ss_hot] + 1.6}]
    lindex [::sizer::model::compare_block_extracted $tables $design $wiring $extracted] 1
} -result {{ss_hot: -1.60 dB off the extracted block}}

# THE THREE TABLES
test prediction-report "the report holds the three tables, the wiring table's caveat in its heading" -body {
    set extracted [::sizer::model::extracted_gains [case prediction_values.csv] $corners]
    lassign [::sizer::model::prediction $tables $design $wiring $schematic $extracted] report
    set lines [split $report \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 7] [lindex $lines 8] [lindex $lines 15] [lindex $lines 16] \
        [lmap index {1 9 17} {lindex [regexp -inline -all {\S+} [lindex $lines $index]] 0}] \
        [lmap index {6 14 22} {lindex [regexp -inline -all {\S+} [lindex $lines $index]] 0}]
} -result {23 {Gain at 1.9 GHz (dB): model, core_ac on the schematic and after extraction} {The loops' load is left out, as core_ac has none.} {Gain at 1.9 GHz (dB): model with the loops' term against the block's ac on the schematic} {Gain at 1.9 GHz (dB): model with the loops' term and the wiring table against the block's ac after extraction} {The wiring table holds the core's nodes only, not the taps and sense resistors that the block adds to the stage outputs.} {corner corner corner} {fs fs fs}}

test prediction-core-unchanged "the first table is that of the core comparison alone" -body {
    set extracted [::sizer::model::extracted_gains [case prediction_values.csv] $corners]
    lassign [::sizer::model::prediction $tables $design $wiring $schematic $extracted] report
    lassign [::sizer::model::compare $tables $design $wiring [dict get $schematic core] [dict get $extracted core]] core
    expr {[join [lrange [split $report \n] 1 6] \n] eq $core}
} -result 1

test prediction-block-schematic "the block's schematic gains are passed in, not read from the values file" -body {
    set extracted [::sizer::model::extracted_gains [case prediction_values.csv] $corners]
    lassign [::sizer::model::prediction $tables $design $wiring $schematic $extracted] report
    lmap line [lrange [split $report \n] 10 14] {
        lindex [regexp -inline -all {\S+} $line] 4
    }
} -result {28.76 26.70 29.61 29.10 28.70}

test prediction-failures "a miss of the extracted block is among the failures, with the corner" -body {
    set extracted [::sizer::model::extracted_gains [case prediction_values.csv] $corners]
    dict set extracted block [offset_gains 0]
    dict set extracted block fs [expr {[dict get $extracted block fs] - 1.7}]
    lsearch -all -inline [lindex [::sizer::model::prediction $tables $design $wiring $schematic $extracted] 1] \
        {*extracted block*}
} -result {{fs: 1.70 dB off the extracted block}}

# GAINS PRINTED BY SIGNOFF SIM
set printed_ac "signoff 1.6c: dcamp (analog, ihp-sg13g2); logs in build/prediction/ac_ss_hot
ac ss_hot temp=125: gain_1g9_db=25.289, gain_10k_db=-57.91, gain_peak_db=55.606
ac ss_hot: gain_1g9_db=26.7, gain_10k_db=-59.808, gain_peak_db=56.764
row gain_1g9, met on the schematic: 26.6997 dB (at least 22) at ss_hot"

test printed-corner "the gain is taken from the line of the corner alone, not its 125 C line" -body {
    ::sizer::model::printed_gain $printed_ac ac ss_hot
} -result 26.7

test printed-core "core_ac's line is read the same way" -body {
    ::sizer::model::printed_gain "core_ac tt: gain_1g9_db=29.412, gain_10k_db=-2.1" core_ac tt
} -result 29.412

test printed-other-bench "core_ac's line is not read as that of ac" -body {
    ::sizer::model::printed_gain "core_ac tt: gain_1g9_db=29.412" ac tt
} -returnCodes error -result {signoff sim of ac at tt printed no line 'ac tt: ...'}

test printed-no-line "output without the corner's line fails" -body {
    ::sizer::model::printed_gain $printed_ac ac tt
} -returnCodes error -result {signoff sim of ac at tt printed no line 'ac tt: ...'}

test printed-no-gain "a line without gain_1g9_db fails" -body {
    ::sizer::model::printed_gain "ac tt: gain_10k_db=-59.8" ac tt
} -returnCodes error -result {signoff sim of ac at tt printed no gain_1g9_db}

test printed-not-number "a gain that is not a number fails" -body {
    ::sizer::model::printed_gain "ac tt: gain_1g9_db=nan, gain_10k_db=-59.8" ac tt
} -returnCodes error -result {signoff sim of ac at tt printed gain_1g9_db=nan, not a number}

# BLOCK GAINS OF MAKE GUARD
test guard-block-gains "make guard's schematic run is still read for the block's schematic gains" -body {
    ::sizer::guard::block_gains [case prediction_values_schematic.csv]
} -result {tt 25.61204 ss_hot 23.70311 ff_cold 26.58407 sf 25.90922 fs 25.57716}

test guard-block-layout "the extracted values file holds no schematic gains for make guard" -body {
    ::sizer::guard::block_gains [case prediction_values.csv]
} -returnCodes error -match glob -result {*holds no gain_1g9 on the schematic}

cleanupTests
