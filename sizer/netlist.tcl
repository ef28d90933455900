namespace eval ::sizer::netlist {
    variable ports {inp inn outp outn n1p n1n n2p n2n pg1p pg1n pg2p pg2n pg3p pg3n vdd vss}
}

proc ::sizer::netlist::um {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return ${text}u
}

proc ::sizer::netlist::ua {value} {
    return [um $value]
}

proc ::sizer::netlist::instance {name drain gate source bulk device width length fingers} {
    return [format "%-9s %s %s %s %s %s w=%s l=%s ng=%d" \
        $name $drain $gate $source $bulk $device [um $width] [um $length] $fingers]
}

# Stage i reads the nodes of stage i-1 and drives its own pair. Each
# transistor drives the output of the opposite side, so every stage
# keeps the sign of the differential signal.
proc ::sizer::netlist::stage_nodes {index} {
    set inputs [expr {$index == 1 ? {inp inn} : [list n[expr {$index - 1}]p n[expr {$index - 1}]n]}]
    set outputs [expr {$index == 3 ? {outp outn} : [list n${index}p n${index}n]}]
    return [list $inputs $outputs]
}

proc ::sizer::netlist::core_lines {sizes} {
    variable ports
    set lines [list ".subckt dcamp_core [join $ports]"]
    set index 0
    foreach stage [dict get $sizes stages] {
        incr index
        lassign [stage_nodes $index] inputs outputs
        set devices [dict get $stage devices]
        lappend lines "* STAGE $index"

        foreach side {p n} output $outputs gate [lreverse $inputs] opposite $inputs {
            set suffix [string toupper $side]
            foreach half {A B} {
                set entry [dict get $devices input]
                lappend lines [instance XMN$index${suffix}_$half $output $gate vss vss \
                    [dict get $entry device] [expr {[dict get $entry w] / 2.0}] \
                    [dict get $entry l] [expr {[dict get $entry fingers] / 2}]]
            }
            foreach half {A B} {
                set entry [dict get $devices load]
                lappend lines [instance XMP$index${suffix}_$half $output pg$index$side vdd vdd \
                    [dict get $entry device] [expr {[dict get $entry w] / 2.0}] \
                    [dict get $entry l] [expr {[dict get $entry fingers] / 2}]]
            }
            if {[dict get $stage neutral] eq "nmos"} {
                foreach half {A B} {
                    set entry [dict get $devices neutral]
                    lappend lines [instance XMC$index${suffix}_$half $output $opposite $output vss \
                        [dict get $entry device] [expr {[dict get $entry w] / 2.0}] \
                        [dict get $entry l] [expr {[dict get $entry fingers] / 2}]]
                }
            }

            # The top plate is on the output, the bottom plate on the input
            if {[dict get $stage neutral] eq "mim"} {
                set entry [dict get $devices mim]
                lappend lines [format "%-9s %s %s %s w=%s l=%s" XMC$index$suffix $output $opposite \
                    [dict get $entry device] [um [dict get $entry w]] [um [dict get $entry l]]]
            }
        }

        # Row-end dummies, one finger each, held off on their own rail
        set rows {input MN vss load MP vdd}
        if {[dict get $stage neutral] eq "nmos"} {
            lappend rows neutral MC vss
        }
        foreach {role prefix rail} $rows {
            set entry [dict get $devices $role]
            foreach end {L R} {
                lappend lines [instance XD$prefix${index}_$end $rail $rail $rail $rail \
                    [dict get $entry device] [dict get $entry finger_w] [dict get $entry l] 1]
            }
        }
    }
    lappend lines ".ends dcamp_core"
    return $lines
}

# The replica is repeated whole input units, as it will be drawn. Its feed
# is ideal, so the cell serves the benches only and is never a library cell.
proc ::sizer::netlist::bias_lines {sizes} {
    set lines [list ".subckt dcamp_bias vcm vref vss"]
    lappend lines "* REPLICA"
    for {set copy 1} {$copy <= [dict get $sizes replica units]} {incr copy} {
        lappend lines [device XMR$copy vcm vcm vss vss [dict get $sizes unit input]]
    }
    lappend lines "* FEED"
    lappend lines [format "%-9s %s %s %s" IFEED vref vcm [ua [::sizer::sizes::replica_ua $sizes]]]
    lappend lines ".ends dcamp_bias"
    return $lines
}

# LOOP, BIAS AND TOP CELLS

proc ::sizer::netlist::device {name drain gate source bulk entry} {
    return [instance $name $drain $gate $source $bulk [dict get $entry device] \
        [dict get $entry w] [dict get $entry l] [dict get $entry fingers]]
}

proc ::sizer::netlist::mim {name top bottom entry} {
    return [format "%-9s %s %s cap_cmim w=%s l=%s" $name $top $bottom \
        [um [dict get $entry w]] [um [dict get $entry l]]]
}

proc ::sizer::netlist::require_block {sizes} {
    foreach key {loop bias} {
        if {![dict exists $sizes $key]} {
            return -code error -errorcode {SIZER NETLIST} "the sizes have no $key section, which the block needs"
        }
    }
    if {![dict exists $sizes bias up_units]} {
        return -code error -errorcode {SIZER NETLIST} "the sizes have no bias up_units; make size derives them"
    }
}

# One side's loop. The sensing input's diode feeds the PMOS that sources
# into the drive node, so a rising output raises the load gate.
proc ::sizer::netlist::loop_lines {sizes} {
    set loop [dict get $sizes loop]
    set lines [list ".subckt dcamp_loop out vcm tail drive gate vdd vss"]
    lappend lines "* SENSE"
    set sense [dict get $loop sense]
    lappend lines [format "%-9s %s %s %s rhigh w=%s l=%s" XRS out sense vss \
        [um [dict get $sense w]] [um [dict get $sense l]]]
    lappend lines "* INPUT PAIR"
    lappend lines [device XMS up sense common vss [dict get $loop input]]
    lappend lines [device XMR down vcm common vss [dict get $loop input]]
    lappend lines [device XMT common tail vss vss [dict get $loop tail]]
    lappend lines "* MIRRORS"
    lappend lines [device XMPU up up vdd vdd [dict get $loop pmirror]]
    lappend lines [device XMPD down down vdd vdd [dict get $loop pmirror]]
    lappend lines [device XMPO drive up vdd vdd [dict get $loop pmirror]]
    lappend lines [device XMPC copy down vdd vdd [dict get $loop pmirror]]
    lappend lines [device XMNC copy copy vss vss [dict get $loop nmirror]]
    lappend lines [device XMNO drive copy vss vss [dict get $loop nmirror]]
    lappend lines "* INTEGRATOR"
    lappend lines [mim XCI gate vdd [dict get $loop cint]]
    lappend lines ".ends dcamp_loop"
    return $lines
}

# ibias enters the reference through the shift resistor, which holds the
# cascodes' gates one drop above the bottoms' so that the reference and
# its copy see the same drain. The copy feeds the up-mirror's diode side,
# whose cascode gate comes from a diode of its own, so that every output
# unit's bottom sits at the diode unit's drain. The diode units are the
# output units trimmed in width to the replica's ratio. The up-mirror
# feeds the replica and the OTA tails' diode.
proc ::sizer::netlist::reference_lines {sizes} {
    set bias [dict get $sizes bias]
    set lines [list ".subckt dcamp_ref ibias vcm tail vdd vss"]
    lappend lines "* REFERENCE"
    set shift [dict get $bias shift]
    lappend lines [format "%-9s %s %s %s rhigh w=%s l=%s" XRSH ibias ref vss \
        [um [dict get $shift w]] [um [dict get $shift l]]]
    lappend lines [device XMB refb ref vss vss [dict get $bias reference]]
    lappend lines [device XMBC ref ibias refb vss [dict get $bias reference_cascode]]
    lappend lines [device XMC copyb ref vss vss [dict get $bias reference]]
    lappend lines [device XMCC pgate ibias copyb vss [dict get $bias reference_cascode]]
    lappend lines "* CASCODE BIAS"
    lappend lines [device XMK pcas ref vss vss [dict get $bias cascode_copy]]
    lappend lines [device XMQ pcas pcas vdd vdd [dict get $bias cascode_bias]]
    lappend lines "* UP-MIRROR"
    dict with bias up_units {}
    set diode_side [::sizer::sizes::diode_side $sizes]
    for {set copy 1} {$copy <= $diode} {incr copy} {
        lappend lines [device XMUD$copy upd pgate vdd vdd [dict get $diode_side up]]
        lappend lines [device XMUDC$copy pgate pcas upd vdd [dict get $diode_side up_cascode]]
    }
    for {set copy 1} {$copy <= $output} {incr copy} {
        lappend lines [device XMUO$copy upo pgate vdd vdd [dict get $bias up]]
        lappend lines [device XMUOC$copy vcm pcas upo vdd [dict get $bias up_cascode]]
    }
    lappend lines "* REPLICA"
    set unit [dict get $sizes unit input]
    for {set copy 1} {$copy <= [dict get $sizes replica units]} {incr copy} {
        lappend lines [device XMR$copy vcm vcm vss vss $unit]
    }

    # One feed for each diode unit, so that the OTAs' tail current does not
    # move with the up-mirror's ratio
    lappend lines "* TAIL BIAS"
    for {set copy 1} {$copy <= $diode} {incr copy} {
        lappend lines [device XMF$copy feedd pgate vdd vdd [dict get $bias feed]]
        lappend lines [device XMFC$copy tail pcas feedd vdd [dict get $bias feed_cascode]]
    }
    for {set copy 1} {$copy <= [dict get $bias tail_diode_units]} {incr copy} {
        lappend lines [device XMT$copy tail tail vss vss [dict get $sizes loop tail]]
    }
    lappend lines "* DECOUPLING"
    lappend lines [mim XCV vcm vss [dict get $bias decouple]]
    lappend lines ".ends dcamp_ref"
    return $lines
}

# The block, or its probe twin with every loop broken between the OTA's
# drive and the integrating node, both brought out as pins
proc ::sizer::netlist::top_lines {cell} {
    set ports {inp inn outp outn vcm ibias vdd vss}
    set breaks {}
    if {$cell eq "dcamp_probe"} {
        foreach loop {1p 1n 2p 2n 3p 3n} {
            lappend breaks d$loop g$loop
        }
    }
    set lines [list ".subckt $cell [join [concat $ports $breaks]]"]
    set gates [lmap loop {1p 1n 2p 2n 3p 3n} {expr {$cell eq "dcamp_probe" ? "g$loop" : "pg$loop"}}]
    lappend lines [format "%-9s inp inn outp outn n1p n1n n2p n2n %s vdd vss dcamp_core" XCORE [join $gates]]
    lappend lines [format "%-9s ibias vcm tail vdd vss dcamp_ref" XREF]
    foreach loop {1p 1n 2p 2n 3p 3n} out {n1p n1n n2p n2n outp outn} gate $gates {
        set drive [expr {$cell eq "dcamp_probe" ? "d$loop" : $gate}]
        lappend lines [format "%-9s %s vcm tail %s %s vdd vss dcamp_loop" XLOOP[string toupper $loop] $out $drive $gate]
    }
    lappend lines ".ends $cell"
    return $lines
}

# Writes one cell of the sizes. Nothing is written unless the sizes file
# is valid, and an existing netlist is replaced only once the new one is whole.
proc ::sizer::netlist::write {cell sizes_path out_path} {
    set titles {
        dcamp_core "the three gain stages of dcamp"
        dcamp_bias "the reference bias of dcamp_core, for benches only"
        dcamp "the three stages with their control loops and bias"
        dcamp_probe "dcamp with each loop broken for the loop-gain bench, for benches only"
    }
    if {![dict exists $titles $cell]} {
        return -code error "no cell '$cell' (known: [join [dict keys $titles] {, }])"
    }
    set sizes [::sizer::sizes::load $sizes_path]
    set lines [list \
        "* $cell: [dict get $titles $cell]" \
        "* Generated by sizer (tclsh sizer/sizer.tcl netlist) from $sizes_path. Do not edit." \
        ""]
    switch -- $cell {
        dcamp_core {
            lappend lines {*}[core_lines $sizes]
        }
        dcamp_bias {
            lappend lines {*}[bias_lines $sizes]
        }
        dcamp {
            require_block $sizes
            lappend lines {*}[loop_lines $sizes] "" {*}[reference_lines $sizes] "" {*}[top_lines dcamp]
        }
        dcamp_probe {
            require_block $sizes
            lappend lines {*}[top_lines dcamp_probe]
        }
    }

    set temporary $out_path.partial
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $out_path
    return $out_path
}

proc ::sizer::netlist::write_core {sizes_path out_path} {
    return [write dcamp_core $sizes_path $out_path]
}

proc ::sizer::netlist::write_bias {sizes_path out_path} {
    return [write dcamp_bias $sizes_path $out_path]
}
