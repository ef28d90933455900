package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
set design [::sizer::sizes::load [file join $root design dcamp.sizes]]
set omega [expr {2 * acos(-1) * 1.9e9}]

# HELPERS
proc with {path value} {
    global design
    set sizes $design
    dict set sizes {*}$path $value
    return $sizes
}

# The design with every stage's input device changed by a script
proc with_input {key value} {
    global design
    set sizes $design
    set stages {}
    foreach stage [dict get $sizes stages] {
        dict set stage devices input $key $value
        lappend stages $stage
    }
    dict set sizes stages $stages
    dict set sizes unit input $key $value
    return $sizes
}

proc gain {sizes {corner tt}} {
    return [dict get [::sizer::model::evaluate $::tables $sizes $corner] gain_db]
}

# HAND CALCULATION
# Stage 3 drives 400 fF alone, so A3 = -(gm - jw Cdg) / (gds + jw (Cdd + CL)).
# Stage 2 sees stage 3's gate through its Miller term,
# A2 = -(gm - jw Cdg) / (gds + jw Cdd + jw (Cgg - Cgd A3)).
set stage {gm 10000.0 gds 1000.0 cgg 60.0 cgd 10.0 cdg 30.0 cdd 40.0 cn 0.0}

proc complex_divide {a_re a_im b_re b_im} {
    set d [expr {$b_re * $b_re + $b_im * $b_im}]
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $d}] [expr {($a_im * $b_re - $a_re * $b_im) / $d}]]
}

proc hand_stage_gains {stage} {
    global omega
    dict with stage {}
    set w [expr {$omega * 1e-15}]
    lassign [complex_divide [expr {-$gm * 1e-6}] [expr {$w * $cdg}] \
        [expr {$gds * 1e-6}] [expr {$w * ($cdd + 400.0)}]] a3_re a3_im
    set load_re [expr {$gds * 1e-6 - $w * $cgd * -$a3_im}]
    set load_im [expr {$w * ($cdd + $cgg) - $w * $cgd * $a3_re}]
    lassign [complex_divide [expr {-$gm * 1e-6}] [expr {$w * $cdg}] $load_re $load_im] a2_re a2_im
    return [list [expr {20 * log10(hypot($a2_re, $a2_im))}] [expr {20 * log10(hypot($a3_re, $a3_im))}]]
}

proc solver_stage_gains {stage} {
    set result [::sizer::model::solve [list $stage $stage $stage] {0 0 0 400.0}]
    return [lrange [dict get $result stages_db] 1 2]
}

test hand-stages "stages 2 and 3 agree with a hand calculation" -body {
    lmap model [solver_stage_gains $stage] hand [hand_stage_gains $stage] {
        expr {abs($model - $hand) < 0.01}
    }
} -result {1 1}

test hand-swapped "Cgd and Cdg swapped move stage 2 off the hand calculation" -body {
    set swapped $stage
    dict set swapped cgd [dict get $stage cdg]
    dict set swapped cdg [dict get $stage cgd]
    set model [lindex [solver_stage_gains $swapped] 0]
    set hand [lindex [hand_stage_gains $stage] 0]
    expr {abs($model - $hand) > 0.2}
} -result 1

test hand-doubled "a doubled gm moves stage 3 by about 6 dB" -body {
    set doubled $stage
    dict set doubled gm [expr {2 * [dict get $stage gm]}]
    set model [lindex [solver_stage_gains $doubled] 1]
    set hand [lindex [hand_stage_gains $stage] 1]
    expr {abs($model - $hand - 6.02) < 0.05}
} -result 1

# DESIGN POINT
# 2 sides x (N1 + N2 + N3) units x 5 um x the density
test design-current "the model's current is that of the sizes" -body {
    set units 0
    foreach stage [dict get $design stages] {
        incr units [dict get $stage scale]
    }
    set hand [expr {2 * $units * 5.0 * [dict get $design density_ua_um] * 1e-3}]
    expr {abs([dict get [::sizer::model::evaluate $tables $design tt] current_ma] - $hand) < 1e-9}
} -result 1

test design-constraints "the model reports the load's saturation margin and gate" -body {
    set constraints [dict get [::sizer::model::evaluate $tables $design ss_hot] constraints]
    list [expr {[dict get $constraints saturation_margin] > 0}] \
        [expr {[dict get $constraints load_gate] > 0.15}]
} -result {1 1}

test design-loops "the loops' load is a term of its own that lowers the gain" -body {
    set bare [gain $design]
    set loaded [dict get [::sizer::model::evaluate $tables $design tt -loops {0 20 20 0}] gain_db]
    expr {$loaded < $bare - 0.5}
} -result 1

test design-loop-term "the loops' term of a loop loads the stage outputs and not the input" -body {
    set result [::sizer::model::evaluate $tables $design tt -loop {
        sense {device rhigh w 0.5 l 17.0} input {device sg13_lv_nmos w 2.0 l 3.7 fingers 1}
        pmirror {device sg13_lv_pmos w 4.0 l 1.85 fingers 1} nmirror {device sg13_lv_nmos w 0.2 l 8.0 fingers 1}
        tail {device sg13_lv_nmos w 1.0 l 4.0 fingers 1} cint {device cap_cmim w 28.0 l 28.0}}]
    set terms [dict get $result loop_terms]
    list [lindex $terms 0] [expr {[lindex $terms 1 1] > 10}] [expr {[dict get $result gain_db] < [gain $design] - 0.3}]
} -result {{0.0 0.0} 1 1}

# A conductance of 1 / 500 ohm on the input node halves the source's
# voltage there, so the chain loses about 6.02 dB (the gate's own
# capacitance sees 250 ohm instead of 500, which moves it by 0.02 dB)
test solve-conductance "a conductance on a node enters the solve" -body {
    set stages [dict get [::sizer::model::evaluate $tables $design tt] chain stages]
    set bare [dict get [::sizer::model::solve $stages {0 0 0 400}] gain_db]
    set loaded [dict get [::sizer::model::solve $stages {0 0 0 400} {2000 0 0 0}] gain_db]
    expr {abs($bare - $loaded - 6.02) < 0.1}
} -result 1

test solve-conductance-count "a conductance list of the wrong length fails" -body {
    set stages [dict get [::sizer::model::evaluate $tables $design tt] chain stages]
    ::sizer::model::solve $stages {0 0 0 400} {0 0}
} -returnCodes error -match glob -result {*4 node capacitances and conductances}

# OUTSIDE THE TABLES
test outside-length "a length just past the tables fails" -body {
    gain [with_input l 1.01]
} -returnCodes error -match glob -result {*L 1.01 um is outside the table*}

test outside-vds "a density whose vcm lies past the tables' |Vds| fails" -body {
    gain [with density_ua_um 400]
} -returnCodes error -match glob -result {*outside the table*}

test outside-vov "a density past the top of the overdrive sweep fails" -body {
    gain [with density_ua_um 2000]
} -returnCodes error -match glob -result {*outside the table*}

test outside-finger "a finger width that no table holds fails" -body {
    gain [with_input fingers 3]
} -returnCodes error -match glob -result {*has no table*}

# INPUT
test missing-table "a folder without tables fails" -body {
    ::sizer::tables::forget
    ::sizer::model::evaluate [makeDirectory model_empty] $design tt
} -returnCodes error -match glob -result {*cannot be read*}

test garbled-table "a garbled table fails" -setup {
    ::sizer::tables::forget
    set folder [makeDirectory model_garbled]
    foreach path [glob -directory $tables *.csv] {
        file copy -force $path $folder
    }
    set channel [open [file join $folder sg13_lv_nmos_tt_27.csv] a]
    puts $channel "0.13,2,0.55,0.6,0.45,0.15,0.2,x,1,1,1,1,1,1"
    close $channel
} -body {
    ::sizer::model::evaluate $folder $design tt
} -cleanup {
    ::sizer::tables::forget
} -returnCodes error -match glob -result {*id_uA_per_um is not a number ('x')*}

test missing-corner "an unknown corner fails" -body {
    ::sizer::model::evaluate $tables $design nocorner
} -returnCodes error -match glob -result {*corner 'nocorner' is unknown*}

test nokit "the kit nokit fails" -body {
    gain [with kit nokit]
} -returnCodes error -match glob -result {*kit 'nokit' has no device tables*}

# core_ac on the schematic of the first slice, with NMOS neutralisers and
# the same bias (signoff sim signoff/dcamp.toml core_ac --schematic at
# commit 8ac88d1)
foreach {corner simulated} {tt 29.97 ss_hot 27.79 ff_cold 31.38} {
    test nmos-neutraliser-$corner "the first slice with NMOS neutralisers agrees with ngspice at $corner" -body {
        set sizes [::sizer::sizes::load [file join $root tests cases first_slice.sizes]]
        set model [gain $sizes $corner]
        expr {abs($model - $simulated) < 0.3 ? "agrees" : "model $model dB"}
    } -result agrees
}

test neutral-outside "a neutraliser bias past the tables fails" -body {
    set table [::sizer::tables::load_neutral $tables tt_27]
    ::sizer::tables::neutral_value $table cn_fF_per_um 0.86 0.13 2 5.0
} -returnCodes error -match glob -result {*neutraliser bias 0.86 V is outside the table*}

test neutral-finger-outside "a neutraliser finger wider than any table fails" -body {
    set table [::sizer::tables::load_neutral $tables tt_27]
    ::sizer::model::neutraliser $table {w 6.0 l 0.13 fingers 1} 0.6
} -returnCodes error -match glob -result {*neutraliser finger 6.0 um is outside the table*}

test neutral-garbled "a neutraliser table with other columns fails" -body {
    set path [makeFile "w_um,l_um,ng,v_V,cn_fF_per_um\n5,0.13,2,0.4,1.0" neutral_garbled.csv]
    ::sizer::tables::read_neutral $path
} -returnCodes error -match glob -result {*does not have the columns*}

test neutral-missing "a missing neutraliser table fails" -body {
    ::sizer::tables::forget
    ::sizer::tables::load_neutral [makeDirectory model_no_neutral] tt_27
} -returnCodes error -match glob -result {*cannot be read*}

test wiring-missing-node "wiring without a node of the chain fails" -body {
    ::sizer::model::evaluate $tables $design tt -wiring {input {1 0 0} n1 {1 0 0} n2 {1 0 0}}
} -returnCodes error -match glob -result {*the wiring holds no node 'output'*}

# SIGN-OFF VALUES
test values-read "extracted gains are read per corner" -body {
    set path [makeFile "row,where,value,unit,netlist\ncore_gain_1g9,tt,28.5,dB,layout\nother,tt,1,mA,layout\ncore_gain_1g9,ss_hot,26.5,dB,layout" values_good.csv]
    ::sizer::model::signoff_values $path core_gain_1g9
} -result {tt 28.5 ss_hot 26.5}

test values-quoted "a quoted place with commas, as signoff writes a mismatch row, is one field" -body {
    set path [makeFile "row,where,value,unit,netlist\noffset_3sigma,\"tt, 3sigma of 40 samples\",-14.99,mV,schematic\ncore_gain_1g9,tt,28.5,dB,layout" values_quoted.csv]
    ::sizer::model::signoff_values $path core_gain_1g9
} -result {tt 28.5}

test values-fields "a row of six fields fails" -body {
    set path [makeFile "row,where,value,unit,netlist\ncore_gain_1g9,tt,28.5,dB,layout,extra" values_six.csv]
    ::sizer::model::signoff_values $path core_gain_1g9
} -returnCodes error -match glob -result {*does not have 5 fields}

test values-schematic "a schematic figure is refused as an extracted one" -body {
    set path [makeFile "row,where,value,unit,netlist\ncore_gain_1g9,tt,28.5,dB,schematic" values_schematic.csv]
    ::sizer::model::signoff_values $path core_gain_1g9
} -returnCodes error -match glob -result {*not an extracted figure*}

test values-missing "a missing values file fails" -body {
    ::sizer::model::signoff_values [file join $root no_such.csv] core_gain_1g9
} -returnCodes error -match glob -result {*cannot be read*}

test values-garbled "a values file with another header fails" -body {
    set path [makeFile "corner,gain\ntt,28.5" values_garbled.csv]
    ::sizer::model::signoff_values $path core_gain_1g9
} -returnCodes error -match glob -result {*does not start with the header*}

test compare-limit "an error just past 1.5 dB fails the comparison and one just inside passes" -body {
    set bare [gain $design]
    set wired [dict get [::sizer::model::evaluate $tables $design tt -wiring {input {0 0 0} n1 {0 0 0} n2 {0 0 0} output {0 0 0}}] gain_db]
    set inside [lindex [::sizer::model::compare $tables $design {input {0 0 0} n1 {0 0 0} n2 {0 0 0} output {0 0 0}} \
        [dict create tt [expr {$bare - 1.49}]] [dict create tt [expr {$wired + 1.49}]]] 1]
    set outside [lindex [::sizer::model::compare $tables $design {input {0 0 0} n1 {0 0 0} n2 {0 0 0} output {0 0 0}} \
        [dict create tt [expr {$bare - 1.51}]] [dict create tt [expr {$wired + 1.51}]]] 1]
    list [llength $inside] [llength $outside]
} -result {0 2}

# MODEL AGAINST THE BLOCK
# The model with the loops' term against the block's ac on the schematic
# at the five corners, within 0.3 dB. One signoff sim of the ac bench,
# about 5 s; a failed run or a missing gain fails.
test block-prediction-1 {the model with the loops' term is within 0.3 dB of the block's ac on the schematic at every corner} -body {
    set folder [file join $root build test_block_prediction]
    exec sh -c {cd "$0" && signoff sim signoff/dcamp.toml ac --schematic --corner tt,ss_hot,ff_cold,sf,fs --samples 0 -j 2 --out "$1" 2>&1} \
        $root $folder
    set block [::sizer::guard::block_gains [file join $folder spec values.csv]]
    lassign [::sizer::model::compare_block $tables $design $block 0.3] text failures
    list [lsort [dict keys $block]] $failures
} -result {{ff_cold fs sf ss_hot tt} {}}

test block-prediction-2 {a block 0.31 dB off the model either way fails the 0.3 dB limit, and 0.29 dB does not} -body {
    set model [dict get [::sizer::model::evaluate $tables $design tt -loop [dict get $design loop]] gain_db]
    lmap offset {0.31 -0.31 0.29 -0.29} {
        llength [lindex [::sizer::model::compare_block $tables $design [dict create tt [expr {$model + $offset}]] 0.3] 1]
    }
} -result {1 1 0 0}

cleanupTests
