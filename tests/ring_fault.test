package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Draws the core from a copy of the layout script, patched or not, in a
# folder of its own, and returns the guard-ring check's exit status and
# output. The copy reads the real sizes and package through links.
proc draw_and_check {name patch} {
    global root python magicrc
    set folder [makeDirectory ring_fault_${name}_[pid]]
    file mkdir [file join $folder layout]
    foreach script {lib.tcl core.tcl dcamp_core.tcl} {
        file copy -force [file join $root layout $script] [file join $folder layout]
    }
    foreach link {sizer design} {
        file link -symbolic [file join $folder $link] [file join $root $link]
    }
    if {$patch ne ""} {
        exec patch --silent -p1 -d $folder -i [file join $root tests faults $patch]
    }
    exec sh -c {cd "$0" && magic -dnull -noconsole -rcfile "$1" layout/dcamp_core.tcl < /dev/null} \
        $folder $magicrc >& [file join $folder magic.log]
    set gds [file join $folder build gds dcamp_core.gds]
    if {![file exists $gds]} {
        error "the $name layout wrote no GDS, see [file join $folder magic.log]"
    }
    set status [catch {exec $python [file join $root layout guard_rings.py] $gds --cell dcamp_core 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

test ring-fault-control "the unpatched copy passes the guard-ring check" -body {
    lindex [draw_and_check control ""] 0
} -result 0

test ring-fault-missing "the copy with one ring left out fails the guard-ring check and names the group" -body {
    lassign [draw_and_check missing missing_ring.patch] status output
    list $status [regexp -line {^(nmos|pmos) .* no ring .*FAIL$} $output]
} -result {1 1}

cleanupTests
