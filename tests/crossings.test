package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

set cases [file join $root tests cases]

# HELPERS
proc fails_with {script pattern} {
    set caught [catch {uplevel 1 $script} message]
    list $caught [string match $pattern $message]
}

# A crossings folder at ss_cold and ff_hot, each run's values.csv copied
# from its case file unless replaced (run case) or left out (run {})
proc runs_folder {{replaced {}}} {
    global cases
    set folder [makeDirectory crossings_runs]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach corner {ss_cold ff_hot} {
        foreach run {ac dc core_ac core_ac_extracted} {
            set case crossings_$run.csv
            if {[dict exists $replaced $run]} {
                set case [dict get $replaced $run]
            }
            if {$case eq ""} continue
            set spec [file join $folder $corner $run spec]
            file mkdir $spec
            file copy [file join $cases $case] [file join $spec values.csv]
        }
    }
    return $folder
}

# The case log with its three figures set, or with one of them left out
proc sample_log {path idd vcm vos {without {}}} {
    global cases
    set channel [open [file join $cases crossings_sample.log] r]
    set text [read $channel]
    close $channel
    foreach {name value} [list idd_ma $idd vcm_err_mv $vcm vos_mv $vos] {
        set line [expr {$name eq $without ? "" : "$name = $value"}]
        regsub -line "^$name = .*\$" $text $line text
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Three samples at tt: idd_ma 3.0, 3.5, 4.0 (mean 3.5, sigma 0.5),
# vcm_err_mv 1, 2, -1 and vos_mv -3, 1, 5 (mean 1, sigma 4)
proc mc_folder {{values crossings_mc_values.csv}} {
    global cases
    set folder [makeDirectory crossings_mc]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    foreach sample {1 2 3} idd {3.0 3.5 4.0} vcm {1 2 -1} vos {-3 1 5} {
        sample_log [file join $folder spec dc tt_sample_$sample run.log] $idd $vcm $vos
    }
    if {$values ne ""} {
        file copy [file join $cases $values] [file join $folder spec values.csv]
    }
    return $folder
}

set clean_output "dc tt: idd_ma=3.2488, vos_mv=8.6397e-07
dc tt mismatch: idd_ma=3.0..4.0(sigma 0.5), vos_mv=-3..5(sigma 4)
row supply_current, met on the schematic: 3.248791 mA (at most 5) at tt
Not a sign-off. Schematic of dcamp; runs in build/mc/tt/spec"

# TABLE
test table-1 {the table holds every figure of every run at each crossing, and no fault} -body {
    lassign [::crossings::table [runs_folder] {ss_cold ff_hot}] text faults
    list $faults [split $text \n]
} -result {{} {{figure                          ss_cold     ff_hot} {gain_1g9_db                       28.28      24.69} {gain_10k_db                      -46.97     -52.34} {idd_ma                            3.053      3.264} {vcm_err_mv                      -0.2782      3.281} {vos_mv                        3.461e-06 -4.313e-06} {gate_low_v                       0.2961     0.4875} {gate_high_v                      0.2965      0.492} {core gain_1g9_db schematic        29.35      25.26} {core gain_1g9_db extracted        26.85       23.1}}}

test table-2 {a missing values.csv leaves its figures out and is a fault} -body {
    lassign [::crossings::table [runs_folder {dc {}}] {ss_cold ff_hot}] text faults
    list [llength $faults] [string match {*dc/spec/values.csv cannot be read*} [lindex $faults 0]] \
        [lindex [split $text \n] 3]
} -result {2 1 {idd_ma                                -          -}}

test table-3 {a values.csv with a short line is a fault} -body {
    lassign [::crossings::table [runs_folder {dc crossings_garbled.csv}] {ss_cold}] text faults
    list [llength $faults] [string match {*'supply_current,ss_cold,3.0532,mA' does not have 5 fields} [lindex $faults 0]]
} -result {1 1}

test table-4 {a values.csv without its header is a fault} -body {
    lassign [::crossings::table [runs_folder {ac crossings_sample.log}] {ss_cold}] text faults
    list [llength $faults] [string match {*does not start with the header*} [lindex $faults 0]]
} -result {1 1}

test table-5 {a row that the run did not print is a fault} -body {
    lassign [::crossings::table [runs_folder {core_ac_extracted crossings_ac.csv}] {ss_cold}] text faults
    list [llength $faults] [string match {*holds 0 rows core_gain_1g9 at ss_cold, not one} [lindex $faults 0]]
} -result {1 1}

test table-6 {the extracted core's gain taken from a schematic run is a fault} -body {
    lassign [::crossings::table [runs_folder {core_ac_extracted crossings_core_ac.csv}] {ss_cold}] text faults
    list [llength $faults] [string match {*is on the schematic netlist, not the layout} [lindex $faults 0]]
} -result {1 1}

# FIGURES
test figure-1 {the row at the crossing is read, not the same row at 125 C} -body {
    set path [file join $cases crossings_ac.csv]
    set rows [::sizer::model::values_rows $path values]
    list [::crossings::figure $rows $path gain_1g9 ss_cold schematic] \
        [::crossings::figure $rows $path gain_1g9 ff_hot schematic]
} -result {28.27673 24.69418}

test figure-2 {a row twice at one place fails} -body {
    set path [file join $cases crossings_twice.csv]
    fails_with {::crossings::figure [::sizer::model::values_rows $path values] $path core_gain_1g9 ss_cold layout} \
        {*holds 2 rows core_gain_1g9 at ss_cold, not one}
} -result {1 1}

test figure-3 {a value that is not a finite number fails} -body {
    set path [file join $cases crossings_twice.csv]
    fails_with {::crossings::figure [::sizer::model::values_rows $path values] $path core_gain_1g9 ff_hot layout} \
        {*is 'nan', not a finite number}
} -result {1 1}

test figure-4 {nan, inf and an overflowing exponent are not finite} -body {
    lmap text {3.25 -1e-07 nan Inf -inf 1e400 2,5 {}} {::crossings::finite $text}
} -result {1 1 0 0 0 0 0 0}

# SIGNOFF OUTPUT
test output-1 {a clean run has no fault and no missed row} -body {
    list [::crossings::run_faults 0 $clean_output] [::crossings::missed_rows $clean_output]
} -result {{} {}}

test output-2 {exit 1 for a missed binding row is no fault, and the row is listed} -body {
    set output "ac ss_bcs: gain_1g9_db=21.9\nrow gain_1g9, missed on the schematic: 21.9 dB (at least 22) at ss_bcs\nNot a sign-off. Schematic of dcamp; runs in x"
    list [::crossings::run_faults 1 $output] [llength [::crossings::missed_rows $output]]
} -result {{} 1}

test output-3 {a row voided by a failed run is a fault} -body {
    set output "dc ss_cold: ngspice: singular matrix\nrow supply_current, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice: singular matrix\nNot a sign-off. Schematic of dcamp; runs in x"
    ::crossings::run_faults 1 $output
} -result {{row supply_current not measured: 1 of 1 runs gave no value: at ss_cold, ngspice: singular matrix}}

test output-4 {exit 1 with every row met is a fault} -body {
    llength [::crossings::run_faults 1 $clean_output]
} -result 1

test output-5 {output cut off before signoff's last line is a fault, even with exit 0} -body {
    set output "Traceback (most recent call last):\nKeyError: 'corner'"
    list [::crossings::run_faults 0 $output] [llength [::crossings::run_faults 2 ""]]
} -result {{{signoff sim did not finish: KeyError: 'corner'}} 1}

test output-6 {the count of failed samples is signoff's own, 0 when none failed} -body {
    set output "dc tt mismatch: 2 of 40 runs failed: ngspice: timestep too small; see x"
    list [::crossings::failed_samples $output dc tt] [::crossings::failed_samples $clean_output dc tt]
} -result {2 0}

test output-7 {no line for the samples of the corner fails} -body {
    fails_with {::crossings::failed_samples $clean_output dc ss_hot} {*printed no line for the samples of dc at ss_hot}
} -result {1 1}

# SAMPLES
test log-1 {the figures of a sample's log are read} -body {
    ::crossings::log_figures [file join $cases crossings_sample.log] {idd_ma vos_mv}
} -result {idd_ma 3.3891943373e+00 vos_mv -2.940651788e+00}

test log-2 {a missing log, a missing figure, a figure printed twice or a nan fails} -body {
    set folder [makeDirectory crossings_logs]
    set path [file join $folder run.log]
    sample_log $path 3.1 1.0 nan
    set twice [file join $folder twice.log]
    file copy -force [file join $cases crossings_sample.log] $twice
    set channel [open $twice a]
    puts $channel "idd_ma = 3.5"
    close $channel
    list [fails_with {::crossings::log_figures [file join $folder none.log] idd_ma} {*cannot be read}] \
        [fails_with {::crossings::log_figures $path gain_db} {*prints gain_db 0 times, not once}] \
        [fails_with {::crossings::log_figures $twice idd_ma} {*prints idd_ma 2 times, not once}] \
        [fails_with {::crossings::log_figures $path vos_mv} {*vos_mv is 'nan', not a finite number}]
} -result {{1 1} {1 1} {1 1} {1 1}}

test statistics-1 {mean, sample sigma, least and greatest, in either order} -body {
    lmap values {{3.0 3.5 4.0} {4.0 3.0 3.5}} {
        set figures [::crossings::statistics $values]
        dict with figures {
            format "%d %.6f %.6f %.6f %.6f" $count $mean $sigma $least $greatest
        }
    }
} -result {{3 3.500000 0.500000 3.000000 4.000000} {3 3.500000 0.500000 3.000000 4.000000}}

test statistics-2 {one sample gives no sigma} -body {
    fails_with {::crossings::statistics {3.2}} {1 samples give no sigma}
} -result {1 1}

test mc-1 {three clean samples give their statistics and agree with signoff's rows} -body {
    lassign [::crossings::mc_corner [mc_folder] tt 3 $clean_output] lines faults
    list $faults $lines
} -result {{} {{tt       idd_ma          3      0        3.5        0.5          5          3          4} {tt       vcm_err_mv      3      0     0.6667      1.528      5.249         -1          2} {tt       vos_mv          3      0          1          4         13         -3          5}}}

test mc-2 {a sample without a figure is counted as failed and is a fault} -body {
    set folder [mc_folder]
    sample_log [file join $folder spec dc tt_sample_2 run.log] 3.5 2 1 vos_mv
    set output [string map {"dc tt mismatch: idd_ma" "dc tt mismatch: 1 of 3 runs failed: x; see y\nidd"} $clean_output]
    lassign [::crossings::mc_corner $folder tt 3 $output] lines faults
    list [lmap line $lines {lrange $line 0 3}] $faults
} -result {{{tt idd_ma 2 1} {tt vcm_err_mv 2 1} {tt vos_mv 2 1}} {{tt sample 2: *} {tt: signoff counts 1 of 3 samples as failed}}} -match glob

test mc-3 {a missing sample folder is counted as failed} -body {
    set folder [mc_folder]
    file delete -force [file join $folder spec dc tt_sample_3]
    lassign [::crossings::mc_corner $folder tt 3 $clean_output] lines faults
    list [lmap line $lines {lrange $line 0 3}] [llength $faults]
} -result {{{tt idd_ma 2 1} {tt vcm_err_mv 2 1} {tt vos_mv 2 1}} 1}

test mc-4 {signoff's failed samples are a fault even when every log has its figures} -body {
    set output [string map {"dc tt mismatch: idd_ma" "dc tt mismatch: 1 of 3 runs failed: x; see y\nidd"} $clean_output]
    lindex [::crossings::mc_corner [mc_folder] tt 3 $output] 1
} -result {{tt: signoff counts 1 of 3 samples as failed}}

# signoff's rows give 2 and 5 for idd_ma and -11 and 13 for vos_mv, so
# 5.000006 is just past the tolerance and 5.000004 just within it
test mc-5 {statistics that differ from signoff's rows by more than 1e-6 fail} -body {
    set folder [mc_folder]
    set path [file join $folder spec values.csv]
    set results {}
    foreach greatest {5.000004 5.000006} {
        set channel [open [file join $cases crossings_mc_values.csv] r]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map [list {,5.0,mA} ,$greatest,mA] $text]
        close $channel
        lappend results [llength [lindex [::crossings::mc_corner $folder tt 3 $clean_output] 1]]
    }
    set results
} -result {0 1}

test mc-6 {signoff's two values are taken in either order} -body {
    set folder [mc_folder crossings_mc_values_reversed.csv]
    lindex [::crossings::mc_corner $folder tt 3 $clean_output] 1
} -result {}

test mc-7 {a clean run without signoff's values.csv is a fault} -body {
    lindex [::crossings::mc_corner [mc_folder {}] tt 3 $clean_output] 1
} -result {{tt: values */spec/values.csv cannot be read}} -match glob

cleanupTests
