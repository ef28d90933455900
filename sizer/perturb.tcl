namespace eval ::sizer::perturb {
    variable moves {-30 -15 0 15 30}
    variable corners {tt ss_hot}
    variable miss_db 0.5
    variable current_limit 0.005        ;# of the design point's simulated current
    variable same_best_db 0.2
    variable bench_least 2
    variable bench_largest 16

    # Bench corners: cornerMOSlv and cornerCAP sections, temperature, supply
    variable settings {
        tt      {process tt cap cap_typ temp 27 vdd 1.2}
        ss_hot  {process ss cap cap_wcs temp 85 vdd 1.08}
    }

    variable bench benches/core_ac.sp
    variable calibration_corner tt
    variable config signoff/perturb.toml
}

proc ::sizer::perturb::fail {message} {
    return -code error -errorcode {SIZER PERTURB} $message
}

# GRID
# A drawn stage with a MIM neutraliser keeps at least 4 units, so that its
# MIM is no smaller than a 2 um plate, and every other stage at least 2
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

# Drawn grid of perturb-extracted: every pair of moves of N2 and N3 rounded
# to even scales, with N1 taking the rest of the design's units. A row is a
# dict of the moves, the scales, the units, and the reason where N1 falls
# below its least scale.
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

# Exact grid of the simulation form: N2 and N3 moved without rounding and
# N1 exactly the rest of the design's units. A point is off the budget only
# where a half of N1 would be left without a finger.
proc ::sizer::perturb::exact_grid {sizes} {
    variable moves
    lassign [scales_of $sizes] n1 n2 n3
    set total [expr {$n1 + $n2 + $n3}]
    set fingers [dict get $sizes unit input fingers]
    set rows {}
    foreach move2 $moves {
        foreach move3 $moves {
            set new2 [expr {$n2 * (100 + $move2) / 100.0}]
            set new3 [expr {$n3 * (100 + $move3) / 100.0}]
            set new1 [expr {$total - $new2 - $new3}]
            set row [dict create move2 $move2 move3 $move3 scales [list $new1 $new2 $new3] \
                units $total reason ""]
            if {[half_fingers $fingers $new1] < 1} {
                dict set row reason "N1 [scale_text $new1] leaves a half without a finger"
            }
            lappend rows $row
        }
    }
    return $rows
}

# Benchmark grid of every even N2 and N3 from bench_least to bench_largest,
# with N1 the rest of the design's units. Returns the points and the count
# of those dropped because N1 fell below bench_least.
proc ::sizer::perturb::bench_grid {sizes} {
    variable bench_least
    variable bench_largest
    set total [expr [join [scales_of $sizes] +]]
    set points {}
    set dropped 0
    for {set n2 $bench_least} {$n2 <= $bench_largest} {incr n2 2} {
        for {set n3 $bench_least} {$n3 <= $bench_largest} {incr n3 2} {
            set n1 [expr {$total - $n2 - $n3}]
            if {$n1 < $bench_least} {
                incr dropped
                continue
            }
            lappend points [list $n1 $n2 $n3]
        }
    }
    return [list $points $dropped]
}

# SIMULATION FORM
proc ::sizer::perturb::scale_text {scale} {
    set text [format %.3f $scale]
    return [string trimright [string trimright $text 0] .]
}

proc ::sizer::perturb::point_name {scales} {
    return [join [lmap scale $scales {scale_text $scale}] _]
}

proc ::sizer::perturb::half_fingers {unit_fingers scale} {
    return [expr {int(round($scale * $unit_fingers / 2.0))}]
}

# Side of the square cap_cmim plate of a capacitance, neither on the 10 nm
# grid nor held to the least drawn plate, so that a small or fractional
# scale keeps its exact MIM
proc ::sizer::perturb::exact_mim_side {capacitance} {
    set area $::sizer::sizes::mim_area_ff
    set edge $::sizer::sizes::mim_edge_ff
    if {$capacitance <= 0} {
        fail "a MIM of $capacitance fF has no plate"
    }
    return [expr {(-4 * $edge + sqrt(16 * $edge ** 2 + 4 * $area * $capacitance)) / (2 * $area)}]
}

# One side's halves of a role at a scale: each in the unit's fingers times
# the scale over two, rounded, and half the scaled width times the factor
proc ::sizer::perturb::half_shape {entry scale what {factor 1.0}} {
    set fingers [half_fingers [dict get $entry fingers] $scale]
    set width [expr {$scale * [dict get $entry w] / 2.0 * $factor}]
    if {$fingers < 1} {
        fail "$what at scale [scale_text $scale] leaves a half without a finger"
    }
    if {$width / $fingers < $::sizer::sizes::min_finger - 1e-9} {
        fail [format "%s at scale %s has fingers of %.3f um, below the kit's %.2f um" \
            $what [scale_text $scale] [expr {$width / $fingers}] $::sizer::sizes::min_finger]
    }
    return [list $width $fingers]
}

proc ::sizer::perturb::factor_of {factors scale} {
    set key [scale_text $scale]
    if {![dict exists $factors $key]} {
        fail "no width factor for scale $key"
    }
    return [dict get $factors $key]
}

# factors holds each scale's width factor, keyed by its scale_text. The
# input and load halves take it, the NMOS neutraliser and the MIM do not.
proc ::sizer::perturb::form_lines {sizes scales factors} {
    set unit [dict get $sizes unit]
    set lines [list ".subckt dcamp_core [join $::sizer::netlist::ports]"]
    set index 0
    foreach stage [dict get $sizes stages] scale $scales {
        incr index
        lassign [::sizer::netlist::stage_nodes $index] inputs outputs
        set neutral [dict get $stage neutral]
        set factor [factor_of $factors $scale]
        lappend lines [format "* STAGE %d, N %s, width factor %.5f" $index [scale_text $scale] $factor]
        set roles {input MN load MP}
        if {$neutral eq "nmos"} {
            lappend roles neutral MC
        }
        foreach side {p n} output $outputs gate [lreverse $inputs] opposite $inputs {
            set suffix [string toupper $side]
            foreach {role prefix} $roles {
                set entry [dict get $unit $role]
                set widening [expr {$role eq "neutral" ? 1.0 : $factor}]
                lassign [half_shape $entry $scale "stage $index $role" $widening] width fingers
                switch -- $role {
                    input {set pins [list $output $gate vss vss]}
                    load {set pins [list $output pg$index$side vdd vdd]}
                    neutral {set pins [list $output $opposite $output vss]}
                }
                foreach half {A B} {
                    lappend lines [::sizer::netlist::instance X$prefix$index${suffix}_$half {*}$pins \
                        [dict get $entry device] $width [dict get $entry l] $fingers]
                }
            }

            # The top plate is on the output, the bottom plate on the input
            if {$neutral eq "mim"} {
                set side_um [exact_mim_side [expr {$scale * [dict get $unit mim cap_ff]}]]
                lappend lines [format "%-9s %s %s cap_cmim w=%.4fu l=%.4fu" XMC$index$suffix \
                    $output $opposite $side_um $side_um]
            }
        }
    }
    lappend lines ".ends dcamp_core"
    return $lines
}

proc ::sizer::perturb::write_form {sizes scales factors source path} {
    set lines [list \
        "* dcamp_core: the three gain stages of dcamp at N [join [lmap scale $scales {scale_text $scale}] {, }],\
            in the perturbation's simulation form, for benches only" \
        "* Generated by sizer (tclsh sizer/sizer.tcl perturb) from $source. Do not edit." \
        "" {*}[form_lines $sizes $scales $factors]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# The sizes dict of a point as the gain model reads it: the design's own
# with the stages' devices at the point's scales and each MIM at its exact
# plate
proc ::sizer::perturb::point_sizes {sizes scales} {
    set unit [dict get $sizes unit]
    set stages {}
    foreach stage [dict get $sizes stages] scale $scales {
        set neutral [dict get $stage neutral]
        set roles {input load}
        if {$neutral eq "nmos"} {
            lappend roles neutral
        }
        set devices {}
        foreach role $roles {
            dict set devices $role [::sizer::sizes::scaled [dict get $unit $role] $scale]
        }
        if {$neutral eq "mim"} {
            set capacitance [expr {$scale * [dict get $unit mim cap_ff]}]
            set side [exact_mim_side $capacitance]
            dict set devices mim [dict create device cap_cmim w $side l $side cap_ff $capacitance]
        }
        lappend stages [dict create scale $scale neutral $neutral devices $devices]
    }
    dict set sizes stages $stages
    return $sizes
}

# WIDTH FACTOR
# A half of round(N) fingers has fingers wider or narrower than the unit's,
# and at a fixed vcm the current density follows the finger width. Each
# half is widened by the unit's density over the density at its finger
# width, so that it carries the current of its unit width.
proc ::sizer::perturb::finger_width {entry scale} {
    set fingers [half_fingers [dict get $entry fingers] $scale]
    if {$fingers < 1} {
        fail "scale [scale_text $scale] leaves a half without a finger"
    }
    return [expr {$scale * [dict get $entry w] / 2.0 / $fingers}]
}

proc ::sizer::perturb::positive {value} {
    return [expr {[string is double -strict $value] && $value > 0 && $value < 1e30}]
}

# One operating point at the calibration corner. The bias cell's replica
# sets vcm from the design density, and a unity VCVS copies vcm onto the
# gate and drain of every device, so that they draw nothing from the
# replica's feed. There is one device a finger width rather than a .dc
# sweep, because the width is a parameter of the kit's subcircuit, which
# .dc cannot step. Each device has one finger, because the model gives
# the same density at a finger width for any finger count.
proc ::sizer::perturb::density_deck {sizes bias widths} {
    variable settings
    variable calibration_corner
    set entry [dict get $sizes unit input]
    dict with settings $calibration_corner {
        set lines [list "* Current density of [dict get $entry device] against finger width at vcm, $calibration_corner" \
            ".lib cornerMOSlv.lib mos_$process" ".temp $temp" ".param vdd=$vdd" \
            ".include \"[file normalize $bias]\""]
    }
    lappend lines "" "vref vref 0 {vdd}" "xbias vcm vref 0 dcamp_bias" "egate gate 0 vcm 0 1"
    set index 0
    foreach width $widths {
        incr index
        lappend lines [format "vsense%d gate drain%d 0" $index $index] \
            [format "XMW%d drain%d gate 0 0 %s w=%su l=%su ng=1" $index $index [dict get $entry device] \
                $width [dict get $entry l]]
    }
    lappend lines "" ".control" "set num_threads=1" "set numdgt=10" "optran 1 1 1 0 10u 0" "op" \
        "let vcm_v = v(vcm)" "print vcm_v"
    set index 0
    foreach width $widths {
        incr index
        lappend lines "let density_$index = i(vsense$index) / ${width}e-6" "print density_$index"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# vcm and the density of every device of a finished run, in uA/um. A log
# with an error, or with a figure missing or garbled, fails.
proc ::sizer::perturb::parse_density_log {text count} {
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        fail "ngspice: [string trim $line]"
    }
    if {![regexp -line {^vcm_v\s*=\s*(\S+)} $text -> vcm] || ![positive $vcm]} {
        fail "the width calibration printed no vcm_v"
    }
    set densities {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![regexp -line "^density_$index\\s*=\\s*(\\S+)" $text -> density] || ![positive $density]} {
            fail "the width calibration printed no density_$index"
        }
        lappend densities $density
    }
    return [dict create vcm $vcm densities $densities]
}

proc ::sizer::perturb::read_density_log {path count} {
    if {![file readable $path]} {
        fail "the width calibration left no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {parse_density_log $text $count} result]} {
        fail "$result, see $path"
    }
    return $result
}

# vcm and a dict of finger width to density from one run in folder
proc ::sizer::perturb::densities {sizes bias widths folder} {
    set setup [::sizer::tables::kit_setup ihp-sg13g2]
    set job [::sizer::tables::ngspice_job $folder [density_deck $sizes $bias $widths] $setup]
    set failures [::sizer::tables::run_jobs [list $job] 1]
    if {[dict size $failures]} {
        fail "the width calibration failed: [dict get $failures $folder]"
    }
    set result [read_density_log [file join $folder run.log] [llength $widths]]
    set table {}
    foreach width $widths density [dict get $result densities] {
        dict set table $width $density
    }
    return [dict create vcm [dict get $result vcm] densities $table]
}

# Width factor of every scale, keyed by its scale_text, with the figures
# it came from. Finger widths are kept to 1 pm, so a finger of the unit's
# width is the unit's own device and its factor is exactly 1.
# The first factors move the fingers by up to some percent, which moves
# their density by as much as the 0.5 % current check allows, so the
# factor is read again at the moved fingers. The second pass is left out
# when no finger moved.
proc ::sizer::perturb::calibrate {sizes bias scales folder} {
    variable calibration_corner
    set entry [dict get $sizes unit input]
    set unit_width [format %.6f [expr {double([dict get $entry w]) / [dict get $entry fingers]}]]
    file delete -force $folder

    # First pass at the scales' own fingers
    set widths [list $unit_width]
    set width_of {}
    foreach scale $scales {
        set width [format %.6f [finger_width $entry $scale]]
        dict set width_of [scale_text $scale] $width
        if {$width ni $widths} {
            lappend widths $width
        }
    }
    set first [densities $sizes $bias $widths [file join $folder first]]
    set first_density [dict get $first densities]
    set unit_first [dict get $first_density $unit_width]

    # Second pass at the widened fingers
    set widened {}
    set moved [list $unit_width]
    foreach width $widths {
        set wider [format %.6f [expr {$width * $unit_first / [dict get $first_density $width]}]]
        dict set widened $width $wider
        if {$wider ni $moved} {
            lappend moved $wider
        }
    }
    set passes 1
    set second $first
    if {[llength $moved] > 1} {
        set second [densities $sizes $bias $moved [file join $folder second]]
        set passes 2
    }
    set second_density [dict get $second densities]
    set unit_density [dict get $second_density $unit_width]

    set records {}
    dict for {key width} $width_of {
        set wider [dict get $widened $width]
        dict set records $key [dict create fingers [half_fingers [dict get $entry fingers] $key] \
            finger_w $width density [dict get $first_density $width] \
            widened_w $wider widened_density [dict get $second_density $wider] \
            factor [expr {$unit_density / [dict get $second_density $wider]}]]
    }
    return [dict create corner $calibration_corner vcm [dict get $second vcm] unit_w $unit_width \
        unit_density $unit_density passes $passes scales $records]
}

proc ::sizer::perturb::factors_of {calibration} {
    return [dict map {key record} [dict get $calibration scales] {dict get $record factor}]
}

# The factors as the command prints them, smallest scale first
proc ::sizer::perturb::factor_lines {calibration} {
    set lines [list [format "Width factors at %s: the replica sets vcm to %.4f V, where fingers of %s um carry %.3f uA/um." \
            [dict get $calibration corner] [dict get $calibration vcm] [scale_text [dict get $calibration unit_w]] \
            [dict get $calibration unit_density]] \
        [format "%7s %8s %9s %8s %9s %8s %8s" N fingers "finger um" uA/um "widened" uA/um factor]]
    foreach key [lsort -real [dict keys [dict get $calibration scales]]] {
        dict with calibration scales $key {
            lappend lines [format "%7s %8d %9.4f %8.3f %9.4f %8.3f %8.5f" \
                $key $fingers $finger_w $density $widened_w $widened_density $factor]
        }
    }
    return $lines
}

# SIZES OF A DRAWN POINT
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
    set lines [list "* WIRING" "* Fitted wiring of every node at N [join [lmap scale $scales {scale_text $scale}] {, }] (fF)"]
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

# The control block keeps core_ac's two guards: no transient op, and no
# figure from an operating point whose servo left the outputs off vcm.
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
    set offsets [lmap net {n1p n1n n2p n2n outp outn} {format "abs(v(%s) - v(vcm))" $net}]
    lappend lines {*}[bench_circuit] {*}$wiring
    lappend lines ".control" "set num_threads=1" "optran 1 1 1 0 10u 0" "op" \
        "let servo_off_mv = 1000 * ([join $offsets { + }])" \
        "let servo_held = 0" "let servo_held = servo_off_mv le 10" \
        "if servo_held eq 0" \
        "  echo \"servo: the outputs are more than 10 mV off vcm in all, so the operating point is false\"" \
        "  quit 1" "end" \
        "let idd_ma = -i(vdd) * 1000" "print idd_ma" \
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

proc ::sizer::perturb::read_log {path} {
    if {![file readable $path]} {
        fail "ngspice left no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_log $text]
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
    return [collect [lmap entry $decks {lindex $entry 0}] $failures]
}

proc ::sizer::perturb::collect {folders failures} {
    set results {}
    foreach folder $folders {
        if {[dict exists $failures $folder]} continue
        set log [file join $folder run.log]
        if {[catch {read_log $log} result]} {
            dict set failures $folder "$result, see $log"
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
# The bias cell and the width factors once for every point, then each
# point's core in the simulation form, one subfolder a point. Returns the
# calibration.
proc ::sizer::perturb::prepare_form {sizes design_path points folder} {
    file mkdir $folder
    set bias [::sizer::netlist::write dcamp_bias $design_path [file join $folder dcamp_bias.spice]]
    set calibration [calibrate $sizes $bias [concat {*}$points] [file join $folder calibration]]
    set factors [factors_of $calibration]
    foreach scales $points {
        write_form $sizes $scales $factors $design_path [file join $folder [point_name $scales] form dcamp_core.spice]
    }
    return $calibration
}

# Sizes file and drawn netlist of every point, for the layout script and
# signoff extract
proc ::sizer::perturb::prepare_drawn {raw design_path points folder} {
    file mkdir $folder
    ::sizer::netlist::write dcamp_bias $design_path [file join $folder dcamp_bias.spice]
    foreach scales $points {
        set point [file join $folder [point_name $scales]]
        set sizes_path [write_sizes $raw $scales [file join $point dcamp.sizes] $design_path]
        file mkdir [file join $point schematic]
        ::sizer::netlist::write dcamp_core $sizes_path [file join $point schematic dcamp_core.spice]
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

# Gain and current of every point at every corner, as a dict of point name
# to corner to {gain_db idd_ma}. netlist is the core's path inside a
# point's folder, and the fit's wiring is added where fit is not empty.
proc ::sizer::perturb::simulate {points folder netlist fit most} {
    variable corners
    set bias [file join $folder dcamp_bias.spice]
    set decks {}
    foreach scales $points {
        set point [file join $folder [point_name $scales]]
        set wiring {}
        if {$fit ne ""} {
            set wiring [wiring_lines $fit $scales]
        }
        foreach corner $corners {
            lappend decks [list [file join $point $corner] [deck $corner [file join $point $netlist] $bias $wiring]]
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

# CHECKS
# Points that beat the design by more than miss_db at a corner, as
# {scales corner margin} entries
proc ::sizer::perturb::misses {rows design gains} {
    variable corners
    variable miss_db
    set result {}
    set seen {}
    set reference [point_name $design]
    foreach row $rows {
        set name [point_name [dict get $row scales]]
        if {[dict get $row reason] ne "" || $name eq $reference || [dict exists $seen $name]} continue
        dict set seen $name 1
        foreach corner $corners {
            set margin [expr {[dict get $gains $name $corner gain_db] - [dict get $gains $reference $corner gain_db]}]
            if {$margin > $miss_db} {
                lappend result [list [dict get $row scales] $corner $margin]
            }
        }
    }
    return $result
}

# Points at the design's units whose simulated current is more than
# current_limit off the design point's at a corner, one message each
proc ::sizer::perturb::current_failures {rows design gains} {
    variable corners
    variable current_limit
    set reference [point_name $design]
    set design_units [expr [join $design +]]
    set result {}
    foreach row $rows {
        set name [point_name [dict get $row scales]]
        if {[dict get $row reason] ne "" || $name eq $reference} continue
        if {abs([dict get $row units] - $design_units) > 1e-6} continue
        foreach corner $corners {
            set current [dict get $gains $name $corner idd_ma]
            set wanted [dict get $gains $reference $corner idd_ma]
            set offset [expr {$current / $wanted - 1}]
            if {abs($offset) > $current_limit} {
                lappend result [format "N %s draws %.4f mA at %s, %+.2f %% off the design point's %.4f mA (limit %.1f %%)" \
                    [join [lmap scale [dict get $row scales] {scale_text $scale}] " "] $current $corner \
                    [expr {100 * $offset}] $wanted [expr {100 * $current_limit}]]
            }
        }
    }
    return $result
}

# TABLE
proc ::sizer::perturb::table {rows design gains density} {
    variable corners
    variable miss_db
    set unit_ma [expr {2 * $::sizer::estimate::unit_width * $density * 1e-3}]
    set design_units [expr [join $design +]]
    set reference [point_name $design]
    set heading [format "%5s %5s  %-17s %7s" dN2 dN3 "N1 N2 N3" units]
    foreach corner $corners {
        append heading [format "  %-6s %7s %7s %6s %6s" $corner mA dB "vs N" model]
    }
    set lines [list $heading]
    foreach row $rows {
        set scales [dict get $row scales]
        set name [point_name $scales]
        set line [format "%+4d%% %+4d%%  %-17s %7s" [dict get $row move2] [dict get $row move3] \
            [join [lmap scale $scales {scale_text $scale}] " "] [scale_text [dict get $row units]]]
        if {[dict get $row reason] ne ""} {
            append line "  off the budget: [dict get $row reason]"
        } else {
            foreach corner $corners {
                set result [dict get $gains $name $corner]
                set current -
                if {[dict exists $result idd_ma]} {
                    set current [format %.4f [dict get $result idd_ma]]
                }
                set model -
                if {[dict exists $result model]} {
                    set model [format %.2f [dict get $result model]]
                }
                set gain [dict get $result gain_db]
                set margin [expr {$gain - [dict get $gains $reference $corner gain_db]}]
                append line [format "  %-6s %7s %7.2f %+6.2f %6s" "" $current $gain $margin $model]
            }
        }
        lappend lines $line
    }
    set found [misses $rows $design $gains]
    foreach entry $found {
        lassign $entry scales corner margin
        lappend lines [format "MISS: N %s beats the design point N %s by %.2f dB at %s" \
            [join [lmap scale $scales {scale_text $scale}] " "] [join [lmap scale $design {scale_text $scale}] " "] \
            $margin $corner]
    }
    if {![llength $found]} {
        lappend lines [format "No point beats the design point by more than %.1f dB." $miss_db]
    }
    set moved {}
    foreach row $rows {
        if {[dict get $row reason] eq "" && abs([dict get $row units] - $design_units) > 1e-6} {
            lappend moved [join [dict get $row scales] " "]
        }
    }
    if {[llength $moved]} {
        lappend lines "N1 rounded down to an even scale, one unit ([format %.3f $unit_ma] mA) below the budget, at N [join [lsort -unique $moved] {; }]"
    }
    return [join $lines \n]
}

# FLOWS
proc ::sizer::perturb::distinct {rows design} {
    set points [list $design]
    set names [list [point_name $design]]
    foreach row $rows {
        set name [point_name [dict get $row scales]]
        if {[dict get $row reason] eq "" && $name ni $names} {
            lappend points [dict get $row scales]
            lappend names $name
        }
    }
    return $points
}

# The exact grid in the simulation form with the fitted wiring (form
# schematic), or the drawn grid drawn and extracted (form extracted).
# Returns a dict of the report and the current failures, and fails when a
# run fails.
proc ::sizer::perturb::perturb {tables fit_path design_path out form most} {
    variable corners
    variable current_limit
    if {$form ni {schematic extracted}} {
        fail "form '$form' is unknown (schematic, extracted)"
    }
    set fit [::sizer::wiring::read_fit $fit_path]
    set sizes [::sizer::sizes::load $design_path]
    set design [scales_of $sizes]
    set folder [file join $out $form]
    file delete -force $folder

    set started [clock milliseconds]
    if {$form eq "schematic"} {
        set rows [exact_grid $sizes]
        set points [distinct $rows $design]
        set calibration [prepare_form $sizes $design_path $points $folder]
        set gains [simulate $points $folder [file join form dcamp_core.spice] $fit $most]
    } else {
        set rows [grid $sizes]
        set points [distinct $rows $design]
        prepare_drawn [raw_sizes $design_path] $design_path $points $folder
        extract $points $folder $most
        set gains [simulate $points $folder [file join extracted dcamp_core.spice] {} $most]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Gain model with the fitted wiring at the same points, a drawn point
    # with its MIM on the drawn plate
    foreach scales $points {
        set name [point_name $scales]
        if {$form eq "schematic"} {
            set point [point_sizes $sizes $scales]
        } else {
            set point [::sizer::sizes::load [file join $folder $name dcamp.sizes]]
        }
        set wiring [::sizer::model::wiring_at $fit $scales]
        foreach corner $corners {
            dict set gains $name $corner model \
                [dict get [::sizer::model::evaluate $tables $point $corner -wiring $wiring] gain_db]
        }
    }

    set design_text [join [lmap scale $design {scale_text $scale}] " "]
    if {$form eq "schematic"} {
        set lines [list [format "Perturbation of %s (N %s) at its budget, exact scales in the simulation form, core_ac at %s" \
            $design_path $design_text [join $corners { and }]] \
            [format "Each half a side is round(N) fingers, %s N um wide times the width factor of its scale, input and load alike,\
                and each MIM is N units of cap_ff." [scale_text [expr {[dict get $sizes unit input w] / 2.0}]]] \
            "Wiring from $fit_path added at every node: ground and other-node parts to ground, the twin part between the twins." \
            {*}[factor_lines $calibration]]
    } else {
        set lines [list [format "Perturbation of %s (N %s) at its budget, even scales only, drawn and extracted, core_ac at %s" \
            $design_path $design_text [join $corners { and }]] \
            "The layout draws whole even scales only, so every move is rounded to one and the points collapse onto few." \
            "Each point drawn by layout/dcamp_core.tcl and extracted by signoff extract, with no wiring added."]
    }
    lappend lines [table $rows $design $gains [dict get $sizes density_ua_um]]
    set failures [current_failures $rows $design $gains]
    if {![llength $failures]} {
        lappend lines [format "Every point draws within %.1f %% of the design point's current at every corner." \
            [expr {100 * $current_limit}]]
    }
    set runs [format "%d ngspice runs at most %d at once" [expr {[llength $points] * [llength $corners]}] $most]
    if {$form eq "schematic"} {
        append runs [format " after %d for the width factors" [dict get $calibration passes]]
    }
    lappend lines [format "%d points, %s, %.1f s" [llength $points] $runs $seconds]
    return [dict create report [join $lines \n] failures $failures]
}

# Point of the best gain at its worst corner, and that gain
proc ::sizer::perturb::best {gains} {
    set result ""
    set result_gain ""
    dict for {name corners} $gains {
        set worst [tcl::mathfunc::min {*}[dict values $corners]]
        if {$result eq "" || $worst > $result_gain} {
            set result $name
            set result_gain $worst
        }
    }
    return [list $result $result_gain]
}

proc ::sizer::perturb::worst {gains name} {
    return [tcl::mathfunc::min {*}[dict values [dict get $gains $name]]]
}

# Brute-force ngspice sweep of the benchmark grid in the simulation form,
# against the gain model on the same grid, both without wiring
proc ::sizer::perturb::benchmark {tables design_path out most} {
    variable corners
    variable same_best_db
    variable bench_least
    variable bench_largest
    set sizes [::sizer::sizes::load $design_path]
    lassign [bench_grid $sizes] points dropped
    if {![llength $points]} {
        fail "no even N2 and N3 from $bench_least to $bench_largest leave N1 at least $bench_least"
    }
    set folder [file join $out benchmark]
    file delete -force $folder

    # The first evaluation at a corner also reads its tables
    set started [clock microseconds]
    set reading_seconds 0.0
    set model {}
    foreach corner $corners {
        set first 1
        foreach scales $points {
            set begun [clock microseconds]
            set point [point_sizes $sizes $scales]
            dict set model [point_name $scales] $corner [dict get [::sizer::model::evaluate $tables $point $corner] gain_db]
            if {$first} {
                set reading_seconds [expr {$reading_seconds + ([clock microseconds] - $begun) / 1e6}]
                set first 0
            }
        }
    }
    set model_seconds [expr {([clock microseconds] - $started) / 1e6}]

    set started [clock microseconds]
    set calibration [prepare_form $sizes $design_path $points $folder]
    set results [simulate $points $folder [file join form dcamp_core.spice] {} $most]
    set sweep_seconds [expr {([clock microseconds] - $started) / 1e6}]
    set sweep {}
    dict for {name entry} $results {
        foreach corner $corners {
            dict set sweep $name $corner [dict get $entry $corner gain_db]
        }
    }

    set evaluations [expr {[llength $points] * [llength $corners]}]
    set lines [list [format "Benchmark at the budget of %s (%s units), simulation form at %s, no wiring" \
        $design_path [scale_text [expr [join [scales_of $sizes] +]]] [join $corners { and }]] \
        [format "Every even N2 and N3 from %d to %d with N1 the rest: %d points, %d dropped where N1 is below %d" \
            $bench_least $bench_largest [llength $points] $dropped $bench_least] \
        {*}[factor_lines $calibration]]
    set heading [format "%-10s" "N1 N2 N3"]
    foreach corner $corners {
        append heading [format "  %-6s %7s %7s" $corner model ngspice]
    }
    append heading [format "  %-6s %7s %7s" worst model ngspice]
    lappend lines $heading
    foreach scales $points {
        set name [point_name $scales]
        set line [format "%-10s" [join [lmap scale $scales {scale_text $scale}] " "]]
        foreach corner $corners {
            append line [format "  %-6s %7.2f %7.2f" "" [dict get $model $name $corner] [dict get $sweep $name $corner]]
        }
        append line [format "  %-6s %7.2f %7.2f" "" [worst $model $name] [worst $sweep $name]]
        lappend lines $line
    }

    lassign [best $model] model_best model_gain
    lassign [best $sweep] sweep_best sweep_gain
    set shortfall [expr {$sweep_gain - [worst $sweep $model_best]}]
    lappend lines \
        [format "model:   %d evaluations, 0 ngspice runs, %.3f s (%.3f s of it the first at each corner, which reads the tables)" \
            $evaluations $model_seconds $reading_seconds] \
        [format "ngspice: %d runs at most %d at once, %.3f s with the netlists and %d run(s) for the width factors" \
            $evaluations $most $sweep_seconds [dict get $calibration passes]] \
        [format "wall time ratio, sweep to model: %.1f (a run takes %.1f ms of the sweep, an evaluation %.1f ms of the model once the tables are read)" \
            [expr {$sweep_seconds / max($model_seconds, 1e-6)}] [expr {1e3 * $sweep_seconds / $evaluations}] \
            [expr {1e3 * ($model_seconds - $reading_seconds) / max(1, $evaluations - [llength $corners])}]] \
        [format "best by the worst corner: model N %s (%.2f dB in the model, %.2f dB in ngspice), ngspice N %s (%.2f dB)" \
            [string map {_ " "} $model_best] $model_gain [worst $sweep $model_best] [string map {_ " "} $sweep_best] $sweep_gain]
    if {$model_best eq $sweep_best} {
        lappend lines "Both find the same best point."
    } elseif {$shortfall <= $same_best_db} {
        lappend lines [format "The model's best point is %.2f dB below the sweep's in ngspice, within %.1f dB, so both find the same best point." \
            $shortfall $same_best_db]
    } else {
        lappend lines [format "The model's best point is %.2f dB below the sweep's in ngspice, more than %.1f dB, so they differ." \
            $shortfall $same_best_db]
    }
    return [join $lines \n]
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
    set result [perturb $tables $fit_path $design_path build/perturb $form $most]
    puts [dict get $result report]
    set failures [dict get $result failures]
    if {[llength $failures]} {
        fail "[llength $failures] point(s) off the design point's current:\n[join $failures \n]"
    }
    return 0
}
