namespace eval ::sizer::model {
    variable source_ohm 500.0
    variable load_ff 400.0
    variable frequency 1.9e9

    # cap_cmim's plate capacitance at each passives' corner
    variable cap_scale {typ 1.0 wcs 1.1 bcs 0.9}

    variable nodes {input n1 n2 output}
}

proc ::sizer::model::fail {message} {
    return -code error -errorcode {SIZER MODEL} $message
}

# SOLVER
# Half circuit of the chain at one frequency: node 0 is the first gate
# behind the source resistor, node i the output of stage i. Each stage is a
# dict of its totals a side (gm and gds in uS, capacitances in fF, with the
# load's drain in cdd) and its neutraliser cn from input to the opposite
# output. grounded holds the capacitance from each node to ground in fF.
# The Miller terms are solved exactly, which is the fixed point that an
# iteration of the stage gains would reach.
proc ::sizer::model::solve {stages grounded {conductance {0 0 0 0}}} {
    variable source_ohm
    variable frequency
    if {[llength $stages] != 3 || [llength $grounded] != 4 || [llength $conductance] != 4} {
        fail "the chain needs 3 stages, and 4 node capacitances and conductances"
    }
    set w [expr {2 * acos(-1) * $frequency * 1e-15}]

    foreach band {lower_re lower_im diag_re diag_im upper_re upper_im} {
        set $band {0 0 0 0}
    }
    lset diag_re 0 [expr {1.0 / $source_ohm}]
    for {set node 0} {$node < 4} {incr node} {
        lset diag_im $node [expr {$w * [lindex $grounded $node]}]
        lset diag_re $node [expr {[lindex $diag_re $node] + [lindex $conductance $node] * 1e-6}]
    }
    set out 0
    foreach stage $stages {
        set in $out
        incr out
        dict with stage {}

        # Gate side
        lset diag_im $in [expr {[lindex $diag_im $in] + $w * ($cgg + $cn)}]
        lset upper_im $in [expr {[lindex $upper_im $in] + $w * (-$cgd + $cn)}]

        # Drain side
        lset lower_re $out [expr {[lindex $lower_re $out] + $gm * 1e-6}]
        lset lower_im $out [expr {[lindex $lower_im $out] + $w * (-$cdg + $cn)}]
        lset diag_re $out [expr {[lindex $diag_re $out] + $gds * 1e-6}]
        lset diag_im $out [expr {[lindex $diag_im $out] + $w * ($cdd + $cn)}]
    }

    # Thomas elimination with the source as 1 V behind the resistor
    set rhs_re [list [expr {1.0 / $source_ohm}] 0 0 0]
    set up_re {}
    set up_im {}
    set y_re {}
    set y_im {}
    set previous_up_re 0.0
    set previous_up_im 0.0
    set previous_y_re 0.0
    set previous_y_im 0.0
    for {set node 0} {$node < 4} {incr node} {
        set a_re [lindex $lower_re $node]
        set a_im [lindex $lower_im $node]
        set d_re [expr {[lindex $diag_re $node] - ($a_re * $previous_up_re - $a_im * $previous_up_im)}]
        set d_im [expr {[lindex $diag_im $node] - ($a_re * $previous_up_im + $a_im * $previous_up_re)}]
        set r_re [expr {[lindex $rhs_re $node] - ($a_re * $previous_y_re - $a_im * $previous_y_im)}]
        set r_im [expr {-($a_re * $previous_y_im + $a_im * $previous_y_re)}]
        set magnitude [expr {$d_re * $d_re + $d_im * $d_im}]
        set inv_re [expr {$d_re / $magnitude}]
        set inv_im [expr {-$d_im / $magnitude}]
        set c_re [lindex $upper_re $node]
        set c_im [lindex $upper_im $node]
        set previous_up_re [expr {$c_re * $inv_re - $c_im * $inv_im}]
        set previous_up_im [expr {$c_re * $inv_im + $c_im * $inv_re}]
        set previous_y_re [expr {$r_re * $inv_re - $r_im * $inv_im}]
        set previous_y_im [expr {$r_re * $inv_im + $r_im * $inv_re}]
        lappend up_re $previous_up_re
        lappend up_im $previous_up_im
        lappend y_re $previous_y_re
        lappend y_im $previous_y_im
    }
    set v_re [lindex $y_re 3]
    set v_im [lindex $y_im 3]
    set magnitudes [list [expr {hypot($v_re, $v_im)}]]
    for {set node 2} {$node >= 0} {incr node -1} {
        set u_re [lindex $up_re $node]
        set u_im [lindex $up_im $node]
        set next_re [expr {[lindex $y_re $node] - ($u_re * $v_re - $u_im * $v_im)}]
        set next_im [expr {[lindex $y_im $node] - ($u_re * $v_im + $u_im * $v_re)}]
        set v_re $next_re
        set v_im $next_im
        set magnitudes [linsert $magnitudes 0 [expr {hypot($v_re, $v_im)}]]
    }

    set stages_db {}
    for {set node 1} {$node < 4} {incr node} {
        lappend stages_db [expr {20 * log10([lindex $magnitudes $node] / [lindex $magnitudes [expr {$node - 1}]])}]
    }
    return [dict create gain_db [expr {20 * log10([lindex $magnitudes 3])}] \
        input_db [expr {20 * log10([lindex $magnitudes 0])}] stages_db $stages_db]
}

# DEVICES
# Table finger count of a unit whose fingers are as wide as those of the
# 5 um table entry with that count
proc ::sizer::model::table_fingers {entry} {
    set finger [expr {double([dict get $entry w]) / [dict get $entry fingers]}]
    foreach count $::sizer::tables::fingers {
        if {abs($finger - $::sizer::tables::unit_width / $count) < 1e-6} {
            return $count
        }
    }
    fail [format "a finger of %.3f um (%s) has no table; the tables hold fingers of %s um" $finger \
        [dict get $entry device] [join [lmap count $::sizer::tables::fingers {
            format %g [expr {$::sizer::tables::unit_width / $count}]}] {, }]]
}

# Every figure of a device at its bias as {per_um per_instance}, from the
# 5 um unit with 'count' fingers and its wide twin
proc ::sizer::model::parts {unit wide length count vov vds} {
    set result {}
    foreach {figure column} {gm gm_uS_per_um gds gds_uS_per_um cgg cgg_fF_per_um
            cgd cgd_fF_per_um cdg cdg_fF_per_um cdd cdd_fF_per_um} {
        dict set result $figure [::sizer::tables::instance_parts $unit $wide $column \
            $vov $length $vds $count]
    }
    return $result
}

# One side of a stage as the netlist writer draws it: input and load each
# as two halves, one instance each, so that the part per instance counts
# twice. The load adds its gds and Cdd to the output.
proc ::sizer::model::stage {input input_width load load_width cn} {
    set result [dict create cn $cn]
    foreach figure {gm gds cgg cgd cdg cdd} {
        lassign [dict get $input $figure] per_um share
        set value [expr {$per_um * $input_width + 2 * $share}]
        if {$figure in {gds cdd}} {
            lassign [dict get $load $figure] per_um share
            set value [expr {$value + $per_um * $load_width + 2 * $share}]
        }
        dict set result $figure $value
    }
    return $result
}

# Capacitance of a node to ground in the half circuit: a coupling to the
# twin node counts twice, and one to any other node is taken to ground
proc ::sizer::model::node_ff {ground twin others} {
    return [expr {$ground + 2 * $twin + $others}]
}

# BIAS
# The replica holds every stage at the design density, so the NMOS sits at
# Vgs = Vds = vcm and the load at |Vds| = vdd - vcm with the same current
proc ::sizer::model::bias {folder sizes table_corner vdd} {
    set input [dict get $sizes unit input]
    set load [dict get $sizes unit load]
    set density [dict get $sizes density_ua_um]
    set nmos [::sizer::tables::load $folder sg13_lv_nmos $table_corner]
    set pmos [::sizer::tables::load $folder sg13_lv_pmos $table_corner]
    set count_n [table_fingers $input]
    set count_p [table_fingers $load]

    lassign [::sizer::tables::diode $nmos $density [dict get $input l] $count_n] vcm vov_n
    set vds_p [expr {$vdd - $vcm}]
    set density_p [expr {$density * [dict get $input w] / [dict get $load w]}]
    set vov_p [::sizer::tables::solve_vov $pmos id_uA_per_um $density_p [dict get $load l] $vds_p $count_p]
    set vsg_p [::sizer::tables::value $pmos abs_vgs_V $vov_p [dict get $load l] $vds_p $count_p]
    set vdsat_p [::sizer::tables::value $pmos vdsat_V $vov_p [dict get $load l] $vds_p $count_p]
    return [dict create vcm $vcm vov_n $vov_n vds_p $vds_p vov_p $vov_p \
        vdsat_p $vdsat_p load_gate [expr {$vdd - $vsg_p}]]
}

# An NMOS neutraliser of one side, drawn as two halves: gate to drain and
# source (cn), gate to bulk (cgb) and drain and source to bulk (cj), all
# three terminals at vcm. Its finger width is free, so the parts per um and
# per um of finger width are interpolated between the tables' finger widths.
proc ::sizer::model::neutraliser {table entry bias} {
    set finger [expr {double([dict get $entry w]) / [dict get $entry fingers]}]
    set widths {}
    foreach count $::sizer::tables::fingers {
        dict set widths [expr {$::sizer::tables::unit_width / $count}] $count
    }
    set sorted [lsort -real [dict keys $widths]]
    lassign [::sizer::tables::bracket $sorted $finger "neutraliser finger" um [dict get $table path]] \
        low high weight
    set result {}
    foreach column {cn_fF_per_um cgb_fF_per_um cj_fF_per_um} key {cn cgb cj} {
        set parts {}
        foreach width [list $low $high] {
            lassign [::sizer::tables::neutral_parts $table $column $bias [dict get $entry l] \
                [dict get $widths $width]] per_um share
            lappend parts [list $per_um [expr {$share / $width}]]
        }
        lassign $parts first second
        set per_um [expr {[lindex $first 0] + $weight * ([lindex $second 0] - [lindex $first 0])}]
        set per_finger_um [expr {[lindex $first 1] + $weight * ([lindex $second 1] - [lindex $first 1])}]
        dict set result $key [expr {$per_um * [dict get $entry w] + 2 * $per_finger_um * $finger}]
    }
    return $result
}

proc ::sizer::model::mim_ff {entry corner} {
    variable cap_scale
    set side [dict get $entry w]
    set length [dict get $entry l]
    set scale [dict get $cap_scale [::sizer::estimate::passive $corner]]
    return [expr {$scale * $::sizer::sizes::mim_area_ff * $side * $length
        + 2 * $::sizer::sizes::mim_edge_ff * ($side + $length)}]
}

# CHAIN
# Gain, stage gains, current and constraints of a sizes dict at a corner.
# Options:
#   -wiring  a dict of node (input n1 n2 output) to {ground twin others}
#            in fF; a twin coupling counts twice in the half circuit, and
#            coupling to other nodes is taken to ground
#   -loops   a fixed load on each node (input n1 n2 output) in fF
#   -loop    a loop section of the sizes, whose term (Rs with the OTA input
#            behind it, and the load gate held by Cint) loads each stage
#            output; core_ac has none, so the comparison with it leaves
#            the term out
proc ::sizer::model::evaluate {folder sizes corner args} {
    variable nodes
    variable load_ff
    variable cap_scale
    set options [dict create -wiring {} -loops {0 0 0 0} -loop {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            fail "unknown option '$key' (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    if {[dict get $sizes kit] ni $::sizer::tables::kits} {
        fail "kit '[dict get $sizes kit]' has no device tables"
    }
    lassign [::sizer::estimate::corner $corner] table_corner vdd

    set point [bias $folder $sizes $table_corner $vdd]
    set tables {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        dict set tables $device [list [::sizer::tables::load $folder $device $table_corner] \
            [::sizer::tables::load $folder $device $table_corner $::sizer::tables::wide_width]]
    }

    # Stages a side, and what their neutralisers put on the nodes
    set stages {}
    set loads {}
    set current 0.0
    set index 0
    set extra {0.0 0.0 0.0 0.0}
    foreach stage [dict get $sizes stages] {
        incr index
        set devices [dict get $stage devices]
        set input_entry [dict get $devices input]
        set load_entry [dict get $devices load]
        set input [parts {*}[dict get $tables sg13_lv_nmos] [dict get $input_entry l] \
            [table_fingers $input_entry] [dict get $point vov_n] [dict get $point vcm]]
        set load [parts {*}[dict get $tables sg13_lv_pmos] [dict get $load_entry l] \
            [table_fingers $load_entry] [dict get $point vov_p] [dict get $point vds_p]]
        switch -- [dict get $stage neutral] {
            none {set cn 0.0}
            mim {set cn [mim_ff [dict get $devices mim] $corner]}
            nmos {
                set parts [neutraliser [::sizer::tables::load_neutral $folder $table_corner] \
                    [dict get $devices neutral] [dict get $point vcm]]
                set cn [dict get $parts cn]
                lset extra [expr {$index - 1}] [expr {[lindex $extra $index-1] + [dict get $parts cgb]}]
                lset extra $index [expr {[lindex $extra $index] + [dict get $parts cj]}]
            }
        }
        lappend stages [stage $input [dict get $input_entry w] $load [dict get $load_entry w] $cn]
        set loads_of_stage {}
        foreach figure {gm cgd cgg} {
            lassign [dict get $load $figure] per_um share
            lappend loads_of_stage [expr {$per_um * [dict get $load_entry w] + 2 * $share}]
        }
        lappend loads $loads_of_stage
        set current [expr {$current + 2 * [dict get $devices input w] * [dict get $sizes density_ua_um] * 1e-3}]
    }

    # Loops' term on the stage outputs
    set terms {{0 0} {0 0} {0 0} {0 0}}
    if {[dict get $options -loop] ne ""} {
        set terms [::sizer::loops::node_terms \
            [::sizer::loops::sense_parts [dict get $options -loop] $corner $folder] $loads]
    }

    # Node capacitance and conductance to ground
    set wiring [dict get $options -wiring]
    set grounded {}
    set conductance {}
    foreach node $nodes loops [dict get $options -loops] added $extra term $terms {
        lassign $term term_ff term_us
        set total [expr {$loops + $added + $term_ff}]
        lappend conductance $term_us
        if {$wiring ne ""} {
            if {![dict exists $wiring $node]} {
                fail "the wiring holds no node '$node'"
            }
            set total [expr {$total + [node_ff {*}[dict get $wiring $node]]}]
        }
        lappend grounded $total
    }
    lset grounded 3 [expr {[lindex $grounded 3] + $load_ff}]

    set result [solve $stages $grounded $conductance]
    dict set result loop_terms $terms
    dict set result chain [dict create stages $stages grounded $grounded conductance $conductance loads $loads]
    dict set result current_ma $current
    dict set result constraints [dict create vcm [dict get $point vcm] \
        load_vds [dict get $point vds_p] load_vdsat [dict get $point vdsat_p] \
        saturation_margin [expr {[dict get $point vds_p] - [dict get $point vdsat_p]}] \
        load_gate [dict get $point load_gate]]
    return $result
}

# Wiring a node kind from the nodes of an extracted netlist, p and n averaged
proc ::sizer::model::extracted_wiring {path} {
    set parts [::sizer::wiring::nodes [::sizer::wiring::read $path]]
    set result {}
    foreach {node pair} {input {inp inn} n1 {n1p n1n} n2 {n2p n2n} output {outp outn}} {
        set values {}
        foreach part {ground twin others} {
            set sum 0.0
            foreach net $pair {
                set sum [expr {$sum + [dict get $parts $net $part]}]
            }
            lappend values [expr {$sum / 2}]
        }
        dict set result $node $values
    }
    return $result
}

# PROOF OF THE PREDICTION
# Holds the model to core_ac on the schematic and after extraction at
# every corner. The schematic error, the wiring term and the rest of the
# extraction loss are given apart, so that errors cannot cancel unseen.
# schematic and extracted are dicts of corner to gain in dB.
proc ::sizer::model::compare {folder sizes wiring schematic extracted {limit 1.5}} {
    set lines [list [format "%-8s %8s %8s %7s | %8s %7s %8s %7s %7s | %7s" corner \
        model ngspice error "+wiring" wiring extract loss rest error]]
    set failures {}
    dict for {corner simulated} $schematic {
        if {![dict exists $extracted $corner]} {
            fail "no extracted gain at $corner"
        }
        set bare [dict get [evaluate $folder $sizes $corner] gain_db]
        set wired [dict get [evaluate $folder $sizes $corner -wiring $wiring] gain_db]
        set measured [dict get $extracted $corner]
        set error [expr {$bare - $simulated}]
        set wiring_term [expr {$wired - $bare}]
        set loss [expr {$measured - $simulated}]
        set error_extracted [expr {$wired - $measured}]
        lappend lines [format "%-8s %8.2f %8.2f %+7.2f | %8.2f %+7.2f %8.2f %+7.2f %+7.2f | %+7.2f" \
            $corner $bare $simulated $error $wired $wiring_term $measured $loss \
            [expr {$loss - $wiring_term}] $error_extracted]
        if {abs($error) > $limit} {
            lappend failures [format "%s: %.2f dB off the schematic" $corner $error]
        }
        if {abs($error_extracted) > $limit} {
            lappend failures [format "%s: %.2f dB off the extracted core" $corner $error_extracted]
        }
    }
    return [list [join $lines \n] $failures]
}

# The rows of a signoff run's spec/values.csv, each as its five fields
proc ::sizer::model::values_rows {path what {hint ""}} {
    if {![file readable $path]} {
        fail "$what $path cannot be read$hint"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    # A place such as "tt, 3sigma of 40 samples" is quoted and holds commas
    package require csv
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path: '$line' does not have 5 fields"
        }
        lappend rows $fields
    }
    return $rows
}

# The model with the loops' term against the block's ac on the schematic,
# the term printed apart; no wiring on either side. Returns the table, the
# failures and the model's gain at each corner.
proc ::sizer::model::compare_block {folder sizes block {limit 1.5}} {
    set lines [list [format "%-8s %8s %8s %8s %8s %7s" corner bare loops model ac error]]
    set failures {}
    set gains {}
    dict for {corner simulated} $block {
        set bare [dict get [evaluate $folder $sizes $corner] gain_db]
        set loaded [dict get [evaluate $folder $sizes $corner -loop [dict get $sizes loop]] gain_db]
        dict set gains $corner $loaded
        set error [expr {$loaded - $simulated}]
        lappend lines [format "%-8s %8.2f %+8.2f %8.2f %8.2f %+7.2f" $corner $bare [expr {$loaded - $bare}] \
            $loaded $simulated $error]
        if {abs($error) > $limit} {
            lappend failures [format "%s: %.2f dB off the block on the schematic" $corner $error]
        }
    }
    return [list [join $lines \n] $failures $gains]
}

# The model with the loops' term and the wiring table against the block's
# ac after extraction. The wiring term is taken with the loops' term in
# place, so bare, loops and wiring add up to the model. extracted is a dict
# of corner to gain in dB.
proc ::sizer::model::compare_block_extracted {folder sizes wiring extracted {limit 1.5}} {
    set lines [list [format "%-8s %8s %8s %8s %8s %8s %7s" corner bare loops wiring model extract error]]
    set failures {}
    set loop [dict get $sizes loop]
    dict for {corner measured} $extracted {
        set bare [dict get [evaluate $folder $sizes $corner] gain_db]
        set loaded [dict get [evaluate $folder $sizes $corner -loop $loop] gain_db]
        set model [dict get [evaluate $folder $sizes $corner -loop $loop -wiring $wiring] gain_db]
        set error [expr {$model - $measured}]
        lappend lines [format "%-8s %8.2f %+8.2f %+8.2f %8.2f %8.2f %+7.2f" $corner $bare \
            [expr {$loaded - $bare}] [expr {$model - $loaded}] $model $measured $error]
        if {abs($error) > $limit} {
            lappend failures [format "%s: %.2f dB off the extracted block" $corner $error]
        }
    }
    return [list [join $lines \n] $failures]
}

# Extracted figures of one row from the sign-off run's spec values, as a
# dict of place to value
proc ::sizer::model::signoff_values {path row} {
    set result {}
    foreach fields [values_rows $path "sign-off values" "; run signoff first"] {
        lassign $fields name where value unit netlist
        if {$name ne $row} continue
        if {$netlist ne "layout"} {
            fail "$path: row $row at $where is '$value' on '$netlist', not an extracted figure"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$path: row $row at $where is '$value', not a number"
        }
        if {[dict exists $result $where]} {
            fail "$path holds row $row at $where twice"
        }
        dict set result $where $value
    }
    if {[dict size $result] == 0} {
        fail "$path holds no row $row"
    }
    return $result
}

# The extracted gains of the core (core_gain_1g9) and of the block
# (gain_1g9) at exactly the given corners, as {core GAINS block GAINS}
proc ::sizer::model::extracted_gains {path corners} {
    set result {}
    foreach {part row} {core core_gain_1g9 block gain_1g9} {
        set gains [signoff_values $path $row]
        foreach place [dict keys $gains] {
            if {$place ni $corners} {
                fail "$path: row $row at '$place' is at none of the corners [join $corners {, }]"
            }
        }
        set ordered {}
        foreach corner $corners {
            if {![dict exists $gains $corner]} {
                fail "$path holds no extracted $row at $corner"
            }
            dict set ordered $corner [dict get $gains $corner]
        }
        dict set result $part $ordered
    }
    return $result
}

# The gain_1g9_db that a signoff sim run printed for its bench at the
# corner. The ac bench prints a second line at ss_hot for its 125 C row
# ("ac ss_hot temp=125: ..."), so only the line of the corner alone is read.
proc ::sizer::model::printed_gain {output bench corner} {
    set pattern "^[regsub -all {\W} "$bench $corner" {\\&}]: (.*)$"
    if {![regexp -line $pattern $output -> figures]} {
        fail "signoff sim of $bench at $corner printed no line '$bench $corner: ...'"
    }
    if {![regexp {(?:^|[ ,])gain_1g9_db=([^, ]*)} $figures -> gain]} {
        fail "signoff sim of $bench at $corner printed no gain_1g9_db"
    }
    if {![string is double -strict $gain] || [regexp -nocase {nan|inf} $gain]} {
        fail "signoff sim of $bench at $corner printed gain_1g9_db=$gain, not a number"
    }
    return $gain
}

# A bench's gain on the schematic at each corner, one signoff sim run a
# corner without mismatch samples
proc ::sizer::model::schematic_gains {config corners {bench core_ac}} {
    set result {}
    foreach corner $corners {
        if {[catch {exec signoff sim $config $bench --schematic --corner $corner --samples 0 -j 2 \
                --out build/prediction/${bench}_$corner 2>@1} output]} {
            fail "signoff sim of $bench at $corner failed: [lindex [split [string trim $output] \n] end]"
        }
        dict set result $corner [printed_gain $output $bench $corner]
    }
    return $result
}

# The three comparisons of make prediction: the model against core_ac on
# the schematic and extracted, against the block's ac on the schematic, and
# against the block's ac after extraction. schematic and extracted are each
# {core GAINS block GAINS}. Returns the report and the failures.
proc ::sizer::model::prediction {folder sizes wiring schematic extracted {limit 1.5}} {
    lassign [compare $folder $sizes $wiring [dict get $schematic core] [dict get $extracted core] $limit] \
        core_text failures
    lassign [compare_block $folder $sizes [dict get $schematic block] $limit] block_text block_failures
    lassign [compare_block_extracted $folder $sizes $wiring [dict get $extracted block] $limit] \
        extracted_text extracted_failures
    lappend failures {*}$block_failures {*}$extracted_failures
    set report [join [list \
        "Gain at 1.9 GHz (dB): model, core_ac on the schematic and after extraction" \
        $core_text \
        "The loops' load is left out, as core_ac has none." \
        "Gain at 1.9 GHz (dB): model with the loops' term against the block's ac on the schematic" \
        $block_text \
        "Gain at 1.9 GHz (dB): model with the loops' term and the wiring table against the block's ac after extraction" \
        "The wiring table holds the core's nodes only, not the taps and sense resistors that the block adds to the stage outputs." \
        $extracted_text] \n]
    return [list $report $failures]
}

# Wiring a node kind from the wiring table at the sizes' own scales
proc ::sizer::model::fitted_wiring {path sizes} {
    return [wiring_at [::sizer::wiring::read_fit $path] \
        [lmap stage [dict get $sizes stages] {dict get $stage scale}]]
}

# Wiring a node kind, {ground twin others}, from the fit's coefficients
proc ::sizer::model::wiring_at {coefficients scales} {
    set result {}
    foreach {node net} {input inp n1 n1p n2 n2p output outp} {
        set parts [::sizer::wiring::fitted $coefficients $net $scales]
        dict set result $node [list [dict get $parts ground] [dict get $parts twin] [dict get $parts others]]
    }
    return $result
}
