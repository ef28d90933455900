package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set cases [file join $root tests cases]
set design [file join $root design dcamp.sizes]
set netlists [file join $root netlist]
set corners [::sizer::estimate::judged_corners]

# HELPERS
proc run_folder {name} {
    return [makeDirectory bias_cell_$name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One device's figures as the cell's run prints them
proc device_lines {cell device model ids vds vdss gds} {
    set lines {}
    foreach figure {ids vds vdss gds} value [list $ids $vds $vdss $gds] {
        lappend lines "@n.$cell.$device.n$model\[$figure\] = $value"
    }
    return $lines
}

# A run's log of the committed cell with every device saturated, the
# copy's bottom 2 mV above the reference's and the output units' bottoms
# 1 mV above the diode unit's, gds/Id of 0.2 /V everywhere. Each output
# unit carries 40 over 39.76 of the diode unit's 20 uA, the ratio of their
# widths.
proc cell_log {{changes {}}} {
    set figures {
        xmb    {n 20e-6 0.300 0.250 4e-6}
        xmbc   {n 20e-6 0.200 0.150 1e-6}
        xmc    {n 20e-6 0.302 0.250 4e-6}
        xmcc   {n 20e-6 0.400 0.150 1e-6}
        xmk    {n 6.6e-6 0.500 0.250 1e-6}
        xmq    {p -6.6e-6 -0.700 -0.300 1e-6}
        xmud1  {p -20e-6 -0.200 -0.150 4e-6}
        xmudc1 {p -20e-6 -0.300 -0.100 1e-6}
        xmuo1  {p -20.12072e-6 -0.201 -0.150 4e-6}
        xmuoc1 {p -20e-6 -0.250 -0.100 1e-6}
        xmf1   {p -2e-6 -0.200 -0.150 0.4e-6}
        xmfc1  {p -2e-6 -0.600 -0.100 0.1e-6}
        xmr1   {n 140e-6 0.620 0.100 1e-5}
    }
    foreach {device change} $changes {
        dict set figures $device $change
    }
    for {set copy 2} {$copy <= 7} {incr copy} {
        dict set figures xmuo$copy [dict get $figures xmuo1]
    }
    set lines [list "v(vcm) = 6.200000e-01"]
    dict for {device values} $figures {
        lassign $values kind ids vds vdss gds
        lappend lines {*}[device_lines xref $device sg13_lv_${kind}mos $ids $vds $vdss $gds]
    }
    return [join $lines \n]
}

# The synthetic cases are worked out on a fixed case; the runs take the
# committed design
set case [::sizer::sizes::load [file join $cases bias_cell.sizes]]
set sizes [::sizer::sizes::load $design]

# SIZES
proc variant {raw name} {
    set path [file join [run_folder sizes] $name]
    set channel [open $path w]
    puts $channel $raw
    close $channel
    return $path
}

test sizes-1 {a new bias device with a garbled width, a wrong kind or no length fails and is named} -body {
    set raw [::sizer::sizes::raw $design]
    set results {}
    foreach {role field value pattern} {
        reference_cascode w ninety {*bias reference_cascode w must be a positive number, got 'ninety'}
        cascode_bias device sg13_lv_nmos {*bias cascode_bias must be a sg13_lv_pmos, got 'sg13_lv_nmos'}
        up_cascode fingers 0 {*bias up_cascode fingers must be an integer of at least 1, got '0'}
        shift device cap_cmim {*bias shift must be a rhigh, got 'cap_cmim'}
        feed_cascode l {} {*bias feed_cascode l must be a positive number, got ''}
    } {
        set changed $raw
        dict set changed bias $role $field $value
        lappend results [string match $pattern [catch {::sizer::sizes::load [variant $changed bad.sizes]} message; set message]]
    }
    set results
} -result {1 1 1 1 1}

# SUPPLY
test supply-1 {the sizes' supply current counts the stages, ibias, its copy, the cascode bias, the replica, the feed and the OTAs} -body {
    # 2 x 12 units of 5 um at 28.16 uA/um, ibias and its copy, a third of
    # ibias (one of the reference's three fingers), 140.8 uA of replica,
    # a tenth of ibias of feed, and 6 OTAs drawing twice their tail share
    set expected [expr {(2 * 12 * 5.0 * 28.16 + 20 + 20 + 20 / 3.0 + 140.8 + 2.0 + 6 * 2 * 2.0 / 32) / 1000.0}]
    format %.4f [expr {[::sizer::bias::supply_ma $case] - $expected}]
} -result 0.0000

test supply-2 {each branch of the bias cell is named with its current} -body {
    set branches [::sizer::bias::branches_ua $case]
    list [dict keys $branches] [format %.3f [dict get $branches cascode_bias]] [format %.3f [dict get $branches feed]]
} -result {{ibias copy cascode_bias replica feed} 6.667 2.000}

# THE CELL'S RUN
test parse-1 {a run's log gives every device's current, Vds, Vdsat and gds} -body {
    set figures [::sizer::bias::parse [cell_log] run.log]
    list [dict get $figures vcm] [dict get $figures devices xmc vds] [dict size [dict get $figures devices]]
} -result {6.200000e-01 0.302 19}

test parse-2 {a log with an error line fails and quotes it} -body {
    ::sizer::bias::parse "[cell_log]\nError: no such vector" run.log
} -returnCodes error -match glob -result {run.log: Error: no such vector}

test parse-3 {a log that lacks one figure of a device fails and names it} -body {
    ::sizer::bias::parse [string map {"@n.xref.xmcc.nsg13_lv_nmos\[gds\] = 1e-6" ""} [cell_log]] run.log
} -returnCodes error -match glob -result {run.log holds no gds of xmcc}

test parse-4 {a garbled figure fails} -body {
    ::sizer::bias::parse [string map {"@n.xref.xmb.nsg13_lv_nmos\[vds\] = 0.300" "@n.xref.xmb.nsg13_lv_nmos\[vds\] = nan"} [cell_log]] run.log
} -returnCodes error -match glob -result {vds of xmb in run.log is 'nan', not a number}

test parse-5 {a log without vcm fails} -body {
    ::sizer::bias::parse [string map {"v(vcm) = 6.200000e-01" ""} [cell_log]] run.log
} -returnCodes error -match glob -result {run.log holds no v(vcm)}

test judge-1 {the branch errors and the least saturation margin of a run} -body {
    set result [::sizer::bias::judge $case [::sizer::bias::parse [cell_log] run.log]]
    lassign [dict get $result least] device margin
    list [format %.3f [dict get $result copy_pct]] [expr {abs([dict get $result up_pct]) < 1e-3}] \
        [format %.3f [dict get $result round_pct]] $device [format %.3f $margin]
} -result {0.000 1 0.032 xmb 0.050}

# VERDICT: the least margin and the largest replica error, either order
test verdict-1 {the least margin and the largest replica error are found whichever corner comes first} -body {
    set low {least {xmb 0.010} replica_pct -0.3}
    set high {least {xmc 0.040} replica_pct 1.2}
    list [dict get [::sizer::bias::verdict [dict create tt $low ss_hot $high]] least] \
        [dict get [::sizer::bias::verdict [dict create ss_hot $high tt $low]] least] \
        [dict get [::sizer::bias::verdict [dict create tt $low ss_hot $high]] replica] \
        [dict get [::sizer::bias::verdict [dict create ss_hot $high tt $low]] replica]
} -result {{tt xmb 0.010} {tt xmb 0.010} {ss_hot 1.2} {ss_hot 1.2}}

test verdict-2 {a margin just under 20 mV or a replica error just past 1 % fails, and just inside passes} -body {
    lmap pair {{0.0199 0.5} {0.0201 0.5} {0.05 1.001} {0.05 -1.001} {0.05 0.999}} {
        lassign $pair margin error
        dict get [::sizer::bias::verdict [dict create tt [dict create least [list xmb $margin] replica_pct $error]]] met
    }
} -result {0 1 0 0 1}

# HAND CALCULATION
test hand-1 {the hand calculation gives each branch from its bottoms' drain difference and gds/Id} -body {
    set hand [::sizer::bias::hand $case [::sizer::bias::parse [cell_log] run.log]]
    list [format %.4f [dict get $hand copy_pct]] [format %.4f [dict get $hand up_pct]] \
        [format %.4f [dict get $hand round_pct]] [format %.4f [dict get $hand replica_pct]]
} -result {0.0400 0.0199 0.0320 0.0920}

test hand-2 {a device out of saturation is reported and its branch is not computed} -body {
    set log [cell_log {xmb {n 20e-6 0.240 0.250 4e-6}}]
    set hand [::sizer::bias::hand $case [::sizer::bias::parse $log run.log]]
    list [dict keys [dict get $hand unsaturated]] [dict get $hand copy_pct] [dict get $hand copy_reason] \
        [format %.4f [dict get $hand up_pct]] [dict get $hand replica_pct]
} -result {xmb {} {xmb out of saturation} 0.0199 {}}

test hand-3 {an output cascode out of saturation stops the up-mirror's branch} -body {
    set log [cell_log {xmuoc1 {p -20e-6 -0.090 -0.100 1e-6}}]
    set hand [::sizer::bias::hand $case [::sizer::bias::parse $log run.log]]
    list [dict get $hand up_pct] [dict get $hand up_reason] [format %.4f [dict get $hand copy_pct]]
} -result {{} {xmuoc1 out of saturation} 0.0400}

# Hand against the bench: the copy and the rounding within a tenth of the
# bench plus 0.005 % points. The up-mirror and the replica are held within
# 0.15 % points, because the diode units' fingers are trimmed narrower than
# the output units' (4.965 against 5 um at the design point) and their
# edge, which the hand calculation leaves out, moves the up-mirror by
# about a fifteenth of the trim of 0.7 % (-0.03 to -0.05 %). 0.15 % points
# hold a trim up to the 1.8 % that whole units can leave.
proc hand_misses {hand bench} {
    set misses {}
    foreach branch {copy round} {
        set difference [expr {abs([dict get $hand ${branch}_pct] - [dict get $bench ${branch}_pct])}]
        if {$difference > 0.1 * abs([dict get $bench ${branch}_pct]) + 0.005} {
            lappend misses $branch
        }
    }
    foreach branch {up replica} {
        if {abs([dict get $hand ${branch}_pct] - [dict get $bench ${branch}_pct]) > 0.15} {
            lappend misses $branch
        }
    }
    return $misses
}

# The block's own operating point at ss_hot, on the committed netlists
set block_ss_hot {}
proc block_at_ss_hot {} {
    global block_ss_hot sizes netlists
    if {$block_ss_hot eq ""} {
        set block_ss_hot [dict get [::sizer::bias::block_currents $sizes $netlists ss_hot [run_folder ss_hot] 1] ss_hot]
    }
    return $block_ss_hot
}

test hand-bench-1 {at ss_hot the hand calculation agrees with the block's branch currents} -body {
    set cell [dict get [block_at_ss_hot] figures cell]
    set hand [::sizer::bias::hand $sizes $cell]
    set bench [::sizer::bias::judge $sizes $cell]
    list [dict get $hand unsaturated] [hand_misses $hand $bench]
} -result {{} {}}

test hand-bench-2 {a copy or rounding twice too large, left out or of the wrong sign is caught at ss_hot} -body {
    set cell [dict get [block_at_ss_hot] figures cell]
    set hand [::sizer::bias::hand $sizes $cell]
    set bench [::sizer::bias::judge $sizes $cell]
    set caught {}
    foreach branch {copy round} {
        foreach factor {2.0 0.0 -1.0} {
            set wrong $hand
            dict set wrong ${branch}_pct [expr {$factor * [dict get $hand ${branch}_pct]}]
            lappend caught [expr {[llength [hand_misses $wrong $bench]] > 0}]
        }
    }
    set caught
} -result {1 1 1 1 1 1}

# BRANCH CURRENTS OF THE BLOCK (design review R2)
test currents-1 {errors just inside 2 % pass and just past it fail, either sign, for the replica and each stage} -body {
    set results {}
    foreach value {1.99 -1.99 2.01 -2.01} {
        set errors [dict create tt [dict create replica_pct 0.0 stage_pct [list 0.0 0.0 0.0]]]
        foreach branch {replica 1 2 3} {
            set trial $errors
            if {$branch eq "replica"} {
                dict set trial tt replica_pct $value
            } else {
                dict set trial tt stage_pct [lreplace {0.0 0.0 0.0} [expr {$branch - 1}] [expr {$branch - 1}] $value]
            }
            lappend results [llength [::sizer::bias::current_misses $trial 2.0]]
        }
    }
    set results
} -result {0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1}

test currents-2 {every miss is named with its corner and branch, whichever corner comes first} -body {
    set good [dict create replica_pct 0.5 stage_pct {0.1 0.2 0.3}]
    set bad [dict create replica_pct 0.5 stage_pct {0.1 2.5 0.3}]
    list [::sizer::bias::current_misses [dict create tt $good ff_hot $bad] 2.0] \
        [::sizer::bias::current_misses [dict create ff_hot $bad tt $good] 2.0]
} -result {{{ff_hot: stage 2 +2.50 % (limit 2.0 %)}} {{ff_hot: stage 2 +2.50 % (limit 2.0 %)}}}

test currents-3 {a garbled error fails} -body {
    ::sizer::bias::current_misses [dict create tt [dict create replica_pct 0.5 stage_pct {0.1 nan 0.3}]] 2.0
} -returnCodes error -match glob -result {the stage 2 error at tt is 'nan', not a number}

test currents-4 {a block log without a stage device's current fails and names it} -body {
    set log [read_text [file join [run_folder ss_hot] ss_hot run.log]]
    ::sizer::bias::parse_block [regsub -line {^@n\.xdut\.xcore\.xmn2n_b\.\S+ = \S+$} $log ""] run.log $sizes
} -returnCodes error -match glob -result {run.log holds no the current of stage 2, nb}

test currents-5 {the block's errors are each stage against N times the replica a unit} -body {
    set figures [dict create replica_ua 140.0 stages_ua [list [expr {8 * 140.0}] [expr {8 * 140.0 * 1.03}] [expr {8 * 140.0 * 0.98}]]]
    set errors [::sizer::bias::block_errors $case $figures]
    list [format %.2f [dict get $errors replica_pct]] [lmap value [dict get $errors stage_pct] {format %.2f $value}]
} -result {-0.57 {0.00 3.00 -2.00}}

test currents-block-1 {the replica and every stage are within 2 % of the sizes at the five corners and the four crossings} -body {
    set currents [::sizer::bias::block_currents $sizes $netlists $corners [run_folder corners] 3]
    set errors [dict map {corner entry} $currents {dict get $entry errors}]
    set misses [::sizer::bias::current_misses $errors 2.0]
    if {[llength $misses] > 0} {
        return "[join $misses \n]\n[::sizer::bias::currents_table $currents]"
    }
    return within
} -result within

test currents-cli-1 {the currents command fails and says so when the netlists are missing} -body {
    set folder [run_folder cli]
    set status [catch {exec tclsh [file join $root sizer sizer.tcl] currents -jobs 3 $design \
        [file join $folder no_netlists] [file join $folder runs]} message]
    list $status [string match "*the block's run failed*" $message]
} -result {1 1}

# THE COMMITTED CELL
test cell-margins-1 {the committed bias cell keeps every device saturated by 20 mV and the replica within 1 % at every corner and crossing} -body {
    set results [::sizer::bias::evaluate $sizes $corners [run_folder cell]]
    set verdict [::sizer::bias::verdict $results]
    if {![dict get $verdict met]} {
        return "least [dict get $verdict least], replica [dict get $verdict replica]"
    }
    return met
} -result met

# FEED
# The feed and its cascode share one island in the layout, which draws one
# finger width an island
proc feed_fingers {up_w} {
    set sizes [::sizer::sizes::load $::design]
    set bias [::sizer::bias::section $sizes [dict create w $up_w l 1.0] \
        [dict create w 6.0 l 8.0] 0.8 2.95]
    set widths {}
    foreach role {feed feed_cascode} {
        dict with bias $role {lappend widths [format %.3f [expr {$w / $fingers}]] $w $fingers}
    }
    return $widths
}

test feed-finger-1 {the feed cascode takes the feed's finger width where the feed is one finger under the up-mirror's} -body {
    # a 20 um up-mirror feeds 2.0 um in one finger; its cascode of 8.0 um
    # is four fingers of 2.0 um, not two of 4.0 um
    feed_fingers 20.0
} -result {2.000 2.0 1 2.000 8.0 4}

test feed-finger-2 {the design's 40 um up-mirror keeps its feed of one 4.0 um finger and the cascode's four} -body {
    feed_fingers 40.0
} -result {4.000 4.0 1 4.000 16.0 4}

cleanupTests
