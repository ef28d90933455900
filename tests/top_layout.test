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
