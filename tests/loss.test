package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The loss bench wholly on the schematic, beside the row that signoff run
# judges on the extracted block and core
set corners {tt ss_hot ff_cold sf fs}
set limit_db 1.5

# HELPERS
# loss_db of every corner from what signoff sim prints, a line a corner
proc losses {text corners} {
    set result {}
    foreach corner $corners {
        set lines [regexp -all -inline -line "^loss $corner: .*\$" $text]
        if {[llength $lines] != 1} {
            error "signoff sim printed [llength $lines] result lines for $corner"
        }
        if {![regexp {loss_db=(\S+?)(,|$)} [lindex $lines 0] -> value] || ![string is double -strict $value]
                || $value != $value} {
            error "no loss_db for $corner in: [lindex $lines 0]"
        }
        dict set result $corner $value
    }
    return $result
}

# Corners whose loss passes the limit, the worst first
proc over {losses limit} {
    set result {}
    dict for {corner value} $losses {
        if {$value > $limit} {
            lappend result [list $corner $value]
        }
    }
    return [lsort -real -decreasing -index 1 $result]
}

# READER AND JUDGE
test read-1 {one figure a corner is read} -body {
    losses "loss tt: servo_error_mv=0.5, gain_block_db=27.4, loss_db=0.456\nloss ss_hot: loss_db=0.538" {tt ss_hot}
} -result {tt 0.456 ss_hot 0.538}

test read-2 {a missing corner fails} -body {
    losses "loss tt: loss_db=0.456" {tt ss_hot}
} -returnCodes error -match glob -result {*0 result lines for ss_hot}

test read-3 {a garbled figure fails} -body {
    losses "loss tt: loss_db=nan" {tt}
} -returnCodes error -match glob -result {no loss_db for tt*}

test read-4 {a line without the figure fails} -body {
    losses "loss tt: servo_error_mv=0.5" {tt}
} -returnCodes error -match glob -result {no loss_db for tt*}

test read-5 {a corner printed twice fails} -body {
    losses "loss tt: loss_db=0.4\nloss tt: loss_db=0.5" {tt}
} -returnCodes error -match glob -result {*2 result lines for tt}

test judge-1 {a loss just past the limit is over it, and one at it is not} -body {
    list [over {tt 1.5001} 1.5] [over {tt 1.5} 1.5]
} -result {{{tt 1.5001}} {}}

test judge-2 {the worst of two is first, in either order} -body {
    list [over {tt 1.6 ss_hot 1.7} 1.5] [over {tt 1.7 ss_hot 1.6} 1.5]
} -result {{{ss_hot 1.7} {tt 1.6}} {{tt 1.7} {ss_hot 1.6}}}

# BENCH
# Five runs, a few seconds on two cores
test schematic-1 {the loss on the schematic is within the row's limit at every corner} -body {
    set out [makeDirectory loss_schematic]
    set status [catch {exec sh -c {cd "$0" && signoff sim signoff/dcamp.toml loss --schematic \
        --corner tt,ss_hot,ff_cold,sf,fs --samples 0 -j 2 --out "$1" 2>&1} $root $out} output]
    if {$status} {
        error "signoff sim failed: [lindex [split $output \n] end]"
    }
    set ::bench_losses [losses $output $corners]
    over $::bench_losses $limit_db
} -cleanup {
    removeDirectory loss_schematic
} -result {}

# SECOND SIMULATION OF THE MODEL'S LOOPS' TERM
# The model's loss (the chain with and without the loops' term) against
# the bench, within a ratio of 0.8 to 2.0 at every corner, so that a term
# doubled or halved is caught. The model reads 1.15 to 1.55 times the
# bench at the hand loop, and the cause of that excess is not known.
lappend auto_path [file join $root sizer]
package require sizer

proc model_losses {corners} {
    global root
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    set tables [file join $root build tables]
    set result {}
    foreach corner $corners {
        set bare [dict get [::sizer::model::evaluate $tables $sizes $corner] gain_db]
        set loaded [dict get [::sizer::model::evaluate $tables $sizes $corner -loop [dict get $sizes loop]] gain_db]
        dict set result $corner [expr {$bare - $loaded}]
    }
    return $result
}

proc off_ratio {model bench low high} {
    set result {}
    dict for {corner value} $bench {
        set ratio [expr {[dict get $model $corner] / $value}]
        if {$ratio < $low || $ratio > $high} {
            lappend result [format "%s %.2f" $corner $ratio]
        }
    }
    return $result
}

test term-1 {the model's loops' term is within 0.8 to 2.0 times the bench's loss at every corner} -body {
    set model [model_losses $corners]
    dict for {corner value} $::bench_losses {
        puts [format "loss at %s: model %.3f dB, bench %.3f dB" $corner [dict get $model $corner] $value]
    }
    off_ratio $model $::bench_losses 0.8 2.0
} -result {}

# The term against a second simulation at tt: core_ac as it is, and again
# with each stage output loaded as a loop loads it, at the same operating
# point. Rs of the loop's size runs to the gate of a loop input device,
# whose source is held by a tail current and a large capacitor, and each
# load gate is held by the loop's Cint to vdd, with the servo's 1 F hold
# behind 1 Gohm so that it sets the gate at DC only.
proc term_decks {sizes} {
    global root
    set channel [open [file join $root benches core_ac.sp] r]
    set text [read $channel]
    close $channel
    set circuit [string range $text [expr {[string first \n $text] + 1}] [expr {[string first .control $text] - 1}]]
    set loop [dict get $sizes loop]
    set header [list "* loops' term at tt" ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" ".temp 27" ".param vdd=1.2" \
        ".include \"[file join $root netlist dcamp_bias.spice]\"" \
        ".include \"[file join $root netlist dcamp_core.spice]\""]
    set control [list ".control" "set num_threads=1" "op" "ac lin 3 1.8e9 2.0e9" \
        "let gain_db = db(v(outp) - v(outn))" "meas ac gain_1g9_db find gain_db at=1.9e9" ".endc" ".end"]
    set loaded $circuit
    foreach out {n1p n1n n2p n2n outp outn} side {1p 1n 2p 2n 3p 3n} {
        set gate pg$side
        foreach {from to} [list "rservo$side drive$side $gate 1meg" "rservo$side drive$side hold$side 1meg" \
                "chold$side $gate 0 1" "chold$side hold$side 0 1\nrhold$side hold$side $gate 1g"] {
            if {[string first $from $loaded] < 0} {
                error "core_ac has no line '$from'"
            }
            set loaded [string map [list $from $to] $loaded]
        }
        append loaded [format "\nxci%s %s vdd cap_cmim w=%su l=%su" $side $gate \
            [dict get $loop cint w] [dict get $loop cint l]]
        append loaded [format "\nxrs%s %s sense%s 0 rhigh w=%su l=%su" $side $out $side \
            [dict get $loop sense w] [dict get $loop sense l]]
        append loaded [format "\nxms%s drain%s sense%s common%s 0 sg13_lv_nmos w=%su l=%su ng=1" $side $side \
            $side $side [dict get $loop input w] [dict get $loop input l]]
        append loaded "\nvdrain$side drain$side 0 0.6\nitail$side common$side 0 30n\nccommon$side common$side 0 1\n"
    }
    return [list [join [concat $header [list $circuit] $control] \n] [join [concat $header [list $loaded] $control] \n]]
}

proc run_gain {folder text} {
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    set log [exec sh -c {cd "$0" && PDK=ihp-sg13g2 ngspice -b run.sp 2>&1} $folder]
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "ngspice: $line"
    }
    if {![regexp -line {^gain_1g9_db\s*=\s*(\S+)} $log -> gain] || ![string is double -strict $gain]} {
        error "ngspice printed no gain_1g9_db in $folder"
    }
    return $gain
}

test term-3 {the model's loops' term at tt is within 0.1 dB of the same load in ngspice} -body {
    set sizes [::sizer::sizes::load [file join $root design dcamp.sizes]]
    lassign [term_decks $sizes] bare loaded
    set folder [makeDirectory loss_term]
    set simulated [expr {[run_gain [file join $folder bare] $bare] - [run_gain [file join $folder loaded] $loaded]}]
    set model [dict get [model_losses tt] tt]
    puts [format "loops' term at tt: model %.3f dB, ngspice %.3f dB" $model $simulated]
    expr {abs($model - $simulated) <= 0.1 ? "within" : [format "model %.3f dB, ngspice %.3f dB" $model $simulated]}
} -cleanup {
    removeDirectory loss_term
} -result within

test term-2 {a ratio just past either end is caught, in both orders} -body {
    list [off_ratio {tt 2.01 ss_hot 0.79} {tt 1.0 ss_hot 1.0} 0.8 2.0] \
        [off_ratio {tt 0.79 ss_hot 2.01} {tt 1.0 ss_hot 1.0} 0.8 2.0] \
        [off_ratio {tt 1.99 ss_hot 0.81} {tt 1.0 ss_hot 1.0} 0.8 2.0]
} -result {{{tt 2.01} {ss_hot 0.79}} {{tt 0.79} {ss_hot 2.01}} {}}

cleanupTests
