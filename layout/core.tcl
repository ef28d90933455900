# dcamp_core: the three gain stages, drawn from the sizes. Sourced by the
# entry scripts after lib.tcl; dcamp::core::draw makes the cell in the
# open Magic session.

# DRAWN SCALES
# Each side is drawn as two halves with a source at both ends, which takes
# a whole even scale. The perturbation simulates other scales in a netlist
# form of its own, never through this script.
proc dcamp::drawn_scales {sizes_path} {
    set raw [::sizer::sizes::raw $sizes_path]
    if {![dict exists $raw stages]} return
    set index 0
    foreach stage [dict get $raw stages] {
        incr index
        if {[catch {dict get $stage scale} scale]} continue
        if {![string is entier -strict $scale] || $scale < 2 || $scale % 2} {
            error "stage $index scale '$scale' of $sizes_path is not a whole even number, and the layout draws whole even scales only"
        }
    }
}


# ROWS

# Heights inside one ringed row, measured from the outer edge of the ring bar
# on the channel side. Sources and drains face the channel, gates face away.
# The near track lies on the gate bars.
proc dcamp::row_levels {width} {
    set bar [rule bar]
    set diffusion_near [expr {$bar + [rule ring_clearance]}]
    set diffusion_far [expr {$diffusion_near + $width}]
    set gate [expr {$diffusion_far + [rule gate_to_polycont]}]

    # The gate bar overlaps the poly contacts by 20 nm on their far side
    # only, which leaves 0.35 um to the source and drain strips instead of
    # 0.21 um and halves its coupling to them.
    set bar_near [expr {$gate + [rule contact_size] / 2 - 20}]
    set near [expr {$bar_near + 150}]
    set far [expr {$near + [rule track_pitch]}]
    set inner [snap [expr {$far + 150 + [rule metal_spacing] - [rule metal_inset]}]]
    return [dict create \
        diffusion_near $diffusion_near diffusion_far $diffusion_far \
        contact_near [expr {$diffusion_near + [rule diff_surround]}] \
        drain_via [expr {$diffusion_near + [rule diff_surround] + 150}] \
        bar_near $bar_near bar_far [expr {$bar_near + 300}] near $near far $far \
        height [expr {$inner + $bar}]]
}

# dummy, P_A, N_A, N_B, P_B, dummy
proc dcamp::row_segments {entry} {
    set half [expr {[dict get $entry fingers] / 2}]
    if {$half % 2} {
        error "halves of $half fingers cannot have a source at both ends"
    }
    return [list {dummy - 1} [list half p $half] [list half n $half] \
        [list half n $half] [list half p $half] {dummy - 1}]
}

proc dcamp::row_width {entry} {
    set fingers 2
    foreach segment [row_segments $entry] {
        incr fingers [lindex $segment 2]
    }
    return [island_width [expr {$fingers - 2}] [nm [dict get $entry l]]]
}

# One ringed row. The ring's channel-side edge is at 'edge', and the row
# lies below it (direction -1) or above it (+1). The far track is drawn on
# its own metal. Returns the drain columns of each side and the gate tracks.
proc dcamp::draw_row {name entry centre x0 x1 edge direction nets far_metal} {
    set device [dict get $entry device]
    set width [nm [dict get $entry finger_w]]
    set length [nm [dict get $entry l]]
    set step [pitch $length]
    set pad [rule pad]
    set levels [row_levels $width]
    set rail [dict get $nets rail]
    set y [list apply {{edge direction level} {expr {$edge + $direction * $level}}} $edge $direction]

    # ring
    set far_edge [{*}$y [dict get $levels height]]
    set y0 [expr {min($edge, $far_edge)}]
    set y1 [expr {max($edge, $far_edge)}]
    if {$device eq "sg13_lv_pmos"} {
        ring nsd nsc $x0 $y0 $x1 $y1
    } else {
        ring psd psc $x0 $y0 $x1 $y1
    }
    set ring_near [{*}$y [expr {[rule bar] - [rule metal_inset]}]]
    set ring_far [{*}$y [expr {[dict get $levels height] - [rule bar] + [rule metal_inset]}]]

    # devices
    set left [snap [expr {$centre - [row_width $entry] / 2}]]
    set contacts [expr {$direction > 0 ? "top" : "bottom"}]
    set bottom [expr {min([{*}$y [dict get $levels diffusion_near]], [{*}$y [dict get $levels diffusion_far]])}]
    set segments [row_segments $entry]
    set count 0
    foreach segment $segments {
        incr count [lindex $segment 2]
    }
    place_fet $name $device $count $width $length $contacts $left $bottom

    set columns {}
    set fingers {}
    set first [expr {$left + [rule bar] / 2}]
    set column 0
    foreach segment $segments {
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
            set net [expr {$offset % 2 ? $out : $rail}]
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

    # sources and dummies to the ring, drains up one via for their straps
    set drains {p {} n {}}
    set drain_y [{*}$y [dict get $levels drain_via]]
    foreach x [lsort -integer [dict keys $columns]] {
        set net [dict get $columns $x]
        if {$net eq $rail} {
            rect m1 [expr {$x - $pad}] $ring_near [expr {$x + $pad}] [{*}$y [dict get $levels contact_near]]
            continue
        }
        via_at 1 $x $drain_y
        dict lappend drains [expr {$net eq [dict get $nets out_p] ? "p" : "n"}] $x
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
    set bar_near [{*}$y [dict get $levels bar_near]]
    set bar_far [{*}$y [dict get $levels bar_far]]
    set tracks {}
    foreach track {near far} {
        dict set tracks $track [dict create net [dict get $nets $track] \
            y [{*}$y [dict get $levels $track]] xs {}]
    }
    foreach run $runs {
        lassign $run start end net
        set middle [snap [expr {($start + $end) / 2}]]
        if {$net eq $rail} {
            rect m1 [expr {$start - $pad}] $bar_near [expr {$end + $pad}] $ring_far
            continue
        }
        rect m1 [expr {$start - $pad}] $bar_near [expr {$end + $pad}] $bar_far
        set track [expr {$net eq [dict get $nets near] ? "near" : "far"}]
        set track_y [dict get $tracks $track y]
        if {$track eq "far"} {
            rect m1 [expr {$middle - $pad}] $bar_near [expr {$middle + $pad}] \
                [expr {$track_y + $direction * 150}]
            stack $middle $track_y 1 $far_metal
        } else {
            via_at 1 $middle $track_y
        }
        dict set tracks $track xs [linsert [dict get $tracks $track xs] end $middle]
    }
    dict for {track info} $tracks {
        set xs [lsort -integer [dict get $info xs]]
        dict set tracks $track xs $xs
        if {[llength $xs] > 1} {
            set track_y [dict get $info y]
            set metal [expr {$track eq "far" ? $far_metal : 2}]
            rect m$metal [expr {[lindex $xs 0] - 150}] [expr {$track_y - 150}] \
                [expr {[lindex $xs end] + 150}] [expr {$track_y + 150}]
        }
    }

    return [dict create drains $drains drain_y $drain_y tracks $tracks]
}

# BLOCK

# One finger width and length a role, since the rows of a role share a band
proc dcamp::role_entries {stages} {
    set entries {}
    set index 0
    foreach stage $stages {
        incr index
        if {[dict exists $stage devices neutral]} {
            error "stage $index has a transistor neutraliser, which this layout does not draw"
        }
        foreach role {input load} {
            set entry [dict get $stage devices $role]
            set shape [dict filter $entry key finger_w l]
            if {![dict exists $entries $role]} {
                dict set entries $role $entry
            } elseif {$shape ne [dict filter [dict get $entries $role] key finger_w l]} {
                error "stage $index draws its $role fingers unlike the stages before it"
            }
        }

        # An input drain and the load drain across the channel share a strap
        set columns [lmap role {input load} {dict filter [dict get $stage devices $role] key fingers l}]
        if {[lindex $columns 0] ne [lindex $columns 1]} {
            error "stage $index has input and load rows of unlike fingers or length, whose drains do not line up"
        }
    }
    return $entries
}

# Draws dcamp_core from the sizes at sizes_path into the open Magic
# session. Returns its pins and output buses (name, then layer and
# rectangle in nm), the stage spans, each load ring with the direction it
# faces away from the band, the input band's height range, and the vss
# ring bar and vdd rail where the block ties them.
proc dcamp::draw_core {sizes_path} {
    drawn_scales $sizes_path
    set stages [dict get [::sizer::sizes::load $sizes_path] stages]
    set entries [role_entries $stages]
    set last [llength $stages]

    cellname create dcamp_core
    load dcamp_core

    # BANDS
    # The input rows of all stages share one band. Each load row faces its
    # input row across a channel, above the band in odd stages and below it
    # in even ones, so every stage turns its gates towards the channel of
    # the stage before and an output bus runs straight on into the next
    # stage's gates.
    set bar [rule bar]
    set well [rule sub_surround]
    set gap [expr {2 * $well}]
    set input_levels [row_levels [nm [dict get $entries input finger_w]]]
    set load_levels [row_levels [nm [dict get $entries load finger_w]]]
    set input_height [dict get $input_levels height]
    set load_height [dict get $load_levels height]

    # The n bus lies inside the input ring at the height of the next
    # stage's far track, and the p bus over the load drains.
    set n_level [expr {$input_height - [dict get $input_levels far]}]
    set p_level [expr {$gap + [dict get $load_levels drain_via]}]

    # STAGE SPANS
    set spans {}
    set x 0
    foreach stage $stages {
        set widest [expr {max([row_width [dict get $stage devices input]], [row_width [dict get $stage devices load]])}]
        set span [expr {$widest + 2 * ([rule row_clearance] + $bar)}]
        lappend spans [list $x [expr {$x + $span}]]
        set x [expr {$x + $span - $bar}]
    }
    set first_x [lindex $spans 0 0]
    set last_x [lindex $spans end 1]

    # ROWS
    set pins {}
    set buses {}
    set rows {}
    set index 0
    foreach stage $stages span $spans {
        incr index
        lassign [::sizer::netlist::stage_nodes $index] inputs outputs
        lassign $inputs in_p in_n
        lassign $outputs out_p out_n
        lassign $span x0 x1
        set centre [expr {($x0 + $x1) / 2}]
        set up [expr {$index % 2 ? 1 : -1}]
        set input_edge [expr {$up > 0 ? $input_height : 0}]
        set load_edge [expr {$input_edge + $up * $gap}]

        set nets [dict create rail vss gate_p $in_n gate_n $in_p near $in_p far $in_n out_p $out_p out_n $out_n]
        set input [draw_row Input$index [dict get $stage devices input] $centre $x0 $x1 \
            $input_edge [expr {-$up}] $nets 3]
        set nets [dict create rail vdd gate_p pg${index}p gate_n pg${index}n near pg${index}p far pg${index}n \
            out_p $out_p out_n $out_n]
        set load [draw_row Load$index [dict get $stage devices load] $centre $x0 $x1 \
            $load_edge $up $nets 2]
        set outer [expr {$load_edge + $up * $load_height}]
        dict set rows $index [dict create input $input load $load up $up \
            input_edge $input_edge load_edge $load_edge outer $outer \
            bus [dict create n [expr {$input_edge - $up * $n_level}] p [expr {$input_edge + $up * $p_level}]]]

        # load gates to pins on the outer edge
        set edge [expr {$outer + $up * $well}]
        set tracks [dict get $load tracks]
        set x [lindex [dict get $tracks far xs] end]
        set y [dict get $tracks far y]
        rect m2 [expr {$x - 250}] [expr {$y - 150}] [expr {$x + 250}] [expr {$y + 150}]
        via_at 2 $x $y
        rect m3 [expr {$x - 150}] [expr {$y - $up * 150}] [expr {$x + 150}] $edge
        dict set pins pg${index}n [list m3 [expr {$x - 150}] [expr {$edge - $up * 300}] [expr {$x + 150}] $edge]
        set x [expr {$x - 2 * [rule metal_pitch]}]
        set y [dict get $tracks near y]
        via_at 2 $x $y
        rect m3 [expr {$x - 150}] [expr {$y - $up * 150}] [expr {$x + 150}] $edge
        dict set pins pg${index}p [list m3 [expr {$x - 150}] [expr {$edge - $up * 300}] [expr {$x + 150}] $edge]

        # ring well
        rect nwell [expr {$x0 - $well}] [expr {$load_edge - $up * $well}] [expr {$x1 + $well}] $edge
    }

    # MIM NEUTRALISERS
    # Over the input row, the p MIM on the left and the n MIM on the right.
    # The p MIM's strap climbs to the p bus left of the n bus, so the two
    # outputs never cross, and its bottom plate reaches the p input beyond
    # the gates. The input row is mostly too short for the n MIM's bottom
    # plate to drop straight to its far track, and it then does so beside
    # the MIM.
    set reach {}
    set index 0
    foreach stage $stages span $spans {
        incr index
        if {![dict exists $stage devices mim]} continue
        set entry [dict get $stage devices mim]
        set row [dict get $rows $index]
        set up [dict get $row up]
        set tracks [dict get $row input tracks]
        set half [expr {[drawn_side [nm [dict get $entry w]]] / 2}]
        set half_l [expr {[drawn_side [nm [dict get $entry l]]] / 2}]
        set plate_half [expr {$half + [rule plate_surround]}]
        set below [expr {[rule plate_via] + 100}]
        set above [expr {[rule top_via] / 2 + [rule contact_to_top_via] - [rule contact_inset]}]
        set n_start [tcl::mathfunc::min {*}[concat [dict get $row input drains n] [dict get $row load drains n]]]
        set x_p [expr {$n_start - 150 - 300 - [rule top_width] / 2}]
        set x_n [expr {[lindex $span 1] - $bar - [rule row_clearance] - $plate_half}]
        if {$x_n - $x_p < 2 * $plate_half + [rule cap_spacing]} {
            error "stage $index has no room for its two MIMs side by side"
        }

        # p MIM
        set bus [dict get $row bus p]
        set y [expr {$bus - $up * ($above + $half_l)}]
        set input_y [expr {[dict get $row input_edge] - $up * ($input_height + $p_level)}]
        if {$up * ($y - $input_y) < $half_l + $below} {
            error "stage $index is too short for its p MIM"
        }
        draw_mim MC${index}P $entry $x_p $y $up [list $x_p $input_y 3] [list $bus 3]
        dict set reach $index p [dict create top $x_p bottom $x_p]

        # n MIM
        set bus [dict get $row bus n]
        set y [expr {$bus - $up * ($above + $half_l)}]
        set track_y [dict get $tracks far y]
        set via_x $x_n
        if {$up * ($y - $track_y) < $half_l + $below} {
            set via_x [expr {$x_n - $half - $below}]
        }
        draw_mim MC${index}N $entry $x_n $y $up [list $via_x $track_y 3] [list $bus 3]
        dict set reach $index n [dict create top $x_n bottom $via_x]
    }

    # OUTPUTS
    # Every drain column has a metal2 strap to its side's bus. The n bus goes
    # on as the next stage's far track. The p bus passes beyond the next
    # input ring to its middle run and drops in on metal2, under the far
    # track.
    set index 0
    foreach stage $stages {
        incr index
        lassign [::sizer::netlist::stage_nodes $index] inputs outputs
        set row [dict get $rows $index]
        set up [dict get $row up]
        foreach side {p n} net $outputs {
            set y [dict get $row bus $side]
            set ends {}
            foreach role {input load} {
                set drain_y [dict get $row $role drain_y]
                set low [expr {min($drain_y, $y) - 150}]
                set high [expr {max($drain_y, $y) + 150}]
                if {$high - $low < 560} {
                    set low [expr {$low - 130}]
                    set high [expr {$high + 130}]
                }
                foreach x [dict get $row $role drains $side] {
                    rect m2 [expr {$x - 130}] $low [expr {$x + 130}] $high
                    via_at 2 $x $y
                    lappend ends $x
                }
            }
            if {[dict exists $reach $index $side]} {
                lappend ends [dict get $reach $index $side top]
            }
            set ends [lsort -integer $ends]
            set start [lindex $ends 0]
            set end [lindex $ends end]
            if {$index < $last} {
                set next [dict get $rows [expr {$index + 1}] input tracks]
                if {$side eq "n"} {
                    set end [lindex [dict get $next far xs] end]
                    if {[dict exists $reach [expr {$index + 1}] n]} {
                        set end [expr {max($end, [dict get $reach [expr {$index + 1}] n bottom])}]
                    }
                } else {
                    set end [lindex [dict get $next near xs] 0]
                }
            }
            set shape [list m3 [expr {$start - 150}] [expr {$y - 150}] [expr {$end + 150}] [expr {$y + 150}]]
            rect {*}$shape
            dict set buses $net $shape
            # The inner buses are ports too, where the loops sense them
            if {$index == $last} {
                dict set pins $net $shape
            } else {
                dict set pins $net [list m3 [expr {$start - 150}] [expr {$y - 150}] [expr {$start + 150}] [expr {$y + 150}]]
            }
            if {$index < $last && $side eq "p"} {
                set bar_y [dict get $next near y]
                via_at 2 $end $y
                rect m2 [expr {$end - 130}] [expr {$y - $up * 150}] [expr {$end + 130}] [expr {$bar_y + $up * 150}]
            }
        }
    }

    # INPUTS
    # A short line beyond the first input ring stands in for the p bus of a
    # stage before it.
    set row [dict get $rows 1]
    set tracks [dict get $row input tracks]
    set up [dict get $row up]
    set x [lindex [dict get $tracks far xs] 0]
    set y [dict get $tracks far y]
    set far_end [lindex [dict get $tracks far xs] end]
    if {[dict exists $reach 1 n]} {
        set far_end [expr {max($far_end, [dict get $reach 1 n bottom])}]
    }
    rect m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$far_end + 150}] [expr {$y + 150}]
    dict set pins [dict get $tracks far net] [list m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]]
    set end [lindex [dict get $tracks near xs] 0]
    set start [expr {$end - 500}]
    if {[dict exists $reach 1 p]} {
        set start [dict get $reach 1 p bottom]
    }
    set bar_y [dict get $tracks near y]
    set y [expr {[dict get $row input_edge] - $up * ($input_height + $p_level)}]
    rect m3 [expr {$start - 150}] [expr {$y - 150}] [expr {$end + 150}] [expr {$y + 150}]
    via_at 2 $end $y
    rect m2 [expr {$end - 130}] [expr {$y - $up * 150}] [expr {$end + 130}] [expr {$bar_y + $up * 150}]
    dict set pins [dict get $tracks near net] [list m3 [expr {$start - 150}] [expr {$y - 150}] [expr {$start + 150}] [expr {$y + 150}]]

    # RAILS
    # The load ring of stage 2 joins the others along the bottom and up the
    # right side.
    set inset [rule metal_inset]
    set top [dict get $rows 1 outer]
    set bottom [dict get $rows 2 outer]
    rect m1 [expr {[lindex $spans 0 1] - $bar / 2}] [expr {$top - $bar + $inset}] \
        [expr {[lindex $spans 2 0] + $bar / 2}] [expr {$top - $inset}]
    rect m1 [expr {[lindex $spans 1 1] - $bar / 2}] [expr {$bottom + $inset}] \
        [expr {$last_x - $inset}] [expr {$bottom + $bar - $inset}]
    set x [expr {$last_x - $bar / 2}]
    rect m2 [expr {$x - 150}] [expr {$bottom}] [expr {$x + 150}] $top
    via_at 1 $x [expr {$bottom + $bar / 2}]
    via_at 1 $x [expr {$top - $bar / 2}]
    dict set pins vss [list m1 [expr {$first_x + $inset}] $inset [expr {$last_x - $inset}] [expr {$bar - $inset}]]
    dict set pins vdd [list m1 [expr {$first_x + $inset}] [expr {$top - $bar + $inset}] \
        [expr {[lindex $spans 0 1] - $inset}] [expr {$top - $inset}]]

    # ports in the order of the schematic
    foreach name $::sizer::netlist::ports {
        if {![dict exists $pins $name]} {
            error "port $name has no pin"
        }
        pin $name {*}[dict get $pins $name]
    }
    set load_rings {}
    dict for {index row} $rows {
        lassign [lindex $spans [expr {$index - 1}]] x0 x1
        set edge [dict get $row load_edge]
        set outer [dict get $row outer]
        dict set load_rings $index [list $x0 [expr {min($edge, $outer)}] $x1 [expr {max($edge, $outer)}] \
            [dict get $row up]]
    }
    return [dict create pins $pins buses $buses spans $spans load_rings $load_rings \
        band [list 0 $input_height] vss_bar [list $first_x 0 [expr {$first_x + $bar}] $input_height] \
        vss_bar_right [list [expr {$last_x - $bar}] 0 $last_x $input_height] \
        vdd_low [list [expr {[lindex $spans 1 1] - $bar / 2}] $bottom $last_x [expr {$bottom + $bar}]] \
        vdd_rail [list [expr {[lindex $spans 0 1] - $bar / 2}] [expr {$top - $bar}] \
            [expr {[lindex $spans 2 0] + $bar / 2}] $top]]
}
