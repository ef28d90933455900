# dcamp: the core in the middle band with its six sense resistors above
# and below it and the bias cell to its right, the loops of stages 1 and 3
# in a row above, those of stage 2 in a row below, flipped, and a channel
# of metal3 tracks between each row and the middle band. Sourced after
# lib.tcl, core.tcl, loop.tcl and ref.tcl.

namespace eval dcamp::top {
    variable risers {}
}

# FLOORPLAN

# Output taps, each an x on its bus and the side that its Rs lies on. The
# taps sit beyond the neutralisers and the load gates' pins. A tap off its
# bus, or whose metal4 would come within the spacing of a load gate's riser
# on its side, as the last stage's taps do at some scales, steps along the
# bus in 10 nm steps, nearer side first, until it lies on the bus clear.
proc dcamp::top::taps {core} {
    set spans [dict get $core spans]
    set pins [dict get $core pins]
    set taps {}
    foreach {net stage edge offset side} {
        n1p 1 1 -300 up    n1n 1 1 3000 up
        n2p 2 1 1100 down  n2n 2 1 3100 down
        outp 3 0 1800 up   outn 3 0 6600 up
    } {
        set gates [expr {$side eq "up" ? {pg1p pg1n pg3p pg3n} : {pg2p pg2n}}]
        set obstacles [lmap gate $gates {
            lassign [dict get $pins $gate] layer x0 y0 x1 y1
            list [expr {($x0 + $x1) / 2}] [expr {$x1 - $x0}]
        }]
        set nominal [expr {[lindex $spans [expr {$stage - 1}] $edge] + $offset}]
        lassign [lrange [dict get $core buses $net] 1 end] x0 y0 x1 y1
        set x ""
        for {set step 0} {$step <= 2000 && $x eq ""} {incr step} {
            foreach trial [list [expr {$nominal - 10 * $step}] [expr {$nominal + 10 * $step}]] {
                if {$trial - 150 < $x0 || $trial + 150 > $x1} continue
                set clear 1
                foreach obstacle $obstacles {
                    lassign $obstacle centre width
                    if {abs($trial - $centre) < (300 + $width) / 2 + 400} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set x $trial
                    break
                }
            }
        }
        if {$x eq ""} {
            error "no place on the bus of $net within 20 um of [dcamp::um $nominal] um clears the load gates' risers"
        }
        lappend taps [dict create net $net x $x y [expr {($y0 + $y1) / 2}] side $side]
    }
    return $taps
}

# The inner corner of a stage's load ring, {x0 y0 x1 y1 up}, that its
# loops take vdd from, 0.25 um in from the edge that faces the band. It
# lies on the left side bar, or on the right one where a riser on the left
# would come within the metal4 spacing of an obstacle, each {x width}. A
# riser under a loop's port would force that port's track above its own,
# and for vss that lengthens the core's vss riser, which lowers the stage
# currents and costs gain.
proc dcamp::top::loop_supply {ring obstacles} {
    lassign $ring x0 y0 x1 y1 up
    set bar [dcamp::rule bar]
    foreach x [list [expr {$x0 + $bar / 2}] [expr {$x1 - $bar / 2}]] {
        if {[free_x $obstacles $x 300] == $x} {
            return [list $x [expr {$up > 0 ? $y0 + 250 : $y1 - 250}]]
        }
    }
    error "neither side bar of the load ring from [dcamp::um $x0] to [dcamp::um $x1] um\
        has room for a riser clear of the loops' ports and the taps"
}

# Loop placements: the loop of each output, its row and its place in it
proc dcamp::top::loop_slots {} {
    return {
        n1p up 0   n1n up 1   outp up 2   outn up 3
        n2p down 0 n2n down 1
    }
}

# Every port of the loops in one row, up or down, as {x width} in the top
# cell, where the loops stand loop_width apart
proc dcamp::top::row_ports {loop_info loop_width row} {
    set ports {}
    foreach {net side slot} [loop_slots] {
        if {$side ne $row} continue
        dict for {port shape} [dict get $loop_info ports] {
            lassign $shape layer x0 y0 x1 y1
            lappend ports [list [expr {$slot * $loop_width + ($x0 + $x1) / 2}] [expr {$x1 - $x0}]]
        }
    }
    return $ports
}

# ROUTING

# A vertical metal4 riser from y0 to y1 at x, of the given width. Every
# riser is kept to check that no two of other nets come closer than the
# metal4 spacing where they overlap in height.
proc dcamp::top::riser {net x width y0 y1} {
    variable risers
    set half [expr {$width / 2}]
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    dcamp::rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    lappend risers [list $net [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

proc dcamp::top::check_risers {} {
    variable risers
    set space 400
    set count [llength $risers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $risers $i] net a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $risers $j] other c0 d0 c1 d1
            if {$net eq $other} continue
            if {$c0 < $a1 + $space && $a0 < $c1 + $space && $d0 < $b1 && $b0 < $d1} {
                error "the metal4 risers of $net and $other cross or come too close at x\
                    [dcamp::um $a0] and [dcamp::um $c0] um"
            }
        }
    }
}

# Vias from metal3 to metal4 over the whole overlap of a track and a riser
proc dcamp::top::via_grid {x0 y0 x1 y1} {
    set pitch 500
    set columns [expr {max(1, ($x1 - $x0 - 100) / $pitch)}]
    set rows [expr {max(1, ($y1 - $y0 - 100) / $pitch)}]
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$x0 + ($i + 0.5) * $width / $columns}]
            set y [expr {$y0 + ($j + 0.5) * $height / $rows}]
            set x [dcamp::snap [expr {int($x)}]]
            set y [dcamp::snap [expr {int($y)}]]
            dcamp::rect via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        }
    }
}

# One channel of horizontal metal3 tracks, one a net, stacked upwards from
# y0. A pin enters from the channel's top or bottom edge, and where two
# pins of other nets overlap in x the one from the top needs the higher
# track, so the order is sorted from those constraints, the order given
# breaking ties. Returns each net's track centre and width, and the
# channel's top as 'top'.
proc dcamp::top::tracks {nets pins y0} {
    set space 600
    set above {}
    foreach net $nets {
        dict set above $net {}
    }
    foreach pin $pins {
        lassign $pin net x width from side
        if {$side ne "top"} continue
        foreach other $pins {
            lassign $other other_net other_x other_width other_from other_side
            if {$other_side ne "bottom" || $other_net eq $net} continue
            if {abs($x - $other_x) < ($width + $other_width) / 2 + 400} {
                dict lappend above $other_net $net
            }
        }
    }

    # bottom first: a net goes in once no net still waiting must lie below it
    set order {}
    set waiting $nets
    while {[llength $waiting]} {
        set placed ""
        foreach net $waiting {
            set blocked 0
            foreach other $waiting {
                if {$other ne $net && $net in [dict get $above $other]} {
                    set blocked 1
                    break
                }
            }
            if {!$blocked} {
                set placed $net
                break
            }
        }
        if {$placed eq ""} {
            error "the pins of [join $waiting {, }] cross in a cycle, so no order of tracks serves them"
        }
        lappend order $placed
        set waiting [lsearch -all -inline -not -exact $waiting $placed]
    }

    set y [expr {$y0 + $space}]
    set tracks {}
    foreach net $order {
        set width [track_width $net]
        dict set tracks $net [list [expr {$y + $width / 2}] $width]
        set y [expr {$y + $width + $space}]
    }
    dict set tracks top [list $y 0]
    return $tracks
}

# Supply tracks are 2 um wide, and so is each stage's loop_vdd track,
# which carries the RF current between the Cint plates of its two loops
# as well
proc dcamp::top::track_width {net} {
    return [expr {$net in {vdd vss} || [string match loop_vdd* $net] ? 2000 : 400}]
}

# The height that tracks of these nets take
proc dcamp::top::channel_height {nets} {
    set height 600
    foreach net $nets {
        incr height [expr {[track_width $net] + 600}]
    }
    return $height
}

# Draws every track over the x extent of its pins and each pin's riser from
# where it starts to its track
proc dcamp::top::route {tracks pins} {
    set extent {}
    foreach pin $pins {
        lassign $pin net x width
        if {![dict exists $tracks $net]} {
            error "no track for $net"
        }
        set half [expr {$width / 2}]
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x - $half)}] [expr {max($high, $x + $half)}]]
        } else {
            dict set extent $net [list [expr {$x - $half}] [expr {$x + $half}]]
        }
    }
    dict for {net span} $extent {
        lassign [dict get $tracks $net] y width
        lassign $span x0 x1
        dcamp::rect m3 $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
    }
    foreach pin $pins {
        lassign $pin net x width from
        lassign [dict get $tracks $net] y track_width
        set half [expr {$width / 2}]
        set end [expr {$from < $y ? $y + $track_width / 2 : $y - $track_width / 2}]
        riser $net $x $width $from $end
        via_grid [expr {$x - $half}] [expr {$y - $track_width / 2}] [expr {$x + $half}] [expr {$y + $track_width / 2}]
    }
}

# The least x from 'start' on, in 5 nm steps, where a riser of 'width'
# keeps the metal4 spacing from every pin of the list, each {x width}
proc dcamp::top::free_x {pins start width} {
    set x [dcamp::snap $start]
    for {set step 0} {$step < 40000} {incr step} {
        set clear 1
        foreach pin $pins {
            lassign $pin centre pin_width
            if {abs($x - $centre) < ($width + $pin_width) / 2 + 400} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
        incr x 5
    }
    error "no room for a [dcamp::um $width] um riser beyond [dcamp::um $start] um"
}

# Metal of every level from 'from' to 'to' over a rectangle, with vias
# between each pair on a 0.5 um pitch
proc dcamp::top::via_array {from to x0 y0 x1 y1} {
    for {set level $from} {$level <= $to} {incr level} {
        dcamp::rect m$level $x0 $y0 $x1 $y1
    }
    set columns [expr {($x1 - $x0 - 300) / 500 + 1}]
    set rows [expr {($y1 - $y0 - 300) / 500 + 1}]
    if {$columns < 1 || $rows < 1} {
        error "no room for vias in [dcamp::um [expr {$x1 - $x0}]] by [dcamp::um [expr {$y1 - $y0}]] um"
    }
    set left [dcamp::snap [expr {($x0 + $x1) / 2 - ($columns - 1) * 250}]]
    set bottom [dcamp::snap [expr {($y0 + $y1) / 2 - ($rows - 1) * 250}]]
    for {set level $from} {$level < $to} {incr level} {
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                set x [expr {$left + $i * 500}]
                set y [expr {$bottom + $j * 500}]
                dcamp::rect via$level [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
            }
        }
    }
}

# CELLS

# Places a cell drawn with its corner at the origin, with its lower left
# corner at x, y. 'v' flips it upside down, so that the ports of its lower
# edge face up. Returns its ports moved into the top cell.
proc dcamp::top::place {cell name info x y flip} {
    lassign [dict get $info boundary] bx0 by0 bx1 by1
    set height [expr {$by1 - $by0}]
    box values 0 0 0 0
    if {$flip eq "v"} {
        getcell $cell v child 0 0 parent [dcamp::um $x] [dcamp::um [expr {$y + $height}]]
    } else {
        getcell $cell child 0 0 parent [dcamp::um $x] [dcamp::um $y]
    }
    identify $name
    select clear
    set ports {}
    dict for {port shape} [dict get $info ports] {
        lassign $shape layer x0 y0 x1 y1
        if {$flip eq "v"} {
            set moved [list $layer [expr {$x + $x0}] [expr {$y + $height - $y1}] [expr {$x + $x1}] [expr {$y + $height - $y0}]]
        } else {
            set moved [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
        }
        dict set ports $port $moved
    }
    return $ports
}

# A port's pin in a channel: its centre, width, the edge of the shape it
# leaves from and the channel edge it enters by
proc dcamp::top::port_pin {net shape edge side} {
    lassign $shape layer x0 y0 x1 y1
    set from [expr {$edge eq "bottom" ? min($y0, $y1) : max($y0, $y1)}]
    return [list $net [expr {($x0 + $x1) / 2}] [expr {abs($x1 - $x0)}] $from $side]
}

# SENSE RESISTORS

# Rs of one output: its near end straight over the tap, its far end on
# metal4 to the sense track. Returns the far end's height.
proc dcamp::top::sense_resistor {tap index entry core_edge} {
    set x [dict get $tap x]
    set direction [expr {[dict get $tap side] eq "up" ? 1 : -1}]
    set width [dcamp::nm [dict get $entry w]]
    set length [dcamp::nm [dict get $entry l]]
    set cell [dcamp::rhigh_cell $width $length]

    # The generator draws the implant 0.18 um past each head
    set reach [expr {$length / 2 + 610}]
    set centre [expr {$core_edge + $direction * (600 + $reach)}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [dcamp::um $x] [dcamp::um $centre]
    identify RS$index
    select clear

    # heads on metal2, padded to the metal2 area rule
    set head [expr {$length / 2 + 240}]
    set near [expr {$centre - $direction * $head}]
    set far [expr {$centre + $direction * $head}]
    foreach y [list $near $far] {
        dcamp::rect m2 [expr {$x - 300}] [expr {$y - 150}] [expr {$x + 300}] [expr {$y + 150}]
        dcamp::stack $x $y 2 4
    }

    # tap from the bus up or down to the near head
    dcamp::via_at 3 $x [dict get $tap y]
    riser [dict get $tap net] $x 300 [dict get $tap y] $near
    return $far
}

# TOP

proc dcamp::top::draw {sizes core_info loop_info ref_info} {
    variable risers
    set risers {}
    set core_pins [dict get $core_info pins]
    lassign [dict get $loop_info boundary] lx0 ly0 lx1 ly1
    lassign [dict get $ref_info boundary] rx0 ry0 rx1 ry1
    # A gap between loops keeps their TopMetal1 plates 1.64 um apart (TM1.b)
    set loop_width [expr {$lx1 - $lx0 + 2000}]
    set loop_height [expr {$ly1 - $ly0}]
    set ref_width [expr {$rx1 - $rx0}]
    set ref_height [expr {$ry1 - $ry0}]

    cellname create dcamp
    load dcamp

    # CORE AND SENSE RESISTORS
    box values 0 0 0 0
    getcell dcamp_core child 0 0 parent 0 0
    identify XCORE
    select clear
    select cell XCORE
    lassign [lmap value [box values] {dcamp::nm $value}] core_left core_bottom core_right core_top
    select clear
    set sense_entry [dict get $sizes loop sense]
    set ends {}
    set tap_x {}
    set core_taps [taps $core_info]
    set index 0
    foreach tap $core_taps {
        incr index
        dict set tap_x [dict get $tap net] [dict get $tap x]
        set edge [expr {[dict get $tap side] eq "up" ? $core_top : $core_bottom}]
        dict set ends [dict get $tap net] [sense_resistor $tap $index $sense_entry $edge]
    }
    set band_top [expr {[tcl::mathfunc::max {*}[dict values $ends]] + 1000}]
    set band_bottom [expr {[tcl::mathfunc::min {*}[dict values $ends]] - 1000}]

    # PORTS OF THE UPPER LOOPS
    # Risers that climb into the upper channel keep clear of these where
    # they can, so that no two nets need each other's tracks lower
    set overhead [row_ports $loop_info $loop_width up]

    # BIAS CELL
    # Mirrored, so that the replica at its right edge faces the core. Its
    # ports and the links down to the lower channel lie between the upper
    # loops' ports.
    set links {}
    set x [expr {[lindex [dict get $core_info spans] end 1] + 1000}]
    foreach net {vcm tail vss vdd} {
        set width [expr {$net in {vdd vss} ? 2000 : 600}]
        set x [free_x $overhead [expr {$x + $width / 2}] $width]
        dict set links $net [list $x $width]
        set x [expr {$x + $width / 2 + 600}]
    }
    set ref_x [expr {$x + 1000}]
    while 1 {
        set clear 1
        dict for {port shape} [dict get $ref_info ports] {
            lassign $shape layer x0 y0 x1 y1
            set centre [expr {$ref_x + $ref_width - ($x0 + $x1) / 2}]
            if {[free_x $overhead $centre [expr {$x1 - $x0}]] != [dcamp::snap $centre]} {
                set clear 0
                break
            }
        }
        if {$clear} break
        incr ref_x 50
        if {$ref_x > $x + 100000} {
            error "no place for the bias cell whose ports clear the upper loops' ports"
        }
    }
    set ref_y [expr {$band_top - $ref_height}]
    if {$ref_y > $band_bottom} {
        set ref_y [expr {($band_top + $band_bottom - $ref_height) / 2}]
    }
    set band_top [expr {max($band_top, $ref_y + $ref_height)}]
    set band_bottom [expr {min($band_bottom, $ref_y)}]
    set ref_ports [place_mirrored dcamp_ref XREF $ref_info $ref_x $ref_y]

    # LOOPS
    set upper_nets {vss n1p_sense n1n_sense outp_sense outn_sense pg1p pg1n pg3p pg3n vcm tail loop_vdd1 loop_vdd3 vdd}
    set lower_nets {vdd loop_vdd2 pg2p pg2n n2p_sense n2n_sense vcm tail vss}
    set upper_y $band_top
    set upper_top [expr {$upper_y + [channel_height $upper_nets]}]
    set lower_y [expr {$band_bottom - [channel_height $lower_nets]}]
    set loop_ports {}
    foreach {net side slot} [loop_slots] {
        set x [expr {$slot * $loop_width}]
        if {$side eq "up"} {
            set ports [place dcamp_loop XLOOP_$net $loop_info $x $upper_top none]
        } else {
            set ports [place dcamp_loop XLOOP_$net $loop_info $x [expr {$lower_y - $loop_height}] v]
        }
        dict set loop_ports $net $ports
    }

    # PINS OF EACH CHANNEL
    set upper_pins {}
    set lower_pins {}
    dict for {net ports} $loop_ports {
        set stage_gate [string map {n1 pg1 n2 pg2 out pg3} $net]
        set stage [string index $stage_gate 2]
        foreach port {sense vcm tail gate vdd vss} {
            set track $port
            if {$port eq "sense"} {
                set track ${net}_sense
            } elseif {$port eq "gate"} {
                set track $stage_gate
            } elseif {$port eq "vdd"} {
                set track loop_vdd$stage
            }
            set shape [dict get $ports $port]
            if {$net in {n2p n2n}} {
                lappend lower_pins [port_pin $track $shape top bottom]
            } else {
                lappend upper_pins [port_pin $track $shape bottom top]
            }
        }
    }

    # sense ends and load gates of the core
    dict for {net far} $ends {
        set x [dict get $tap_x $net]
        if {$net in {n2p n2n}} {
            lappend lower_pins [list ${net}_sense $x 300 $far top]
        } else {
            lappend upper_pins [list ${net}_sense $x 300 $far bottom]
        }
    }
    foreach net {pg1p pg1n pg3p pg3n pg2p pg2n} {
        set shape [dict get $core_pins $net]
        lassign $shape layer x0 y0 x1 y1
        dcamp::via_at 3 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
        if {$net in {pg2p pg2n}} {
            lappend lower_pins [port_pin $net $shape bottom top]
        } else {
            lappend upper_pins [port_pin $net $shape top bottom]
        }
    }

    # CORE SUPPLIES
    # Each of the core's rails leaves it through a metal1 tab with a via
    # array at every level: a single 9 ohm via a level in series with the
    # stages' sources cost 2 dB at ss_hot. vdd leaves above the rail between
    # the upper loads and below the lower load's rail, vss at both ends of
    # the input band's ring.
    lassign [dict get $core_info vdd_rail] x0 y0 x1 y1
    set x [free_x $overhead [expr {($x0 + $x1) / 2}] 2000]
    if {$x - 1000 < $x0 || $x + 1000 > $x1} {
        error "the core's vdd riser at [dcamp::um $x] um is off its rail"
    }
    dcamp::rect m1 [expr {$x - 1000}] $y0 [expr {$x + 1000}] [expr {$y1 + 2300}]
    via_array 1 4 [expr {$x - 1000}] [expr {$y1 + 200}] [expr {$x + 1000}] [expr {$y1 + 2300}]
    lappend upper_pins [list vdd $x 2000 [expr {$y1 + 200}] bottom]

    lassign [dict get $core_info vdd_low] x0 y0 x1 y1
    set x [expr {$x1 - 3300}]
    dcamp::rect m1 [expr {$x - 2500}] [expr {$y0 - 2300}] [expr {$x + 2500}] $y1
    via_array 1 4 [expr {$x - 2500}] [expr {$y0 - 2300}] [expr {$x + 2500}] [expr {$y0 - 200}]
    lappend lower_pins [list vdd $x 2000 [expr {$y0 - 200}] top]

    lassign [dict get $core_info vss_bar] x0 y0 x1 y1
    set x [expr {$x0 - 1900}]
    dcamp::rect m1 [expr {$x0 - 3400}] $y0 $x1 $y1
    via_array 1 4 [expr {$x0 - 3300}] [expr {$y0 + 1200}] [expr {$x0 - 300}] [expr {$y1 - 300}]
    lappend upper_pins [list vss $x 2000 [expr {$y0 + 1200}] bottom]

    # The right end joins the vss link on metal3, under the other links
    lassign [dict get $core_info vss_bar_right] x0 y0 x1 y1
    lassign [dict get $links vss] link_x link_width
    dcamp::rect m1 $x0 $y0 [expr {$x1 + 2700}] $y1
    via_array 1 3 [expr {$x1 + 400}] [expr {$y0 + 300}] [expr {$x1 + 2700}] [expr {$y1 - 300}]
    dcamp::rect m3 [expr {$x1 + 400}] [expr {$y0 + 300}] [expr {$link_x + $link_width / 2}] [expr {$y1 - 300}]
    via_grid [expr {$link_x - $link_width / 2}] [expr {$y0 + 300}] [expr {$link_x + $link_width / 2}] [expr {$y1 - 300}]

    # LOOP SUPPLIES
    # Cint holds each load gate against its loop's vdd, so the loops of a
    # stage take vdd on a track of their own from its load ring, next to
    # the loads' sources. The rails' drop from the vdd track to the sources
    # moves with the stage currents, and would otherwise enter every load's
    # Vsg and close a second path around the loops.
    set underneath [row_ports $loop_info $loop_width down]
    dict for {stage ring} [dict get $core_info load_rings] {
        set up [lindex $ring 4]
        set obstacles [expr {$up > 0 ? $overhead : $underneath}]
        foreach tap $core_taps {
            if {([dict get $tap side] eq "up") == ($up > 0)} {
                lappend obstacles [list [dict get $tap x] 300]
            }
        }
        lassign [loop_supply $ring $obstacles] x y
        dcamp::stack $x $y 1 4
        if {$up > 0} {
            lappend upper_pins [list loop_vdd$stage $x 300 $y bottom]
        } else {
            lappend lower_pins [list loop_vdd$stage $x 300 $y top]
        }
    }

    # bias cell's ports, and links down to the lower channel beside the core
    foreach port {vcm tail vdd vss} {
        lappend upper_pins [port_pin $port [dict get $ref_ports $port] top bottom]
    }
    dict for {net link} $links {
        lassign $link x width
        lappend upper_pins [list $net $x $width $band_bottom bottom]
        lappend lower_pins [list $net $x $width $band_bottom top]
    }

    # ROUTING
    set upper [tracks $upper_nets $upper_pins $upper_y]
    set lower [tracks $lower_nets $lower_pins $lower_y]
    if {[lindex [dict get $upper top] 0] != $upper_top || [lindex [dict get $lower top] 0] != $band_bottom} {
        error "the channels' heights disagree with their tracks"
    }
    route $upper $upper_pins
    route $lower $lower_pins

    # BLOCK PORTS
    # inputs out to the left edge, outputs on the last stage's buses, the
    # rest on their tracks or the bias cell's port
    set left -4500
    foreach net {inp inn} {
        lassign [dict get $core_pins $net] layer x0 y0 x1 y1
        dcamp::rect m3 $left $y0 $x1 $y1
        dict set block_pins $net [list m3 $left $y0 [expr {$left + 300}] $y1]
    }
    foreach net {outp outn} {
        dict set block_pins $net [dict get $core_pins $net]
    }
    foreach net {vcm vdd vss} {
        lassign [dict get $upper $net] y width
        set x [lindex [dict get $links vcm] 0]
        dict set block_pins $net [list m3 [expr {$x - 2000}] [expr {$y - $width / 2}] \
            [expr {$x - 1000}] [expr {$y + $width / 2}]]
    }
    lassign [dict get $ref_ports ibias] layer x0 y0 x1 y1
    riser ibias [expr {($x0 + $x1) / 2}] [expr {$x1 - $x0}] $y1 [expr {$upper_top - 300}]
    dict set block_pins ibias [list m4 $x0 [expr {$upper_top - 1300}] $x1 [expr {$upper_top - 300}]]
    check_risers
    foreach name {inp inn outp outn vcm ibias vdd vss} {
        dcamp::pin $name {*}[dict get $block_pins $name]
    }

    # Inner nets that the benches probe are labelled in the top cell too,
    # since under a layout fault only such labels keep their names
    foreach tap $core_taps {
        if {[dict get $tap net] in {outp outn}} continue
        set x [dict get $tap x]
        set y [dict get $tap y]
        box values [dcamp::um [expr {$x - 100}]] [dcamp::um [expr {$y - 100}]] \
            [dcamp::um [expr {$x + 100}]] [dcamp::um [expr {$y + 100}]]
        label [dict get $tap net] c m4
    }
    foreach net {pg1p pg1n pg2p pg2n pg3p pg3n} {
        lassign [dict get $core_pins $net] layer x0 y0 x1 y1
        box values [dcamp::um $x0] [dcamp::um [expr {min($y0, $y1)}]] [dcamp::um $x1] [dcamp::um [expr {max($y0, $y1)}]]
        label $net c m4
    }
}

# The bias cell mirrored left to right at x (its left edge after the
# mirror) and y
proc dcamp::top::place_mirrored {cell name info x y} {
    lassign [dict get $info boundary] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    box values 0 0 0 0
    getcell $cell h child 0 0 parent [dcamp::um [expr {$x + $width}]] [dcamp::um $y]
    identify $name
    select clear
    set ports {}
    dict for {port shape} [dict get $info ports] {
        lassign $shape layer x0 y0 x1 y1
        dict set ports $port [list $layer [expr {$x + $width - $x1}] [expr {$y + $y0}] \
            [expr {$x + $width - $x0}] [expr {$y + $y1}]]
    }
    return $ports
}
