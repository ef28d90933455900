namespace eval ::sizer::spread {
    # Kit mismatch library: the figures, the model file that applies them,
    # and the parameter prefix of each device
    variable kits {
        ihp-sg13g2 {
            folder {libs.tech ngspice models}
            figures sg13g2_moslv_mismatch.lib
            model sg13g2_moslv_mod_mismatch.lib
            devices {sg13_lv_nmos sg13g2_lv_nmos sg13_lv_pmos sg13g2_lv_pmos}
        }
    }

    # Currents in uA, the mirror unit in um2 and um, the loop offset in mV
    # and the limit in mA. The row judges mean plus 3 sigma of 40 samples,
    # which itself scatters by about 0.37 sigma, so a further 0.75 sigma
    # (two of those) is kept below the limit.
    variable defaults {
        -ibias 20.0
        -mirror_area 4.0
        -mirror_length 1.0
        -offset 3.3
        -loops 10.0
        -dac 10.0
        -limit 5.0
        -sigmas 3.0
        -scatter 0.75
        -samples 40
    }

    # Each side of a stage is drawn as two halves, one instance each
    variable halves 2

    variable bench benches/spread_dc.sp
    variable config signoff/dcamp.toml
}

proc ::sizer::spread::fail {message} {
    return -code error -errorcode {SIZER SPREAD} $message
}

proc ::sizer::spread::options {words} {
    variable defaults
    if {[llength $words] % 2} {
        fail "options must come in pairs, got '$words'"
    }
    set result $defaults
    foreach {key value} $words {
        if {![dict exists $defaults $key]} {
            fail "unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        if {![string is double -strict $value] || $value < 0} {
            fail "option $key must be a number of at least 0, got '$value'"
        }
        dict set result $key $value
    }
    return $result
}

# KIT FIGURES
# Per device: Vth sigma in V um, mobility sigma in um (a fraction times
# sqrt of um2), and the length and width sigmas of an instance in um
proc ::sizer::spread::coefficients {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        fail "kit '$kit' has no mismatch figures here (known: [join [dict keys $kits] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set entry [dict get $kits $kit]
    set folder [file join $::env(PDK_ROOT) $kit {*}[dict get $entry folder]]
    set figures_path [file join $folder [dict get $entry figures]]
    set model_path [file join $folder [dict get $entry model]]
    foreach path [list $figures_path $model_path] {
        if {![file readable $path]} {
            fail "kit '$kit' has no mismatch library $path"
        }
    }
    set channel [open $figures_path r]
    set text [read $channel]
    close $channel
    set params {}
    foreach {match name value} [regexp -all -inline -line {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $text] {
        dict set params [string tolower $name] $value
    }
    set channel [open $model_path r]
    set model [string map {" " ""} [read $channel]]
    close $channel

    set result {}
    foreach {device prefix} [dict get $entry devices] {
        set figures {}
        foreach {key suffix scale} {vth delvto_mm 1.0 mobility factuo_mm 1.0 length dl_mm 1e6 width dw_mm 1e6} {
            set name ${prefix}_$suffix
            if {![dict exists $params $name]} {
                fail "$figures_path has no .param $name"
            }
            set value [dict get $params $name]
            if {![string is double -strict $value] || $value < 0} {
                fail "$figures_path: $name is '$value', not a number"
            }
            dict set figures $key [expr {$value * $scale}]
        }

        # The figures only mean this if the model still scales Vth and
        # mobility by the area of each instance and draws L and W per instance
        foreach pattern [list \
                "delvto='agauss(0,${prefix}_delvto_mm/sqrt(m*l*w*1e12)" \
                "factuo='agauss(1,${prefix}_factuo_mm/sqrt(m*l*w*1e12)" \
                "l='agauss(l,${prefix}_dl_mm," \
                "w='agauss(w,${prefix}_dw_mm,"] {
            if {[string first $pattern $model] < 0} {
                fail "$model_path no longer applies $pattern...), so the spread model does not hold"
            }
        }
        dict set figures source $figures_path
        dict set result $device $figures
    }
    return $result
}

# OPERATING POINTS
proc ::sizer::spread::table {folder device table_corner} {
    if {[catch {::sizer::tables::load $folder $device $table_corner} table]} {
        fail "no device table of $device at $table_corner in $folder: $table (make tables builds them)"
    }
    return $table
}

# Slope at x of the parabola through three {x f} points
proc ::sizer::spread::quadratic_slope {points x} {
    lassign $points first second third
    lassign $first x0 f0
    lassign $second x1 f1
    lassign $third x2 f2
    return [expr {$f0 * (2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2)) \
        + $f1 * (2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2)) \
        + $f2 * (2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# Relative change of the drain current with the drawn length at fixed
# |Vgs| and |Vds|, in 1/um, from the three table lengths nearest L. At
# 0.13 um the current rises with L (reverse short-channel effect).
proc ::sizer::spread::length_slope {table vgs vds length fingers} {
    set lengths [lsort -real -command [list apply {{target first second} {
        set left [expr {abs($first - $target)}]
        set right [expr {abs($second - $target)}]
        expr {$left < $right ? -1 : ($left > $right ? 1 : 0)}
    }} $length] [dict get $table lengths]]
    if {[llength $lengths] < 3} {
        fail "table [dict get $table path] has fewer than three lengths"
    }
    set points {}
    foreach l [lsort -real [lrange $lengths 0 2]] {
        set vov [::sizer::tables::solve_vov $table abs_vgs_V $vgs $l $vds $fingers]
        set current [::sizer::tables::value $table id_uA_per_um $vov $l $vds $fingers]
        lappend points [list $l [expr {log($current)}]]
    }
    return [quadratic_slope $points $length]
}

# Unit input device at its density with gate and drain on vcm, as the
# replica and every stage hold it
proc ::sizer::spread::input_point {folder corner sizes {density {}}} {
    lassign [::sizer::estimate::corner $corner] table_corner vdd
    if {$density eq ""} {
        set density [dict get $sizes density_ua_um]
    }
    set unit [dict get $sizes unit input]
    set length [dict get $unit l]
    set fingers [dict get $unit fingers]
    set nmos [table $folder [dict get $unit device] $table_corner]

    lassign [::sizer::tables::diode $nmos $density $length $fingers] vcm vov
    set current [::sizer::tables::value $nmos id_uA_per_um $vov $length $vcm $fingers]
    return [dict create corner $corner vdd $vdd density $density vcm $vcm \
        gm_id [expr {[::sizer::tables::value $nmos gm_uS_per_um $vov $length $vcm $fingers] / $current}] \
        gds_id [expr {[::sizer::tables::value $nmos gds_uS_per_um $vov $length $vcm $fingers] / $current}] \
        slope [length_slope $nmos $vcm $vcm $length $fingers]]
}

# Diode side of the up-mirror carrying ibias. Its table is the single
# finger one, so a device is taken as one finger of its whole width.
proc ::sizer::spread::mirror_point {folder corner ibias area length} {
    lassign [::sizer::estimate::corner $corner] table_corner
    set width [expr {double($area) / $length}]
    set density [expr {$ibias / $width}]
    set pmos [table $folder sg13_lv_pmos $table_corner]
    lassign [::sizer::tables::diode $pmos $density $length 1] vsg vov
    set current [::sizer::tables::value $pmos id_uA_per_um $vov $length $vsg 1]
    return [dict create width $width length $length vsg $vsg \
        gm_id [expr {[::sizer::tables::value $pmos gm_uS_per_um $vov $length $vsg 1] / $current}] \
        slope [length_slope $pmos $vsg $vsg $length 1]]
}

# Of gm/Id a corner, the largest as {corner value}; the first wins a tie
proc ::sizer::spread::largest {values} {
    set result {}
    dict for {corner value} $values {
        if {$result eq "" || $value > [lindex $result 1]} {
            set result [list $corner $value]
        }
    }
    if {$result eq ""} {
        fail "no corner to choose from"
    }
    return $result
}

proc ::sizer::spread::choose {folder sizes density} {
    set values {}
    set points {}
    foreach corner $::sizer::estimate::spec_corners {
        set point [input_point $folder $corner $sizes $density]
        dict set points $corner $point
        dict set values $corner [dict get $point gm_id]
    }
    lassign [largest $values] corner
    return [list [dict get $points $corner] $values]
}

# TERMS
# Relative current sigma of a group of identical instances in parallel,
# one part for each figure of the kit. Mobility and width are taken to
# move the current in proportion.
proc ::sizer::spread::parts {figures gm_id slope width length count} {
    set area [expr {$width * $length}]
    set root [expr {sqrt($count)}]
    return [dict create \
        vth [expr {$gm_id * [dict get $figures vth] / sqrt($area) / $root}] \
        mobility [expr {[dict get $figures mobility] / sqrt($area) / $root}] \
        length [expr {abs($slope) * [dict get $figures length] / $root}] \
        width [expr {[dict get $figures width] / $width / $root}]]
}

proc ::sizer::spread::quadrature {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Sides are independent draws of the same group, each moving its own current
proc ::sizer::spread::term {source devices sides moved parts} {
    set relative [quadrature [dict values $parts]]
    return [dict create kind devices source $source devices $devices sides $sides moved_ma $moved \
        parts $parts relative $relative sigma_ma [expr {sqrt($sides) * $moved * $relative}] bench 1]
}

proc ::sizer::spread::currents {sizes density} {
    set unit_ua [expr {[dict get $sizes unit input w] * $density}]
    set sides {}
    set stages 0.0
    foreach stage [dict get $sizes stages] {
        set side [expr {[dict get $stage scale] * $unit_ua * 1e-3}]
        lappend sides $side
        set stages [expr {$stages + 2 * $side}]
    }
    return [dict create unit_ma [expr {$unit_ua * 1e-3}] sides $sides stages_ma $stages \
        replica_ma [expr {[dict get $sizes replica units] * $unit_ua * 1e-3}]]
}

# Every source of the supply current's spread as a list of terms. point is
# the input device's operating point and mirror the up-mirror's, both at
# the same corner.
proc ::sizer::spread::terms {sizes coefficients point mirror options} {
    variable halves
    set nmos [dict get $coefficients [dict get $sizes unit input device]]
    set pmos [dict get $coefficients sg13_lv_pmos]
    set unit [dict get $sizes unit input]
    set width [dict get $unit w]
    set length [dict get $unit l]
    set gm_id [dict get $point gm_id]
    set slope [dict get $point slope]
    set current [currents $sizes [dict get $point density]]
    set stages_ma [dict get $current stages_ma]
    set replica_ma [dict get $current replica_ma]
    set result {}

    # Replica: vcm moves every stage together
    set units [dict get $sizes replica units]
    lappend result [term replica [format "%d x %g/%g" $units $width $length] 1 $stages_ma \
        [parts $nmos $gm_id $slope $width $length $units]]

    # Up-mirror from ibias: its ratio moves the replica and so every stage
    set ratio [expr {$replica_ma * 1e3 / [dict get $options -ibias]}]
    set device [parts $pmos [dict get $mirror gm_id] [dict get $mirror slope] \
        [dict get $mirror width] [dict get $mirror length] 1]
    set mirror_parts {}
    dict for {key value} $device {
        dict set mirror_parts $key [expr {$value * sqrt(1 + 1 / $ratio)}]
    }
    lappend result [term up-mirror [format "1:%.3g x %g/%g" $ratio [dict get $mirror width] \
        [dict get $mirror length]] 1 [expr {$stages_ma + $replica_ma}] $mirror_parts]

    # Own devices of each side
    set index 0
    foreach stage [dict get $sizes stages] side [dict get $current sides] {
        incr index
        set half [expr {[dict get $stage scale] * $width / $halves}]
        lappend result [term "stage $index" [format "%d x %g/%g" $halves $half $length] 2 $side \
            [parts $nmos $gm_id $slope $half $length $halves]]
    }

    # Loops: an offset at the output of stage k moves the gate of stage k+1
    # and, through gds, the drain of stage k. Each side has its own loop.
    set offset [expr {[dict get $options -offset] * 1e-3}]
    set gds_id [dict get $point gds_id]
    set sides [dict get $current sides]
    for {set index 0} {$index < 3} {incr index} {
        set own [expr {[lindex $sides $index] * $gds_id * $offset}]
        set next [expr {$index < 2 ? [lindex $sides $index+1] * $gm_id * $offset : 0.0}]
        set sigma [expr {sqrt(2) * ($own + $next)}]
        lappend result [dict create kind loop source "loop [expr {$index + 1}]" \
            devices [format "%g mV" [dict get $options -offset]] own_ma $own next_ma $next \
            sigma_ma $sigma bench 0]
    }
    return $result
}

proc ::sizer::spread::sigma {terms {bench_only 0}} {
    set values {}
    foreach term $terms {
        if {$bench_only && ![dict get $term bench]} continue
        lappend values [dict get $term sigma_ma]
    }
    return [quadrature $values]
}

# BUDGET
# The bias cell's branches besides the replica: those of the sizes' own
# cell, or before it is sized, ibias, its copy, a third of ibias for the
# cascode bias and the feed, the most that the bias sizing draws with one
# diode unit
proc ::sizer::spread::bias_ma {sizes options} {
    if {[dict exists $sizes bias up_units]} {
        set branches [dict remove [::sizer::bias::branches_ua $sizes] replica]
        return [expr {[::tcl::mathop::+ {*}[dict values $branches]] * 1e-3}]
    }
    set ibias [dict get $options -ibias]
    return [expr {$ibias * (2 + 1 / 3.0 + $::sizer::bias::feed_share) * 1e-3}]
}

proc ::sizer::spread::allowances {sizes density options} {
    return [dict create \
        replica [dict get [currents $sizes $density] replica_ma] \
        loops [expr {[dict get $options -loops] * 1e-3}] \
        bias [bias_ma $sizes $options] \
        dac [expr {[dict get $options -dac] * 1e-3}]]
}

proc ::sizer::spread::total_ma {stages_ma allowance_ma sigma_ma options} {
    return [expr {$stages_ma + $allowance_ma \
        + ([dict get $options -sigmas] + [dict get $options -scatter]) * $sigma_ma}]
}

proc ::sizer::spread::fits {stages_ma allowance_ma sigma_ma options} {
    return [expr {[total_ma $stages_ma $allowance_ma $sigma_ma $options] <= [dict get $options -limit]}]
}

# Largest stage current that fits, to 1 uA. evaluate takes a stage
# current and returns {allowance_ma sigma_ma} there.
proc ::sizer::spread::cap {evaluate options {low 0.5}} {
    set high [dict get $options -limit]
    lassign [{*}$evaluate $low] allowance sigma
    if {![fits $low $allowance $sigma $options]} {
        fail [format "even %.3f mA of stage current breaks %.2f mA: %.3f mA with its spread" \
            $low $high [total_ma $low $allowance $sigma $options]]
    }
    while {$high - $low > 1e-3} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [{*}$evaluate $middle] allowance sigma
        if {[fits $middle $allowance $sigma $options]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Everything at one density of the sizes: the corner, its terms and sigma
proc ::sizer::spread::at_density {folder sizes coefficients density options} {
    lassign [choose $folder $sizes $density] point values
    set current [currents $sizes $density]
    set mirror [mirror_point $folder [dict get $point corner] [dict get $options -ibias] \
        [dict get $options -mirror_area] [dict get $options -mirror_length]]
    set terms [terms $sizes $coefficients $point $mirror $options]
    set allowances [allowances $sizes $density $options]
    return [dict create point $point gm_ids $values mirror $mirror terms $terms \
        sigma_ma [sigma $terms] bench_sigma_ma [sigma $terms 1] \
        stages_ma [dict get $current stages_ma] allowances $allowances \
        allowance_ma [expr {[::tcl::mathop::+ {*}[dict values $allowances]]}]]
}

# The stage current is moved by the density at the sizes' own scales
proc ::sizer::spread::evaluate_current {folder sizes coefficients options stages_ma} {
    set per_density [dict get [currents $sizes 1.0] stages_ma]
    set result [at_density $folder $sizes $coefficients [expr {$stages_ma / $per_density}] $options]
    return [list [dict get $result allowance_ma] [dict get $result sigma_ma]]
}

proc ::sizer::spread::analyse {sizes_path folder args} {
    set options [options $args]
    set sizes [::sizer::sizes::load $sizes_path]
    set coefficients [coefficients [dict get $sizes kit]]
    set design [at_density $folder $sizes $coefficients [dict get $sizes density_ua_um] $options]
    set stages_cap [cap [list ::sizer::spread::evaluate_current $folder $sizes $coefficients $options] $options]
    set per_density [dict get [currents $sizes 1.0] stages_ma]
    set at_cap [at_density $folder $sizes $coefficients [expr {$stages_cap / $per_density}] $options]
    return [dict create sizes $sizes options $options coefficients $coefficients \
        design $design cap_ma $stages_cap at_cap $at_cap]
}

# REPORT
proc ::sizer::spread::report {sizes_path folder args} {
    set result [analyse $sizes_path $folder {*}$args]
    dict with result {}
    set point [dict get $design point]
    set multiple [expr {[dict get $options -sigmas] + [dict get $options -scatter]}]

    set lines {}
    lappend lines "Kit mismatch figures, sigma of one instance"
    dict for {device figures} $coefficients {
        lappend lines [format "  %-13s Vth %.2f mV um, mobility %.2f %% um, L %.1f nm, W %.1f nm (%s)" $device \
            [expr {[dict get $figures vth] * 1e3}] [expr {[dict get $figures mobility] * 100}] \
            [expr {[dict get $figures length] * 1e3}] [expr {[dict get $figures width] * 1e3}] \
            [file tail [dict get $figures source]]]
    }
    set row "gm/Id of the input device (1/V):"
    dict for {corner value} [dict get $design gm_ids] {
        append row [format " %s %.2f" $corner $value]
    }
    lappend lines $row
    lappend lines [format "Spread at %s, %.1f uA/um: vcm %.3f V, gm/Id %.2f/V, gds/Id %.2f/V, d ln(Id)/dL %+.2f/um" \
        [dict get $point corner] [dict get $point density] [dict get $point vcm] \
        [dict get $point gm_id] [dict get $point gds_id] [dict get $point slope]]
    set mirror [dict get $design mirror]
    lappend lines [format "Up-mirror at %.0f uA into %g/%g um PMOS: |Vgs| %.3f V, gm/Id %.2f/V, d ln(Id)/dL %+.2f/um" \
        [dict get $options -ibias] [dict get $mirror width] [dict get $mirror length] \
        [dict get $mirror vsg] [dict get $mirror gm_id] [dict get $mirror slope]]
    lappend lines ""
    lappend lines [format "  %-10s %-14s %5s %9s %7s %7s %7s %7s %9s" \
        source devices sides "moves mA" "Vth %" "mob %" "L %" "W %" "sigma uA"]
    foreach term [dict get $design terms] {
        if {[dict get $term kind] ne "devices"} continue
        set parts [dict get $term parts]
        lappend lines [format "  %-10s %-14s %5d %9.3f %7.3f %7.3f %7.3f %7.3f %9.1f" \
            [dict get $term source] [dict get $term devices] [dict get $term sides] [dict get $term moved_ma] \
            [expr {100 * [dict get $parts vth]}] [expr {100 * [dict get $parts mobility]}] \
            [expr {100 * [dict get $parts length]}] [expr {100 * [dict get $parts width]}] \
            [expr {1e3 * [dict get $term sigma_ma]}]]
    }
    lappend lines ""
    lappend lines [format "  %-10s %-14s %5s %12s %12s %9s" source offset sides "own uA" "next uA" "sigma uA"]
    foreach term [dict get $design terms] {
        if {[dict get $term kind] ne "loop"} continue
        lappend lines [format "  %-10s %-14s %5d %12.1f %12.1f %9.1f" [dict get $term source] \
            [dict get $term devices] 2 [expr {1e3 * [dict get $term own_ma]}] \
            [expr {1e3 * [dict get $term next_ma]}] [expr {1e3 * [dict get $term sigma_ma]}]]
    }
    lappend lines ""
    lappend lines [format "Sigma %.1f uA, %.1f uA without the loops (as spread_dc has them)" \
        [expr {1e3 * [dict get $design sigma_ma]}] [expr {1e3 * [dict get $design bench_sigma_ma]}]]
    lappend lines [budget_line "At the sizes" $design $options]
    lappend lines [budget_line "Cap" $at_cap $options]
    lappend lines [format "Budget cap %.3f mA of stage current (%.2f uA/um at the sizes' scales), at most %.2f mA with %.2f sigma" \
        $cap_ma [dict get $at_cap point density] [dict get $options -limit] $multiple]
    return [join $lines \n]
}

proc ::sizer::spread::budget_line {label result options} {
    set multiple [expr {[dict get $options -sigmas] + [dict get $options -scatter]}]
    set allowances [dict get $result allowances]
    set total [total_ma [dict get $result stages_ma] [dict get $result allowance_ma] [dict get $result sigma_ma] $options]
    return [format "%s: stages %.3f + replica %.3f + loops %.3f + bias %.3f + DAC %.3f + %.2f x %.1f uA at %s = %.3f mA" \
        $label [dict get $result stages_ma] [dict get $allowances replica] [dict get $allowances loops] \
        [dict get $allowances bias] [dict get $allowances dac] $multiple \
        [expr {1e3 * [dict get $result sigma_ma]}] [dict get $result point corner] $total]
}

# SIMULATED CHECK
# The bench's up-mirror as {ibias_ua width length}. The diode xmi and the
# output xmo must be the same unit, and xmo must take its count from the
# parameter mirror_units.
proc ::sizer::spread::bench_mirror {path} {
    if {![file readable $path]} {
        fail "bench $path cannot be read"
    }
    set text [read_text $path]
    set unit {\s+\S+\s+pbias\s+vdd\s+vdd\s+sg13_lv_pmos\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=1}
    if {![regexp -line -nocase {^ibias\s+pbias\s+0\s+([0-9.]+)u\s*$} $text -> ibias]} {
        fail "bench $path has no ibias source of the form 'ibias pbias 0 NNu'"
    }
    if {![regexp -line -nocase "^xmi$unit\\s*\$" $text -> width length]} {
        fail "bench $path has no diode xmi of one sg13_lv_pmos unit"
    }
    if {![regexp -line -nocase "^xmo$unit\\s+m=\\{mirror_units\\}\\s*\$" $text -> out_width out_length]} {
        fail "bench $path has no output xmo of m={mirror_units} units"
    }
    if {$out_width != $width || $out_length != $length} {
        fail "bench $path: the output unit is $out_width/$out_length um, the diode $width/$length um"
    }
    return [list $ibias $width $length]
}

# The mirror's output units for the sizes' replica; fails unless the bench
# has the ibias and the unit that the computed spread assumes
proc ::sizer::spread::bench_units {path sizes options} {
    lassign [bench_mirror $path] ibias width length
    set problems {}
    if {abs($ibias - [dict get $options -ibias]) > 1e-9} {
        lappend problems "ibias is $ibias uA, not [dict get $options -ibias] uA"
    }
    if {abs($width * $length - [dict get $options -mirror_area]) > 1e-9 \
            || abs($length - [dict get $options -mirror_length]) > 1e-9} {
        lappend problems "its unit is $width/$length um, not [dict get $options -mirror_area] um2 at L [dict get $options -mirror_length] um"
    }
    if {[llength $problems] > 0} {
        fail "the up-mirror of $path does not match the spread's: [join $problems {; }]"
    }
    return [expr {1e3 * [dict get [currents $sizes [dict get $sizes density_ua_um]] replica_ma] / $ibias}]
}

proc ::sizer::spread::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The committed cells must be those of the sizes; their title lines may
# name the sizes file by another path
proc ::sizer::spread::netlists_match {sizes_path out} {
    file mkdir [file join $out netlist]
    foreach cell {dcamp_core dcamp_bias} {
        set built [file join $out netlist $cell.spice]
        ::sizer::netlist::write $cell $sizes_path $built
        set committed [file join netlist $cell.spice]
        if {![file readable $committed]} {
            fail "$committed cannot be read"
        }
        set texts {}
        foreach path [list $built $committed] {
            lappend texts [lsearch -all -inline -not -glob [split [read_text $path] \n] {\**}]
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            fail "$committed is not the $cell of $sizes_path (make update-netlist)"
        }
    }
}

# The servo's own error is well under 1 mV an output, and a false
# operating point is hundreds of mV off
proc ::sizer::spread::samples {folder corner} {
    set servo_limit 10.0
    set values {}
    foreach log [lsort -dictionary [glob -nocomplain -directory $folder -type f \
            [file join ${corner}_*sample_* run.log]]] {
        set text [read_text $log]
        if {![regexp -line {^idd_ma\s*=\s*(\S+)} $text -> idd] \
                || ![regexp -line {^servo_error_mv\s*=\s*(\S+)} $text -> servo]} {
            fail "$log holds no idd_ma or servo_error_mv"
        }
        if {$servo > $servo_limit} {
            fail "$log: the outputs are $servo mV from vcm in all, so the servo did not hold them"
        }
        lappend values $idd
    }
    return $values
}

proc ::sizer::spread::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "$count samples give no sigma"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Runs spread_dc over mismatch samples at the corner of the computed
# spread and compares the sigmas, which must agree within two standard
# errors of the sampled one. Runs from the project's root. Returns
# {text passed}.
proc ::sizer::spread::check {sizes_path folder out args} {
    variable bench
    variable config
    set options [options $args]
    set sizes [::sizer::sizes::load $sizes_path]
    set coefficients [coefficients [dict get $sizes kit]]
    set design [at_density $folder $sizes $coefficients [dict get $sizes density_ua_um] $options]
    set corner [dict get $design point corner]
    set count [expr {int([dict get $options -samples])}]

    set units [bench_units $bench $sizes $options]
    netlists_match $sizes_path $out

    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    set runs [file join $out signoff]
    set failed [catch {exec signoff sim $config spread_dc --schematic --corner $corner \
        --at mirror_units=[format %.6g $units] --samples $count -j 2 --out $runs 2>@1} output]
    if {$saved eq ""} {
        unset ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $saved
    }
    if {$failed} {
        fail "signoff sim of spread_dc failed:\n$output"
    }
    set values [samples [file join $runs spec spread_dc] $corner]
    if {[llength $values] != $count} {
        fail "spread_dc ran [llength $values] of $count samples at $corner (see $runs)"
    }

    lassign [statistics $values] mean sigma
    set computed [dict get $design bench_sigma_ma]
    set error [expr {1.0 / sqrt(2.0 * ($count - 1))}]
    set ratio [expr {$sigma / $computed}]
    set passed [expr {abs($ratio - 1) <= 2 * $error}]
    set lines [list \
        [format "spread_dc at %s, %d samples, %.4g mirror units: mean %.3f mA, sigma %.1f uA, mean + 3 sigma %.3f mA" \
            $corner $count $units $mean [expr {1e3 * $sigma}] [expr {$mean + 3 * $sigma}]] \
        [format "Computed without the loops: %.1f uA. Simulated over computed %.3f, standard error of the sampled sigma %.1f %%" \
            [expr {1e3 * $computed}] $ratio [expr {100 * $error}]] \
        [expr {$passed ? "sizer: the computed sigma is within two standard errors of the sampled one" \
            : "sizer: the computed sigma is more than two standard errors from the sampled one"}]]
    return [list [join $lines \n] $passed]
}
