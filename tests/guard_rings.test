package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set script [file join $root layout guard_rings.py]
set built [file join $root build gds dcamp_core.gds]

# HELPERS
# The folder carries the process id because other runs may share the tree.
proc layouts {} {
    set folder [file join [temporaryDirectory] guard_rings_[pid]]
    if {![file exists [file join $folder good.gds]]} {
        makeDirectory guard_rings_[pid]
        exec $::python [file join $::root tests cases ring_layouts.py] $folder 2>@1
    }
    return $folder
}

proc case {name} {
    return [file join [layouts] $name.gds]
}

# exit status and the merged output of one run
proc check {gds args} {
    set status [catch {exec $::python $::script $gds {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# verdict on the line of one group, found by kind and lower-left corner
proc verdict {output kind corner} {
    foreach line [split $output \n] {
        if {[string match "$kind  $corner-*" $line]} {
            return [lindex $line end]
        }
    }
    return none
}

set nmos {(1.000, 1.000)}
set pmos {(1.000, 6.000)}
set second {(8.000, 1.000)}

# GOOD LAYOUTS
test good-1 {one NMOS and one PMOS group in their rings pass, and both are named} -body {
    lassign [check [case good]] status output
    list $status [verdict $output nmos $nmos] [verdict $output pmos $pmos] \
        [string match {*summary: rings, 2 groups, 2 PASS, 0 FAIL*} $output]
} -result {0 PASS PASS 1}

test good-2 {a ring tied to its label through Via1 and Metal2 passes} -body {
    lassign [check [case metal2_tie]] status output
    list $status [verdict $output nmos $nmos]
} -result {0 PASS}

test good-two-sides {a ring whose label is reached down from Metal3, past a Via2 that Metal2 alone reaches, passes} -body {
    lassign [check [case two_sides]] status output
    list $status [verdict $output nmos $nmos]
} -result {0 PASS}

test good-3 {the ring names its own net} -body {
    lassign [check [case good]] status output
    list [string match {*nmos  (1.000, 1.000)-(3.100, 2.000)  p+ ring (0.000, 0.000)-(5.000, 3.000) on vss  PASS*} $output] \
        [string match {*pmos  (1.000, 6.000)-(3.100, 7.000)  n+ ring (0.000, 5.000)-(5.000, 8.000) on vdd  PASS*} $output]
} -result {1 1}

# GAPS
test gap-1 {a 10 nm gap fails when no gap is allowed} -body {
    lassign [check [case gap_10nm]] status output
    list $status [verdict $output nmos $nmos] [string match {*no ring*} $output]
} -result {1 FAIL 1}

test gap-2 {a 10 nm gap passes when exactly 10 nm is allowed} -body {
    lassign [check [case gap_10nm] --gap-um 0.01] status output
    list $status [verdict $output nmos $nmos]
} -result {0 PASS}

test gap-3 {a 0.51 um gap fails when 0.5 um is allowed} -body {
    lassign [check [case gap_510nm] --gap-um 0.5] status output
    list $status [verdict $output nmos $nmos] [verdict $output pmos $pmos]
} -result {1 FAIL PASS}

test gap-4 {a 0.5 um gap passes when exactly 0.5 um is allowed} -body {
    lassign [check [case gap_500nm] --gap-um 0.5] status output
    list $status [verdict $output nmos $nmos]
} -result {0 PASS}

test gap-5 {a 10 nm gap fails when 9 nm is allowed} -body {
    lassign [check [case gap_10nm] --gap-um 0.009] status output
    list $status [verdict $output nmos $nmos]
} -result {1 FAIL}

# MISSING RINGS
test missing-1 {a second NMOS group without a ring fails and is the one named} -body {
    lassign [check [case second_bare]] status output
    list $status [verdict $output nmos $nmos] [verdict $output nmos $second] \
        [string match "*nmos  $second-(10.100, 2.000)  no ring  FAIL*" $output]
} -result {1 PASS FAIL 1}

test missing-2 {a first NMOS group without a ring fails and is the one named} -body {
    lassign [check [case first_bare]] status output
    list $status [verdict $output nmos $nmos] [verdict $output nmos $second] \
        [string match "*nmos  $nmos-(3.100, 2.000)  no ring  FAIL*" $output]
} -result {1 FAIL PASS 1}

# WRONG NET
test net-1 {a closed p+ ring tied to another net fails} -body {
    lassign [check [case wrong_net]] status output
    list $status [verdict $output nmos $nmos] [string match {*on sig, not vss  FAIL*} $output]
} -result {1 FAIL 1}

test net-2 {a closed n+ ring tied to vss instead of vdd fails} -body {
    lassign [check [case pmos_on_vss]] status output
    list $status [verdict $output nmos $nmos] [verdict $output pmos $pmos] \
        [string match {*on vss, not vdd  FAIL*} $output]
} -result {1 PASS FAIL 1}

test net-3 {a ring without contacts fails} -body {
    lassign [check [case untied]] status output
    list $status [verdict $output nmos $nmos] [string match {*on no labelled net, not vss*} $output]
} -result {1 FAIL 1}

# BAD INPUT: the check cannot run
test input-1 {a missing GDS fails} -body {
    lassign [check [file join [layouts] no_such.gds]] status output
    list $status [string match {*guard_rings: no GDS file at*no_such.gds*} $output]
} -result {2 1}

test input-2 {a file that is not a GDS fails} -body {
    set path [makeFile {not a layout} garbled.gds [layouts]]
    lassign [check $path] status output
    list $status [string match {*guard_rings: cannot read*garbled.gds*} $output]
} -result {2 1}

test input-3 {a GDS with pSD on an unknown layer fails and names the layer} -body {
    lassign [check [case unknown_layer]] status output
    list $status [string match {*has no layer pSD (14/0)*200/0*} $output]
} -result {2 1}

test input-4 {a cell that is not in the GDS fails} -body {
    lassign [check [case good] --cell no_such_cell] status output
    list $status [string match {*guard_rings: no cell no_such_cell in*} $output]
} -result {2 1}

test input-5 {a layout without a transistor fails} -body {
    lassign [check [case no_transistor]] status output
    list $status [string match {*guard_rings: cell rings has no transistor*} $output]
} -result {2 1}

test input-6 {a negative gap fails} -body {
    lassign [check [case good] --gap-um -0.1] status output
    list $status [string match {*must not be negative*} $output]
} -result {2 1}

# BUILT LAYOUT
test built-1 {every group of the built dcamp_core sits in its ring} -body {
    if {![file exists $built]} {
        error "no build/gds/dcamp_core.gds, run make layout first"
    }
    lassign [check $built] status output
    list $status [regexp {summary: dcamp_core, [1-9][0-9]* groups, [0-9]+ PASS, 0 FAIL} $output] \
        [regexp {\mnmos } $output] [regexp {\mpmos } $output]
} -result {0 1 1 1}

cleanupTests
