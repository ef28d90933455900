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
    # The phase margin keeps 3 degrees over the row's 60 for the hand
    # model's error, which the loop-gain bench has shown up to 2.5 degrees
    # high at ff_cold (63.1 against 60.6 degrees at one sized loop)
    variable limits {
        offset_mv    3.3
        margin_deg   63.0
        gain_10k_db  -20.0
        loss_db      0.9
        startup_us   100.0
        range_v      0.0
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

    # Devices held fixed: the OTA tail and the bias cell
    variable tail {device sg13_lv_nmos w 1.0 l 4.0 fingers 1}
    variable bias {
        ibias_ua  20
        reference {device sg13_lv_nmos w 2.0 l 4.0 fingers 1}
        up        {device sg13_lv_pmos w 4.0 l 1.0 fingers 1}
        feed      {device sg13_lv_pmos w 0.3 l 1.0 fingers 1}
        decouple  {device cap_cmim w 20.0 l 20.0}
    }

    # The tail units of the bias run, whose feed the search shares out again
    variable bias_units 16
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
# OTA tail current, because the feed's drain sits far from its diode's and
# the W/L ratios alone read 1.3 to 1.5 times low
proc ::sizer::loops::bias_sizes {sizes loop units} {
    variable bias
    dict set sizes loop $loop
    dict set sizes bias $bias
    dict set sizes bias tail_diode_units $units
    dict set sizes bias up_units [::sizer::sizes::derived_up_units $sizes]
    return $sizes
}

proc ::sizer::loops::bias_deck {sizes corner gate_v} {
    set settings [corner_settings $corner]
    dict with settings {}
    set lines [list "* OTA tail current at $corner" \
        ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib res_$passive" ".lib cornerCAP.lib cap_$passive" \
        ".temp $temp" ".param vdd=$vdd" ""]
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
    set setup [::sizer::tables::kit_setup [dict get $sizes kit]]
    set jobs {}
    foreach corner $corners {
        set gate [expr {0.5 * [dict get [corner_settings $corner] vdd]}]
        lappend jobs [::sizer::tables::ngspice_job [file join $out $corner] [bias_deck $sizes $corner $gate] $setup]
    }
    set failures [::sizer::tables::run_jobs $jobs [::sizer::tables::processors]]
    if {[dict size $failures] > 0} {
        fail "the bias run failed: [join [dict values $failures] {; }]"
    }
    set result {}
    foreach corner $corners {
        set path [file join $out $corner run.log]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        dict set result $corner [parse_tail $text $path]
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
    return [dict create corner $corner vdd $vdd temp $temp process $process passive $passive vt $vt \
        slope $slope nmos $nmos pmos $pmos cox_n [oxide_ff_um2 sg13_lv_nmos $process] \
        cox_p [oxide_ff_um2 sg13_lv_pmos $process] edges_n [edges $nmos] edges_p [edges $pmos] \
        load_gate [dict get $point load_gate] vcm [dict get $point vcm] stages $stages]
}

# ONE LOOP AT ONE CORNER
# Phase margin and crossing of the worst stage, gain at 10 kHz of the
# chain, offset sigma of one OTA, output range and start-up
proc ::sizer::loops::analyse {figures loop tail_na} {
    variable low_frequency
    dict with figures {}
    set two_pi [expr {2 * acos(-1)}]
    set branch [expr {$tail_na / 2.0}]
    set input [dict get $loop input]
    set pmirror [dict get $loop pmirror]
    set nmirror [dict get $loop nmirror]
    set gm_id_input [gm_id $nmos $branch [dict get $input w] [dict get $input l] $slope $vt]
    set gm_id_pmirror [gm_id $pmos $branch [dict get $pmirror w] [dict get $pmirror l] $slope $vt]
    set gm_id_nmirror [gm_id $nmos $branch [dict get $nmirror w] [dict get $nmirror l] $slope $vt]
    set gm_ota [expr {$gm_id_input * $branch * 1e-3}]
    set cint [::sizer::model::mim_ff [dict get $loop cint] $corner]
    set f_ota [expr {$gm_ota * 1e-6 / ($two_pi * $cint * 1e-15)}]

    # Mirror and sense poles
    set c_up [expr {2 * [gate_at $pmos $pmirror $branch $cox_p $slope $edges_p] \
        + [drain_ff $pmirror $edges_p] + [drain_ff $input $edges_n]}]
    set c_copy [expr {2 * [gate_at $nmos $nmirror $branch $cox_n $slope $edges_n] \
        + [drain_ff $nmirror $edges_n] + [drain_ff $pmirror $edges_p]}]
    set f_pmirror [expr {$gm_id_pmirror * $branch * 1e-9 / ($two_pi * $c_up * 1e-15)}]
    set f_nmirror [expr {$gm_id_nmirror * $branch * 1e-9 / ($two_pi * $c_copy * 1e-15)}]
    set sense [dict get $loop sense]
    set rs [rhigh_ohm $sense $passive $temp]
    set c_sense [expr {[gate_at $nmos $input $branch $cox_n $slope $edges_n] + [rhigh_end_ff $sense]}]
    set f_sense [expr {1.0 / ($two_pi * $rs * $c_sense * 1e-15)}]

    set margin 1e9
    set ugf_worst 0.0
    set gain_10k_db 0.0
    foreach stage $stages {
        set stage_gain [expr {[dict get $stage gm_p] / [dict get $stage gds]}]
        set ugf [expr {$stage_gain * $f_ota}]
        set lag [expr {atan($ugf / $f_pmirror) + atan($ugf / $f_nmirror) \
            - atan($ugf / (2 * $f_nmirror)) + atan($ugf / $f_sense)}]
        set margin [expr {min($margin, 90.0 - $lag * 180 / acos(-1))}]
        set ugf_worst [expr {max($ugf_worst, $ugf)}]
        set gain_10k_db [expr {$gain_10k_db + 20 * log10(([dict get $stage gm_n] / [dict get $stage gm_p]) \
            * ($low_frequency / $f_ota))}]
    }

    # Offset: every pair weighted by its gm/Id against the input's. A long
    # device's current goes as 1 / L, which sets its length term.
    set kit [mismatch ihp-sg13g2]
    set offset_sq 0.0
    foreach {entry device device_gm_id copies} [list $input sg13_lv_nmos $gm_id_input 1 \
            $pmirror sg13_lv_pmos $gm_id_pmirror 2 $nmirror sg13_lv_nmos $gm_id_nmirror 1] {
        set length [dict get $entry l]
        set parts [::sizer::spread::parts [dict get $kit $device] $device_gm_id [expr {1.0 / $length}] \
            [dict get $entry w] $length 1]
        set pair_mv [expr {sqrt(2) * [::sizer::spread::quadrature [dict values $parts]] / $gm_id_input * 1e3}]
        set offset_sq [expr {$offset_sq + $copies * $pair_mv * $pair_mv}]
    }

    # Output range: the drive node must reach the load gate from both rails
    set low [expr {$load_gate - [vdsat $gm_id_nmirror $vt]}]
    set high [expr {$vdd - $load_gate - [vdsat $gm_id_pmirror $vt]}]

    # Start-up: each stage's gate slews from vdd to its bias on the tail
    # current, one stage after the other, then settles in five time constants
    set slew_us [expr {[llength $stages] * $cint * 1e-15 * ($vdd - $load_gate) / ($tail_na * 1e-9) * 1e6}]
    set startup [expr {$slew_us + 5e6 / ($two_pi * $ugf_worst)}]

    return [dict create gm_ota_us $gm_ota f_ota_khz [expr {$f_ota / 1e3}] cint_ff $cint \
        f_pmirror_mhz [expr {$f_pmirror / 1e6}] f_nmirror_mhz [expr {$f_nmirror / 1e6}] \
        f_sense_mhz [expr {$f_sense / 1e6}] rs_kohm [expr {$rs / 1e3}] \
        margin_deg $margin ugf_khz [expr {$ugf_worst / 1e3}] gain_10k_db $gain_10k_db \
        offset_mv [expr {sqrt($offset_sq)}] range_v [expr {min($low, $high)}] startup_us $startup \
        gm_id_input $gm_id_input]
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
        output_range [expr {[dict get $figures range_v] - $range_v}]]
}

proc ::sizer::loops::units_of {name} {
    return [dict get {offset mV phase_margin deg gain_10k dB loss dB startup us output_range V} $name]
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
# and the feed current of the bias run at each corner
proc ::sizer::loops::context {folder sizes corners feed} {
    set figures {}
    set bare {}
    foreach corner $corners {
        dict set figures $corner [corner_figures $folder $sizes $corner]
        dict set bare $corner [::sizer::model::evaluate $folder $sizes $corner]
    }
    return [dict create folder $folder sizes $sizes figures $figures feed $feed bare $bare \
        key [list $folder [dict get $sizes density_ua_um] [dict get $sizes stages]]]
}

# Smallest loop that meets every constraint at every corner. The offset
# is judged first, since it needs no Cint, then the least Cint that holds
# the phase margin and the loss, and last the gain at 10 kHz, the output
# range and the start-up, which a larger Cint only worsens.
proc ::sizer::loops::search {context} {
    variable choices
    set best {}
    set count 0
    foreach input [options input] {
        foreach pmirror [options pmirror] {
            foreach nmirror [options nmirror] {
                foreach units [dict get $choices tail_units] {
                    set probe [assemble $input $pmirror $nmirror [lindex [dict get $choices sense l] 0] 20]
                    set offset_ok 1
                    dict for {corner figures} [dict get $context figures] {
                        set tail [expr {[dict get $context feed $corner] / $units}]
                        if {[dict get [analyse $figures $probe $tail] offset_mv] > [dict get $::sizer::loops::limits offset_mv]} {
                            set offset_ok 0
                            break
                        }
                    }
                    if {!$offset_ok} continue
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
    return [list $best $count]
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
    variable bias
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

    set context [context $folder $sizes $corners $feed]
    lassign [search $context] chosen count
    if {$chosen eq ""} {
        fail "no loop of the grid meets every constraint at [join $corners {, }] ($count candidates judged)"
    }
    set loop [dict get $chosen loop]
    set units [dict get $chosen units]
    set sections [dict create loop $loop bias [dict replace $bias tail_diode_units $units]]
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
    foreach name {offset phase_margin gain_10k loss startup output_range} {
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
    set lines [list [format "%-8s %8s %8s %8s %8s %8s %8s %8s %8s" corner "tail nA" "gm uS" "UGF kHz" \
        "PM deg" "10k dB" "loss dB" "vos mV" "start us"]]
    dict for {corner figures} [dict get $context figures] {
        set tail [expr {[dict get $context feed $corner] / $units}]
        set analysis [analyse $figures $loop $tail]
        lappend lines [format "%-8s %8.1f %8.3f %8.0f %8.1f %8.1f %8.2f %8.2f %8.1f" $corner $tail \
            [dict get $analysis gm_ota_us] [dict get $analysis ugf_khz] [dict get $analysis margin_deg] \
            [dict get $analysis gain_10k_db] [cached_loss $context $corner $loop] \
            [dict get $analysis offset_mv] [dict get $analysis startup_us]]
    }
    return [join $lines \n]
}
