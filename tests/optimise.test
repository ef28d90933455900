package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
set fit [::sizer::wiring::read_fit [file join $root build wiring fit.csv]]

# Searches are held to one length and two overdrives to keep the tests short
set narrow {-lengths 0.13 -overdrives {0.15 0.175}}

# Gains at the five corners, the crossings well above them
proc candidate {gains} {
    set gains [with_crossings $gains]
    return [dict create gains $gains worst [::sizer::optimise::worst $gains]]
}

proc with_crossings {gains} {
    return [dict merge $gains {ss_cold 30.0 ff_hot 30.0 ss_bcs 30.0 ff_wcs 30.0}]
}

# WORST AND BEST
test worst-first "the lower of two unequal corner gains is the worst, first in order" -body {
    ::sizer::optimise::worst [with_crossings {tt 21.0 ss_hot 22.0 ff_cold 23.0 sf 23.0 fs 23.0}]
} -result {tt 21.0}

test worst-crossing "a crossing below every corner is the worst" -body {
    ::sizer::optimise::worst [dict merge [with_crossings {tt 22.0 ss_hot 21.0 ff_cold 23.0 sf 23.0 fs 23.0}] {ss_bcs 20.5}]
} -result {ss_bcs 20.5}

test worst-second "the lower of two unequal corner gains is the worst, second in order" -body {
    ::sizer::optimise::worst [with_crossings {tt 22.0 ss_hot 21.0 ff_cold 23.0 sf 23.0 fs 23.0}]
} -result {ss_hot 21.0}

test better-second "of two candidates the higher worst gain wins, second in order" -body {
    dict get [::sizer::estimate::better [candidate {tt 20.0 ss_hot 20.0 ff_cold 20 sf 20 fs 20}] \
        [candidate {tt 21.0 ss_hot 21.0 ff_cold 21 sf 21 fs 21}]] worst
} -result {tt 21.0}

test better-first "of two candidates the higher worst gain wins, first in order" -body {
    dict get [::sizer::estimate::better [candidate {tt 21.0 ss_hot 21.0 ff_cold 21 sf 21 fs 21}] \
        [candidate {tt 20.0 ss_hot 20.0 ff_cold 20 sf 20 fs 20}]] worst
} -result {tt 21.0}

# DENSITY BOUND
# The load's saturation at the slow, cold, low-supply crossing, found by
# bisection on the density between 30 and 60 uA/um, where both ends lie
# inside the tables; just past it the density is refused and the crossing
# is named
proc saturation_limit {} {
    set low 30.0
    set high 60.0
    while {$high - $low > 0.05} {
        set middle [expr {0.5 * ($low + $high)}]
        set point [::sizer::model::bias $::tables [::sizer::optimise::unit_sizes 0.13 $middle] ss_m40 1.08]
        if {[dict get $point vds_p] > [dict get $point vdsat_p]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high]
}

test crossing-refused "a density just past the load's saturation at the cold crossing is refused" -body {
    lassign [saturation_limit] below above
    set reasons [::sizer::optimise::refusals $tables 0.13 $above]
    expr {[llength $reasons] > 0}
} -result 1

test crossing-names "the refusal at the cold crossing names it" -body {
    lassign [saturation_limit] below above
    join [::sizer::optimise::refusals $tables 0.13 $above] \n
} -match glob -result {*ss_cold: load |Vds|*below its Vdsat*}

test low-density "a moderate density passes every bound" -body {
    ::sizer::optimise::refusals $tables 0.13 25.0
} -result {}

# DESIGN POINT
# One design at a 4.0 mA cap serves the cases that read it
set at_four {}
proc design_at_four {} {
    global at_four tables fit narrow
    if {$at_four eq ""} {
        set at_four [::sizer::optimise::design $tables $fit 4.0 {*}$narrow]
    }
    return $at_four
}

test shortfall "a cap just below the least feasible current gives the shortfall, not a design" -body {
    set result [::sizer::optimise::design $tables $fit 2.0 {*}$narrow]
    list [dict get $result met] [expr {[dict get $result shortfall] > 0}]
} -result {0 1}

test design-met "a cap above the least feasible current gives a design that meets the goal" -body {
    set result [design_at_four]
    set design [dict get $result design]
    list [dict get $result met] [expr {[lindex [dict get $design worst] 1] >= 23.5}] \
        [expr {[dict get $design current_ma] <= 4.0}]
} -result {1 1 1}

test design-even "the design has even scales, a MIM stage at least 4" -body {
    set design [dict get [design_at_four] design]
    set ok 1
    foreach n [dict get $design scales] neutral [dict get $design neutrals] {
        if {$n % 2 || ($neutral eq "mim" && $n < 4)} {
            set ok 0
        }
    }
    set ok
} -result 1

# INPUT
test missing-table "a folder without tables fails and writes no sizes file" -setup {
    ::sizer::tables::forget
    set out [file join [makeDirectory optimise_missing] dcamp.sizes]
} -body {
    set code [catch {::sizer::optimise::design [makeDirectory optimise_empty] $fit 4.0 {*}$narrow} message]
    list $code [string match {*cannot be read*} $message] [file exists $out]
} -result {1 1 0}

test nokit "the kit nokit fails with a clear message and writes no sizes file" -body {
    set folder [makeDirectory optimise_nokit]
    set sizes [dict replace [::sizer::optimise::unit_sizes 0.13 25] kit nokit stages {}]
    set code [catch {::sizer::model::evaluate $tables $sizes tt} message]
    list $code [string match {*kit 'nokit' has no device tables*} $message] \
        [llength [glob -nocomplain -directory $folder *.sizes]]
} -result {1 1 0}

test no-tables-cli "the size command without tables fails and writes no sizes file" -body {
    set out [file join [makeDirectory optimise_cli] dcamp.sizes]
    set code [catch {exec tclsh [file join $root sizer sizer.tcl] size -guard [file join $root design dcamp.guard] \
        [makeDirectory optimise_cli_tables] \
        [file join $root build wiring fit.csv] $out 2>@1} message]
    list $code [string match {*cannot be read*} $message] [file exists $out]
} -result {1 1 0}

test written-sizes "the written sizes load and say that they are generated" -body {
    set design [dict get [design_at_four] design]
    set out [file join [makeDirectory optimise_written] dcamp.sizes]
    ::sizer::optimise::write_sizes $design $out "a test"
    set sizes [::sizer::sizes::load $out]
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list [llength [dict get $sizes stages]] [string match "*Generated by sizer (a test)*" $text]
} -result {3 1}

cleanupTests
