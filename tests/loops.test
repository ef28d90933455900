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
    set result [dict create offset_mv 3.0 margin_deg 66.0 gain_10k_db -30.0 startup_us 50.0 range_v 0.2 \
        cm_mv 1.0 return_margin 0.8]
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

# The device run's options of one loop only
proc own_options {loop} {
    dict create input [list [dict get $loop input]] pmirror [list [dict get $loop pmirror]] \
        nmirror [list [dict get $loop nmirror]]
}

# A copy of the device run at 'ratio' times its diode's current
proc copy {ratio} {
    dict create ratio $ratio gm_ratio $ratio gate_ff 15.0 channel_ff 5.0 drain_ff 1.5 \
        drain_gate_ff 3.0 overlap_ff 1.0
}

# An OTA of the device run with 40/V of gm/Id on the input: the PMOS copy
# onto the drive node at 'up' times its diode, the PMOS copy feeding the
# NMOS diode read off 'ladder' {level ratio ...}, and the NMOS diode at
# 'vgs' with its copy at 'down'
proc devices {up ladder vgs down} {
    set device [dict create current_na 25.0 gm_us 1.0 gmb_us 0.2 gate_ff 30.0 source_ff 15.0 \
        drain_gate_ff 6.0 overlap_ff 1.0 drain_ff 1.8 node_ff 25.0 node_channel_ff 8.0 vgs 0.3]
    set rungs {}
    foreach {level ratio} $ladder {
        lappend rungs $level [copy $ratio]
    }
    dict create input $device \
        pmirror [dict merge $device [dict create gate [copy $up] ladder $rungs]] \
        nmirror [dict merge $device [dict create vgs $vgs gate [copy $down]]]
}

# OTA paths whose poles and zeros lie far above the loop, with 1 uS of
# pair gm and the given poles (Hz) added to both paths
proc flat_paths {args} {
    set far 1e15
    dict create pair_us 1.0 drive_ff 0.0 \
        up [dict create gain 0.5 poles [list [expr {[llength $args] ? [lindex $args 0] : $far}]] \
            zeros [list $far $far]] \
        down [dict create gain 0.5 poles [list [expr {[llength $args] ? [lindex $args 0] : $far}] $far] \
            zeros [list $far $far $far]]
}

# Two corners of the committed design whose device runs give the OTAs
# 'devices' each, as {corner devices ...}, at 60 nA of tail with 32 units
proc corners_with {pairs} {
    global root tables
    set sizes [::sizer::sizes::load [file join $root tests cases bias_cell.sizes]]
    set loop [dict get $sizes loop]
    set figures {}
    set feed {}
    foreach {corner devices} $pairs {
        set corner_figures [::sizer::loops::corner_figures $tables $sizes $corner]
        foreach kind {input pmirror nmirror} {
            dict set corner_figures ota [::sizer::loops::tail_key 60.0] $kind \
                [::sizer::loops::option_key [dict get $loop $kind]] [dict get $devices $kind]
        }
        dict set corner_figures run 0
        dict set figures $corner $corner_figures
        dict set feed $corner [expr {60.0 * 32}]
    }
    dict create figures $figures feed $feed
}

# CONSTRAINTS JUST PAST EACH LIMIT
test offset-past {an offset sigma just past 3.3 mV fails, just within passes} -body {
    list [failed [::sizer::loops::margins [analysis offset_mv 3.31] 0.5]] \
        [failed [::sizer::loops::margins [analysis offset_mv 3.29] 0.5]]
} -result {offset {}}

test margin-past {a phase margin just below 64 degrees fails, the bench's 63 and 1 degree for the model} -body {
    list [failed [::sizer::loops::margins [analysis margin_deg 63.9] 0.5]] \
        [failed [::sizer::loops::margins [analysis margin_deg 64.1] 0.5]]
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

test common-mode-past {a systematic error just past 2 mV fails on either side of vcm, just within passes} -body {
    list [failed [::sizer::loops::margins [analysis cm_mv 2.01] 0.5]] \
        [failed [::sizer::loops::margins [analysis cm_mv -2.01] 0.5]] \
        [failed [::sizer::loops::margins [analysis cm_mv -1.99] 0.5]]
} -result {common_mode common_mode {}}

test return-past {a common-mode return just below 0.5 fails, just above passes} -body {
    list [failed [::sizer::loops::margins [analysis return_margin 0.49] 0.5]] \
        [failed [::sizer::loops::margins [analysis return_margin 0.51] 0.5]]
} -result {cm_return {}}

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

# SYSTEMATIC ERROR
# Up copy 1.01, PMOS ladder 1.03 at 0 V and 1.02 at 0.3 V, NMOS diode at
# 0.15 V: the copy feeding it carries sqrt(1.03 x 1.02) = 1.024988, the
# NMOS copy 1.2 times that, 1.229985, and ln(1.229985 / 1.01) / 40 is
# 4.926 mV
test cm-hand {the systematic error is ln(down / up) over the input's gm/Id} -body {
    format %.3f [dict get [::sizer::loops::balance [devices 1.01 {0.0 1.03 0.3 1.02} 0.15 1.2]] cm_mv]
} -result 4.926

# ln(1 / 1.05) / 40 = -1.220 mV
test cm-below {an NMOS copy short of the PMOS copy holds the output below vcm} -body {
    format %.3f [dict get [::sizer::loops::balance [devices 1.05 {0.0 1.0 0.3 1.0} 0.15 1.0]] cm_mv]
} -result -1.220

test cm-off-ladder {an NMOS diode above the PMOS copy's ladder fails} -body {
    ::sizer::loops::balance [devices 1.01 {0.0 1.03 0.3 1.02} 0.31 1.2]
} -returnCodes error -result {the NMOS diode's 0.310 V lies off the PMOS copy's ladder (0.0 to 0.3 V)}

test cm-below-ladder {an NMOS diode below the PMOS copy's ladder fails} -body {
    ::sizer::loops::balance [devices 1.01 {0.05 1.03 0.3 1.02} 0.04 1.2]
} -returnCodes error -result {the NMOS diode's 0.040 V lies off the PMOS copy's ladder (0.05 to 0.3 V)}

# 4.926 mV at one corner against -1.220 mV at the other: the larger error
# binds, whichever corner comes first, and below vcm ln(1 / 1.25) / 40 =
# -5.579 mV binds over 4.926 mV
proc worst_error {pairs} {
    global root
    set loop [dict get [::sizer::sizes::load [file join $root tests cases bias_cell.sizes]] loop]
    lassign [::sizer::loops::precheck [corners_with $pairs] $loop 32] ok error_mv corner
    list $ok [format %.3f $error_mv] $corner
}

test precheck-first {the largest systematic error over the corners is found, larger first} -body {
    worst_error [list tt [devices 1.01 {0.0 1.03 0.3 1.02} 0.15 1.2] ss_hot [devices 1.05 {0.0 1.0 0.3 1.0} 0.15 1.0]]
} -result {1 4.926 tt}

test precheck-second {the largest systematic error over the corners is found, larger second} -body {
    worst_error [list tt [devices 1.05 {0.0 1.0 0.3 1.0} 0.15 1.0] ss_hot [devices 1.01 {0.0 1.03 0.3 1.02} 0.15 1.2]]
} -result {1 4.926 ss_hot}

test precheck-below {an error below vcm binds by its size} -body {
    worst_error [list tt [devices 1.01 {0.0 1.03 0.3 1.02} 0.15 1.2] ss_hot [devices 1.25 {0.0 1.0 0.3 1.0} 0.15 1.0]]
} -result {1 5.579 ss_hot}

# OTA AND CROSSING
# 1 uS into 1 pF through a stage gain of 10 crosses at 10 / (2 pi us),
# 1.5915 MHz
test crossing-integrator {with every pole far away the loop crosses where the integrator does, with no lag} -body {
    lassign [::sizer::loops::crossing [flat_paths] 1e15 10.0 1000.0] frequency lag
    list [format %.4f [expr {$frequency / 1e6}]] [format %.3f [expr {$lag * 180 / acos(-1)}]]
} -result {1.5915 0.000}

# A pole at the integrator's crossing f0: f0 / f / sqrt(1 + (f / f0)^2) = 1
# at (f / f0)^2 = (sqrt(5) - 1) / 2, f = 0.78615 f0, with atan(0.78615) =
# 38.173 degrees of lag
test crossing-pole {one pole at the integrator's crossing moves the crossing to 0.786 of it} -body {
    set f0 [expr {10.0 / (2 * acos(-1)) * 1e6}]
    lassign [::sizer::loops::crossing [flat_paths $f0] 1e15 10.0 1000.0] frequency lag
    list [format %.5f [expr {$frequency / $f0}]] [format %.3f [expr {$lag * 180 / acos(-1)}]]
} -result {0.78615 38.173}

# 1 fF of overlap and 5 fF of Cdg: at the run's current gm / 5 fF, and at
# twice it 2 gm / (1 + 4 x 2) fF
test zero-hand {a zero's Cdg moves with the current but for its overlap} -body {
    set device {overlap_ff 1.0 drain_gate_ff 5.0}
    set gm [expr {2 * acos(-1)}]
    list [format %.3f [expr {[::sizer::loops::zero_hz $device $gm 1.0] / 1e9}]] \
        [format %.4f [expr {[::sizer::loops::zero_hz $device [expr {2 * $gm}] 2.0] / 1e9}]]
} -result {0.200 0.2222}

# gm/Id at its weak-inversion figure (40/V against 1 / 25 mV) moves gm as
# the current; at half of it, as the current to the power 1 / 1.5, so 21 %
# more current gives 13.6 % more gm
test moved-gm {gm goes with the current in weak inversion and more slowly above it} -body {
    set n_vt 0.025
    list [format %.3f [::sizer::loops::moved_gm {gm_us 1.0 current_na 25.0} 1.21 $n_vt]] \
        [format %.3f [expr {[::sizer::loops::moved_gm {gm_us 0.5 current_na 25.0} 1.21 $n_vt] / 0.5}]]
} -result {1.210 1.136}

# With no gate-source capacitance nothing returns to vcm, so |1 - G| is 1
test return-none {no coupling to vcm leaves a return margin of 1} -body {
    set input [dict create gm_us 1.0 gmb_us 0.2 source_ff 0.0 gate_ff 0.0]
    lassign [::sizer::loops::cm_return [flat_paths] $input 1e15 {{10.0 7.0 1000.0} {10.0 7.0 1000.0}} 1000.0 1e6] \
        margin
    format %.6f $margin
} -result 1.000000

# DEVICE RUN
test devices-parse {device figures are read from a run's log} -body {
    set values [::sizer::loops::parse_devices \
        "op done\n@n.xdi8x0.nsg13_lv_nmos\[gm\] = 1.3e-06\nv(gi8x0) = 1.810e-01\n" run.log]
    list [dict get $values {@n.xdi8x0.nsg13_lv_nmos[gm]}] [dict get $values v(gi8x0)]
} -result {1.3e-06 1.810e-01}

test devices-garbled {a device figure that is not a number fails} -body {
    ::sizer::loops::parse_devices "@n.xdi8x0.nsg13_lv_nmos\[gm\] = nan\n" run.log
} -returnCodes error -result {@n.xdi8x0.nsg13_lv_nmos[gm] in run.log is 'nan', not a number}

test devices-error {a device log with an ngspice error fails} -body {
    ::sizer::loops::parse_devices "Error: no such device\n@n.xdi8x0.nsg13_lv_nmos\[gm\] = 1e-6\n" run.log
} -returnCodes error -result {run.log: Error: no such device}

test devices-missing {a device whose figure the log lacks fails} -body {
    set values [::sizer::loops::parse_devices "@n.xdi8x0.nsg13_lv_nmos\[ids\] = 3.6e-08\n" run.log]
    ::sizer::loops::device_figures $values input 8 0 sg13_lv_nmos 1.2 run.log
} -returnCodes error -result {run.log holds no @n.xdi8x0.nsg13_lv_nmos[gm]}

test devices-no-tail {an analysis at a tail the device run did not hold fails} -body {
    ::sizer::loops::ota_devices {corner tt ota {60 {}}} [hand_loop] 45.5
} -returnCodes error -result {the OTA device run at tt has no tail of 45.5 nA}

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
    expr {[::sizer::loops::offset_mv $figures [hand_loop] 45.5] > 3.3}
} -result 1

test sized-loop {the committed loop meets every constraint at every corner and crossing} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    set loop [dict get $sizes loop]
    set corners [::sizer::estimate::judged_corners]
    set feed [::sizer::loops::tail_currents $tables $sizes $loop $corners [makeDirectory loops_bias]]
    set feed [dict map {corner value} $feed {expr {$value * $::sizer::loops::bias_units}}]
    set context [::sizer::loops::context $tables $sizes $corners $feed [makeDirectory loops_devices] \
        [own_options $loop]]
    lassign [::sizer::loops::judge $context $loop [dict get $sizes bias tail_diode_units]] least binding
    set binding
} -result {}

# AGAINST THE BENCHES
# One signoff sim of the loop-gain and dc benches at ff_cold and ss_hot on
# the committed schematic (about 20 s), and the tool's analysis of the
# committed loop at both corners from its own bias and device runs
source [file join $root doc loop_worksheet.tcl]
set bench_corners {ff_cold ss_hot}

proc bench_values {} {
    global root bench_folder bench_corners
    if {![info exists bench_folder]} {
        set folder [file join $root build loops_test]
        exec sh -c {cd "$0" && signoff sim signoff/dcamp.toml loopgain dc --schematic --corner "$2" --samples 0 -j 2 \
            --out "$1" 2>&1} $root $folder [join $bench_corners ,]
        set bench_folder $folder
    }
    return [file join $bench_folder spec values.csv]
}

proc tool_analyses {} {
    global root tables tool_analyses bench_corners
    if {![info exists tool_analyses]} {
        set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
        set loop [dict get $sizes loop]
        set feed [::sizer::loops::tail_currents $tables $sizes $loop $bench_corners [makeDirectory loops_bench_bias]]
        set feed [dict map {corner value} $feed {expr {$value * $::sizer::loops::bias_units}}]
        set context [::sizer::loops::context $tables $sizes $bench_corners $feed \
            [makeDirectory loops_bench_devices] [own_options $loop]]
        set units [dict get $sizes bias tail_diode_units]
        set tool_analyses {}
        foreach corner $bench_corners {
            dict set tool_analyses $corner [::sizer::loops::analyse [dict get $context figures $corner] $loop \
                [expr {[dict get $feed $corner] / $units}]]
        }
    }
    return $tool_analyses
}

foreach corner $bench_corners {
    test bench-margin-$corner "the tool's phase margin at $corner is within 1 degree of the loop-gain bench's" -body {
        set bench [::worksheet::bench_value [bench_values] loop_phase_margin $corner]
        set tool [dict get [tool_analyses] $corner margin_deg]
        ::worksheet::within "the tool's margin less the bench's at $corner" [expr {$tool - $bench}] -1.0 1.0
    } -result {}
}

# The dc bench's cm_error is the last stage's output against vcm, which its
# loop alone sets; a fourth either way catches a factor of 2 or a wrong sign
test bench-cm {the tool's systematic error at ff_cold is within a fourth of the dc bench's} -body {
    set bench [::worksheet::bench_value [bench_values] cm_error ff_cold]
    set tool [dict get [tool_analyses] ff_cold cm_mv]
    ::worksheet::within "the tool's systematic error over the bench's at ff_cold" [expr {$tool / $bench}] 0.75 1.25
} -result {}

cleanupTests
