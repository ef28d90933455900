namespace eval ::sizer::bias {
    variable ibias_ua 20.0

    # CONSTRAINTS
    # Every bias device keeps |Vds| at least this far above its Vdsat, and
    # the replica stays this close to its design current, at every corner
    # and crossing
    variable limits {
        margin_v    0.02
        replica_pct 1.0
    }

    # CHOICES
    # The up-mirror's bottom unit (5 um fingers) and the reference (2 um
    # fingers), smallest area first. Each cascode runs in weak inversion,
    # because a diode side holds its bottom and cascode within one Vgs, which
    # is least at ff_hot: the up-mirror's cascode is 4 times as wide as its
    # bottom, and the reference's has 60 times its W/L at 2 um.
    variable up_choices {
        {w 20.0 l 1.0} {w 30.0 l 1.0} {w 40.0 l 1.0} {w 40.0 l 2.0}
    }
    variable reference_choices {
        {w 6.0 l 8.0} {w 8.0 l 8.0} {w 12.0 l 8.0}
    }
    variable up_finger 5.0
    variable reference_finger 2.0
    variable cascode_length 2.0
    variable cascode_ratio 60.0
    variable up_cascode_ratio 4.0

    # The OTA feed is a tenth of a diode unit, and the cascode bias branch
    # takes one finger of the reference
    variable feed_share 0.1

    # Searched sizes: the shift resistor's length and the cascode bias
    # diode's width, each between its bounds, on a 50 nm step
    variable shift_width 0.5
    variable shift_bounds {0.5 6.0}
    variable diode_bounds {0.2 20.0}
    variable search_step 0.05
    variable search_steps 6

    variable decouple {device cap_cmim w 20.0 l 20.0}

    # The devices of the cell whose operating point is judged: one of each
    # kind, with the role that sizes it
    variable judged {
        xmb    reference
        xmbc   reference_cascode
        xmc    reference
        xmcc   reference_cascode
        xmk    cascode_copy
        xmq    cascode_bias
        xmud1  up
        xmudc1 up_cascode
        xmuo1  up
        xmuoc1 up_cascode
        xmf1   feed
        xmfc1  feed_cascode
    }
}

proc ::sizer::bias::fail {message} {
    return -code error -errorcode {SIZER BIAS} $message
}

proc ::sizer::bias::finite {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# DEVICES
# A size in um as the sizes file writes it, with one decimal at least
proc ::sizer::bias::um {value} {
    set text [string trimright [format %.3f $value] 0]
    return [expr {[string index $text end] eq "." ? "${text}0" : $text}]
}

proc ::sizer::bias::snap {value} {
    variable search_step
    return [um [expr {$search_step * round($value / $search_step)}]]
}

proc ::sizer::bias::mos {device w l finger} {
    set fingers [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
    return [dict create device $device w [um $w] l [um $l] fingers $fingers]
}

# The bias section for an up-mirror unit, a reference and the two searched
# sizes, with the up-mirror that feeds the replica its design current
proc ::sizer::bias::section {sizes up reference shift_l diode_w} {
    variable ibias_ua
    variable up_finger
    variable reference_finger
    variable cascode_length
    variable cascode_ratio
    variable up_cascode_ratio
    variable feed_share
    variable shift_width
    variable decouple
    dict with up {set up_w $w; set up_l $l}
    dict with reference {set reference_w $w; set reference_l $l}
    set cascode_w [expr {$cascode_ratio * $reference_w / $reference_l * $cascode_length}]
    set feed_w [snap [expr {$feed_share * $up_w}]]
    set feed [mos sg13_lv_pmos $feed_w $up_l $up_finger]

    # The feed and its cascode share one island in the layout, so the
    # cascode takes the feed's finger width
    set feed_finger [expr {$feed_w / [dict get $feed fingers]}]
    set section [dict create ibias_ua [format %g $ibias_ua] \
        shift [dict create device rhigh w [um $shift_width] l [snap $shift_l]] \
        reference [mos sg13_lv_nmos $reference_w $reference_l $reference_finger] \
        reference_cascode [mos sg13_lv_nmos $cascode_w $cascode_length $up_finger] \
        cascode_copy [mos sg13_lv_nmos $reference_finger $reference_l $reference_finger] \
        cascode_bias [mos sg13_lv_pmos [snap $diode_w] $up_l $up_finger] \
        up [mos sg13_lv_pmos $up_w $up_l $up_finger] \
        up_cascode [mos sg13_lv_pmos [expr {$up_cascode_ratio * $up_w}] $up_l $up_finger] \
        feed $feed \
        feed_cascode [mos sg13_lv_pmos [snap [expr {$up_cascode_ratio * $feed_w}]] $up_l $feed_finger] \
        decouple $decouple \
        tail_diode_units [expr {[dict exists $sizes bias tail_diode_units] ? [dict get $sizes bias tail_diode_units] : 16}]]
    dict set sizes bias $section
    dict set sizes bias up_units [::sizer::sizes::derived_up_units $sizes]
    return [dict get $sizes bias]
}

# The loop's tail device sets the tail diode units; before the loops are
# sized, the loop sizing's own tail stands in
proc ::sizer::bias::with_loop {sizes} {
    if {![dict exists $sizes loop tail]} {
        dict set sizes loop tail $::sizer::loops::tail
    }
    return $sizes
}

# SUPPLY
# Every branch of the bias cell in uA at its design current: ibias, its
# copy into the up-mirror, the cascode bias branch, the replica and the
# OTA feeds
proc ::sizer::bias::branches_ua {sizes} {
    set bias [dict get $sizes bias]
    set ibias [expr {double([dict get $bias ibias_ua])}]
    set reference_fingers [dict get $bias reference fingers]
    set feed [expr {$ibias * [dict get $bias feed w] / [dict get $bias up w] * [dict get $bias up_units diode]}]
    return [dict create ibias $ibias copy $ibias cascode_bias [expr {$ibias / $reference_fingers}] \
        replica [::sizer::sizes::replica_ua $sizes] feed $feed]
}

# The sizes' supply current in mA: both sides of every stage at the
# density, and every branch of the bias cell. The OTAs' own branches
# (two of the feed's tail share each) are counted through the feed.
proc ::sizer::bias::supply_ma {sizes} {
    set branches [branches_ua $sizes]
    set total [expr {[::sizer::sizes::stage_ua $sizes] + [::tcl::mathop::+ {*}[dict values $branches]]}]

    # Each OTA draws its tail current twice, once in the pair and once in
    # the output branches, and the six tails share the feed's current
    set tail_units [dict get $sizes bias tail_diode_units]
    set ota_ua [expr {6 * 2 * [dict get $branches feed] / $tail_units}]
    return [expr {($total + $ota_ua) / 1000.0}]
}

# OPERATING POINT OF THE CELL
# One ngspice operating point of the bias cell and its replica at a corner,
# reading every judged device's current, Vds and Vdsat
proc ::sizer::bias::deck {sizes corner} {
    set sizes [with_loop $sizes]
    set lines [list {*}[::sizer::loops::corner_header "bias cell" $corner] ""]
    lappend lines {*}[::sizer::netlist::reference_lines $sizes] ""
    lappend lines "vdd vdd 0 {vdd}" [format "ibias vdd ibias %.6gu" [dict get $sizes bias ibias_ua]] \
        "xref ibias vcm tail vdd 0 dcamp_ref"
    lappend lines ".control" "set num_threads=1" "op" "print v(vcm)" {*}[device_prints $sizes xref] ".endc" ".end"
    return [join $lines \n]\n
}

# Print lines of every judged device, the replica units and the output
# units of the up-mirror
proc ::sizer::bias::device_prints {sizes cell} {
    variable judged
    set devices [dict keys $judged]
    for {set copy 1} {$copy <= [dict get $sizes replica units]} {incr copy} {
        lappend devices xmr$copy
    }
    for {set copy 2} {$copy <= [dict get $sizes bias up_units output]} {incr copy} {
        lappend devices xmuo$copy
    }
    set lines {}
    foreach device $devices {
        set model [expr {[string match xmu* $device] || $device in {xmq xmf1 xmfc1} ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        foreach figure {ids vds vdss gds} {
            lappend lines "print @n.$cell.$device.n$model\[$figure\]"
        }
    }
    return $lines
}

# The figures of a run's log as a dict of device to {ids vds vdss gds},
# with vcm; an error line or a missing figure fails. The cell is xref, or
# xdut.xref inside the block.
proc ::sizer::bias::parse {text path {cell xref}} {
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$path: [string trim $line]"
    }
    if {![regexp -line {^v\(vcm\)\s*=\s*(\S+)} $text -> vcm]} {
        fail "$path holds no v(vcm)"
    }
    set result [dict create vcm [finite $vcm "v(vcm) in $path"] devices {}]
    set prefix [string map {. \\.} $cell]
    foreach {-> device figure value} [regexp -all -inline -line \
            "^@n\\.$prefix\\.(\\w+)\\.nsg13_lv_\[np\]mos\\\[(\\w+)\\\]\\s*=\\s*(\\S+)" $text] {
        dict set result devices $device $figure [finite $value "$figure of $device in $path"]
    }
    if {[dict size [dict get $result devices]] == 0} {
        fail "$path holds no device figures"
    }
    dict for {device figures} [dict get $result devices] {
        foreach figure {ids vds vdss gds} {
            if {![dict exists $figures $figure]} {
                fail "$path holds no $figure of $device"
            }
        }
    }
    return $result
}

# The up-mirror's ratio as drawn: output units over diode units, each by
# its width
proc ::sizer::bias::drawn_ratio {sizes} {
    dict with sizes bias up_units {}
    set diode_w [dict get [::sizer::sizes::diode_side $sizes] up w]
    return [expr {double($output) * [dict get $sizes bias up w] / ($diode * $diode_w)}]
}

proc ::sizer::bias::current_ua {devices device} {
    if {![dict exists $devices $device ids]} {
        fail "the run has no current of $device"
    }
    return [expr {abs([dict get $devices $device ids]) * 1e6}]
}

# Branch errors and saturation margins of one corner's figures, against
# the sizes. Currents are magnitudes, since PMOS figures come negative.
proc ::sizer::bias::judge {sizes figures} {
    variable judged
    set devices [dict get $figures devices]
    set ibias [dict get $sizes bias ibias_ua]
    dict with sizes bias up_units {}
    set replica 0.0
    for {set copy 1} {$copy <= [dict get $sizes replica units]} {incr copy} {
        set replica [expr {$replica + [current_ua $devices xmr$copy]}]
    }
    set copy_ua [current_ua $devices xmc]
    set outputs 0.0
    for {set copy 1} {$copy <= $output} {incr copy} {
        set outputs [expr {$outputs + [current_ua $devices xmuo$copy]}]
    }
    set drawn [drawn_ratio $sizes]
    set result [dict create \
        copy_pct [expr {100 * ($copy_ua / $ibias - 1)}] \
        up_pct [expr {100 * ($outputs / $copy_ua / $drawn - 1)}] \
        round_pct [expr {100 * ($drawn * $ibias / [::sizer::sizes::replica_ua $sizes] - 1)}] \
        replica_pct [expr {100 * ($replica / [::sizer::sizes::replica_ua $sizes] - 1)}] \
        replica_ua $replica feed_ua [expr {$diode * [current_ua $devices xmf1]}] \
        vcm [dict get $figures vcm]]

    # Saturation margin of every judged device, the least with its name
    set margins {}
    set least {}
    foreach device [dict keys $judged] {
        if {![dict exists $devices $device]} {
            fail "the run has no figures of $device"
        }
        set margin [expr {abs([dict get $devices $device vds]) - abs([dict get $devices $device vdss])}]
        dict set margins $device $margin
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $device $margin]
        }
    }
    dict set result margins $margins
    dict set result least $least
    return $result
}

# Judged figures of a cell at every corner, as a dict of corner to judge's
# result; a failed run fails
proc ::sizer::bias::evaluate {sizes corners folder} {
    set logs [run_corners $sizes $corners $folder [list ::sizer::bias::deck $sizes] 0 "the bias cell's run"]
    return [dict map {corner log} $logs {judge $sizes [parse {*}$log]}]
}

# Runs one deck a corner, each in its own folder, and returns a dict of
# corner to {log text, log path}; a failed run fails
proc ::sizer::bias::run_corners {sizes corners folder deck jobs what} {
    set decks [lmap corner $corners {list [file join $folder $corner] [{*}$deck $corner]}]
    set logs [::sizer::tables::run_decks [dict get $sizes kit] $decks $jobs $what]
    return [dict create {*}[concat {*}[lmap corner $corners {
        list $corner [dict get $logs [file join $folder $corner]]
    }]]]
}

# Least margin over the corners of a group of devices
proc ::sizer::bias::group_least {results devices} {
    set least 1e9
    dict for {corner result} $results {
        foreach device $devices {
            set least [expr {min($least, [dict get $result margins $device])}]
        }
    }
    return $least
}

# SEARCH
# Bisection on a size whose increase raises the first group's margin and
# lowers the second's, on a log scale between its bounds, to the size where
# the two least margins are equal
proc ::sizer::bias::balance {sizes up reference fixed which bounds rising falling corners folder} {
    variable search_steps
    lassign $bounds low high
    set evaluations 0
    for {set step 0} {$step < $search_steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set trial [expr {$which eq "shift" ? [list $middle $fixed] : [list $fixed $middle]}]
        dict set sizes bias [section $sizes $up $reference {*}$trial]
        set results [evaluate $sizes $corners [file join $folder search]]
        incr evaluations
        if {[group_least $results $rising] < [group_least $results $falling]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [snap [expr {sqrt($low * $high)}]] $evaluations]
}

# The cell for one up-mirror unit and reference: the cascode bias diode
# centres the up-mirror's bottoms and cascodes, then the shift resistor
# centres the reference's. The two sides meet only in the copy's drain.
proc ::sizer::bias::fit {sizes up reference corners folder} {
    variable shift_bounds
    variable diode_bounds
    set pmos_bottoms {xmud1 xmuo1 xmf1}
    set pmos_cascodes {xmudc1 xmuoc1 xmfc1}
    set nmos_bottoms {xmb xmc xmk}
    set nmos_cascodes {xmbc xmcc}
    set shift [expr {sqrt([::tcl::mathop::* {*}$shift_bounds])}]
    lassign [balance $sizes $up $reference $shift diode $diode_bounds $pmos_cascodes $pmos_bottoms $corners $folder] diode first
    lassign [balance $sizes $up $reference $diode shift $shift_bounds $nmos_bottoms $nmos_cascodes $corners $folder] shift second
    dict set sizes bias [section $sizes $up $reference $shift $diode]
    set results [evaluate $sizes $corners [file join $folder fit]]
    return [dict create bias [dict get $sizes bias] results $results evaluations [expr {$first + $second + 1}]]
}

# Least margin, worst replica error and the binding constraint of a fit
proc ::sizer::bias::verdict {results} {
    variable limits
    set least {}
    set replica {}
    dict for {corner result} $results {
        lassign [dict get $result least] device margin
        if {$least eq "" || $margin < [lindex $least 2]} {
            set least [list $corner $device $margin]
        }
        set error [dict get $result replica_pct]
        if {$replica eq "" || abs($error) > abs([lindex $replica 1])} {
            set replica [list $corner $error]
        }
    }
    set met [expr {[lindex $least 2] >= [dict get $limits margin_v] \
        && abs([lindex $replica 1]) <= [dict get $limits replica_pct]}]
    return [dict create met $met least $least replica $replica]
}

proc ::sizer::bias::area_um2 {bias} {
    set area 0.0
    dict with bias up_units {}
    foreach {role count} [list reference 3 reference_cascode 2 cascode_copy 1 cascode_bias 1 \
            up [expr {$diode + $output}] up_cascode [expr {$diode + $output}] feed $diode feed_cascode $diode] {
        set area [expr {$area + $count * [dict get $bias $role w] * [dict get $bias $role l]}]
    }
    return $area
}

# Sizes the bias cell for a stage design: the smallest cell, by device
# area, of the up-mirror units and references that meets every limit at
# every corner and crossing. Returns the bias section with the report.
proc ::sizer::bias::size {sizes folder} {
    variable up_choices
    variable reference_choices
    set corners [::sizer::estimate::judged_corners]

    # Ordered by the area of eight up-mirror units with their cascodes and
    # of three reference devices
    set candidates {}
    foreach up $up_choices {
        foreach reference $reference_choices {
            set area [expr {([dict get $up w] * [dict get $up l]) * 8 * (1 + $::sizer::bias::up_cascode_ratio) \
                + [dict get $reference w] * [dict get $reference l] * 3}]
            lappend candidates [list $area $up $reference]
        }
    }
    set tried {}
    set evaluations 0
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate -> up reference
        set fit [fit $sizes $up $reference $corners [file join $folder fit]]
        incr evaluations [dict get $fit evaluations]
        set verdict [verdict [dict get $fit results]]
        lappend tried [list $up $reference $verdict [dict get $fit bias]]
        if {[dict get $verdict met]} {
            return [dict create bias [dict get $fit bias] results [dict get $fit results] verdict $verdict \
                tried $tried evaluations $evaluations corners $corners]
        }
    }
    set lines [lmap entry $tried {
        lassign $entry up reference verdict
        lassign [dict get $verdict least] corner device margin
        format "up %s/%s, reference %s/%s: least margin %.3f V (%s at %s), replica %+.2f %% at %s" \
            [dict get $up w] [dict get $up l] [dict get $reference w] [dict get $reference l] \
            $margin $device $corner [lindex [dict get $verdict replica] 1] [lindex [dict get $verdict replica] 0]
    }]
    fail "no bias cell meets its limits at every corner and crossing:\n[join $lines \n]"
}

# REPORT
proc ::sizer::bias::entry_text {entry} {
    if {[dict get $entry device] eq "rhigh" || [dict get $entry device] eq "cap_cmim"} {
        return [format "%s/%s um" [dict get $entry w] [dict get $entry l]]
    }
    return [format "%s/%s um, %d fingers" [dict get $entry w] [dict get $entry l] [dict get $entry fingers]]
}

proc ::sizer::bias::report {outcome} {
    variable judged
    set bias [dict get $outcome bias]
    set results [dict get $outcome results]
    set lines [list [format "Bias cell: %d cells tried, %d runs of %d corners, %.0f um2 of devices" \
        [llength [dict get $outcome tried]] [dict get $outcome evaluations] [llength [dict get $outcome corners]] \
        [area_um2 $bias]]]
    foreach role {reference reference_cascode shift cascode_copy cascode_bias up up_cascode feed feed_cascode} {
        lappend lines [format "  %-18s %s" $role [entry_text [dict get $bias $role]]]
    }
    lappend lines [format "  up-mirror          %d diode units to %d output units" \
        [dict get $bias up_units diode] [dict get $bias up_units output]]
    lassign [dict get $outcome verdict least] corner device margin
    lassign [dict get $outcome verdict replica] replica_corner replica_error
    lappend lines [format "Least saturation margin %.3f V (%s, %s, at %s), largest replica error %+.2f %% at %s" \
        $margin $device [dict get $judged $device] $corner $replica_error $replica_corner]
    lappend lines "Least margin of each device over the corners, V:"
    foreach device [dict keys $judged] {
        set least {}
        dict for {corner result} $results {
            set value [dict get $result margins $device]
            if {$least eq "" || $value < [lindex $least 1]} {
                set least [list $corner $value]
            }
        }
        lappend lines [format "  %-7s %-18s %7.3f  at %s" $device [dict get $judged $device] [lindex $least 1] [lindex $least 0]]
    }
    lappend lines [format "%-9s %8s %8s %8s %8s %9s %8s %8s" corner "copy %" "up %" "round %" "replica %" "feed uA" vcm "least V"]
    dict for {corner result} $results {
        lappend lines [format "%-9s %+8.3f %+8.3f %+8.3f %+8.3f %9.3f %8.4f %8.3f" $corner \
            [dict get $result copy_pct] [dict get $result up_pct] [dict get $result round_pct] \
            [dict get $result replica_pct] [dict get $result feed_ua] [dict get $result vcm] \
            [lindex [dict get $result least] 1]]
    }
    return [join $lines \n]
}

# BRANCH CURRENTS OF THE BLOCK
# The block's dc operating point at a corner, with its inputs at the vcm
# pin as in the dc bench, reading the replica's and every stage device's
# current and each stage output's common mode. The netlists are the core
# and the block in one folder.
proc ::sizer::bias::block_deck {sizes netlists corner} {
    set lines [list {*}[::sizer::loops::corner_header "dcamp branch currents" $corner] \
        ".include \"[file normalize [file join $netlists dcamp_core.spice]]\"" \
        ".include \"[file normalize [file join $netlists dcamp.spice]]\"" "" \
        "vdd vdd 0 {vdd}" [format "ibias vdd ibias %.6gu" [dict get $sizes bias ibias_ua]] \
        "rsp vcm inp 500" "rsn vcm inn 500" "xdut inp inn outp outn vcm ibias vdd 0 dcamp" \
        ".control" "set num_threads=1" "op" "print v(vcm)" "let idd = -i(vdd)" "print idd" \
        {*}[device_prints $sizes xdut.xref]]
    for {set copy 1} {$copy <= [dict get $sizes replica units]} {incr copy} {
        lappend lines "print @n.xdut.xref.xmr$copy.nsg13_lv_nmos\[ids\]"
    }
    foreach stage {1 2 3} {
        foreach side {p n} {
            foreach half {a b} {
                lappend lines "print @n.xdut.xcore.xmn$stage${side}_$half.nsg13_lv_nmos\[ids\]"
            }
        }
    }
    foreach node {xdut.n1p xdut.n1n xdut.n2p xdut.n2n outp outn} {
        lappend lines "print v($node)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Replica current and stage currents in uA, and the output nodes' voltages,
# from a block run's log
proc ::sizer::bias::parse_block {text path sizes} {
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "$path: [string trim $line]"
    }
    set read [list apply {{text path pattern what} {
        if {![regexp -line "^[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $pattern]\\s*=\\s*(\\S+)" $text -> value]} {
            ::sizer::bias::fail "$path holds no $what"
        }
        return [::sizer::bias::finite $value "$what in $path"]
    }}]
    set replica 0.0
    for {set copy 1} {$copy <= [dict get $sizes replica units]} {incr copy} {
        set replica [expr {$replica + 1e6 * [{*}$read $text $path "@n.xdut.xref.xmr$copy.nsg13_lv_nmos\[ids\]" "replica unit $copy"]}]
    }
    set stages {}
    foreach stage {1 2 3} {
        set total 0.0
        foreach side {p n} {
            foreach half {a b} {
                set total [expr {$total + 1e6 * [{*}$read $text $path \
                    "@n.xdut.xcore.xmn$stage${side}_$half.nsg13_lv_nmos\[ids\]" "the current of stage $stage, $side$half"]}]
            }
        }
        lappend stages $total
    }
    set vcm [{*}$read $text $path "v(vcm)" v(vcm)]
    set outputs {}
    foreach stage {1 2 3} nodes {{xdut.n1p xdut.n1n} {xdut.n2p xdut.n2n} {outp outn}} {
        lassign $nodes positive negative
        set common [expr {([{*}$read $text $path "v($positive)" "v($positive)"] + [{*}$read $text $path "v($negative)" "v($negative)"]) / 2}]
        lappend outputs [expr {1000 * ($common - $vcm)}]
    }
    return [dict create replica_ua $replica stages_ua $stages cm_mv $outputs vcm $vcm \
        cell [parse $text $path xdut.xref] \
        idd_ma [expr {1000 * [{*}$read $text $path "idd" "the supply current"]}]]
}

# Errors in percent of the replica against its design current and of each
# stage against N times the replica's current a unit
proc ::sizer::bias::block_errors {sizes figures} {
    set units [dict get $sizes replica units]
    set replica [dict get $figures replica_ua]
    if {$replica <= 0} {
        fail "the replica carries no current"
    }
    set result [dict create replica_pct [expr {100 * ($replica / [::sizer::sizes::replica_ua $sizes] - 1)}]]
    set stages {}
    foreach stage [dict get $sizes stages] current [dict get $figures stages_ua] {
        set expected [expr {2 * [dict get $stage scale] * $replica / $units}]
        lappend stages [expr {100 * ($current / $expected - 1)}]
    }
    dict set result stage_pct $stages
    return $result
}

# Each corner's errors held to a limit in percent. Returns the list of
# misses, each naming its corner, branch and error; empty when all hold.
proc ::sizer::bias::current_misses {errors limit} {
    set misses {}
    dict for {corner values} $errors {
        set checks [list replica [dict get $values replica_pct]]
        foreach value [dict get $values stage_pct] stage {1 2 3} {
            lappend checks "stage $stage" $value
        }
        foreach {branch value} $checks {
            finite $value "the $branch error at $corner"
            if {abs($value) > $limit} {
                lappend misses [format "%s: %s %+.2f %% (limit %.1f %%)" $corner $branch $value $limit]
            }
        }
    }
    return $misses
}

# The block's branch currents at every corner, as a dict of corner to
# {figures errors}; a failed run fails
proc ::sizer::bias::block_currents {sizes netlists corners folder {jobs 0}} {
    set logs [run_corners $sizes $corners $folder [list ::sizer::bias::block_deck $sizes $netlists] $jobs "the block's run"]
    return [dict map {corner log} $logs {
        set figures [parse_block {*}$log $sizes]
        dict create figures $figures errors [block_errors $sizes $figures]
    }]
}

proc ::sizer::bias::currents_table {currents} {
    set lines [list [format "%-9s %10s %9s %9s %9s %9s %9s %9s %9s" corner "replica uA" "replica %" \
        "stage1 %" "stage2 %" "stage3 %" "cm1 mV" "cm2 mV" "cm3 mV"]]
    dict for {corner entry} $currents {
        dict with entry {}
        lappend lines [format "%-9s %10.2f %+9.2f %+9.2f %+9.2f %+9.2f %9.2f %9.2f %9.2f" $corner \
            [dict get $figures replica_ua] [dict get $errors replica_pct] {*}[dict get $errors stage_pct] \
            {*}[dict get $figures cm_mv]]
    }
    return [join $lines \n]
}

# HAND CALCULATION
# Each branch's error from one operating point of the cell: first every
# device's saturation, then the drain-voltage difference of each mirror's
# bottoms over their output resistance, and the up-mirror's rounding. A
# branch with a device out of saturation is reported and not computed,
# since ro says nothing of a device in triode.
proc ::sizer::bias::hand {sizes figures} {
    set devices [dict get $figures devices]
    set unsaturated {}
    foreach device {xmb xmbc xmc xmcc xmud1 xmudc1 xmuo1 xmuoc1} {
        if {![dict exists $devices $device]} {
            fail "the operating point has no figures of $device"
        }
        set margin [expr {abs([dict get $devices $device vds]) - abs([dict get $devices $device vdss])}]
        if {$margin < 0} {
            dict set unsaturated $device $margin
        }
    }

    set result [dict create unsaturated $unsaturated]
    foreach {branch reference copy cascodes} {copy xmb xmc {xmbc xmcc} up xmud1 xmuo1 {xmudc1 xmuoc1}} {
        set out [lmap device [list $reference $copy {*}$cascodes] {
            expr {[dict exists $unsaturated $device] ? $device : [continue]}
        }]
        if {[llength $out] > 0} {
            dict set result ${branch}_pct ""
            dict set result ${branch}_reason "[join $out {, }] out of saturation"
            continue
        }
        set conductance 0.0
        foreach device [list $reference $copy] {
            set current [expr {abs([dict get $devices $device ids])}]
            if {$current <= 0} {
                fail "$device carries no current"
            }
            set conductance [expr {$conductance + 0.5 * abs([dict get $devices $device gds]) / $current}]
        }
        set difference [expr {abs([dict get $devices $copy vds]) - abs([dict get $devices $reference vds])}]
        dict set result ${branch}_pct [expr {100 * $difference * $conductance}]
        dict set result ${branch}_reason ""
    }

    set round [expr {[drawn_ratio $sizes] * [dict get $sizes bias ibias_ua] / [::sizer::sizes::replica_ua $sizes] - 1}]
    dict set result round_pct [expr {100 * $round}]
    if {[dict get $result copy_pct] eq "" || [dict get $result up_pct] eq ""} {
        dict set result replica_pct ""
    } else {
        dict set result replica_pct [expr {100 * ((1 + [dict get $result copy_pct] / 100) \
            * (1 + [dict get $result up_pct] / 100) * (1 + $round) - 1)}]
    }
    return $result
}

# Hand calculation against the bench at every corner of a block run, each
# branch in percent
proc ::sizer::bias::hand_table {sizes currents} {
    set lines [list "Hand calculation against the bench, % (hand / bench):" \
        [format "%-9s %19s %19s %19s %19s" corner copy up-mirror rounding replica]]
    dict for {corner entry} $currents {
        set cell [dict get $entry figures cell]
        set hand [hand $sizes $cell]
        set bench [judge $sizes $cell]
        set fields {}
        foreach branch {copy up round replica} {
            set value [dict get $hand ${branch}_pct]
            set text triode
            if {$value ne ""} {
                set text [format %+.4f $value]
            }
            lappend fields [format "%9s / %+.4f" $text [dict get $bench ${branch}_pct]]
        }
        lappend lines [format "%-9s %19s %19s %19s %19s" $corner {*}$fields]
        if {[dict size [dict get $hand unsaturated]] > 0} {
            lappend lines "          out of saturation: [join [dict keys [dict get $hand unsaturated]] {, }]"
        }
    }
    return [join $lines \n]
}
