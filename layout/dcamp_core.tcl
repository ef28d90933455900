namespace eval dcamp {
    variable rules {}
    variable fet_cells {}
}

# UNITS AND SHAPES

proc dcamp::nm {microns} {
    return [expr {int(round($microns * 1000.0))}]
}

proc dcamp::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc dcamp::snap {nanometres} {
    return [expr {5 * int(floor($nanometres / 5.0 + 0.5))}]
}

proc dcamp::rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# via area and both metals 50 nm around it
proc dcamp::via {level x0 y0 x1 y1} {
    set below [expr {$level == 1 ? "m1" : "m$level"}]
    set above m[expr {$level + 1}]
    foreach layer [list $below $above] {
        rect $layer [expr {$x0 - 50}] [expr {$y0 - 50}] [expr {$x1 + 50}] [expr {$y1 + 50}]
    }
    rect via$level $x0 $y0 $x1 $y1
}

proc dcamp::via_at {level x y} {
    via $level [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

proc dcamp::pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    select area label
    port make
    select clear
}

# KIT RULES

proc dcamp::load_rules {} {
    variable rules
    set rules {}
    foreach key {contact_size diff_surround gate_to_diffcont gate_to_polycont gate_extension
                 poly_surround diff_spacing diff_gate_space metal_spacing mmetal_spacing sub_surround} {
        dict set rules $key [nm [dict get $sg13g2::ruleset $key]]
    }
    dict with rules {
        dict set rules bar [expr {$contact_size + 2 * $diff_surround}]
        dict set rules pad [expr {$contact_size / 2 + 50}]
        dict set rules metal_inset [expr {$diff_surround - 50}]
        dict set rules top_extension [expr {$gate_to_polycont + $contact_size / 2 + $poly_surround}]
        dict set rules row_clearance $diff_spacing
        dict set rules metal_pitch [expr {300 + $mmetal_spacing}]

        # Gates stay 0.3 um clear of a tap's implant (pSD.i, pSD.j), which Magic
        # draws 30 nm past the tap.
        dict set rules ring_clearance [expr {max($gate_extension + $diff_gate_space, 330)}]

        # The two gate tracks of a row sit 0.6 um apart instead of at minimum
        # space; that halves the coupling between the two inputs of a stage.
        dict set rules track_pitch [expr {300 + 610}]
    }
}

proc dcamp::rule {key} {
    variable rules
    return [dict get $rules $key]
}

# DEVICES

proc dcamp::pitch {length} {
    return [expr {$length + 2 * [rule gate_to_diffcont]}]
}

proc dcamp::island_width {fingers length} {
    return [expr {$fingers * [pitch $length] + [rule bar]}]
}

# The generator takes w per finger, not the netlist's total.
proc dcamp::fet_cell {device fingers width length} {
    variable fet_cells
    set key [list $device $fingers $width $length]
    if {[dict exists $fet_cells $key]} {
        return [dict get $fet_cells $key]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$device generated \
        w [um $width] l [um $length] nf $fingers m 1 guard 0 topc 1 botc 0 \
        conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set cell [instance list celldef generated]
    if {$cell eq ""} {
        error "the generator drew no $device of $fingers fingers"
    }
    select cell generated
    delete
    dict set fet_cells $key $cell
    return $cell
}

# place by diffusion corner, then check the drawing
proc dcamp::place_fet {name device fingers width length left bottom} {
    set cell [fet_cell $device $fingers $width $length]
    set span [island_width $fingers $length]
    set x [expr {$left + $span / 2}]
    set y [expr {$bottom + $width / 2 + ([rule top_extension] - [rule gate_extension]) / 2}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    select cell $name
    set drawn [lmap value [box values] {nm $value}]
    select clear
    set well [expr {$device eq "sg13_lv_pmos" ? [rule sub_surround] : 0}]
    set expected [list [expr {$left - $well}] [expr {$bottom - max($well, [rule gate_extension])}] \
        [expr {$left + $span + $well}] [expr {$bottom + $width + max($well, [rule top_extension])}]]
    if {$drawn ne $expected} {
        error "$name from the generator spans [lmap value $drawn {um $value}] um,\
            not [lmap value $expected {um $value}] um"
    }
}

# RINGS

proc dcamp::ring {diffusion contact x0 y0 x1 y1} {
    set bar [rule bar]
    set bars [list \
        [list $x0 $y0 $x1 [expr {$y0 + $bar}]] \
        [list $x0 [expr {$y1 - $bar}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $bar}] $y1] \
        [list [expr {$x1 - $bar}] $y0 $x1 $y1]]
    foreach layer [list $diffusion $contact m1] inset [list 0 [rule diff_surround] [rule metal_inset]] {
        foreach piece $bars {
            lassign $piece a b c d
            rect $layer [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
    }
}

# ROWS

# Heights inside one ringed row, from the outer edge of its bottom bar
proc dcamp::row_levels {width} {
    set bar [rule bar]
    set diffusion_bottom [expr {$bar + [rule ring_clearance]}]
    set diffusion_top [expr {$diffusion_bottom + $width}]
    set gate [expr {$diffusion_top + [rule gate_to_polycont]}]
    set track1 [expr {$gate - [rule contact_size] / 2 + 150}]
    set track2 [expr {$track1 + [rule track_pitch]}]
    set inner_top [snap [expr {$track2 + 150 + [rule metal_spacing] - [rule metal_inset]}]]
    set centre [expr {($diffusion_bottom + $diffusion_top) / 2}]
    set spread [snap [expr {max([rule metal_pitch] / 2, $width / 4)}]]

    # A drain's metal2 runs from the middle of its column to its own bus only,
    # which keeps it away from the other bus and the gate tracks. It stays at
    # least 0.56 um long for the metal2 area rule (Mn.d).
    set reach [expr {max($spread + 150, 560)}]
    if {$reach > $width / 2 - [rule diff_surround]} {
        error "fingers of [um $width] um are too narrow for two output buses"
    }
    return [dict create \
        diffusion_bottom $diffusion_bottom diffusion_top $diffusion_top \
        contact_bottom [expr {$diffusion_bottom + [rule diff_surround]}] \
        contact_top [expr {$diffusion_top - [rule diff_surround]}] \
        gate $gate track1 $track1 track2 $track2 \
        bus_p [expr {$centre - $spread}] bus_n [expr {$centre + $spread}] \
        strip_p [list [expr {$centre - $reach}] $centre] \
        strip_n [list $centre [expr {$centre + $reach}]] \
        height [expr {$inner_top + $bar}]]
}

# dummy, P_A, N_A, N_B, P_B, dummy
# A neutraliser has both ends on its output, so unlike the other rows it
# cannot share diffusion between segments: each segment is an island.
proc dcamp::row_islands {kind entry} {
    set half [expr {[dict get $entry fingers] / 2}]
    if {$kind ne "neutral" && $half % 2} {
        error "halves of $half fingers cannot have a source at both ends"
    }
    set segments [list {dummy - 1} [list half p $half] [list half n $half] \
        [list half n $half] [list half p $half] {dummy - 1}]
    if {$kind eq "neutral"} {
        return [lmap segment $segments {list $segment}]
    }
    return [list $segments]
}

proc dcamp::island_fingers {island} {
    set fingers 0
    foreach segment $island {
        incr fingers [lindex $segment 2]
    }
    return $fingers
}

proc dcamp::row_width {kind entry} {
    set length [nm [dict get $entry l]]
    set islands [row_islands $kind $entry]
    set width [expr {([llength $islands] - 1) * [rule diff_spacing]}]
    foreach island $islands {
        incr width [island_width [island_fingers $island] $length]
    }
    return $width
}

# one ringed row, returning where its buses and gate tracks end
proc dcamp::draw_row {name kind entry centre x0 x1 y0 nets} {
    set device [dict get $entry device]
    set width [nm [dict get $entry finger_w]]
    set length [nm [dict get $entry l]]
    set step [pitch $length]
    set pad [rule pad]
    set levels [row_levels $width]
    set y1 [expr {$y0 + [dict get $levels height]}]
    set rail [dict get $nets rail]

    # ring
    if {$device eq "sg13_lv_pmos"} {
        ring nsd nsc $x0 $y0 $x1 $y1
    } else {
        ring psd psc $x0 $y0 $x1 $y1
    }
    set ring_bottom [expr {$y0 + [rule bar] - [rule metal_inset]}]
    set ring_top [expr {$y1 - [rule bar] + [rule metal_inset]}]

    # devices
    set columns {}
    set fingers {}
    set left [snap [expr {$centre - [row_width $kind $entry] / 2}]]
    set index 0
    foreach island [row_islands $kind $entry] {
        set count [island_fingers $island]
        place_fet $name$index $device $count $width $length $left \
            [expr {$y0 + [dict get $levels diffusion_bottom]}]
        set first [expr {$left + [rule bar] / 2}]
        set column 0
        foreach segment $island {
            lassign $segment role side count
            if {$role eq "dummy"} {
                set out $rail
                set gate_net $rail
            } else {
                set out [dict get $nets out_$side]
                set gate_net [dict get $nets gate_$side]
            }
            for {set offset 0} {$offset <= $count} {incr offset} {
                set x [expr {$first + ($column + $offset) * $step}]
                set net $out
                if {$kind ne "neutral" && $offset % 2 == 0} {
                    set net $rail
                }
                if {[dict exists $columns $x] && [dict get $columns $x] ne $net} {
                    error "$name joins [dict get $columns $x] and $net in one diffusion"
                }
                dict set columns $x $net
            }
            for {set offset 0} {$offset < $count} {incr offset} {
                lappend fingers [list [expr {$first + ($column + $offset) * $step + $step / 2}] $gate_net]
            }
            incr column $count
        }
        set left [expr {$left + [island_width $column $length] + [rule diff_spacing]}]
        incr index
    }

    # sources and dummies to the ring, drains to their buses
    set bus_start {}
    foreach x [lsort -integer [dict keys $columns]] {
        set net [dict get $columns $x]
        if {$net eq $rail} {
            rect m1 [expr {$x - $pad}] $ring_bottom [expr {$x + $pad}] \
                [expr {$y0 + [dict get $levels contact_bottom]}]
            continue
        }
        set side [expr {$net eq [dict get $nets out_p] ? "p" : "n"}]
        lassign [dict get $levels strip_$side] bottom top
        rect m2 [expr {$x - $pad}] [expr {$y0 + $bottom}] [expr {$x + $pad}] [expr {$y0 + $top}]
        via 1 [expr {$x - 100}] [expr {$y0 + $bottom + 50}] [expr {$x + 100}] [expr {$y0 + $top - 50}]
        via_at 2 $x [expr {$y0 + [dict get $levels bus_$side]}]
        if {![dict exists $bus_start $side]} {
            dict set bus_start $side $x
        }
    }

    # gate bars, one for each run of fingers on one net
    set runs {}
    foreach finger $fingers {
        lassign $finger x net
        lassign [lindex $runs end] start end previous
        if {[llength $runs] && $previous eq $net && $net ne $rail} {
            lset runs end [list $start $x $net]
        } else {
            lappend runs [list $x $x $net]
        }
    }

    # gate tracks
    set track1 [expr {$y0 + [dict get $levels track1]}]
    set track2 [expr {$y0 + [dict get $levels track2]}]
    set bar_bottom [expr {$y0 + [dict get $levels gate] - [rule contact_size] / 2}]
    set bar_top [expr {$track1 + 150}]
    set track1_x {}
    set track2_x {}
    foreach run $runs {
        lassign $run start end net
        set middle [snap [expr {($start + $end) / 2}]]
        if {$net eq $rail} {
            rect m1 [expr {$start - $pad}] $bar_bottom [expr {$end + $pad}] $ring_top
            continue
        }
        rect m1 [expr {$start - $pad}] $bar_bottom [expr {$end + $pad}] $bar_top
        if {$net eq [dict get $nets gate_p]} {
            via_at 1 $middle $track1
            lappend track1_x $middle
        } else {
            rect m1 [expr {$middle - $pad}] $bar_bottom [expr {$middle + $pad}] [expr {$track2 + 150}]
            via_at 1 $middle $track2
            lappend track2_x $middle
        }
    }
    set track1_x [lsort -integer $track1_x]
    rect m2 [expr {[lindex $track1_x 0] - 150}] [expr {$track1 - 150}] \
        [expr {[lindex $track1_x end] + 150}] [expr {$track1 + 150}]

    return [dict create \
        bus_p [list [dict get $bus_start p] [expr {$y0 + [dict get $levels bus_p]}]] \
        bus_n [list [dict get $bus_start n] [expr {$y0 + [dict get $levels bus_n]}]] \
        track1 [list [lindex $track1_x end] $track1] \
        track2 [list [lindex [lsort -integer $track2_x] 0] $track2]]
}

# BLOCK

# One finger width and length a role, since the rows of a role share a band
proc dcamp::role_entries {stages} {
    set entries {}
    set index 0
    foreach stage $stages {
        incr index
        dict for {role entry} [dict get $stage devices] {
            set shape [dict filter $entry key finger_w l]
            if {![dict exists $entries $role]} {
                dict set entries $role $entry
            } elseif {$shape ne [dict filter [dict get $entries $role] key finger_w l]} {
                error "stage $index draws its $role fingers unlike the stages before it"
            }
        }
    }
    return $entries
}

proc dcamp::main {} {
    lappend ::auto_path [file join [pwd] sizer]
    package require sizer
    load_rules
    set stages [dict get [::sizer::sizes::load design/dcamp.sizes] stages]
    set entries [role_entries $stages]

    units microns
    drc off
    cellname create dcamp_core
    load dcamp_core

    # bands
    set bar [rule bar]
    set well [rule sub_surround]
    set height {}
    dict for {role entry} $entries {
        dict set height $role [dict get [row_levels [nm [dict get $entry finger_w]]] height]
    }
    set band_y [dict create input 0]
    set lower_top [dict get $height input]
    if {[dict exists $entries neutral]} {
        dict set band_y neutral [expr {[dict get $height input] - $bar}]
        set lower_top [expr {[dict get $band_y neutral] + [dict get $height neutral]}]
    }
    dict set band_y load [expr {$lower_top + 2 * $well}]
    set load_top [expr {[dict get $band_y load] + [dict get $height load]}]
    set top [expr {$load_top + $well}]

    # Two trunks a channel, kept 0.85 um apart to hold down the coupling
    # between the two sides.
    set channel 2000
    set trunk_offset {p 450 n 1600}
    set spans {}
    set x $channel
    foreach stage $stages {
        set widest 0
        dict for {role entry} [dict get $stage devices] {
            set kind [expr {$role eq "neutral" ? "neutral" : "amplifier"}]
            set widest [expr {max($widest, [row_width $kind $entry])}]
        }
        set span [expr {$widest + 2 * ([rule row_clearance] + $bar)}]
        lappend spans [list $x [expr {$x + $span}]]
        set x [expr {$x + $span + $channel}]
    }
    set first_x [lindex $spans 0 0]
    set last_x [lindex $spans end 1]

    # rows
    set trunk_x {}
    set trunk_y {}
    set pins {}
    set index 0
    foreach stage $stages span $spans {
        incr index
        lassign [::sizer::netlist::stage_nodes $index] inputs outputs
        lassign $inputs in_p in_n
        lassign $outputs out_p out_n
        lassign $span x0 x1
        foreach side {p n} net [list $in_p $in_n] out [list $out_p $out_n] {
            dict set trunk_x $net [expr {$x0 - $channel + [dict get $trunk_offset $side]}]
            dict set trunk_x $out [expr {$x1 + [dict get $trunk_offset $side]}]
        }
        set gates [dict create \
            input [list $in_n $in_p] neutral [list $in_p $in_n] load [list pg${index}p pg${index}n]]
        foreach role [dict keys [dict get $stage devices]] {
            set kind [expr {$role eq "neutral" ? "neutral" : "amplifier"}]
            lassign [dict get $gates $role] gate_p gate_n
            set nets [dict create rail [expr {$role eq "load" ? "vdd" : "vss"}] \
                gate_p $gate_p gate_n $gate_n out_p $out_p out_n $out_n]
            set ends [draw_row [string totitle $role]$index $kind [dict get $stage devices $role] \
                [expr {($x0 + $x1) / 2}] $x0 $x1 [dict get $band_y $role] $nets]

            # outputs to the trunks on the right
            foreach side {p n} {
                lassign [dict get $ends bus_$side] x y
                set net [dict get $nets out_$side]
                set trunk [dict get $trunk_x $net]
                rect m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$trunk + 150}] [expr {$y + 150}]
                via_at 3 $trunk $y
                dict lappend trunk_y $net $y
            }

            # load gates to pins on top
            if {$role eq "load"} {
                lassign [dict get $ends track2] x y
                rect m2 [expr {$x - 250}] [expr {$y - 150}] [expr {$x + 250}] [expr {$y + 150}]
                via_at 2 $x $y
                rect m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] $top
                dict set pins $gate_n [list m3 [expr {$x - 150}] [expr {$top - 300}] [expr {$x + 150}] $top]
                set x [expr {$x - 2 * [rule metal_pitch]}]
                set y [lindex [dict get $ends track1] 1]
                via_at 2 $x $y
                rect m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] $top
                dict set pins $gate_p [list m3 [expr {$x - 150}] [expr {$top - 300}] [expr {$x + 150}] $top]
                continue
            }

            # other gates from the trunks on the left
            foreach track {track1 track2} side {p n} {
                lassign [dict get $ends $track] x y
                set net [dict get $nets gate_$side]
                set trunk [dict get $trunk_x $net]
                rect m2 [expr {$trunk - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
                via_at 2 $trunk $y
                rect m3 [expr {$trunk - 250}] [expr {$y - 150}] [expr {$trunk + 250}] [expr {$y + 150}]
                via_at 3 $trunk $y
                dict lappend trunk_y $net $y
            }
        }
    }

    # trunks
    dict for {net ys} $trunk_y {
        set x [dict get $trunk_x $net]
        set ys [lsort -integer $ys]
        set shape [list [expr {$x - 150}] [expr {[lindex $ys 0] - 150}] [expr {$x + 150}] [expr {[lindex $ys end] + 150}]]
        rect m4 {*}$shape
        dict set pins $net [list m4 {*}$shape]
    }

    # well and rails
    rect nwell [expr {$first_x - $well}] [expr {[dict get $band_y load] - $well}] [expr {$last_x + $well}] $top
    set inset [rule metal_inset]
    set rails [dict create \
        vss [list m1 [expr {$first_x + $inset}] $inset [expr {$last_x - $inset}] [expr {$bar - $inset}]] \
        vdd [list m1 [expr {$first_x + $inset}] [expr {$load_top - $bar + $inset}] \
            [expr {$last_x - $inset}] [expr {$load_top - $inset}]]]
    dict for {net shape} $rails {
        rect {*}$shape
        dict set pins $net $shape
    }

    # ports in the order of the schematic
    foreach name $::sizer::netlist::ports {
        if {![dict exists $pins $name]} {
            error "port $name has no pin"
        }
        pin $name {*}[dict get $pins $name]
    }

    file mkdir build/gds
    gds write build/gds/dcamp_core.gds
    if {[feedback count] > 0} {
        error "Magic reported [feedback count] problems while writing the GDS"
    }
}

if {[catch {dcamp::main} message options]} {
    puts stderr "dcamp_core: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
