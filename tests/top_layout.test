package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# The top cell's placement and track order are plain Tcl, so they run
# without Magic
source [file join $root layout lib.tcl]
source [file join $root layout top.tcl]

# FREE RISER PLACES
test free-clear "a riser with nothing above it stays where asked" -body {
    dcamp::top::free_x {{5000 600}} 1000 600
} -result 1000

test free-just-past "a riser moves to exactly the spacing past a port" -body {
    dcamp::top::free_x {{1000 600}} 1000 600
} -result 2000

test free-both-orders "two ports in either order give the same place" -body {
    list [dcamp::top::free_x {{1000 600} {2200 600}} 1000 600] \
        [dcamp::top::free_x {{2200 600} {1000 600}} 1000 600]
} -result {3200 3200}

test free-wide "a power riser keeps the spacing from its own edge" -body {
    dcamp::top::free_x {{1000 600}} 1000 2000
} -result 2700

# TRACK ORDER
# A pin entering from the top over one from the bottom needs the higher track
proc order {tracks} {
    set names [lsearch -all -inline -not -exact [dict keys $tracks] top]
    return [lsort -command {apply {{a b} {
        upvar tracks tracks
        expr {[lindex [dict get $tracks $a] 0] < [lindex [dict get $tracks $b] 0] ? -1 : 1}
    }}} $names]
}

test order-given "with no crossing the order given stands" -body {
    order [dcamp::top::tracks {a b} {{a 1000 300 0 top} {b 9000 300 0 bottom}} 0]
} -result {a b}

test order-constrained "a top pin over a bottom pin puts its net above, in either order given" -body {
    set pins {{a 1000 300 0 top} {b 1200 300 0 bottom}}
    list [order [dcamp::top::tracks {a b} $pins 0]] [order [dcamp::top::tracks {b a} $pins 0]]
} -result {{b a} {b a}}

test order-cycle "two nets that each need the other lower fail" -body {
    dcamp::top::tracks {a b} {{a 1000 300 0 top} {b 1200 300 0 bottom} {b 5000 300 0 top} {a 5200 300 0 bottom}} 0
} -returnCodes error -match glob -result {*cross in a cycle*}

test heights "the channel's height equals the top of its tracks" -body {
    set tracks [dcamp::top::tracks {vdd a vss} {} 1000]
    expr {[lindex [dict get $tracks top] 0] - 1000 == [dcamp::top::channel_height {vdd a vss}]}
} -result 1

# RHIGH LAYERS
proc layers {gds} {
    global python
    exec $python -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
found = set()
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        for index in layout.layer_indexes():
            if not cell.shapes(index).is_empty():
                info = layout.get_info(index)
                found.add(f"{info.layer}/{info.datatype}")
print(" ".join(sorted(found)))
} $gds
}

# OUTPUT TAPS
# A core of three stages whose spans start at 0, 20 and 40 um, each bus
# 18 um long, with every load gate's pin far from the taps unless moved
proc core {{moves {}}} {
    set spans {{0 10000} {20000 30000} {40000 50000}}
    set buses {}
    foreach {net stage} {n1p 1 n1n 1 n2p 2 n2n 2 outp 3 outn 3} {
        set x0 [lindex $spans [expr {$stage - 1}] 0]
        dict set buses $net [list m2 $x0 1000 [expr {$x0 + 18000}] 1300]
    }
    set pins {}
    foreach gate {pg1p pg1n pg2p pg2n pg3p pg3n} {
        dict set pins $gate {m3 -30150 0 -29850 300}
    }
    dict for {gate x} $moves {
        dict set pins $gate [list m3 [expr {$x - 150}] 0 [expr {$x + 150}] 300]
    }
    return [dict create spans $spans buses $buses pins $pins]
}

proc tap_x {core net} {
    foreach tap [dcamp::top::taps $core] {
        if {[dict get $tap net] eq $net} {
            return [dict get $tap x]
        }
    }
}

test taps-nominal "a tap clear of every load gate stays at its offset" -body {
    list [tap_x [core] n1p] [tap_x [core] outn]
} -result {9700 46600}

test taps-step-off "a load gate's riser 0.5 um right of the outn tap moves it to 0.7 um left of the gate" -body {
    # 300 nm of each metal4 and 400 nm of spacing: 700 nm between centres
    tap_x [core {pg3p 47100}] outn
} -result {46400}

test taps-step-off-left "a gate 0.5 um left of the tap moves it to 0.7 um right of the gate" -body {
    tap_x [core {pg3n 46100}] outn
} -result {46800}

test taps-just-clear "a gate exactly 0.7 um away leaves the tap where it is" -body {
    tap_x [core {pg3p 47300}] outn
} -result {46600}

test taps-other-side "a gate that rises on the other side does not move a tap" -body {
    # pg2p leaves downwards, the outputs' taps upwards
    tap_x [core {pg2p 46600}] outn
} -result {46600}

test taps-off-bus "a tap whose offset lies past its bus's end moves back onto the bus" -body {
    # a bus that ends at 46.5 um holds a 0.3 um tap up to 46.35 um
    set core [core]
    dict set core buses outn {m2 40000 1000 46500 1300}
    tap_x $core outn
} -result {46350}

test taps-boxed-in "a bus with no clear place fails and names the net" -body {
    set gates {}
    set index 0
    foreach gate {pg1p pg1n pg3p pg3n} {
        dict set gates $gate [expr {40000 + 1200 * $index}]
        incr index
    }
    # four gates 1.2 um apart leave no 1.4 um gap, and the shortened buses
    # keep the tap inside 40.15 to 43.65 um
    set core [core $gates]
    dict set core buses outn {m2 40000 1000 43800 1300}
    dict set core buses outp {m2 40000 1000 43800 1300}
    catch {dcamp::top::taps $core} message
    set message
} -result {no place on the bus of outp within 20 um of 41.800 um clears the load gates' risers}

# LOOP SUPPLIES
# A load ring from 20 to 30 um with its band side at 5 um, and a bar of
# 0.3 um, so that its side bars' centres lie at 20.15 and 29.85 um. A 0.3 um
# riser keeps 0.7 um between centres from a 0.3 um obstacle.
set dcamp::rules [dict create bar 300]

proc supply {up obstacles} {
    set ring [expr {$up > 0 ? {20000 5000 30000 9000 1} : {20000 1000 30000 5000 -1}}]
    dcamp::top::loop_supply $ring $obstacles
}

test supply-left "with nothing near, the supply takes the left side bar" -body {
    supply 1 {{25000 2000}}
} -result {20150 5250}

test supply-right "an obstacle just within the spacing of the left bar moves the supply to the right one" -body {
    supply 1 {{20840 300}}
} -result {29850 5250}

test supply-just-clear "an obstacle exactly at the spacing leaves the left bar" -body {
    supply 1 {{20850 300}}
} -result {20150 5250}

test supply-both-orders "obstacles in either order give the same side" -body {
    list [supply 1 {{20500 600} {28000 600}}] [supply 1 {{28000 600} {20500 600}}]
} -result {{29850 5250} {29850 5250}}

test supply-down "a ring below the band takes its corner 0.25 um below its top edge" -body {
    supply -1 {}
} -result {20150 4750}

test supply-blocked "obstacles at both side bars fail" -body {
    supply 1 {{20150 2000} {29850 600}}
} -returnCodes error -result {neither side bar of the load ring from 20.000 to 30.000 um has room for a riser clear of the loops' ports and the taps}

test rhigh-marks "the built block's rhigh cells carry nSD and EXTBlock" -body {
    set layers [layers [file join $root build gds dcamp.gds]]
    list [expr {"7/0" in $layers}] [expr {"111/0" in $layers}]
} -result {1 1}

test rhigh-missing "a missing GDS fails" -body {
    exec $python [file join $root layout rhigh_marks.py] [file join $root build no_such.gds]
} -returnCodes error -match glob -result {*no_such.gds*}

test rhigh-usage "no argument fails with its usage" -body {
    exec $python [file join $root layout rhigh_marks.py]
} -returnCodes error -match glob -result {*usage*}


cleanupTests
