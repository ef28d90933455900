package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

configure -tmpdir [file join $root build hold_test]
file mkdir [temporaryDirectory]

# HELPERS
# Runs the hold bench's deck on a stand-in dcamp whose outputs are ideal
# sources about vcm, so that its figures can be worked out by hand. The
# stand-in's common mode and difference are each an offset, a 3 MHz sine
# and a step that lasts from 1 to 6 us, before the bench's window opens.
proc wave {offset amplitude step} {
    return "$offset + $amplitude * sin(2 * pi * 3e6 * time) + $step * u(time - 1e-6) * u(6e-6 - time)"
}

proc stand_in {cm diff} {
    return [join [list \
        ".subckt dcamp inp inn outp outn vcm ibias vdd vss" \
        "vref vcm vss 0.6" \
        "bp outp vss v = v(vcm) + [wave {*}$cm] + ([wave {*}$diff]) / 2" \
        "bn outn vss v = v(vcm) + [wave {*}$cm] - ([wave {*}$diff]) / 2" \
        "rin inp inn 1k" \
        "rbias ibias vss 10k" \
        ".ends"] \n]
}

# The bench's deck with the stand-in in place of the block. Returns the
# printed figures, or fails with what ngspice printed.
proc hold {name subcircuit} {
    global root
    set folder [makeDirectory hold_$name]
    set channel [open [file join $root benches hold.sp] r]
    set deck [read $channel]
    close $channel
    if {![regsub {\n\.end\s*$} $deck "\n.param vdd=1.2\n$subcircuit\n.end\n" deck]} {
        error "the hold bench does not end with .end"
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel
    catch {exec sh -c {cd "$0" && ngspice -b run.sp 2>&1} $folder} log
    set figures {}
    foreach name {hold_cm_mv hold_diff_mv} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the hold bench printed no $name:\n$log"
        }
        lappend figures [format %.1f $value]
    }
    return $figures
}

# CASES
test still {outputs at vcm give zero for both figures} -body {
    hold still [stand_in {0 0 0} {0 0 0}]
} -result {0.0 0.0}

test cm-high {the CM error farthest from vcm is the high one when it is larger} -body {
    hold cm_high [stand_in {0.01 0.05 0} {0 0 0}]
} -result {60.0 0.0}

test cm-low {the CM error farthest from vcm is the low one, with its sign, when it is larger} -body {
    hold cm_low [stand_in {-0.01 0.05 0} {0 0 0}]
} -result {-60.0 0.0}

test diff {the difference's figure is its peak to peak, whatever its offset} -body {
    hold diff [stand_in {0 0 0} {0.005 0.002 0}]
} -result {0.0 4.0}

test window {a swing that ends before the last 10 us is not counted} -body {
    hold window [stand_in {0 0 0.2} {0 0 0.1}]
} -result {0.0 0.0}

test no-block {a run without the block fails} -body {
    list [catch {hold no_block ""} message] [string match {the hold bench printed no hold_cm_mv*} $message]
} -result {1 1}

test garbled-block {a run whose block cannot be read fails} -body {
    set subcircuit [join [list \
        ".subckt dcamp inp inn outp outn vcm ibias vdd vss" \
        "bp outp vss v = v(vcm) +" \
        ".ends"] \n]
    list [catch {hold garbled_block $subcircuit} message] [string match {the hold bench printed no hold_cm_mv*} $message]
} -result {1 1}

cleanupTests
