package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]

# Hand calculation of doc/unlimited_budget.rst at 82.4 uA/um
set hand_ratio 1.2694
set hand_current_ma 83.4

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance ? "near" : "$value, not $reference"}
}

# CLOSED FORM BY HAND
# a = 1 and b = w Rs CL = 2.3876, so x = b^(2/7) = 1.2823 and
# N1 = 400 / (10 x^3) = 18.97
test closed-form-hand "the ratio and the first scale of a made-up unit" -body {
    set result [::sizer::unlimited::closed_form {g 1000.0 c_in 10.0 c_out 10.0 density 50.0}]
    list [near [dict get $result ratio] 1.2823 1e-3] [near [lindex [dict get $result scales] 0] 18.97 0.01]
} -result {near near}

test closed-form-equal "every ratio, the load's included, is the same" -body {
    set result [::sizer::unlimited::closed_form {g 1000.0 c_in 10.0 c_out 7.0 density 50.0}]
    set ratios [::sizer::unlimited::ratios_of [dict get $result scales] 10.0]
    expr {abs([lindex $ratios 0] - [lindex $ratios 2]) < 1e-9 && abs([lindex $ratios 1] - [dict get $result ratio]) < 1e-9}
} -result 1

# NUMERIC CHECK ON THE TABLES
set overdrive [::sizer::unlimited::plain_overdrive $tables]
set plain [::sizer::unlimited::plain [::sizer::estimate::unit $tables tt [dict get $overdrive density]]]
set closed [::sizer::unlimited::closed_form $plain]
set numeric [::sizer::unlimited::search_plain $plain]

test numeric-grid "the grid's best ratios lie within one grid step of the closed form" -body {
    lassign [dict get $numeric grid] first ratio1 ratio2
    set step [dict get $numeric step]
    list [near $ratio1 [dict get $closed ratio] $step] [near $ratio2 [dict get $closed ratio] $step]
} -result {near near}

test numeric-refined "the refined search finds the closed-form ratio for all three stages" -body {
    lmap ratio [dict get $numeric ratios] {near $ratio [dict get $closed ratio] 1e-3}
} -result {near near near}

test numeric-gain "no grid point beats the closed form" -body {
    expr {[dict get $numeric gain_db] <= [dict get $closed gain_db] + 1e-6}
} -result 1

test hand-ratio "the ratio agrees with the hand calculation" -body {
    near [dict get $closed ratio] $hand_ratio 0.005
} -result near

test hand-current "the current agrees with the hand calculation within 5 %" -body {
    near [dict get $closed current_ma] $hand_current_ma [expr {0.05 * $hand_current_ma}]
} -result near

# OVERDRIVE
test overdrive-rises "the plain gain rises with the overdrive up to the load's saturation edge" -body {
    set gains [lmap row [dict get $overdrive rows] {lindex $row 2}]
    set rising 1
    foreach previous [lrange $gains 0 end-1] next [lrange $gains 1 end] {
        if {$next <= $previous} {
            set rising 0
        }
    }
    list $rising [dict get $overdrive bound]
} -result {1 load}

test overdrive-edge "the load sits at its Vdsat at the edge" -body {
    set unit [::sizer::estimate::unit $tables tt [dict get $overdrive edge]]
    near [dict get $unit vds_p] [dict get $unit vdsat_p] 1e-3
} -result near

# FULL MODEL
test refine-best "no nearby scale set or density beats the refined optimum" -body {
    set neutrals {2.547 2.547 0.0}
    set refined [::sizer::unlimited::refine $tables $neutrals [dict get $closed scales] [dict get $overdrive edge]]
    set better {}
    foreach factor {0.95 1.05} {
        set unit [::sizer::estimate::unit $tables tt [expr {$factor * [dict get $refined density]}]]
        if {[::sizer::unlimited::full_gain $unit [dict get $refined scales] $neutrals] > [dict get $refined gain_db]} {
            lappend better "density x $factor"
        }
        set unit [::sizer::estimate::unit $tables tt [dict get $refined density]]
        for {set stage 0} {$stage < 3} {incr stage} {
            set scales [dict get $refined scales]
            lset scales $stage [expr {$factor * [lindex $scales $stage]}]
            if {[::sizer::unlimited::full_gain $unit $scales $neutrals] > [dict get $refined gain_db]} {
                lappend better "N[expr {$stage + 1}] x $factor"
            }
        }
    }
    set better
} -result {}

test neutrals-nmos "an NMOS neutraliser is not taken" -body {
    ::sizer::unlimited::neutrals_of [::sizer::sizes::load [file join $root tests cases scaled.sizes]]
} -returnCodes error -match glob -result {*'nmos' is not taken here*}

cleanupTests
