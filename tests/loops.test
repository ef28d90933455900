package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
set cases [file join $root tests cases]

# HELPERS
# An analysis that meets every limit by the given amounts, so that one
# figure at a time can be moved across its limit
proc analysis {args} {
    set result [dict create offset_mv 3.0 margin_deg 66.0 gain_10k_db -30.0 startup_us 50.0 range_v 0.2]
    foreach {key value} $args {
        dict set result $key $value
    }
    return $result
}

proc failed {margins} {
    set names {}
    dict for {name value} $margins {
        if {$value < 0} {
            lappend names $name
        }
    }
    return $names
}

proc hand_loop {} {
    return [dict create \
        sense {device rhigh w 0.5 l 17.0} \
        input {device sg13_lv_nmos w 2.0 l 3.7 fingers 1} \
        pmirror {device sg13_lv_pmos w 4.0 l 1.85 fingers 1} \
        nmirror {device sg13_lv_nmos w 0.2 l 8.0 fingers 1} \
        tail {device sg13_lv_nmos w 1.0 l 4.0 fingers 1} \
        cint {device cap_cmim w 28.0 l 28.0}]
}

proc with_pdk_root {folder script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    unset -nocomplain ::sizer::loops::mismatch_cache
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
        unset -nocomplain ::sizer::loops::mismatch_cache
    }
}

# CONSTRAINTS JUST PAST EACH LIMIT
test offset-past {an offset sigma just past 3.3 mV fails, just within passes} -body {
    list [failed [::sizer::loops::margins [analysis offset_mv 3.31] 0.5]] \
        [failed [::sizer::loops::margins [analysis offset_mv 3.29] 0.5]]
} -result {offset {}}

test margin-past {a phase margin just below 63 degrees fails, the row's 60 and 3 degrees for the hand model} -body {
    list [failed [::sizer::loops::margins [analysis margin_deg 62.9] 0.5]] \
        [failed [::sizer::loops::margins [analysis margin_deg 63.1] 0.5]]
} -result {phase_margin {}}

test gain-10k-past {a gain at 10 kHz just above -20 dB fails} -body {
    list [failed [::sizer::loops::margins [analysis gain_10k_db -19.9] 0.5]] \
        [failed [::sizer::loops::margins [analysis gain_10k_db -20.1] 0.5]]
} -result {gain_10k {}}

test loss-past {a loss just above 0.9 dB fails} -body {
    list [failed [::sizer::loops::margins [analysis] 0.91]] [failed [::sizer::loops::margins [analysis] 0.89]]
} -result {loss {}}

test startup-past {a start-up just past 100 us fails} -body {
    list [failed [::sizer::loops::margins [analysis startup_us 100.5] 0.5]] \
        [failed [::sizer::loops::margins [analysis startup_us 99.5] 0.5]]
} -result {startup {}}

test range-past {a drive that cannot reach the load gate fails} -body {
    list [failed [::sizer::loops::margins [analysis range_v -0.001] 0.5]] \
        [failed [::sizer::loops::margins [analysis range_v 0.001] 0.5]]
} -result {output_range {}}

# LEAST AND WORST, BOTH ORDERS
test least-first {the least margin over the corners is found, lower first} -body {
    ::sizer::loops::least {tt {offset 0.2} ss_hot {offset 0.5}}
} -result {offset {0.2 tt}}

test least-second {the least margin over the corners is found, lower second} -body {
    ::sizer::loops::least {tt {offset 0.5} ss_hot {offset 0.2}}
} -result {offset {0.2 ss_hot}}

test binding-first {the worse of two failed constraints binds, worse first} -body {
    ::sizer::loops::binding {offset {-0.3 tt} loss {-0.1 ff_cold} startup {5.0 tt}}
} -result {offset -0.3 tt}

test binding-second {the worse of two failed constraints binds, worse second} -body {
    ::sizer::loops::binding {offset {-0.1 tt} loss {-0.3 ff_cold} startup {5.0 tt}}
} -result {loss -0.3 ff_cold}

test binding-none {nothing binds when every margin holds} -body {
    ::sizer::loops::binding {offset {0.1 tt} loss {0.0 ff_cold}}
} -result {}

test smaller-first {the smaller loop is kept, smaller first} -body {
    dict get [::sizer::loops::smaller {area 700 name a} {area 800 name b}] name
} -result a

test smaller-second {the smaller loop is kept, smaller second} -body {
    dict get [::sizer::loops::smaller {area 800 name a} {area 700 name b}] name
} -result b

test least-garbled {a margin that is not a number fails} -body {
    ::sizer::loops::least {tt {offset nan}}
} -returnCodes error -result {the offset margin at tt is 'nan', not a number}

# HAND CALCULATIONS
# rhigh 0.5/17 um at typ and 27 C: 1360 ohm/sq over 0.42 um wide is
# 55.05 kohm, and 2 x 80 ohm um of heads over 0.5 um is 0.32 kohm
test rhigh-hand {Rs of the hand loop at tt is 55.37 kohm} -body {
    format %.2f [expr {[::sizer::loops::rhigh_ohm {w 0.5 l 17.0} typ 27] / 1e3}]
} -result 55.37

# The gate-hold term alone: 2 mS of load gm, 10 fF of Cgd, 990 fF of Cint
# and 10 fF of Cgg give 20 uS; Rs of 1 Gohm leaves the sense path out
test term-hold-hand {the gate-hold conductance is gm_p Cgd over Cint and Cgg} -body {
    lassign [::sizer::loops::term {rs_ohm 1e9 near_ff 0.0 far_ff 0.0 cint_ff 990.0} 2000.0 10.0 10.0] c g
    list [format %.4f $c] [format %.4f $g]
} -result {0.0000 20.0000}

# The sense path alone: with w Rs C far above one, 1 / (Rs + 1 / jwC) is
# close to 1 / Rs, so 50 kohm behind 30 fF at 1.9 GHz takes about 20 uS
test term-sense-hand {the sense path through Rs is about 1 / Rs at 1.9 GHz} -body {
    lassign [::sizer::loops::term {rs_ohm 50e3 near_ff 1.0 far_ff 30.0 cint_ff 1e12} 0.0 0.0 0.0] c g
    list [expr {abs($g - 20.0) < 0.2}] [expr {$c > 1.0 && $c < 1.2}]
} -result {1 1}

test term-input-node {the input node carries no loop} -body {
    lindex [::sizer::loops::node_terms {rs_ohm 50e3 near_ff 1.0 far_ff 30.0 cint_ff 1000.0} \
        {{2000 10 10} {2000 10 10} {2000 10 10}}] 0
} -result {0.0 0.0}

# BIAS RUN
test tail-parse {a tail current is read from its log} -body {
    ::sizer::loops::parse_tail "op done\ntail_na = 4.547881e+01\n" run.log
} -result 4.547881e+01

test tail-missing {a log without the tail current fails} -body {
    ::sizer::loops::parse_tail "op done\n" run.log
} -returnCodes error -result {run.log holds no tail_na}

test tail-garbled {a garbled tail current fails} -body {
    ::sizer::loops::parse_tail "tail_na = nan\n" run.log
} -returnCodes error -result {tail_na in run.log is 'nan', not a number}

test tail-error {a log with an ngspice error fails} -body {
    ::sizer::loops::parse_tail "Error: unknown subckt\ntail_na = 45\n" run.log
} -returnCodes error -match glob -result {run.log: Error: unknown subckt}

# INPUTS
test nokit {the kit nokit fails before any run} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    dict set sizes kit nokit
    ::sizer::loops::size $tables $sizes [makeDirectory loops_nokit]
} -returnCodes error -result {kit 'nokit' has no device tables}

test mismatch-missing {a PDK_ROOT without the kit's mismatch library fails} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    with_pdk_root [makeDirectory empty_pdk] {::sizer::loops::size $tables $sizes [makeDirectory loops_empty]}
} -returnCodes error -match glob -result {kit 'ihp-sg13g2' has no mismatch library *}

test mismatch-garbled {a mismatch library whose model no longer scales Vth by the area fails} -body {
    set folder [file join [makeDirectory garbled_pdk] ihp-sg13g2 libs.tech ngspice models]
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file copy -force [file join $kit sg13g2_moslv_mismatch.lib] $folder
    set channel [open [file join $kit sg13g2_moslv_mod_mismatch.lib] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder sg13g2_moslv_mod_mismatch.lib] w]
    puts -nonewline $channel [string map {sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12) sg13g2_lv_nmos_delvto_mm} $text]
    close $channel
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    with_pdk_root [file join [makeDirectory garbled_pdk]] {::sizer::loops::size $tables $sizes [makeDirectory loops_garbled]}
} -returnCodes error -match glob -result {*no longer applies delvto*}

test tables-missing {a folder without tables fails} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    ::sizer::loops::corner_figures [makeDirectory no_tables] $sizes tt
} -returnCodes error -match glob -result {*make tables builds the tables*}

# THE SEARCH ON THE DESIGN
# The hand loop of the block on the schematic fails the offset (3.8 mV an
# OTA by the tool), and the sized loop meets every constraint
test hand-loop-offset {the hand loop's offset sigma exceeds 3.3 mV at tt} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    set figures [::sizer::loops::corner_figures $tables $sizes tt]
    set analysis [::sizer::loops::analyse $figures [hand_loop] 45.5]
    expr {[dict get $analysis offset_mv] > 3.3}
} -result 1

test sized-loop {the committed loop meets every constraint at every corner and crossing} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    set corners [::sizer::estimate::judged_corners]
    set feed [::sizer::loops::tail_currents $tables $sizes [dict get $sizes loop] $corners [makeDirectory loops_bias]]
    set feed [dict map {corner value} $feed {expr {$value * $::sizer::loops::bias_units}}]
    set context [::sizer::loops::context $tables $sizes $corners $feed]
    lassign [::sizer::loops::judge $context [dict get $sizes loop] [dict get $sizes bias tail_diode_units]] least binding
    set binding
} -result {}

cleanupTests
