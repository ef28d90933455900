package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set cases [file join $root tests cases]

proc guard_file {name text} {
    return [makeFile $text $name]
}

set sigmas "sigma_db_1 0.2 run one\nsigma_db_2 0.15 run one\nsigma_db_3 0.12 run one\nsigma_db_4 0.1 run one\n"
set good "${sigmas}model_error_db 0.3 run two\n"

# FILE
test load-good {a guard file gives each figure with its run} -body {
    set figures [::sizer::guard::load [guard_file good.guard $good]]
    list [dict get $figures sigma_db_1 value] [dict get $figures sigma_db_1 run] \
        [dict get $figures model_error_db value] [dict get $figures model_error_db run]
} -result {0.2 {run one} 0.3 {run two}}

test load-committed {the committed guard file loads} -body {
    dict keys [::sizer::guard::load [file join $root design dcamp.guard]]
} -result {sigma_db_1 sigma_db_2 sigma_db_3 sigma_db_4 model_error_db}

test missing-figure {a file without the model error fails} -body {
    ::sizer::guard::load [guard_file missing.guard $sigmas]
} -returnCodes error -match glob -result {*has no figure model_error_db}

test missing-sigma {a file without the sigma of one replica count fails} -body {
    ::sizer::guard::load [guard_file nothree.guard [string map {"sigma_db_3 0.12 run one\n" ""} $good]]
} -returnCodes error -match glob -result {*has no figure sigma_db_3}

test missing-run {a figure without its run fails} -body {
    ::sizer::guard::load [guard_file norun.guard "sigma_db_1 0.2\n$good"]
} -returnCodes error -match glob -result {*'sigma_db_1 0.2' is not a figure, its value and its run}

test garbled-value {a value that is not a number fails} -body {
    ::sizer::guard::load [guard_file garbled.guard [string map {"sigma_db_2 0.15" "sigma_db_2 0,15"} $good]]
} -returnCodes error -match glob -result {*sigma_db_2 is '0,15', not a number}

test unknown-figure {an unknown figure fails} -body {
    ::sizer::guard::load [guard_file unknown.guard "sigma 0.2 run one\n"]
} -returnCodes error -match glob -result {*figure 'sigma' is unknown*}

test twice {a figure given twice fails} -body {
    ::sizer::guard::load [guard_file twice.guard "$good\nsigma_db_1 0.3 run three\n"]
} -returnCodes error -match glob -result {*figure sigma_db_1 is given twice}

test negative-sigma {a negative sigma fails} -body {
    ::sizer::guard::load [guard_file negative.guard [string map {"sigma_db_4 0.1" "sigma_db_4 -0.1"} $good]]
} -returnCodes error -match glob -result {*is negative}

test missing-file {a missing guard file fails} -body {
    ::sizer::guard::load [file join [temporaryDirectory] none.guard]
} -returnCodes error -match glob -result {guard band file * cannot be read}

# BAND
test band-sum {G is three sigma at the replica count plus the model error} -body {
    set figures [::sizer::guard::load [guard_file good.guard $good]]
    list [format %.3f [::sizer::guard::band $figures 1]] [format %.3f [::sizer::guard::band $figures 2]]
} -result {0.900 0.750}

test band-pessimistic {a model below the block adds nothing} -body {
    format %.3f [::sizer::guard::band {sigma_db_1 {value 0.2} model_error_db {value -0.4}} 1]
} -result 0.600

test band-count {a replica count without its sigma fails} -body {
    ::sizer::guard::band [::sizer::guard::load [guard_file good.guard $good]] 5
} -returnCodes error -result {the guard band has no sigma for 5 replica units}

# A made-up loss of 0.5 dB in the block with none in the model moves the
# model's error by 0.5 dB, and G by that much only
test not-twice {a loss in the block moves G by the model's error only} -body {
    set model {tt 27.0 ss_hot 25.0}
    set block {tt 26.9 ss_hot 24.8}
    set lossy {tt 26.4 ss_hot 24.3}
    set before [lindex [::sizer::guard::model_error $model $block] 0]
    set after [lindex [::sizer::guard::model_error $model $lossy] 0]
    set band_before [::sizer::guard::band [dict create sigma_db_1 {value 0.2} model_error_db [list value $before]] 1]
    set band_after [::sizer::guard::band [dict create sigma_db_1 {value 0.2} model_error_db [list value $after]] 1]
    format %.3f [expr {$band_after - $band_before}]
} -result 0.500

# LARGEST ERROR, BOTH ORDERS
test error-first {the largest excess of the model is taken, first corner} -body {
    ::sizer::guard::model_error {ss_hot 25.5 tt 27.0} {ss_hot 25.0 tt 26.9}
} -result {0.5 ss_hot}

test error-second {the largest excess of the model is taken, second corner} -body {
    lassign [::sizer::guard::model_error {ss_hot 25.1 tt 27.5} {ss_hot 25.0 tt 26.9}] error corner
    list [format %.3f $error] $corner
} -result {0.600 tt}

test error-missing-corner {a block corner without a model gain fails} -body {
    ::sizer::guard::model_error {tt 27.0} {tt 26.9 ss_hot 25.0}
} -returnCodes error -result {the model has no gain at ss_hot}

test error-garbled {a garbled block gain fails} -body {
    ::sizer::guard::model_error {tt 27.0} {tt nan}
} -returnCodes error -result {the block's gain at tt is 'nan', not a number}

# SIGMA
# 1, 2, 3, 4: mean 2.5, squares 5, sample variance 5 / 3
test sigma-hand {the sample sigma of four gains} -body {
    format %.4f [::sizer::guard::sigma {1 2 3 4}]
} -result 1.2910

test sigma-one {one sample gives no sigma} -body {
    ::sizer::guard::sigma {1}
} -returnCodes error -result {a sigma needs two samples or more, got 1}

test samples-missing {a sample run without its log fails} -body {
    ::sizer::guard::sample_gains [makeDirectory no_samples] ss_hot 2
} -returnCodes error -match glob -result {sample 1 has no log *}

test samples-garbled {a sample log without its gain fails} -body {
    set folder [makeDirectory garbled_samples]
    file mkdir [file join $folder spec ac ss_hot_sample_1]
    set channel [open [file join $folder spec ac ss_hot_sample_1 run.log] w]
    puts $channel "gain_10k_db = -40"
    close $channel
    ::sizer::guard::sample_gains $folder ss_hot 1
} -returnCodes error -match glob -result {*holds no gain_1g9_db}

test block-garbled {a values file without gain_1g9 on the schematic fails} -body {
    ::sizer::guard::block_gains [file join $cases crossings_garbled.csv]
} -returnCodes error -match glob -result {*does not have 5 fields}

# NETLISTS AT EACH REPLICA COUNT
test variants {each count's netlists hold that many replica units and an up-mirror derived for them} -body {
    set folder [makeDirectory guard_variants]
    ::sizer::guard::variants [file join $root design dcamp.sizes] $folder
    set result {}
    foreach count $::sizer::guard::units {
        set sizes [::sizer::sizes::load [file join $folder units_$count dcamp.sizes]]
        set channel [open [file join $folder units_$count dcamp.spice] r]
        set text [read $channel]
        close $channel
        set replicas [regexp -all -line {^XMR\d+\s+vcm vcm vss vss} $text]
        lappend result [expr {$replicas == $count && [dict get $sizes bias up_units] eq [::sizer::sizes::derived_up_units $sizes]}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
