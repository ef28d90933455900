namespace eval ::sizer::unlimited {
    variable corner tt

    # Grid of the numeric check on the plain model
    variable first_scales {2 80 1}
    variable ratios {0.5 3.0 0.05}

    # Overdrive scan, as densities in uA/um
    variable least_density 5.0
    variable scan_points 40
}

proc ::sizer::unlimited::fail {message} {
    return -code error -errorcode {SIZER UNLIMITED} $message
}

proc ::sizer::unlimited::omega {} {
    return [expr {2 * acos(-1) * $::sizer::model::frequency}]
}

# PLAIN MODEL
# Stage i is N_i units of gm g, input capacitance c_in and output
# capacitance c_out, and its load is the next stage's gates or CL. The
# source sees the first stage's gates through its resistor. Units are the
# estimate's (uS and fF).
proc ::sizer::unlimited::plain {unit} {
    dict with unit {
        return [dict create g $gm c_in $cgg c_out [expr {$cdd_n + $cdd_p}] density $density]
    }
}

proc ::sizer::unlimited::plain_gain {plain scales} {
    set w [omega]
    set source $::sizer::model::source_ohm
    set next_gates [list [lindex $scales 1] [lindex $scales 2] {}]
    dict with plain {
        set gain [expr {1.0 / hypot(1.0, $w * $source * [lindex $scales 0] * $c_in * 1e-15)}]
        foreach n $scales next $next_gates {
            set load [expr {$next eq "" ? $::sizer::model::load_ff : $next * $c_in}]
            set gain [expr {$gain * $n * $g * 1e-6 / ($w * ($n * $c_out + $load) * 1e-15)}]
        }
    }
    return [expr {20 * log10($gain)}]
}

# Every stage takes the same ratio x = N(i+1)/N(i), with CL/c_in as the
# last, and x^7 = a b^2, where a = c_out/c_in and b = w Rs CL
proc ::sizer::unlimited::closed_form {plain} {
    set b [expr {[omega] * $::sizer::model::source_ohm * $::sizer::model::load_ff * 1e-15}]
    dict with plain {
        set a [expr {$c_out / $c_in}]
        set ratio [expr {pow($a * $b * $b, 1.0 / 7)}]
        set first [expr {$::sizer::model::load_ff / ($c_in * $ratio ** 3)}]
    }
    set scales [list $first [expr {$first * $ratio}] [expr {$first * $ratio ** 2}]]
    return [dict create a $a b $b ratio $ratio scales $scales gain_db [plain_gain $plain $scales] \
        current_ma [::sizer::estimate::current_ma [dict get $plain density] $scales]]
}

# Ratios between stages of a scale set, the last one to the load
proc ::sizer::unlimited::ratios_of {scales c_in} {
    lassign $scales n1 n2 n3
    return [list [expr {$n2 / $n1}] [expr {$n3 / $n2}] [expr {$::sizer::model::load_ff / ($n3 * $c_in)}]]
}

# NUMERIC CHECK
# Grid over N1 and the two ratios, which presumes no equal ratios, then a
# pattern search from the best grid point down to steps of 1e-5
proc ::sizer::unlimited::search_plain {plain} {
    variable first_scales
    variable ratios
    lassign $first_scales n_low n_high n_step
    lassign $ratios r_low r_high r_step
    set best {}
    set best_gain -1e9
    for {set n1 $n_low} {$n1 <= $n_high + 1e-9} {set n1 [expr {$n1 + $n_step}]} {
        for {set r1 $r_low} {$r1 <= $r_high + 1e-9} {set r1 [expr {$r1 + $r_step}]} {
            for {set r2 $r_low} {$r2 <= $r_high + 1e-9} {set r2 [expr {$r2 + $r_step}]} {
                set gain [plain_gain $plain [list $n1 [expr {$n1 * $r1}] [expr {$n1 * $r1 * $r2}]]]
                if {$gain > $best_gain} {
                    set best_gain $gain
                    set best [list $n1 $r1 $r2]
                }
            }
        }
    }
    set grid $best

    set steps [list $n_step $r_step $r_step]
    while {[lindex $steps 1] > 1e-5} {
        set moved 0
        for {set axis 0} {$axis < 3} {incr axis} {
            foreach sign {1 -1} {
                set trial $best
                lset trial $axis [expr {[lindex $best $axis] + $sign * [lindex $steps $axis]}]
                if {[lindex $trial $axis] <= 0} continue
                lassign $trial n1 r1 r2
                set gain [plain_gain $plain [list $n1 [expr {$n1 * $r1}] [expr {$n1 * $r1 * $r2}]]]
                if {$gain > $best_gain} {
                    set best_gain $gain
                    set best $trial
                    set moved 1
                }
            }
        }
        if {!$moved} {
            set steps [lmap step $steps {expr {$step / 2.0}}]
        }
    }
    lassign $best n1 r1 r2
    set scales [list $n1 [expr {$n1 * $r1}] [expr {$n1 * $r1 * $r2}]]
    return [dict create grid $grid step $r_step scales $scales \
        ratios [ratios_of $scales [dict get $plain c_in]] gain_db $best_gain \
        current_ma [::sizer::estimate::current_ma [dict get $plain density] $scales]]
}

# OVERDRIVE
# The density at which the PMOS load, carrying the same density, reaches
# its Vdsat at the corner. The plain model has no gds, so it cannot see the
# load leave saturation and is held below this edge.
proc ::sizer::unlimited::saturation_edge {folder} {
    variable corner
    variable least_density
    set low $least_density
    set high $least_density
    while 1 {
        set high [expr {$high * 1.25}]
        if {[catch {::sizer::estimate::unit $folder $corner $high} unit]} break
        if {[dict get $unit vds_p] < [dict get $unit vdsat_p]} break
        set low $high
    }
    while {$high - $low > 0.01} {
        set middle [expr {0.5 * ($low + $high)}]
        if {![catch {::sizer::estimate::unit $folder $corner $middle} unit]
                && [dict get $unit vds_p] >= [dict get $unit vdsat_p]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Closed-form gain over the overdrive up to the edge. Returns the edge, the
# scan as {density vov gain} rows, the best density and what bounds it. A
# best row below the edge is refined by golden section between its
# neighbours.
proc ::sizer::unlimited::plain_overdrive {folder} {
    variable corner
    variable least_density
    variable scan_points
    set edge [saturation_edge $folder]
    set rows {}
    for {set point 0} {$point <= $scan_points} {incr point} {
        set density [expr {$least_density + ($edge - $least_density) * $point / double($scan_points)}]
        set unit [::sizer::estimate::unit $folder $corner $density]
        lappend rows [list $density [dict get $unit vov_n] \
            [dict get [closed_form [plain $unit]] gain_db]]
    }
    set best_index [highest $rows 2]
    if {$best_index == [llength $rows] - 1} {
        return [dict create edge $edge rows $rows density $edge bound load]
    }
    set low [lindex $rows [expr {max(0, $best_index - 1)}] 0]
    set high [lindex $rows [expr {$best_index + 1}] 0]
    set density [golden $low $high [list apply {{folder corner density} {
        dict get [::sizer::unlimited::closed_form [::sizer::unlimited::plain \
            [::sizer::estimate::unit $folder $corner $density]]] gain_db
    }} $folder $corner]]
    return [dict create edge $edge rows $rows density $density bound none]
}

# Index of the row with the highest value in a column
proc ::sizer::unlimited::highest {rows column} {
    set best 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index $column] > [lindex $rows $best $column]} {
            set best $index
        }
    }
    return $best
}

# Maximum of a function of one variable between two bounds
proc ::sizer::unlimited::golden {low high function {tolerance 0.01}} {
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [{*}$function $a]
    set fb [{*}$function $b]
    while {$high - $low > $tolerance} {
        if {$fa > $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [{*}$function $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [{*}$function $b]
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# FULL MODEL
# The unit's own figures with gds and both Miller terms, through the gain
# model's solver, with a neutraliser of cn fF a unit on each stage as listed
proc ::sizer::unlimited::full_gain {unit scales neutrals} {
    set flags [lmap cn $neutrals {expr {$cn > 0}}]
    set cn [::tcl::mathfunc::max {*}$neutrals]
    return [dict get [::sizer::estimate::chain $unit $scales $flags $cn 0.0] gain_db]
}

# Best scales at one density, by pattern search from a start
proc ::sizer::unlimited::full_scales {unit neutrals start} {
    set best $start
    set best_gain [full_gain $unit $best $neutrals]
    set step 4.0
    while {$step > 1e-3} {
        set moved 0
        for {set stage 0} {$stage < 3} {incr stage} {
            foreach sign {1 -1} {
                set trial $best
                lset trial $stage [expr {[lindex $best $stage] + $sign * $step}]
                if {[lindex $trial $stage] < 0.1} continue
                set gain [full_gain $unit $trial $neutrals]
                if {$gain > $best_gain} {
                    set best_gain $gain
                    set best $trial
                    set moved 1
                }
            }
        }
        if {!$moved} {
            set step [expr {$step / 2.0}]
        }
    }
    return [list $best $best_gain]
}

# Neutraliser a unit of every stage as the sizes file has it
proc ::sizer::unlimited::neutrals_of {sizes} {
    set result {}
    foreach stage [dict get $sizes stages] {
        switch -- [dict get $stage neutral] {
            none {lappend result 0.0}
            mim {lappend result [dict get $sizes unit mim cap_ff]}
            default {
                fail "stage neutraliser '[dict get $stage neutral]' is not taken here, only none and mim"
            }
        }
    }
    return $result
}

# Refines scales and density together from a start, up to the tables' edge
proc ::sizer::unlimited::refine {folder neutrals start edge} {
    variable corner
    variable least_density
    variable scan_points
    set scan {}
    set scales $start
    for {set point 0} {$point <= $scan_points} {incr point} {
        set density [expr {$least_density + ($edge - $least_density) * $point / double($scan_points)}]
        set unit [::sizer::estimate::unit $folder $corner $density]
        lassign [full_scales $unit $neutrals $scales] scales gain
        lappend scan [list $density $gain $scales]
    }
    set best_index [highest $scan 1]
    set start [lindex $scan $best_index 2]
    set low [lindex $scan [expr {max(0, $best_index - 1)}] 0]
    set high [lindex $scan [expr {min([llength $scan] - 1, $best_index + 1)}] 0]
    set density [golden $low $high [list apply {{folder corner neutrals start density} {
        set unit [::sizer::estimate::unit $folder $corner $density]
        lindex [::sizer::unlimited::full_scales $unit $neutrals $start] 1
    }} $folder $corner $neutrals $start]]
    set unit [::sizer::estimate::unit $folder $corner $density]
    lassign [full_scales $unit $neutrals $start] scales gain
    return [dict create density $density vov [dict get $unit vov_n] scales $scales \
        ratios [ratios_of $scales [dict get $unit cgg]] gain_db $gain \
        current_ma [::sizer::estimate::current_ma $density $scales] \
        at_edge [expr {$best_index == [llength $scan] - 1}]]
}

# REPORT
proc ::sizer::unlimited::report {folder {sizes_path design/dcamp.sizes}} {
    variable corner
    set sizes [::sizer::sizes::load $sizes_path]
    set lines [list [format "Unlimited budget at %s: %g ohm source, %g fF load, %.2f GHz" $corner \
        $::sizer::model::source_ohm $::sizer::model::load_ff [expr {$::sizer::model::frequency / 1e9}]]]

    # Plain model
    set overdrive [plain_overdrive $folder]
    set density [dict get $overdrive density]
    set unit [::sizer::estimate::unit $folder $corner $density]
    set plain [plain $unit]
    set closed [closed_form $plain]
    set numeric [search_plain $plain]
    lappend lines "" "PLAIN MODEL (gm, Cgg in, Cdd of both devices out, no gds, no Miller term)"
    if {[dict get $overdrive bound] eq "load"} {
        lappend lines [format "  overdrive: the gain rises up to the load's saturation edge at %.1f uA/um" \
            [dict get $overdrive edge]]
    } else {
        lappend lines [format "  overdrive: the gain peaks at %.1f uA/um, below the load's saturation edge at %.1f uA/um" \
            $density [dict get $overdrive edge]]
    }
    foreach row [lrange [dict get $overdrive rows] end-4 end] {
        lappend lines [format "    %6.1f uA/um  Vov %.3f V  %6.2f dB" {*}$row]
    }
    lappend lines [format "  unit at %.1f uA/um: Vov %.3f V, vcm %.3f V, gm %.1f uS, c_in %.3f fF, c_out %.3f fF (NMOS %.3f, PMOS %.3f)" \
        $density [dict get $unit vov_n] [dict get $unit vcm] [dict get $plain g] [dict get $plain c_in] \
        [dict get $plain c_out] [dict get $unit cdd_n] [dict get $unit cdd_p]]
    lappend lines [format "  closed form: a %.4f, b %.4f, ratio (a b^2)^(1/7) = %.4f, N %s, %.2f dB, %.1f mA" \
        [dict get $closed a] [dict get $closed b] [dict get $closed ratio] \
        [join [lmap n [dict get $closed scales] {format %.2f $n}] " "] \
        [dict get $closed gain_db] [dict get $closed current_ma]]
    lassign [dict get $numeric grid] grid_first grid_ratio1 grid_ratio2
    lappend lines [format "  numeric search, grid N1 %s and ratios %s: best grid point N1 %g, ratios %.2f %.2f" \
        [join $::sizer::unlimited::first_scales :] [join $::sizer::unlimited::ratios :] \
        $grid_first $grid_ratio1 $grid_ratio2]
    lappend lines [format "    refined: ratios %s, N %s, %.2f dB, %.1f mA" \
        [join [lmap r [dict get $numeric ratios] {format %.4f $r}] " "] \
        [join [lmap n [dict get $numeric scales] {format %.2f $n}] " "] \
        [dict get $numeric gain_db] [dict get $numeric current_ma]]

    # Full model
    lappend lines "" "FULL MODEL (unit figures with gds, Miller terms, solved exactly)"
    set variants [list "no neutraliser" {0.0 0.0 0.0} "neutralisers of $sizes_path" [neutrals_of $sizes]]
    foreach {name neutrals} $variants {
        set refined [refine $folder $neutrals [dict get $closed scales] [dict get $overdrive edge]]
        lappend lines [format "  %s (cn a unit %s fF)" $name [join [lmap cn $neutrals {format %g $cn}] /]]
        lappend lines [format "    %.1f uA/um, Vov %.3f V, N %s, ratios %s, %.2f dB, %.1f mA" \
            [dict get $refined density] [dict get $refined vov] \
            [join [lmap n [dict get $refined scales] {format %.2f $n}] " "] \
            [join [lmap r [dict get $refined ratios] {format %.3f $r}] " "] \
            [dict get $refined gain_db] [dict get $refined current_ma]]
        set reasons [::sizer::estimate::bound $folder [dict get $refined density]]
        if {[llength $reasons]} {
            lappend lines "    outside the design's bounds: [lindex $reasons 0]"
        }
        if {[dict get $refined at_edge]} {
            lappend lines "    the best density lies at the load's saturation edge"
        }
    }
    return [join $lines \n]
}
