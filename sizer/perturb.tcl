namespace eval ::sizer::perturb {
    variable moves {-30 -15 0 15 30}
    variable corners {tt ss_hot}
    variable miss_db 0.5
    variable same_best_db 0.2
    variable bench_largest 16

    # Bench corners: cornerMOSlv and cornerCAP sections, temperature, supply
    variable settings {
        tt      {process tt cap cap_typ temp 27 vdd 1.2}
        ss_hot  {process ss cap cap_wcs temp 85 vdd 1.08}
    }

    variable bench benches/core_ac.sp
    variable config signoff/perturb.toml
}

proc ::sizer::perturb::fail {message} {
    return -code error -errorcode {SIZER PERTURB} $message
}

# GRID
# A stage with a MIM neutraliser keeps at least 4 units, so that its MIM is
# no smaller than a 2 um plate, and every other stage at least 2
proc ::sizer::perturb::least_scale {stage} {
    return [expr {[dict get $stage neutral] eq "mim" ? 4 : 2}]
}

# Nearest even integer. A tie goes down, so that a rest never exceeds the
# budget.
proc ::sizer::perturb::even {value} {
    set half [expr {$value / 2.0}]
    set lower [expr {int(floor($half))}]
    if {$half - $lower > 0.5 + 1e-9} {
        incr lower
    }
    return [expr {2 * $lower}]
}

proc ::sizer::perturb::scales_of {sizes} {
    return [lmap stage [dict get $sizes stages] {dict get $stage scale}]
}

# Every pair of moves of N2 and N3, with N1 taking the rest of the design's
# units. A row is a dict of the moves, the scales, the units, and the reason
# where N1 falls below its least scale.
proc ::sizer::perturb::grid {sizes} {
    variable moves
    lassign [scales_of $sizes] n1 n2 n3
    lassign [lmap stage [dict get $sizes stages] {least_scale $stage}] least1 least2 least3
    set total [expr {$n1 + $n2 + $n3}]
    set rows {}
    foreach move2 $moves {
        foreach move3 $moves {
            set new2 [expr {max($least2, [even [expr {$n2 * (100 + $move2) / 100.0}]])}]
            set new3 [expr {max($least3, [even [expr {$n3 * (100 + $move3) / 100.0}]])}]
            set new1 [even [expr {$total - $new2 - $new3}]]
            set row [dict create move2 $move2 move3 $move3 scales [list $new1 $new2 $new3] \
                units [expr {$new1 + $new2 + $new3}] reason ""]
            if {$new1 < $least1} {
                dict set row reason "N1 $new1 is below $least1"
            }
            lappend rows $row
        }
    }
    return $rows
}

# Benchmark grid of every even N2 and N3 from their least scales up, with N1
# the rest of the design's units wherever N1 keeps its least scale
proc ::sizer::perturb::bench_grid {sizes} {
    variable bench_largest
    set total [expr [join [scales_of $sizes] +]]
    lassign [lmap stage [dict get $sizes stages] {least_scale $stage}] least1 least2 least3
    set result {}
    for {set n2 $least2} {$n2 <= $bench_largest} {incr n2 2} {
        for {set n3 $least3} {$n3 <= $bench_largest} {incr n3 2} {
            set n1 [even [expr {$total - $n2 - $n3}]]
            if {$n1 >= $least1} {
                lappend result [list $n1 $n2 $n3]
            }
        }
    }
    return $result
}

# SIZES OF A POINT
# The design's sizes file as a dict, without its comment lines
proc ::sizer::perturb::raw_sizes {path} {
    ::sizer::sizes::load $path
    return [::sizer::sizes::raw $path]
}

proc ::sizer::perturb::write_sizes {raw scales path design_path} {
    set stages {}
    foreach stage [dict get $raw stages] scale $scales {
        dict set stage scale $scale
        lappend stages $stage
    }
    dict set raw stages $stages
    return [::sizer::sizes::write $path [list "Perturbation point N [join $scales {, }] of $design_path"] $raw]
}

proc ::sizer::perturb::point_name {scales} {
    return [join $scales _]
}

# DECK
# core_ac's circuit (source, load, ideal servo, bias cell) between its
# title and its control block
proc ::sizer::perturb::bench_circuit {} {
    variable bench
    if {![file readable $bench]} {
        fail "bench $bench cannot be read; run from the project's root"
    }
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    set end [lsearch -exact $lines .control]
    if {$end < 0} {
        fail "$bench has no .control block"
    }
    return [lrange $lines 1 $end-1]
}

# Wiring of the fit at a point's scales. The ground and other-node parts of
# each node go to ground, and the twin part once between the twins.
proc ::sizer::perturb::wiring_lines {coefficients scales} {
    set lines [list "* WIRING" "* Fitted wiring of every node at N [join $scales {, }] (fF)"]
    foreach net $::sizer::wiring::signal_nets {
        set node $net
        set parts [::sizer::wiring::fitted $coefficients $net $scales]
        lappend lines [format "cwg_%s %s 0 %.4ff" $net $node [dict get $parts ground]]
        lappend lines [format "cwo_%s %s 0 %.4ff" $net $node [dict get $parts others]]
        if {[string match *p $net]} {
            set twin [::sizer::wiring::twin $net]
            lappend lines [format "cwt_%s %s %s %.4ff" $net $node $twin [dict get $parts twin]]
        }
    }
    return $lines
}

proc ::sizer::perturb::deck {corner core bias {wiring {}}} {
    variable settings
    if {![dict exists $settings $corner]} {
        fail "corner '$corner' has no bench settings (known: [join [dict keys $settings] {, }])"
    }
    dict with settings $corner {
        set lines [list "* dcamp_core in core_ac at $corner" \
            ".lib cornerMOSlv.lib mos_$process" ".lib cornerCAP.lib $cap" \
            ".temp $temp" ".param vdd=$vdd" \
            ".include \"[file normalize $bias]\"" ".include \"[file normalize $core]\""]
    }
    lappend lines {*}[bench_circuit] {*}$wiring
    lappend lines ".control" "set num_threads=1" "op" "let idd_ma = -i(vdd) * 1000" "print idd_ma" \
        "ac lin 3 1.8e9 2.0e9" "let gain_db = db(v(outp) - v(outn))" \
        "meas ac gain_1g9_db find gain_db at=1.9e9" ".endc" ".end"
    return [join $lines \n]\n
}

# Gain and current of a finished run. A log with an error, or without
# both figures, fails.
proc ::sizer::perturb::parse_log {text} {
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "ngspice: [string trim $line]"
    }
    if {![regexp -line {^gain_1g9_db\s*=\s*(\S+)} $text -> gain] || ![string is double -strict $gain]} {
        fail "ngspice printed no gain_1g9_db"
    }
    if {![regexp -line {^idd_ma\s*=\s*(\S+)} $text -> current] || ![string is double -strict $current]} {
        fail "ngspice printed no idd_ma"
    }
    return [dict create gain_db $gain idd_ma $current]
}

proc ::sizer::perturb::jobs {requested} {
    set most [::sizer::tables::processors]
    if {![string is entier -strict $requested] || $requested < 1 || $requested > $most} {
        return $most
    }
    return $requested
}

# Runs decks, each {folder text}, at most 'most' at once. Returns a dict of
# folder to {gain_db idd_ma}, and fails when any run fails.
proc ::sizer::perturb::run_decks {decks most} {
    set setup [::sizer::tables::kit_setup ihp-sg13g2]
    set jobs {}
    foreach entry $decks {
        lassign $entry folder text
        lappend jobs [::sizer::tables::ngspice_job $folder $text $setup]
    }
    set failures [::sizer::tables::run_jobs $jobs $most]
    set results {}
    foreach entry $decks {
        set folder [lindex $entry 0]
        if {[dict exists $failures $folder]} continue
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
        if {[catch {parse_log $log} result]} {
            dict set failures $folder "$result, see [file join $folder run.log]"
            continue
        }
        dict set results $folder $result
    }
    if {[dict size $failures] > 0} {
        set lines {}
        dict for {folder message} $failures {
            lappend lines "$folder: $message"
        }
        fail "[dict size $failures] ngspice run(s) failed:\n[join $lines \n]"
    }
    return $results
}

# POINTS
# Sizes file and netlists of every point under a folder, one subfolder a point
proc ::sizer::perturb::prepare {raw design_path points folder} {
    foreach scales $points {
        set point [file join $folder [point_name $scales]]
        set sizes_path [write_sizes $raw $scales [file join $point dcamp.sizes] $design_path]
        file mkdir [file join $point schematic]
        ::sizer::netlist::write dcamp_core $sizes_path [file join $point schematic dcamp_core.spice]
        ::sizer::netlist::write dcamp_bias $sizes_path [file join $point dcamp_bias.spice]
    }
}

# Draws and extracts every point with the layout script and signoff
# extract, one Magic or signoff process a point at a time
proc ::sizer::perturb::extract {points folder most} {
    variable config
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set jobs {}
    foreach scales $points {
        set point [file join $folder [point_name $scales]]
        file delete -force [file join $point dcamp_core.gds] [file join $point extracted]
        set script [file join $point extract.sh]
        set channel [open $script w]
        puts $channel [format {DCAMP_SIZES=%s DCAMP_GDS=%s magic -dnull -noconsole -rcfile %s layout/dcamp_core.tcl < /dev/null > %s 2>&1 || { tail -n 20 %s; exit 1; }} \
            [file join $point dcamp.sizes] [file join $point dcamp_core.gds] $magicrc \
            [file join $point magic.log] [file join $point magic.log]]
        puts $channel [format {signoff extract %s -D folder=%s -j 1 --to %s --out %s dcamp_core} \
            $config $point [file join $point extracted] [file join $point signoff]]
        close $channel
        lappend jobs [list [pwd] "sh $script" [file join $point extract.log]]
    }
    set failures [::sizer::tables::run_jobs $jobs $most]
    if {[dict size $failures] > 0} {
        fail "drawing or extraction failed:\n[join [dict values $failures] \n]"
    }
    foreach scales $points {
        set netlist [file join $folder [point_name $scales] extracted dcamp_core.spice]
        if {![file readable $netlist]} {
            fail "signoff extract wrote no $netlist"
        }
    }
}

# Gain of every point at every corner, as a dict of point name to corner
# to {gain_db idd_ma}
proc ::sizer::perturb::simulate {points folder form fit most} {
    variable corners
    set decks {}
    foreach scales $points {
        set point [file join $folder [point_name $scales]]
        set bias [file join $point dcamp_bias.spice]
        if {$form eq "schematic"} {
            set core [file join $point schematic dcamp_core.spice]
            set wiring [wiring_lines $fit $scales]
        } else {
            set core [file join $point extracted dcamp_core.spice]
            set wiring {}
        }
        foreach corner $corners {
            lappend decks [list [file join $point $corner] [deck $corner $core $bias $wiring]]
        }
    }
    set results [run_decks $decks $most]
    set gains {}
    foreach scales $points {
        foreach corner $corners {
            set run [file join $folder [point_name $scales] $corner]
            dict set gains [point_name $scales] $corner [dict get $results $run]
        }
    }
    return $gains
}

# TABLE
# Points that beat the design by more than miss_db at a corner, as
# {scales corner margin} entries
proc ::sizer::perturb::misses {rows design gains} {
    variable corners
    variable miss_db
    set result {}
    set seen {}
    foreach row $rows {
        set scales [dict get $row scales]
        if {[dict get $row reason] ne "" || $scales eq $design || [dict exists $seen $scales]} continue
        dict set seen $scales 1
        foreach corner $corners {
            set margin [expr {[dict get $gains [point_name $scales] $corner gain_db]
                - [dict get $gains [point_name $design] $corner gain_db]}]
            if {$margin > $miss_db} {
                lappend result [list $scales $corner $margin]
            }
        }
    }
    return $result
}

proc ::sizer::perturb::table {rows design gains density} {
    variable corners
    variable miss_db
    set unit_ma [expr {2 * $::sizer::estimate::unit_width * $density * 1e-3}]
    set design_units [expr [join $design +]]
    set heading [format "%5s %5s  %-10s %6s %8s" dN2 dN3 "N1 N2 N3" units "mA"]
    foreach corner $corners {
        append heading [format "  %9s %7s %6s" "$corner dB" "vs N" model]
    }
    set lines [list $heading]
    foreach row $rows {
        set scales [dict get $row scales]
        set line [format "%+4d%% %+4d%%  %-10s %6d %8.3f" [dict get $row move2] [dict get $row move3] \
            [join $scales " "] [dict get $row units] [expr {[dict get $row units] * $unit_ma}]]
        if {[dict get $row reason] ne ""} {
            append line "  off the budget: [dict get $row reason]"
        } else {
            foreach corner $corners {
                set gain [dict get $gains [point_name $scales] $corner gain_db]
                set reference [dict get $gains [point_name $design] $corner gain_db]
                set model -
                if {[dict exists $gains [point_name $scales] $corner model]} {
                    set model [format %.2f [dict get $gains [point_name $scales] $corner model]]
                }
                append line [format "  %9.2f %+7.2f %6s" $gain [expr {$gain - $reference}] $model]
            }
        }
        lappend lines $line
    }
    set found [misses $rows $design $gains]
    foreach entry $found {
        lassign $entry scales corner margin
        lappend lines [format "MISS: N %s beats the design point N %s by %.2f dB at %s" \
            [join $scales " "] [join $design " "] $margin $corner]
    }
    if {![llength $found]} {
        lappend lines [format "No point beats the design point by more than %.1f dB." $miss_db]
    }
    set moved {}
    foreach row $rows {
        if {[dict get $row reason] eq "" && [dict get $row units] != $design_units} {
            lappend moved [join [dict get $row scales] " "]
        }
    }
    if {[llength $moved]} {
        lappend lines "N1 rounded down to an even scale, one unit ([format %.3f $unit_ma] mA) below the budget, at N [join [lsort -unique $moved] {; }]"
    } else {
        lappend lines "Every point draws the design's [format %.3f [expr {$design_units * $unit_ma}]] mA, as N1 needs no rounding."
    }
    return [join $lines \n]
}

# FLOWS
proc ::sizer::perturb::distinct {rows design} {
    set points [list $design]
    foreach row $rows {
        if {[dict get $row reason] eq "" && [dict get $row scales] ni $points} {
            lappend points [dict get $row scales]
        }
    }
    return $points
}

# The grid on the schematic with the fitted wiring (form schematic), or
# drawn and extracted (form extracted). Returns the report, and fails when a
# run fails.
proc ::sizer::perturb::perturb {tables fit_path design_path out form most} {
    if {$form ni {schematic extracted}} {
        fail "form '$form' is unknown (schematic, extracted)"
    }
    set fit [::sizer::wiring::read_fit $fit_path]
    set raw [raw_sizes $design_path]
    set sizes [::sizer::sizes::load $design_path]
    set design [scales_of $sizes]
    set rows [grid $sizes]
    set points [distinct $rows $design]
    set folder [file join $out $form]

    set started [clock milliseconds]
    prepare $raw $design_path $points $folder
    if {$form eq "extracted"} {
        extract $points $folder $most
    }
    set gains [simulate $points $folder $form $fit $most]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Gain model with the fitted wiring at the same points
    foreach scales $points {
        set name [point_name $scales]
        set point [::sizer::sizes::load [file join $folder $name dcamp.sizes]]
        set wiring [::sizer::model::wiring_at $fit $scales]
        foreach corner $::sizer::perturb::corners {
            dict set gains $name $corner model \
                [dict get [::sizer::model::evaluate $tables $point $corner -wiring $wiring] gain_db]
        }
    }

    set lines [list [format "Perturbation of %s (N %s) at its budget, %s, core_ac at %s" \
        $design_path [join $design " "] $form [join $::sizer::perturb::corners { and }]]]
    if {$form eq "schematic"} {
        lappend lines "Wiring from $fit_path added at every node: ground and other-node parts to ground, the twin part between the twins."
    } else {
        lappend lines "Each point drawn by layout/dcamp_core.tcl and extracted by signoff extract, with no wiring added."
    }
    lappend lines [table $rows $design $gains [dict get $sizes density_ua_um]]
    lappend lines [format "%d points, %d ngspice runs at most %d at once, %.1f s" [llength $points] \
        [expr {[llength $points] * [llength $::sizer::perturb::corners]}] $most $seconds]
    return [join $lines \n]
}

# Brute-force ngspice sweep of the benchmark grid on the schematic at tt,
# against the gain model on the same grid without wiring
proc ::sizer::perturb::benchmark {tables design_path out most} {
    variable same_best_db
    set raw [raw_sizes $design_path]
    set sizes [::sizer::sizes::load $design_path]
    set points [bench_grid $sizes]
    set folder [file join $out benchmark]
    set started [clock microseconds]
    prepare $raw $design_path $points $folder
    set prepare_seconds [expr {([clock microseconds] - $started) / 1e6}]

    # The first evaluation also reads the tables
    set started [clock microseconds]
    set model {}
    foreach scales $points {
        set point [::sizer::sizes::load [file join $folder [point_name $scales] dcamp.sizes]]
        dict set model [point_name $scales] [dict get [::sizer::model::evaluate $tables $point tt] gain_db]
        if {![info exists reading_seconds]} {
            set reading_seconds [expr {([clock microseconds] - $started) / 1e6}]
        }
    }
    set model_seconds [expr {([clock microseconds] - $started) / 1e6}]

    set started [expr {[clock microseconds] - round($prepare_seconds * 1e6)}]
    set decks {}
    foreach scales $points {
        set point [file join $folder [point_name $scales]]
        lappend decks [list [file join $point tt] [deck tt [file join $point schematic dcamp_core.spice] \
            [file join $point dcamp_bias.spice]]]
    }
    set results [run_decks $decks $most]
    set sweep_seconds [expr {([clock microseconds] - $started) / 1e6}]
    set sweep {}
    foreach scales $points {
        dict set sweep [point_name $scales] [dict get $results [file join $folder [point_name $scales] tt] gain_db]
    }

    set model_best [best $model]
    set sweep_best [best $sweep]
    set lines [list [format "Benchmark at the budget of %s (%d units), schematic at tt, no wiring" \
        $design_path [expr [join [scales_of $sizes] +]]] [format "%-10s %9s %9s" "N1 N2 N3" model ngspice]]
    foreach scales $points {
        set name [point_name $scales]
        lappend lines [format "%-10s %9.2f %9.2f" [join $scales " "] [dict get $model $name] [dict get $sweep $name]]
    }
    set shortfall [expr {[dict get $sweep $sweep_best] - [dict get $sweep $model_best]}]
    lappend lines \
        [format "model:   %d evaluations, 0 ngspice runs, %.3f s (%.3f s of it the first, which reads the tables), best N %s (%.2f dB)" \
            [llength $points] $model_seconds $reading_seconds [string map {_ " "} $model_best] [dict get $model $model_best]] \
        [format "ngspice: %d runs at most %d at once, %.3f s with the netlists, best N %s (%.2f dB)" [llength $points] $most \
            $sweep_seconds [string map {_ " "} $sweep_best] [dict get $sweep $sweep_best]] \
        [format "wall time ratio, sweep to model: %.1f (a point takes %.1f ms of the sweep and %.1f ms of the model once the tables are read)" \
            [expr {$sweep_seconds / max($model_seconds, 1e-6)}] [expr {1e3 * $sweep_seconds / [llength $points]}] \
            [expr {1e3 * ($model_seconds - $reading_seconds) / max(1, [llength $points] - 1)}]]
    if {$model_best eq $sweep_best} {
        lappend lines "Both find the same best point."
    } elseif {$shortfall <= $same_best_db} {
        lappend lines [format "The model's best point is %.2f dB below the sweep's in ngspice, within %.1f dB." \
            $shortfall $same_best_db]
    } else {
        lappend lines [format "The model's best point is %.2f dB below the sweep's in ngspice, more than %.1f dB." \
            $shortfall $same_best_db]
    }
    return [join $lines \n]
}

proc ::sizer::perturb::best {gains} {
    set result ""
    dict for {name gain} $gains {
        if {$result eq "" || $gain > [dict get $gains $result]} {
            set result $name
        }
    }
    return $result
}

# COMMAND LINE
proc ::sizer::perturb::command {name words} {
    set options [dict create -jobs 0 -extracted 0]
    while {[string match -* [lindex $words 0]]} {
        set words [lassign $words key]
        switch -- $key {
            -jobs {set words [lassign $words value]; dict set options -jobs $value}
            -extracted {dict set options -extracted 1}
            default {fail "unknown option '$key'"}
        }
    }
    set most [jobs [dict get $options -jobs]]
    if {$name eq "bench-optimiser"} {
        if {[llength $words] < 1 || [llength $words] > 2} {
            fail "usage: bench-optimiser ?-jobs N? TABLES ?SIZES?"
        }
        lassign $words tables design_path
        if {$design_path eq ""} {
            set design_path design/dcamp.sizes
        }
        puts [benchmark $tables $design_path build/perturb $most]
        return 0
    }
    if {[llength $words] < 2 || [llength $words] > 3} {
        fail "usage: perturb ?-extracted? ?-jobs N? TABLES WIRING_FIT ?SIZES?"
    }
    lassign $words tables fit_path design_path
    if {$design_path eq ""} {
        set design_path design/dcamp.sizes
    }
    set form [expr {[dict get $options -extracted] ? "extracted" : "schematic"}]
    puts [perturb $tables $fit_path $design_path build/perturb $form $most]
    return 0
}
