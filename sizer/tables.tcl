namespace eval ::sizer::tables {
    variable kits {ihp-sg13g2}
    variable devices {sg13_lv_nmos sg13_lv_pmos}

    # Table corners: cornerMOSlv section and temperature
    variable corners {
        tt_27  {process tt temp 27}
        ss_85  {process ss temp 85}
        ss_125 {process ss temp 125}
        ss_m40 {process ss temp -40}
        ff_m40 {process ff temp -40}
        ff_85  {process ff temp 85}
        sf_27  {process sf temp 27}
        fs_27  {process fs temp 27}
    }

    # SWEEP GRID
    variable lengths {0.13 0.18 0.25 0.35 0.5 1.0}
    variable drains {0.25 0.4 0.55 0.7 0.85}
    variable fingers {1 2 4}
    variable unit_width 5.0

    # Every unit also has a wide twin of four times its width and fingers,
    # so that the share of capacitance that the kit's model gives each
    # instance whatever its width can be told from the share per um
    variable wide_width 20.0
    variable wide_factor 4
    variable gate_start 0.20
    variable gate_step 0.02
    variable gate_points 41
    variable frequency 1.9e9

    variable columns {
        l_um ng abs_vds_V abs_vgs_V abs_vth_V vov_V vdsat_V
        id_uA_per_um gm_uS_per_um gds_uS_per_um
        cgg_fF_per_um cgd_fF_per_um cdg_fF_per_um cdd_fF_per_um
    }
    variable figures {
        abs_vgs_V abs_vth_V vdsat_V id_uA_per_um gm_uS_per_um gds_uS_per_um
        cgg_fF_per_um cgd_fF_per_um cdg_fF_per_um cdd_fF_per_um
    }

    variable neutral_columns {w_um l_um ng v_V cn_fF_per_um cgb_fF_per_um cj_fF_per_um}

    variable cache {}
    variable finished {}
}

proc ::sizer::tables::fail {message} {
    return -code error -errorcode {SIZER TABLES} $message
}

proc ::sizer::tables::polarity {device} {
    switch -- $device {
        sg13_lv_nmos {return 1}
        sg13_lv_pmos {return -1}
    }
    fail "device '$device' has no table (known: [join $::sizer::tables::devices {, }])"
}

# Folder of the kit's ngspice set-up; fails for a kit the tables do not know
proc ::sizer::tables::kit_setup {kit} {
    variable kits
    if {$kit ni $kits} {
        fail "kit '$kit' is not supported (known: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
    if {![file readable [file join $folder .spiceinit]]} {
        fail "kit '$kit' has no ngspice .spiceinit under $folder"
    }
    return $folder
}

proc ::sizer::tables::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "corner '$name' is unknown (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc ::sizer::tables::gate_voltages {} {
    variable gate_start
    variable gate_step
    variable gate_points
    set result {}
    for {set point 0} {$point < $gate_points} {incr point} {
        lappend result [format %.3f [expr {$gate_start + $point * $gate_step}]]
    }
    return $result
}

# One AC run at the table frequency, echoing the gate current and the
# drain current of every instance
proc ::sizer::tables::admittances {kind instances} {
    variable frequency
    set lines [list "ac lin 1 $frequency $frequency"]
    foreach instance $instances {
        lassign $instance number
        lappend lines "let ig = imag(i(vgm$number))"
        lappend lines "let idr = real(i(vdm$number))"
        lappend lines "let idi = imag(i(vdm$number))"
        lappend lines "echo \"$kind \$vgs $number \$&ig \$&idr \$&idi\""
    }
    return $lines
}

# DECK
# Every length, finger count, drain voltage and width is one instance in
# the same deck, fed through its own zero-volt sources so that each terminal
# current can be read. The PMOS keeps source and bulk at 0 V with gate and drain
# negative, which is the same bias as a source on vdd.
proc ::sizer::tables::deck {device corner_name} {
    variable lengths
    variable drains
    variable fingers
    variable unit_width
    variable wide_width
    variable wide_factor
    variable frequency

    set sign [polarity $device]
    set corner [corner $corner_name]
    set lines {}
    lappend lines "* Device table sweep of $device at $corner_name"
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ""
    lappend lines "vg g 0 dc 0 ac 0"
    set index 0
    foreach vds $drains {
        incr index
        lappend lines "vd$index d$index 0 dc [expr {$sign * $vds}] ac 0"
    }

    set instances {}
    set number 0
    foreach length $lengths {
        foreach count $fingers {
            foreach width [list $unit_width $wide_width] \
                    instance_fingers [list $count [expr {$wide_factor * $count}]] {
                set index 0
                foreach vds $drains {
                    incr index
                    incr number
                    lappend lines "vgm$number g g$number 0"
                    lappend lines "vdm$number d$index dr$number 0"
                    lappend lines "x$number dr$number g$number 0 0 $device w=${width}u l=${length}u ng=$instance_fingers"
                    lappend instances [list $number $length $instance_fingers $vds $width]
                }
            }
        }
    }

    # NMOS neutralisers: gate, drain and source at one voltage over the bulk
    set neutrals {}
    if {$device eq "sg13_lv_nmos"} {
        lappend lines "vng ng 0 dc 0 ac 0" "vns ns 0 dc 0 ac 0"
        foreach length $lengths {
            foreach count $fingers {
                foreach width [list $unit_width $wide_width] \
                        instance_fingers [list $count [expr {$wide_factor * $count}]] {
                    incr number
                    lappend lines "vgm$number ng ng$number 0"
                    lappend lines "vsm$number ns ns$number 0"
                    lappend lines "x$number ns$number ng$number ns$number 0 $device w=${width}u l=${length}u ng=$instance_fingers"
                    lappend neutrals [list $number $length $instance_fingers $width]
                }
            }
        }
    }

    set model "n${device}"
    lappend lines "" ".control" "set noaskquit"
    lappend lines "foreach vgs [gate_voltages]"
    lappend lines "alter vg dc = [expr {$sign > 0 ? {$vgs} : {-$vgs}}]"
    lappend lines "op"
    foreach instance $instances {
        lassign $instance number
        lappend lines "let id = i(vdm$number)"
        lappend lines "let vth = @n.x$number.$model\[vth\]"
        lappend lines "let vdsat = @n.x$number.$model\[vdss\]"
        lappend lines "echo \"op \$vgs $number \$&id \$&vth \$&vdsat\""
    }

    # Gate drive: gate current gives Cgg, drain current gm and Cdg
    lappend lines "alter vg ac = 1"
    lappend lines {*}[admittances gate $instances]
    lappend lines "alter vg ac = 0"

    # Drain drive: drain current gives gds and Cdd, gate current Cgd
    set index 0
    foreach vds $drains {
        incr index
        lappend lines "alter vd$index ac = 1"
    }
    lappend lines {*}[admittances drain $instances]
    set index 0
    foreach vds $drains {
        incr index
        lappend lines "alter vd$index ac = 0"
    }

    # Plots are dropped each step to keep the run small
    lappend lines "destroy all" "end"

    if {[llength $neutrals] > 0} {
        lappend lines "foreach bias $drains"
        lappend lines "alter vng dc = \$bias" "alter vns dc = \$bias" "op"
        foreach {source kind} {vng ngate vns nsd} {
            lappend lines "alter $source ac = 1" "ac lin 1 $frequency $frequency"
            foreach neutral $neutrals {
                lassign $neutral number
                lappend lines "let ig = imag(i(vgm$number))" "let isd = imag(i(vsm$number))"
                lappend lines "echo \"$kind \$bias $number \$&ig \$&isd\""
            }
            lappend lines "alter $source ac = 0"
        }
        lappend lines "destroy all" "end"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $instances $neutrals]
}

# LOG
# Fields of a line that the deck echoed with one of the given kinds, every
# one after the kind a number, or nothing for any other line
proc ::sizer::tables::echoed {line kinds count} {
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] ni $kinds} {
        return {}
    }
    if {[llength $fields] != $count} {
        fail "ngspice log line '[string trim $line]' does not have $count fields"
    }
    foreach field [lrange $fields 1 end] {
        if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
            fail "ngspice log line '[string trim $line]' holds '$field', which is not a number"
        }
    }
    return $fields
}

# Turns the echoed lines of one run into table rows. The log must hold no
# error line and exactly one line of each kind for every point.
proc ::sizer::tables::parse_log {text instances device} {
    variable frequency

    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {error} $line]} {
            fail "ngspice log line $number holds an error: [string trim $line]"
        }
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set records {}
    foreach line [split $text \n] {
        set fields [echoed $line {op gate drain} 6]
        if {$fields eq ""} continue
        lassign $fields kind vgs instance
        set key [list [format %.3f $vgs] $instance $kind]
        if {[dict exists $records $key]} {
            fail "ngspice log repeats the $kind line of Vgs $vgs V, instance $instance"
        }
        dict set records $key [lrange $fields 3 end]
    }

    set rows {}
    foreach instance $instances {
        lassign $instance index length count vds width
        set scale [expr {1.0 / $width}]
        foreach vgs [gate_voltages] {
            foreach kind {op gate drain} {
                if {![dict exists $records [list $vgs $index $kind]]} {
                    fail "ngspice log has no $kind line for Vgs $vgs V, instance $index"
                }
            }
            lassign [dict get $records [list $vgs $index op]] id vth vdsat
            lassign [dict get $records [list $vgs $index gate]] gate_ig gate_idr gate_idi
            lassign [dict get $records [list $vgs $index drain]] drain_ig drain_idr drain_idi

            set abs_vth [expr {abs($vth)}]
            lappend rows [list $width $length $count $vds $vgs $abs_vth \
                [expr {$vgs - $abs_vth}] [expr {abs($vdsat)}] \
                [expr {abs($id) * 1e6 * $scale}] \
                [expr {$gate_idr * 1e6 * $scale}] \
                [expr {$drain_idr * 1e6 * $scale}] \
                [expr {$gate_ig / $omega * 1e15 * $scale}] \
                [expr {-$drain_ig / $omega * 1e15 * $scale}] \
                [expr {-$gate_idi / $omega * 1e15 * $scale}] \
                [expr {$drain_idi / $omega * 1e15 * $scale}]]
        }
    }
    return $rows
}

# Rows of the NMOS neutralisers: per um of width, the capacitance from the
# gate to drain and source (cn), from the gate to the bulk (cgb) and from
# drain and source to the bulk (cj), with all three terminals at one voltage
proc ::sizer::tables::parse_neutral {text neutrals} {
    variable frequency
    variable drains
    set omega [expr {2 * acos(-1) * $frequency}]
    set records {}
    foreach line [split $text \n] {
        set fields [echoed $line {ngate nsd} 5]
        if {$fields eq ""} continue
        lassign $fields kind bias instance
        dict set records [list [format %g $bias] $instance $kind] [lrange $fields 3 end]
    }
    set rows {}
    foreach neutral $neutrals {
        lassign $neutral index length count width
        foreach bias $drains {
            foreach kind {ngate nsd} {
                if {![dict exists $records [list [format %g $bias] $index $kind]]} {
                    fail "ngspice log has no $kind line for $bias V, neutraliser $index"
                }
            }
            lassign [dict get $records [list [format %g $bias] $index ngate]] gate_ig gate_isd
            lassign [dict get $records [list [format %g $bias] $index nsd]] sd_ig sd_isd
            set scale [expr {1e15 / $omega / $width}]
            set cn [expr {-$gate_isd * $scale}]
            lappend rows [list $width $length $count $bias $cn \
                [expr {$gate_ig * $scale - $cn}] [expr {$sd_isd * $scale - $cn}]]
        }
    }
    return $rows
}

proc ::sizer::tables::write_neutral {path rows} {
    variable neutral_columns
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [join $neutral_columns ,]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] ,]
    }
    close $channel
    file rename -force $temporary $path
}

# Writes the rows of one width, which lead each row, without that field
proc ::sizer::tables::write_csv {path rows width} {
    variable columns
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [join $columns ,]
    foreach row $rows {
        if {[lindex $row 0] != $width} continue
        set fields {}
        foreach value [lrange $row 1 end] {
            lappend fields [format %.6g $value]
        }
        puts $channel [join $fields ,]
    }
    close $channel
    file rename -force $temporary $path
}

# Table file of a device and corner; the wide twins have a file of their own
proc ::sizer::tables::file_name {device corner_name {width {}}} {
    variable unit_width
    if {$width eq "" || $width == $unit_width} {
        return ${device}_$corner_name.csv
    }
    return ${device}_${corner_name}_w[format %g $width].csv
}

proc ::sizer::tables::processors {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        fail "nproc did not give the number of processors"
    }
    return $count
}

# BUILD
# Runs one ngspice process a device and corner, at most 'jobs' at once, and
# writes OUT/DEVICE_CORNER.csv for each run that ends cleanly. A table whose
# run fails is removed, so no stale table survives a failed build.
proc ::sizer::tables::build {args} {
    variable devices
    variable corners
    variable unit_width
    variable wide_width

    set options [dict merge [dict create \
        -kit ihp-sg13g2 -out build/tables -devices $devices \
        -corners [dict keys $corners] -jobs 0] $args]
    dict for {key value} $options {
        if {$key ni {-kit -out -devices -corners -jobs}} {
            fail "unknown option '$key'"
        }
    }
    set kit [dict get $options -kit]
    set setup [kit_setup $kit]
    set out [dict get $options -out]
    set jobs_at_once [dict get $options -jobs]
    set most [processors]
    if {$jobs_at_once < 1 || $jobs_at_once > $most} {
        set jobs_at_once $most
    }

    # Decks are made before anything runs, so a bad device or corner fails
    # the whole build at once.
    set queue {}
    foreach device [dict get $options -devices] {
        foreach corner_name [dict get $options -corners] {
            lassign [deck $device $corner_name] text instances neutrals
            lappend queue [list $device $corner_name $text $instances $neutrals]
        }
    }

    file mkdir $out
    set jobs {}
    foreach job $queue {
        lassign $job device corner_name text
        set name ${device}_$corner_name
        set folder [file join $out run $name]
        file delete -force [file join $out $name.csv] \
            [file join $out [file_name $device $corner_name $wide_width]] \
            [file join $out ${name}_neutral.csv]
        lappend jobs [ngspice_job $folder $text $setup]
    }
    set failed [run_jobs $jobs $jobs_at_once $kit]

    set failures {}
    set written {}
    foreach job $queue {
        lassign $job device corner_name text instances neutrals
        set name ${device}_$corner_name
        set folder [file join $out run $name]
        if {[dict exists $failed $folder]} {
            lappend failures "$name: ngspice failed ([dict get $failed $folder])"
            continue
        }
        set channel [open [file join $folder run.log] r]
        set log [read $channel]
        close $channel
        if {[catch {parse_log $log $instances $device} rows]} {
            lappend failures "$name: $rows ([file join $folder run.log])"
            continue
        }
        if {[llength $neutrals] > 0} {
            if {[catch {parse_neutral $log $neutrals} neutral_rows]} {
                lappend failures "$name: $neutral_rows ([file join $folder run.log])"
                continue
            }
            set path [file join $out ${name}_neutral.csv]
            write_neutral $path $neutral_rows
            lappend written $path
        }
        foreach width [list $unit_width $wide_width] {
            set path [file join $out [file_name $device $corner_name $width]]
            write_csv $path $rows $width
            lappend written $path
        }
    }
    if {[llength $failures] > 0} {
        fail "no table written for [llength $failures] run(s):\n[join $failures \n]"
    }
    return $written
}

# RUNS
# A fresh run folder with the kit's .spiceinit and the deck, as a job
proc ::sizer::tables::ngspice_job {folder text setup} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $setup .spiceinit] $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    return [list $folder "ngspice -b run.sp" run.log]
}

# Each deck is {folder text}: it is written into its own folder and run
# there, at most 'most' at once (0 takes every processor). Returns a dict
# of folder to {log text, log path}; a failed run fails, naming 'what'.
proc ::sizer::tables::run_decks {kit decks most what} {
    set setup [kit_setup $kit]
    set jobs [lmap {folder text} [concat {*}$decks] {ngspice_job $folder $text $setup}]
    if {$most == 0} {
        set most [processors]
    }
    set failures [run_jobs $jobs $most $kit]
    if {[dict size $failures] > 0} {
        fail "$what failed: [join [dict values $failures] {; }]"
    }
    set result {}
    foreach deck $decks {
        set path [file join [lindex $deck 0] run.log]
        set channel [open $path r]
        dict set result [lindex $deck 0] [list [read $channel] $path]
        close $channel
    }
    return $result
}

# Each job is {folder command log}, run in its folder with the kit named
# and one thread, at most 'most' at once. Returns a dict of the folders
# that failed, with their messages.
proc ::sizer::tables::run_jobs {jobs most {kit ihp-sg13g2}} {
    variable finished
    set finished {}
    set running {}
    set failures {}
    while {[llength $jobs] > 0 || [dict size $running] > 0} {
        while {[llength $jobs] > 0 && [dict size $running] < $most} {
            set jobs [lassign $jobs job]
            lassign $job folder command log
            set script [format {cd "$0" && exec %s > %s 2>&1} $command $log]
            set pipe [open |[list env PDK=$kit OMP_NUM_THREADS=1 sh -c $script $folder] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::sizer::tables::reap $pipe]
            dict set running $pipe $job
        }
        vwait ::sizer::tables::finished
        foreach {pipe status} $finished {
            lassign [dict get $running $pipe] folder command log
            dict unset running $pipe
            if {$status ne ""} {
                dict set failures $folder "$status, see [file join $folder $log]"
            }
        }
        set finished {}
    }
    return $failures
}

proc ::sizer::tables::reap {pipe} {
    variable finished
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} {
        set status [string trim $message]
        if {$status eq ""} {
            set status "exit status [lindex $::errorCode 2]"
        }
    }
    lappend finished $pipe $status
}

# READER
proc ::sizer::tables::read_csv {path} {
    variable columns

    if {![file readable $path]} {
        fail "table $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        fail "table $path is empty"
    }
    set header [split [string trim [lindex $lines 0]] ,]
    foreach column $columns {
        if {$column ni $header} {
            fail "table $path has no column '$column'"
        }
    }
    foreach column $header {
        if {$column ni $columns} {
            fail "table $path has an unknown column '$column'"
        }
    }
    if {[llength $header] != [llength [lsort -unique $header]]} {
        fail "table $path repeats a column"
    }
    if {[llength $lines] < 2} {
        fail "table $path has a header and no rows"
    }

    # Rows are grouped by finger count, length and drain voltage
    set groups {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            fail "table $path line $number has [llength $fields] fields, the header [llength $header]"
        }
        set row {}
        foreach column $header field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                fail "table $path line $number: $column is not a number ('$field')"
            }
            dict set row $column $field
        }
        set key [list [expr {int([dict get $row ng])}] \
            [format %g [dict get $row l_um]] [format %g [dict get $row abs_vds_V]]]
        dict lappend groups $key $row
    }

    # AXES
    set fingers [lsort -integer -unique [lmap key [dict keys $groups] {lindex $key 0}]]
    set lengths [lsort -real -unique [lmap key [dict keys $groups] {lindex $key 1}]]
    set drains [lsort -real -unique [lmap key [dict keys $groups] {lindex $key 2}]]
    set table [dict create path $path fingers $fingers lengths $lengths drains $drains groups {}]
    foreach count $fingers {
        foreach length $lengths {
            foreach vds $drains {
                set key [list $count $length $vds]
                if {![dict exists $groups $key]} {
                    fail "table $path has no rows for ng $count, L $length um, |Vds| $vds V"
                }
                set rows [lsort -real -command [list ::sizer::tables::by vov_V] [dict get $groups $key]]
                if {[llength $rows] < 2} {
                    fail "table $path has fewer than two rows for ng $count, L $length um, |Vds| $vds V"
                }
                set group {}
                foreach column $header {
                    dict set group $column [lmap row $rows {dict get $row $column}]
                }
                set previous {}
                foreach vov [dict get $group vov_V] {
                    if {$previous ne "" && $vov <= $previous} {
                        fail "table $path repeats Vov $vov V for ng $count, L $length um, |Vds| $vds V"
                    }
                    set previous $vov
                }
                dict set table groups $key $group
            }
        }
    }
    return $table
}

proc ::sizer::tables::by {column left right} {
    set a [dict get $left $column]
    set b [dict get $right $column]
    expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
}

# Loads DEVICE_CORNER.csv, or the table of the wide twins, from a folder,
# once a session
proc ::sizer::tables::load {folder device corner_name {width {}}} {
    variable cache
    polarity $device
    corner $corner_name
    set path [file normalize [file join $folder [file_name $device $corner_name $width]]]
    if {![dict exists $cache $path]} {
        dict set cache $path [read_csv $path]
    }
    return [dict get $cache $path]
}

proc ::sizer::tables::forget {} {
    variable cache
    set cache {}
}

# INTERPOLATION
# Neighbours of a value on a sorted axis, with the weight of the upper one.
# A value off the axis fails; nothing is extrapolated.
proc ::sizer::tables::bracket {axis value name unit path} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set tolerance 1e-9
    if {![string is double -strict $value]} {
        fail "$name '$value' is not a number"
    }
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        fail "$name $value $unit is outside the table $path ($low to $high $unit)"
    }
    if {[llength $axis] == 1} {
        return [list $low $low 0.0]
    }
    for {set index 1} {$index < [llength $axis]} {incr index} {
        set upper [lindex $axis $index]
        if {$value <= $upper + $tolerance || $index == [llength $axis] - 1} {
            set lower [lindex $axis [expr {$index - 1}]]
            set weight [expr {($value - $lower) / double($upper - $lower)}]
            return [list $lower $upper [expr {min(1.0, max(0.0, $weight))}]]
        }
    }
}

proc ::sizer::tables::along_vov {table key column vov} {
    set group [dict get $table groups $key]
    lassign $key count length vds
    if {[catch {bracket [dict get $group vov_V] $vov Vov V [dict get $table path]} found]} {
        fail "$found at ng $count, L $length um, |Vds| $vds V"
    }
    lassign $found lower upper weight
    set vovs [dict get $group vov_V]
    set values [dict get $group $column]
    set low_index [lsearch -exact -real $vovs $lower]
    set high_index [lsearch -exact -real $vovs $upper]
    set a [lindex $values $low_index]
    set b [lindex $values $high_index]
    return [expr {$a + $weight * ($b - $a)}]
}

# A figure at an overdrive, length and |Vds| of a finger count in the grid
proc ::sizer::tables::value {table column vov length vds count} {
    variable figures
    if {$column ni $figures} {
        fail "figure '$column' is not tabulated (known: [join $figures {, }])"
    }
    set path [dict get $table path]
    if {$count ni [dict get $table fingers]} {
        fail "ng $count is not in the table $path (has [join [dict get $table fingers] {, }])"
    }
    lassign [bracket [dict get $table lengths] $length L um $path] l_low l_high l_weight
    lassign [bracket [dict get $table drains] $vds |Vds| V $path] d_low d_high d_weight
    set sum 0.0
    foreach l [list $l_low $l_high] lw [list [expr {1 - $l_weight}] $l_weight] {
        foreach d [list $d_low $d_high] dw [list [expr {1 - $d_weight}] $d_weight] {
            if {$lw * $dw == 0} continue
            set key [list $count [format %g $l] [format %g $d]]
            set sum [expr {$sum + $lw * $dw * [along_vov $table $key $column $vov]}]
        }
    }
    return $sum
}

# Overdrive span that every neighbouring group covers
proc ::sizer::tables::vov_span {table length vds count} {
    set path [dict get $table path]
    if {$count ni [dict get $table fingers]} {
        fail "ng $count is not in the table $path (has [join [dict get $table fingers] {, }])"
    }
    lassign [bracket [dict get $table lengths] $length L um $path] l_low l_high
    lassign [bracket [dict get $table drains] $vds |Vds| V $path] d_low d_high
    set low -1e9
    set high 1e9
    foreach l [list $l_low $l_high] {
        foreach d [list $d_low $d_high] {
            set vovs [dict get $table groups [list $count [format %g $l] [format %g $d]] vov_V]
            set low [expr {max($low, [lindex $vovs 0])}]
            set high [expr {min($high, [lindex $vovs end])}]
        }
    }
    return [list $low $high]
}

# The overdrive at which a figure that rises with Vov (such as the drain
# current) reaches a target, by bisection inside the table.
proc ::sizer::tables::solve_vov {table column target length vds count} {
    lassign [vov_span $table $length $vds $count] low high
    set at_low [value $table $column $low $length $vds $count]
    set at_high [value $table $column $high $length $vds $count]
    if {$target < $at_low || $target > $at_high} {
        fail "$column of $target lies outside the table [dict get $table path] at L $length um, |Vds| $vds V ($at_low to $at_high)"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[value $table $column $middle $length $vds $count] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# DIODE BIAS
# Gate and drain at one voltage, as a diode-connected replica holds them
# and as every loop holds a stage that the replica biases: the Vgs at which
# the device carries a current density, found with Vds = Vgs. Returns
# {vgs vov}.
proc ::sizer::tables::diode {table density length count} {
    set vgs 0.55
    for {set pass 0} {$pass < 60} {incr pass} {
        set vov [solve_vov $table id_uA_per_um $density $length $vgs $count]
        set next [value $table abs_vgs_V $vov $length $vgs $count]
        if {abs($next - $vgs) < 1e-7} {
            return [list $next $vov]
        }
        set vgs $next
    }
    fail "no diode bias of $density uA/um at L $length um in the table [dict get $table path] after 60 passes"
}

# SHARE PER INSTANCE
# A figure of one instance is a part per um and a part that the kit's model
# gives every instance whatever its width (the outer fringe, for one finger
# width). Both come from the 5 um unit with 'count' fingers and its wide
# twin, whose fingers are as wide. Returns {per_um per_instance}.
proc ::sizer::tables::instance_parts {unit wide column vov length vds count} {
    variable unit_width
    variable wide_width
    variable wide_factor
    set small [expr {$unit_width * [value $unit $column $vov $length $vds $count]}]
    set large [expr {$wide_width * [value $wide $column $vov $length $vds [expr {$wide_factor * $count}]]}]
    set per_um [expr {($large - $small) / ($wide_width - $unit_width)}]
    return [list $per_um [expr {$small - $unit_width * $per_um}]]
}

# NMOS NEUTRALISERS
proc ::sizer::tables::read_neutral {path} {
    variable neutral_columns
    if {![file readable $path]} {
        fail "table $path cannot be read"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -exact [split [read $channel] \n] ""]
    close $channel
    if {[llength $lines] < 2} {
        fail "table $path has no rows"
    }
    if {[split [lindex $lines 0] ,] ne $neutral_columns} {
        fail "table $path does not have the columns [join $neutral_columns ,]"
    }
    set groups {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $neutral_columns]} {
            fail "table $path line $number has [llength $fields] fields"
        }
        foreach field $fields column $neutral_columns {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                fail "table $path line $number: $column is not a number ('$field')"
            }
        }
        lassign $fields width length count bias
        dict lappend groups [list [format %g $width] [expr {int($count)}] [format %g $length]] $fields
    }
    set lengths [lsort -real -unique [lmap key [dict keys $groups] {lindex $key 2}]]
    set table [dict create path $path lengths $lengths groups {}]
    dict for {key rows} $groups {
        set rows [lsort -real -index 3 $rows]
        foreach column [lrange $neutral_columns 3 end] index {3 4 5 6} {
            dict set table groups $key $column [lmap row $rows {lindex $row $index}]
        }
    }
    return $table
}

proc ::sizer::tables::load_neutral {folder corner_name} {
    variable cache
    corner $corner_name
    set path [file normalize [file join $folder sg13_lv_nmos_${corner_name}_neutral.csv]]
    if {![dict exists $cache $path]} {
        dict set cache $path [read_neutral $path]
    }
    return [dict get $cache $path]
}

# A neutraliser figure at a bias, length, finger count and instance width
proc ::sizer::tables::neutral_value {table column bias length count width} {
    set path [dict get $table path]
    lassign [bracket [dict get $table lengths] $length L um $path] l_low l_high l_weight
    set sum 0.0
    foreach l [list $l_low $l_high] weight [list [expr {1 - $l_weight}] $l_weight] {
        if {$weight == 0} continue
        set key [list [format %g $width] $count [format %g $l]]
        if {![dict exists $table groups $key]} {
            fail "table $path has no neutraliser of $width um in $count fingers at L $l um"
        }
        set biases [dict get $table groups $key v_V]
        set values [dict get $table groups $key $column]
        lassign [bracket $biases $bias "neutraliser bias" V $path] low high bias_weight
        set a [lindex $values [lsearch -exact -real $biases $low]]
        set b [lindex $values [lsearch -exact -real $biases $high]]
        set sum [expr {$sum + $weight * ($a + $bias_weight * ($b - $a))}]
    }
    return $sum
}

# A neutraliser figure split into its part per um and its part per instance
proc ::sizer::tables::neutral_parts {table column bias length count} {
    variable unit_width
    variable wide_width
    variable wide_factor
    set small [expr {$unit_width * [neutral_value $table $column $bias $length $count $unit_width]}]
    set large [expr {$wide_width * [neutral_value $table $column $bias $length \
        [expr {$wide_factor * $count}] $wide_width]}]
    set per_um [expr {($large - $small) / ($wide_width - $unit_width)}]
    return [list $per_um [expr {$small - $unit_width * $per_um}]]
}
