package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set cases [file join $root tests cases]
set design [file join $root design dcamp.sizes]

# HELPERS
proc scratch {} {
    set folder [makeDirectory netlist_run]
    return [file join $folder dcamp_core.spice]
}

proc write {sizes out} {
    return [::sizer::netlist::write_core $sizes $out]
}

proc subckt_ports {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt dcamp_core (.*)$} $text -> ports
    return $ports
}

proc instances {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[string match X* $line]} {
            lappend result $line
        }
    }
    return $result
}

proc total_width {path prefix} {
    set sum 0.0
    foreach line [instances $path] {
        if {![string match $prefix* $line]} continue
        regexp {w=([0-9.]+)u} $line -> width
        set sum [expr {$sum + $width}]
    }
    return $sum
}

proc fails_cleanly {sizes pattern} {
    set out [scratch]
    file delete $out
    set caught [catch {write $sizes $out} message]
    return [list $caught [string match $pattern $message] [file exists $out] [file exists $out.partial]]
}

# GOOD NETLIST
test ports-1 {the subcircuit ports come in the documented order} -body {
    set out [scratch]
    write $design $out
    subckt_ports $out
} -result {inp inn outp outn n1p n1n n2p n2n pg1p pg1n pg2p pg2n pg3p pg3n vdd vss}

test count-1 {each stage has two halves of every transistor a side, a MIM a side where neutralised and two dummies a row} -body {
    set out [scratch]
    write $design $out
    set all [instances $out]
    list [llength $all] \
        [llength [lsearch -all $all XMN*]] [llength [lsearch -all $all XMP*]] \
        [llength [lsearch -all $all XMC*]] [llength [lsearch -all $all XD*]]
} -result {40 12 12 4 12}

test count-2 {an NMOS neutraliser has two halves a side and its own row of dummies} -body {
    set out [scratch]
    write [file join $cases scaled.sizes] $out
    set all [instances $out]
    list [llength [lsearch -all $all XMC*]] [llength [lsearch -all $all XDMC*]]
} -result {8 4}

test scale-1 {input widths a side follow the stage scale} -body {
    set out [scratch]
    write [file join $cases scaled.sizes] $out
    list [total_width $out XMN1P] [total_width $out XMN2P] [total_width $out XMN3P] \
        [total_width $out XMP3N] [total_width $out XMC2N]
} -result {10.0 30.0 50.0 50.0 15.0}

test scale-2 {finger counts follow the stage scale} -body {
    set out [scratch]
    write [file join $cases scaled.sizes] $out
    set fingers {}
    foreach name {XMN1P_A XMN2P_A XMN3P_A} {
        set line [lsearch -inline [instances $out] "$name *"]
        regexp {ng=([0-9]+)} $line -> count
        lappend fingers $count
    }
    set fingers
} -result {2 6 10}

test neutral-1 {an NMOS neutraliser has its gate on the opposite input and its source on its drain} -body {
    set out [scratch]
    write [file join $cases scaled.sizes] $out
    lrange [lsearch -inline [instances $out] {XMC1P_A *}] 1 4
} -result {n1p inp n1p vss}

test mim-1 {a MIM neutraliser has its top plate on the output and its bottom plate on the opposite input} -body {
    set out [scratch]
    write $design $out
    lrange [lsearch -inline [instances $out] {XMC2N *}] 1 3
} -result {n2n n1n cap_cmim}

# 4 units of 2.547 fF are 10.19 fF: 1.5 fF/um2 x 2.55^2 + 0.04 fF/um x 4 x 2.55 = 10.16 fF
test mim-2 {the MIM plate gives scale times the unit's capacitance} -body {
    set out [scratch]
    write $design $out
    set line [lsearch -inline [instances $out] {XMC1P *}]
    regexp {w=([0-9.]+)u l=([0-9.]+)u} $line -> width length
    list $width $length [format %.2f [::sizer::sizes::mim_capacitance $width]]
} -result {2.55 2.55 10.16}

test mim-3 {a MIM below the smallest 2 um plate fails} -body {
    fails_cleanly [file join $cases small_mim.sizes] {*stage 1 MIM of 6.300 fF is below the 6.320 fF of the smallest plate*}
} -result {1 1 0 0}

test mim-4 {a MIM of exactly the smallest plate is drawn 2 um a side} -body {
    set out [scratch]
    write [file join $cases least_mim.sizes] $out
    regexp {w=([0-9.]+)u l=([0-9.]+)u} [lsearch -inline [instances $out] {XMC1P *}] -> width length
    list $width $length
} -result {2 2}

test mim-5 {a stage with a MIM neutraliser needs the unit's MIM} -body {
    fails_cleanly [file join $cases missing_mim.sizes] {*unit has no key 'mim'*}
} -result {1 1 0 0}

test mim-6 {an unknown neutraliser kind fails} -body {
    fails_cleanly [file join $cases bad_neutral.sizes] {*stage 2 neutral must be one of none, nmos, mim, got '1'*}
} -result {1 1 0 0}

test neutral-2 {a stage without neutralisation has no neutraliser} -body {
    set out [scratch]
    write $design $out
    lsearch -all -inline [instances $out] XMC3*
} -result {}

test sign-1 {every stage keeps the sign: the device on the p output reads the n input} -body {
    set out [scratch]
    write $design $out
    set gates {}
    foreach name {XMN1P_A XMN2P_A XMN3P_A} {
        lappend gates [lrange [lsearch -inline [instances $out] "$name *"] 1 2]
    }
    set gates
} -result {{n1p inn} {n2p n1n} {outp n2n}}

test header-1 {the netlist says that it is generated and by what} -body {
    set out [scratch]
    write $design $out
    set channel [open $out r]
    gets $channel
    set second [gets $channel]
    close $channel
    string match {*Generated by sizer*Do not edit*} $second
} -result 1

test least-1 {a finger of exactly 0.15 um is accepted} -body {
    set out [scratch]
    write [file join $cases least_finger.sizes] $out
    file exists $out
} -result 1

# BAD INPUT: error, no netlist written
test bad-1 {a garbled sizes file fails} -body {
    fails_cleanly [file join $cases garbled.sizes] {*not a Tcl dict*}
} -result {1 1 0 0}

test bad-2 {a missing key fails and names the key} -body {
    fails_cleanly [file join $cases missing_density.sizes] {*no key 'density_ua_um'*}
} -result {1 1 0 0}

test bad-3 {a missing unit width fails and names the device} -body {
    fails_cleanly [file join $cases missing_load_width.sizes] {*unit load has no key 'w'*}
} -result {1 1 0 0}

test bad-4 {a negative width fails} -body {
    fails_cleanly [file join $cases negative_width.sizes] {*unit input w must be a positive number*}
} -result {1 1 0 0}

test bad-5 {the kit name nokit fails} -body {
    fails_cleanly [file join $cases nokit.sizes] {*kit 'nokit' is not supported*}
} -result {1 1 0 0}

test bad-6 {a length just under the kit minimum fails} -body {
    fails_cleanly [file join $cases short_length.sizes] {*below the kit's 0.13 um*}
} -result {1 1 0 0}

test bad-7 {a finger just under 0.15 um fails} -body {
    fails_cleanly [file join $cases narrow_finger.sizes] {*finger width 0.145 um*}
} -result {1 1 0 0}

test bad-8 {an odd finger count a side fails} -body {
    fails_cleanly [file join $cases odd_fingers.sizes] {*stage 2 neutral has 3 fingers*}
} -result {1 1 0 0}

test bad-9 {a missing sizes file fails} -body {
    fails_cleanly [file join $cases no_such.sizes] {*cannot be read*}
} -result {1 1 0 0}

test keep-1 {bad input leaves an existing netlist as it was} -body {
    set out [scratch]
    write $design $out
    set before [file size $out]
    catch {write [file join $cases garbled.sizes] $out}
    list [file exists $out] [expr {[file size $out] == $before}]
} -result {1 1}

test cli-1 {the command exits non-zero with a message on bad input} -body {
    set out [scratch]
    file delete $out
    set status [catch {exec tclsh [file join $root sizer sizer.tcl] netlist [file join $cases nokit.sizes] $out} message]
    list $status [string match {*sizer: sizes file*nokit*} $message] [file exists $out]
} -result {1 1 0}

cleanupTests
