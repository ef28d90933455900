package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set cases [file join $root tests cases]

proc guard_file {name text} {
    return [makeFile $text $name]
}

set point "scales 4 4 4\ndensity_ua_um 26.98\nreplica_units 2\nsamples 40\n"
set sigmas "sigma_db_1 0.2 run one\nsigma_db_2 0.15 run one\nsigma_db_3 0.12 run one\nsigma_db_4 0.1 run one\n"
set good "${point}${sigmas}model_error_db 0.3 run two\n"

# FILE
test load-good {a guard file gives each figure with its run} -body {
    set figures [::sizer::guard::load [guard_file good.guard $good]]
    list [dict get $figures sigma_db_1 value] [dict get $figures sigma_db_1 run] \
        [dict get $figures model_error_db value] [dict get $figures model_error_db run]
} -result {0.2 {run one} 0.3 {run two}}

test load-committed {the committed guard file loads} -body {
    dict keys [::sizer::guard::load [file join $root design dcamp.guard]]
} -result {sigma_db_1 sigma_db_2 sigma_db_3 sigma_db_4 model_error_db samples point}

test missing-figure {a file without the model error fails} -body {
    ::sizer::guard::load [guard_file missing.guard $point$sigmas]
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

# POINT IN THE FILE
test load-point {a guard file gives the point it was measured at and its sample count} -body {
    set figures [::sizer::guard::load [guard_file good.guard $good]]
    list [dict get $figures point] [dict get $figures samples]
} -result {{scales {4 4 4} density_ua_um 26.98 replica_units 2} 40}

test load-committed-point {the committed guard file was measured at N 4, 4, 4, 28.19 uA/um, 1 unit, 200 samples} -body {
    set figures [::sizer::guard::load [file join $root design dcamp.guard]]
    list [::sizer::guard::describe [dict get $figures point]] [dict get $figures samples]
} -result {{N 4, 4, 4 at 28.19 uA/um with 1 replica unit} 200}

foreach field {scales density_ua_um replica_units samples} {
    test point-missing-$field "a file without $field fails" -body {
        ::sizer::guard::load [guard_file no_$field.guard [regsub -line "^$field .*\n" $good ""]]
    } -returnCodes error -match glob -result "*has no $field, so the point that it was measured at is not known"
}

test point-garbled-scales {scales with commas fail} -body {
    ::sizer::guard::load [guard_file commas.guard [string map {"scales 4 4 4" "scales 4, 4, 4"} $good]]
} -returnCodes error -match glob -result {*scales '4, 4, 4' are not three whole stage scales}

test point-two-scales {two scales fail} -body {
    ::sizer::guard::load [guard_file two.guard [string map {"scales 4 4 4" "scales 4 4"} $good]]
} -returnCodes error -match glob -result {*scales '4 4' are not three whole stage scales}

test point-garbled-density {a negative density fails} -body {
    ::sizer::guard::load [guard_file density.guard [string map {"density_ua_um 26.98" "density_ua_um -26.98"} $good]]
} -returnCodes error -match glob -result {*density_ua_um '-26.98' is not a positive number}

test point-text-density {a density with its unit in it fails} -body {
    ::sizer::guard::load [guard_file unit.guard [string map {"density_ua_um 26.98" "density_ua_um 26.98uA"} $good]]
} -returnCodes error -match glob -result {*density_ua_um '26.98uA' is not a positive number}

test point-garbled-units {a count of replica units that was not measured fails} -body {
    ::sizer::guard::load [guard_file units.guard [string map {"replica_units 2" "replica_units 5"} $good]]
} -returnCodes error -match glob -result {*replica_units '5' is not one of the counts measured (1, 2, 3, 4)}

test point-garbled-samples {one sample fails} -body {
    ::sizer::guard::load [guard_file samples.guard [string map {"samples 40" "samples 1"} $good]]
} -returnCodes error -match glob -result {*samples '1' is not a whole count of 2 or more}

test point-twice {a field given twice fails} -body {
    ::sizer::guard::load [guard_file point_twice.guard "$good\nreplica_units 1\n"]
} -returnCodes error -match glob -result {*replica_units is given twice}

test write-round-trip {a written guard file loads with its point, samples and figures} -body {
    set path [file join [makeDirectory guard_written] written.guard]
    ::sizer::guard::write $path {scales {4 4 6} density_ua_um 27.5 replica_units 3} 200 \
        {1 0.31 2 0.29 3 0.25 4 0.24} "sigma run %d" 0.12 "error run"
    set figures [::sizer::guard::load $path]
    list [dict get $figures point] [dict get $figures samples] [dict get $figures sigma_db_3] \
        [dict get $figures model_error_db value]
} -result {{scales {4 4 6} density_ua_um 27.5 replica_units 3} 200 {value 0.2500 run {sigma run 3}} 0.1200}

# SAME POINT
proc point {density {units 1} {scales {4 4 4}}} {
    return [dict create scales $scales density_ua_um $density replica_units $units]
}

test same-point-equal {equal scales, units and density are the same point} -body {
    ::sizer::guard::same_point [point 28.16] [point 28.16]
} -result 1

test same-point-scale {a changed scale is another point} -body {
    list [::sizer::guard::same_point [point 28.16] [point 28.16 1 {4 4 6}]] \
        [::sizer::guard::same_point [point 28.16 1 {4 4 6}] [point 28.16]]
} -result {0 0}

test same-point-units {a changed count of replica units is another point} -body {
    list [::sizer::guard::same_point [point 28.16 1] [point 28.16 2]] \
        [::sizer::guard::same_point [point 28.16 2] [point 28.16 1]]
} -result {0 0}

# 1 % of 28.44 is 0.2844 uA/um and of 28.45 is 0.2845 uA/um
test same-point-inside {a density 0.28 uA/um away, inside 1 %, is the same point in both orders} -body {
    list [::sizer::guard::same_point [point 28.16] [point 28.44]] \
        [::sizer::guard::same_point [point 28.44] [point 28.16]]
} -result {1 1}

test same-point-past {a density 0.29 uA/um away, just past 1 %, is another point in both orders} -body {
    list [::sizer::guard::same_point [point 28.16] [point 28.45]] \
        [::sizer::guard::same_point [point 28.45] [point 28.16]]
} -result {0 0}

test guard-point-committed {the committed guard file was measured at the committed sizes} -body {
    set measured [dict get [::sizer::guard::load [file join $root design dcamp.guard]] point]
    set sized [::sizer::guard::point_of [::sizer::sizes::load [file join $root design dcamp.sizes]]]
    if {[::sizer::guard::same_point $measured $sized]} {
        return same
    }
    return "guard file at [::sizer::guard::describe $measured], sizes at [::sizer::guard::describe $sized]"
} -result same

# 2 (4 + 4 + 4) units of 5 um at 28.16 uA/um, and one replica unit
test currents {stage current and the current with the replica} -body {
    set sizes {stages {{scale 4} {scale 4} {scale 4}} unit {input {w 5.0}} density_ua_um 28.16 replica {units 1}}
    lmap value [::sizer::guard::currents $sizes] {format %.4f $value}
} -result {3.3792 3.5200}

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

# sigma 0.3 dB over 200 samples has a standard error of 0.3 / sqrt(398),
# 0.01504 dB, so G is 3 (0.3 + 0.03008) + 0.3
test band-raised {G with the sigma two standard errors up} -body {
    set figures [::sizer::guard::load [guard_file raised.guard [string map {"samples 40" "samples 200" \
        "sigma_db_1 0.2" "sigma_db_1 0.3"} $good]]]
    format %.4f [::sizer::guard::band $figures 1 2]
} -result 1.2902

test band-raised-no-samples {a raised G without a sample count fails} -body {
    ::sizer::guard::band {sigma_db_1 {value 0.2} model_error_db {value 0.1}} 1 2
} -returnCodes error -result {the guard band has no sample count, so its sigma has no standard error}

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

test guard-cli-samples {the guard command refuses one sample and writes no file} -body {
    set out [file join [makeDirectory guard_cli] dcamp.guard]
    set code [catch {exec tclsh [file join $root sizer sizer.tcl] guard -samples 1 \
        [file join $root build tables] [file join $root design dcamp.sizes] [makeDirectory guard_cli_runs] $out 2>@1} message]
    list $code [string match {*-samples takes a whole count of 2 or more, got '1'*} $message] [file exists $out]
} -result {1 1 0}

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

# REPLICA CHOICE
# The stub's stage current is its G in mA and the replica costs nothing,
# so the counts differ by their sigmas only. Over 200 samples two standard
# errors raise a sigma by 10.03 %: 0.275 dB goes to 0.3026 dB, above the
# chosen 0.30 dB, and 0.27 dB to 0.2971 dB, below it.
proc choice_guard {chosen sigmas} {
    set guard [dict create samples 200 model_error_db {value 0.1 run stub} \
        point [point 28.0 $chosen]]
    foreach count {1 2 3 4} sigma $sigmas {
        dict set guard sigma_db_$count [dict create value $sigma run stub]
    }
    return $guard
}

proc stub_weigh {units band} {
    lappend ::weighed [list $units [format %.4f $band]]
    set met [expr {$band < 2.0}]
    return [dict create units $units spread {cap_ma 4.0} \
        result [dict create met $met shortfall [expr {$met ? 0.0 : $band - 2.0}]] \
        design [dict create current_ma $band replica_units $units density 0.0 worst {ss_hot 23.5}]]
}

proc choice {chosen sigmas} {
    set ::weighed {}
    set outcome [::sizer::optimise::pick_units [choice_guard $chosen $sigmas] {1 2 3 4} stub_weigh]
    return [list [dict get $outcome units] [format %.4f [dict get $outcome band]]]
}

test choice-less-second {a count that wins by less than two standard errors does not replace the chosen one, chosen second} -body {
    choice 2 {0.275 0.30 0.5 0.5}
} -result {2 1.0000}

test choice-less-first {a count that wins by less than two standard errors does not replace the chosen one, chosen first} -body {
    choice 1 {0.30 0.275 0.5 0.5}
} -result {1 1.0000}

test choice-more-second {a count that wins by more than two standard errors replaces the chosen one at its own G, chosen second} -body {
    choice 2 {0.27 0.30 0.5 0.5}
} -result {1 0.9100}

test choice-more-first {a count that wins by more than two standard errors replaces the chosen one at its own G, chosen first} -body {
    choice 1 {0.30 0.27 0.5 0.5}
} -result {2 0.9100}

test choice-weighed {the chosen count is weighed at its own G, the others raised, and the winner again at its own} -body {
    choice 1 {0.30 0.27 0.5 0.5}
    set ::weighed
} -result {{1 1.0000} {2 0.9912} {3 1.7504} {4 1.7504} {2 0.9100}}

test choice-best-challenger {of two counts that both win, the lesser current is taken, in both orders} -body {
    list [lindex [choice 1 {0.5 0.3 0.2 0.6}] 0] [lindex [choice 1 {0.5 0.2 0.3 0.6}] 0]
} -result {3 2}

test choice-unmet {a count that meets its goal at its raised G replaces a chosen count that misses it} -body {
    choice 1 {0.7 0.4 0.6 0.6}
} -result {2 1.3000}

test choice-chosen-none {a chosen count without a design gives way to another count} -body {
    set ::weighed {}
    proc none_weigh {units band} {
        set outcome [stub_weigh $units $band]
        if {$units == 2} {
            dict set outcome design {}
        }
        return $outcome
    }
    set outcome [::sizer::optimise::pick_units [choice_guard 2 {0.4 0.3 0.5 0.5}] {1 2 3 4} none_weigh]
    dict get $outcome units
} -result 1

test choice-no-design {no count with a design fails} -body {
    proc empty_weigh {units band} {
        return [dict create units $units design {} result {met 0 shortfall 1.0}]
    }
    ::sizer::optimise::pick_units [choice_guard 2 {0.4 0.3 0.5 0.5}] {1 2 3 4} empty_weigh
} -returnCodes error -result {no replica count gives a design}

# FIXED POINT
proc scripted {start densities} {
    set ::script $densities
    set ::adopted {}
    return [::sizer::guard::fixed_point $start scripted_pass scripted_adopt]
}

proc scripted_pass {number} {
    set entry [lindex $::script [expr {$number - 1}]]
    return [dict create point [point {*}$entry] band 1.2 stage_ma 3.4 total_ma 3.5]
}

proc scripted_adopt {pass} {
    lappend ::adopted [dict get $pass point density_ua_um]
}

test fixed-converge {the passes stop at the same point, and its sizes are adopted} -body {
    lassign [scripted [point 28.16] {27.5 27.6}] passes text
    list [llength $passes] $::adopted
} -result {2 {27.5 27.6}}

test fixed-first {a first pass at the same point ends the passes} -body {
    lassign [scripted [point 28.16] {28.2}] passes text
    list [llength $passes] $::adopted
} -result {1 28.2}

test fixed-cycle {a point that comes back after another one fails, and adopts no more} -body {
    set code [catch {scripted [point 28.16 1] {{28.16 2} {28.16 1}}} message]
    list $code $::adopted [string match "pass 2 came back to the point of the start, a cycle:*Start: N 4, 4, 4 at 28.16 uA/um with 1 replica unit*Pass 1: *Pass 2: guard at N 4, 4, 4 at 28.16 uA/um with 2 replica units; make size gave N 4, 4, 4 at 28.16 uA/um with 1 replica unit, G 1.20 dB, 3.400 mA in the stages, 3.500 mA with the replica" $message]
} -result {1 28.16 1}

test fixed-cycle-later {a cycle between later passes fails} -body {
    set code [catch {scripted [point 28.16] {29.0 30.0 29.1}} message]
    list $code $::adopted [string match "pass 3 came back to the point of pass 1, a cycle:*Pass 3: *" $message]
} -result {1 {29.0 30.0} 1}

test fixed-limit {six passes without a same point fail and print every pass} -body {
    set code [catch {scripted [point 28.0] {29.0 30.0 31.0 32.0 33.0 34.0}} message]
    list $code [llength $::adopted] [regexp -all -line {^Pass \d: } $message] \
        [string match "no same point after 6 passes:*" $message]
} -result {1 5 6 1}

test fixed-sixth-same {a sixth pass at the same point ends the passes} -body {
    lassign [scripted [point 28.0] {29.0 30.0 31.0 32.0 33.0 33.1}] passes text
    llength $passes
} -result 6

cleanupTests
