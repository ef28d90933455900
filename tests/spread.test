package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
set cases [file join $root tests cases]

# HELPERS
proc near {value expected {tolerance 0.005}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return near
    }
    return "$value, expected $expected"
}

proc find_term {terms source} {
    foreach term $terms {
        if {[dict get $term source] eq $source} {
            return $term
        }
    }
    error "no term '$source'"
}

# Kit-like figures and operating points with round numbers
set figures {
    sg13_lv_nmos {vth 0.004 mobility 0.005 length 0.002 width 0.004}
    sg13_lv_pmos {vth 0.002 mobility 0.003 length 0.002 width 0.004}
}
set point {corner tt density 28.0 gm_id 10.0 gds_id 0.5 slope 9.0}
set mirror {gm_id 6.0 slope -0.8 width 4.0 length 1.0}

proc hand_terms {sizes_name} {
    global cases figures point mirror
    set sizes [::sizer::sizes::load [file join $cases $sizes_name]]
    return [::sizer::spread::terms $sizes $figures $point $mirror [::sizer::spread::options {}]]
}

# A copy of the kit's mismatch files under a PDK_ROOT of our own, with
# the model text changed by a string map
proc fake_kit {map} {
    set folder [file join [makeDirectory fake_pdk] ihp-sg13g2 libs.tech ngspice models]
    file mkdir $folder
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file copy -force [file join $kit sg13g2_moslv_mismatch.lib] $folder
    set channel [open [file join $kit sg13g2_moslv_mod_mismatch.lib] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder sg13g2_moslv_mod_mismatch.lib] w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return [file dirname [file dirname [file dirname [file dirname $folder]]]]
}

proc with_pdk_root {folder script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $folder
    try {
        return [uplevel 1 $script]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# KIT FIGURES
test coefficients-nmos {the NMOS figures are those of the kit's mismatch library} -body {
    set nmos [dict get [::sizer::spread::coefficients ihp-sg13g2] sg13_lv_nmos]
    list [dict get $nmos vth] [dict get $nmos mobility] [dict get $nmos length] [dict get $nmos width] \
        [file tail [dict get $nmos source]]
} -result {0.0039 0.005 0.002 0.004 sg13g2_moslv_mismatch.lib}

test coefficients-pmos {the PMOS figures are those of the kit's mismatch library} -body {
    set pmos [dict get [::sizer::spread::coefficients ihp-sg13g2] sg13_lv_pmos]
    list [dict get $pmos vth] [dict get $pmos mobility] [dict get $pmos length] [dict get $pmos width]
} -result {0.0022 0.0033 0.002 0.004}

test coefficients-nokit {a kit that is not on this machine fails and names the known kits} -body {
    ::sizer::spread::coefficients nokit
} -returnCodes error -result {kit 'nokit' has no mismatch figures here (known: ihp-sg13g2)}

test coefficients-nokit-sizes {a sizes file of the kit nokit fails before any figure is read} -body {
    ::sizer::spread::report [file join $cases nokit.sizes] $tables
} -returnCodes error -match glob -result {*nokit.sizes: kit 'nokit' is not supported*}

test coefficients-missing-library {a PDK_ROOT without the kit's mismatch library fails and names the file} -body {
    with_pdk_root [makeDirectory empty_pdk] {::sizer::spread::coefficients ihp-sg13g2}
} -returnCodes error -match glob -result {kit 'ihp-sg13g2' has no mismatch library *sg13g2_moslv_mismatch.lib}

test coefficients-model-changed {a model that no longer scales Vth by the instance area fails} -body {
    set fake [fake_kit {sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12) sg13g2_lv_nmos_delvto_mm}]
    with_pdk_root $fake {::sizer::spread::coefficients ihp-sg13g2}
} -returnCodes error -match glob -result {*no longer applies delvto='agauss(0,sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)*}

# HAND CALCULATIONS
# replica_two.sizes: stages 4, 4, 8 of 5/0.13 um units at 28 uA/um, two
# replica units, so 4.48 mA in the stages and 0.28 mA in the replica
test term-replica-vth {replica Vth: gm/Id times Avt over the root of the whole replica area} -body {
    set term [find_term [hand_terms replica_two.sizes] replica]
    near [expr {4.48 * [dict get $term parts vth]}] [expr {4.48 * 10.0 * 0.004 / sqrt(2 * 5.0 * 0.13)}]
} -result near

test term-replica-mobility {replica mobility: Abeta over the root of the whole replica area} -body {
    set term [find_term [hand_terms replica_two.sizes] replica]
    near [expr {4.48 * [dict get $term parts mobility]}] [expr {4.48 * 0.005 / sqrt(1.3)}]
} -result near

test term-replica-length {replica length: slope times 2 nm, averaged over the two instances} -body {
    set term [find_term [hand_terms replica_two.sizes] replica]
    near [expr {4.48 * [dict get $term parts length]}] [expr {4.48 * 9.0 * 0.002 / sqrt(2)}]
} -result near

test term-replica-sigma {the replica moves the whole stage current by its four parts in quadrature} -body {
    set term [find_term [hand_terms replica_two.sizes] replica]
    set area 1.3
    set relative [expr {sqrt((10.0 * 0.004) ** 2 / $area + 0.005 ** 2 / $area \
        + (9.0 * 0.002) ** 2 / 2 + (0.004 / 5.0) ** 2 / 2)}]
    near [dict get $term sigma_ma] [expr {4.48 * $relative}]
} -result near

test term-mirror {up-mirror: 1 diode unit against 14 output units, moving stages and replica} -body {
    set term [find_term [hand_terms replica_two.sizes] up-mirror]
    set diode [expr {6.0 * 0.002 / sqrt(4.0)}]
    set output [expr {6.0 * 0.002 / sqrt(14 * 4.0)}]
    near [expr {4.76 * [dict get $term parts vth]}] [expr {4.76 * hypot($diode, $output)}]
} -result near

test term-mirror-length {up-mirror length: each unit draws its own L} -body {
    set term [find_term [hand_terms replica_two.sizes] up-mirror]
    near [dict get $term parts length] [expr {0.8 * 0.002 * sqrt(1 + 1 / 14.0)}]
} -result near

test term-stage-vth {stage Vth: N units of a side average, and the two sides add in quadrature} -body {
    set term [find_term [hand_terms replica_two.sizes] "stage 3"]
    set side [expr {1.12 * 10.0 * 0.004 / sqrt(8 * 5.0 * 0.13)}]
    set parts [dict get $term parts]
    near [expr {sqrt(2) * 1.12 * [dict get $parts vth]}] [expr {hypot($side, $side)}]
} -result near

test term-stage-length {stage length: the two halves of a side average, whatever N} -body {
    set one [find_term [hand_terms replica_two.sizes] "stage 1"]
    set three [find_term [hand_terms replica_two.sizes] "stage 3"]
    list [near [dict get $one parts length] [expr {9.0 * 0.002 / sqrt(2)}]] \
        [near [dict get $three parts length] [expr {9.0 * 0.002 / sqrt(2)}]]
} -result {near near}

test term-stage-sigma {a stage's sigma is its side current times sqrt 2 times the side's parts} -body {
    set term [find_term [hand_terms replica_two.sizes] "stage 1"]
    set area [expr {4 * 5.0 * 0.13}]
    set relative [expr {sqrt((10.0 * 0.004) ** 2 / $area + 0.005 ** 2 / $area \
        + (9.0 * 0.002) ** 2 / 2 + (0.004 / 10.0) ** 2 / 2)}]
    near [dict get $term sigma_ma] [expr {hypot(0.56 * $relative, 0.56 * $relative)}]
} -result near

test term-loop-2 {loop 2: the offset moves stage 3's gate and stage 2's drain, on both sides} -body {
    set term [find_term [hand_terms replica_two.sizes] "loop 2"]
    set side [expr {3.3e-3 * (1.12 * 10.0 + 0.56 * 0.5)}]
    near [dict get $term sigma_ma] [expr {hypot($side, $side)}]
} -result near

test term-loop-3 {loop 3 moves only its own drain, so the output's loop barely counts} -body {
    set term [find_term [hand_terms replica_two.sizes] "loop 3"]
    near [dict get $term sigma_ma] [expr {sqrt(2) * 3.3e-3 * 1.12 * 0.5}]
} -result near

test sigma-total {the sigma is every term in quadrature, and the bench's leaves the loops out} -body {
    set terms [hand_terms replica_two.sizes]
    set all 0.0
    set devices 0.0
    foreach term $terms {
        set all [expr {$all + [dict get $term sigma_ma] ** 2}]
        if {![string match loop* [dict get $term source]]} {
            set devices [expr {$devices + [dict get $term sigma_ma] ** 2}]
        }
    }
    list [llength $terms] [near [::sizer::spread::sigma $terms] [expr {sqrt($all)}]] \
        [near [::sizer::spread::sigma $terms 1] [expr {sqrt($devices)}]]
} -result {8 near near}

test slope-parabola {the length slope of a parabola is exact at and between its points} -body {
    set points {}
    foreach x {0.13 0.18 0.25} {
        lappend points [list $x [expr {1 + 2 * $x - 3 * $x * $x}]]
    }
    list [near [::sizer::spread::quadratic_slope $points 0.13] 1.22 1e-9] \
        [near [::sizer::spread::quadratic_slope $points 0.2] 0.8 1e-9]
} -result {near near}

# CORNER
test corner-largest-first {the corner with the larger gm/Id is chosen, first in order} -body {
    ::sizer::spread::largest {ff_cold 9.87 tt 9.21}
} -result {ff_cold 9.87}

test corner-largest-second {the corner with the larger gm/Id is chosen, second in order} -body {
    ::sizer::spread::largest {tt 9.21 ff_cold 9.87}
} -result {ff_cold 9.87}

test corner-unknown {an unknown corner fails and names the known ones} -body {
    ::sizer::spread::input_point $tables ff_warm [::sizer::sizes::load [file join $cases first_slice.sizes]]
} -returnCodes error -match glob -result {corner 'ff_warm' is unknown (known: tt, ss_hot, ff_cold, *)}

test table-missing {a folder without the tables fails and says how to build them} -body {
    ::sizer::spread::input_point [makeDirectory no_tables] tt [::sizer::sizes::load [file join $cases first_slice.sizes]]
} -returnCodes error -match glob -result {no device table of sg13_lv_nmos at tt_27 in *no_tables: table *sg13_lv_nmos_tt_27.csv cannot be read (make tables builds them)}

test options-unknown {an unknown option fails} -body {
    ::sizer::spread::options {-mirror_width 4}
} -returnCodes error -match glob -result {unknown option '-mirror_width'*}

# BUDGET CAP
# 4.0 mA of stages and 0.18 mA of allowances reach 5.0 mA at a sigma of
# 0.82 / 3.75 mA
test cap-below {a sigma just below the limit's fits} -body {
    ::sizer::spread::fits 4.0 0.18 [expr {0.82 / 3.75 - 1e-6}] [::sizer::spread::options {}]
} -result 1

test cap-above {a sigma just above the limit's does not fit} -body {
    ::sizer::spread::fits 4.0 0.18 [expr {0.82 / 3.75 + 1e-6}] [::sizer::spread::options {}]
} -result 0

test cap-search {the cap of a 5 % spread sits where the total meets the limit} -body {
    set options [::sizer::spread::options {}]
    set evaluate [list apply {{stages} {list 0.18 [expr {0.05 * $stages}]}}]
    set cap [::sizer::spread::cap $evaluate $options]
    list [expr {abs($cap - 4.82 / 1.1875) < 1e-3}] \
        [::sizer::spread::fits $cap 0.18 [expr {0.05 * $cap}] $options] \
        [::sizer::spread::fits [expr {$cap + 2e-3}] 0.18 [expr {0.05 * ($cap + 2e-3)}] $options]
} -result {1 1 0}

test cap-none {a spread too large at any current fails} -body {
    ::sizer::spread::cap [list apply {{stages} {list 0.18 2.0}}] [::sizer::spread::options {}]
} -returnCodes error -match glob -result {even 0.500 mA of stage current breaks 5.00 mA*}

# FROM THE TABLES
test tables-corner {the spread is taken at the corner of the largest input gm/Id} -body {
    set sizes [::sizer::sizes::load [file join $cases first_slice.sizes]]
    lassign [::sizer::spread::choose $tables $sizes 28.0] point values
    list [dict get $point corner] [lindex [::sizer::spread::largest $values] 0] [llength [dict keys $values]]
} -result {ff_cold ff_cold 5}

test tables-gm-id {gm/Id of the unit at tt is near the 9.2/V of the first slice's review} -body {
    set sizes [::sizer::sizes::load [file join $cases first_slice.sizes]]
    set point [::sizer::spread::input_point $tables tt $sizes]
    near [dict get $point gm_id] 9.2 0.02
} -result near

test tables-cap {the first slice's cap meets the limit and the first slice itself does not} -body {
    set result [::sizer::spread::analyse [file join $cases first_slice.sizes] $tables]
    set options [dict get $result options]
    set cap [dict get $result at_cap]
    set design [dict get $result design]
    list [expr {abs([::sizer::spread::total_ma [dict get $cap stages_ma] [dict get $cap allowance_ma] \
            [dict get $cap sigma_ma] $options] - 5.0) < 2e-3}] \
        [::sizer::spread::fits [dict get $design stages_ma] [dict get $design allowance_ma] \
            [dict get $design sigma_ma] $options] \
        [expr {[dict get $result cap_ma] < [dict get $design stages_ma]}]
} -result {1 0 1}

# BENCH
test bench-mirror {the bench's up-mirror is the unit and ibias that the spread assumes} -body {
    set sizes [::sizer::sizes::load [file join $cases first_slice.sizes]]
    ::sizer::spread::bench_units [file join $root benches spread_dc.sp] $sizes [::sizer::spread::options {}]
} -result 7.0

test bench-mirror-other {a bench unit other than the spread's fails} -body {
    set sizes [::sizer::sizes::load [file join $cases first_slice.sizes]]
    ::sizer::spread::bench_units [file join $root benches spread_dc.sp] $sizes \
        [::sizer::spread::options {-mirror_area 8}]
} -returnCodes error -match glob -result {*does not match the spread's: its unit is 4/1 um, not 8 um2*}

# COMMAND LINE
test spread-cli {the command prints every term, the sigma and the cap} -body {
    set output [exec tclsh [file join $root sizer sizer.tcl] spread [file join $cases first_slice.sizes] $tables]
    set found {}
    foreach pattern {{*replica *} {*up-mirror *} {*stage 3 *} {*loop 2 *} {*Sigma *} {*Budget cap *}} {
        lappend found [expr {[lsearch -glob [split $output \n] $pattern] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1}

cleanupTests
