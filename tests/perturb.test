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
set cases [file join $root tests cases]
set design_path [file join $cases perturb_hand_sized.sizes]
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

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# DRAWN GRID BY HAND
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

# EXACT GRID BY HAND
# N2 = 4 and N3 = 8 moved without rounding, N1 exactly the rest of 16. At
# +30 % and +30 % N1 is 0.4, whose halves would round to no finger.
test exact-n2 "N2 moves exactly" -body {
    lmap {move scale} [moves_of [::sizer::perturb::exact_grid $design] move2 1] {format "%d %.4f" $move $scale}
} -result {{-30 2.8000} {-15 3.4000} {0 4.0000} {15 4.6000} {30 5.2000}}

test exact-n3 "N3 moves exactly" -body {
    lmap {move scale} [moves_of [::sizer::perturb::exact_grid $design] move3 2] {format "%d %.4f" $move $scale}
} -result {{-30 5.6000} {-15 6.8000} {0 8.0000} {15 9.2000} {30 10.4000}}

test exact-budget "all 25 points keep the design's 16 units without rounding" -body {
    set rows [::sizer::perturb::exact_grid $design]
    set off 0
    foreach row $rows {
        if {abs([tcl::mathop::+ {*}[dict get $row scales]] - 16) > 1e-9 || [dict get $row units] != 16} {
            incr off
        }
    }
    list [llength $rows] [llength [lsort -unique [lmap row $rows {::sizer::perturb::point_name [dict get $row scales]}]]] $off
} -result {25 25 0}

test exact-least "only N1 of 0.4 is off the budget, and N1 of 1 keeps a finger a half" -body {
    set result {}
    foreach row [::sizer::perturb::exact_grid $design] {
        if {[dict get $row reason] ne "" || [dict get $row move2] == 15 && [dict get $row move3] == 30} {
            lappend result [::sizer::perturb::point_name [dict get $row scales]] [dict get $row reason]
        }
    }
    set result
} -result {1_4.6_10.4 {} 0.4_5.2_10.4 {N1 0.4 leaves a half without a finger}}

test bench-grid "the benchmark takes every even N2 and N3 from 2 to 16 and drops those leaving N1 under 2" -body {
    lassign [::sizer::perturb::bench_grid $design] points dropped
    list [llength $points] $dropped [expr {{12 2 2} in $points}] [expr {{2 2 12} in $points}] \
        [expr {{0 2 14} in $points}] [lsort -unique [lmap point $points {expr {[tcl::mathop::+ {*}$point] == 16}}]]
} -result {21 43 1 1 0 1}

# SIMULATION FORM
# Made-up factors, for the tests that look at anything but the widths
proc made_up_factors {scales factor} {
    set result {}
    foreach scale $scales {
        dict set result [::sizer::perturb::scale_text $scale] $factor
    }
    return $result
}

proc stage_lines {scales stage {factors {}}} {
    if {$factors eq ""} {
        set factors [made_up_factors $scales 1.0]
    }
    set lines [::sizer::perturb::form_lines $::design $scales $factors]
    return [lsearch -all -inline -regexp $lines "^XM\[NPC\]${stage}\[PN\]"]
}

# The bias cell of the hand-sized design and a calibration of some scales
# in a fresh folder under out
proc calibration_of {scales name} {
    file mkdir $::out
    set bias [::sizer::netlist::write dcamp_bias $::design_path [file join $::out dcamp_bias.spice]]
    return [::sizer::perturb::calibrate $::design $bias $scales [file join $::out $name]]
}

test form-halves "a scale of 5.2 is two halves of 13 um times its printed factor in 5 fingers a side, input and load" -setup {
    file delete -force $out
} -body {
    set calibration [calibration_of {3.6 5.2 7.2} halves]
    set factor [dict get [::sizer::perturb::factors_of $calibration] 5.2]
    set fields {}
    set factors [::sizer::perturb::factors_of $calibration]
    foreach line [stage_lines {3.6 5.2 7.2} 2 $factors] {
        if {[string match XMC* $line]} continue
        lappend fields [lrange $line 6 end]
    }
    set printed [lsearch -inline -regexp [::sizer::perturb::factor_lines $calibration] {^\s+5\.2\s}]
    list [llength $fields] [expr {$fields eq [lrepeat 8 [list w=[::sizer::netlist::um [expr {13 * $factor}]] l=0.13u ng=5]]}] \
        [expr {$factor < 1}] [expr {[lindex $printed end] eq [format %.5f $factor]}] \
        [lsort [lmap line [stage_lines {3.6 5.2 7.2} 2 $factors] {lindex $line 0}]]
} -result {8 1 1 1 {XMC2N XMC2P XMN2N_A XMN2N_B XMN2P_A XMN2P_B XMP2N_A XMP2N_B XMP2P_A XMP2P_B}}

test form-devices "the halves keep the unit's devices and the drawn pins" -body {
    lmap line [stage_lines {3.6 5.2 7.2} 2] {lrange $line 0 5}
} -result {{XMN2P_A n2p n1n vss vss sg13_lv_nmos} {XMN2P_B n2p n1n vss vss sg13_lv_nmos} {XMP2P_A n2p pg2p vdd vdd sg13_lv_pmos} {XMP2P_B n2p pg2p vdd vdd sg13_lv_pmos} {XMC2P n2p n1p cap_cmim w=2.9186u l=2.9186u} {XMN2N_A n2n n1p vss vss sg13_lv_nmos} {XMN2N_B n2n n1p vss vss sg13_lv_nmos} {XMP2N_A n2n pg2n vdd vdd sg13_lv_pmos} {XMP2N_B n2n pg2n vdd vdd sg13_lv_pmos} {XMC2N n2n n1n cap_cmim w=2.9186u l=2.9186u}}

test form-factor "the factor widens the input and load halves and leaves the MIM at N units" -body {
    set lines [stage_lines {3.6 5.2 7.2} 2 [made_up_factors {3.6 5.2 7.2} 0.95]]
    list [lsort -unique [lmap line [lsearch -all -inline -glob $lines XM\[NP\]*] {lindex $line 6}]] \
        [lsort -unique [lmap line [lsearch -all -inline -glob $lines XMC*] {lrange $line 4 5}]]
} -result {w=12.35u {{w=2.9186u l=2.9186u}}}

test form-no-factor "a scale without a factor is refused" -body {
    ::sizer::perturb::form_lines $design {3.6 5.2 7.2} [made_up_factors {3.6 7.2} 1.0]
} -returnCodes error -result {no width factor for scale 5.2}

test form-mim "the MIM at 5.2 is 5.2 units of cap_ff a side" -body {
    set capacitances {}
    foreach line [lsearch -all -inline -glob [stage_lines {3.6 5.2 7.2} 2] XMC*] {
        regexp {w=([0-9.]+)u l=([0-9.]+)u} $line -> width length
        lappend capacitances [format %.3f [expr {1.5 * $width * $length + 0.08 * ($width + $length)}]]
    }
    list $capacitances [format %.3f [expr {5.2 * 2.547}]]
} -result {{13.244 13.244} 13.244}

test form-small-mim "a MIM stage at 2 keeps its exact MIM, below the least drawn plate" -body {
    set line [lindex [lsearch -all -inline -glob [stage_lines {12 2 2} 2] XMC*] 0]
    regexp {w=([0-9.]+)u} $line -> width
    list [expr {$width < $::sizer::sizes::mim_min_side}] \
        [format %.3f [expr {1.5 * $width * $width + 0.16 * $width}]] [format %.3f [expr {2 * 2.547}]]
} -result {1 5.094 5.094}

test form-no-finger "a scale whose halves round to no finger is refused" -body {
    ::sizer::perturb::form_lines $design {0.4 5.2 10.4} [made_up_factors {0.4 5.2 10.4} 1.0]
} -returnCodes error -result {stage 1 input at scale 0.4 leaves a half without a finger}

test form-even-drawn "at the design's even scales the factor is 1 and the form's transistors are the drawn netlist's, less the dummies" -setup {
    file delete -force $out
} -body {
    set calibration [calibration_of {4 4 8} even]
    set drawn [::sizer::netlist::write dcamp_core $design_path [file join $out drawn.spice]]
    set kept [lsearch -all -inline -regexp [read_lines $drawn] {^XM[NP]}]
    set form [lsearch -all -inline -regexp \
        [::sizer::perturb::form_lines $design {4 4 8} [::sizer::perturb::factors_of $calibration]] {^XM[NP]}]
    list [::sizer::perturb::factors_of $calibration] [dict get $calibration passes] [llength $kept] [expr {$kept eq $form}]
} -result {{4 1.0 8 1.0} 1 24 1}

# WIDTH FACTOR
# Scales of the hand-sized design's unit, 5 um in 2 fingers: 4 gives
# fingers of 2.5 um, 3.4 of 2.833 um and 1.6 of 2.0 um
test factor-unit "the factor of fingers of 2.5 um is 1 within 1e-6" -setup {
    file delete -force $out
} -body {
    set calibration [calibration_of {1.6 4 3.4} unit]
    set record [dict get $calibration scales 4]
    list [dict get $record finger_w] [expr {abs([dict get $record factor] - 1) < 1e-6}] \
        [format %.2f [dict get $calibration unit_density]]
} -result {2.500000 1 28.00}

test factor-orders "a wider finger gives a factor below 1 and a narrower one above 1, in either order" -setup {
    file delete -force $out
} -body {
    set result {}
    foreach {scales name} {{3.4 1.6} wider_first {1.6 3.4} narrower_first} {
        set factors [::sizer::perturb::factors_of [calibration_of $scales $name]]
        lappend result [expr {[dict get $factors 3.4] < 1}] [expr {[dict get $factors 1.6] > 1}]
    }
    set result
} -result {1 1 1 1}

test factor-second-pass "the factor is read again at the widened fingers" -setup {
    file delete -force $out
} -body {
    set calibration [calibration_of {1.6 4} widened]
    set record [dict get $calibration scales 1.6]
    dict with record {}
    set first_factor [expr {[dict get $calibration unit_density] / $density}]
    list [dict get $calibration passes] [expr {abs($widened_w / $finger_w - $first_factor) < 1e-6}] \
        [expr {abs($factor - [dict get $calibration unit_density] / $widened_density) < 1e-12}] \
        [expr {$widened_density > $density}]
} -result {2 1 1 1}

test factor-no-finger "a scale whose halves round to no finger gets no factor" -setup {
    file delete -force $out
} -body {
    calibration_of {0.4 4} no_finger
} -returnCodes error -result {scale 0.4 leaves a half without a finger}

test calibration-log "the calibration log gives vcm and every density" -body {
    ::sizer::perturb::read_density_log [file join $cases perturb_calibration.log] 3
} -result {vcm 6.2335243896e-01 densities {2.7999999681e+01 2.6801731977e+01 2.8707816129e+01}}

test calibration-garbled "a garbled density in the calibration log fails" -body {
    ::sizer::perturb::read_density_log [file join $cases perturb_calibration_garbled.log] 3
} -returnCodes error -match glob -result {the width calibration printed no density_2, see *perturb_calibration_garbled.log}

test calibration-short "a calibration log short of a density fails" -body {
    ::sizer::perturb::read_density_log [file join $cases perturb_calibration.log] 4
} -returnCodes error -match glob -result {the width calibration printed no density_4, see *}

test calibration-no-vcm "a calibration log without vcm fails" -body {
    ::sizer::perturb::parse_density_log "density_1 = 2.8e+01\n" 1
} -returnCodes error -result {the width calibration printed no vcm_v}

test calibration-nan "a density that is not a number fails" -body {
    ::sizer::perturb::parse_density_log "vcm_v = 6.2e-01\ndensity_1 = nan\n" 1
} -returnCodes error -result {the width calibration printed no density_1}

test calibration-error "a calibration log with an error fails" -body {
    ::sizer::perturb::parse_density_log "Error: no such vector vsense1\nvcm_v = 6.2e-01\ndensity_1 = 2.8e+01\n" 1
} -returnCodes error -result {ngspice: Error: no such vector vsense1}

test calibration-missing "a missing calibration log fails" -body {
    ::sizer::perturb::read_density_log [file join $out no_calibration run.log] 1
} -returnCodes error -match glob -result {the width calibration left no log *no_calibration/run.log}

test calibration-failed-run "a calibration whose device the kit lacks fails" -setup {
    file delete -force $out
    file mkdir $out
} -body {
    set sizes $design
    dict set sizes unit input device nokit_nmos
    set bias [::sizer::netlist::write dcamp_bias $design_path [file join $out dcamp_bias.spice]]
    ::sizer::perturb::calibrate $sizes $bias {4 3.4} [file join $out nokit]
} -returnCodes error -match glob -result {the width calibration failed: *}

test point-sizes "the model's point holds the scaled widths and the exact MIM" -body {
    set point [::sizer::perturb::point_sizes $design {3.6 5.2 7.2}]
    set stage [lindex [dict get $point stages] 1]
    list [dict get $stage scale] [format %.2f [dict get $stage devices input w]] \
        [format %.3f [dict get $stage devices mim cap_ff]] [format %.4f [dict get $stage devices mim w]]
} -result {5.2 26.00 13.244 2.9186}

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

test deck-guards "the deck has no transient op and quits on a false servo point" -body {
    set text [::sizer::perturb::deck tt core.spice bias.spice]
    list [regexp -line {^optran 1 1 1 0 10u 0$} $text] [regexp {servo_off_mv le 10\nif servo_held eq 0\n[^\n]*\n  quit 1\n} $text]
} -result {1 1}

test deck-unknown-corner "a corner without bench settings fails" -body {
    ::sizer::perturb::deck ff_cold core.spice bias.spice
} -returnCodes error -match glob -result {*corner 'ff_cold' has no bench settings*}

# CURRENT CHECK
# Made-up currents: the design 4 4 8 draws 3.000 mA at both corners
proc current_gains {points} {
    set gains [dict create 4_4_8 {tt {gain_db 25 idd_ma 3.000} ss_hot {gain_db 23 idd_ma 3.000}}]
    set rows [list [dict create move2 0 move3 0 scales {4 4 8} units 16 reason ""]]
    foreach {scales corner offset} $points {
        set name [::sizer::perturb::point_name $scales]
        foreach other {tt ss_hot} {
            dict set gains $name $other [dict create gain_db 24 idd_ma 3.000]
        }
        dict set gains $name $corner idd_ma [expr {3.000 * (1 + $offset / 100.0)}]
        lappend rows [dict create move2 0 move3 0 scales $scales units 16 reason ""]
    }
    return [list $rows $gains]
}

proc off_current {points} {
    lassign [current_gains $points] rows gains
    return [lmap message [::sizer::perturb::current_failures $rows {4 4 8} $gains] {lindex [split $message ,] 0}]
}

test current-above "a point 0.6 % above the design's current fails, 0.4 % passes" -body {
    list [off_current {{6 4 6} tt 0.6}] [off_current {{6 4 6} tt 0.4}]
} -result {{{N 6 4 6 draws 3.0180 mA at tt}} {}}

test current-below "a point 0.6 % below the design's current fails, 0.4 % passes" -body {
    list [off_current {{6 4 6} ss_hot -0.6}] [off_current {{6 4 6} ss_hot -0.4}]
} -result {{{N 6 4 6 draws 2.9820 mA at ss_hot}} {}}

test current-orders "the point off the current is named in either order of the points and corners" -body {
    list [off_current {{6 4 6} tt 0.4 {3.4 4.6 8} ss_hot 0.6}] [off_current {{3.4 4.6 8} tt 0.6 {6 4 6} ss_hot 0.4}]
} -result {{{N 3.4 4.6 8 draws 3.0180 mA at ss_hot}} {{N 3.4 4.6 8 draws 3.0180 mA at tt}}}

test current-message "the failure names the corner, the offset and the limit" -body {
    lassign [current_gains {{6 4 6} ss_hot -0.6}] rows gains
    ::sizer::perturb::current_failures $rows {4 4 8} $gains
} -result {{N 6 4 6 draws 2.9820 mA at ss_hot, -0.60 % off the design point's 3.0000 mA (limit 0.5 %)}}

test current-command "a point off the current fails the command after its table" -setup {
    set saved [info body ::sizer::perturb::perturb]
    proc ::sizer::perturb::perturb {args} {
        lassign [current_gains {{6 4 6} tt 0.6}] rows gains
        return [dict create report "made-up table" failures [::sizer::perturb::current_failures $rows {4 4 8} $gains]]
    }
} -body {
    list [catch {::sizer::perturb::command perturb [list -jobs 1 $tables $fit $design_path]} message] $message
} -cleanup {
    proc ::sizer::perturb::perturb {tables fit_path design_path out form most} $saved
} -output "made-up table\n" -match glob -result {1 {1 point(s) off the design point's current:
N 6 4 6 draws 3.0180 mA at tt*}}

# MISSES
proc made_up_table {margins} {
    set rows [list [dict create move2 0 move3 0 scales {4 4 8} units 16 reason ""]]
    set gains [dict create 4_4_8 {tt {gain_db 28.00} ss_hot {gain_db 26.00}}]
    foreach {scales corner margin} $margins {
        lappend rows [dict create move2 -30 move3 -30 scales $scales units 16 reason ""]
        set name [::sizer::perturb::point_name $scales]
        dict set gains $name {tt {gain_db 28.00} ss_hot {gain_db 26.00}}
        dict set gains $name $corner gain_db [expr {[dict get $gains 4_4_8 $corner gain_db] + $margin}]
    }
    return [::sizer::perturb::table $rows {4 4 8} $gains 28]
}

test miss-above "a point 0.51 dB above the design is printed as a miss" -body {
    regexp -line {^MISS: N 6 4 6 beats the design point N 4 4 8 by 0.51 dB at tt$} [made_up_table {{6 4 6} tt 0.51}]
} -result 1

test miss-below "a point 0.49 dB above the design is no miss" -body {
    set text [made_up_table {{6 4 6} tt 0.49}]
    list [regexp {MISS} $text] [regexp {No point beats the design point by more than 0.5 dB} $text]
} -result {0 1}

test miss-orders "only the point 0.51 dB above is a miss, in either order and at either corner" -body {
    list [lsearch -all -inline [split [made_up_table {{2.8 5.2 8} ss_hot 0.49 {3.4 4.6 8} ss_hot 0.51}] \n] MISS*] \
        [lsearch -all -inline [split [made_up_table {{3.4 4.6 8} tt 0.51 {2.8 5.2 8} tt 0.49}] \n] MISS*]
} -result {{{MISS: N 3.4 4.6 8 beats the design point N 4 4 8 by 0.51 dB at ss_hot}} {{MISS: N 3.4 4.6 8 beats the design point N 4 4 8 by 0.51 dB at tt}}}

# LOGS
test log-error "a log with an error gives no number" -body {
    ::sizer::perturb::parse_log "Error on line 12: unknown subckt\ngain_1g9_db = 2.8e+01\nidd_ma = 4.5"
} -returnCodes error -match glob -result {ngspice: Error on line 12*}

test log-no-gain "a log without the gain gives no number" -body {
    ::sizer::perturb::parse_log "idd_ma = 4.5\n"
} -returnCodes error -result {ngspice printed no gain_1g9_db}

test log-garbled-gain "a garbled gain gives no number" -body {
    ::sizer::perturb::parse_log "idd_ma = 4.5\ngain_1g9_db = 2.8e+0x1\n"
} -returnCodes error -result {ngspice printed no gain_1g9_db}

test log-garbled-current "a garbled current gives no number" -body {
    ::sizer::perturb::parse_log "idd_ma = nan(ind)\ngain_1g9_db = 2.8e+01\n"
} -returnCodes error -result {ngspice printed no idd_ma}

test log-missing "a run that left no log fails" -setup {
    file delete -force $out
    file mkdir [file join $out tt]
} -body {
    ::sizer::perturb::collect [list [file join $out tt]] {}
} -returnCodes error -match glob -result {1 ngspice run(s) failed:*left no log*}

test missing-fit "a missing wiring fit fails before anything runs" -setup {
    file delete -force $out
} -body {
    list [catch {::sizer::perturb::perturb $tables [file join $out no_fit.csv] $design_path $out schematic 1} message] \
        [string match {*wiring fit*no_fit.csv cannot be read*} $message] [file exists $out]
} -result {1 1 0}

# LAYOUT
# Run as the Makefile runs the layout for other sizes and another GDS
test layout-refuses "the layout refuses a scale of 5.2 with its reason and writes no GDS" -setup {
    file delete -force $out
    file mkdir $out
} -body {
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set gds [file join $out refused.gds]
    set status [catch {exec env DCAMP_SIZES=[file join $cases perturb_scale_5_2.sizes] DCAMP_GDS=$gds \
        magic -dnull -noconsole -rcfile $magicrc layout/dcamp_core.tcl < /dev/null 2>@1} output]
    list $status [regexp {dcamp_core: stage 2 scale '5.2' of \S+perturb_scale_5_2.sizes is not a whole even number, and the layout draws whole even scales only} $output] \
        [file exists $gds]
} -result {1 1 0}

# NGSPICE RUNS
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

# One pair at tt without wiring: the form at the design's even scales and
# the drawn netlist of sizer::netlist::write
test form-drawn-gain "the form of the design's even scales gives the drawn netlist's gain within 0.1 dB" -setup {
    file delete -force $out
    set saved $::sizer::perturb::corners
    set ::sizer::perturb::corners tt
} -body {
    ::sizer::perturb::prepare_form $design $design_path {{4 4 8}} $out
    set point [file join $out 4_4_8]
    file mkdir [file join $point drawn]
    ::sizer::netlist::write dcamp_core $design_path [file join $point drawn dcamp_core.spice]
    set bias [file join $out dcamp_bias.spice]
    set results [::sizer::perturb::run_decks [list \
        [list [file join $point form_tt] [::sizer::perturb::deck tt [file join $point form dcamp_core.spice] $bias]] \
        [list [file join $point drawn_tt] [::sizer::perturb::deck tt [file join $point drawn dcamp_core.spice] $bias]]] 2]
    set form [dict get $results [file join $point form_tt] gain_db]
    set drawn [dict get $results [file join $point drawn_tt] gain_db]
    expr {abs($form - $drawn) < 0.1 ? "within" : "form $form dB against drawn $drawn dB"}
} -cleanup {
    set ::sizer::perturb::corners $saved
} -result within

# One run at tt: the design in the form with the fitted wiring in core_ac
# against the gain model with the same wiring
test design-run "the design's run with the wiring reads near the model with the wiring" -setup {
    file delete -force $out
    set saved $::sizer::perturb::corners
    set ::sizer::perturb::corners tt
} -body {
    ::sizer::perturb::prepare_form $design $design_path {{4 4 8}} $out
    set gains [::sizer::perturb::simulate {{4 4 8}} $out [file join form dcamp_core.spice] [::sizer::wiring::read_fit $fit] 1]
    set simulated [dict get $gains 4_4_8 tt gain_db]
    set model [dict get [::sizer::model::evaluate $tables [::sizer::perturb::point_sizes $design {4 4 8}] tt \
        -wiring [::sizer::model::fitted_wiring $fit $design]] gain_db]
    expr {abs($simulated - $model) < 0.3 ? "within" : "$simulated against $model"}
} -cleanup {
    set ::sizer::perturb::corners $saved
} -result within

file delete -force $out
cleanupTests
