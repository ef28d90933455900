#!/usr/bin/env tclsh
# Worksheet of the first-order gain calculation in doc/dcamp_core.rst.
# Unit figures per 5 um unit (2.1 um for the NMOS neutraliser), from 'make unit'.

set units {
    tt {gm 1.2908 gds_n 69.33 gds_p 63.91 cgg 7.131 cgd 2.547 cdg 3.384
        cdd_n 3.526 cdd_p 3.027 cn 2.543 cdd_c 3.928}
    ss_hot {gm 1.2004 gds_n 66.71 gds_p 74.13 cgg 6.862 cgd 2.456 cdg 3.250
        cdd_n 3.513 cdd_p 3.167 cn 2.468 cdd_c 3.985}
    ff_cold {gm 1.3822 gds_n 66.63 gds_p 65.76 cgg 7.525 cgd 2.655 cdg 3.584
        cdd_n 3.559 cdd_p 2.927 cn 2.631 cdd_c 3.886}
}
set scales {4 4 8}

# MIM NEUTRALISER
# Plate side from the sizes, capacitance as the kit's cap_cmim model gives
# it (1.5 fF/um2 scaled at the cap corners, 40 aF/um of edge). The top
# plate is on the stage output and the bottom plate on its input. The
# parasitics of plates, straps and via stacks (top and bottom to ground,
# fringe from plate to plate) come from extraction and are zero on the
# schematic.
set cap_scale {tt 1.0 ss_hot 1.1 ff_cold 0.9}
set mim_parasitics {top 0.0 bottom 0.0 fringe 0.0}
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require sizer
set sizes_path [file join [file dirname [file dirname [file normalize [info script]]]] design dcamp.sizes]
set mim_side [dict get [lindex [dict get [::sizer::sizes::load $sizes_path] stages] 0] devices mim w]

proc mim_ff {corner} {
    global cap_scale mim_side mim_parasitics
    expr {[dict get $cap_scale $corner] * 1.5 * $mim_side ** 2 + 0.04 * 4 * $mim_side
        + [dict get $mim_parasitics fringe]}
}

set source_ohm 500.0
set load_ff 400.0
set omega [expr {2 * acos(-1) * 1.9e9}]

# COMPLEX ARITHMETIC
proc add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc inv {a} {
    lassign $a ar ai
    set d [expr {$ar * $ar + $ai * $ai}]
    list [expr {$ar / $d}] [expr {-$ai / $d}]
}
proc mag {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc jwc {femtofarad} {list 0 [expr {$::omega * $femtofarad * 1e-15}]}
proc cap_of {y} {expr {[lindex $y 1] / $::omega * 1e15}}

# Input admittance of stage j with voltage gain a (complex, inverting).
# A neutraliser ties the input to the opposite output, so it carries
# jwC (1 + a) on the input side and jwC (1 + 1/a) on the output side.
proc input_admittance {u scale kind a corner} {
    global mim_parasitics
    set y [add [jwc [expr {$scale * [dict get $u cgg]}]] \
        [mul [jwc [expr {-$scale * [dict get $u cgd]}]] $a]]
    switch -- $kind {
        nmos {
            set y [add $y [mul [jwc [expr {$scale * [dict get $u cn]}]] [add {1 0} $a]]]
        }
        mim {
            set y [add $y [mul [jwc [mim_ff $corner]] [add {1 0} $a]]]
            set y [add $y [jwc [dict get $mim_parasitics bottom]]]
        }
    }
    return $y
}

proc output_neutraliser {u scale kind a corner} {
    global mim_parasitics
    switch -- $kind {
        nmos {
            return [add [jwc [expr {$scale * [dict get $u cdd_c]}]] \
                [mul [jwc [expr {$scale * [dict get $u cn]}]] [inv $a]]]
        }
        mim {
            return [add [mul [jwc [mim_ff $corner]] [add {1 0} [inv $a]]] \
                [jwc [dict get $mim_parasitics top]]]
        }
    }
    return {0 0}
}

# STAGE GAINS BY FIXED POINT
# The Miller terms depend on the gains they set, so iterate from -1.
proc chain {u neutrals corner} {
    global scales load_ff source_ohm
    set gains {{-1 0} {-1 0} {-1 0}}
    for {set pass 0} {$pass < 200} {incr pass} {
        set next {}
        set loads {}
        foreach i {0 1 2} {
            set n [lindex $scales $i]
            set a [lindex $gains $i]
            set y [add [list [expr {$n * ([dict get $u gds_n] + [dict get $u gds_p]) * 1e-6}] 0] \
                [jwc [expr {$n * ([dict get $u cdd_n] + [dict get $u cdd_p])}]]]
            set y [add $y [output_neutraliser $u $n [lindex $neutrals $i] $a $corner]]
            if {$i < 2} {
                set j [expr {$i + 1}]
                set y [add $y [input_admittance $u [lindex $scales $j] [lindex $neutrals $j] \
                    [lindex $gains $j] $corner]]
            } else {
                set y [add $y [jwc $load_ff]]
            }
            set drive [list [expr {$n * [dict get $u gm] * 1e-3}] [expr {-$::omega * $n * [dict get $u cdg] * 1e-15}]]
            lappend next [mul {-1 0} [mul $drive [inv $y]]]
            lappend loads [cap_of $y]
        }
        set gains $next
    }
    set y_in [add [list [expr {1.0 / $source_ohm}] 0] \
        [input_admittance $u [lindex $scales 0] [lindex $neutrals 0] [lindex $gains 0] $corner]]
    set divider [expr {[mag [inv $y_in]] / $source_ohm}]
    set total $divider
    foreach a $gains {
        set total [expr {$total * [mag $a]}]
    }
    return [list [cap_of $y_in] $loads $divider $gains [expr {20 * log10($total)}]]
}

proc db {x} {format %.2f [expr {20 * log10($x)}]}

puts [format "%-8s %-16s %-24s %-7s %-20s %s" corner neutralisers "node C in,1,2,3 (fF)" "in dB" "stage dB" "gain dB"]
foreach {corner u} $units {
    foreach neutrals {{mim mim none} {nmos nmos none} {none none none} {mim mim mim} {mim none none}} {
        lassign [chain $u $neutrals $corner] c_in loads divider gains total
        set stages {}
        foreach a $gains {
            lappend stages [db [mag $a]]
        }
        puts [format "%-8s %-16s %-24s %-7s %-20s %.2f" $corner [join $neutrals " "] \
            [format "%.0f %.0f %.0f %.0f" $c_in {*}$loads] [db $divider] [join $stages " "] $total]
    }
}
