namespace eval ::sizer::loops {
    # KIT FIGURES
    # Oxide of sg13g2_moslv_parm.lib (toxo) with the NMOS and PMOS factors
    # of each process section of cornerMOSlv.lib, and epsroxo
    variable oxide_nm {sg13_lv_nmos 2.2404 sg13_lv_pmos 1.9704}
    variable oxide_factor {tt {1.00 1.00} ss {1.04 1.04} ff {0.96 0.96} sf {1.02 0.98} fs {0.98 1.02}}
    variable epsilon_ox 3.9
    variable epsilon_0 8.854e-3            ;# fF/um

    # rhigh as resistors_mod.lib draws it (r3_cmc): sheet of cornerRES.lib,
    # 80 nm narrower than drawn, 80 ohm um of head at each end, and 90 aF/um2
    # and 25 aF/um from each half of the body to the substrate
    variable rhigh {
        sheet {typ 1360 wcs 1700 bcs 1020}
        narrowing 0.08 head_ohm_um 80.0 head_um 0.86
        tc1 -2300e-6 tc2 2.1e-6 area_af 90.0 edge_af 25.0
    }

    variable frequency 1.9e9
    variable low_frequency 1e4
    variable boltzmann 8.617333e-5         ;# V/K

    # Device table group that stands in for the long OTA devices
    variable long_length 1.0
    variable long_vds 0.55

    # CONSTRAINTS
    # The phase margin keeps 1 degree over the 63 that the loop-gain bench
    # must give at every corner and crossing, for the model's error against
    # the bench (-1.4 to +1.9 degrees over the nine corners of two loops).
    # The systematic error holds every stage output within 2 mV of vcm, so
    # that stages 2 and 3 stay near N times the replica, and the common-mode
    # return through vcm keeps |1 - G| of 0.5 at least.
    variable limits {
        offset_mv    3.3
        margin_deg   64.0
        gain_10k_db  -20.0
        loss_db      0.9
        startup_us   100.0
        range_v      0.0
        cm_mv        2.0
        return       0.5
    }

    # SEARCH GRID
    # Widths and lengths in um; the tail current is the feed shared among
    # tail diode units, and Cint is a square plate
    variable choices {
        input       {w {1.0 2.0 3.0 4.0} l {2.0 3.0 4.0 6.0}}
        pmirror     {w {2.0 3.0 4.0 6.0} l {1.0 1.5 2.0 3.0}}
        nmirror     {w {0.2 0.5 1.0 2.0} l {2.0 4.0 8.0}}
        tail_units  {8 12 16 24 32 48 64}
        sense       {w 0.5 l {10.0 17.0 25.0}}
        cint_side   {14 40}
    }

    # The OTA tail, held fixed
    variable tail {device sg13_lv_nmos w 1.0 l 4.0 fingers 1}

    # The tail units of the bias run, whose feed the search shares out again
    variable bias_units 16

    # OTA DEVICE RUN
    variable runs 0
    # Drain voltages of the PMOS copies from which the copy that feeds the
    # NMOS diode is read
    variable ladder_v {0.0 0.15 0.3 0.45 0.6 0.8}
    # The input device's drain sits a PMOS diode's drop below vdd and its
    # gate at vcm; the drop is taken as this, and the drain at least 0.1 V
    # above the gate
    variable mirror_vsg 0.3

    # Phase allowance of the common-mode return, degrees
    variable return_turn 20.0
    variable device_jobs 0                 ;# ngspice runs at once, 0 takes nproc
}

proc ::sizer::loops::fail {message} {
    return -code error -errorcode {SIZER LOOPS} $message
}

proc ::sizer::loops::finite {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# CORNER
# Table corner, process, temperature, supply and passives of a corner
proc ::sizer::loops::corner_settings {corner} {
    lassign [::sizer::estimate::corner $corner] table_corner vdd
    set settings [::sizer::tables::corner $table_corner]
    return [dict create table $table_corner vdd $vdd process [dict get $settings process] \
        temp [dict get $settings temp] passive [::sizer::estimate::passive $corner]]
}

# DEVICE FIGURES
# The corner's settings with its thermal voltage, tables and slope factor
proc ::sizer::loops::devices_at {folder corner} {
    set settings [corner_settings $corner]
    set vt [expr {$::sizer::loops::boltzmann * ([dict get $settings temp] + 273.15)}]
    set table_corner [dict get $settings table]
    set pmos [table $folder sg13_lv_pmos $table_corner]
    return [dict merge $settings [dict create vt $vt pmos $pmos \
        nmos [table $folder sg13_lv_nmos $table_corner] slope [slope_factor $pmos $vt]]]
}

proc ::sizer::loops::table {folder device table_corner {width {}}} {
    if {[catch {::sizer::tables::load $folder $device $table_corner $width} table]} {
        fail "the $device table at $table_corner in $folder cannot be used: $table (make tables builds the tables)"
    }
    return $table
}

proc ::sizer::loops::group {table column} {
    variable long_length
    variable long_vds
    set key [list 1 [format %g $long_length] [format %g $long_vds]]
    if {![dict exists $table groups $key]} {
        fail "table [dict get $table path] has no group at L $long_length um, |Vds| $long_vds V, one finger"
    }
    return [dict get $table groups $key $column]
}

# Slope factor from the deepest weak inversion that the PMOS table reaches
# at L = 1 um. The NMOS table starts at Vgs = 0.2 V, already near moderate
# inversion at L = 1 um, so both devices take the PMOS figure.
proc ::sizer::loops::slope_factor {pmos vt} {
    set best 0.0
    foreach current [group $pmos id_uA_per_um] gm [group $pmos gm_uS_per_um] {
        if {$current > 0} {
            set best [expr {max($best, $gm / $current)}]
        }
    }
    if {$best <= 0} {
        fail "table [dict get $pmos path] gives no gm/Id at L 1 um"
    }
    return [expr {1.0 / ($best * $vt)}]
}

# gm/Id of a long device from the L = 1 um table at its current per square
# (Id L / W). Below the table's lowest row the device is in weak inversion.
proc ::sizer::loops::gm_id {table current_na width length slope vt} {
    variable long_length
    variable long_vds
    variable gm_id_cache
    set key [list [dict get $table path] $current_na $width $length $slope $vt]
    if {[info exists gm_id_cache] && [dict exists $gm_id_cache $key]} {
        return [dict get $gm_id_cache $key]
    }
    set value [long_gm_id $table $current_na $width $length $slope $vt]
    dict set gm_id_cache $key $value
    return $value
}

proc ::sizer::loops::long_gm_id {table current_na width length slope vt} {
    variable long_length
    variable long_vds
    set per_square [expr {$current_na * 1e-3 * $length / $width}]
    set currents [group $table id_uA_per_um]
    if {$per_square <= [lindex $currents 0]} {
        return [expr {1.0 / ($slope * $vt)}]
    }
    if {$per_square >= [lindex $currents end]} {
        fail [format "%.3g uA a square lies above the table [dict get $table path]" $per_square]
    }
    set vov [::sizer::tables::solve_vov $table id_uA_per_um $per_square $long_length $long_vds 1]
    set gm [::sizer::tables::value $table gm_uS_per_um $vov $long_length $long_vds 1]
    return [expr {min($gm / $per_square, 1.0 / ($slope * $vt))}]
}

# Edge and drain capacitance per um of width from the lowest row of the
# L = 1 um table, where the channel adds little to either
proc ::sizer::loops::edges {table} {
    return [dict create edge [lindex [group $table cgd_fF_per_um] 0] \
        drain [lindex [group $table cdd_fF_per_um] 0]]
}

proc ::sizer::loops::oxide_ff_um2 {device process} {
    variable oxide_nm
    variable oxide_factor
    variable epsilon_ox
    variable epsilon_0
    set factor [lindex [dict get $oxide_factor $process] [expr {$device eq "sg13_lv_pmos"}]]
    return [expr {$epsilon_ox * $epsilon_0 / ([dict get $oxide_nm $device] * $factor * 1e-3)}]
}

# Gate in weak inversion: the depletion share (n - 1) / n of the oxide
# under the gate, and the edge capacitance on both sides
proc ::sizer::loops::gate_ff {entry cox slope edges} {
    set width [dict get $entry w]
    return [expr {$cox * $width * [dict get $entry l] * ($slope - 1) / $slope \
        + 2 * $width * [dict get $edges edge]}]
}

# Gate at the device's own current: the L = 1 um table's Cgg at the same
# current per square gives the channel's share per um2, which grows from
# the depletion share of weak inversion towards two thirds of the oxide in
# strong inversion. Below the table's lowest row the weak-inversion figure
# stands.
proc ::sizer::loops::gate_at {table entry current_na cox slope edges} {
    variable long_length
    variable long_vds
    set width [dict get $entry w]
    set length [dict get $entry l]
    set per_square [expr {$current_na * 1e-3 * $length / $width}]
    set weak [gate_ff $entry $cox $slope $edges]
    if {$per_square <= [lindex [group $table id_uA_per_um] 0]} {
        return $weak
    }
    set key [list gate [dict get $table path] $per_square]
    variable gm_id_cache
    if {![info exists gm_id_cache] || ![dict exists $gm_id_cache $key]} {
        set vov [::sizer::tables::solve_vov $table id_uA_per_um $per_square $long_length $long_vds 1]
        dict set gm_id_cache $key [::sizer::tables::value $table cgg_fF_per_um $vov $long_length $long_vds 1]
    }
    set area [expr {[dict get $gm_id_cache $key] / $long_length - 2 * [dict get $edges edge] / $long_length}]
    return [expr {max($weak, $area * $width * $length + 2 * $width * [dict get $edges edge])}]
}

proc ::sizer::loops::drain_ff {entry edges} {
    return [expr {[dict get $entry w] * [dict get $edges drain]}]
}

# Saturation voltage of a long device: 2 / (gm/Id), and never below 4 kT/q
proc ::sizer::loops::vdsat {gm_id vt} {
    return [expr {max(2.0 / $gm_id, 4 * $vt)}]
}

# PASSIVES
proc ::sizer::loops::rhigh_ohm {entry passive temp} {
    variable rhigh
    dict with rhigh {}
    set width [dict get $entry w]
    set delta [expr {$temp - 27.0}]
    set sheet_ohm [dict get $sheet $passive]
    return [expr {($sheet_ohm * [dict get $entry l] / ($width - $narrowing) \
        + 2 * $head_ohm_um / $width) * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

# Body capacitance of one half of the resistor
proc ::sizer::loops::rhigh_end_ff {entry} {
    variable rhigh
    dict with rhigh {}
    set width [dict get $entry w]
    set length [expr {[dict get $entry l] + $head_um}]
    return [expr {1e-3 * ($area_af * 0.5 * $length * $width + $edge_af * ($length + $width))}]
}

proc ::sizer::loops::cint_entry {side} {
    return [dict create device cap_cmim w [format %.1f $side] l [format %.1f $side]]
}

# TERM ON THE STAGE OUTPUTS
# What one loop puts on its stage output at 1.9 GHz, as {c_ff g_us}: the
# near half of Rs, the far half with the OTA's input gate behind Rs, and
# the load gate held by Cint alone, so that the load's Cgd lifts it and the
# load acts as a conductance gm_p Cgd / (Cint + Cgg).
proc ::sizer::loops::sense_parts {loop corner folder} {
    set settings [devices_at $folder $corner]
    dict with settings {}
    set sense [dict get $loop sense]
    set half [rhigh_end_ff $sense]
    set gate [gate_ff [dict get $loop input] [oxide_ff_um2 sg13_lv_nmos $process] $slope [edges $nmos]]
    return [dict create rs_ohm [rhigh_ohm $sense $passive $temp] near_ff $half far_ff [expr {$half + $gate}] \
        cint_ff [::sizer::model::mim_ff [dict get $loop cint] $corner]]
}

proc ::sizer::loops::term {sense gm_p_us cgd_p_ff cgg_p_ff} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    dict with sense {}

    # 1 / (Rs + 1 / (j w C_far)) = j w C_far / (1 + j w Rs C_far)
    set x [expr {$omega * $rs_ohm * $far_ff * 1e-15}]
    set denominator [expr {1 + $x * $x}]
    set g_far [expr {$omega * $far_ff * 1e-15 * $x / $denominator}]
    set b_far [expr {$omega * $far_ff * 1e-15 / $denominator}]

    set g_hold [expr {$gm_p_us * 1e-6 * $cgd_p_ff / ($cint_ff + $cgg_p_ff)}]
    set c_total [expr {$near_ff + $b_far / $omega * 1e15}]
    return [list $c_total [expr {($g_far + $g_hold) * 1e6}]]
}

# The term on every node of the chain (input n1 n2 output) for stages given
# as the model's stage dicts with their loads apart, {gm cgd cgg} a side
proc ::sizer::loops::node_terms {sense loads} {
    set result [list {0.0 0.0}]
    foreach load $loads {
        lassign $load gm_p cgd_p cgg_p
        lappend result [term $sense $gm_p $cgd_p $cgg_p]
    }
    return $result
}

# BIAS RUN
# One operating point of the bias cell and a loop at each corner gives the
# OTA tail current, which the W/L ratios read 1.04 to 1.16 times low with
# the cascoded feed (1.3 to 1.5 times with the first bias cell)
proc ::sizer::loops::bias_sizes {sizes loop units} {
    if {![dict exists $sizes bias up_units]} {
        fail "the sizes have no bias cell; the bias sizing (sizer/bias.tcl) must come first"
    }
    dict set sizes loop $loop
    dict set sizes bias tail_diode_units $units
    return $sizes
}

# Title, models, temperature and supply of a deck at a corner
proc ::sizer::loops::corner_header {title corner} {
    set settings [corner_settings $corner]
    dict with settings {}
    return [list "* $title at $corner" \
        ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$passive" ".lib cornerCAP.lib cap_$passive" \
        ".temp $temp" ".param vdd=$vdd"]
}

proc ::sizer::loops::bias_deck {sizes corner gate_v} {
    set lines [list {*}[corner_header "OTA tail current" $corner] ""]
    lappend lines {*}[::sizer::netlist::loop_lines $sizes] "" {*}[::sizer::netlist::reference_lines $sizes] ""
    lappend lines "vdd vdd 0 {vdd}" "vloop loopvdd 0 {vdd}" \
        [format "ibias vdd ibias %.6gu" [dict get $sizes bias ibias_ua]] \
        "xref ibias vcm tail vdd 0 dcamp_ref" \
        [format "vgate gate 0 %.4f" $gate_v] \
        "xloop vcm vcm tail gate gate loopvdd 0 dcamp_loop"
    lappend lines ".control" "set num_threads=1" "op" "let tail_na = -i(vloop) * 0.5e9" "print tail_na" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Tail current in nA at every corner, as a dict, for the bias units of the
# run; a failed run or a missing figure fails
proc ::sizer::loops::tail_currents {folder sizes loop corners out} {
    variable bias_units
    set sizes [bias_sizes $sizes $loop $bias_units]
    set decks [lmap corner $corners {
        set gate [expr {0.5 * [dict get [corner_settings $corner] vdd]}]
        list [file join $out $corner] [bias_deck $sizes $corner $gate]
    }]
    set logs [::sizer::tables::run_decks [dict get $sizes kit] $decks 0 "the bias run"]
    set result {}
    foreach corner $corners {
        dict set result $corner [parse_tail {*}[dict get $logs [file join $out $corner]]]
    }
    return $result
}

proc ::sizer::loops::parse_tail {text path} {
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$path: [string trim $line]"
    }
    if {![regexp -line {^tail_na\s*=\s*(\S+)} $text -> value]} {
        fail "$path holds no tail_na"
    }
    finite $value "tail_na in $path"
    if {$value <= 0} {
        fail "$path gives a tail current of $value nA"
    }
    return $value
}

# OTA DEVICE RUN
# The OTA's devices are 1.5 to 8 um long, well past the tables' 1 um, where
# an 8 um NMOS reads its gate about a fifth low and its drain slope about
# twice too steep. One operating point at each corner therefore holds every
# option at every branch current of the grid: each as a diode on its branch
# current, each mirror's copy with its drain on the load gate, and the PMOS
# copy on a ladder of drain voltages, from which the one that feeds the NMOS
# diode is read.
proc ::sizer::loops::device_tag {kind units index} {
    return [string index $kind 0]${units}x$index
}

proc ::sizer::loops::option_key {entry} {
    return [format %g/%g [dict get $entry w] [dict get $entry l]]
}

proc ::sizer::loops::device_deck {corner branches gate_v vcm options} {
    variable ladder_v
    variable mirror_vsg
    set settings [corner_settings $corner]
    dict with settings {}
    set shift_v [format %.4f [expr {max(0.1, $vdd - $mirror_vsg - $vcm)}]]
    set lines [list "* OTA devices at $corner" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" \
        ".param vdd=$vdd" "" "vdd vdd 0 {vdd}" [format "vgate gate 0 %.4f" $gate_v]]
    set rungs [llength $ladder_v]
    for {set rung 0} {$rung < $rungs} {incr rung} {
        lappend lines "vrung$rung rung$rung 0 [lindex $ladder_v $rung]"
    }
    set prints {}
    dict for {units branch_na} $branches {
        foreach kind {input pmirror nmirror} {
            set index 0
            foreach entry [dict get $options $kind] {
                set tag [device_tag $kind $units $index]
                set model [dict get $entry device]
                set size [format "w=%gu l=%gu ng=1" [dict get $entry w] [dict get $entry l]]
                if {$kind eq "input"} {
                    lappend lines [format "i$tag vdd a$tag %.6gn" $branch_na] "vs$tag a$tag g$tag $shift_v" \
                        "xd$tag a$tag g$tag 0 0 $model $size"
                    lappend prints "print v(g$tag)"
                } elseif {$model eq "sg13_lv_pmos"} {
                    lappend lines [format "i$tag a$tag 0 %.6gn" $branch_na] "xd$tag a$tag a$tag vdd vdd $model $size"
                    lappend prints "print v(a$tag)"
                } else {
                    lappend lines [format "i$tag vdd a$tag %.6gn" $branch_na] "xd$tag a$tag a$tag 0 0 $model $size"
                    lappend prints "print v(a$tag)"
                }
                foreach figure {ids gm gmb cgg cgs cgd cdg cdd cdb cgsol cgdol} {
                    lappend prints "print @n.xd$tag.n$model\[$figure\]"
                }
                set copies {}
                if {$kind eq "pmirror"} {
                    lappend lines "xo$tag gate a$tag vdd vdd $model $size"
                    lappend copies xo$tag
                    for {set rung 0} {$rung < $rungs} {incr rung} {
                        lappend lines "xr${tag}r$rung rung$rung a$tag vdd vdd $model $size"
                        lappend copies xr${tag}r$rung
                    }
                } elseif {$kind eq "nmirror"} {
                    lappend lines "xo$tag gate a$tag 0 0 $model $size"
                    lappend copies xo$tag
                }
                foreach copy $copies {
                    foreach figure {ids gm cgg cgs cgsol cgdol cdg cdd cdb} {
                        lappend prints "print @n.$copy.n$model\[$figure\]"
                    }
                }
                incr index
            }
        }
    }
    lappend lines "" ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"
    return [join $lines \n]\n
}

# Every printed figure of a run's log, by name; an ngspice error or a
# figure that is not a number fails
proc ::sizer::loops::parse_devices {text path} {
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$path: [string trim $line]"
    }
    set values {}
    foreach {-> name value} [regexp -all -inline -line {^(@n\.\S+|v\(\S+\))\s*=\s*(\S+)\s*$} $text] {
        dict set values $name [finite $value "$name in $path"]
    }
    return $values
}

proc ::sizer::loops::printed {values name path} {
    if {![dict exists $values $name]} {
        fail "$path holds no $name"
    }
    return [dict get $values $name]
}

# One option at one branch current from the run's figures. Capacitances
# in fF, gm in uS, the current in nA. A diode's own node is its gate and
# drain less the gate-drain and drain-gate terms, since both sides move
# together; the kit's model gives the overlaps apart from the channel's
# terms.
proc ::sizer::loops::device_figures {values kind units index model vdd path} {
    variable ladder_v
    set tag [device_tag $kind $units $index]
    set figures {}
    foreach figure {ids gm gmb cgg cgs cgd cdg cdd cdb cgsol cgdol} {
        dict set figures $figure [printed $values "@n.xd$tag.n$model\[$figure\]" $path]
    }
    dict with figures {}
    set current [expr {abs($ids)}]
    if {$current <= 0 || $gm <= 0} {
        fail "$path: the $kind diode $tag carries no current"
    }
    set node [printed $values [expr {$kind eq "input" ? "v(g$tag)" : "v(a$tag)"}] $path]
    set result [dict create current_na [expr {$current * 1e9}] gm_us [expr {$gm * 1e6}] \
        gmb_us [expr {$gmb * 1e6}] \
        gate_ff [expr {($cgg + $cgsol + $cgdol) * 1e15}] \
        source_ff [expr {($cgs + $cgsol) * 1e15}] \
        drain_gate_ff [expr {($cdg + $cgdol) * 1e15}] overlap_ff [expr {$cgdol * 1e15}] \
        drain_ff [expr {($cdd + $cgdol + $cdb) * 1e15}] \
        node_ff [expr {($cgg + $cgsol + $cdd + $cdb - $cgd - $cdg) * 1e15}] \
        node_channel_ff [expr {($cgs - $cdg) * 1e15}] \
        vgs [expr {$model eq "sg13_lv_pmos" ? $vdd - $node : $node}]]
    if {$kind ne "input"} {
        dict set result gate [copy_figures $values xo$tag $model $current $gm $path]
    }
    if {$kind eq "pmirror"} {
        set ladder {}
        for {set rung 0} {$rung < [llength $ladder_v]} {incr rung} {
            lappend ladder [lindex $ladder_v $rung] [copy_figures $values xr${tag}r$rung $model $current $gm $path]
        }
        dict set result ladder $ladder
    }
    return $result
}

# A copy against its diode: its current and gm as ratios, and its own
# capacitances, as device_figures gives them
proc ::sizer::loops::copy_figures {values copy model current diode_gm path} {
    foreach figure {ids gm cgg cgs cgsol cgdol cdg cdd cdb} {
        set $figure [printed $values "@n.$copy.n$model\[$figure\]" $path]
    }
    return [dict create ratio [expr {abs($ids) / $current}] gm_ratio [expr {$gm / $diode_gm}] \
        gate_ff [expr {($cgg + $cgsol + $cgdol) * 1e15}] channel_ff [expr {$cgs * 1e15}] \
        drain_ff [expr {($cdd + $cgdol + $cdb) * 1e15}] \
        drain_gate_ff [expr {($cdg + $cgdol) * 1e15}] overlap_ff [expr {$cgdol * 1e15}]]
}

# The figures of every option at every branch current, as a dict of corner
# to {run N ota {tail current (as its key) to kind to option}}, N counting
# the runs; the tail of the grid's units is the corner's feed over the
# units, as judge shares it. levels gives each corner's load gate and vcm.
# The kit's device figures are looked up one instance at a time through
# every instance of the deck, so each corner runs a deck for each count of
# units.
proc ::sizer::loops::device_run {sizes corners feed levels options out} {
    variable choices
    variable device_jobs
    variable runs
    set decks {}
    foreach corner $corners {
        foreach units [dict get $choices tail_units] {
            set branches [dict create $units [expr {[dict get $feed $corner] / $units / 2.0}]]
            lappend decks [list [file join $out $corner units$units] \
                [device_deck $corner $branches {*}[dict get $levels $corner] $options]]
        }
    }
    set logs [::sizer::tables::run_decks [dict get $sizes kit] $decks $device_jobs "the OTA device run"]
    incr runs
    set result {}
    foreach corner $corners {
        set vdd [dict get [corner_settings $corner] vdd]
        dict set result $corner run $runs
        foreach units [dict get $choices tail_units] {
            lassign [dict get $logs [file join $out $corner units$units]] text path
            set values [parse_devices $text $path]
            set key [tail_key [expr {[dict get $feed $corner] / $units}]]
            foreach kind {input pmirror nmirror} {
                set index 0
                foreach entry [dict get $options $kind] {
                    dict set result $corner ota $key $kind [option_key $entry] \
                        [device_figures $values $kind $units $index [dict get $entry device] $vdd $path]
                    incr index
                }
            }
        }
    }
    return $result
}

proc ::sizer::loops::tail_key {tail_na} {
    return [format %.6g $tail_na]
}

# The grid's options of each kind
proc ::sizer::loops::grid_options {} {
    return [dict create input [options input] pmirror [options pmirror] nmirror [options nmirror]]
}

# FIGURES OF A CORNER
# Everything the search needs at a corner that does not depend on the loop:
# the stages' loads and gains, the load gate, and the device constants
proc ::sizer::loops::corner_figures {folder sizes corner} {
    set settings [devices_at $folder $corner]
    dict with settings {}
    set point [::sizer::model::bias $folder $sizes $table $vdd]
    set wide_n [table $folder sg13_lv_nmos $table $::sizer::tables::wide_width]
    set wide_p [table $folder sg13_lv_pmos $table $::sizer::tables::wide_width]

    set stages {}
    foreach stage [dict get $sizes stages] {
        set devices [dict get $stage devices]
        set input_entry [dict get $devices input]
        set load_entry [dict get $devices load]
        set input [::sizer::model::parts $nmos $wide_n [dict get $input_entry l] \
            [::sizer::model::table_fingers $input_entry] [dict get $point vov_n] [dict get $point vcm]]
        set load [::sizer::model::parts $pmos $wide_p [dict get $load_entry l] \
            [::sizer::model::table_fingers $load_entry] [dict get $point vov_p] [dict get $point vds_p]]
        set figures {}
        foreach {name parts width} [list gm_n $input [dict get $input_entry w] gm_p $load [dict get $load_entry w]] {
            lassign [dict get $parts [string range $name 0 1]] per_um share
            dict set figures $name [expr {$per_um * $width + 2 * $share}]
        }
        foreach figure {gds cgd cgg} {
            lassign [dict get $load $figure] per_um share
            dict set figures ${figure}_p [expr {$per_um * [dict get $load_entry w] + 2 * $share}]
        }
        lassign [dict get $input gds] per_um share
        dict set figures gds [expr {[dict get $figures gds_p] + $per_um * [dict get $input_entry w] + 2 * $share}]
        lappend stages $figures
    }

    # The replica's gm, which holds vcm
    if {![dict exists $sizes replica units]} {
        fail "the sizes have no replica units"
    }
    set unit [dict get $sizes unit input]
    set parts [::sizer::model::parts $nmos $wide_n [dict get $unit l] [::sizer::model::table_fingers $unit] \
        [dict get $point vov_n] [dict get $point vcm]]
    set replica_us [expr {[dict get $sizes replica units] * [lindex [dict get $parts gm] 0] * [dict get $unit w]}]

    return [dict create corner $corner vdd $vdd temp $temp process $process passive $passive vt $vt \
        slope $slope nmos $nmos pmos $pmos cox_n [oxide_ff_um2 sg13_lv_nmos $process] \
        cox_p [oxide_ff_um2 sg13_lv_pmos $process] edges_n [edges $nmos] edges_p [edges $pmos] \
        load_gate [dict get $point load_gate] vcm [dict get $point vcm] stages $stages replica_us $replica_us]
}

# ONE LOOP AT ONE CORNER
# Phase margin and crossing of the worst stage, gain at 10 kHz of the
# chain, offset sigma and systematic error of one OTA, the common-mode
# return round the chain, output range and start-up
proc ::sizer::loops::analyse {figures loop tail_na} {
    variable low_frequency
    dict with figures {}
    set two_pi [expr {2 * acos(-1)}]
    set branch [expr {$tail_na / 2.0}]
    set pmirror [dict get $loop pmirror]
    set nmirror [dict get $loop nmirror]
    set gm_id_pmirror [gm_id $pmos $branch [dict get $pmirror w] [dict get $pmirror l] $slope $vt]
    set gm_id_nmirror [gm_id $nmos $branch [dict get $nmirror w] [dict get $nmirror l] $slope $vt]
    set cint [::sizer::model::mim_ff [dict get $loop cint] $corner]

    # OTA and sense pole
    lassign [ota_of $figures $loop $tail_na] devices balance paths offset
    set gm_ota [expr {[dict get $paths pair_us] * ([dict get $paths up gain] + [dict get $paths down gain])}]
    set sense [dict get $loop sense]
    set rs [rhigh_ohm $sense $passive $temp]
    set f_sense [expr {1.0 / ($two_pi * $rs * [sense_ff [dict get $devices input] $sense] * 1e-15)}]

    # Each stage's load gate holds Cint, the load's gate with its Cgd lifted
    # by the stage's gain, and the OTA's two drains
    set margin 1e9
    set ugf_worst 0.0
    set gain_10k_db 0.0
    set crossings {}
    set chain {}
    foreach stage $stages {
        set stage_gain [expr {[dict get $stage gm_p] / [dict get $stage gds]}]
        set c_gate [expr {$cint + [dict get $stage cgg_p] + $stage_gain * [dict get $stage cgd_p] \
            + [dict get $paths drive_ff]}]
        set key [list $stage_gain $c_gate]
        if {![dict exists $crossings $key]} {
            dict set crossings $key [crossing $paths $f_sense $stage_gain $c_gate]
        }
        lassign [dict get $crossings $key] ugf lag
        set margin [expr {min($margin, 90.0 - $lag * 180 / acos(-1))}]
        set ugf_worst [expr {max($ugf_worst, $ugf)}]
        lappend chain [list [expr {[dict get $stage gm_n] / [dict get $stage gds]}] $stage_gain $c_gate]
        set f_ota [expr {$gm_ota * 1e-6 / ($two_pi * $c_gate * 1e-15)}]
        set gain_10k_db [expr {$gain_10k_db + 20 * log10(([dict get $stage gm_n] / [dict get $stage gm_p]) \
            * ($low_frequency / $f_ota))}]
    }

    lassign [cm_return $paths [dict get $devices input] $f_sense $chain $replica_us $ugf_worst] \
        return_margin return_hz

    # Output range: the drive node must reach the load gate from both rails
    set low [expr {$load_gate - [vdsat $gm_id_nmirror $vt]}]
    set high [expr {$vdd - $load_gate - [vdsat $gm_id_pmirror $vt]}]

    # Start-up: each stage's gate slews from vdd to its bias on the tail
    # current, one stage after the other, then settles in five time constants
    set slew_us [expr {[llength $stages] * $cint * 1e-15 * ($vdd - $load_gate) / ($tail_na * 1e-9) * 1e6}]
    set startup [expr {$slew_us + 5e6 / ($two_pi * $ugf_worst)}]

    return [dict create gm_ota_us $gm_ota cint_ff $cint \
        f_up_mhz [expr {[lindex [dict get $paths up poles] 0] / 1e6}] \
        f_copy_mhz [expr {[lindex [dict get $paths down poles] 1] / 1e6}] \
        f_sense_mhz [expr {$f_sense / 1e6}] rs_kohm [expr {$rs / 1e3}] \
        margin_deg $margin ugf_khz [expr {$ugf_worst / 1e3}] gain_10k_db $gain_10k_db \
        offset_mv $offset cm_mv [dict get $balance cm_mv] \
        return_margin $return_margin return_khz [expr {$return_hz / 1e3}] \
        range_v [expr {min($low, $high)}] startup_us $startup]
}

# Offset sigma of one OTA: every pair weighted by its gm/Id against the
# input's. A long device's current goes as 1 / L, which sets its length term.
proc ::sizer::loops::offset_mv {figures loop tail_na} {
    dict with figures {}
    set branch [expr {$tail_na / 2.0}]
    set kit [mismatch ihp-sg13g2]
    set weights {}
    foreach {kind table} [list input $nmos pmirror $pmos nmirror $nmos] {
        set entry [dict get $loop $kind]
        dict set weights $kind [gm_id $table $branch [dict get $entry w] [dict get $entry l] $slope $vt]
    }
    set offset_sq 0.0
    foreach {kind device copies} {input sg13_lv_nmos 1 pmirror sg13_lv_pmos 2 nmirror sg13_lv_nmos 1} {
        set entry [dict get $loop $kind]
        set length [dict get $entry l]
        set parts [::sizer::spread::parts [dict get $kit $device] [dict get $weights $kind] [expr {1.0 / $length}] \
            [dict get $entry w] $length 1]
        set pair_mv [expr {sqrt(2) * [::sizer::spread::quadrature [dict values $parts]] \
            / [dict get $weights input] * 1e3}]
        set offset_sq [expr {$offset_sq + $copies * $pair_mv * $pair_mv}]
    }
    return [expr {sqrt($offset_sq)}]
}

# The loop's OTA at a corner as {devices balance paths offset}. The search
# judges one OTA with every Rs and Cint in turn, so the last one of each
# corner is kept, with the device run it came from.
proc ::sizer::loops::ota_of {figures loop tail_na} {
    variable ota_last
    set corner [dict get $figures corner]
    set key [list [dict get $figures run] [tail_key $tail_na] [option_key [dict get $loop input]] \
        [option_key [dict get $loop pmirror]] [option_key [dict get $loop nmirror]]]
    if {[info exists ota_last] && [dict exists $ota_last $corner] \
            && [lindex [dict get $ota_last $corner] 0] eq $key} {
        return [lindex [dict get $ota_last $corner] 1]
    }
    set devices [ota_devices $figures $loop $tail_na]
    set balance [balance $devices]
    set ota [list $devices $balance \
        [ota_paths $devices $balance [expr {[dict get $figures slope] * [dict get $figures vt]}]] \
        [offset_mv $figures $loop $tail_na]]
    dict set ota_last $corner [list $key $ota]
    return $ota
}

# The loop's devices from the device run at its tail current
proc ::sizer::loops::ota_devices {figures loop tail_na} {
    set key [tail_key $tail_na]
    set corner [dict get $figures corner]
    if {![dict exists $figures ota $key]} {
        fail "the OTA device run at $corner has no tail of $key nA"
    }
    set result {}
    foreach kind {input pmirror nmirror} {
        set name [option_key [dict get $loop $kind]]
        if {![dict exists $figures ota $key $kind $name]} {
            fail "the OTA device run at $corner has no $kind of $name um"
        }
        dict set result $kind [dict get $figures ota $key $kind $name]
    }
    return $result
}

# SYSTEMATIC ERROR
# With both inputs at vcm the PMOS copy onto the drive node carries 'up'
# times its diode's current and the NMOS copy 'down' times, each from its
# drain's distance to its diode's: the NMOS copy's drain sits on the load
# gate, far above the NMOS diode, and the PMOS copy that feeds that diode
# sits at the diode's voltage. The loop moves the sense input until the two
# copies match, which in weak inversion takes ln(down / up) over the input
# pair's gm/Id, and leaves the sense side with the share (down - up) /
# (down + up) more of the tail than half.
proc ::sizer::loops::balance {devices} {
    set input [dict get $devices input]
    set up [dict get $devices pmirror gate ratio]
    set feed [dict get [ladder_at [dict get $devices pmirror] [dict get $devices nmirror vgs]] ratio]
    set down [expr {$feed * [dict get $devices nmirror gate ratio]}]
    set gm_id [expr {[dict get $input gm_us] / [dict get $input current_na] * 1e3}]
    return [dict create up $up feed $feed down $down share [expr {($down - $up) / ($down + $up)}] \
        cm_mv [expr {log($down / $up) / $gm_id * 1e3}]]
}

# The PMOS copy with its drain at a node voltage, read off the ladder:
# the current ratio linear in its logarithm, the rest linear; a voltage
# off the ladder fails
proc ::sizer::loops::ladder_at {pmirror level} {
    set ladder [dict get $pmirror ladder]
    set levels [dict keys $ladder]
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        fail [format "the NMOS diode's %.3f V lies off the PMOS copy's ladder (%s to %s V)" \
            $level [lindex $levels 0] [lindex $levels end]]
    }
    foreach {low low_copy} $ladder {high high_copy} [lrange $ladder 2 end] {
        if {$high eq "" || $level <= $high} {
            break
        }
    }
    set weight [expr {($level - $low) / ($high - $low)}]
    set result {}
    dict for {figure value} $low_copy {
        set other [dict get $high_copy $figure]
        if {$figure eq "ratio"} {
            dict set result $figure [expr {exp((1 - $weight) * log($value) + $weight * log($other))}]
        } else {
            dict set result $figure [expr {(1 - $weight) * $value + $weight * $other}]
        }
    }
    return $result
}

# OTA TRANSCONDUCTANCE
# Two paths: the sense device through the up mirror, and the vcm device
# through the down mirror and the NMOS mirror. Each input device carries
# its share of the tail. Both input devices reach the drive node through
# the same series gm, the pair's, whatever the share. Each node's pole is
# its diode's gm over the node: the diode's own node, the copy's gate and
# the drain that feeds it. Every device on a path also has a right-half-plane
# zero at gm / Cdg, from the share of its channel charge that its drain
# takes when the gate moves; the 8 um NMOS copy's is near 25 MHz at ff_cold.
# Frequencies in Hz; n_vt is the slope factor times kT/q.
proc ::sizer::loops::ota_paths {devices balance n_vt} {
    set two_pi [expr {2 * acos(-1)}]
    set input [dict get $devices input]
    set pmirror [dict get $devices pmirror]
    set nmirror [dict get $devices nmirror]
    set up_copy [dict get $pmirror gate]
    set down_copy [ladder_at $pmirror [dict get $nmirror vgs]]
    set n_copy [dict get $nmirror gate]
    dict with balance {}
    set up_side [expr {1 + $share}]
    set down_side [expr {1 - $share}]
    set copy_side [expr {$down_side * $feed}]

    # Nodes
    set gm_sense [moved_gm $input $up_side $n_vt]
    set gm_vcm [moved_gm $input $down_side $n_vt]
    set gm_up [moved_gm $pmirror $up_side $n_vt]
    set gm_down [moved_gm $pmirror $down_side $n_vt]
    set gm_copy [moved_gm $nmirror $copy_side $n_vt]
    set p_inversion [inversion $pmirror $n_vt]
    set n_inversion [inversion $nmirror $n_vt]
    set c_up [expr {[moved_ff $pmirror node_ff node_channel_ff $up_side $p_inversion] \
        + [moved_ff $up_copy gate_ff channel_ff $up_side $p_inversion] + [dict get $input drain_ff]}]
    set c_down [expr {[moved_ff $pmirror node_ff node_channel_ff $down_side $p_inversion] \
        + [moved_ff $down_copy gate_ff channel_ff $down_side $p_inversion] + [dict get $input drain_ff]}]
    set c_copy [expr {[moved_ff $nmirror node_ff node_channel_ff $copy_side $n_inversion] \
        + [moved_ff $n_copy gate_ff channel_ff $copy_side $n_inversion] + [dict get $down_copy drain_ff]}]

    # Paths
    set up_gain [dict get $up_copy gm_ratio]
    set down_gain [expr {[dict get $down_copy gm_ratio] * [dict get $n_copy gm_ratio]}]
    set hz [expr {1e9 / $two_pi}]
    return [dict create pair_us [expr {$gm_sense * $gm_vcm / ($gm_sense + $gm_vcm)}] \
        up [dict create gain $up_gain poles [list [expr {$gm_up / $c_up * $hz}]] \
            zeros [list [zero_hz $input $gm_sense $up_side] \
                [zero_hz $up_copy [expr {$gm_up * $up_gain}] $up_side]]] \
        down [dict create gain $down_gain \
            poles [list [expr {$gm_down / $c_down * $hz}] [expr {$gm_copy / $c_copy * $hz}]] \
            zeros [list [zero_hz $input $gm_vcm $down_side] \
                [zero_hz $down_copy [expr {$gm_down * [dict get $down_copy gm_ratio]}] $down_side] \
                [zero_hz $n_copy [expr {$gm_copy * [dict get $n_copy gm_ratio]}] $copy_side]]] \
        drive_ff [expr {[dict get $up_copy drain_ff] + [dict get $n_copy drain_ff]}]]
}

# A capacitance of a device at 'ratio' times its current in the device run:
# its channel share goes with the current in weak inversion and stays in
# strong, so it is raised to 2a - 1, with a the exponent of moved_gm at the
# device's inversion (see inversion)
proc ::sizer::loops::moved_ff {device total channel ratio inversion} {
    set exponent [expr {2.0 / (2 - $inversion) - 1}]
    return [expr {[dict get $device $total] + [dict get $device $channel] * (pow($ratio, $exponent) - 1)}]
}

# gm/Id of a diode of the device run over its weak-inversion figure
proc ::sizer::loops::inversion {device n_vt} {
    return [expr {min(1.0, [dict get $device gm_us] / [dict get $device current_na] * 1e3 * $n_vt)}]
}

# Zero of a device carrying 'ratio' times its current in the device run,
# with gm_us: the channel's share of Cdg goes with the current, the overlap
# does not
proc ::sizer::loops::zero_hz {device gm_us ratio} {
    set overlap [dict get $device overlap_ff]
    set cdg [expr {$overlap + ([dict get $device drain_gate_ff] - $overlap) * $ratio}]
    return [expr {$gm_us / $cdg * 1e9 / (2 * acos(-1))}]
}

# A device's gm at 'ratio' times the current of the device run. The
# exponent is 1 in weak inversion and falls towards 1/2 in strong; with
# gm/Id at g times its weak-inversion figure it is 1 / (2 - g).
proc ::sizer::loops::moved_gm {device ratio n_vt} {
    return [expr {[dict get $device gm_us] * pow($ratio, 1.0 / (2 - [inversion $device $n_vt]))}]
}

# The OTA's transconductance at f, as {magnitude in uS, lag in radians}
proc ::sizer::loops::ota_at {paths frequency} {
    set up [dict get $paths up]
    set down [dict get $paths down]
    lassign [dict get $up poles] up_pole
    lassign [dict get $up zeros] sense_zero up_zero
    lassign [dict get $down poles] down_pole copy_pole
    lassign [dict get $down zeros] vcm_zero down_zero copy_zero
    set f $frequency
    set up_magnitude [expr {[dict get $up gain] * hypot(1, $f / $sense_zero) * hypot(1, $f / $up_zero) \
        / hypot(1, $f / $up_pole)}]
    set up_lag [expr {atan($f / $up_pole) + atan($f / $sense_zero) + atan($f / $up_zero)}]
    set down_magnitude [expr {[dict get $down gain] * hypot(1, $f / $vcm_zero) * hypot(1, $f / $down_zero) \
        * hypot(1, $f / $copy_zero) / (hypot(1, $f / $down_pole) * hypot(1, $f / $copy_pole))}]
    set down_lag [expr {atan($f / $down_pole) + atan($f / $copy_pole) + atan($f / $vcm_zero) \
        + atan($f / $down_zero) + atan($f / $copy_zero)}]
    set real [expr {$up_magnitude * cos($up_lag) + $down_magnitude * cos($down_lag)}]
    set imaginary [expr {$up_magnitude * sin($up_lag) + $down_magnitude * sin($down_lag)}]
    return [list [expr {[dict get $paths pair_us] * hypot($real, $imaginary)}] [expr {atan2($imaginary, $real)}]]
}

# Crossing of a stage's loop, where gain Gm(f) S(f) / (2 pi f C) falls to
# one, with S the sense pole. It lies near the integrator's crossing and is
# found by secant steps in the logarithm of f; should they stray, it is
# bracketed by halving and doubling from there and found by false
# position. Returns {crossing in Hz, lag past 90 degrees in radians}.
proc ::sizer::loops::crossing {paths f_sense gain c_gate} {
    set scale [expr {$gain * 1e-6 / (2 * acos(-1) * $c_gate * 1e-15)}]
    set start [expr {log($scale * [lindex [ota_at $paths 0.0] 0])}]
    set previous $start
    set previous_excess [loop_excess $paths $f_sense $scale $previous]
    set level [expr {$previous + $previous_excess}]
    for {set step 0} {$step < 12} {incr step} {
        set excess [loop_excess $paths $f_sense $scale $level]
        if {abs($excess) < 1e-7} {
            return [lag_at $paths $f_sense $level]
        }
        if {$excess == $previous_excess} {
            break
        }
        set next [expr {$level - $excess * ($level - $previous) / ($excess - $previous_excess)}]
        if {abs($next - $start) > 3} {
            break
        }
        set previous $level
        set previous_excess $excess
        set level $next
    }
    return [lag_at $paths $f_sense [bracketed $paths $f_sense $scale $start]]
}

proc ::sizer::loops::lag_at {paths f_sense level} {
    set frequency [expr {exp($level)}]
    return [list $frequency [expr {[lindex [ota_at $paths $frequency] 1] + atan($frequency / $f_sense)}]]
}

proc ::sizer::loops::bracketed {paths f_sense scale start} {
    set low [expr {$start - log(2)}]
    set low_excess [loop_excess $paths $f_sense $scale $low]
    for {set step 0} {$low_excess <= 0 && $step < 20} {incr step} {
        set low [expr {$low - log(2)}]
        set low_excess [loop_excess $paths $f_sense $scale $low]
    }
    set high [expr {$start + log(2)}]
    set high_excess [loop_excess $paths $f_sense $scale $high]
    for {set step 0} {$high_excess >= 0 && $step < 20} {incr step} {
        set high [expr {$high + log(2)}]
        set high_excess [loop_excess $paths $f_sense $scale $high]
    }
    if {$low_excess <= 0 || $high_excess >= 0} {
        fail [format "the loop's crossing is not bracketed near %.4g Hz" [expr {exp($start)}]]
    }
    set side 0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low * $high_excess - $high * $low_excess) / ($high_excess - $low_excess)}]
        set excess [loop_excess $paths $f_sense $scale $middle]
        if {abs($excess) < 1e-9 || $high - $low < 1e-9} {
            return $middle
        }
        if {$excess > 0} {
            set low $middle
            set low_excess $excess
            if {$side == 1} {
                set high_excess [expr {$high_excess / 2}]
            }
            set side 1
        } else {
            set high $middle
            set high_excess $excess
            if {$side == -1} {
                set low_excess [expr {$low_excess / 2}]
            }
            set side -1
        }
    }
    fail [format "the loop's crossing did not settle near %.4g Hz" [expr {exp($start)}]]
}

# Logarithm of the loop's magnitude at f = exp(level)
proc ::sizer::loops::loop_excess {paths f_sense scale level} {
    set frequency [expr {exp($level)}]
    set ratio [expr {$frequency / $f_sense}]
    return [expr {log($scale * [lindex [ota_at $paths $frequency] 0] / sqrt(1 + $ratio * $ratio)) - $level}]
}

# COMMON-MODE RETURN
# A driver whose common mode follows vcm closes a loop round the chain.
# vcm moves the first stage's inputs, and each stage passes its input's
# common mode on with -A_S times its loop's sensitivity 1 / (1 + T) while
# its output follows vcm by T / (1 + T). Each output returns to vcm through
# both of its OTAs: the sensing gate moves the pair's common node, which
# drives the vcm gate through its gate-source capacitance. vcm is held by
# the replica's gm alone; the decoupling MIM is left out, which only lowers
# vcm's impedance there. G is the return at vcm for a unit at the drivers'
# reference, and the chain keeps the least |1 - G| from 0.3 to 6 times the
# loops' crossing as its margin. G is turned by up to return_turn either
# way first, the model's phase error against a second simulation near the
# worst frequency. chain holds {A_S A_L C_gate} of each stage. Returns
# {margin, frequency in Hz}.
proc ::sizer::loops::cm_return {paths input f_sense chain replica_us crossing} {
    variable return_turn
    set pi [expr {acos(-1)}]
    set gm [expr {[dict get $input gm_us] * 1e-6}]
    set gmb [expr {[dict get $input gmb_us] * 1e-6}]
    set cgs [expr {[dict get $input source_ff] * 1e-15}]
    set rest [expr {([dict get $input gate_ff] - [dict get $input source_ff]) * 1e-15}]
    set turn [expr {$return_turn * $pi / 180}]
    set least 1e9
    set where 0.0
    for {set point 0} {$point <= 20} {incr point} {
        set f [expr {0.3 * $crossing * pow(20.0, $point / 20.0)}]
        set w [expr {2 * $pi * $f}]
        lassign [ota_at $paths $f] magnitude lag
        set ratio [expr {$f / $f_sense}]

        # Common node over each gate, through the sense pole: follow times sense
        set d_re [expr {2 * ($gm + $gmb)}]
        set d_im [expr {2 * $w * $cgs}]
        set scale [expr {$d_re * $d_re + $d_im * $d_im}]
        set follow_re [expr {($gm * $d_re + $w * $cgs * $d_im) / $scale}]
        set follow_im [expr {($w * $cgs * $d_re - $gm * $d_im) / $scale}]
        set sense_re [expr {1.0 / (1 + $ratio * $ratio)}]
        set sense_im [expr {-$ratio / (1 + $ratio * $ratio)}]
        set coupling [expr {2 * $w * $cgs}]
        set through_re [expr {-$coupling * ($follow_re * $sense_im + $follow_im * $sense_re)}]
        set through_im [expr {$coupling * ($follow_re * $sense_re - $follow_im * $sense_im)}]

        # Chain from the reference (a) and from vcm (b), the return and vcm's own admittance
        set a_re 1.0
        set a_im 0.0
        set b_re 0.0
        set b_im 0.0
        set returned_re 0.0
        set returned_im 0.0
        set held_re [expr {$replica_us * 1e-6}]
        set held_im 0.0
        foreach stage $chain {
            lassign $stage gain_signal gain_loop c_gate
            set loop_gain [expr {$gain_loop * $magnitude * 1e-6 / ($w * $c_gate * 1e-15) / hypot(1, $ratio)}]
            set phase [expr {-($pi / 2 + $lag + atan($ratio))}]
            set t_re [expr {$loop_gain * cos($phase)}]
            set t_im [expr {$loop_gain * sin($phase)}]
            set scale [expr {(1 + $t_re) * (1 + $t_re) + $t_im * $t_im}]
            set s_re [expr {(1 + $t_re) / $scale}]
            set s_im [expr {-$t_im / $scale}]
            set p_re [expr {-$gain_signal * $s_re}]
            set p_im [expr {-$gain_signal * $s_im}]
            set next_re [expr {$p_re * $a_re - $p_im * $a_im}]
            set a_im [expr {$p_re * $a_im + $p_im * $a_re}]
            set a_re $next_re
            set next_re [expr {$p_re * $b_re - $p_im * $b_im + $t_re * $s_re - $t_im * $s_im}]
            set b_im [expr {$p_re * $b_im + $p_im * $b_re + $t_re * $s_im + $t_im * $s_re}]
            set b_re $next_re
            set returned_re [expr {$returned_re + $through_re * $a_re - $through_im * $a_im}]
            set returned_im [expr {$returned_im + $through_re * $a_im + $through_im * $a_re}]
            set held_re [expr {$held_re + $coupling * $follow_im - ($through_re * $b_re - $through_im * $b_im)}]
            set held_im [expr {$held_im + $coupling * (1 - $follow_re) + 2 * $w * $rest \
                - ($through_re * $b_im + $through_im * $b_re)}]
        }
        set scale [expr {$held_re * $held_re + $held_im * $held_im}]
        set real [expr {($returned_re * $held_re + $returned_im * $held_im) / $scale}]
        set imaginary [expr {($returned_im * $held_re - $returned_re * $held_im) / $scale}]
        foreach angle [list [expr {-$turn}] 0.0 $turn] {
            set distance [expr {hypot(1 - ($real * cos($angle) - $imaginary * sin($angle)), \
                $real * sin($angle) + $imaginary * cos($angle))}]
            if {$distance < $least} {
                set least $distance
                set where $f
            }
        }
    }
    return [list $least $where]
}

# The sensing gate behind Rs, with half of Rs's body. The pair's common
# node follows the sense input by about gm / (2 (gm + gmb)), and that share
# of the gate-source capacitance is not charged.
proc ::sizer::loops::sense_ff {input sense} {
    set gm [dict get $input gm_us]
    set follow [expr {$gm / (2 * ($gm + [dict get $input gmb_us]))}]
    return [expr {[dict get $input gate_ff] - $follow * [dict get $input source_ff] + [rhigh_end_ff $sense]}]
}

# The kit's mismatch figures, read once
proc ::sizer::loops::mismatch {kit} {
    variable mismatch_cache
    if {![info exists mismatch_cache] || ![dict exists $mismatch_cache $kit]} {
        dict set mismatch_cache $kit [::sizer::spread::coefficients $kit]
    }
    return [dict get $mismatch_cache $kit]
}

# LOSS
# The chain on the schematic with and without the loops' term, from the
# bare chain of the model at a corner
proc ::sizer::loops::loss_db {folder bare corner loop} {
    set chain [dict get $bare chain]
    set terms [node_terms [sense_parts $loop $corner $folder] [dict get $chain loads]]
    set grounded {}
    set conductance {}
    foreach total [dict get $chain grounded] term $terms {
        lassign $term term_ff term_us
        lappend grounded [expr {$total + $term_ff}]
        lappend conductance $term_us
    }
    set loaded [::sizer::model::solve [dict get $chain stages] $grounded $conductance]
    return [expr {[dict get $bare gain_db] - [dict get $loaded gain_db]}]
}

# CONSTRAINTS
# Margin of every constraint at one corner, positive when met
proc ::sizer::loops::margins {figures loss} {
    variable limits
    dict with limits {}
    return [dict create \
        offset [expr {$offset_mv - [dict get $figures offset_mv]}] \
        phase_margin [expr {[dict get $figures margin_deg] - $margin_deg}] \
        gain_10k [expr {$gain_10k_db - [dict get $figures gain_10k_db]}] \
        loss [expr {$loss_db - $loss}] \
        startup [expr {$startup_us - [dict get $figures startup_us]}] \
        output_range [expr {[dict get $figures range_v] - $range_v}] \
        common_mode [expr {$cm_mv - abs([dict get $figures cm_mv])}] \
        cm_return [expr {[dict get $figures return_margin] - $return}]]
}

proc ::sizer::loops::units_of {name} {
    return [dict get {offset mV phase_margin deg gain_10k dB loss dB startup us output_range V common_mode mV
        cm_return {}} $name]
}

# Least margin of each constraint over the corners, as a dict of
# name to {margin corner}
proc ::sizer::loops::least {by_corner} {
    set result {}
    dict for {corner margins} $by_corner {
        dict for {name value} $margins {
            finite $value "the $name margin at $corner"
            if {![dict exists $result $name] || $value < [lindex [dict get $result $name] 0]} {
                dict set result $name [list $value $corner]
            }
        }
    }
    return $result
}

# The failed constraint with the least margin, or nothing
proc ::sizer::loops::binding {least} {
    set worst {}
    dict for {name entry} $least {
        lassign $entry value corner
        if {$value < 0 && ($worst eq "" || $value < [lindex $worst 1])} {
            set worst [list $name $value $corner]
        }
    }
    return $worst
}

# A loop judged at every corner, as {least binding by_corner}
proc ::sizer::loops::judge {context loop units} {
    set by_corner {}
    dict for {corner figures} [dict get $context figures] {
        set tail [expr {[dict get $context feed $corner] / $units}]
        set analysis [analyse $figures $loop $tail]
        set loss [cached_loss $context $corner $loop]
        dict set by_corner $corner [margins $analysis $loss]
    }
    set least [least $by_corner]
    return [list $least [binding $least] $by_corner]
}

proc ::sizer::loops::cached_loss {context corner loop} {
    variable loss_cache
    set key [list [dict get $context key] $corner [dict get $loop sense] [dict get $loop cint] [dict get $loop input]]
    if {![info exists loss_cache] || ![dict exists $loss_cache $key]} {
        dict set loss_cache $key [loss_db [dict get $context folder] [dict get $context bare $corner] $corner $loop]
    }
    return [dict get $loss_cache $key]
}

# AREA
# One loop: Cint, Rs, the input pair, four PMOS and two NMOS mirror devices
# and the tail
proc ::sizer::loops::area_um2 {loop} {
    set area 0.0
    foreach {role copies} {cint 1 sense 1 input 2 pmirror 4 nmirror 2 tail 1} {
        set entry [dict get $loop $role]
        set area [expr {$area + $copies * [dict get $entry w] * [dict get $entry l]}]
    }
    return $area
}

# SEARCH
proc ::sizer::loops::device {kind w l} {
    set device [dict get {input sg13_lv_nmos pmirror sg13_lv_pmos nmirror sg13_lv_nmos} $kind]
    return [dict create device $device w $w l $l fingers 1]
}

proc ::sizer::loops::options {kind} {
    variable choices
    set result {}
    foreach w [dict get $choices $kind w] {
        foreach l [dict get $choices $kind l] {
            lappend result [device $kind $w $l]
        }
    }
    return [lsort -command [list ::sizer::loops::by_area] $result]
}

proc ::sizer::loops::by_area {left right} {
    set a [expr {[dict get $left w] * [dict get $left l]}]
    set b [expr {[dict get $right w] * [dict get $right l]}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

proc ::sizer::loops::assemble {input pmirror nmirror sense_l side} {
    variable tail
    variable choices
    return [dict create sense [dict create device rhigh w [dict get $choices sense w] l $sense_l] \
        input $input pmirror $pmirror nmirror $nmirror tail $tail cint [cint_entry $side]]
}

# Least Cint side whose phase margin and loss hold at every corner, with
# the loop judged there; Cint only helps both. Returns {} when the largest
# plate does not hold them.
proc ::sizer::loops::least_cint {context input pmirror nmirror sense_l units} {
    variable choices
    lassign [dict get $choices cint_side] low high
    set plate [assemble $input $pmirror $nmirror $sense_l $high]
    set verdict [judge $context $plate $units]
    if {![holds [lindex $verdict 0] {phase_margin loss}]} {
        return {}
    }
    set best [list $high $verdict]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set verdict [judge $context [assemble $input $pmirror $nmirror $sense_l $middle] $units]
        if {[holds [lindex $verdict 0] {phase_margin loss}]} {
            set high $middle
            set best [list $middle $verdict]
        } else {
            set low $middle
        }
    }
    return $best
}

proc ::sizer::loops::holds {least names} {
    foreach name $names {
        if {[lindex [dict get $least $name] 0] < 0} {
            return 0
        }
    }
    return 1
}

# Context of a search: the stage design, the tables, each corner's figures
# with the OTA device run (into out, for the grid's options unless others
# are given), and the feed current of the bias run at each corner
proc ::sizer::loops::context {folder sizes corners feed out {options {}}} {
    set figures {}
    set bare {}
    set levels {}
    foreach corner $corners {
        dict set figures $corner [corner_figures $folder $sizes $corner]
        dict set bare $corner [::sizer::model::evaluate $folder $sizes $corner]
        dict set levels $corner [list [dict get $figures $corner load_gate] [dict get $figures $corner vcm]]
    }
    if {$options eq ""} {
        set options [grid_options]
    }
    set devices [device_run $sizes $corners $feed $levels $options $out]
    foreach corner $corners {
        dict set figures $corner [dict merge [dict get $figures $corner] [dict get $devices $corner]]
    }
    return [dict create folder $folder sizes $sizes figures $figures feed $feed bare $bare \
        key [list $folder [dict get $sizes density_ua_um] [dict get $sizes stages]]]
}

# Smallest loop that meets every constraint at every corner. The offset
# and the systematic error are judged first, since they need no Cint, then
# the least Cint that holds the phase margin and the loss, and last the
# gain at 10 kHz, the output range, the start-up and the common-mode
# return. Returns {best count closest}, closest being the least
# systematic error of the loops whose offset holds, as {error corner loop
# units}.
proc ::sizer::loops::search {context} {
    variable choices
    set best {}
    set count 0
    set closest {}
    foreach input [options input] {
        foreach pmirror [options pmirror] {
            foreach nmirror [options nmirror] {
                foreach units [dict get $choices tail_units] {
                    set probe [assemble $input $pmirror $nmirror [lindex [dict get $choices sense l] 0] 20]
                    lassign [precheck $context $probe $units] offset_ok error_mv error_corner
                    if {!$offset_ok} continue
                    if {$closest eq "" || $error_mv < [lindex $closest 0]} {
                        set closest [list $error_mv $error_corner $probe $units]
                    }
                    if {$error_mv > [dict get $::sizer::loops::limits cm_mv]} continue
                    foreach sense_l [dict get $choices sense l] {
                        incr count
                        set found [least_cint $context $input $pmirror $nmirror $sense_l $units]
                        if {$found eq ""} continue
                        lassign $found side verdict
                        if {[lindex $verdict 1] ne ""} continue
                        set loop [assemble $input $pmirror $nmirror $sense_l $side]
                        set candidate [dict create loop $loop units $units area [area_um2 $loop] verdict $verdict]
                        set best [smaller $best $candidate]
                    }
                }
            }
        }
    }
    return [list $best $count $closest]
}

# The two constraints that neither Cint nor Rs moves: whether the offset
# holds at every corner, and the largest systematic error with its corner
proc ::sizer::loops::precheck {context loop units} {
    set worst 0.0
    set where {}
    dict for {corner figures} [dict get $context figures] {
        set tail [expr {[dict get $context feed $corner] / $units}]
        if {[offset_mv $figures $loop $tail] > [dict get $::sizer::loops::limits offset_mv]} {
            return [list 0 {} {}]
        }
        set error_mv [expr {abs([dict get [balance [ota_devices $figures $loop $tail]] cm_mv])}]
        if {$where eq "" || $error_mv > $worst} {
            set worst $error_mv
            set where $corner
        }
    }
    return [list 1 $worst $where]
}

# The smaller loop, and on equal area the one with more least margin of loss
proc ::sizer::loops::smaller {best candidate} {
    if {$best eq ""} {
        return $candidate
    }
    set a [dict get $best area]
    set b [dict get $candidate area]
    if {abs($a - $b) > 1e-9} {
        return [expr {$b < $a ? $candidate : $best}]
    }
    set loss_a [lindex [dict get [lindex [dict get $best verdict] 0] loss] 0]
    set loss_b [lindex [dict get [lindex [dict get $candidate verdict] 0] loss] 0]
    return [expr {$loss_b > $loss_a ? $candidate : $best}]
}

# What stops each choice from going one step smaller (or, for the tail
# units, to less current), with the others held
proc ::sizer::loops::bounds {context chosen} {
    variable choices
    set loop [dict get $chosen loop]
    set units [dict get $chosen units]
    set result {}
    foreach kind {input pmirror nmirror} {
        set list [options $kind]
        set index [lsearch -exact $list [dict get $loop $kind]]
        set reason "the smallest of the grid"
        for {set step [expr {$index - 1}]} {$step >= 0} {incr step -1} {
            set other [lindex $list $step]
            set verdict [judge $context [dict replace $loop $kind $other] $units]
            set reason [describe $verdict "[dict get $other w]/[dict get $other l] um"]
            break
        }
        dict set result $kind $reason
    }
    set list [dict get $choices tail_units]
    set index [lsearch -exact $list $units]
    if {$index == [llength $list] - 1} {
        dict set result tail_units "the least current of the grid"
    } else {
        set other [lindex $list $index+1]
        dict set result tail_units [describe [judge $context $loop $other] "$other units"]
    }
    set side [dict get $loop cint w]
    dict set result cint [describe [judge $context [dict replace $loop cint [cint_entry [expr {$side - 1}]]] $units] \
        "a [expr {$side - 1}] um plate"]
    set lengths [dict get $choices sense l]
    set index [lsearch -exact $lengths [dict get $loop sense l]]
    if {$index == 0} {
        dict set result sense "the shortest of the grid"
    } else {
        set other [dict replace $loop sense [dict replace [dict get $loop sense] l [lindex $lengths $index-1]]]
        dict set result sense [describe [judge $context $other $units] "[lindex $lengths $index-1] um"]
    }
    return $result
}

proc ::sizer::loops::describe {verdict what} {
    set failed [lindex $verdict 1]
    if {$failed eq ""} {
        return "$what meets every constraint too"
    }
    lassign $failed name value corner
    return [format "%s fails %s by %.3g %s at %s" $what $name [expr {-$value}] [units_of $name] $corner]
}

# SIZE
# The loops and bias for a stage design, judged at the corners and
# crossings. Returns the sizes' loop and bias sections with the report.
proc ::sizer::loops::size {folder sizes out} {
    variable bias_units
    if {[dict get $sizes kit] ni $::sizer::tables::kits} {
        fail "kit '[dict get $sizes kit]' has no device tables"
    }
    mismatch [dict get $sizes kit]
    set corners [::sizer::estimate::judged_corners]

    # The feed's current does not depend on the OTA's devices, so any
    # loop of the grid serves the bias run
    set first [assemble [lindex [options input] 0] [lindex [options pmirror] 0] [lindex [options nmirror] 0] \
        [lindex [dict get $::sizer::loops::choices sense l] 0] 20]
    set tails [tail_currents $folder $sizes $first $corners $out]
    set feed [dict map {corner value} $tails {expr {$value * $bias_units}}]

    set context [context $folder $sizes $corners $feed [file join $out devices]]
    lassign [search $context] chosen count closest
    if {$chosen eq ""} {
        set message "no loop of the grid meets every constraint at [join $corners {, }] ($count candidates judged)"
        if {$closest ne "" && [lindex $closest 0] > [dict get $::sizer::loops::limits cm_mv]} {
            lassign $closest error_mv corner loop units
            append message [format "; the least systematic error of the grid is %.2f mV at %s against %.1f mV\
                (input pair %s, PMOS mirror %s, NMOS mirror %s, %d tail units)" $error_mv $corner \
                [dict get $::sizer::loops::limits cm_mv] [entry_text [dict get $loop input]] \
                [entry_text [dict get $loop pmirror]] [entry_text [dict get $loop nmirror]] $units]
        }
        fail $message
    }
    set loop [dict get $chosen loop]
    set units [dict get $chosen units]
    set sections [dict create loop $loop bias [dict replace [dict get $sizes bias] tail_diode_units $units]]
    return [dict create sections $sections chosen $chosen count $count feed $feed \
        bounds [bounds $context $chosen] context $context]
}

# REPORT
proc ::sizer::loops::report {result} {
    set chosen [dict get $result chosen]
    set loop [dict get $chosen loop]
    set units [dict get $chosen units]
    set bounds [dict get $result bounds]
    lassign [dict get $chosen verdict] least
    set lines [list [format "Loop sizing: %d candidates judged, the smallest loop %.0f um2" \
        [dict get $result count] [dict get $chosen area]]]
    set feed [dict get $result feed]
    foreach {label text bound} [list \
            "input pair" [entry_text [dict get $loop input]] input \
            "PMOS mirror" [entry_text [dict get $loop pmirror]] pmirror \
            "NMOS mirror" [entry_text [dict get $loop nmirror]] nmirror \
            "tail" [format "%d diode units, %.1f to %.1f nA" $units \
                [expr {[tcl::mathfunc::min {*}[dict values $feed]] / $units}] \
                [expr {[tcl::mathfunc::max {*}[dict values $feed]] / $units}]] tail_units \
            "Cint" [format "%s um plate" [dict get $loop cint w]] cint \
            "Rs" [entry_text [dict get $loop sense]] sense] {
        lappend lines [format "  %-12s %-24s %s" $label $text [dict get $bounds $bound]]
    }
    lappend lines "Least margin of each constraint over the corners:"
    foreach name {offset phase_margin gain_10k loss startup output_range common_mode cm_return} {
        lassign [dict get $least $name] value corner
        lappend lines [format "  %-14s %8.3f %-4s at %s" $name $value [units_of $name] $corner]
    }
    return [join $lines \n]
}

proc ::sizer::loops::entry_text {entry} {
    return [format "%s/%s um" [dict get $entry w] [dict get $entry l]]
}

# The loop's figures at each corner, for the report and the documents
proc ::sizer::loops::corner_table {result} {
    set context [dict get $result context]
    set chosen [dict get $result chosen]
    set loop [dict get $chosen loop]
    set units [dict get $chosen units]
    set lines [list [format "%-8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" corner "tail nA" "gm uS" "UGF kHz" \
        "PM deg" "10k dB" "loss dB" "vos mV" "cm mV" "return" "start us"]]
    dict for {corner figures} [dict get $context figures] {
        set tail [expr {[dict get $context feed $corner] / $units}]
        set analysis [analyse $figures $loop $tail]
        lappend lines [format "%-8s %8.1f %8.3f %8.0f %8.1f %8.1f %8.2f %8.2f %8.2f %8.3f %8.1f" $corner $tail \
            [dict get $analysis gm_ota_us] [dict get $analysis ugf_khz] [dict get $analysis margin_deg] \
            [dict get $analysis gain_10k_db] [cached_loss $context $corner $loop] \
            [dict get $analysis offset_mv] [dict get $analysis cm_mv] [dict get $analysis return_margin] \
            [dict get $analysis startup_us]]
    }
    return [join $lines \n]
}
