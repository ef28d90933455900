namespace eval ::sizer::optimise {
    variable target_db 22.0
    variable guard_db 1.5
    variable unit_width 5.0
    variable unit_fingers 2

    # Search grid
    variable overdrives {0.075 0.10 0.125 0.15 0.175 0.20 0.225 0.25}
    variable scale_grid {2 4 8 12 16 20 24}
    variable neutral_sets {{mim mim none} {mim mim mim} {mim none none} {none none none}}
    variable mim_least_ff [::sizer::sizes::mim_capacitance $::sizer::sizes::mim_min_side]

    # The loops hold the load gates 0.15 V from either rail at most, and
    # the loads must stay in saturation at the slow, cold, low crossing too
    variable gate_margin 0.15

    # The loop whose term loads every stage output in the search, set by
    # design for the time of one search
    variable loop {}
    variable size_rounds 4

    # Replica units that make size weighs against the spread
    variable replica_choices {1 2 3 4}

    variable cache {}
}

proc ::sizer::optimise::fail {message} {
    return -code error -errorcode {SIZER OPTIMISE} $message
}

# UNIT PARTS
# Per-um and per-instance parts of the unit input and load at a corner,
# length and density, with the bias point. Cached, since every candidate
# of the search shares them.
proc ::sizer::optimise::unit_parts {folder corner length density} {
    variable cache
    variable unit_width
    variable unit_fingers
    set key [list $folder $corner $length $density]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    lassign [::sizer::estimate::corner $corner] table_corner vdd
    set sizes [unit_sizes $length $density]
    set point [::sizer::model::bias $folder $sizes $table_corner $vdd]
    set result [dict create point $point]
    foreach {role device vov vds} [list input sg13_lv_nmos [dict get $point vov_n] [dict get $point vcm] \
            load sg13_lv_pmos [dict get $point vov_p] [dict get $point vds_p]] {
        set unit [::sizer::tables::load $folder $device $table_corner]
        set wide [::sizer::tables::load $folder $device $table_corner $::sizer::tables::wide_width]
        dict set result $role [::sizer::model::parts $unit $wide $length $unit_fingers $vov $vds]
    }
    dict set cache $key $result
    return $result
}

proc ::sizer::optimise::unit_sizes {length density} {
    variable unit_width
    variable unit_fingers
    return [dict create kit ihp-sg13g2 density_ua_um $density unit [dict create \
        input [dict create device sg13_lv_nmos w $unit_width l $length fingers $unit_fingers] \
        load [dict create device sg13_lv_pmos w $unit_width l $length fingers $unit_fingers]]]
}

# Density of the tt unit at an overdrive and length
proc ::sizer::optimise::density_at {folder vov length} {
    variable unit_fingers
    set nmos [::sizer::tables::load $folder sg13_lv_nmos tt_27]
    set vcm 0.55
    for {set pass 0} {$pass < 40} {incr pass} {
        set density [::sizer::tables::value $nmos id_uA_per_um $vov $length $vcm $unit_fingers]
        set vcm [::sizer::tables::value $nmos abs_vgs_V $vov $length $vcm $unit_fingers]
    }
    return $density
}

# CONSTRAINTS
# Every corner of the specification and every crossing at its own supply,
# as {name table vdd}
proc ::sizer::optimise::bound_points {} {
    set points {}
    foreach corner [::sizer::estimate::judged_corners] {
        lassign [::sizer::estimate::corner $corner] table vdd
        lappend points $corner $table $vdd
    }
    return $points
}

# Reasons why a density cannot be used at a length: a load out of
# saturation or a load gate outside the loop amplifier's range, at every
# corner of the specification at its own supply and at the crossing
proc ::sizer::optimise::refusals {folder length density} {
    variable gate_margin
    set reasons {}
    foreach {name table vdd} [bound_points] {
        if {[catch {::sizer::model::bias $folder [unit_sizes $length $density] $table $vdd} point]} {
            if {![string match "*outside the table*" $point]} {
                fail $point
            }
            lappend reasons "$name: outside the tables"
            continue
        }
        if {[dict get $point vds_p] < [dict get $point vdsat_p]} {
            lappend reasons [format "%s: load |Vds| %.3f V below its Vdsat %.3f V" $name \
                [dict get $point vds_p] [dict get $point vdsat_p]]
        }
        set gate [dict get $point load_gate]
        if {$gate < $gate_margin || $gate > $vdd - $gate_margin} {
            lappend reasons [format "%s: load gate at %.3f V, outside the loop amplifier's range" $name $gate]
        }
    }
    return $reasons
}

# CANDIDATE
# Worst-corner gain of a candidate; scales may be fractional in the search
proc ::sizer::optimise::gains {folder length density scales neutrals cap_ff fit} {
    variable unit_width
    variable mim_least_ff
    variable loop
    set result {}
    foreach neutral $neutrals n $scales {
        if {$neutral eq "mim" && $n * $cap_ff < $mim_least_ff - 1e-9} {
            return {}
        }
    }
    set wiring [::sizer::model::wiring_at $fit $scales]
    set grounded {}
    foreach node {input n1 n2 output} {
        lappend grounded [::sizer::model::node_ff {*}[dict get $wiring $node]]
    }
    lset grounded 3 [expr {[lindex $grounded 3] + $::sizer::model::load_ff}]
    foreach corner [::sizer::estimate::judged_corners] {
        set parts [unit_parts $folder $corner $length $density]
        set stages {}
        set loads {}
        foreach n $scales neutral $neutrals {
            set width [expr {$unit_width * $n}]
            set cn [expr {$neutral eq "mim" ? [mim_ff [expr {$n * $cap_ff}] $corner] : 0.0}]
            lappend stages [::sizer::model::stage [dict get $parts input] $width \
                [dict get $parts load] $width $cn]
            set load {}
            foreach figure {gm cgd cgg} {
                lassign [dict get $parts load $figure] per_um share
                lappend load [expr {$per_um * $width + 2 * $share}]
            }
            lappend loads $load
        }
        set loaded $grounded
        set conductance {0 0 0 0}
        if {$loop ne ""} {
            set terms [::sizer::loops::node_terms [sense_parts $folder $corner] $loads]
            set loaded {}
            set conductance {}
            foreach total $grounded term $terms {
                lappend loaded [expr {$total + [lindex $term 0]}]
                lappend conductance [lindex $term 1]
            }
        }
        dict set result $corner [dict get [::sizer::model::solve $stages $loaded $conductance] gain_db]
    }
    return $result
}

# The loop's sense parts at a corner, cached with the loop
proc ::sizer::optimise::sense_parts {folder corner} {
    variable loop
    variable cache
    set key [list sense $folder $corner $loop]
    if {![dict exists $cache $key]} {
        dict set cache $key [::sizer::loops::sense_parts $loop $corner $folder]
    }
    return [dict get $cache $key]
}

# Capacitance of the square plate the netlist writer would draw for a value
proc ::sizer::optimise::mim_ff {capacitance corner} {
    set side [::sizer::sizes::mim_side $capacitance]
    return [::sizer::model::mim_ff [dict create w $side l $side] $corner]
}

proc ::sizer::optimise::worst {gains} {
    if {$gains eq ""} {
        return {}
    }
    return [::sizer::estimate::worst $gains [::sizer::estimate::judged_corners]]
}

# The neutralising value a unit: the unit input device's Cgd at tt, as the
# 5 um table entry gives it, at the candidate's length and density
proc ::sizer::optimise::unit_cap {folder length density} {
    variable unit_width
    set parts [unit_parts $folder tt $length $density]
    lassign [dict get $parts input cgd] per_um share
    return [expr {$per_um * $unit_width + $share}]
}

# SEARCH AT A BUDGET
# N1 takes what N2 and N3 leave of the budget. A coarse grid of N2 and N3
# is refined by golden section along each in turn, at every length,
# overdrive and neutraliser set, and every candidate is judged at its
# worst corner.
proc ::sizer::optimise::search {folder budget_ma fit args} {
    variable overdrives
    variable scale_grid
    variable neutral_sets
    variable unit_width
    set options [dict create -lengths $::sizer::tables::lengths -overdrives $overdrives \
        -neutrals $neutral_sets]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "unknown option '$key'"
        }
        dict set options $key $value
    }
    set best {}
    set refused {}
    foreach length [dict get $options -lengths] {
        foreach vov [dict get $options -overdrives] {
            if {[catch {density_at $folder $vov $length} density]} {
                if {![string match "*outside the table*" $density]} {
                    fail $density
                }
                lappend refused [list $length $vov {} "outside the tables"]
                continue
            }
            set reasons [refusals $folder $length $density]
            if {[llength $reasons] > 0} {
                lappend refused [list $length $vov $density [lindex $reasons 0]]
                continue
            }
            set cap_ff [unit_cap $folder $length $density]
            set total [expr {$budget_ma * 1e3 / (2 * $unit_width * $density)}]
            foreach neutrals [dict get $options -neutrals] {
                set local {}
                foreach n2 $scale_grid {
                    foreach n3 $scale_grid {
                        set candidate [candidate $folder $length $vov $density $total $n2 $n3 $neutrals $cap_ff $fit]
                        set local [::sizer::estimate::better $local $candidate]
                    }
                }
                if {$local eq ""} continue
                set best [::sizer::estimate::better $best [refine $folder $local $total $fit]]
            }
        }
    }
    return [dict create budget $budget_ma best $best refused $refused]
}

proc ::sizer::optimise::candidate {folder length vov density total n2 n3 neutrals cap_ff fit} {
    set n1 [expr {$total - $n2 - $n3}]
    if {$n1 < 2} {
        return {}
    }
    set scales [list $n1 $n2 $n3]
    set gains [gains $folder $length $density $scales $neutrals $cap_ff $fit]
    if {$gains eq ""} {
        return {}
    }
    return [dict create length $length vov $vov density $density scales $scales \
        neutrals $neutrals cap_ff $cap_ff gains $gains worst [worst $gains]]
}

# Golden section along N2, then N3, around the best grid point
proc ::sizer::optimise::refine {folder start total fit} {
    set best $start
    foreach index {1 2} {
        dict with best {}
        set centre [lindex $scales $index]
        set low [expr {max(2.0, $centre - 4)}]
        set high [expr {$centre + 4}]
        set ratio [expr {(sqrt(5) - 1) / 2}]
        for {set step 0} {$step < 12} {incr step} {
            set a [expr {$high - $ratio * ($high - $low)}]
            set b [expr {$low + $ratio * ($high - $low)}]
            set at_a [probe $folder $best $index $a $total $fit]
            set at_b [probe $folder $best $index $b $total $fit]
            if {[score $at_a] >= [score $at_b]} {
                set high $b
            } else {
                set low $a
            }
            set best [::sizer::estimate::better $best [::sizer::estimate::better $at_a $at_b]]
        }
    }
    return $best
}

proc ::sizer::optimise::probe {folder base index value total fit} {
    dict with base {}
    set others [lreplace $scales $index $index $value]
    return [candidate $folder $length $vov $density $total [lindex $others 1] [lindex $others 2] \
        $neutrals $cap_ff $fit]
}

proc ::sizer::optimise::score {candidate} {
    if {$candidate eq ""} {
        return -1e9
    }
    return [lindex [dict get $candidate worst] 1]
}

# DRAWABLE DESIGN
# The layout draws even scales only. The refined point is rounded to the
# even scales around it, and the density is set again so that each
# rounding spends the whole budget.
proc ::sizer::optimise::drawable {folder candidate budget_ma fit} {
    variable unit_width
    dict with candidate {}
    set best {}
    foreach n1 [even_around [lindex $scales 0]] {
        foreach n2 [even_around [lindex $scales 1]] {
            foreach n3 [even_around [lindex $scales 2]] {
                set rounded [list $n1 $n2 $n3]
                set spread [expr {$budget_ma * 1e3 / (2 * $unit_width * ($n1 + $n2 + $n3))}]
                if {[llength [refusals $folder $length $spread]] > 0} continue
                set unit_ff [unit_cap $folder $length $spread]
                set gains [gains $folder $length $spread $rounded $neutrals $unit_ff $fit]
                if {$gains eq ""} continue
                set option [dict create length $length vov $vov density $spread scales $rounded \
                    neutrals $neutrals cap_ff $unit_ff gains $gains worst [worst $gains] \
                    current_ma $budget_ma]
                set best [::sizer::estimate::better $best $option]
            }
        }
    }
    return $best
}

proc ::sizer::optimise::even_around {value} {
    set low [expr {2 * int(floor($value / 2.0))}]
    return [lsort -unique -integer [list [expr {max(2, $low)}] [expr {max(2, $low + 2)}]]]
}

# DESIGN POINT
# The least budget whose drawable worst-corner gain reaches the target and
# guard band, by bisection up to the cap. Every length is searched at the
# cap; the bisection keeps the lengths within 3 dB of the best there, since
# a length that far behind at the cap cannot lead at a smaller budget.
# Where the cap cannot reach the goal, the design is the best at the cap
# with its shortfall.
proc ::sizer::optimise::design {folder fit cap_ma args} {
    variable target_db
    variable guard_db
    variable loop
    set options [dict create -lengths $::sizer::tables::lengths -guard $guard_db -loop {}]
    foreach {key value} $args {
        if {$key ni {-lengths -guard -loop -overdrives -neutrals}} {
            fail "unknown option '$key'"
        }
        dict set options $key $value
    }
    set goal [expr {$target_db + [dict get $options -guard]}]
    set loop [dict get $options -loop]
    try {
        return [design_at $folder $fit $cap_ma $goal [dict remove $options -guard -loop]]
    } finally {
        set loop {}
    }
}

proc ::sizer::optimise::design_at {folder fit cap_ma goal options} {
    set lengths {}
    set at_cap {}
    set leaders {}
    foreach length [dict get $options -lengths] {
        set option [drawable_best $folder $cap_ma $fit {*}[dict replace $options -lengths [list $length]]]
        if {$option eq ""} {
            dict set leaders $length none
            continue
        }
        dict set leaders $length [score $option]
        set at_cap [::sizer::estimate::better $at_cap $option]
    }
    if {$at_cap eq "" || [score $at_cap] < $goal} {
        set shortfall [expr {$at_cap eq "" ? $goal : $goal - [score $at_cap]}]
        return [dict create met 0 goal $goal cap $cap_ma design $at_cap shortfall $shortfall \
            leaders $leaders]
    }
    dict for {length gain} $leaders {
        if {$gain ne "none" && $gain >= [score $at_cap] - 3.0} {
            lappend lengths $length
        }
    }
    set low 1.0
    set high $cap_ma
    set design $at_cap
    while {$high - $low > 0.02} {
        set middle [expr {0.5 * ($low + $high)}]
        set option [drawable_best $folder $middle $fit {*}[dict replace $options -lengths $lengths]]
        if {$option ne "" && [score $option] >= $goal} {
            set high $middle
            set design $option
        } else {
            set low $middle
        }
    }
    return [dict create met 1 goal $goal cap $cap_ma design $design shortfall 0.0 leaders $leaders]
}

proc ::sizer::optimise::drawable_best {folder budget_ma fit args} {
    set result [search $folder $budget_ma $fit {*}$args]
    set best [dict get $result best]
    if {$best eq ""} {
        return {}
    }
    return [drawable $folder $best $budget_ma $fit]
}

# BOUNDS
# Margins of the design against every constraint, the least first
proc ::sizer::optimise::margins {folder design goal} {
    variable gate_margin
    variable mim_least_ff
    dict with design {}
    set result {}
    lappend result [list "worst-corner gain over the goal" [expr {[lindex $worst 1] - $goal}] dB]
    set saturation 1e9
    set gate 1e9
    foreach {name table vdd} [bound_points] {
        set point [::sizer::model::bias $folder [unit_sizes $length $density] $table $vdd]
        set saturation [expr {min($saturation, [dict get $point vds_p] - [dict get $point vdsat_p])}]
        set load_gate [dict get $point load_gate]
        set gate [expr {min($gate, $load_gate - $gate_margin, $vdd - $gate_margin - $load_gate)}]
    }
    lappend result [list "load saturation, |Vds| over Vdsat" $saturation V]
    lappend result [list "load gate inside the loop amplifier's range" $gate V]
    foreach n $scales neutral $neutrals index {1 2 3} {
        set least [expr {$neutral eq "mim" ? 4 : 2}]
        lappend result [list "stage $index scale over the least drawable" [expr {$n - $least}] units]
        if {$neutral eq "mim"} {
            lappend result [list "stage $index MIM over the smallest plate" \
                [expr {$n * $cap_ff - $mim_least_ff}] fF]
        }
    }
    return $result
}

# SIZES FILE
proc ::sizer::optimise::write_sizes {design path command {loops {}} {loops_note ""}} {
    variable unit_width
    variable unit_fingers
    dict with design {}
    set unit [dict create \
        input [dict create device sg13_lv_nmos w $unit_width l $length fingers $unit_fingers] \
        load [dict create device sg13_lv_pmos w $unit_width l $length fingers $unit_fingers]]
    if {"mim" in $neutrals} {
        dict set unit mim [dict create device cap_cmim cap_ff [format %.4f $cap_ff]]
    }
    set stages [lmap n $scales neutral $neutrals {dict create scale $n neutral $neutral}]
    set comments [list \
        "dcamp design point: three scaled pseudo-differential stages." \
        "Generated by sizer ($command) from the device tables and the" \
        "wiring table. Do not edit." \
        [format "Least current whose worst-corner gain, %.2f dB at %s, meets 22 dB and" \
            [lindex $worst 1] [lindex $worst 0]] \
        "the guard band. Widths and lengths in um."]
    set density [format %.2f $density]
    set sizes [dict create kit ihp-sg13g2 vdd 1.2 density_ua_um $density unit $unit \
        stages $stages replica [dict create units [expr {[dict exists $design replica_units] ? [dict get $design replica_units] : 1}]]]

    # The loops, with the up-mirror that feeds the replica its design
    # current from ibias
    if {$loops ne ""} {
        dict set sizes loop [dict get $loops loop]
        dict set sizes bias [dict get $loops bias]
        dict set sizes bias up_units [::sizer::sizes::derived_up_units $sizes]
        if {$loops_note ne ""} {
            lappend comments $loops_note
        }
    }
    if {[catch {::sizer::sizes::write $path $comments $sizes} message]} {
        fail $message
    }
    return $path
}

# MAKE SIZE
# Spread of a design with a given number of replica units
proc ::sizer::optimise::spread_of {folder design units out_path} {
    dict set design replica_units $units
    write_sizes $design $out_path.spread "make size"
    set spread [::sizer::spread::analyse $out_path.spread $folder]
    file delete $out_path.spread
    return $spread
}

# The design point within the cap that its own spread leaves, with the
# loops' term of a loop on every stage output. The cap depends on the
# scales, so it is taken from a reference design first (or the limit
# itself), and once more when the design's own scales differ. Once a
# reference is found, only its length is searched, to keep make size
# short; the first search, at the limit, weighs every length.
proc ::sizer::optimise::within_cap {folder fit band loop units reference out_path} {
    set limit 5.0
    set cap $limit
    set lengths $::sizer::tables::lengths
    if {$reference ne ""} {
        set cap [dict get [spread_of $folder $reference $units $out_path] cap_ma]
        set lengths [list [dict get $reference length]]
    }
    for {set pass 0} {$pass < 3} {incr pass} {
        set result [design $folder $fit $cap -guard $band -loop $loop -lengths $lengths]
        set design [dict get $result design]
        if {$design eq ""} {
            return [dict create result $result design {} spread {} units $units]
        }
        dict set design replica_units $units
        set spread [spread_of $folder $design $units $out_path]
        set own [dict get $spread cap_ma]
        if {[dict get $design current_ma] <= $own + 1e-6 && ($pass > 0 || abs($own - $cap) < 1e-3 || $cap < $own)} {
            return [dict create result $result design $design spread $spread units $units]
        }
        set cap $own
    }
    fail "the budget cap did not settle for $units replica units"
}

# Current of a design with its replica
proc ::sizer::optimise::total_ma {design} {
    set unit [expr {$::sizer::optimise::unit_width * [dict get $design density] * 1e-3}]
    return [expr {[dict get $design current_ma] + [dict get $design replica_units] * $unit}]
}

# The replica units of the design. The count that the guard file was
# measured at is weighed at its own G, and every other count at its G with
# the sigma raised by two standard errors. Another count replaces the
# chosen one only when it is better there, and is then designed at its own
# G. Better is less current with the replica among counts that meet their
# goal, a goal met over one missed, or else the smaller shortfall.
proc ::sizer::optimise::choose_units {folder fit guard loop reference out_path} {
    variable replica_choices
    return [pick_units $guard $replica_choices \
        [list ::sizer::optimise::weigh_units $folder $fit $loop $reference $out_path]]
}

proc ::sizer::optimise::weigh_units {folder fit loop reference out_path units band} {
    return [within_cap $folder $fit $band $loop $units $reference $out_path]
}

# The choice itself; weigh is called with a count and a band and returns
# that count's outcome
proc ::sizer::optimise::pick_units {guard choices weigh} {
    set chosen [dict get $guard point replica_units]
    set errors $::sizer::guard::challenge_errors
    set kept {}
    set challenger {}
    set table {}
    foreach units $choices {
        set own [::sizer::guard::band $guard $units]
        set band [expr {$units == $chosen ? $own : [::sizer::guard::band $guard $units $errors]}]
        set outcome [{*}$weigh $units $band]
        dict set outcome band $band
        lappend table [units_row $outcome $units $own [expr {$units == $chosen}]]
        if {[dict get $outcome design] eq ""} continue
        if {$units == $chosen} {
            set kept $outcome
        } elseif {$challenger eq "" || [better_units $outcome $challenger]} {
            set challenger $outcome
        }
    }
    if {$kept eq "" && $challenger eq ""} {
        fail "no replica count gives a design"
    }
    if {$challenger eq "" || ($kept ne "" && ![better_units $challenger $kept])} {
        dict set kept units_table $table
        return $kept
    }
    set units [dict get $challenger units]
    set band [::sizer::guard::band $guard $units]
    set best [{*}$weigh $units $band]
    dict set best band $band
    if {[dict get $best design] eq ""} {
        fail "$units replica units won at their raised G and give no design at their own"
    }
    lappend table [units_row $best $units $band 0 "replaces $chosen, at its own G"]
    dict set best units_table $table
    return $best
}

proc ::sizer::optimise::units_row {outcome units own chosen {note ""}} {
    set design [dict get $outcome design]
    set label [expr {$note ne "" ? $note : $chosen ? "chosen, at its own G" : "weighed with its sigma two standard errors up"}]
    if {$design eq ""} {
        return [format "  %d units: G %.2f dB, no design (%s)" $units $own $label]
    }
    set result [dict get $outcome result]
    return [format "  %d units: G %.2f dB, weighed at %.2f dB, cap %.3f mA, %.3f mA with the replica, worst %.2f dB, %s (%s)" \
        $units $own [dict get $outcome band] [dict get $outcome spread cap_ma] [total_ma $design] \
        [lindex [dict get $design worst] 1] \
        [expr {[dict get $result met] ? "met" : [format "%.2f dB short" [dict get $result shortfall]]}] $label]
}

proc ::sizer::optimise::better_units {candidate best} {
    set met_c [dict get $candidate result met]
    set met_b [dict get $best result met]
    if {$met_c != $met_b} {
        return $met_c
    }
    if {$met_c} {
        return [expr {[total_ma [dict get $candidate design]] < [total_ma [dict get $best design]] - 1e-9}]
    }
    return [expr {[dict get $candidate result shortfall] < [dict get $best result shortfall]}]
}

# The bias cell of a stage design, sized once for each density, unit and
# count of replica units, since only these reach it
proc ::sizer::optimise::bias_for {sizes folder} {
    variable bias_cache
    set key [list [dict get $sizes density_ua_um] [dict get $sizes unit input] [dict get $sizes replica units]]
    if {![info exists bias_cache] || ![dict exists $bias_cache $key]} {
        dict set bias_cache $key [::sizer::bias::size $sizes $folder]
    }
    return [dict get $bias_cache $key]
}

# The stages are designed with the loops' term of a loop and the replica
# units chosen against the spread, the loops are sized for those stages,
# and the two are repeated until the loop no longer changes. The replica
# units are chosen in the first round and kept after it. Hand loops,
# where given, are used as they are.
proc ::sizer::optimise::size {folder fit guard loops out_path} {
    variable size_rounds
    set rounds {}
    set loop [expr {$loops ne "" ? [dict get $loops loop] : {}}]
    set reference {}
    for {set round 1} {$round <= $size_rounds} {incr round} {
        if {$reference eq ""} {
            set first [within_cap $folder $fit [::sizer::guard::band $guard 1] $loop 1 {} $out_path]
            set reference [dict get $first design]
            if {$reference eq ""} {
                return [dict merge $first [dict create rounds $rounds sizing {} units_table {}]]
            }
        }
        if {$round == 1} {
            set outcome [choose_units $folder $fit $guard $loop $reference $out_path]
            set units [dict get $outcome units]
            set units_table [dict get $outcome units_table]
        } else {
            set band [::sizer::guard::band $guard $units]
            set outcome [within_cap $folder $fit $band $loop $units $reference $out_path]
            dict set outcome band $band
            dict set outcome units_table $units_table
        }
        set design [dict get $outcome design]
        if {$loops ne ""} {
            write_sizes $design $out_path "make size" $loops \
                "The loop and bias sections are carried from a loops file."
            return [dict merge $outcome [dict create rounds {} sizing {}]]
        }
        write_sizes $design $out_path.stages "make size"
        set stage_sizes [::sizer::sizes::load $out_path.stages]
        file delete $out_path.stages
        set bias [bias_for $stage_sizes [file rootname $out_path].bias_cell]
        dict set stage_sizes bias [dict get $bias bias]
        set sizing [::sizer::loops::size $folder $stage_sizes [file rootname $out_path].bias]
        dict set sizing bias_cell $bias
        set sized [dict get $sizing sections loop]
        dict with design {
            lappend rounds [format "Round %d: N %s at %.3f mA, %d replica units, worst %.2f dB at %s, loop Cint %s um, Rs %s um" \
                $round $scales $current_ma $replica_units [lindex $worst 1] [lindex $worst 0] \
                [dict get $sized cint w] [dict get $sized sense l]]
        }
        if {$sized eq $loop} {
            write_sizes $design $out_path "make size" [dict get $sizing sections] \
                "The loop and bias sections are sized by the tool (sizer/loops.tcl, sizer/bias.tcl)."
            return [dict merge $outcome [dict create rounds $rounds sizing $sizing]]
        }
        set loop $sized
        set reference $design
    }
    fail "the stages and the loops did not settle in $size_rounds rounds:\n[join $rounds \n]"
}
