#!/usr/bin/env tclsh

# DEVICE FORMS
# The kit's model gives a device a fixed fringe charge per instance and,
# before layout, a longer overlap, so the same width has different
# capacitance in each form:
#   unit     every 5 um unit its own instance in 2 fingers, as the tables
#   halves   each side of a stage as two instances, as the netlist writer
#   fingers  every 2.5 um finger its own device with the diffusion that
#            Magic extracts from the drawn rows, as the extracted netlist
proc table_chain_devices {form name drain gate source bulk device n} {
    set lines {}
    switch -- $form {
        unit {
            for {set copy 0} {$copy < $n} {incr copy} {
                lappend lines "x$name$copy $drain $gate $source $bulk $device w=5u l=0.13u ng=2"
            }
        }
        halves {
            if {$n % 2} {
                error "halves need an even scale, got $n"
            }
            set width [expr {$n * 2.5}]
            foreach half {a b} {
                lappend lines "x$name$half $drain $gate $source $bulk $device w=${width}u l=0.13u ng=$n"
            }
        }
        fingers {
            for {set copy 0} {$copy < 2 * $n} {incr copy} {
                lappend lines "x$name$copy $drain $gate $source $bulk $device w=2.5u l=0.13u ad=0.475p pd=2.88u as=0.475p ps=2.88u pre_layout=0"
            }
        }
        default {
            error "device form '$form' is unknown (unit, halves, fingers)"
        }
    }
    return $lines
}

# The ideal servo holds each output at vcm, so every stage carries the
# replica's density, as in core_ac
proc table_chain_deck {process temp vdd scales neutrals cn wire density {form unit}} {
    set lines [list "* Chain of scaled units for the gain estimate" \
        ".lib cornerMOSlv.lib mos_$process" ".temp $temp" \
        "vdd vdd 0 $vdd" \
        "iref vdd vcm [expr {$density * 5}]u" \
        "xreplica vcm vcm 0 0 sg13_lv_nmos w=5u l=0.13u ng=2" \
        "vsp sp vcm dc 0 ac 0.5" "vsn sn vcm dc 0 ac -0.5" \
        "rsp sp n0p 500" "rsn sn n0n 500"]
    set stage 0
    foreach n $scales neutral $neutrals {
        set input $stage
        incr stage
        foreach side {p n} other {n p} {
            lappend lines {*}[table_chain_devices $form n$stage$side n$stage$side n$input$other 0 0 sg13_lv_nmos $n]
            lappend lines {*}[table_chain_devices $form p$stage$side n$stage$side g$stage$side vdd vdd sg13_lv_pmos $n]
            if {$neutral} {
                lappend lines "cn$stage$side n$stage$side n$input$side [expr {$n * $cn}]f"
            }
            lappend lines "es$stage$side d$stage$side 0 n$stage$side vcm 1000" \
                "rs$stage$side d$stage$side g$stage$side 1meg" "ch$stage$side g$stage$side 0 1"
        }
    }
    foreach node {n0p n0n n1p n1n n2p n2n n3p n3n} {
        lappend lines "cw$node $node 0 ${wire}f"
    }
    lappend lines "cloadp n3p 0 400f" "cloadn n3n 0 400f" \
        ".control" "op" "ac lin 1 1.9e9 1.9e9" \
        "let gain = db(v(n3p) - v(n3n))" "echo \"chain gain \$&gain\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Runs a deck in its own folder and returns the gain in dB
proc table_chain_run {folder deck} {
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log [exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c {cd "$0" && ngspice -b run.sp 2>&1} $folder]
    if {[regexp -nocase -line {^.*error.*$} $log line]} {
        error "chain run in $folder: $line"
    }
    if {![regexp -line {^chain gain (\S+)$} $log -> gain]} {
        error "chain run in $folder printed no gain"
    }
    return $gain
}

# FIRST SLICE IN EACH FORM
# Prints the gain of the first slice's chain (N = 4, 4, 8 at 28 uA/um,
# stages 1 and 2 neutralised by 2.547 fF a unit, no wiring) in each form.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/table_chain.tcl RUN_FOLDER"
        exit 2
    }
    set out [lindex $argv 0]
    set corners {
        tt      {tt 27 1.20}
        ss_hot  {ss 85 1.08}
        ff_cold {ff -40 1.32}
        sf      {sf 27 1.20}
        fs      {fs 27 1.20}
        ss_125  {ss 125 1.08}
    }
    puts [format "%-8s %8s %8s %8s" corner unit halves fingers]
    dict for {corner settings} $corners {
        lassign $settings process temp vdd
        set row [format "%-8s" $corner]
        foreach form {unit halves fingers} {
            set deck [table_chain_deck $process $temp $vdd {4 4 8} {1 1 0} 2.547 0 28 $form]
            append row [format " %8.2f" [table_chain_run [file join $out $corner $form] $deck]]
        }
        puts $row
    }
}
