package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set cases [file join $root tests cases]

proc node {path net} {
    set parts [dict get [::sizer::wiring::nodes [::sizer::wiring::read [file join $::cases $path]]] $net]
    return [lmap key {ground twin others total} {format %.2f [dict get $parts $key]}]
}

# HAND-MADE CORE
# n1p: 4 + 3 + 1 fF to vss, vdd and pg1p, 2 fF to n1n, 1.5 fF to n2n
test hand-n1p "a node's wiring splits into ground, twin and others" -body {
    node wiring_hand.spice n1p
} -result {8.00 2.00 1.50 11.50}

test hand-n2n "a pair written as 'n1p n2n' counts on n2n too" -body {
    node wiring_hand.spice n2n
} -result {5.00 1.00 1.50 7.50}

test hand-twin-orders "a twin pair written in both orders adds up on both nodes" -body {
    list [node wiring_hand.spice inp] [node wiring_hand.spice inn]
} -result {{2.00 1.50 0.00 3.50} {2.50 1.50 0.00 4.00}}

test hand-suffix "values with and without a scale suffix agree" -body {
    list [node wiring_hand.spice outp] [node wiring_hand.spice outn]
} -result {{7.00 0.50 0.25 7.75} {7.00 0.50 0.00 7.50}}

test report-rows "the report has a header and one row a node" -body {
    llength [split [::sizer::wiring::report [file join $cases wiring_hand.spice]] \n]
} -result 9

# BAD INPUT
test missing-file "a missing netlist fails" -body {
    ::sizer::wiring::read [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*cannot be read*}

test garbled-line "a capacitor line with the wrong field count fails and names the line" -body {
    ::sizer::wiring::read [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*line 11 is not 'name net net value'*}

test bad-value "an unknown scale suffix fails" -body {
    ::sizer::wiring::read [file join $cases wiring_bad_value.spice]
} -returnCodes error -match glob -result {*'0.25x' is not a capacitance*}

test missing-node "a netlist without a node of the core fails" -body {
    ::sizer::wiring::nodes [::sizer::wiring::read [file join $cases wiring_missing_node.spice]]
} -returnCodes error -match glob -result {*no wiring on node outn*}

test empty "a netlist without capacitors fails" -body {
    ::sizer::wiring::read [file join $cases wiring_empty.spice]
} -returnCodes error -match glob -result {*holds no capacitance*}

cleanupTests
