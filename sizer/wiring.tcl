namespace eval ::sizer::wiring {
    # Rails and the load gates, which the loops hold at AC ground
    variable ground_nets {vdd vss pg1p pg1n pg2p pg2n pg3p pg3n}
    variable signal_nets {inp inn n1p n1n n2p n2n outp outn}
    variable scales {f 1.0 a 1e-3 p 1e3 n 1e6}
}

proc ::sizer::wiring::fail {message} {
    return -code error -errorcode {SIZER WIRING} $message
}

# A SPICE value in fF, with or without a scale suffix
proc ::sizer::wiring::femtofarad {text} {
    variable scales
    if {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]} {
        return [expr {$text * 1e15}]
    }
    if {[regexp -nocase {^([-+0-9.eE]+)([fapn])f?$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    fail "'$text' is not a capacitance"
}

# Capacitances of an extracted netlist, summed a pair of nets, in fF. The
# pair is kept in sorted order, so 'a b' and 'b a' add up. A netlist with
# resistance names a net's pieces NET__PIECE, which count as the net.
proc ::sizer::wiring::read {path} {
    if {![file readable $path]} {
        fail "extracted netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$path line $number is not 'name net net value': [string trim $line]"
        }
        lassign $fields name first second value
        regsub {__.*$} $first {} first
        regsub {__.*$} $second {} second
        if {[catch {femtofarad $value} capacitance]} {
            fail "$path line $number: $capacitance"
        }
        if {$first eq $second} continue
        set key [lsort [list $first $second]]
        dict set pairs $key [expr {[dict exists $pairs $key] ? [dict get $pairs $key] + $capacitance : $capacitance}]
    }
    if {[dict size $pairs] == 0} {
        fail "$path holds no capacitance"
    }
    return $pairs
}

proc ::sizer::wiring::twin {net} {
    switch -glob -- $net {
        *p {return [string range $net 0 end-1]n}
        *n {return [string range $net 0 end-1]p}
    }
    return ""
}

# Wiring of every signal node: to ground, to its twin, to the other signal
# nodes, and in all, in fF
proc ::sizer::wiring::nodes {pairs} {
    variable ground_nets
    variable signal_nets
    set result {}
    foreach net $signal_nets {
        dict set result $net [dict create ground 0.0 twin 0.0 others 0.0 total 0.0]
    }
    set seen {}
    dict for {key capacitance} $pairs {
        lassign $key first second
        foreach net [list $first $second] other [list $second $first] {
            if {$net ni $signal_nets} continue
            dict set seen $net 1
            if {$other in $ground_nets} {
                set part ground
            } elseif {$other eq [twin $net]} {
                set part twin
            } else {
                set part others
            }
            dict with result $net {
                set $part [expr {[set $part] + $capacitance}]
                set total [expr {$total + $capacitance}]
            }
        }
    }
    foreach net $signal_nets {
        if {![dict exists $seen $net]} {
            fail "no wiring on node $net, so the netlist is not of this core"
        }
    }
    return $result
}

proc ::sizer::wiring::report {path} {
    set lines [list [format "%-6s %8s %8s %8s %8s" node ground twin others total]]
    dict for {net parts} [nodes [read $path]] {
        dict with parts {
            lappend lines [format "%-6s %8.2f %8.2f %8.2f %8.2f" $net $ground $twin $others $total]
        }
    }
    return [join $lines \n]
}

# FIT AGAINST THE STAGE SCALES

namespace eval ::sizer::wiring {
    # Node kinds, each with the stage that drives it and the stage whose
    # gates load it (0 for none)
    variable kinds {
        in  {nodes {inp inn} driver 0 load 1}
        n1  {nodes {n1p n1n} driver 1 load 2}
        n2  {nodes {n2p n2n} driver 2 load 3}
        out {nodes {outp outn} driver 3 load 0}
    }
    variable parts {ground twin others}
    variable fit_columns {kind part driver_stage load_stage fixed_fF driver_fF_per_scale load_fF_per_scale}

    # Parts under 0.5 fF are judged only within the node total
    variable tolerance 0.20
    variable least_part_ff 0.5
}

proc ::sizer::wiring::kind_of {node} {
    variable kinds
    if {[dict exists $kinds $node]} {
        return $node
    }
    dict for {kind info} $kinds {
        if {$node in [dict get $info nodes]} {
            return $kind
        }
    }
    fail "'$node' is not a signal node of the core"
}

# Stages whose scales enter the fit of a node kind
proc ::sizer::wiring::fit_stages {kind} {
    variable kinds
    set stages {}
    foreach role {driver load} {
        set stage [dict get $kinds $kind $role]
        if {$stage > 0} {
            lappend stages $stage
        }
    }
    return $stages
}

# Least squares through the normal equations, by Gauss-Jordan elimination
# with partial pivoting. Returns an empty list when the columns of the rows
# are not independent.
proc ::sizer::wiring::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-9 * $largest} {
            return {}
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $line
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column] / [lindex $line $column]}]
            lset matrix $i [lmap a [lindex $matrix $i] b $line {expr {$a - $factor * $b}}]
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i end] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# A fit point: the stage scales of a sizes file and the node wiring of its
# extracted netlist
proc ::sizer::wiring::point {sizes_path netlist_path} {
    set sizes [::sizer::sizes::load $sizes_path]
    set scales [lmap stage [dict get $sizes stages] {dict get $stage scale}]
    set pairs [read $netlist_path]
    if {[catch {nodes $pairs} result]} {
        fail "$netlist_path: $result"
    }
    return [list $scales $result]
}

proc ::sizer::wiring::same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    if {[llength $first] > 1 && [llength $second] > 1
            && ![catch {dict size $first}] && ![catch {dict size $second}]} {
        if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
            return 0
        }
        dict for {key value} $first {
            if {![same $value [dict get $second $key]]} {
                return 0
            }
        }
        return 1
    }
    return [expr {$first eq $second}]
}

# A fit point must draw the design's devices. The density draws nothing,
# and a MIM unit within 2 % of the design's moves the plate side by 1 % at
# most, so neither has to match exactly.
proc ::sizer::wiring::same_design {sizes_path design_path} {
    set sizes [::sizer::sizes::load $sizes_path]
    set design [::sizer::sizes::load $design_path]
    foreach key {kit vdd unit} {
        set mine [dict get $sizes $key]
        set theirs [dict get $design $key]
        if {$key eq "unit" && [dict exists $mine mim] && [dict exists $theirs mim]} {
            set own [dict get $mine mim cap_ff]
            set design_ff [dict get $theirs mim cap_ff]
            if {abs($own - $design_ff) > 0.02 * $design_ff} {
                fail "$sizes_path: the MIM unit of $own fF is more than 2 % from the $design_ff fF of $design_path"
            }
            dict unset mine mim
            dict unset theirs mim
        }
        if {![same $mine $theirs]} {
            fail "$sizes_path: '$key' differs from $design_path, and a fit point may change the stage scales only"
        }
    }
    set neutrals [lmap stage [dict get $sizes stages] {dict get $stage neutral}]
    set expected [lmap stage [dict get $design stages] {dict get $stage neutral}]
    if {$neutrals ne $expected} {
        fail "$sizes_path: neutralisers '$neutrals' differ from '$expected' in $design_path"
    }
}

# Every part of every node kind as fixed + driver * N(driver stage)
# + load * N(load stage), by least squares over the points and over both
# nodes of the pair. A point is {scales nodes}, nodes as from 'nodes'.
proc ::sizer::wiring::fit {points} {
    variable kinds
    variable parts
    if {[llength $points] < 3} {
        fail "the wiring fit needs at least three scale sets, got [llength $points]"
    }
    foreach point $points {
        set scales [lindex $point 0]
        if {[llength $scales] != 3} {
            fail "scales '$scales' are not three stage scales"
        }
        foreach scale $scales {
            if {![string is double -strict $scale] || $scale <= 0} {
                fail "scales '$scales' are not three positive stage scales"
            }
        }
    }

    set coefficients {}
    dict for {kind info} $kinds {
        set stages [fit_stages $kind]
        set rows {}
        foreach point $points {
            set scales [lindex $point 0]
            set row [list 1.0]
            foreach stage $stages {
                lappend row [lindex $scales $stage-1]
            }
            foreach node [dict get $info nodes] {
                lappend rows $row
            }
        }
        set entry [dict create driver [dict get $info driver] load [dict get $info load]]
        foreach part $parts {
            set values {}
            foreach point $points {
                foreach node [dict get $info nodes] {
                    lappend values [dict get [lindex $point 1] $node $part]
                }
            }
            set solution [least_squares $rows $values]
            if {![llength $solution]} {
                if {[llength $stages] == 1} {
                    set needed "the scale of stage $stages must take two values at least"
                } else {
                    set needed "the scales of stages [join $stages { and }] must vary apart from each other"
                }
                fail "the scale sets do not determine the wiring of $kind: $needed"
            }
            set terms [dict create fixed [lindex $solution 0] driver 0.0 load 0.0]
            set column 0
            foreach role {driver load} {
                if {[dict get $info $role] > 0} {
                    dict set terms $role [lindex $solution [incr column]]
                }
            }
            dict set entry $part $terms
        }
        dict set coefficients $kind $entry
    }
    return $coefficients
}

# Fitted wiring of a node, or of a node kind, at three stage scales in fF
proc ::sizer::wiring::fitted {coefficients node scales} {
    variable parts
    set kind [kind_of $node]
    if {![dict exists $coefficients $kind]} {
        fail "the fit has no node kind $kind"
    }
    if {[llength $scales] != 3} {
        fail "scales '$scales' are not three stage scales"
    }
    set entry [dict get $coefficients $kind]
    set result {}
    set total 0.0
    foreach part $parts {
        set value [dict get $entry $part fixed]
        foreach role {driver load} {
            set stage [dict get $entry $role]
            if {$stage > 0} {
                set value [expr {$value + [dict get $entry $part $role] * [lindex $scales $stage-1]}]
            }
        }
        dict set result $part $value
        set total [expr {$total + $value}]
    }
    dict set result total $total
    return $result
}

# Parts of a node where the fit is outside the tolerance. The total is
# always judged, a part only from least_part_ff up.
proc ::sizer::wiring::misses {extracted fitted} {
    variable parts
    variable tolerance
    variable least_part_ff
    set result {}
    foreach part [concat $parts total] {
        set value [dict get $extracted $part]
        if {$part ne "total" && $value < $least_part_ff} continue
        if {abs([dict get $fitted $part] - $value) > $tolerance * $value} {
            lappend result $part
        }
    }
    return $result
}

# COEFFICIENT FILE

proc ::sizer::wiring::write_fit {coefficients path} {
    variable fit_columns
    variable parts
    set lines [list [join $fit_columns ,]]
    dict for {kind entry} $coefficients {
        foreach part $parts {
            set terms [dict get $entry $part]
            lappend lines [format "%s,%s,%d,%d,%.4f,%.4f,%.4f" $kind $part \
                [dict get $entry driver] [dict get $entry load] \
                [dict get $terms fixed] [dict get $terms driver] [dict get $terms load]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::sizer::wiring::read_fit {path} {
    variable fit_columns
    variable kinds
    variable parts
    if {![file readable $path]} {
        fail "wiring fit $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne [join $fit_columns ,]} {
        fail "$path does not begin with the header '[join $fit_columns ,]'"
    }
    set coefficients {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $fit_columns]} {
            fail "$path line $number has [llength $fields] fields, not [llength $fit_columns]"
        }
        lassign $fields kind part driver_stage load_stage fixed driver load
        if {![dict exists $kinds $kind] || $part ni $parts} {
            fail "$path line $number: '$kind $part' is not a node kind and part of the core"
        }
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value]} {
                fail "$path line $number: '$value' is not a number"
            }
        }
        dict set coefficients $kind driver $driver_stage
        dict set coefficients $kind load $load_stage
        dict set coefficients $kind $part [dict create fixed $fixed driver $driver load $load]
    }
    dict for {kind info} $kinds {
        foreach part $parts {
            if {![dict exists $coefficients $kind $part]} {
                fail "$path has no row for $kind $part"
            }
        }
    }
    return $coefficients
}

# REPORT

proc ::sizer::wiring::stage_name {stage} {
    return [expr {$stage > 0 ? $stage : "-"}]
}

proc ::sizer::wiring::fit_table {coefficients} {
    variable parts
    set lines [list "fit: fixed + per driver scale * N(driver) + per load scale * N(load), in fF" \
        [format "%-4s %-7s %6s %5s %8s %11s %9s" kind part driver load fixed "per driver" "per load"]]
    dict for {kind entry} $coefficients {
        foreach part $parts {
            set terms [dict get $entry $part]
            set driver_stage [dict get $entry driver]
            set load_stage [dict get $entry load]
            lappend lines [format "%-4s %-7s %6s %5s %8.3f %11s %9s" $kind $part \
                [stage_name $driver_stage] [stage_name $load_stage] [dict get $terms fixed] \
                [expr {$driver_stage > 0 ? [format %.3f [dict get $terms driver]] : "-"}] \
                [expr {$load_stage > 0 ? [format %.3f [dict get $terms load]] : "-"}]]
        }
    }
    return $lines
}

# Fit against extraction at every point, one row a node. Errors of parts
# that are not judged stand in parentheses.
proc ::sizer::wiring::comparison {coefficients points} {
    variable parts
    variable signal_nets
    variable least_part_ff
    set names [format "%-15s" ""]
    set heading [format "%-9s %-5s" scales node]
    foreach part [concat $parts total] {
        append names [format "  %-20s" "$part (fF)"]
        append heading [format " %6s %6s %7s" extr fit error]
    }
    set lines [list [string trimright $names] $heading]
    set outside 0
    foreach point [lsort -dictionary -index 0 $points] {
        lassign $point scales nodes
        foreach node $signal_nets {
            set extracted [dict get $nodes $node]
            set fit [fitted $coefficients $node $scales]
            set missed [misses $extracted $fit]
            set line [format "%-9s %-5s" [join $scales _] $node]
            foreach part [concat $parts total] {
                set value [dict get $extracted $part]
                set error [expr {$value > 0 ? 100.0 * ([dict get $fit $part] - $value) / $value : 0.0}]
                set error [format %+.0f%% $error]
                if {$part ne "total" && $value < $least_part_ff} {
                    set error ($error)
                }
                append line [format " %6.2f %6.2f %7s" $value [dict get $fit $part] $error]
            }
            if {[llength $missed]} {
                append line "  OUT: [join $missed {, }]"
                incr outside
            }
            lappend lines $line
        }
    }
    return [list $lines $outside]
}

# Fits the points and writes the coefficients when every node lies inside
# the tolerance. An old file is removed otherwise, so no model reads a fit
# that failed. Returns the report and the count of nodes outside.
proc ::sizer::wiring::fit_file {path points} {
    variable tolerance
    set coefficients [fit $points]
    lassign [comparison $coefficients $points] lines outside
    set report [concat [fit_table $coefficients] [list ""] $lines]
    if {$outside} {
        file delete $path
        lappend report [format "%d nodes differ from extraction by more than %.0f%%" \
            $outside [expr {100 * $tolerance}]]
    } else {
        write_fit $coefficients $path
        lappend report [format "every node within %.0f%% of extraction at %d scale sets" \
            [expr {100 * $tolerance}] [llength $points]]
    }
    return [list [join $report \n] $outside]
}
