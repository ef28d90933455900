package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
source [file join $root benches table_chain.tcl]

# HELPERS
proc candidate {gains} {
    return [dict create gains $gains worst [::sizer::estimate::worst $gains [dict keys $gains]]]
}

proc run_chain {corner scales neutrals cn wire density} {
    set settings [dict get $::sizer::estimate::corners $corner]
    set table_corner [::sizer::tables::corner [dict get $settings table]]
    set deck [table_chain_deck [dict get $table_corner process] [dict get $table_corner temp] \
        [dict get $settings vdd] $scales $neutrals $cn $wire $density]
    return [table_chain_run [makeDirectory chain_$corner] $deck]
}

# WORST AND BEST
test worst-first-lower "the lower gain is the worst, first in order" -body {
    ::sizer::estimate::worst {tt 21.5 ss_hot 23.0} {tt ss_hot}
} -result {tt 21.5}

test worst-second-lower "the lower gain is the worst, second in order" -body {
    ::sizer::estimate::worst {tt 23.0 ss_hot 21.5} {tt ss_hot}
} -result {ss_hot 21.5}

test worst-missing-corner "a corner without a gain fails" -body {
    ::sizer::estimate::worst {tt 23.0} {tt ss_hot}
} -returnCodes error -match glob -result {*no gain for corner 'ss_hot'*}

test better-second-higher "the candidate with the higher worst corner wins, second in order" -body {
    set result [::sizer::estimate::better [candidate {tt 22.0 ss_hot 20.0}] [candidate {tt 21.0 ss_hot 20.5}]]
    dict get $result worst
} -result {ss_hot 20.5}

test better-first-higher "the candidate with the higher worst corner wins, first in order" -body {
    set result [::sizer::estimate::better [candidate {tt 21.0 ss_hot 20.5}] [candidate {tt 22.0 ss_hot 20.0}]]
    dict get $result worst
} -result {ss_hot 20.5}

test better-empty "the first candidate replaces none" -body {
    dict get [::sizer::estimate::better {} [candidate {tt 21.0}]] worst
} -result {tt 21.0}

# CORNERS
# The estimate's corners must be those of the locked limits
proc locked_corners {} {
    global root
    set channel [open [file join $root signoff dcamp.limits.toml] r]
    set text [read $channel]
    close $channel
    set result {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        regexp {^(.*?)(\n\[\[|$)} $rest -> body
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key = \"?(\[^\"\]+)\"?\$" $body -> value]} {
                error "corner block without $key in the locked limits"
            }
            set $key $value
        }
        lappend result [list $name $process [format %.2f $vdd] $temp]
    }
    return $result
}

test corners-locked "the estimate's corners are those of the locked limits" -body {
    set own {}
    foreach name $::sizer::estimate::spec_corners {
        set settings [dict get $::sizer::estimate::corners $name]
        set table [::sizer::tables::corner [dict get $settings table]]
        lappend own [list $name [dict get $table process] [format %.2f [dict get $settings vdd]] [dict get $table temp]]
    }
    expr {[lsort $own] eq [lsort [locked_corners]] ? "same" : "estimate $own, locked [locked_corners]"}
} -result same

# CURRENT
# 2 sides x (4 + 4 + 8) units x 5 um x 28 uA/um = 4.48 mA
test current-first-slice "supply current of the first slice against its hand calculation" -body {
    format %.4f [::sizer::estimate::current_ma 28 {4 4 8}]
} -result 4.4800

# DENSITY BOUND
test bound-just-past "a density just past the limit is refused, one just below passes" -body {
    lassign [::sizer::estimate::density_limit $tables] limit reason
    list [llength [::sizer::estimate::bound $tables [expr {$limit - 0.05}]]] \
        [expr {[llength [::sizer::estimate::bound $tables [expr {$limit + 0.2}]]] > 0}]
} -result {0 1}

test bound-names-saturation "the refusal names the load's saturation" -body {
    lassign [::sizer::estimate::density_limit $tables] limit reason
    set reason
} -match glob -result {*PMOS |Vds|*below its Vdsat*}

test bound-low-density "a low density passes every bound" -body {
    ::sizer::estimate::bound $tables 20
} -result {}

# INPUT
test missing-tables "a folder without tables fails with a clear message" -body {
    ::sizer::tables::forget
    ::sizer::estimate::unit [makeDirectory empty_tables] tt 28
} -returnCodes error -match glob -result {*sg13_lv_nmos_tt_27.csv cannot be read*}

test unknown-corner "an unknown corner fails" -body {
    ::sizer::estimate::unit $tables nocorner 28
} -returnCodes error -match glob -result {*corner 'nocorner' is unknown*}

test nokit "the kit name nokit fails" -body {
    ::sizer::estimate::report $tables -kit nokit -budgets 3.0
} -returnCodes error -match glob -result {*kit 'nokit' has no device tables*}

test bad-option "an unknown option fails" -body {
    ::sizer::estimate::report $tables -budget 3.0
} -returnCodes error -match glob -result {*unknown option '-budget'*}

test density-outside "a density beyond the tables fails, it is not extrapolated" -body {
    ::sizer::estimate::unit $tables tt 500
} -returnCodes error -match glob -result {*outside the table*}

# SECOND SIMULATION
# The estimate's chain is held to an ngspice run of the same chain within
# 0.3 dB at every corner. A doubled gm (6 dB), a doubled Cgg, or Cgd and Cdg swapped must
# each move the estimate by more than that.
set check_point {scales {4 4 8} neutrals {1 1 0} wire 10.0 density 28.0}
set check_tolerance 0.3

foreach corner [dict keys $::sizer::estimate::corners] {
    test chain-$corner "the estimate agrees with ngspice at $corner" -body {
        dict with check_point {
            set unit [::sizer::estimate::unit $tables $corner $density]
            set cn [::sizer::estimate::neutraliser_ff $tables $density]
            set model [dict get [::sizer::estimate::chain $unit $scales $neutrals $cn $wire] gain_db]
            set simulated [run_chain $corner $scales $neutrals $cn $wire $density]
        }
        puts [format "chain at %s: estimate %.2f dB, ngspice %.2f dB" $corner $model $simulated]
        set error [expr {abs($model - $simulated)}]
        expr {$error <= $check_tolerance ? "agrees" : "model $model dB, ngspice $simulated dB"}
    } -result agrees

    test chain-tight-$corner "doubled or swapped figures miss ngspice at $corner" -body {
        dict with check_point {
            set unit [::sizer::estimate::unit $tables $corner $density]
            set cn [::sizer::estimate::neutraliser_ff $tables $density]
            set simulated [run_chain $corner $scales $neutrals $cn $wire $density]
        }
        set swapped $unit
        dict set swapped cgd [dict get $unit cdg]
        dict set swapped cdg [dict get $unit cgd]
        set doubled_gm $unit
        dict set doubled_gm gm [expr {2 * [dict get $unit gm]}]
        set doubled_cgg $unit
        dict set doubled_cgg cgg [expr {2 * [dict get $unit cgg]}]
        set blind {}
        foreach name {swapped doubled_gm doubled_cgg} {
            dict with check_point {
                set model [dict get [::sizer::estimate::chain [set $name] $scales $neutrals $cn $wire] gain_db]
            }
            if {abs($model - $simulated) <= $check_tolerance} {
                lappend blind $name
            }
        }
        set blind
    } -result {}
}

cleanupTests
