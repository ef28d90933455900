package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The loss bench wholly on the schematic. In signoff run the bench's cells
# file holds both the extracted dcamp_core and the schematic one inside
# dcamp, and ngspice keeps the first, so the loop_loss/schematic item there
# takes the extracted core in both halves. This test stands in for the row
# on the schematic until dcamp is drawn.
set corners {tt ss_hot ff_cold sf fs}
set limit_db 1.5

# HELPERS
# loss_db of every corner from what signoff sim prints, a line a corner
proc losses {text corners} {
    set result {}
    foreach corner $corners {
        set lines [regexp -all -inline -line "^loss $corner: .*\$" $text]
        if {[llength $lines] != 1} {
            error "signoff sim printed [llength $lines] result lines for $corner"
        }
        if {![regexp {loss_db=(\S+?)(,|$)} [lindex $lines 0] -> value] || ![string is double -strict $value]
                || $value != $value} {
            error "no loss_db for $corner in: [lindex $lines 0]"
        }
        dict set result $corner $value
    }
    return $result
}

# Corners whose loss passes the limit, the worst first
proc over {losses limit} {
    set result {}
    dict for {corner value} $losses {
        if {$value > $limit} {
            lappend result [list $corner $value]
        }
    }
    return [lsort -real -decreasing -index 1 $result]
}

# READER AND JUDGE
test read-1 {one figure a corner is read} -body {
    losses "loss tt: servo_error_mv=0.5, gain_block_db=27.4, loss_db=0.456\nloss ss_hot: loss_db=0.538" {tt ss_hot}
} -result {tt 0.456 ss_hot 0.538}

test read-2 {a missing corner fails} -body {
    losses "loss tt: loss_db=0.456" {tt ss_hot}
} -returnCodes error -match glob -result {*0 result lines for ss_hot}

test read-3 {a garbled figure fails} -body {
    losses "loss tt: loss_db=nan" {tt}
} -returnCodes error -match glob -result {no loss_db for tt*}

test read-4 {a line without the figure fails} -body {
    losses "loss tt: servo_error_mv=0.5" {tt}
} -returnCodes error -match glob -result {no loss_db for tt*}

test read-5 {a corner printed twice fails} -body {
    losses "loss tt: loss_db=0.4\nloss tt: loss_db=0.5" {tt}
} -returnCodes error -match glob -result {*2 result lines for tt}

test judge-1 {a loss just past the limit is over it, and one at it is not} -body {
    list [over {tt 1.5001} 1.5] [over {tt 1.5} 1.5]
} -result {{{tt 1.5001}} {}}

test judge-2 {the worst of two is first, in either order} -body {
    list [over {tt 1.6 ss_hot 1.7} 1.5] [over {tt 1.7 ss_hot 1.6} 1.5]
} -result {{{ss_hot 1.7} {tt 1.6}} {{tt 1.7} {ss_hot 1.6}}}

# BENCH
# Five runs, a few seconds on two cores
test schematic-1 {the loss on the schematic is within the row's limit at every corner} -body {
    set out [makeDirectory loss_schematic]
    set status [catch {exec sh -c {cd "$0" && signoff sim signoff/dcamp.toml loss --schematic \
        --corner tt,ss_hot,ff_cold,sf,fs --samples 0 -j 2 --out "$1" 2>&1} $root $out} output]
    if {$status} {
        error "signoff sim failed: [lindex [split $output \n] end]"
    }
    over [losses $output $corners] $limit_db
} -cleanup {
    removeDirectory loss_schematic
} -result {}

cleanupTests
