package ifneeded sizer 0.1 [list apply {{dir} {
    source [file join $dir sizes.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir tables.tcl]
    source [file join $dir estimate.tcl]
    source [file join $dir wiring.tcl]
    source [file join $dir model.tcl]
    source [file join $dir spread.tcl]
    source [file join $dir unlimited.tcl]
    source [file join $dir perturb.tcl]
    source [file join $dir optimise.tcl]
    package provide sizer 0.1
}} $dir]
