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

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

test pieces "a net extracted in pieces counts as one, and a capacitor between its pieces is left out" -body {
    list [node wiring_pieces.spice n1p] [node wiring_pieces.spice inp]
} -result {{8.00 2.00 1.50 11.50} {2.00 1.50 0.00 3.50}}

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

# FIT AGAINST THE STAGE SCALES
# Hand-made cores at three scale sets, with every part linear in the scales
# of the stages that touch the node. inp and inn lie 0.1 fF above and below
# their line to ground, which the fit averages.
set hand_points {}
foreach scales {{4 4 8} {8 4 12} {4 8 4}} {
    set path [file join $cases wiring_fit_[join $scales _].spice]
    lappend hand_points [list $scales [::sizer::wiring::nodes [::sizer::wiring::read $path]]]
}

proc scratch {} {
    close [file tempfile path wiring_fit.csv]
    return $path
}

proc terms {coefficients kind part} {
    return [lmap key {fixed driver load} {format %.4f [dict get $coefficients $kind $part $key]}]
}

# n1 ground is 11, 19 and 13 fF at (N1, N2) = (4, 4), (8, 4), (4, 8):
# per driver scale (19 - 11) / 4 = 2, per load scale (13 - 11) / 4 = 0.5,
# fixed 11 - 2 * 4 - 0.5 * 4 = 1
test fit-hand-n1 "the fit recovers the written wiring of n1 to ground" -body {
    terms [::sizer::wiring::fit $hand_points] n1 ground
} -result {1.0000 2.0000 0.5000}

# n2 ground is 9.5, 10.5 and 15.5 fF at (N2, N3) = (4, 8), (4, 12), (8, 4):
# per load scale (10.5 - 9.5) / 4 = 0.25, per driver scale
# (15.5 - 9.5 + 0.25 * 4) / 4 = 1.75, fixed 9.5 - 1.75 * 4 - 0.25 * 8 = 0.5
test fit-hand-n2 "the fit recovers the written wiring of n2 to ground" -body {
    terms [::sizer::wiring::fit $hand_points] n2 ground
} -result {0.5000 1.7500 0.2500}

# n2 others is n1 to n2 (0.5 + 0.125 N2) and n2 to out (0.04 + 0.08 N3)
test fit-hand-others "a node's others add the couplings to both neighbours" -body {
    terms [::sizer::wiring::fit $hand_points] n2 others
} -result {0.5400 0.1250 0.0800}

# in ground is 2.1 and 3.7 fF on average at N1 = 4 and 8:
# per load scale (3.7 - 2.1) / 4 = 0.4, fixed 2.1 - 0.4 * 4 = 0.5
test fit-hand-input "the input fits against stage 1 alone and averages inp and inn" -body {
    set coefficients [::sizer::wiring::fit $hand_points]
    list [terms $coefficients in ground] [terms $coefficients in twin]
} -result {{0.5000 0.0000 0.4000} {0.4000 0.0000 0.0250}}

# out twin is 0.7 and 0.9 fF at N3 = 8 and 12: 0.05 a scale, 0.3 fixed
test fit-hand-output "the output fits against stage 3 alone" -body {
    terms [::sizer::wiring::fit $hand_points] out twin
} -result {0.3000 0.0500 0.0000}

test fitted-between "the fitted wiring holds between the drawn scales" -body {
    set parts [::sizer::wiring::fitted [::sizer::wiring::fit $hand_points] n1n {6 6 10}]
    lmap key {ground twin others total} {format %.2f [dict get $parts $key]}
} -result {16.00 1.90 2.50 20.40}

test fit-two-scales "the fit fails on fewer than three scale sets" -body {
    ::sizer::wiring::fit [lrange $hand_points 0 1]
} -returnCodes error -result {the wiring fit needs at least three scale sets, got 2}

test fit-together "the fit fails when two stage scales always move together" -body {
    set points [lmap point $hand_points scales {{4 4 8} {6 6 10} {8 8 12}} {lreplace $point 0 0 $scales}]
    ::sizer::wiring::fit $points
} -returnCodes error -match glob -result {*do not determine the wiring of n1*}

test fit-missing-node "a fit point whose netlist lacks a node fails and names the netlist" -body {
    ::sizer::wiring::point [file join $root design wiring 4_4_8.sizes] [file join $cases wiring_missing_node.spice]
} -returnCodes error -match glob -result {*wiring_missing_node.spice: no wiring on node outn*}

test fit-command-two-scales "the command fails on fewer than three scale sets and writes nothing" -body {
    set out [scratch]
    file delete $out
    set sizes [file join $root design wiring 4_4_8.sizes]
    set status [catch {exec tclsh [file join $root sizer sizer.tcl] wiring-fit $out \
        $sizes [file join $cases wiring_hand.spice] $sizes [file join $cases wiring_hand.spice]} message]
    list $status [string match "*needs at least three scale sets, got 2*" $message] [file exists $out]
} -result {1 1 0}

# ACCURACY CHECK
proc node_parts {ground twin others} {
    return [dict create ground $ground twin $twin others $others total [expr {$ground + $twin + $others}]]
}

test accuracy-inside "a node 19.9 % off its extraction passes" -body {
    ::sizer::wiring::misses [node_parts 10.0 0 0] [node_parts 11.99 0 0]
} -result {}

test accuracy-past "a node 20.1 % off its extraction fails on the part and the total" -body {
    list [::sizer::wiring::misses [node_parts 10.0 0 0] [node_parts 12.01 0 0]] \
        [::sizer::wiring::misses [node_parts 10.0 0 0] [node_parts 7.99 0 0]]
} -result {{ground total} {ground total}}

test accuracy-small-part "a part under 0.5 fF is judged only within the total" -body {
    list [::sizer::wiring::misses [node_parts 10.0 0.4 0] [node_parts 10.0 0.6 0]] \
        [::sizer::wiring::misses [node_parts 10.0 0.6 0] [node_parts 10.0 0.73 0]]
} -result {{} twin}

test fit-file-outside "a fit outside the tolerance removes the old coefficient file" -body {
    set out [scratch]
    set points [linsert $hand_points end [lreplace [lindex $hand_points 0] 0 0 {12 12 12}]]
    lassign [::sizer::wiring::fit_file $out $points] report outside
    list [expr {$outside > 0}] [file exists $out] [string match "*OUT:*" $report]
} -result {1 0 1}

# COEFFICIENT FILE
test fit-file-round-trip "the coefficient file reads back as the fit" -body {
    set out [scratch]
    lassign [::sizer::wiring::fit_file $out $hand_points] report outside
    set coefficients [::sizer::wiring::read_fit $out]
    file delete $out
    list $outside [terms $coefficients n2 twin] [dict get $coefficients out load]
} -result {0 {1.0000 0.1250 0.0625} 0}

test read-fit-header "a coefficient file with another header fails" -body {
    set out [scratch]
    set channel [open $out w]
    puts $channel "kind,part,fixed"
    close $channel
    ::sizer::wiring::read_fit $out
} -returnCodes error -match glob -result {*does not begin with the header*} -cleanup {
    file delete $out
}

# FIT POINTS
test design-density "a fit point at another density still draws the design" -body {
    set design [file join $root design dcamp.sizes]
    set text [read_file $design]
    regsub -line {^density_ua_um .*$} $text {density_ua_um 40} text

    # A fit point is the core alone, so the block's loop and bias go
    regsub {\nloop \{.*$} $text \n text
    ::sizer::wiring::same_design [makeFile $text density_point.sizes] $design
} -result {}

test design-mim "a fit point whose MIM unit is 3 % off the design fails" -body {
    set design [file join $root design dcamp.sizes]
    set sizes [::sizer::sizes::load $design]
    set text [read_file $design]
    set changed [format %.4f [expr {1.03 * [dict get $sizes unit mim cap_ff]}]]
    regsub -line {cap_ff [0-9.]+} $text "cap_ff $changed" text
    ::sizer::wiring::same_design [makeFile $text mim_point.sizes] $design
} -returnCodes error -match glob -result {*more than 2 % from*}

test design-points "every fit point differs from the design in its stage scales only" -body {
    set paths [glob -directory [file join $root design wiring] *.sizes]
    foreach path $paths {
        ::sizer::wiring::same_design $path [file join $root design dcamp.sizes]
    }
    expr {[llength $paths] >= 3}
} -result 1

test design-points-other "a fit point with other unit devices fails" -body {
    ::sizer::wiring::same_design [file join $cases scaled.sizes] [file join $root design dcamp.sizes]
} -returnCodes error -match glob -result {*'unit' differs from*}

cleanupTests
