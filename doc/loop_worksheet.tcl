#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require sizer

namespace eval ::worksheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_hot ff_cold}

    # Passive corner of each specification corner
    variable passives {tt typ ss_hot wcs ff_cold bcs sf typ fs typ}

    variable frequency 1.9e9
    variable low_frequency 1e4
    variable boltzmann 8.617333e-5         ;# V/K
}

proc ::worksheet::fail {message} {
    return -code error -errorcode {WORKSHEET} $message
}

# DEVICE FIGURES AND PASSIVES
# The tool's loop sizing holds the closed-form figures; the worksheet uses
# them as they are
foreach name {table slope_factor gm_id edges oxide_ff_um2 gate_ff drain_ff rhigh_ohm rhigh_end_ff} {
    interp alias {} ::worksheet::$name {} ::sizer::loops::$name
}

# BIAS CHAIN
# Tail of one OTA from the W/L ratios: ibias through the 1:1 reference, one
# feed for each of the up-mirror's diode units, and one unit of the tail
# diode
proc ::worksheet::aspect {entry} {
    return [expr {double([dict get $entry w]) / [dict get $entry l]}]
}

proc ::worksheet::tail_na {sizes} {
    set bias [dict get $sizes bias]
    set feed [expr {[dict get $bias ibias_ua] * 1e3 * [aspect [dict get $bias feed]] / [aspect [dict get $bias up]]}]
    return [expr {$feed / [dict get $bias tail_diode_units]}]
}

# STAGE
# Input and load of one side at the design density, as the gain model
# biases them, each as {per_um per_instance}
proc ::worksheet::stage_side {folder stage table_corner point} {
    set devices [dict get $stage devices]
    set result {}
    foreach {role device vov vds} [list \
            input sg13_lv_nmos [dict get $point vov_n] [dict get $point vcm] \
            load sg13_lv_pmos [dict get $point vov_p] [dict get $point vds_p]] {
        set entry [dict get $devices $role]
        set wide [table $folder $device $table_corner $::sizer::tables::wide_width]
        dict set result $role [::sizer::model::parts [table $folder $device $table_corner] $wide \
            [dict get $entry l] [::sizer::model::table_fingers $entry] $vov $vds]
    }
    return $result
}

proc ::worksheet::figure {parts figure width} {
    lassign [dict get $parts $figure] per_um share
    return [expr {$per_um * $width + 2 * $share}]
}

# ONE CORNER
proc ::worksheet::compute {folder sizes_path corner} {
    variable passives
    variable frequency
    variable low_frequency
    variable boltzmann

    if {![dict exists $passives $corner]} {
        fail "corner '$corner' has no worksheet (known: [join [dict keys $passives] {, }])"
    }
    set sizes [::sizer::sizes::load $sizes_path]
    foreach key {loop bias} {
        if {![dict exists $sizes $key]} {
            fail "$sizes_path has no $key section"
        }
    }
    if {![dict exists $sizes bias up_units]} {
        fail "$sizes_path has no bias up_units"
    }
    lassign [::sizer::estimate::corner $corner] table_corner vdd
    set process [dict get [::sizer::tables::corner $table_corner] process]
    set temp [dict get [::sizer::tables::corner $table_corner] temp]
    set passive [dict get $passives $corner]
    set vt [expr {$boltzmann * ($temp + 273.15)}]
    set loop [dict get $sizes loop]

    set nmos [table $folder sg13_lv_nmos $table_corner]
    set pmos [table $folder sg13_lv_pmos $table_corner]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        table $folder $device $table_corner $::sizer::tables::wide_width
    }
    set slope [slope_factor $pmos $vt]

    # OTA currents and transconductance
    set tail [tail_na $sizes]
    set branch [expr {$tail / 2.0}]
    set gm_id_input [gm_id $nmos $branch [dict get $loop input w] [dict get $loop input l] $slope $vt]
    set gm_id_pmirror [gm_id $pmos $branch [dict get $loop pmirror w] [dict get $loop pmirror l] $slope $vt]
    set gm_id_nmirror [gm_id $nmos $branch [dict get $loop nmirror w] [dict get $loop nmirror l] $slope $vt]
    set gm_ota [expr {$gm_id_input * $branch * 1e-3}]
    set cint [::sizer::model::mim_ff [dict get $loop cint] $corner]
    set f_ota [expr {$gm_ota * 1e-6 / (2 * acos(-1) * $cint * 1e-15)}]

    # Mirror and sense poles
    set cox_n [oxide_ff_um2 sg13_lv_nmos $process]
    set cox_p [oxide_ff_um2 sg13_lv_pmos $process]
    set edges_n [edges $nmos]
    set edges_p [edges $pmos]
    set pmirror [dict get $loop pmirror]
    set nmirror [dict get $loop nmirror]
    set input [dict get $loop input]
    set c_up [expr {2 * [gate_ff $pmirror $cox_p $slope $edges_p] \
        + [drain_ff $pmirror $edges_p] + [drain_ff $input $edges_n]}]
    set c_copy [expr {2 * [gate_ff $nmirror $cox_n $slope $edges_n] \
        + [drain_ff $nmirror $edges_n] + [drain_ff $pmirror $edges_p]}]
    set two_pi [expr {2 * acos(-1)}]
    set f_pmirror [expr {$gm_id_pmirror * $branch * 1e-9 / ($two_pi * $c_up * 1e-15)}]
    set f_nmirror [expr {$gm_id_nmirror * $branch * 1e-9 / ($two_pi * $c_copy * 1e-15)}]
    set rs [rhigh_ohm [dict get $loop sense] $passive $temp]
    set c_rs [rhigh_end_ff [dict get $loop sense]]
    set c_sense [expr {[gate_ff $input $cox_n $slope $edges_n] + $c_rs}]
    set f_sense [expr {1.0 / ($two_pi * $rs * $c_sense * 1e-15)}]

    # Stages at the design density
    set point [::sizer::model::bias $folder $sizes $table_corner $vdd]
    set chain [::sizer::model::evaluate $folder $sizes $corner]
    set stages {}
    foreach stage [dict get $sizes stages] stage_db [dict get $chain stages_db] {
        set sides [stage_side $folder $stage $table_corner $point]
        set input_parts [dict get $sides input]
        set load_parts [dict get $sides load]
        set width_n [dict get $stage devices input w]
        set width_p [dict get $stage devices load w]
        set gm_n [figure $input_parts gm $width_n]
        set gm_p [figure $load_parts gm $width_p]
        set gds [expr {[figure $input_parts gds $width_n] + [figure $load_parts gds $width_p]}]
        set cgd_p [figure $load_parts cgd $width_p]
        set cn [expr {[dict get $stage neutral] eq "mim" ? [::sizer::model::mim_ff [dict get $stage devices mim] $corner] : 0.0}]
        lappend stages [dict create gm_n $gm_n gm_p $gm_p gds $gds cgd_p $cgd_p \
            cdd [expr {[figure $input_parts cdd $width_n] + [figure $load_parts cdd $width_p]}] \
            cgg [figure $input_parts cgg $width_n] cgd [figure $input_parts cgd $width_n] \
            cdg [figure $input_parts cdg $width_n] cn $cn \
            gain_1g9 [expr {pow(10, $stage_db / 20.0)}]]
    }

    # Loop of each stage
    set rows {}
    set chain_10k_db 0.0
    set loss_rs_db 0.0
    set loss_hold_db 0.0
    set omega [expr {$two_pi * $frequency}]
    for {set i 0} {$i < 3} {incr i} {
        set stage [lindex $stages $i]
        dict with stage {}
        set stage_gain [expr {$gm_p / $gds}]
        set ugf [expr {$stage_gain * $f_ota}]
        set lag [expr {atan($ugf / $f_pmirror) + atan($ugf / $f_nmirror) \
            - atan($ugf / (2 * $f_nmirror)) + atan($ugf / $f_sense)}]
        set margin [expr {90.0 - $lag * 180 / acos(-1)}]
        set gain_10k [expr {($gm_n / $gm_p) * ($low_frequency / $f_ota)}]
        set chain_10k_db [expr {$chain_10k_db + 20 * log10($gain_10k)}]

        # Output node at 1.9 GHz: own drains and neutraliser, and the next
        # gates with their Miller terms at the model's stage gains
        set node_ff [expr {$cdd + $cn + ($cdg - $cn) / $gain_1g9}]
        if {$i < 2} {
            set next [lindex $stages [expr {$i + 1}]]
            set node_ff [expr {$node_ff + [dict get $next cgg] + [dict get $next cn] \
                + ([dict get $next cgd] - [dict get $next cn]) * [dict get $next gain_1g9]}]
        } else {
            set node_ff [expr {$node_ff + $::sizer::model::load_ff}]
        }
        set g_node [expr {$gds * 1e-6}]
        set b_node [expr {$omega * $node_ff * 1e-15}]
        set b_rs [expr {$omega * $c_rs * 1e-15}]
        set g_hold [expr {$gm_p * 1e-6 * $cgd_p / $cint}]
        set own [expr {hypot($g_node, $b_node)}]
        set loss_rs [expr {20 * log10(hypot($g_node, $b_node + $b_rs) / $own)}]
        set loss_hold [expr {20 * log10(hypot($g_node + $g_hold, $b_node) / $own)}]
        set loss_rs_db [expr {$loss_rs_db + $loss_rs}]
        set loss_hold_db [expr {$loss_hold_db + $loss_hold}]
        lappend rows [dict create stage_gain $stage_gain ugf_khz [expr {$ugf / 1e3}] pm_deg $margin \
            gain_10k_db [expr {20 * log10($gain_10k)}] gm_ratio [expr {$gm_n / $gm_p}] \
            node_ff $node_ff g_hold_us [expr {$g_hold * 1e6}] loss_rs_db $loss_rs loss_hold_db $loss_hold]
    }

    # Offset of one OTA: every pair weighted by its gm/Id against the input's
    set kit [::sizer::spread::coefficients [dict get $sizes kit]]
    set offset_sq 0.0
    set offset_parts {}
    foreach {name entry device device_gm_id} [list \
            input $input sg13_lv_nmos $gm_id_input \
            pmirror $pmirror sg13_lv_pmos $gm_id_pmirror \
            pmirror_copy $pmirror sg13_lv_pmos $gm_id_pmirror \
            nmirror $nmirror sg13_lv_nmos $gm_id_nmirror] {
        # A long device's current goes as 1 / L, which sets its length term
        set length [dict get $entry l]
        set parts [::sizer::spread::parts [dict get $kit $device] $device_gm_id [expr {1.0 / $length}] \
            [dict get $entry w] $length 1]
        set relative [::sizer::spread::quadrature [dict values $parts]]
        set pair_mv [expr {sqrt(2) * $relative / $gm_id_input * 1e3}]
        dict set offset_parts $name $pair_mv
        set offset_sq [expr {$offset_sq + $pair_mv * $pair_mv}]
    }

    lassign [worst $rows] ugf_khz pm_deg

    return [dict create corner $corner temp $temp vdd $vdd vt $vt slope $slope \
        tail_na $tail branch_na $branch gm_id_input $gm_id_input gm_id_pmirror $gm_id_pmirror \
        gm_id_nmirror $gm_id_nmirror gm_ota_us $gm_ota cint_pf [expr {$cint * 1e-3}] \
        f_ota_khz [expr {$f_ota / 1e3}] c_up_ff $c_up c_copy_ff $c_copy \
        f_pmirror_mhz [expr {$f_pmirror / 1e6}] f_nmirror_mhz [expr {$f_nmirror / 1e6}] \
        rs_kohm [expr {$rs / 1e3}] c_rs_ff $c_rs c_sense_ff $c_sense f_sense_mhz [expr {$f_sense / 1e6}] \
        vcm [dict get $point vcm] load_gate [dict get $point load_gate] \
        stages $rows ugf_khz $ugf_khz pm_deg $pm_deg gain_10k_db $chain_10k_db \
        loss_rs_db $loss_rs_db loss_hold_db $loss_hold_db \
        loss_db [expr {$loss_rs_db + $loss_hold_db}] \
        offset_mv [expr {sqrt($offset_sq)}] offset_parts $offset_parts]
}

# Highest crossing and least margin of the loops, as the loop-gain bench
# reports them
proc ::worksheet::worst {rows} {
    if {[llength $rows] == 0} {
        fail "no loops to choose from"
    }
    set ugf [lmap row $rows {dict get $row ugf_khz}]
    set margin [lmap row $rows {dict get $row pm_deg}]
    return [list [tcl::mathfunc::max {*}$ugf] [tcl::mathfunc::min {*}$margin]]
}

# CHECKS AGAINST A BENCH
# A row of a signoff sim run's spec/values.csv at one corner, on the
# schematic; a missing or garbled row fails
proc ::worksheet::bench_value {path row where} {
    if {[catch {::sizer::model::values_rows $path "bench values"} rows]} {
        fail $rows
    }
    set found {}
    foreach fields $rows {
        lassign $fields name place value unit netlist
        if {$name ne $row || $place ne $where} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$path: row $row at $where is '$value', not a number"
        }
        if {$netlist ne "schematic"} {
            fail "$path: row $row at $where is on the '$netlist', not the schematic"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] rows $row at $where, not one"
    }
    return [lindex $found 0]
}

# A figure held between two limits; returns the miss, or nothing
proc ::worksheet::within {name value low high} {
    foreach number [list $value $low $high] {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            fail "$name: '$number' is not a number"
        }
    }
    if {$value < $low || $value > $high} {
        return [format "%s is %.4g, outside %.4g to %.4g" $name $value $low $high]
    }
    return {}
}

proc ::worksheet::bench_ratio {bench hand} {
    foreach value [list $bench $hand] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            fail "a ratio needs two positive numbers, got '$value'"
        }
    }
    return [expr {double($bench) / $hand}]
}

# REPORT
proc ::worksheet::report {folder sizes_path corners} {
    set results {}
    foreach corner $corners {
        lappend results [compute $folder $sizes_path $corner]
    }
    set rows {
        "tail from W/L (nA)"           tail_na        %.2f
        "input device (nA)"            branch_na      %.2f
        "slope factor n"               slope          %.3f
        "input gm/Id (1/V)"            gm_id_input    %.1f
        "NMOS mirror gm/Id (1/V)"      gm_id_nmirror  %.1f
        "gm_ota (uS)"                  gm_ota_us      %.3f
        "Cint (pF)"                    cint_pf        %.3f
        "f_ota (kHz)"                  f_ota_khz      %.1f
        "vcm (V)"                      vcm            %.3f
        "load gate (V)"                load_gate      %.3f
        "stage gm_p r_out"             stage_gain     %.2f
        "stage gm_n / gm_p"            gm_ratio       %.3f
        "loop UGF (kHz)"               ugf_khz        %.0f
        "PMOS mirror node (fF)"        c_up_ff        %.1f
        "PMOS mirror pole (MHz)"       f_pmirror_mhz  %.2f
        "NMOS mirror node (fF)"        c_copy_ff      %.1f
        "NMOS mirror pole (MHz)"       f_nmirror_mhz  %.2f
        "Rs (kohm)"                    rs_kohm        %.1f
        "sense node (fF)"              c_sense_ff     %.1f
        "Rs pole (MHz)"                f_sense_mhz    %.0f
        "phase margin (deg)"           pm_deg         %.1f
        "stage gain at 10 kHz (dB)"    stage_10k      %.1f
        "chain gain at 10 kHz (dB)"    gain_10k_db    %.1f
        "Rs on each node (fF)"         c_rs_ff        %.2f
        "gate hold a node (uS)"        g_hold_us      %.1f
        "loss from Rs (dB)"            loss_rs_db     %.2f
        "loss from gate hold (dB)"     loss_hold_db   %.2f
        "loss at 1.9 GHz (dB)"         loss_db        %.2f
        "OTA offset sigma (mV)"        offset_mv      %.2f
    }
    set lines [list [format "%-28s %s" "" [join [lmap corner $corners {format %10s $corner}] ""]]]
    foreach {label key form} $rows {
        set cells {}
        foreach result $results {
            set first [lindex [dict get $result stages] 0]
            switch -- $key {
                stage_gain - gm_ratio - g_hold_us {set value [dict get $first $key]}
                stage_10k {set value [dict get $first gain_10k_db]}
                default {set value [dict get $result $key]}
            }
            append cells [format %10s [format $form $value]]
        }
        lappend lines [format "%-28s %s" $label $cells]
    }
    lappend lines "" "Offset sigma of each pair, input-referred (mV)"
    foreach result $results {
        set parts [dict get $result offset_parts]
        lappend lines [format "%-8s input %.2f, PMOS mirrors %.2f and %.2f, NMOS mirror %.2f" \
            [dict get $result corner] {*}[dict values $parts]]
    }
    return [join $lines \n]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -tables [file join $::worksheet::root build tables] \
        -sizes [file join $::worksheet::root design dcamp.sizes] \
        -corners $::worksheet::corners]
    set known [expr {[llength $argv] % 2 == 0}]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            set known 0
        }
        dict set options $key $value
    }
    if {!$known} {
        puts stderr "usage: tclsh doc/loop_worksheet.tcl ?-tables DIR? ?-sizes FILE? ?-corners LIST?"
        exit 2
    }
    if {[catch {::worksheet::report [dict get $options -tables] [dict get $options -sizes] \
            [dict get $options -corners]} text]} {
        puts stderr "loop worksheet: $text"
        exit 1
    }
    puts $text
}
