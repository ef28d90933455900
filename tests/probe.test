package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# HELPERS
# Runs the loop-gain bench on the schematic at tt and ss_hot, about 10 s
# with the committed netlists. A run that fails still returns what it printed.
proc loopgain {config out corners} {
    global root
    catch {exec sh -c {cd "$0" && signoff sim "$1" loopgain --schematic --corner "$2" --samples 0 -j 2 --out "$3" 2>&1} \
        $root $config $corners $out} output
    return $output
}

# The twins' figures at one corner, from the line that signoff sim prints
proc figures {output corner} {
    if {![regexp -line "^loopgain $corner: (.*)\$" $output -> line]} {
        error "loopgain printed nothing at $corner:\n$output"
    }
    set result {}
    foreach name {closed_op_mv closed_gain_db} {
        if {![regexp "(?:^|, )$name=(\[^,\\s\]+)" $line -> value] || ![string is double -strict $value]} {
            error "loopgain printed no $name at $corner: $line"
        }
        dict set result $name $value
    }
    return $result
}

# The probe with its breaks closed must sit within 1 mV of dcamp at every
# loop node and within 0.05 dB of its gain at 1.9 GHz. A NaN fails both.
proc twins_differ {figures} {
    set found {}
    set distance [dict get $figures closed_op_mv]
    set gain [dict get $figures closed_gain_db]
    if {!($distance <= 1.0)} {
        lappend found "operating points $distance mV apart"
    }
    if {!($gain >= -0.05 && $gain <= 0.05)} {
        lappend found "gains $gain dB apart"
    }
    return $found
}

proc judge {closed_op_mv closed_gain_db} {
    return [twins_differ [dict create closed_op_mv $closed_op_mv closed_gain_db $closed_gain_db]]
}

set printed {loopgain tt: closed_op_mv=9.1441e-06, probe_1g9_db=27.442, block_1g9_db=27.442, closed_gain_db=0, ugf_hz_1p=5.8872e+05}

# JUDGING THE FIGURES
test judge-1 {figures at the limits pass} -body {
    list [judge 1.0 0.05] [judge 0 -0.05]
} -result {{} {}}

test judge-2 {figures just past the limits fail, the gain in both directions} -body {
    list [judge 1.001 0] [judge 0 0.051] [judge 0 -0.051]
} -result {{{operating points 1.001 mV apart}} {{gains 0.051 dB apart}} {{gains -0.051 dB apart}}}

test judge-3 {a NaN fails} -body {
    judge NaN nan
} -result {{operating points NaN mV apart} {gains nan dB apart}}

test read-1 {the figures are read from the corner's line} -body {
    figures "$printed\nloopgain ss_hot: closed_op_mv=2, closed_gain_db=-0.5" ss_hot
} -result {closed_op_mv 2 closed_gain_db -0.5}

test read-2 {a missing figure fails} -body {
    list [catch {figures [string map {closed_gain_db=0 gain_db=0} $printed] tt} message] \
        [string match {loopgain printed no closed_gain_db at tt*} $message]
} -result {1 1}

test read-3 {a figure that is not a number fails} -body {
    list [catch {figures [string map {=9.1441e-06 =ok} $printed] tt} message] \
        [string match {loopgain printed no closed_op_mv at tt*} $message]
} -result {1 1}

test read-4 {a corner without a line fails} -body {
    list [catch {figures $printed ss_hot} message] [string match {loopgain printed nothing at ss_hot*} $message]
} -result {1 1}

test read-5 {a run that ngspice voided fails} -body {
    set voided {loopgain tt: ngspice: Error: argument out of range for divide, Error: no such vector as loop_db. and 2 more}
    list [catch {figures $voided tt} message] [string match {loopgain printed no closed_op_mv at tt*} $message]
} -result {1 1}

# PROBE AGAINST THE BLOCK
test twins-1 {the probe with its breaks closed matches dcamp at tt and ss_hot} -body {
    set output [loopgain signoff/dcamp.toml [makeDirectory probe_run] tt,ss_hot]
    lmap corner {tt ss_hot} {
        list $corner [twins_differ [figures $output $corner]]
    }
} -result {{tt {}} {ss_hot {}}}

# A copy of the probe with loop 1p's drive on a node of its own, so that
# break stays open, run through a copy of the configuration that includes
# it in place of the committed probe. Its gate floats, so ngspice voids the
# run. About 20 s at tt alone.
test twins-2 {a probe with a break left open is caught} -body {
    set folder [makeDirectory probe_open]
    set channel [open [file join $root netlist dcamp_probe.spice] r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^(XLOOP1P\s+n1p vcm tail) d1p g1p} $text {\1 open1p g1p} text]} {
        error "no XLOOP1P line to open in the probe"
    }
    set wrong [file join $folder dcamp_probe.spice]
    set channel [open $wrong w]
    puts -nonewline $channel $text
    close $channel

    set channel [open [file join $root signoff dcamp.toml] r]
    set config [read $channel]
    close $channel
    set moved [string map [list {"$netlists/dcamp_probe.spice"} "\"$wrong\""] $config]
    if {$moved eq $config} {
        error "the configuration does not include \$netlists/dcamp_probe.spice"
    }
    set copy [file join $folder dcamp.toml]
    set channel [open $copy w]
    puts -nonewline $channel $moved
    close $channel

    set output [loopgain $copy [file join $folder run] tt]
    if {[catch {twins_differ [figures $output tt]} found]} {
        return caught
    }
    expr {$found eq "" ? "missed:\n$output" : "caught"}
} -result caught

cleanupTests
