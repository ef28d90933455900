namespace eval dcamp::ref {
    namespace path ::dcamp
    variable lanes {}
}

# COLUMNS AND FINGERS

proc dcamp::ref::alternate {first second fingers} {
    set columns {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend columns [expr {$column % 2 ? $second : $first}]
    }
    return $columns
}

# One island: a generated device whose diffusion columns and fingers are
# given a net each
proc dcamp::ref::island {name device width length columns gates} {
    if {[llength $columns] != [llength $gates] + 1} {
        error "$name has [llength $gates] fingers but [llength $columns] columns"
    }
    return [dict create name $name device $device width $width length $length \
        columns $columns gates $gates]
}

# The same island with a dummy finger at each end, whose outer column
# repeats its inner one
proc dcamp::ref::with_dummies {entry rail} {
    dict with entry {
        set columns [list [lindex $columns 0] {*}$columns [lindex $columns end]]
        set gates [list $rail {*}$gates $rail]
    }
    return $entry
}

proc dcamp::ref::span {entry} {
    return [island_width [llength [dict get $entry gates]] [dict get $entry length]]
}

# Lays islands out from x with the diffusion spacing between them
proc dcamp::ref::lay_out {x entries} {
    set placed {}
    foreach entry $entries {
        dict set entry left $x
        lappend placed $entry
        set x [expr {$x + [span $entry] + [rule diff_spacing]}]
    }
    return $placed
}

proc dcamp::ref::right_end {entries} {
    set entry [lindex $entries end]
    return [expr {[dict get $entry left] + [span $entry]}]
}

proc dcamp::ref::column_x {entry index} {
    return [expr {[dict get $entry left] + [rule bar] / 2 + $index * [pitch [dict get $entry length]]}]
}

proc dcamp::ref::finger_x {entry index} {
    return [expr {[column_x $entry $index] + [pitch [dict get $entry length]] / 2}]
}

proc dcamp::ref::widest {entries} {
    return [tcl::mathfunc::max {*}[lmap entry $entries {dict get $entry width}]]
}

proc dcamp::ref::centre {entry} {
    return [expr {[dict get $entry left] + [span $entry] / 2}]
}

# Finger width of a device entry, in nm
proc dcamp::ref::finger_width {name entry} {
    set total [nm [dict get $entry w]]
    set fingers [dict get $entry fingers]
    if {$total % $fingers} {
        error "$name: [dict get $entry w] um does not split into $fingers fingers on the 1 nm grid"
    }
    return [expr {$total / $fingers}]
}

# ROWS

# Heights of one row above the tap bar that starts at 'bar'. Islands are
# aligned at their diffusion top, so gate bars and tracks line up across a
# row whatever the finger widths.
proc dcamp::ref::band {bar width} {
    set top [expr {$bar + [rule bar] + [rule ring_clearance] + $width}]
    set gate_low [expr {$top + [rule gate_to_polycont] + [rule contact_size] / 2 - 20}]
    set gate_high [expr {$gate_low + 300}]
    return [dict create bar $bar top $top gate_low $gate_low gate_high $gate_high \
        gate [expr {$gate_low + 150}] next [expr {$gate_high + [rule metal_spacing] + 40}]]
}

proc dcamp::ref::track {band index} {
    return [expr {[dict get $band top] - 250 - $index * [rule track_pitch]}]
}

# Places the islands of one row, ties rail columns down to the bar below
# and dummy gates up to the bar above, joins each run of gates on one net
# with a metal1 bar, and drops every other column onto the metal2 track of
# its net. 'tracks' gives each net's track index and 'reach' more x
# positions that a track must span. A column on a net that also drives
# gates in its island makes a diode and is strapped up to its gate bar.
proc dcamp::ref::draw_row {band rail entries tracks {reach {}}} {
    set pad [rule pad]
    set bar_metal [expr {[dict get $band bar] + [rule bar] - [rule metal_inset]}]
    set next_metal [expr {[dict get $band next] + [rule metal_inset]}]
    set top [dict get $band top]
    set gate_low [dict get $band gate_low]
    set gate_high [dict get $band gate_high]
    set gate_y [dict get $band gate]
    set points $reach
    set fingers {}
    set diodes {}

    foreach entry $entries {
        set name [dict get $entry name]
        set width [dict get $entry width]
        set gates [dict get $entry gates]
        if {$top - $width < [dict get $band bar] + [rule bar] + [rule ring_clearance]} {
            error "$name is wider than its row"
        }
        place_fet $name [dict get $entry device] [llength $gates] $width [dict get $entry length] \
            top [dict get $entry left] [expr {$top - $width}]

        set index 0
        foreach net [dict get $entry columns] {
            set x [column_x $entry $index]
            incr index
            if {$net eq $rail} {
                rect m1 [expr {$x - $pad}] $bar_metal [expr {$x + $pad}] \
                    [expr {$top - $width + [rule diff_surround]}]
                continue
            }
            if {![dict exists $tracks $net]} {
                error "$name has a column on $net, which has no track in its row"
            }
            set y [track $band [dict get $tracks $net]]
            via_at 1 $x $y
            dict lappend points $net $x
            if {$net in $gates} {
                if {[dict get $tracks $net] != 0} {
                    error "$name is a diode on $net, whose track must be the top one"
                }
                lappend diodes [list $x $net $y]
            }
        }
        set index 0
        foreach net $gates {
            lappend fingers [list [finger_x $entry $index] $net]
            incr index
        }
        set ends [list [dict get $entry left] [expr {[dict get $entry left] + [span $entry]}]]
        set diodes [lmap diode $diodes {
            expr {[llength $diode] == 3 ? [linsert $diode end $ends] : $diode}
        }]
    }

    # gate runs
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
    foreach diode $diodes {
        lassign $diode x net y ends
        lassign $ends left right
        set found 0
        set index 0
        foreach run $runs {
            lassign $run start end run_net
            if {$run_net eq $net && $end >= $left && $start <= $right} {
                lset runs $index [list [expr {min($start, $x)}] [expr {max($end, $x)}] $net]
                set found 1
                break
            }
            incr index
        }
        if {!$found} {
            error "the diode column on $net at [um $x] um has no gate bar beside it"
        }
        via_at 1 $x $gate_y
        rect m2 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$gate_y + 150}]
    }
    foreach run $runs {
        lassign $run start end net
        if {$net eq $rail} {
            rect m1 [expr {$start - $pad}] $gate_low [expr {$end + $pad}] $next_metal
        } else {
            rect m1 [expr {$start - $pad}] $gate_low [expr {$end + $pad}] $gate_high
        }
    }

    # tracks
    set heights {}
    dict for {net xs} $points {
        set y [track $band [dict get $tracks $net]]
        set xs [lsort -integer $xs]
        rect m2 [expr {[lindex $xs 0] - 150}] [expr {$y - 150}] [expr {[lindex $xs end] + 150}] [expr {$y + 150}]
        dict set heights $net $y
    }
    return [dict create runs $runs tracks $heights gate $gate_y]
}

# A metal3 line at x through its stops: {y track} lands on a metal2 track,
# {y bar} on a metal1 gate bar, {y end} only reaches there
proc dcamp::ref::lane {x stops} {
    variable lanes
    set ys {}
    foreach stop $stops {
        lassign $stop y kind
        switch $kind {
            track {via_at 2 $x $y}
            bar {stack $x $y 1 3}
            end {}
            default {error "unknown lane stop $kind"}
        }
        lappend ys $y
    }
    rect m3 [expr {$x - 150}] [expr {[tcl::mathfunc::min {*}$ys] - 150}] \
        [expr {$x + 150}] [expr {[tcl::mathfunc::max {*}$ys] + 150}]
    lappend lanes [list $x [expr {[tcl::mathfunc::max {*}$ys] + 250}]]
}

# metal2 at a row's gate bar height from a gate at x0, over dummies, to x1
proc dcamp::ref::bridge {row x0 x1 {land 1}} {
    set y [dict get $row gate]
    via_at 1 $x0 $y
    if {$land} {
        via_at 1 $x1 $y
    }
    rect m2 [expr {min($x0, $x1) - 150}] [expr {$y - 150}] [expr {max($x0, $x1) + 150}] [expr {$y + 150}]
}

# Tap rings of stacked rows that share their bars
proc dcamp::ref::ladder {diffusion contact x0 x1 bars} {
    foreach low [lrange $bars 0 end-1] high [lrange $bars 1 end] {
        ring $diffusion $contact $x0 $low $x1 [expr {$high + [rule bar]}]
    }
}

# CELL

proc dcamp::draw_dcamp_ref {sizes} {
    return [ref::draw $sizes]
}

proc dcamp::ref::draw {sizes} {
    variable lanes
    set lanes {}
    set bias [dict get $sizes bias]
    set diode_side [::sizer::sizes::diode_side $sizes]
    set diode_units [dict get $bias up_units diode]
    set output_units [dict get $bias up_units output]
    set bar [rule bar]
    set well [rule sub_surround]
    set gap [rule diff_spacing]

    cellname create dcamp_ref
    load dcamp_ref

    # UP-MIRROR UNITS
    # Every unit is drawn as two halves, each its own island, the diode
    # halves in the middle. Each half's cascode lies in as many rows above
    # its bottom as the cascode has fingers for each of the bottom's.
    set up [dict get $bias up]
    set cascode [dict get $bias up_cascode]
    set length [nm [dict get $up l]]
    if {[nm [dict get $cascode l]] != $length} {
        error "the up-mirror cascode is drawn in the bottom's columns and must have its length"
    }
    set fingers [dict get $up fingers]
    if {$fingers % 2} {
        error "the up-mirror unit of $fingers fingers cannot be halved"
    }
    set half [expr {$fingers / 2}]
    set stacked [dict get $cascode fingers]
    if {$stacked % $fingers} {
        error "the up-mirror cascode's $stacked fingers are no whole multiple of the bottom's $fingers"
    }
    set cascode_rows [expr {$stacked / $fingers}]
    if {$cascode_rows < 2} {
        error "the up-mirror cascode needs two rows at least, for XMQ and the replica's vcm lane"
    }
    set unit_width [finger_width XMUO $up]
    if {[finger_width XMUOC $cascode] != $unit_width} {
        error "the up-mirror cascode's fingers are not as wide as the bottom's"
    }
    set trimmed [finger_width XMUD [dict get $diode_side up]]
    if {[finger_width XMUDC [dict get $diode_side up_cascode]] != $trimmed} {
        error "the diode unit's cascode fingers are not as wide as its bottom's"
    }

    # The generator centres the diffusion on the origin and so draws a
    # width of an odd number of 5 nm steps 5 nm wider. The diode halves then
    # take the widths 5 nm below and above, which keeps the unit's total.
    if {$trimmed % 10} {
        set diode_widths [list [expr {$trimmed - 5}] [expr {$trimmed + 5}]]
    } else {
        set diode_widths [list $trimmed $trimmed]
    }
    if {$unit_width % 10} {
        error "the up-mirror finger of [um $unit_width] um is no multiple of 10 nm"
    }

    set lane_step 1000
    if {[island_width $half $length] < 2 * $lane_step + 600} {
        error "an up-mirror half unit of $half fingers is too narrow for its three lanes"
    }
    set halves {}
    for {set index 0} {$index < $output_units} {incr index} {
        lappend halves [list output $unit_width]
    }
    for {set index 0} {$index < 2 * $diode_units} {incr index} {
        lappend halves [list diode [lindex $diode_widths [expr {$index % 2}]]]
    }
    for {set index 0} {$index < $output_units} {incr index} {
        lappend halves [list output $unit_width]
    }

    # FEED AND CASCODE BIAS
    # The feed's bottom and cascode share one island beside the mirror in
    # its bottom row, XMQ lies above the feed.
    set feed [dict get $bias feed]
    set feed_cascode [dict get $bias feed_cascode]
    set feed_width [finger_width XMF $feed]
    if {[finger_width XMFC $feed_cascode] != $feed_width} {
        error "XMF and XMFC share one island and must have one finger width"
    }
    if {[nm [dict get $feed l]] != [nm [dict get $feed_cascode l]]} {
        error "XMF and XMFC share one island and must have one length"
    }
    set feed_fingers [expr {$diode_units * [dict get $feed fingers]}]
    set feed_cascode_fingers [expr {$diode_units * [dict get $feed_cascode fingers]}]
    if {$feed_fingers % 2 == 0 || $feed_cascode_fingers % 2} {
        error "XMF needs an odd and XMFC an even number of fingers to share the feed column"
    }
    set columns [concat [alternate vdd feedd $feed_fingers] \
        [lrange [alternate feedd tail $feed_cascode_fingers] 1 end]]
    set gates [concat [lrepeat $feed_fingers pgate] [lrepeat $feed_cascode_fingers pcas]]
    # The feed's far end is on feedd, so its dummy there is an island of
    # its own: LVS drops only a dummy whose every terminal is on one net.
    set feed_length [nm [dict get $feed l]]
    set feed_island [island XMF_XMFC sg13_lv_pmos $feed_width $feed_length \
        [list vdd {*}$columns] [list vdd {*}$gates]]
    set feed_dummy [island DFR sg13_lv_pmos $feed_width $feed_length {vdd vdd} vdd]

    set bias_entry [dict get $bias cascode_bias]
    set count [dict get $bias_entry fingers]
    set bias_island [island XMQ sg13_lv_pmos [finger_width XMQ $bias_entry] [nm [dict get $bias_entry l]] \
        [alternate vdd pcas $count] [lrepeat $count pcas]]

    # X POSITIONS
    set outer [expr {$well}]
    set inner [expr {$outer + $bar + $gap}]
    set dummy [island dummy sg13_lv_pmos $unit_width $length {vdd vdd} {vdd}]
    set mirror_rows {}
    for {set row 0} {$row <= $cascode_rows} {incr row} {
        set entries [list [dict replace $dummy name DUL$row]]
        set index 0
        foreach half_unit $halves {
            lassign $half_unit role width
            if {$role eq "output"} {
                lassign {upo vcm} source drain
            } else {
                lassign {upd pgate} source drain
            }
            if {$row == 0} {
                set columns [alternate vdd $source $half]
                set gates [lrepeat $half pgate]
            } else {
                set columns [alternate $source $drain $half]
                set gates [lrepeat $half pcas]
            }
            lappend entries [dict replace [island U${row}_$index sg13_lv_pmos $width $length $columns $gates] role $role]
            incr index
        }
        lappend entries [dict replace $dummy name DUR$row]
        lappend mirror_rows [lay_out $inner $entries]
    }
    set mirror_end [right_end [lindex $mirror_rows 0]]
    set middle [expr {($inner + $mirror_end) / 2}]
    lassign [lay_out [expr {$mirror_end + $gap}] [list $feed_island $feed_dummy]] feed_island feed_dummy
    set x_end [right_end [list $feed_dummy]]
    set ring_right [expr {$x_end + $gap + $bar}]
    set cell_right [expr {$ring_right + $well}]

    # Lanes of the feed: pcas over the second cascode finger, tail over the
    # last tail column, and the replica's vcm over the feed's end
    set pcas_x [finger_x $feed_island [expr {$feed_fingers + 2}]]
    set tail_column [lsearch -all [dict get $feed_island columns] tail]
    set tail_x [column_x $feed_island [lindex $tail_column end]]
    set bias_island [dict replace $bias_island left [expr {$pcas_x - [column_x [dict replace $bias_island left 0] 1]}]]

    # NMOS ROWS
    # R1: the reference cascodes as A B B A halves. R2: the reference pair
    # in pairs of fingers A A B B B B A A, split where its fingers cannot
    # be paired, then XMK. R3: the tail diode units, and at the right edge
    # the replica in a ring of its own.
    set reference [dict get $bias reference]
    set reference_cascode [dict get $bias reference_cascode]
    set cascode_fingers [dict get $reference_cascode fingers]
    if {$cascode_fingers % 2} {
        error "XMBC of $cascode_fingers fingers cannot be halved about XMCC"
    }
    set cascode_half [expr {$cascode_fingers / 2}]
    set cascode_width [finger_width XMBC $reference_cascode]
    set cascode_length [nm [dict get $reference_cascode l]]
    set side [alternate refb ref $cascode_half]
    set r1 [list \
        [island DBCL sg13_lv_nmos $cascode_width $cascode_length {vss vss} vss] \
        [island XMBC_left sg13_lv_nmos $cascode_width $cascode_length $side [lrepeat $cascode_half ibias]] \
        [island XMCC sg13_lv_nmos $cascode_width $cascode_length \
            [alternate copyb pgate $cascode_fingers] [lrepeat $cascode_fingers ibias]] \
        [island XMBC_right sg13_lv_nmos $cascode_width $cascode_length [lreverse $side] [lrepeat $cascode_half ibias]] \
        [island DBCR sg13_lv_nmos $cascode_width $cascode_length {vss vss} vss]]
    set width 0
    foreach entry $r1 {
        incr width [expr {[span $entry] + $gap}]
    }
    set r1 [lay_out [expr {$middle - ($width - $gap) / 2}] $r1]

    set reference_fingers [dict get $reference fingers]
    set paired [expr {4 * int(ceil($reference_fingers / 4.0))}]
    set reference_width [expr {[nm [dict get $reference w]] / $paired}]
    if {$reference_width * $paired != [nm [dict get $reference w]] || $reference_width % 10} {
        error "XMB of [dict get $reference w] um does not split into $paired fingers of a whole 10 nm"
    }
    set columns vss
    set gates {}
    for {set block 0} {$block < $paired / 4} {incr block} {
        foreach drain {refb copyb copyb refb} {
            lappend columns $drain vss
            lappend gates ref ref
        }
    }
    set reference_length [nm [dict get $reference l]]
    set pair [with_dummies [island XMB_XMC sg13_lv_nmos $reference_width $reference_length $columns $gates] vss]
    set copy [dict get $bias cascode_copy]
    set count [dict get $copy fingers]
    set copy_island [island XMK sg13_lv_nmos [finger_width XMK $copy] [nm [dict get $copy l]] \
        [alternate vss pcas $count] [lrepeat $count ref]]
    set pair [dict replace $pair left [expr {$middle - [span $pair] / 2}]]
    set copy_island [dict replace $copy_island left [expr {[right_end [list $pair]] + $gap}]]
    set r2 [list $pair $copy_island]

    set tail [dict get $sizes loop tail]
    set units [expr {[dict get $bias tail_diode_units] * [dict get $tail fingers]}]
    set tail_island [with_dummies [island XMT sg13_lv_nmos [finger_width XMT $tail] [nm [dict get $tail l]] \
        [alternate vss tail $units] [lrepeat $units tail]] vss]
    set unit [dict get $sizes unit input]
    set count [expr {[dict get $sizes replica units] * [dict get $unit fingers]}]
    set replica [with_dummies [island XMR sg13_lv_nmos [finger_width XMR $unit] [nm [dict get $unit l]] \
        [alternate vss vcm $count] [lrepeat $count vcm]] vss]
    set replica [dict replace $replica left [expr {$x_end - [span $replica]}]]
    set replica_ring [expr {[dict get $replica left] - $gap - $bar}]
    set tail_ring [expr {$replica_ring - $gap}]
    set tail_island [dict replace $tail_island left [expr {$tail_ring - $bar - $gap - [span $tail_island]}]]
    set r3 [list $tail_island]

    foreach entries [list $r1 $r2 $r3] {
        if {[dict get [lindex $entries 0] left] < $inner || [right_end $entries] > $x_end} {
            error "an NMOS row does not fit under the up-mirror"
        }
    }
    if {[right_end $r2] + $gap > $pcas_x - 150} {
        error "XMK reaches past the pcas lane"
    }

    # HEIGHTS
    # The replica's ring stays a bar spacing clear of the R2 bar above it
    set bars [list 30]
    set band3 [band [lindex $bars end] [widest $r3]]
    set replica_band [band [lindex $bars end] [widest [list $replica]]]
    set replica_top [dict get $replica_band next]
    dict set band3 next [expr {max([dict get $band3 next], $replica_top + $bar + $gap)}]
    lappend bars [dict get $band3 next]
    foreach entries [list $r2 $r1] {
        set row_band [band [lindex $bars end] [widest $entries]]
        lappend n_bands $row_band
        lappend bars [dict get $row_band next]
    }
    lassign $n_bands band2 band1
    set n_bars $bars
    set well_bottom [expr {[lindex $n_bars end] + $bar + 1000}]
    set bars [list [expr {$well_bottom + $well}]]
    set p_bands {}
    foreach entries $mirror_rows {
        set row_band [band [lindex $bars end] [widest $entries]]
        lappend p_bands $row_band
        lappend bars [dict get $row_band next]
    }
    set p_bars $bars
    set p_top [expr {[lindex $p_bars end] + $bar}]

    # RINGS
    lassign $n_bars bottom
    ring psd psc $outer $bottom $tail_ring [expr {[lindex $n_bars 1] + $bar}]
    ladder psd psc $outer $ring_right [lrange $n_bars 1 end]
    ring psd psc $replica_ring $bottom $ring_right [expr {$replica_top + $bar}]
    rect m1 [expr {$tail_ring - $bar / 2}] [expr {$bottom + [rule metal_inset]}] \
        [expr {$replica_ring + $bar / 2}] [expr {$bottom + $bar - [rule metal_inset]}]
    ladder nsd nsc $outer $ring_right $p_bars
    rect nwell 0 $well_bottom $cell_right [expr {$p_top + $well}]

    # P ROWS
    set replica_x [column_x $replica [lsearch [dict get $replica columns] vcm]]
    set p_rows {}
    set index 0
    foreach entries $mirror_rows row_band $p_bands {
        # A half of two fingers has one source column, at its centre, so
        # the track reaches out to the source lane beside it
        set reach {}
        foreach entry $entries {
            if {[dict exists $entry role]} {
                set source [expr {[dict get $entry role] eq "output" ? "upo" : "upd"}]
                dict lappend reach $source [expr {[centre $entry] - $lane_step}]
            }
        }
        if {$index == 0} {
            set tracks {upo 0 upd 1 feedd 0 tail 1}
            lappend entries $feed_island $feed_dummy
        } else {
            set tracks {vcm 0 pgate 1 upo 2 upd 3}
            if {$index == 1} {
                lappend entries $bias_island
                dict set tracks pcas 0
            }
            if {$index == 2} {
                dict lappend reach vcm $replica_x
            }
        }
        lappend p_rows [draw_row $row_band vdd $entries $tracks $reach]
        incr index
    }

    # N ROWS
    set shift [dict get $bias shift]
    set resistor_x [snap [expr {[right_end $r1] + 2000 + [nm [dict get $shift w]] / 2}]]
    if {$resistor_x + 600 > $pcas_x - 150} {
        error "XRSH has no room between R1 and the pcas lane"
    }
    set row1 [draw_row $band1 vss $r1 {pgate 0 copyb 1 refb 2 ref 3} [dict create ref [list $resistor_x]]]
    set row2 [draw_row $band2 vss $r2 {refb 0 copyb 1 pcas 0} [dict create pcas [list $pcas_x]]]
    set row3 [draw_row $band3 vss [list $tail_island] {tail 0}]
    set replica_row [draw_row $replica_band vss [list $replica] {vcm 0}]

    # MIRROR LANES
    # Each half unit carries its source net, its drain net and pcas on
    # three metal3 lanes. The diode halves' drain lanes go on down to
    # XMCC's drains, and one output lane climbs to the MIM and the vcm port.
    set bus_y [expr {$p_top - $bar / 2}]
    set first_row [lindex $p_rows 0]
    set cascode_p_rows [lrange $p_rows 1 end]
    # The MIM sits over the first output half that keeps its plate clear
    # of the vss strap's via at the left edge.
    set decouple [dict get $bias decouple]
    set plate_half [expr {[drawn_side [nm [dict get $decouple w]]] / 2 + [rule plate_surround]}]
    set vss_x0 $outer
    set vss_x1 [expr {$outer + 2000}]
    set vss_x [expr {($vss_x0 + $vss_x1) / 2}]
    set mim_x {}
    foreach entry [lindex $mirror_rows 0] {
        if {[dict exists $entry role] && [dict get $entry role] eq "output" \
                && [centre $entry] - $plate_half >= $vss_x + 600} {
            set mim_x [centre $entry]
            break
        }
    }
    if {$mim_x eq "" || $mim_x + $plate_half > $mirror_end} {
        error "XCV finds no place over the up-mirror"
    }
    foreach entry [lindex $mirror_rows 0] {
        if {![dict exists $entry role]} continue
        set x [centre $entry]
        if {[dict get $entry role] eq "output"} {
            lassign {upo vcm} source drain
        } else {
            lassign {upd pgate} source drain
        }
        set stops [list [list [dict get $first_row tracks $source] track]]
        foreach row $cascode_p_rows {
            lappend stops [list [dict get $row tracks $source] track]
        }
        lane [expr {$x - $lane_step}] $stops

        set stops {}
        foreach row $cascode_p_rows {
            lappend stops [list [dict get $row tracks $drain] track]
        }
        if {$drain eq "pgate"} {
            lappend stops [list [dict get $first_row gate] bar] [list [dict get $row1 tracks pgate] track]
        } elseif {$x == $mim_x} {
            lappend stops [list $bus_y end]
        }
        lane $x $stops

        # The last half's bar ends at its last finger, short of a lane a
        # step right of a two-finger half's centre
        set last [finger_x $entry [expr {[llength [dict get $entry gates]] - 1}]]
        set stops {}
        foreach row $cascode_p_rows {
            lappend stops [list [dict get $row gate] bar]
        }
        lane [expr {min($x + $lane_step, $last)}] $stops
    }

    # FEED AND CASCODE BIAS WIRING
    set last_unit [lindex $mirror_rows 0 end-1]
    set last_finger [finger_x $last_unit [expr {[llength [dict get $last_unit gates]] - 1}]]
    bridge $first_row $last_finger [finger_x $feed_island 1]
    bridge [lindex $p_rows 1] $last_finger [finger_x $bias_island 0]
    lane $pcas_x [list [list [dict get $row2 tracks pcas] track] [list [dict get $first_row gate] bar] \
        [list [dict get [lindex $p_rows 1] tracks pcas] track]]
    lane $replica_x [list [list [dict get [lindex $p_rows 2] tracks vcm] track] [list [dict get $replica_row tracks vcm] track]]

    # REFERENCE LANES
    # refb and copyb drop from XMBC and XMCC to their own drains in R2, on
    # lanes over those drains; ref drops between them to the R2 gate bar.
    set pair_columns [dict get $pair columns]
    set refb_x [lmap column [lsearch -all $pair_columns refb] {column_x $pair $column}]
    set copyb_x [lmap column [lsearch -all $pair_columns copyb] {column_x $pair $column}]
    foreach x [list [lindex $refb_x 0] [lindex $refb_x end]] {
        lane $x [list [list [dict get $row1 tracks refb] track] [list [dict get $row2 tracks refb] track]]
    }
    foreach x [list [lindex $copyb_x 0] [lindex $copyb_x end]] {
        lane $x [list [list [dict get $row1 tracks copyb] track] [list [dict get $row2 tracks copyb] track]]
    }
    foreach x [list [expr {([lindex $refb_x 0] + [lindex $copyb_x 0]) / 2}] \
            [expr {([lindex $refb_x end] + [lindex $copyb_x end]) / 2}]] {
        lane $x [list [list [dict get $row1 tracks ref] track] [list [dict get $row2 gate] bar]]
    }
    set pair_fingers [llength [dict get $pair gates]]
    bridge $row2 [finger_x $pair [expr {$pair_fingers - 2}]] [finger_x $copy_island 0]

    # SHIFT RESISTOR
    # Upright in the free end of R1, its upper head on ibias at the gate
    # bar height and its lower head on the extended ref track. The
    # generator puts each head's contact res_to_cont past the body.
    set resistor [rhigh_cell [nm [dict get $shift w]] [nm [dict get $shift l]]]
    set resistor_y [expr {[dict get $band1 top] - 1000}]
    set head [expr {[nm [dict get $shift l]] / 2 + [nm [dict get $sg13g2::ruleset res_to_cont]] + [rule contact_size] / 2}]
    getcell $resistor child 0 0 parent [um $resistor_x] [um $resistor_y]
    identify XRSH
    select cell XRSH
    lassign [lmap value [box values] {nm $value}] rx0 ry0 rx1 ry1
    select clear
    if {$ry1 > [dict get $band1 top] + 300 || $ry0 < [dict get $band1 bar] + $bar + 500} {
        error "XRSH of [dict get $shift l] um does not fit in R1"
    }
    set r1_last [lindex $r1 end-1]
    bridge $row1 [finger_x $r1_last [expr {[llength [dict get $r1_last gates]] - 1}]] $resistor_x 0
    rect m2 [expr {$resistor_x - 180}] [expr {$resistor_y + $head - 185}] \
        [expr {$resistor_x + 180}] [expr {[dict get $row1 gate] + 150}]
    set ref_y [dict get $row1 tracks ref]
    rect m2 [expr {$resistor_x - 180}] [expr {min($resistor_y - $head - 185, $ref_y - 150)}] \
        [expr {$resistor_x + 180}] [expr {max($resistor_y - $head + 185, $ref_y + 150)}]

    # DECOUPLING MIM
    # Over the upper left of the mirror. Its top plate lands on the vcm lane
    # above the top bar, its bottom plate on the vss strap at the left edge.
    set half_l [expr {[drawn_side [nm [dict get $decouple l]]] / 2}]
    set above [expr {[rule top_via] / 2 + [rule contact_to_top_via] - [rule contact_inset]}]
    set mim_y [expr {$bus_y - $above - $half_l}]
    if {$mim_y - $half_l - [rule plate_surround] < [lindex $p_bars 0]} {
        error "XCV of [dict get $decouple l] um is taller than the up-mirror"
    }
    draw_mim XCV $decouple $mim_x $mim_y 1 [list $vss_x $mim_y 4] [list $bus_y 3]
    set top [expr {$bus_y + [rule top_via] / 2 + [rule top_via_surround]}]
    set top [expr {max($top, $p_top + $well)}]

    # RAILS AND PORTS
    set ports {}
    set left_bar [expr {$outer + $bar / 2}]
    foreach low [lrange $n_bars 0 end-1] high [lrange $n_bars 1 end] {
        stack $left_bar [expr {($low + $high + $bar) / 2}] 1 4
    }
    rect m4 $vss_x0 [lindex $n_bars 0] $vss_x1 $top
    dict set ports vss [list m4 $vss_x0 [expr {$top - 600}] $vss_x1 $top]

    # The vdd stacks on the top bar step right from the middle, 10 nm at a
    # time, until their metal3 clears every lane that reaches the bar
    set vdd_x [snap $middle]
    set reaching {}
    foreach lane $lanes {
        lassign $lane x lane_top
        if {$lane_top + [rule mmetal_spacing] > $bus_y - 250} {
            lappend reaching $x
        }
    }
    for {set step 0} {1} {incr step} {
        set clear 1
        foreach offset {-700 0 700} {
            foreach x $reaching {
                if {abs($vdd_x + $offset - $x) < 300 + [rule mmetal_spacing]} {
                    set clear 0
                }
            }
        }
        if {$clear} break
        if {$step == 1000} {
            error "the vdd stacks find no place clear of the lanes within 10 um right of the mirror's middle"
        }
        incr vdd_x 10
    }
    foreach offset {-700 0 700} {
        stack [expr {$vdd_x + $offset}] $bus_y 1 4
    }
    rect m4 [expr {$vdd_x - 1000}] [expr {$bus_y - 150}] [expr {$vdd_x + 1000}] $top
    dict set ports vdd [list m4 [expr {$vdd_x - 1000}] [expr {$top - 600}] [expr {$vdd_x + 1000}] $top]

    rect m4 [expr {$mim_x - 300}] [expr {$bus_y - 150}] [expr {$mim_x + 300}] $top
    dict set ports vcm [list m4 [expr {$mim_x - 300}] [expr {$top - 600}] [expr {$mim_x + 300}] $top]

    set gate_y [dict get $row1 gate]
    stack $resistor_x $gate_y 2 4
    rect m4 [expr {$resistor_x - 300}] [expr {$gate_y - 150}] [expr {$resistor_x + 300}] $top
    dict set ports ibias [list m4 [expr {$resistor_x - 300}] [expr {$top - 600}] [expr {$resistor_x + 300}] $top]

    set tail_columns [lsearch -all [dict get $tail_island columns] tail]
    set tail_end [column_x $tail_island [lindex $tail_columns end]]
    set tail_y [dict get $row3 tracks tail]
    stack $tail_x [dict get $first_row tracks tail] 2 4
    stack $tail_end $tail_y 2 4
    rect m4 [expr {$tail_end - 150}] [expr {$tail_y - 150}] [expr {$tail_x + 300}] [expr {$tail_y + 150}]
    rect m4 [expr {$tail_x - 300}] [expr {$tail_y - 150}] [expr {$tail_x + 300}] $top
    dict set ports tail [list m4 [expr {$tail_x - 300}] [expr {$top - 600}] [expr {$tail_x + 300}] $top]

    # ports in the order of the schematic
    foreach name {ibias vcm tail vdd vss} {
        pin $name {*}[dict get $ports $name]
    }
    return [dict create boundary [list 0 0 $cell_right $top] ports $ports]
}
