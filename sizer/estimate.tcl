namespace eval ::sizer::estimate {
    # Corners of the specification, slow transistors at 125 C, and the
    # specification's crossings, each with its passives' corner
    variable corners {
        tt      {table tt_27  vdd 1.20 passive typ}
        ss_hot  {table ss_85  vdd 1.08 passive wcs}
        ff_cold {table ff_m40 vdd 1.32 passive bcs}
        sf      {table sf_27  vdd 1.20 passive typ}
        fs      {table fs_27  vdd 1.20 passive typ}
        ss_125  {table ss_125 vdd 1.08 passive wcs}
        ss_cold {table ss_m40 vdd 1.08 passive wcs}
        ff_hot  {table ff_85  vdd 1.08 passive bcs}
        ss_bcs  {table ss_85  vdd 1.08 passive bcs}
        ff_wcs  {table ff_m40 vdd 1.32 passive wcs}
    }
    variable spec_corners {tt ss_hot ff_cold sf fs}
    variable crossings {ss_cold ff_hot ss_bcs ff_wcs}

    # The load must stay in saturation at the low supply, also at the
    # crossing of slow transistors and -40 C
    variable low_supply 1.08
    variable bound_corners {tt_27 ss_85 ss_125 ss_m40 ff_m40 ff_85 sf_27 fs_27}

    # Plain gain model
    variable unit_width 5.0
    variable unit_fingers 2
    variable length 0.13
    variable load_ff 400.0
    variable wire_ff 10.0

    # Coarse search grid
    variable budgets_ma {3.0 4.0 4.9}
    variable overdrives {0.075 0.10 0.125 0.15 0.175 0.20 0.225 0.25}
    variable scale_grid {1 2 3 4 5 6 7 8 9 10 11 12 13 14 16 18 20 24}
    variable neutral_sets {{0 0 0} {1 0 0} {1 1 0} {1 1 1} {0 1 0}}
}

proc ::sizer::estimate::fail {message} {
    return -code error -errorcode {SIZER ESTIMATE} $message
}

# UNIT AT A DENSITY
# The replica holds every stage at one current density, so the NMOS sits
# at Vgs = Vds = vcm and the PMOS load at |Vds| = vdd - vcm. Figures are
# per 5 um unit, currents in uA, conductances in uS and capacitances in fF.
proc ::sizer::estimate::unit_at {folder table_corner vdd density} {
    variable length
    variable unit_width
    variable unit_fingers
    set nmos [::sizer::tables::load $folder sg13_lv_nmos $table_corner]
    set pmos [::sizer::tables::load $folder sg13_lv_pmos $table_corner]

    lassign [::sizer::tables::diode $nmos $density $length $unit_fingers] vcm vov_n
    set vds_p [expr {$vdd - $vcm}]
    set vov_p [::sizer::tables::solve_vov $pmos id_uA_per_um $density $length $vds_p $unit_fingers]

    set result [dict create table $table_corner vdd $vdd density $density \
        vcm $vcm vov_n $vov_n vds_p $vds_p vov_p $vov_p]
    foreach {key table column vov vds} [list \
        gm $nmos gm_uS_per_um $vov_n $vcm \
        gds_n $nmos gds_uS_per_um $vov_n $vcm \
        cgg $nmos cgg_fF_per_um $vov_n $vcm \
        cgd $nmos cgd_fF_per_um $vov_n $vcm \
        cdg $nmos cdg_fF_per_um $vov_n $vcm \
        cdd_n $nmos cdd_fF_per_um $vov_n $vcm \
        gds_p $pmos gds_uS_per_um $vov_p $vds_p \
        cdd_p $pmos cdd_fF_per_um $vov_p $vds_p \
        vsg_p $pmos abs_vgs_V $vov_p $vds_p \
        vdsat_p $pmos vdsat_V $vov_p $vds_p] {
        set value [::sizer::tables::value $table $column $vov $length $vds $unit_fingers]
        if {[string match *_V $column]} {
            dict set result $key $value
        } else {
            dict set result $key [expr {$value * $unit_width}]
        }
    }
    dict set result load_gate [expr {$vdd - [dict get $result vsg_p]}]
    return $result
}

# Table corner and supply of a corner, as {table vdd}
proc ::sizer::estimate::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "corner '$name' is unknown (known: [join [dict keys $corners] {, }])"
    }
    return [list [dict get $corners $name table] [dict get $corners $name vdd]]
}

# Corners and crossings at which the optimiser and the loop sizing judge
# every candidate
proc ::sizer::estimate::judged_corners {} {
    variable spec_corners
    variable crossings
    return [concat $spec_corners $crossings]
}

# Passives' corner of a corner (typ, wcs or bcs)
proc ::sizer::estimate::passive {name} {
    variable corners
    corner $name
    return [dict get $corners $name passive]
}

proc ::sizer::estimate::unit {folder corner density} {
    return [unit_at $folder {*}[corner $corner] $density]
}

# Density at which the tt unit has a given overdrive
proc ::sizer::estimate::density_at {folder vov} {
    variable length
    return [::sizer::optimise::density_at $folder $vov $length]
}

# CHAIN
# Every stage is N copies of the unit, and a neutraliser is a fixed
# capacitor from each input to the opposite output. The half circuit is
# solved by the gain model's solver, which counts Cgd and Cdg each where
# it applies and both Miller directions.
proc ::sizer::estimate::chain {unit scales neutrals cn {wire {}}} {
    variable wire_ff
    variable load_ff
    if {$wire eq ""} {
        set wire $wire_ff
    }
    set stages {}
    foreach n $scales neutral $neutrals {
        dict with unit {
            lappend stages [dict create gm [expr {$n * $gm}] gds [expr {$n * ($gds_n + $gds_p)}] \
                cgg [expr {$n * $cgg}] cgd [expr {$n * $cgd}] cdg [expr {$n * $cdg}] \
                cdd [expr {$n * ($cdd_n + $cdd_p)}] cn [expr {$neutral ? $n * $cn : 0.0}]]
        }
    }
    return [::sizer::model::solve $stages [list $wire $wire $wire [expr {$wire + $load_ff}]]]
}

# Supply current of the stages in mA: two sides of N units each
proc ::sizer::estimate::current_ma {density scales} {
    variable unit_width
    set total 0.0
    foreach n $scales {
        set total [expr {$total + $n}]
    }
    return [expr {2 * $unit_width * $density * $total * 1e-3}]
}

# CONSTRAINTS
# The PMOS load must stay in saturation at the low supply at every table
# corner, and its gate must sit inside the loop amplifier's output range
# (0.15 V from either rail) at every corner of the estimate.
proc ::sizer::estimate::bound {folder density} {
    variable corners
    variable low_supply
    variable bound_corners
    set reasons {}
    foreach table_corner $bound_corners {
        if {[catch {unit_at $folder $table_corner $low_supply $density} low]} {
            lappend reasons "$table_corner at $low_supply V is outside the tables: [lindex [split $low \n] 0]"
            continue
        }
        if {[dict get $low vds_p] < [dict get $low vdsat_p]} {
            lappend reasons [format "%s at %.2f V: PMOS |Vds| %.3f V below its Vdsat %.3f V" \
                $table_corner $low_supply [dict get $low vds_p] [dict get $low vdsat_p]]
        }
    }
    foreach corner [dict keys $corners] {
        if {[catch {unit $folder $corner $density} own]} {
            lappend reasons "$corner is outside the tables: [lindex [split $own \n] 0]"
            continue
        }
        set gate [dict get $own load_gate]
        set vdd [dict get $own vdd]
        if {$gate < 0.15 || $gate > $vdd - 0.15} {
            lappend reasons [format "%s: PMOS gate at %.3f V, outside 0.15 to %.2f V" $corner $gate [expr {$vdd - 0.15}]]
        }
    }
    return $reasons
}

# Highest density, within a tenth of a uA/um, that passes every bound
proc ::sizer::estimate::density_limit {folder {low 5.0} {high 80.0}} {
    if {[llength [bound $folder $low]] > 0} {
        fail "even $low uA/um breaks a bound: [lindex [bound $folder $low] 0]"
    }
    if {[llength [bound $folder $high]] == 0} {
        fail "$high uA/um still passes every bound, so the limit lies above the search"
    }
    while {$high - $low > 0.1} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[llength [bound $folder $middle]] == 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low [lindex [bound $folder $high] 0]]
}

# Neutralising capacitance per unit: a fixed capacitor equal to the
# unit's Cgd at tt, as a MIM capacitor would be
proc ::sizer::estimate::neutraliser_ff {folder density} {
    return [dict get [unit $folder tt $density] cgd]
}

# SEARCH
# For every budget, overdrive, neutraliser set and scale pair, N1 takes
# the rest of the budget. Keeps, at every corner, the best gain found and,
# over all candidates, the one whose worst specification corner is best.
proc ::sizer::estimate::search {folder budget args} {
    variable corners
    variable spec_corners
    variable scale_grid
    variable neutral_sets
    variable unit_width
    variable overdrives
    variable wire_ff
    set options [options $args [dict create -overdrives $overdrives -wire $wire_ff]]
    set grid [dict get $options -overdrives]
    set wire [dict get $options -wire]

    set best_corner {}
    set best_worst {}
    set refused {}
    foreach vov $grid {
        set density [density_at $folder $vov]
        set reasons [bound $folder $density]
        if {[llength $reasons] > 0} {
            lappend refused [list $vov $density $reasons]
            continue
        }
        set units {}
        foreach corner [dict keys $corners] {
            dict set units $corner [unit $folder $corner $density]
        }
        set cn [neutraliser_ff $folder $density]
        set total [expr {$budget * 1e3 / (2 * $unit_width * $density)}]
        foreach n2 $scale_grid {
            foreach n3 $scale_grid {
                set n1 [expr {$total - $n2 - $n3}]
                if {$n1 < 1} continue
                set scales [list $n1 $n2 $n3]
                foreach neutrals $neutral_sets {
                    set gains {}
                    foreach corner [dict keys $corners] {
                        dict set gains $corner [dict get [chain [dict get $units $corner] $scales $neutrals $cn $wire] gain_db]
                    }
                    set candidate [dict create vov $vov density $density scales $scales \
                        neutrals $neutrals gains $gains]
                    foreach corner [dict keys $corners] {
                        set gain [dict get $gains $corner]
                        if {![dict exists $best_corner $corner] || \
                                $gain > [dict get $best_corner $corner gains $corner]} {
                            dict set best_corner $corner $candidate
                        }
                    }
                    dict set candidate worst [worst $gains $spec_corners]
                    set best_worst [better $best_worst $candidate]
                }
            }
        }
    }
    if {$best_worst eq ""} {
        fail [format "no candidate at %.2f mA passes the bounds" $budget]
    }
    return [dict create budget $budget best_corner $best_corner best_worst $best_worst refused $refused]
}

# Of two candidates, the one whose worst corner has more gain; the first
# is kept on a tie, and an empty one loses
proc ::sizer::estimate::better {first second} {
    if {$second eq ""} {
        return $first
    }
    if {$first eq ""} {
        return $second
    }
    if {[lindex [dict get $second worst] 1] > [lindex [dict get $first worst] 1]} {
        return $second
    }
    return $first
}

# Lowest gain over the named corners, as {corner gain}
proc ::sizer::estimate::worst {gains names} {
    set result {}
    foreach name $names {
        if {![dict exists $gains $name]} {
            fail "no gain for corner '$name'"
        }
        set gain [dict get $gains $name]
        if {$result eq "" || $gain < [lindex $result 1]} {
            set result [list $name $gain]
        }
    }
    return $result
}

proc ::sizer::estimate::options {words defaults} {
    if {[llength $words] % 2} {
        fail "options must come in pairs, got '$words'"
    }
    foreach {key value} $words {
        if {![dict exists $defaults $key]} {
            fail "unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# REPORT
proc ::sizer::estimate::report {folder args} {
    variable corners
    variable budgets_ma
    variable wire_ff
    set options [options $args [dict create -kit ihp-sg13g2 -budgets $budgets_ma -wire $wire_ff]]
    set kit [dict get $options -kit]
    if {$kit ni $::sizer::tables::kits} {
        fail "kit '$kit' has no device tables (known: [join $::sizer::tables::kits {, }])"
    }
    set wire [dict get $options -wire]

    variable bound_corners
    variable low_supply
    lassign [density_limit $folder] limit reason
    set lines [list [format "Density limit %.1f uA/um; above it %s" $limit $reason]]
    foreach table_corner $bound_corners {
        set load [unit_at $folder $table_corner $low_supply $limit]
        lappend lines [format "  %-7s at %.2f V: vcm %.3f V, PMOS |Vds| %.3f V, Vdsat %.3f V" \
            $table_corner $low_supply [dict get $load vcm] [dict get $load vds_p] [dict get $load vdsat_p]]
    }
    foreach budget [dict get $options -budgets] {
        set result [search $folder $budget -wire $wire]
        lappend lines [format "BUDGET %.1f mA, %g fF of wiring a node" $budget $wire]
        foreach entry [dict get $result refused] {
            lassign $entry vov density reasons
            lappend lines [format "  Vov %.3f V (%.1f uA/um) refused: %s" $vov $density [lindex $reasons 0]]
        }
        lappend lines "  best gain at each corner on its own"
        foreach corner [dict keys $corners] {
            set candidate [dict get $result best_corner $corner]
            lappend lines [format "    %-8s %6.2f dB   %s" $corner \
                [dict get $candidate gains $corner] [describe $candidate]]
        }
        set candidate [dict get $result best_worst]
        lassign [dict get $candidate worst] corner gain
        lappend lines [format "  best at the worst specification corner: %.2f dB at %s, %s" \
            $gain $corner [describe $candidate]]
        set row "   "
        foreach name [dict keys $corners] {
            append row [format " %s %.2f" $name [dict get $candidate gains $name]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

proc ::sizer::estimate::describe {candidate} {
    lassign [dict get $candidate scales] n1 n2 n3
    return [format "N %.1f %g %g, Vov %.3f V, %.1f uA/um, neutralised %s" $n1 $n2 $n3 \
        [dict get $candidate vov] [dict get $candidate density] [join [dict get $candidate neutrals] {}]]
}
