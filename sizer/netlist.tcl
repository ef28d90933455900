namespace eval ::sizer::netlist {
    variable ports {inp inn outp outn pg1p pg1n pg2p pg2n pg3p pg3n vdd vss}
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
    set entry [dict get $sizes unit input]
    set units [dict get $sizes replica units]
    set width [dict get $entry w]
    set feed [expr {$units * $width * [dict get $sizes density_ua_um]}]

    set lines [list ".subckt dcamp_bias vcm vref vss"]
    lappend lines "* REPLICA"
    for {set copy 1} {$copy <= $units} {incr copy} {
        lappend lines [instance XMR$copy vcm vcm vss vss \
            [dict get $entry device] $width [dict get $entry l] [dict get $entry fingers]]
    }
    lappend lines "* FEED"
    lappend lines [format "%-9s %s %s %s" IFEED vref vcm [ua $feed]]
    lappend lines ".ends dcamp_bias"
    return $lines
}

# Writes one cell of the sizes. Nothing is written unless the sizes file
# is valid, and an existing netlist is replaced only once the new one is whole.
proc ::sizer::netlist::write {cell sizes_path out_path} {
    set titles {
        dcamp_core "the three gain stages of dcamp"
        dcamp_bias "the reference bias of dcamp_core, for benches only"
    }
    if {![dict exists $titles $cell]} {
        return -code error "no cell '$cell' (known: [join [dict keys $titles] {, }])"
    }
    set sizes [::sizer::sizes::load $sizes_path]
    set lines [list \
        "* $cell: [dict get $titles $cell]" \
        "* Generated by sizer (tclsh sizer/sizer.tcl netlist) from $sizes_path. Do not edit." \
        ""]
    if {$cell eq "dcamp_core"} {
        lappend lines {*}[core_lines $sizes]
    } else {
        lappend lines {*}[bias_lines $sizes]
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
