package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set out [file join $root build servo_test runs]
set jobs 2
file mkdir [file join $root build servo_test scratch]
configure -tmpdir [file join $root build servo_test scratch]

# Mismatch seeds at ff_cold. signoff sim runs sample N of a corner with
# '.option seed=N' and the corner's mismatch sections, so a deck of our own
# draws the same devices. Under the tanh servo, core_ac samples 47 and 251
# of 'signoff sim signoff/dcamp.toml core_ac --schematic --corner ff_cold
# --samples 300' settled with every load gate at vdd (-138 and -131 dB).
# The loss bench draws other devices at the same seeds and held them, but
# its seeds 29 and 53 gave a reference core gain of -92 and -93 dB. At 53
# only the op of the AC analysis was false, after a first op at vcm.
set seeds {
    core_ac {47 251}
    loss    {47 251 29 53}
}

# Outputs held by each bench's servo, and the gain of its last pair at
# ff_cold without mismatch (signoff sim signoff/dcamp.toml BENCH
# --schematic --corner ff_cold: core_ac gain_1g9_db, loss gain_core_db)
set benches {
    core_ac {outputs {n1p n1n n2p n2n outp outn} nominal_db 28.77}
    loss    {outputs {c1p c1n c2p c2n coutp coutn} nominal_db 29.24}
    spread_dc {outputs {n1p n1n n2p n2n outp outn}}
}
set output_limit_mv 5.0
set gain_limit_db 3.0

# HELPERS
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_lines {name} {
    global root
    return [split [read_text [file join $root benches $name.sp]] \n]
}

# Circuit of a bench, between its title and its control block
proc circuit {name} {
    set lines [bench_lines $name]
    set end [lsearch -exact $lines .control]
    if {$end < 0} {
        error "$name has no .control block"
    }
    return [lrange $lines 1 $end-1]
}

# Control lines of a bench from .control to the end of its servo check
proc servo_check {name} {
    set lines [bench_lines $name]
    set start [lsearch -exact $lines .control]
    set check [lsearch -regexp $lines {^if servo_held eq 0$}]
    if {$start < 0 || $check < $start} {
        error "$name has no servo check 'if servo_held eq 0' in its control block"
    }
    set end [lsearch -start $check -exact $lines end]
    if {$end < 0} {
        error "$name: the servo check has no end"
    }
    return [lrange $lines $start $end]
}

# Runs decks, each {folder text}, and returns a dict of folder to
# {status log}, where status is empty for a clean exit
proc run_decks {decks} {
    global jobs
    set setup [::sizer::tables::kit_setup ihp-sg13g2]
    set list {}
    foreach entry $decks {
        lassign $entry folder text
        lappend list [::sizer::tables::ngspice_job $folder $text $setup]
    }
    set failures [::sizer::tables::run_jobs $list $jobs]
    set result {}
    foreach entry $decks {
        set folder [lindex $entry 0]
        set status [expr {[dict exists $failures $folder] ? [dict get $failures $folder] : ""}]
        set log [file join $folder run.log]
        dict set result $folder [list $status [expr {[file readable $log] ? [read_text $log] : ""}]]
    }
    return $result
}

# A deck that could not be built fails its test with the reason
proc result_of {results folder} {
    global unbuilt
    if {[dict exists $unbuilt $folder]} {
        error [dict get $unbuilt $folder]
    }
    return [dict get $results $folder]
}

proc printed {log name} {
    set pattern [format {^%s\s*=\s*(\S+)} [string map {( {\(} ) {\)}} $name]]
    if {![regexp -line $pattern $log -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}

# Control lines of a bench from .control to its first op
proc control_head {name} {
    set lines [bench_lines $name]
    set start [lsearch -exact $lines .control]
    set op [lsearch -exact $lines op]
    if {$start < 0 || $op < $start} {
        error "$name has no op in its control block"
    }
    return [lrange $lines $start $op]
}

# SAMPLES
# A sample deck at ff_cold: the bench's circuit and op settings, with our
# own figures
proc sample_deck {name seed} {
    global root benches
    set outputs [dict get $benches $name outputs]
    set lines [list "* $name at ff_cold, mismatch seed $seed" \
        ".lib cornerMOSlv.lib mos_ff_mismatch" ".lib cornerCAP.lib cap_bcs_mismatch" \
        ".lib cornerRES.lib res_bcs_mismatch" ".option seed=$seed" ".temp -40" ".param vdd=1.32"]
    foreach cell {dcamp_bias dcamp_core dcamp} {
        lappend lines ".include \"[file join $root netlist $cell.spice]\""
    }
    lappend lines {*}[circuit $name] {*}[linsert [control_head $name] 1 "set num_threads=1"]
    foreach node [concat vcm $outputs] {
        lappend lines "print v($node)"
    }
    lappend lines "ac lin 3 1.8e9 2.0e9" \
        "let gain_db = db(v([lindex $outputs end-1]) - v([lindex $outputs end]))" \
        "meas ac gain_1g9_db find gain_db at=1.9e9" .endc .end
    return [join $lines \n]\n
}

# Outputs off vcm by more than the limit, and a gain off the nominal
proc judge_sample {result name} {
    global benches output_limit_mv gain_limit_db
    lassign $result status log
    if {$status ne ""} {
        error "$name: ngspice failed ($status)"
    }
    set vcm [printed $log v(vcm)]
    set misses {}
    foreach node [dict get $benches $name outputs] {
        set offset_mv [expr {1000 * ([printed $log v($node)] - $vcm)}]
        if {abs($offset_mv) > $output_limit_mv} {
            lappend misses [format "%s %.1f mV" $node $offset_mv]
        }
    }
    set gain [printed $log gain_1g9_db]
    set nominal [dict get $benches $name nominal_db]
    if {abs($gain - $nominal) > $gain_limit_db} {
        lappend misses [format "gain %.2f dB against %.2f dB" $gain $nominal]
    }
    if {[llength $misses] > 0} {
        return [join $misses ", "]
    }
    return held
}

set sample_decks {}
set unbuilt {}
dict for {name list} $seeds {
    foreach seed $list {
        set folder [file join $out sample_${name}_$seed]
        if {[catch {lappend sample_decks [list $folder [sample_deck $name $seed]]} message]} {
            dict set unbuilt $folder $message
        }
    }
}
set samples [run_decks $sample_decks]

dict for {name list} $seeds {
    foreach seed $list {
        test servo-sample-$name-$seed "$name holds every output at vcm at ff_cold, seed $seed" -body {
            judge_sample [result_of $samples [file join $out sample_${name}_$seed]] $name
        } -result held
    }
}

# SERVO CHECK
# The bench's own check on fixed outputs at given offsets from vcm, in mV.
# A node given as {} is left out of the deck.
proc check_deck {name offsets} {
    global benches
    set lines [list "* servo check of $name" "vcm vcm 0 0.6" "vdd vdd 0 1.2" "rdd vdd 0 1k" \
        "vfeed feed 0 0" "rfeed feed 0 1k"]
    foreach node [dict get $benches $name outputs] offset $offsets {
        if {$offset ne ""} {
            lappend lines "v$node $node vcm [expr {$offset / 1000.0}]"
        }
    }
    lappend lines {*}[servo_check $name] "echo past the servo check" .endc .end
    return [join $lines \n]\n
}

# Each outcome is 'passes' or 'stops'. A run that stops must exit non-zero
# and print nothing past the check.
proc outcome {result} {
    lassign $result status log
    set past [regexp -line {^past the servo check$} $log]
    if {$status eq "" && $past} {
        return passes
    }
    if {$status ne "" && !$past} {
        return stops
    }
    return "status '$status' with the line past the check [expr {$past ? {printed} : {missing}}]"
}

# Sums of 9.98 mV and 10.02 mV spread over the six outputs, of either sign,
# a sum from two outputs of opposite sign, each output alone past the limit,
# and a deck without its last output
set cases {
    under       {1.663 1.663 1.663 1.663 1.663 1.663}
    past        {1.67 1.67 1.67 1.67 1.67 1.67}
    under_below {-1.663 -1.663 -1.663 -1.663 -1.663 -1.663}
    past_below  {-1.67 -1.67 -1.67 -1.67 -1.67 -1.67}
    opposite    {5.01 0 0 0 0 -5.01}
    opposite_reversed {-5.01 0 0 0 0 5.01}
    alone_1     {10.02 0 0 0 0 0}
    alone_2     {0 -10.02 0 0 0 0}
    alone_3     {0 0 10.02 0 0 0}
    alone_4     {0 0 0 -10.02 0 0}
    alone_5     {0 0 0 0 10.02 0}
    alone_6     {0 0 0 0 0 -10.02}
    missing     {0 0 0 0 0 {}}
}
set expected {
    under passes under_below passes past stops past_below stops opposite stops opposite_reversed stops
    alone_1 stops alone_2 stops alone_3 stops alone_4 stops alone_5 stops alone_6 stops missing stops
}

set check_decks {}
foreach name {core_ac loss spread_dc} {
    dict for {case offsets} $cases {
        set folder [file join $out check_${name}_$case]
        if {[catch {lappend check_decks [list $folder [check_deck $name $offsets]]} message]} {
            dict set unbuilt $folder $message
        }
    }
}
set checks [run_decks $check_decks]

foreach name {core_ac loss spread_dc} {
    dict for {case offsets} $cases {
        test servo-check-$name-$case "the servo check of $name [dict get $expected $case] on $case" -body {
            outcome [result_of $checks [file join $out check_${name}_$case]]
        } -result [dict get $expected $case]
    }
}

test servo-check-absent "a bench without the servo check fails before anything runs" -setup {
    set saved $root
    set root [makeDirectory servo_root]
    file mkdir [file join $root benches]
    set channel [open [file join $root benches core_ac.sp] w]
    puts $channel "* core_ac without its check\n.control\nop\n.endc\n.end"
    close $channel
} -body {
    check_deck core_ac {0 0 0 0 0 0}
} -cleanup {
    set root $saved
} -returnCodes error -result {core_ac has no servo check 'if servo_held eq 0' in its control block}

cleanupTests
