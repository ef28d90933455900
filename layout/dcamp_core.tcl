# Draws dcamp_core alone into build/gds/dcamp_core.gds:
#   magic -dnull -noconsole -rcfile MAGICRC layout/dcamp_core.tcl < /dev/null
# DCAMP_SIZES and DCAMP_GDS point a run at other sizes and another GDS
# (make wiring, the perturbation's extracted points).

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here core.tcl]

proc dcamp::main {} {
    lassign [start build/gds/dcamp_core.gds] sizes_path gds_path
    units microns
    drc off
    draw_core $sizes_path
    write_gds dcamp_core $gds_path
}

if {[catch {dcamp::main} message options]} {
    puts stderr "dcamp_core: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
