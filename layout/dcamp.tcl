# Draws the block dcamp with its subcells into build/gds/dcamp.gds:
#   magic -dnull -noconsole -rcfile MAGICRC layout/dcamp.tcl < /dev/null
# DCAMP_SIZES and DCAMP_GDS point a run at other sizes and another GDS.
# The GDS must then pass through layout/rhigh_marks.py.

set here [file dirname [file normalize [info script]]]
foreach script {lib.tcl core.tcl loop.tcl ref.tcl top.tcl} {
    source [file join $here $script]
}

proc dcamp::main {} {
    lassign [start build/gds/dcamp.gds] sizes_path gds_path
    set sizes [::sizer::sizes::load $sizes_path]
    ::sizer::netlist::require_block $sizes

    units microns
    drc off
    set core [draw_core $sizes_path]
    set loop [draw_dcamp_loop $sizes]
    set ref [draw_dcamp_ref $sizes]
    top::draw $sizes $core $loop $ref
    write_gds dcamp $gds_path
}

if {[catch {dcamp::main} message options]} {
    puts stderr "dcamp: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
