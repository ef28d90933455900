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
# pair is kept in sorted order, so 'a b' and 'b a' add up.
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
