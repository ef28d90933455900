package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

set tables [file join $root build tables]
set bench [file join $root benches table_check.sp]

# CHECK POINT
# The bench holds a single transistor of 20 um in 16 fingers, the finger
# width of the 5 um, 4-finger table entry, so the narrow-width effect is the
# same on both sides. The kit's model adds about 0.5 fF of gate charge to
# every instance whatever its width, which is 8 % of the 5 um entry and 2 %
# of the bench, so capacitances are held to 12 % and currents to 2 %. A
# factor of 2, or Cgd, Cdg and Cdd taken from the wrong terminal, is 30 % or
# more at this point.
set point {vov 0.15 length 0.13 vds 0.55 fingers 4}
set bench_width 20.0
set tolerance {id 0.02 gm 0.02 cgg 0.12 cgd 0.12 cdg 0.12 cdd 0.12}
set columns {
    id id_uA_per_um 1e6 gm gm_uS_per_um 1e6 cgg cgg_fF_per_um 1e15
    cgd cgd_fF_per_um 1e15 cdg cdg_fF_per_um 1e15 cdd cdd_fF_per_um 1e15
}

# HELPERS
proc table_at {device corner column} {
    global tables point
    set table [::sizer::tables::load $tables $device $corner]
    dict with point {
        return [::sizer::tables::value $table $column $vov $length $vds $fingers]
    }
}

# Runs the bench at a corner, both devices at the table's Vgs for the point,
# and returns the figures per um of width
proc run_bench {corner} {
    global root bench point bench_width columns
    set setup [::sizer::tables::kit_setup ihp-sg13g2]
    set settings [::sizer::tables::corner $corner]
    set folder [makeDirectory check_$corner]
    file copy -force [file join $setup .spiceinit] $folder

    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    set vgs_n [table_at sg13_lv_nmos $corner abs_vgs_V]
    set vgs_p [table_at sg13_lv_pmos $corner abs_vgs_V]
    set header [list \
        ".lib cornerMOSlv.lib mos_[dict get $settings process]" \
        ".temp [dict get $settings temp]" \
        ".param vgs_n=$vgs_n vgs_p=$vgs_p vds=[dict get $point vds] length=[dict get $point length]u"]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    close $channel

    set log [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c {cd "$0" && ngspice -b run.sp 2>&1} $folder]
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "table check bench at $corner: $line"
    }
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^check (nmos|pmos) (\w+) (\S+)$} $line -> device figure value]} {
            dict set result sg13_lv_$device $figure $value
        }
    }
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach {figure column scale} $columns {
            if {![dict exists $result $device $figure]} {
                error "table check bench at $corner printed no $figure for $device"
            }
            dict set result $device $figure \
                [expr {abs([dict get $result $device $figure]) * $scale / $bench_width}]
        }
    }
    return $result
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# The figures that disagree beyond their tolerance, as 'figure table bench'
proc disagreements {device corner measured} {
    global columns tolerance
    set result {}
    foreach {figure column scale} $columns {
        set tabulated [table_at $device $corner $column]
        set simulated [dict get $measured $device $figure]
        if {[relative $tabulated $simulated] > [dict get $tolerance $figure]} {
            lappend result [format "%s %.4g %.4g" $figure $tabulated $simulated]
        }
    }
    return $result
}

# The wide twin of the 4-finger entry is the bench's own device, so only
# the interpolation in Vov stands between them
proc wide_disagreements {device corner measured} {
    global columns tables point bench_width
    set table [::sizer::tables::load $tables $device $corner $bench_width]
    set result {}
    foreach {figure column scale} $columns {
        dict with point {
            set tabulated [::sizer::tables::value $table $column $vov $length $vds [expr {4 * $fingers}]]
        }
        set simulated [dict get $measured $device $figure]
        if {[relative $tabulated $simulated] > 0.01} {
            lappend result [format "%s %.4g %.4g" $figure $tabulated $simulated]
        }
    }
    return $result
}

# The part of each capacitance that the model gives every instance
# whatever its width, from the 5 um entry and the 20 um bench
proc per_instance {device corner measured} {
    global bench_width
    set line "$device $corner, fixed share per instance (fF):"
    foreach figure {cgg cgd cdg cdd} {
        set small [expr {5.0 * [table_at $device $corner ${figure}_fF_per_um]}]
        set large [expr {$bench_width * [dict get $measured $device $figure]}]
        set slope [expr {($large - $small) / ($bench_width - 5.0)}]
        append line [format " %s %.3f" $figure [expr {$small - 5.0 * $slope}]]
    }
    return $line
}

# Mistakes of the kind the check is for must fall outside the tolerance
proc blind_spots {device corner measured} {
    global tolerance
    set mistakes {
        gm  gm_uS_per_um  2.0   gm
        cgg cgg_fF_per_um 2.0   cgg
        cgd cgd_fF_per_um 2.0   cgd
        cdd cdd_fF_per_um 2.0   cdd
        cgd cgd_fF_per_um 1.0   cdg
        cdg cdg_fF_per_um 1.0   cgd
        cgd cgd_fF_per_um 1.0   cdd
        cdd cdd_fF_per_um 1.0   cgd
        cgg cgg_fF_per_um 1.0   cdd
        cdd cdd_fF_per_um 1.0   cgg
    }
    set result {}
    foreach {figure column factor against} $mistakes {
        set wrong [expr {$factor * [table_at $device $corner $column]}]
        set simulated [dict get $measured $device $against]
        if {[relative $wrong $simulated] <= [dict get $tolerance $against]} {
            lappend result "$column x $factor passes as $against"
        }
    }
    return $result
}

# CASES
foreach corner [dict keys $::sizer::tables::corners] {
    set measured($corner) {}
    test bench-$corner "the check bench runs at $corner" -body {
        set measured($corner) [run_bench $corner]
        dict size $measured($corner)
    } -result 2

    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        test agree-$device-$corner "table of $device at $corner agrees with a 20 um device" -body {
            puts [per_instance $device $corner $measured($corner)]
            disagreements $device $corner $measured($corner)
        } -result {}

        test wide-$device-$corner "the wide twin of $device at $corner is the 20 um device itself" -body {
            wide_disagreements $device $corner $measured($corner)
        } -result {}

        test tight-$device-$corner "a doubled or swapped figure of $device at $corner fails the check" -body {
            blind_spots $device $corner $measured($corner)
        } -result {}
    }
}

cleanupTests
