namespace eval ::sizer::sizes {
    variable kits {ihp-sg13g2}
    variable devices {
        input   sg13_lv_nmos
        load    sg13_lv_pmos
        neutral sg13_lv_nmos
    }
    variable neutral_kinds {none nmos mim}
    variable grid 0.005
    variable min_length 0.13
    variable min_finger 0.15

    # cap_cmim: 1.5 fF/um2 of plate and 40 aF/um of edge, square plates of
    # at least 2 um a side. Sides stay on 10 nm because the kit's generator
    # centres the plate on the 5 nm grid.
    variable mim_area_ff 1.5
    variable mim_edge_ff 0.04
    variable mim_min_side 2.0
    variable mim_grid 0.01

    # Loop and bias devices, and the least sizes the kit draws
    variable loop_roles {
        sense   rhigh
        input   sg13_lv_nmos
        pmirror sg13_lv_pmos
        nmirror sg13_lv_nmos
        tail    sg13_lv_nmos
        cint    cap_cmim
    }
    variable bias_roles {
        shift             rhigh
        reference         sg13_lv_nmos
        reference_cascode sg13_lv_nmos
        cascode_copy      sg13_lv_nmos
        cascode_bias      sg13_lv_pmos
        up                sg13_lv_pmos
        up_cascode        sg13_lv_pmos
        feed              sg13_lv_pmos
        feed_cascode      sg13_lv_pmos
        decouple          cap_cmim
    }
    variable rhigh_least_w 0.5
    variable rhigh_least_l 0.5
    variable up_most_diode 4
}

proc ::sizer::sizes::fail {path message} {
    return -code error -errorcode {SIZER SIZES} "sizes file $path: $message"
}

proc ::sizer::sizes::require {path dictionary key where} {
    if {![dict exists $dictionary $key]} {
        fail $path "$where has no key '$key'"
    }
    return [dict get $dictionary $key]
}

proc ::sizer::sizes::positive {path value what} {
    if {![string is double -strict $value] || $value <= 0} {
        fail $path "$what must be a positive number, got '$value'"
    }
    return $value
}

proc ::sizer::sizes::count {path value what {least 1}} {
    if {![string is entier -strict $value] || $value < $least} {
        fail $path "$what must be an integer of at least $least, got '$value'"
    }
    return $value
}

proc ::sizer::sizes::on_grid {value {step {}}} {
    variable grid
    if {$step eq ""} {
        set step $grid
    }
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Side of the square cap_cmim plate that gives a capacitance, on 10 nm
proc ::sizer::sizes::mim_side {capacitance} {
    variable mim_area_ff
    variable mim_edge_ff
    variable mim_min_side
    variable mim_grid
    set least [mim_capacitance $mim_min_side]
    if {$capacitance < $least - 1e-9} {
        return -code error [format "MIM of %.3f fF is below the %.3f fF of the smallest plate (%.1f um a side)" \
            $capacitance $least $mim_min_side]
    }
    set side [expr {(-4 * $mim_edge_ff + sqrt(16 * $mim_edge_ff ** 2 + 4 * $mim_area_ff * $capacitance)) \
        / (2 * $mim_area_ff)}]
    set side [expr {max($mim_min_side, $mim_grid * round($side / $mim_grid))}]
    return [format %.3f $side]
}

proc ::sizer::sizes::mim_capacitance {side} {
    variable mim_area_ff
    variable mim_edge_ff
    return [expr {$mim_area_ff * $side * $side + 4 * $mim_edge_ff * $side}]
}

# A sizes file as written, a dict without its comments, which are whole
# lines starting with '#'
proc ::sizer::sizes::raw {path} {
    if {![file readable $path]} {
        fail $path "cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match #* [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body} size] || $size == 0} {
        fail $path "is not a Tcl dict of keys and values"
    }
    return $body
}

# Writes a sizes dict in the form of a raw sizes file after its comment
# lines, the unit devices and the stages one a line, and replaces the file
# only once the text written loads
proc ::sizer::sizes::write {path comments sizes} {
    set lines [lmap line $comments {expr {$line eq "" ? "#" : "# $line"}}]
    set previous block
    dict for {key value} $sizes {
        if {$key in {unit stages loop bias} || $previous eq "block"} {
            lappend lines ""
        }
        switch -- $key {
            unit - loop - bias {
                lappend lines "$key \{"
                set wide [tcl::mathfunc::max {*}[lmap role [dict keys $value] {string length $role}]]
                dict for {role entry} $value {
                    lappend lines [format "    %-*s %s" $wide $role [list $entry]]
                }
                lappend lines "\}"
                set previous block
            }
            stages {
                lappend lines "stages \{"
                foreach stage $value {
                    lappend lines "    [list $stage]"
                }
                lappend lines "\}"
                set previous block
            }
            default {
                lappend lines [list $key $value]
                set previous value
            }
        }
    }
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {load $temporary} message]} {
        file delete $temporary
        return -code error -errorcode {SIZER SIZES} "the sizes written for $path do not load: $message"
    }
    file rename -force $temporary $path
    return $path
}

# Reads and checks a sizes file, and returns it as a dict with the
# derived device sizes of every stage under the key 'devices'.
# A unit device at a stage's scale, whole or fractional
proc ::sizer::sizes::scaled {entry scale} {
    return [dict create device [dict get $entry device] w [expr {$scale * [dict get $entry w]}] \
        l [dict get $entry l] fingers [expr {$scale * [dict get $entry fingers]}] \
        finger_w [expr {double([dict get $entry w]) / [dict get $entry fingers]}]]
}

proc ::sizer::sizes::load {path} {
    variable kits
    variable devices
    variable neutral_kinds
    variable min_length
    variable min_finger

    set sizes [raw $path]
    foreach key [dict keys $sizes] {
        if {$key ni {kit vdd density_ua_um unit stages replica loop bias}} {
            fail $path "unknown key '$key'"
        }
    }

    set kit [require $path $sizes kit "the file"]
    if {$kit ni $kits} {
        fail $path "kit '$kit' is not supported (known: [join $kits {, }])"
    }
    positive $path [require $path $sizes vdd "the file"] vdd
    positive $path [require $path $sizes density_ua_um "the file"] density_ua_um

    # UNIT DEVICES
    set unit [require $path $sizes unit "the file"]
    if {[catch {dict size $unit}]} {
        fail $path "unit is not a dict"
    }
    # The neutralisers' units are needed only where a stage uses them
    set kinds {}
    set stages [require $path $sizes stages "the file"]
    foreach stage $stages {
        if {![catch {dict get $stage neutral} kind]} {
            lappend kinds $kind
        }
    }
    foreach {role device} $devices {
        if {$role eq "neutral" && "nmos" ni $kinds && ![dict exists $unit neutral]} continue
        set entry [require $path $unit $role "unit"]
        if {[catch {dict size $entry}]} {
            fail $path "unit $role is not a dict"
        }
        set name [require $path $entry device "unit $role"]
        if {$name ne $device} {
            fail $path "unit $role must be a $device, got '$name'"
        }
        set width [positive $path [require $path $entry w "unit $role"] "unit $role w"]
        set length [positive $path [require $path $entry l "unit $role"] "unit $role l"]
        set fingers [count $path [require $path $entry fingers "unit $role"] "unit $role fingers"]
        if {$length < $min_length} {
            fail $path "unit $role l is $length um, below the kit's $min_length um"
        }
        if {![on_grid $length]} {
            fail $path "unit $role l of $length um is off the 5 nm grid"
        }
        set finger [expr {double($width) / $fingers}]
        if {$finger < $min_finger || ![on_grid $finger]} {
            fail $path "unit $role finger width $finger um is below $min_finger um or off the 5 nm grid"
        }
    }

    if {"mim" in $kinds || [dict exists $unit mim]} {
        set entry [require $path $unit mim "unit"]
        if {[catch {dict size $entry}]} {
            fail $path "unit mim is not a dict"
        }
        set name [require $path $entry device "unit mim"]
        if {$name ne "cap_cmim"} {
            fail $path "unit mim must be a cap_cmim, got '$name'"
        }
        positive $path [require $path $entry cap_ff "unit mim"] "unit mim cap_ff"
    }

    # STAGES
    if {[llength $stages] != 3} {
        fail $path "stages must list exactly 3 stages, got [llength $stages]"
    }
    set derived {}
    set index 0
    foreach stage $stages {
        incr index
        if {[catch {dict size $stage}]} {
            fail $path "stage $index is not a dict"
        }
        set scale [count $path [require $path $stage scale "stage $index"] "stage $index scale"]
        set neutral [require $path $stage neutral "stage $index"]
        if {$neutral ni $neutral_kinds} {
            fail $path "stage $index neutral must be one of [join $neutral_kinds {, }], got '$neutral'"
        }
        set roles {input load}
        if {$neutral eq "nmos"} {
            lappend roles neutral
        }
        set stage_devices {}
        foreach role $roles {
            set entry [dict get $unit $role]
            set fingers [expr {$scale * [dict get $entry fingers]}]

            # Each side is drawn as two halves of a common-centroid row
            if {$fingers % 2} {
                fail $path "stage $index $role has $fingers fingers a side, which cannot be split into two equal halves"
            }
            dict set stage_devices $role [scaled $entry $scale]
        }
        if {$neutral eq "mim"} {
            set capacitance [expr {$scale * [dict get $unit mim cap_ff]}]
            if {[catch {mim_side $capacitance} side]} {
                fail $path "stage $index $side"
            }
            dict set stage_devices mim [dict create device cap_cmim w $side l $side \
                cap_ff $capacitance]
        }
        lappend derived [dict create scale $scale neutral $neutral devices $stage_devices]
    }
    dict set sizes stages $derived

    # REPLICA
    set replica [require $path $sizes replica "the file"]
    if {[catch {dict size $replica}]} {
        fail $path "replica is not a dict"
    }
    count $path [require $path $replica units "replica"] "replica units"

    # LOOPS AND BIAS
    # Only the block needs them, so a file of the core alone may leave both out
    set sections [lmap key {loop bias} {dict exists $sizes $key}]
    if {$sections eq {1 0} || $sections eq {0 1}} {
        fail $path "loop and bias must come together"
    }
    if {$sections eq {1 1}} {
        check_loops $path $sizes

        # The up-mirror must be the one the tool derives from the density
        if {[dict exists $sizes bias up_units]} {
            set expected [derived_up_units $sizes]
            set given [dict get $sizes bias up_units]
            if {[dict get $given diode] != [dict get $expected diode] || [dict get $given output] != [dict get $expected output]} {
                fail $path "bias up_units of [dict get $given diode] to [dict get $given output] do not give\
                    the replica's [format %.2f [replica_ua $sizes]] uA from [dict get $sizes bias ibias_ua] uA\
                    (expected [dict get $expected diode] to [dict get $expected output])"
            }
        }
    }
    return $sizes
}

# A loop or bias device: MOS by width, length and fingers, rhigh by width
# and length, cap_cmim by its plate
proc ::sizer::sizes::check_device {path entry device where} {
    variable min_length
    variable min_finger
    variable rhigh_least_w
    variable rhigh_least_l
    variable mim_min_side
    variable mim_grid
    if {[catch {dict size $entry}]} {
        fail $path "$where is not a dict"
    }
    set name [require $path $entry device $where]
    if {$name ne $device} {
        fail $path "$where must be a $device, got '$name'"
    }
    set width [positive $path [require $path $entry w $where] "$where w"]
    set length [positive $path [require $path $entry l $where] "$where l"]
    if {![on_grid $width] || ![on_grid $length]} {
        fail $path "$where of $width by $length um is off the 5 nm grid"
    }
    switch -- $device {
        rhigh {
            if {$width < $rhigh_least_w || $length < $rhigh_least_l} {
                fail $path "$where of $width by $length um is below the kit's least rhigh of $rhigh_least_w by $rhigh_least_l um"
            }
        }
        cap_cmim {
            if {$width < $mim_min_side || $length < $mim_min_side} {
                fail $path "$where plate of $width by $length um is below $mim_min_side um a side"
            }
            if {![on_grid $width $mim_grid] || ![on_grid $length $mim_grid]} {
                fail $path "$where plate of $width by $length um is off the [expr {round($mim_grid * 1000)}] nm grid of a cap_cmim side"
            }
        }
        default {
            set fingers [count $path [require $path $entry fingers $where] "$where fingers"]
            if {$length < $min_length} {
                fail $path "$where l is $length um, below the kit's $min_length um"
            }
            set finger [expr {double($width) / $fingers}]
            if {$finger < $min_finger - 1e-9} {
                fail $path "$where finger width $finger um is below the kit's least $min_finger um"
            }
            if {![on_grid $finger]} {
                fail $path "$where finger width $finger um is off the 5 nm grid"
            }
        }
    }
}

proc ::sizer::sizes::check_loops {path sizes} {
    variable loop_roles
    variable bias_roles
    set counts {ibias_ua tail_diode_units up_units}
    foreach {section roles} [list loop $loop_roles bias $bias_roles] {
        set entries [dict get $sizes $section]
        if {[catch {dict size $entries}]} {
            fail $path "$section is not a dict"
        }
        set known [dict keys $roles]
        if {$section eq "bias"} {
            lappend known {*}$counts
        }
        foreach key [dict keys $entries] {
            if {$key ni $known} {
                fail $path "$section has an unknown key '$key' (known: [join $known {, }])"
            }
        }
        foreach {role device} $roles {
            check_device $path [require $path $entries $role $section] $device "$section $role"
        }
    }
    set bias [dict get $sizes bias]
    positive $path [require $path $bias ibias_ua bias] "bias ibias_ua"
    count $path [require $path $bias tail_diode_units bias] "bias tail_diode_units"
    if {[dict exists $bias up_units]} {
        set units [dict get $bias up_units]
        if {[catch {dict size $units}]} {
            fail $path "bias up_units is not a dict"
        }
        count $path [require $path $units diode "bias up_units"] "bias up_units diode"
        count $path [require $path $units output "bias up_units"] "bias up_units output"
    }
}

# The fixed loops and bias of the block, checked as the sizes would be
proc ::sizer::sizes::load_loops {path} {
    variable kits
    set loops [raw $path]
    set kit [require $path $loops kit "the file"]
    if {$kit ni $kits} {
        fail $path "kit '$kit' is not supported (known: [join $kits {, }])"
    }
    foreach key [dict keys $loops] {
        if {$key ni {kit loop bias}} {
            fail $path "unknown key '$key' (known: kit, loop, bias)"
        }
    }
    foreach key {loop bias} {
        require $path $loops $key "the file"
    }
    check_loops $path $loops
    return [dict remove $loops kit]
}

# Design current of both sides of every stage at the design density
proc ::sizer::sizes::stage_ua {sizes} {
    set units 0
    foreach stage [dict get $sizes stages] {
        incr units [dict get $stage scale]
    }
    return [expr {2 * $units * [dict get $sizes unit input w] * [dict get $sizes density_ua_um]}]
}

# Design current of the replica: whole input units at the design density
proc ::sizer::sizes::replica_ua {sizes} {
    return [expr {[dict get $sizes replica units] * [dict get $sizes unit input w] \
        * [dict get $sizes density_ua_um]}]
}

# The up-mirror that feeds the replica its design current from ibias
proc ::sizer::sizes::derived_up_units {sizes} {
    return [up_units [expr {[replica_ua $sizes] / [dict get $sizes bias ibias_ua]}]]
}

# The up-mirror's diode units, bottom and cascode, as the output units
# with their width scaled so that the drawn ratio gives the replica its
# design current from ibias; the whole units' rounding is left to the
# 5 nm grid of a finger
proc ::sizer::sizes::diode_side {sizes} {
    variable grid
    set bias [dict get $sizes bias]
    dict with bias up_units {}
    set trim [expr {double($output) / $diode * [dict get $bias ibias_ua] / [replica_ua $sizes]}]
    set result {}
    foreach role {up up_cascode} {
        set entry [dict get $bias $role]
        set fingers [dict get $entry fingers]
        set finger [expr {$grid * round([dict get $entry w] * $trim / $fingers / $grid)}]
        dict set entry w [format %.3f [expr {$finger * $fingers}]]
        dict set result $role $entry
    }
    return $result
}

# Diode and output units of the PMOS up-mirror whose ratio comes nearest
# to the replica current over ibias, the fewer diode units on a tie
proc ::sizer::sizes::up_units {ratio} {
    variable up_most_diode
    if {![string is double -strict $ratio] || $ratio <= 0} {
        return -code error "the up-mirror ratio must be a positive number, got '$ratio'"
    }
    set best {}
    for {set diode 1} {$diode <= $up_most_diode} {incr diode} {
        set output [expr {max(1, round($ratio * $diode))}]
        set error [expr {abs(double($output) / $diode - $ratio) / $ratio}]
        if {$best eq "" || $error < [lindex $best 2] - 1e-12} {
            set best [list $diode $output $error]
        }
    }
    return [dict create diode [lindex $best 0] output [lindex $best 1]]
}
