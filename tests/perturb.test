package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

# The bench and the layout script are named from the project's root
cd $root

set tables [file join $root build tables]
set fit [file join $root build wiring fit.csv]
set out [file join $root build perturb tests]
configure -tmpdir [file join $root build perturb cases]

# The hand-sized point, held here because design/dcamp.sizes follows the
# optimiser
set design_path [makeFile {
kit ihp-sg13g2
vdd 1.2
density_ua_um 28
unit {
    input {device sg13_lv_nmos w 5.0 l 0.13 fingers 2}
    load  {device sg13_lv_pmos w 5.0 l 0.13 fingers 2}
    mim   {device cap_cmim cap_ff 2.547}
}
stages {
    {scale 4 neutral mim}
    {scale 4 neutral mim}
    {scale 8 neutral none}
}
replica {units 1}
} hand_sized.sizes]
set design [::sizer::sizes::load $design_path]

proc moves_of {rows key stage} {
    set result {}
    foreach row $rows {
        dict set result [dict get $row $key] [lindex [dict get $row scales] $stage]
    }
    return $result
}

proc points_of {rows} {
    set result {}
    foreach row $rows {
        set entry [concat [dict get $row scales] [list [dict get $row reason]]]
        if {$entry ni $result} {
            lappend result $entry
        }
    }
    return $result
}

# GRID BY HAND
# N2 = 4 moved: 2.8, 3.4, 4, 4.6, 5.2 round to 2, 4, 4, 4, 6, and the MIM
# keeps 4 at least. N3 = 8 moved: 5.6, 6.8, 8, 9.2, 10.4 round to 6, 6, 8,
# 10, 10. N1 takes the rest of 16 units.
test grid-n2 "N2 of the design rounds to even scales and keeps the MIM's 4" -body {
    moves_of [::sizer::perturb::grid $design] move2 1
} -result {-30 4 -15 4 0 4 15 4 30 6}

test grid-n3 "N3 of the design rounds to even scales" -body {
    moves_of [::sizer::perturb::grid $design] move3 2
} -result {-30 6 -15 6 0 8 15 10 30 10}

test grid-n1 "N1 takes the rest of the budget, and a point that leaves it under 4 is off the budget" -body {
    points_of [::sizer::perturb::grid $design]
} -result {{6 4 6 {}} {4 4 8 {}} {2 4 10 {N1 2 is below 4}} {4 6 6 {}} {2 6 8 {N1 2 is below 4}} {0 6 10 {N1 0 is below 4}}}

# Odd scales 5, 10, 14 (29 units): at -30 % and -30 %, N2 7 and N1 13 are
# ties and go down to 6 and 12, N3 9.8 goes to 10, so the point has 28 units
test grid-odd-rest "an odd rest is rounded down, one unit under the budget" -body {
    set sizes [dict create stages {{scale 5 neutral mim} {scale 10 neutral mim} {scale 14 neutral none}}]
    set row [lindex [::sizer::perturb::grid $sizes] 0]
    list [dict get $row scales] [dict get $row units]
} -result {{12 6 10} 28}

test grid-least-plain "a stage without a MIM may go down to 2" -body {
    set sizes [dict create stages {{scale 4 neutral mim} {scale 4 neutral none} {scale 2 neutral none}}]
    lsort -unique [lmap row [::sizer::perturb::grid $sizes] {lindex [dict get $row scales] 2}]
} -result {2}

test rest-current "the table says when the rounding moves the current" -body {
    set rows [list [dict create move2 -30 move3 -30 scales {12 6 10} units 28 reason ""] \
        [dict create move2 0 move3 0 scales {6 10 14} units 30 reason ""]]
    set gains {}
    foreach name {12_6_10 6_10_14} {
        foreach corner {tt ss_hot} {
            dict set gains $name $corner gain_db 25.0
        }
    }
    lindex [split [::sizer::perturb::table $rows {6 10 14} $gains 28] \n] end
} -result {N1 rounded down to an even scale, one unit (0.280 mA) below the budget, at N 12 6 10}

# MISSES
proc made_up_table {margin} {
    set rows [list [dict create move2 0 move3 0 scales {4 4 8} units 16 reason ""] \
        [dict create move2 -30 move3 -30 scales {6 4 6} units 16 reason ""]]
    set gains [dict create 4_4_8 {tt {gain_db 28.00} ss_hot {gain_db 26.00}} \
        6_4_6 [list tt [list gain_db [expr {28.00 + $margin}]] ss_hot {gain_db 26.00}]]
    return [::sizer::perturb::table $rows {4 4 8} $gains 28]
}

test miss-above "a point 0.51 dB above the design is printed as a miss" -body {
    regexp -line {^MISS: N 6 4 6 beats the design point N 4 4 8 by 0.51 dB at tt$} [made_up_table 0.51]
} -result 1

test miss-below "a point 0.49 dB above the design is no miss" -body {
    list [regexp {MISS} [made_up_table 0.49]] [regexp {No point beats the design point by more than 0.5 dB} [made_up_table 0.49]]
} -result {0 1}

# DECKS
test wiring-twin-once "the twin part is one capacitor between the twins, the rest goes to ground" -body {
    set lines [::sizer::perturb::wiring_lines [::sizer::wiring::read_fit $fit] {4 4 8}]
    list [llength [lsearch -all -glob $lines {cwt_*}]] [lsearch -inline -glob $lines {cwt_n1p *}] \
        [llength [lsearch -all -glob $lines {cw[go]_* 0 *}]]
} -match glob -result {4 {cwt_n1p n1p n1n *f} 16}

test wiring-values "each capacitor holds its fitted part" -body {
    set coefficients [::sizer::wiring::read_fit $fit]
    set parts [::sizer::wiring::fitted $coefficients n2n {4 4 8}]
    set lines [::sizer::perturb::wiring_lines $coefficients {4 4 8}]
    expr {[lsearch -exact $lines [format "cwg_n2n n2n 0 %.4ff" [dict get $parts ground]]] >= 0
        && [lsearch -exact $lines [format "cwo_n2n n2n 0 %.4ff" [dict get $parts others]]] >= 0}
} -result 1

test deck-corner "ss_hot takes the slow models, the worst-case MIM, 85 C and 1.08 V" -body {
    set text [::sizer::perturb::deck ss_hot core.spice bias.spice]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] [regexp -line {^\.lib cornerCAP\.lib cap_wcs$} $text] \
        [regexp -line {^\.temp 85$} $text] [regexp -line {^\.param vdd=1\.08$} $text]
} -result {1 1 1 1}

test deck-unknown-corner "a corner without bench settings fails" -body {
    ::sizer::perturb::deck ff_cold core.spice bias.spice
} -returnCodes error -match glob -result {*corner 'ff_cold' has no bench settings*}

# FAILURES
test log-error "a log with an error gives no number" -body {
    ::sizer::perturb::parse_log "Error on line 12: unknown subckt\ngain_1g9_db = 2.8e+01\nidd_ma = 4.5"
} -returnCodes error -match glob -result {ngspice: Error on line 12*}

test log-no-gain "a log without the gain gives no number" -body {
    ::sizer::perturb::parse_log "idd_ma = 4.5\n"
} -returnCodes error -result {ngspice printed no gain_1g9_db}

test missing-fit "a missing wiring fit fails before anything runs" -setup {
    file delete -force $out
} -body {
    list [catch {::sizer::perturb::perturb $tables [file join $out no_fit.csv] $design_path $out schematic 1} message] \
        [string match {*wiring fit*no_fit.csv cannot be read*} $message] [file exists $out]
} -result {1 1 0}

test failed-run "a deck with a device the kit lacks fails the run" -setup {
    file delete -force $out
    set point [file join $out nokit]
    file mkdir $point
    set channel [open [file join $point dcamp_core.spice] w]
    puts $channel ".subckt dcamp_core inp inn outp outn n1p n1n n2p n2n pg1p pg1n pg2p pg2n pg3p pg3n vdd vss"
    puts $channel "XMN1 outp inn vss vss nokit_nmos w=5u l=0.13u ng=2"
    puts $channel ".ends dcamp_core"
    close $channel
    ::sizer::netlist::write dcamp_bias $design_path [file join $point dcamp_bias.spice]
} -body {
    set deck [::sizer::perturb::deck tt [file join $point dcamp_core.spice] [file join $point dcamp_bias.spice]]
    ::sizer::perturb::run_decks [list [list [file join $point tt] $deck]] 1
} -returnCodes error -match glob -result {1 ngspice run(s) failed:*}

# One run at tt: the design with the fitted wiring in core_ac against the
# gain model with the same wiring
test design-run "the design's run with the wiring reads near the model with the wiring" -setup {
    file delete -force $out
    set saved $::sizer::perturb::corners
    set ::sizer::perturb::corners tt
} -body {
    ::sizer::perturb::prepare [::sizer::perturb::raw_sizes $design_path] $design_path {{4 4 8}} $out
    set gains [::sizer::perturb::simulate {{4 4 8}} $out schematic [::sizer::wiring::read_fit $fit] 1]
    set simulated [dict get $gains 4_4_8 tt gain_db]
    set model [dict get [::sizer::model::evaluate $tables $design tt \
        -wiring [::sizer::model::fitted_wiring $fit $design]] gain_db]
    expr {abs($simulated - $model) < 0.3 ? "within" : "$simulated against $model"}
} -cleanup {
    set ::sizer::perturb::corners $saved
} -result within

file delete -force $out
cleanupTests
