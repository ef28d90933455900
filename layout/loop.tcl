namespace eval dcamp::loop {
    namespace path ::dcamp
}

# SIZES

# One device of the loop section, in nm
proc dcamp::loop::device {sizes role device names} {
    if {![dict exists $sizes loop $role]} {
        error "the sizes have no loop $role ($names)"
    }
    set entry [dict get $sizes loop $role]
    set kind [dict get $entry device]
    if {$kind ne $device} {
        error "loop $role ($names) is a $kind, and the loop layout draws a $device there"
    }
    if {[dict exists $entry fingers] && [dict get $entry fingers] != 1} {
        error "loop $role ($names) has [dict get $entry fingers] fingers, and the loop layout is drawn for one finger each"
    }
    set width [nm [dict get $entry w]]
    set length [nm [dict get $entry l]]
    if {$width % 10 || $length % 10} {
        error "loop $role ($names) is [dict get $entry w] um by [dict get $entry l] um, off the 10 nm steps the layout draws"
    }
    return [dict create w $width l $length names $names]
}

# SHAPES

# 0.3 um wide run between two points on one metal
proc dcamp::loop::run {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1) - 150}] [expr {min($y0, $y1) - 150}] \
        [expr {max($x0, $x1) + 150}] [expr {max($y0, $y1) + 150}]
}

# diffusion column strip carried on in metal1
proc dcamp::loop::column {x y0 y1} {
    rect m1 [expr {$x - [rule pad]}] $y0 [expr {$x + [rule pad]}] $y1
}

# Gate bar over the poly contacts of the fingers centred from x0 to x1.
# 'edge' is the diffusion edge on the gate side and 'side' +1 when the
# gates face up. Returns the height of the bar's centre.
proc dcamp::loop::gate_bar {x0 x1 edge side} {
    set near [expr {$edge + $side * ([rule gate_to_polycont] + [rule contact_size] / 2 - 20)}]
    rect m1 [expr {$x0 - [rule pad]}] $near [expr {$x1 + [rule pad]}] [expr {$near + $side * 300}]
    return [expr {$near + $side * 150}]
}

# far edge of a gate bar from the diffusion
proc dcamp::loop::gate_reach {} {
    return [expr {[rule gate_to_polycont] + [rule contact_size] / 2 - 20 + 300}]
}

# M1.e: 0.22 um beside a line longer than 1 um
proc dcamp::loop::wide_spacing {} {
    return 220
}

# A stacked via's middle pads are 0.5 um long, and a track next to one
# keeps the metal spacing from it.
proc dcamp::loop::stack_gap {} {
    return [expr {150 + [rule mmetal_spacing] + 250 + 30}]
}

# DEVICES

# Places a generated device by the lower left corner of its diffusion and
# returns its column centres and pitch. Fingers under a contact's width get
# wider heads at the columns, which the generator pays for with a longer
# pitch, so the pitch is read back from the drawn cell.
proc dcamp::loop::place {name device fingers width length contacts left bottom} {
    set cell [fet_cell $device $fingers $width $length $contacts]
    set well [expr {$device eq "sg13_lv_pmos" ? [rule sub_surround] : 0}]
    set overhang [expr {([rule top_extension] - [rule gate_extension]) / 2}]
    set y [expr {$bottom + $width / 2 + ($contacts eq "top" ? $overhang : -$overhang)}]

    getcell $cell child 0 0 parent 0 [um $y]
    identify $name
    select cell $name
    set origin [nm [lindex [box values] 0]]
    delete
    set x [expr {$left - $well - $origin}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select cell $name
    lassign [lmap value [box values] {nm $value}] x0 y0 x1 y1
    select clear

    set span [expr {$x1 - $x0 - 2 * $well}]
    set step [expr {($span - [rule bar]) / $fingers}]
    set below [expr {$contacts eq "top" ? [rule gate_extension] : [rule top_extension]}]
    set above [expr {$contacts eq "top" ? [rule top_extension] : [rule gate_extension]}]
    set expected [list [expr {$bottom - max($well, $below)}] [expr {$bottom + $width + max($well, $above)}]]
    if {$step * $fingers + [rule bar] != $span || $step < [pitch $length] || [list $y0 $y1] ne $expected} {
        error "$name from the generator spans [lmap value [list $x0 $y0 $x1 $y1] {um $value}] um,\
            which is no row of $fingers fingers [um $length] um long from ([um $left], [um $bottom])"
    }
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [expr {$left + [rule bar] / 2 + $index * $step}]
    }
    return [dict create columns $columns step $step right [expr {$left + $span}]]
}

# The column pitch of a generated device, read from a copy placed at the
# origin and deleted again
proc dcamp::loop::step_of {device fingers width length contacts} {
    set cell [fet_cell $device $fingers $width $length $contacts]
    set well [expr {$device eq "sg13_lv_pmos" ? [rule sub_surround] : 0}]
    getcell $cell child 0 0 parent 0 0
    identify step_probe
    select cell step_probe
    lassign [lmap value [box values] {nm $value}] x0 - x1
    delete
    select clear
    return [expr {($x1 - $x0 - 2 * $well - [rule bar]) / $fingers}]
}

proc dcamp::loop::fingers {columns} {
    return [lmap a [lrange $columns 0 end-1] b [lrange $columns 1 end] {expr {($a + $b) / 2}}]
}

# INPUT ROW
# The pair in one diffusion as dummy, XMR, XMS, XMS, XMR, dummy with the
# common source in the two columns between XMR and XMS, and the tail beside
# it in the same ring. Gates face the ports below, drains face up.
# A dummy shares its inner column with an XMR drain, so its gate and outer
# column go to that drain too. It is off at zero gate voltage, and LVS drops
# a device only when its gate and both sides are one net.
proc dcamp::loop::input_row {input tail left base} {
    set bar [rule bar]
    set inset [rule metal_inset]
    set width [dict get $input w]
    if {$width % 20} {
        error "loop input ([dict get $input names]) is drawn as two fingers of half its width, and [um $width] um does not halve into 10 nm steps"
    }
    set half [expr {$width / 2}]
    if {[dict get $tail w] > $half} {
        error "loop tail ([dict get $tail names]) is wider than a finger of the input pair, and its gate would sink below the input's gate tracks"
    }

    # LEVELS
    set ring_inner [expr {$base + $bar - $inset}]
    set far [expr {$ring_inner + [rule metal_spacing] + 150}]
    set near [expr {$far + [stack_gap]}]
    set bottom [expr {$near + 150 + [rule gate_to_polycont] + [rule contact_size] / 2 - 20}]
    set top [expr {$bottom + $half}]
    set outer_track [expr {$top + 300}]
    set common_track [expr {$outer_track + [rule track_pitch]}]
    set inner_via [expr {$common_track + [stack_gap]}]
    set ring_top [expr {$inner_via + 150 + [rule metal_spacing] - $inset + $bar}]

    # DEVICES
    set island [expr {$left + $bar + [rule row_clearance]}]
    set pair [place XMSR sg13_lv_nmos 6 $half [dict get $input l] bottom $island $bottom]
    set columns [dict get $pair columns]
    set fingers [fingers $columns]
    set tail_left [expr {[dict get $pair right] + 1000}]
    set tail_w [dict get $tail w]
    set tail_row [place XMT sg13_lv_nmos 1 $tail_w [dict get $tail l] bottom $tail_left [expr {$top - $tail_w}]]
    lassign [dict get $tail_row columns] tail_drain tail_source
    set tail_gate [expr {($tail_drain + $tail_source) / 2}]
    set right [expr {[dict get $tail_row right] + [rule row_clearance] + $bar}]
    ring psd psc $left $base $right $ring_top
    set ring_high [expr {$ring_top - $bar + $inset}]

    # GATES
    lassign $fingers dummy_left outer_left inner_left inner_right outer_right dummy_right
    foreach x [list $dummy_left $dummy_right] {
        gate_bar $x $x $bottom -1
        via_at 1 $x $near
    }
    foreach x [list $outer_left $outer_right] {
        gate_bar $x $x $bottom -1
        via_at 1 $x $near
    }
    run m2 $outer_left $near $outer_right $near
    stack $outer_right $near 2 4
    gate_bar $inner_left $inner_right $bottom -1
    set middle [lindex $columns 3]
    rect m1 [expr {$middle - [rule pad]}] $far [expr {$middle + [rule pad]}] [expr {$bottom - 280}]
    stack $middle $far 1 4
    set tail_bar [gate_bar $tail_gate $tail_gate [expr {$top - $tail_w}] -1]
    rect m1 [expr {$tail_gate - [rule pad]}] $far [expr {$tail_gate + [rule pad]}] $tail_bar
    stack $tail_gate $far 1 4

    # DRAINS AND SOURCES
    # XMR drains on the outer columns and through the dummies, common on
    # the next ones, XMS drain in the middle
    set start [expr {$top - 200}]
    foreach index {0 1 5 6} {
        set x [lindex $columns $index]
        column $x $start $outer_track
        via_at 1 $x $outer_track
    }
    run m2 [lindex $columns 0] $outer_track [lindex $columns 6] $outer_track
    foreach x [list $dummy_left $dummy_right] {
        run m2 $x $near $x $outer_track
    }
    stack [lindex $columns 0] $outer_track 2 4
    foreach x [list [lindex $columns 2] [lindex $columns 4] $tail_drain] {
        column $x $start $common_track
        via_at 1 $x $common_track
    }
    run m2 [lindex $columns 2] $common_track $tail_drain $common_track
    column $middle $start $inner_via
    stack $middle $inner_via 1 4
    column $tail_source $start $ring_high

    return [dict create ring [list $left $base $right $ring_top] \
        sense [list $middle $far] vcm [list $outer_right $near] tail [list $tail_gate $far] \
        down [list [lindex $columns 0] $outer_track] up [list $middle $inner_via]]
}

# NMOS MIRROR ROW
# dummy, XMNC, XMNO, dummy on one diffusion with vss between the two. Each
# dummy's gate joins the drain it shares a column with, as in the input row.
# Gates face up, drains face down.
proc dcamp::loop::mirror_row {entry left base} {
    set bar [rule bar]
    set inset [rule metal_inset]
    set width [dict get $entry w]

    # Stacks on the ring bar reach 20 nm past its metal1
    set jumper [expr {$base + $bar + [wide_spacing] + 150}]
    set bottom [expr {$jumper + 300}]
    set top [expr {$bottom + $width}]
    set ring_top [expr {$top + [gate_reach] + [wide_spacing] - $inset + $bar}]

    set row [place XMN sg13_lv_nmos 4 $width [dict get $entry l] top [expr {$left + $bar + [rule row_clearance]}] $bottom]
    set columns [dict get $row columns]
    lassign [fingers $columns] dummy_left copy_x output_x dummy_right
    set right [expr {[dict get $row right] + [rule row_clearance] + $bar}]
    ring psd psc $left $base $right $ring_top
    set ring_low [expr {$base + $bar - $inset}]

    # diffusion
    set start [expr {$bottom + 100}]
    foreach index {0 1 3 4} {
        column [lindex $columns $index] [expr {$jumper - 150}] $start
    }
    rect m1 [expr {[lindex $columns 0] - [rule pad]}] [expr {$jumper - 150}] [expr {$copy_x + 150}] [expr {$jumper + 150}]
    rect m1 [expr {[lindex $columns 3] - [rule pad]}] [expr {$jumper - 150}] [expr {[lindex $columns 4] + [rule pad]}] [expr {$jumper + 150}]
    column [lindex $columns 2] $ring_low $start
    set drive_x [lindex $columns 3]
    stack $drive_x $jumper 1 4

    # gates, each drain crossing over a finger on metal2
    set gate_y [gate_bar $dummy_left $output_x $top 1]
    gate_bar $dummy_right $dummy_right $top 1
    foreach x [list $copy_x $dummy_right] {
        via_at 1 $x $jumper
        via_at 1 $x $gate_y
        run m2 $x $jumper $x $gate_y
    }
    stack $copy_x $gate_y 2 4

    return [dict create ring [list $left $base $right $ring_top] \
        copy [list $copy_x $gate_y] drive [list $drive_x $jumper]]
}

# PMOS MIRROR ROW
# One diffusion of dummy, XMPU, XMPD, XMPC, XMPO, dummy, each device two
# fingers of half its width with vdd on both sides, so the row ends on vdd
# and the dummies lie wholly on the rail. The two mirrors share the row's
# centre. Drains face down, gates face up.
proc dcamp::loop::load_row {entry centre base} {
    set bar [rule bar]
    set inset [rule metal_inset]
    set width [dict get $entry w]
    set length [dict get $entry l]
    if {$width % 20} {
        error "loop pmirror ([dict get $entry names]) is drawn as two fingers of half its width, and [um $width] um does not halve into 10 nm steps"
    }
    set half [expr {$width / 2}]

    set drain_via [expr {$base + $bar - $inset + [wide_spacing] + 150}]
    set bottom [expr {$drain_via + 300}]
    set top [expr {$bottom + $half}]
    set gate_y [expr {$top + [gate_reach] - 150}]
    set track [expr {$gate_y + [rule track_pitch]}]

    # vdd stacks on the top bar keep their pads clear of the gate track
    set ring_top [expr {$track + 150 + [rule mmetal_spacing] + 250 + 150}]

    set left [snap [expr {$centre - [island_width 10 $length] / 2}]]
    set row [place XMP sg13_lv_pmos 10 $half $length top $left $bottom]
    set columns [dict get $row columns]
    set centres [fingers $columns]
    set x0 [expr {$left - [rule row_clearance] - $bar}]
    set x1 [expr {[dict get $row right] + [rule row_clearance] + $bar}]
    ring nsd nsc $x0 $base $x1 $ring_top
    set well [rule sub_surround]
    rect nwell [expr {$x0 - $well}] [expr {$base - $well}] [expr {$x1 + $well}] [expr {$ring_top + $well}]
    set ring_low [expr {$base + $bar - $inset}]
    set ring_high [expr {$ring_top - $bar + $inset}]

    # diffusion, drains of XMPU, XMPD, XMPC, XMPO in columns 2, 4, 6, 8
    set start [expr {$bottom + 200}]
    foreach index {0 1 3 5 7 9 10} {
        column [lindex $columns $index] $ring_low $start
    }
    lassign [lmap index {2 4 6 8} {lindex $columns $index}] up_x down_x copy_x drive_x
    foreach x [list $up_x $down_x $copy_x $drive_x] {
        column $x [expr {$drain_via - 150}] $start
        via_at 1 $x $drain_via
    }

    # gates
    foreach index {0 9} {
        set x [lindex $centres $index]
        gate_bar $x $x $top 1
        rect m1 [expr {$x - [rule pad]}] [expr {$top + 280}] [expr {$x + [rule pad]}] $ring_high
    }
    foreach {first last} {1 2 3 6 7 8} {
        gate_bar [lindex $centres $first] [lindex $centres $last] $top 1
    }
    via_at 1 $up_x $gate_y
    run m2 $up_x $drain_via $up_x $track
    rect m1 [expr {$drive_x - [rule pad]}] $gate_y [expr {$drive_x + [rule pad]}] $track
    via_at 1 $drive_x $track
    run m2 $up_x $track $drive_x $track
    via_at 1 $down_x $gate_y
    run m2 $down_x $drain_via $down_x $gate_y

    # vdd up to the MIM's bottom plate, over the dummies' gate lines and
    # the middle source
    set rail [expr {$ring_top - $bar / 2}]
    foreach index {0 9} {
        stack [lindex $centres $index] $rail 1 5
    }
    stack [lindex $columns 5] $rail 1 5

    return [dict create ring [list $x0 $base $x1 $ring_top] \
        up [list $up_x $drain_via] down [list $down_x $drain_via] \
        copy [list $copy_x $drain_via] drive [list $drive_x $drain_via]]
}

# INTEGRATOR

# The kit's generator stops at 30 um a side unless told the side is its
# limit.
proc dcamp::loop::integrator_cell {width length} {
    return [generate [list cap_cmim $width $length wide] cap_cmim \
        w [um $width] l [um $length] wmax [um $width] lmax [um $length] doports 0]
}

# MIM centred on (x, y) with its top plate strapped down at strap_x to a
# landing at bus_y below the plate, and on to metal4
proc dcamp::loop::integrator {entry x y strap_x bus_y} {
    set width [dict get $entry w]
    set length [dict get $entry l]
    getcell [integrator_cell $width $length] child 0 0 parent [um $x] [um $y]
    identify XCI
    select cell XCI
    set drawn [lmap value [box values] {nm $value}]
    select clear
    set half_w [expr {[drawn_side $width] / 2}]
    set half_l [expr {[drawn_side $length] / 2}]
    set plate [rule plate_surround]
    set expected [list [expr {$x - $half_w - $plate}] [expr {$y - $half_l - $plate}] \
        [expr {$x + $half_w + $plate}] [expr {$y + $half_l + $plate}]]
    if {$drawn ne $expected} {
        error "loop cint ([dict get $entry names]) from the generator spans [lmap value $drawn {um $value}] um,\
            not [lmap value $expected {um $value}] um"
    }
    set strap [expr {[rule top_width] / 2}]
    if {abs($strap_x - $x) + $strap > $half_w - [rule contact_inset]} {
        error "loop cint ([dict get $entry names]) is too narrow for its top plate strap at x = [um $strap_x] um"
    }
    set landing [expr {[rule top_via] / 2}]
    set cover [expr {$landing + [rule top_via_surround]}]
    rect m6 [expr {$strap_x - $strap}] [expr {$y - $half_l + [rule contact_inset] + $strap}] \
        [expr {$strap_x + $strap}] [expr {$bus_y - $cover}]
    foreach layer {m5 via5} {
        rect $layer [expr {$strap_x - $landing}] [expr {$bus_y - $landing}] \
            [expr {$strap_x + $landing}] [expr {$bus_y + $landing}]
    }
    stack $strap_x $bus_y 4 5
    return $expected
}

# CELL

proc dcamp::draw_dcamp_loop {sizes} {
    set input [loop::device $sizes input sg13_lv_nmos "XMS, XMR"]
    set tail [loop::device $sizes tail sg13_lv_nmos XMT]
    set pmirror [loop::device $sizes pmirror sg13_lv_pmos "XMPU, XMPD, XMPO, XMPC"]
    set nmirror [loop::device $sizes nmirror sg13_lv_nmos "XMNC, XMNO"]
    set cint [loop::device $sizes cint cap_cmim XCI]
    if {[dict get $nmirror w] < [rule bar] && [dict get $nmirror w] % 10} {
        error "loop nmirror (XMNC, XMNO) fingers under 0.3 um need 10 nm steps for their contacts"
    }

    cellname create dcamp_loop
    load dcamp_loop

    # PLAN
    # The MIM's bottom plate sets the cell's width and the landing of its
    # top plate strap sits under the plate's lower edge. The rows stack up
    # from the ports: input pair and tail, NMOS mirror, a channel, PMOS mirror.
    set plate_half [expr {[drawn_side [dict get $cint w]] / 2 + [rule plate_surround]}]
    set half_l [expr {[drawn_side [dict get $cint l]] / 2}]
    set width [expr {2 * $plate_half}]
    set centre $plate_half
    set bus_y [expr {[rule top_via] / 2 + [rule top_via_surround]}]
    # The odd Vmim to TopVia1 space would put the MIM's centre off the grid
    set mim_y [expr {10 * int(ceil(($bus_y + [rule top_via] / 2 + [rule contact_to_top_via] - [rule contact_inset] + $half_l) / 10.0))}]
    set plate_bottom [expr {$mim_y - $half_l - [rule plate_surround]}]
    set margin 600
    set ring_gap 1000

    # ROWS
    set first [loop::input_row $input $tail $margin 300]
    # The NMOS mirror's drive column rises on metal4 past the input row, so
    # the row moves right, on a 10 nm step, until that column clears the
    # input row's ring. The column is the fourth of its row.
    set drive_offset [expr {2 * [rule bar] + [rule row_clearance] - [rule bar] / 2 \
        + 3 * [loop::step_of sg13_lv_nmos 4 [dict get $nmirror w] [dict get $nmirror l] top]}]
    set clear_x [expr {[lindex [dict get $first ring] 2] + 150 + [rule mmetal_spacing]}]
    set mirror_left [expr {max($margin, 10 * int(ceil(($clear_x - $drive_offset) / 10.0)))}]
    set second [loop::mirror_row $nmirror $mirror_left [expr {[lindex [dict get $first ring] 3] + $ring_gap}]]
    set channel [expr {[lindex [dict get $second ring] 3] + 400}]
    set nets {down up copy drive}
    set pitch [rule track_pitch]
    set well_bottom [expr {$channel + ([llength $nets] - 1) * $pitch + 150 + $margin}]
    set third [loop::load_row $pmirror $centre [expr {$well_bottom + [rule sub_surround]}]]
    foreach row [list $first $second $third] {
        if {[lindex [dict get $row ring] 2] > $width} {
            error "the loop rows are wider than the MIM's bottom plate of [um $width] um"
        }
    }

    # CHANNEL
    # Each net crosses on its own metal3 track, comes up on metal4 from the
    # NMOS rows and leaves upwards on metal2 into the PMOS row. A track runs
    # 0.25 um past its vias to keep the metal area rule where its ends lie
    # close together.
    set sources [dict create down [dict get $first down] up [dict get $first up] \
        copy [dict get $second copy] drive [dict get $second drive]]
    set gate_x [lindex [dict get $second drive] 0]
    if {$gate_x - 150 - [rule mmetal_spacing] < [lindex [dict get $first ring] 2]} {
        error "the NMOS mirror's drive column at [um $gate_x] um lies over the input row, where its metal4 would cross the input's"
    }
    set xs [lsort -integer [lmap net $nets {lindex [dict get $sources $net] 0}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 300 + [rule mmetal_spacing]} {
            error "the loop's metal4 risers at [um $a] um and [um $b] um are too close"
        }
    }
    set index 0
    foreach net $nets {
        lassign [dict get $sources $net] low_x low_y
        lassign [dict get $third $net] high_x high_y
        set y [expr {$channel + $index * $pitch}]
        loop::run m4 $low_x $low_y $low_x $y
        via_at 3 $low_x $y
        rect m3 [expr {min($low_x, $high_x) - 250}] [expr {$y - 150}] [expr {max($low_x, $high_x) + 250}] [expr {$y + 150}]
        via_at 2 $high_x $y
        loop::run m2 $high_x $y $high_x $high_y
        incr index
    }

    # INTEGRATOR
    loop::integrator $cint $centre $mim_y $gate_x $bus_y

    # PORTS
    # The gate port lies under the strap's landing, vss comes up to the
    # NMOS mirror's ring and vdd to the MIM's bottom plate.
    set ports {}
    foreach name {sense vcm tail} {
        lassign [dict get $first $name] x y
        loop::run m4 $x 150 $x $y
        dict set ports $name [list m4 [expr {$x - 300}] 0 [expr {$x + 300}] 600]
    }
    loop::run m4 $gate_x $bus_y $gate_x [lindex [dict get $second drive] 1]
    dict set ports gate [list m4 [expr {$gate_x - 300}] 0 [expr {$gate_x + 300}] 600]

    set vss_x [expr {$gate_x + 300 + 1500}]
    set vdd_x [expr {$vss_x + 2000 + 1500}]
    lassign [dict get $second ring] ring_x0 ring_y0 ring_x1
    if {$vss_x + 2000 > $ring_x1 - [rule bar] || $vdd_x + 2000 > $width} {
        error "the loop's vss and vdd ports do not fit right of the gate port at [um $gate_x] um"
    }
    # The stacks sit on the bar's outer half, so their middle pads stay clear
    # of the row's metal2.
    set rail [expr {$ring_y0 + [rule bar] / 2}]
    set foot [expr {$ring_y0 + 50}]
    foreach x [list [expr {$vss_x + 500}] [expr {$vss_x + 1500}]] {
        stack $x $foot 1 4
    }
    rect m4 $vss_x 0 [expr {$vss_x + 2000}] [expr {$foot + 150}]
    dict set ports vss [list m4 $vss_x 0 [expr {$vss_x + 2000}] 600]
    rect m4 $vdd_x 0 [expr {$vdd_x + 2000}] [expr {$plate_bottom + 800}]
    for {set x [expr {$vdd_x + 250}]} {$x < $vdd_x + 2000} {incr x 500} {
        via_at 4 $x [expr {$plate_bottom + 500}]
    }
    dict set ports vdd [list m4 $vdd_x 0 [expr {$vdd_x + 2000}] 600]

    # input ring to the mirror ring's vss
    set tie_x [expr {[lindex [dict get $first ring] 2] - [rule bar] / 2}]
    set tie_low [expr {[lindex [dict get $first ring] 3] - [rule bar] / 2}]
    via_at 1 $tie_x $tie_low
    via_at 1 $tie_x $rail
    loop::run m2 $tie_x $tie_low $tie_x $rail

    # port spacing
    set previous {}
    foreach name {sense vcm tail gate vss vdd} {
        lassign [dict get $ports $name] layer x0 y0 x1 y1
        if {$previous ne "" && $x0 - [lindex $previous 1] < 1000} {
            error "loop port $name is less than 1 um from port [lindex $previous 0]"
        }
        set previous [list $name $x1]
    }

    foreach name {sense vcm tail gate vdd vss} {
        set shape [dict get $ports $name]
        rect {*}$shape
        pin $name {*}$shape
    }

    select top cell
    set boundary [lmap value [box values] {nm $value}]
    select clear
    if {[lindex $boundary 0] < 0 || [lindex $boundary 1] < 0} {
        error "dcamp_loop reaches below or left of its origin: [lmap value $boundary {um $value}] um"
    }
    return [dict create boundary [list 0 0 [lindex $boundary 2] [lindex $boundary 3]] ports $ports]
}
