# Shared primitives of the layout scripts: units, shapes, vias, pins, the
# kit's rules, devices from the kit's generators, MIMs and tap rings. Every
# cell script sources this file; distances are integers in nanometres.

namespace eval dcamp {
    variable rules {}
    variable cells {}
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

# Vias from one metal up to another at one spot. The metals between get
# 0.3 um by 0.5 um pads to meet the metal area rule (Mn.d).
proc dcamp::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via_at $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 150}] [expr {$y - 250}] [expr {$x + 150}] [expr {$y + 250}]
        }
    }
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

        # The far gate track keeps its metal2 pad 0.21 um off the near one
        dict set rules track_pitch [expr {300 + $mmetal_spacing}]
    }

    # cap_cmim (MIM.c, MIM.i, TV1.a, TV1.d, TM1.a, TM1.b and the Vmim to TopVia1 space)
    dict set rules plate_surround 600
    dict set rules contact_inset 200
    dict set rules plate_via 810
    dict set rules cap_spacing 600
    dict set rules top_via 620
    dict set rules top_via_surround 320
    dict set rules top_width 1640
    dict set rules contact_to_top_via 1117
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

# Runs a generator once for each distinct device and keeps its cell
proc dcamp::generate {key device args} {
    variable cells
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$device generated {*}$args
    set cell [instance list celldef generated]
    if {$cell eq ""} {
        error "the generator drew no $device for $key"
    }
    select cell generated
    delete
    dict set cells $key $cell
    return $cell
}

# The generator takes w per finger, not the netlist's total.
proc dcamp::fet_cell {device fingers width length contacts} {
    set top [expr {$contacts eq "top"}]
    return [generate [list $device $fingers $width $length $contacts] $device \
        w [um $width] l [um $length] nf $fingers m 1 guard 0 topc $top botc [expr {!$top}] \
        conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}

# place by diffusion corner, then check the drawing
proc dcamp::place_fet {name device fingers width length contacts left bottom} {
    set cell [fet_cell $device $fingers $width $length $contacts]
    set span [island_width $fingers $length]
    set overhang [expr {([rule top_extension] - [rule gate_extension]) / 2}]
    set x [expr {$left + $span / 2}]
    set y [expr {$bottom + $width / 2 + ($contacts eq "top" ? $overhang : -$overhang)}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name

    select cell $name
    set drawn [lmap value [box values] {nm $value}]
    select clear
    set well [expr {$device eq "sg13_lv_pmos" ? [rule sub_surround] : 0}]
    set below [expr {$contacts eq "top" ? [rule gate_extension] : [rule top_extension]}]
    set above [expr {$contacts eq "top" ? [rule top_extension] : [rule gate_extension]}]
    set expected [list [expr {$left - $well}] [expr {$bottom - max($well, $below)}] \
        [expr {$left + $span + $well}] [expr {$bottom + $width + max($well, $above)}]]
    if {$drawn ne $expected} {
        error "$name from the generator spans [lmap value $drawn {um $value}] um,\
            not [lmap value $expected {um $value}] um"
    }
}

# MIM

# The generator centres the plate on the origin, which puts a side that is an
# odd number of 5 nm steps onto the next 10 nm.
proc dcamp::mim_cell {width length} {
    return [generate [list cap_cmim $width $length] cap_cmim \
        w [um $width] l [um $length] doports 0]
}

proc dcamp::drawn_side {side} {
    return [expr {10 * int(ceil($side / 10.0))}]
}

# Plate, tab and via stack to the input, and the top plate strap to the
# output bus. The bus lies on the side 'direction' points to, the input on
# the other side or beside the plate.
proc dcamp::draw_mim {name entry x y direction bottom top} {
    set width [nm [dict get $entry w]]
    set length [nm [dict get $entry l]]
    getcell [mim_cell $width $length] child 0 0 parent [um $x] [um $y]
    identify $name
    set half_w [expr {[drawn_side $width] / 2}]
    set half_l [expr {[drawn_side $length] / 2}]
    set plate_half [expr {$half_w + [rule plate_surround]}]

    # bottom plate
    lassign $bottom via_x via_y level
    set plate_end [expr {$y - $direction * ($half_l + [rule plate_surround])}]
    if {abs($via_x - $x) < $plate_half} {
        rect m5 [expr {$via_x - 150}] [expr {$via_y - $direction * 250}] \
            [expr {$via_x + 150}] [expr {$plate_end + $direction * 300}]
    } else {
        set outward [expr {$via_x < $x ? -1 : 1}]
        rect m5 [expr {$x + $outward * ($plate_half - 300)}] [expr {$via_y - 250}] \
            [expr {$via_x + $outward * 150}] [expr {$via_y + 250}]
    }
    stack $via_x $via_y $level 5

    # top plate
    lassign $top bus_y level
    set strap [expr {[rule top_width] / 2}]
    set landing [expr {[rule top_via] / 2}]
    set cover [expr {$landing + [rule top_via_surround]}]
    rect m6 [expr {$x - $strap}] [expr {$y + $direction * ($half_l - [rule contact_inset] - $strap)}] \
        [expr {$x + $strap}] [expr {$bus_y + $direction * $cover}]
    rect m5 [expr {$x - $landing}] [expr {$bus_y - $landing}] [expr {$x + $landing}] [expr {$bus_y + $landing}]
    rect via5 [expr {$x - $landing}] [expr {$bus_y - $landing}] [expr {$x + $landing}] [expr {$bus_y + $landing}]
    stack $x $bus_y $level 5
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

# RUNS

# Loads the sizer and the kit's rules, and returns the sizes and GDS paths
# of the run: the defaults, or DCAMP_SIZES and DCAMP_GDS where set
proc dcamp::start {gds_path} {
    lappend ::auto_path [file join [pwd] sizer]
    package require sizer
    load_rules
    set sizes_path design/dcamp.sizes
    if {[info exists ::env(DCAMP_SIZES)]} {
        set sizes_path $::env(DCAMP_SIZES)
    }
    if {[info exists ::env(DCAMP_GDS)]} {
        set gds_path $::env(DCAMP_GDS)
    }
    return [list $sizes_path $gds_path]
}

# GDS

# Writes the cell and its subcells, and fails on any problem Magic reports
proc dcamp::write_gds {cell path} {
    load $cell
    file mkdir [file dirname $path]
    gds write $path
    if {[feedback count] > 0} {
        error "Magic reported [feedback count] problems while writing the GDS"
    }
}

# RESISTORS

# The kit's rhigh, one straight stripe centred on the origin, with its ends
# on metal2. 'bar 0' keeps the contacts within CntB.h1; the GDS must pass
# through layout/rhigh_marks.py, which adds the nSD and EXTBlock that Magic
# leaves out.
proc dcamp::rhigh_cell {width length} {
    return [generate [list rhigh $width $length] rhigh \
        w [um $width] l [um $length] m 1 nx 1 guard 0 bar 0 snake 0 doports 0]
}
