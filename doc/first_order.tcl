#!/usr/bin/env tclsh
# Worksheet of the first-order gain calculation in doc/dcamp_core.rst.
# Unit figures per 5 um unit (2.1 um for the neutraliser), from 'make unit'.

set units {
    tt {gm 1.2908 gds_n 69.33 gds_p 63.91 cgg 7.131 cgd 2.547 cdg 3.384
        cdd_n 3.526 cdd_p 3.027 cn 2.543 cdd_c 3.928}
    ss_hot {gm 1.2004 gds_n 66.71 gds_p 74.13 cgg 6.862 cgd 2.456 cdg 3.250
        cdd_n 3.513 cdd_p 3.167 cn 2.468 cdd_c 3.985}
    ff_cold {gm 1.3822 gds_n 66.63 gds_p 65.76 cgg 7.525 cgd 2.655 cdg 3.584
        cdd_n 3.559 cdd_p 2.927 cn 2.631 cdd_c 3.886}
}
set scales {4 4 8}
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

# Input admittance of stage j with voltage gain a (complex, inverting)
proc input_admittance {u scale neutral a} {
    set y [add [jwc [expr {$scale * [dict get $u cgg]}]] \
        [mul [jwc [expr {-$scale * [dict get $u cgd]}]] $a]]
    if {$neutral} {
        set y [add $y [mul [jwc [expr {$scale * [dict get $u cn]}]] [add {1 0} $a]]]
    }
    return $y
}

# STAGE GAINS BY FIXED POINT
# The Miller terms depend on the gains they set, so iterate from -1.
proc chain {u neutrals} {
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
            if {[lindex $neutrals $i]} {
                set y [add $y [add [jwc [expr {$n * [dict get $u cdd_c]}]] \
                    [mul [jwc [expr {$n * [dict get $u cn]}]] [inv $a]]]]
            }
            if {$i < 2} {
                set j [expr {$i + 1}]
                set y [add $y [input_admittance $u [lindex $scales $j] [lindex $neutrals $j] [lindex $gains $j]]]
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
        [input_admittance $u [lindex $scales 0] [lindex $neutrals 0] [lindex $gains 0]]]
    set divider [expr {[mag [inv $y_in]] / $source_ohm}]
    set total $divider
    foreach a $gains {
        set total [expr {$total * [mag $a]}]
    }
    return [list [cap_of $y_in] $loads $divider $gains [expr {20 * log10($total)}]]
}

proc db {x} {format %.2f [expr {20 * log10($x)}]}

puts [format "%-8s %-9s %-24s %-7s %-20s %s" corner neutral "node C in,1,2,3 (fF)" "in dB" "stage dB" "gain dB"]
foreach {corner u} $units {
    foreach neutrals {{1 1 0} {0 0 0} {1 1 1} {1 0 0}} {
        lassign [chain $u $neutrals] c_in loads divider gains total
        set stages {}
        foreach a $gains {
            lappend stages [db [mag $a]]
        }
        puts [format "%-8s %-9s %-24s %-7s %-20s %.2f" $corner [join $neutrals ""] \
            [format "%.0f %.0f %.0f %.0f" $c_in {*}$loads] [db $divider] [join $stages " "] $total]
    }
}
