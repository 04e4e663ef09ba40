#!/usr/bin/env tclsh
# Figures of the read bench from its run folder: ratio, read time and terminal stress

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require measure
package require netlist

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "read_post: SIGNOFF_DIR is not set"
    exit 2
}
set run $env(SIGNOFF_DIR)

# Held output is taken this long after each start, before the next read
set hold_after 7.0e-6
# Settled means within this of the held output to the end of the read
set settle_band 0.5e-3
# Bottom-plate edges after each start: the sequencer's window plus the bridge and shifter delay
set reset_edge 4.0041e-6
set signal_edge 6.0041e-6

# A saved node is written as NET or v(NET), depending on how it was saved
proc Column {table net} {
    if {$net eq "0" || [dict exists $table $net]} {
        return $net
    }
    if {[dict exists $table "v($net)"]} {
        return "v($net)"
    }
    error "no column for net $net"
}

if {[catch {
    set names {read_start_0 read_start_1 read_start_2 read_electrons_0 read_electrons_1 read_electrons_2}
    set log [measure::read_log [file join $run run.log] $names]
    set wave [measure::read_table [file join $run read_wave.txt]]
    set times [dict get $wave time]
    set outs [dict get $wave v(outs)]
    set outr [dict get $wave v(outr)]
    set held {}
    foreach a $outs b $outr {
        lappend held [expr {$a - $b}]
    }

    # held outputs and read time
    set reads [dict create]
    set longest 0.0
    set cds_error 0.0
    foreach k {0 1 2} {
        set start [dict get $log read_start_$k]
        set stop [expr {$start + $hold_after}]
        set first [lsearch -sorted -real -bisect $times $start]
        set last [lsearch -sorted -real -bisect $times $stop]
        if {$first < 0 || $last >= [llength $times] - 1} {
            error "read $k at $start s is not inside the run"
        }
        set window_t [lrange $times $first $last]
        set window_v [lrange $held $first $last]
        set value [measure::value_at $times $held $stop]
        dict set reads [dict get $log read_electrons_$k] $value
        set settled [measure::settle_time $window_t $window_v $start $settle_band]
        set longest [expr {max($longest, $settled - $start)}]
        puts [format "held_%d_v = %.6f" $k $value]

        # the held difference against the amplifier at the two bottom-plate edges
        set amp [dict get $wave v(amp)]
        set sampled [expr {[measure::value_at $times $amp [expr {$start + $signal_edge}]]
                           - [measure::value_at $times $amp [expr {$start + $reset_edge}]]}]
        set cds_error [expr {max($cds_error, abs($value - $sampled))}]
    }
    puts [format "cds_error_mv = %.4f" [expr {$cds_error * 1e3}]]
    set low [dict get $log read_electrons_1]
    set high [dict get $log read_electrons_2]
    set signals [measure::dark_subtract $reads]
    foreach electrons [list $low $high] {
        puts [format "signal_%s_v = %.6f" [string map {. p} [format %g $electrons]] [dict get $signals $electrons]]
    }
    puts [format "ratio = %.5f" [measure::ratio $reads $high $low]]
    puts [format "read_time_us = %.4f" [expr {$longest * 1e6}]]

    # thin-oxide follower, every sample of the run
    set follower {
        {gate-source sn v(xcol.xcore.xpix_src)}
        {gate-drain sn vsfd}
        {source-drain v(xcol.xcore.xpix_src) vsfd}
    }
    set pairs {}
    foreach pair $follower {
        lassign $pair label a b
        if {![string match v(* $a]} { set a "v($a)" }
        if {![string match v(* $b]} { set b "v($b)" }
        lappend pairs [list $label $a $b]
    }
    lassign [measure::worst_pair $wave $pairs] label value when
    puts [format "sf_stress_v = %.4f" $value]
    puts [format "follower's largest pair: %s, %.3f V at %.3f us" $label $value [expr {$when * 1e6}]]

    # thick-oxide devices, on the 10 ns grid of read_nodes.txt
    set subckts [netlist::read_subckts [lsort [glob -directory cells *.spice]]]
    set column ""
    foreach line [netlist::Lines benches/read.sp] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "xcol"} {
            set column $words
        }
    }
    if {$column eq ""} {
        error "benches/read.sp has no xcol"
    }
    set leaves [netlist::flatten $subckts column xcol [lrange $column 1 end-1]]
    set nodes [measure::read_table [file join $run read_nodes.txt]]
    set pairs {}
    # the drawn core is simulated from its flat extraction
    set core "xcol.[netlist::instance_of $subckts column column_core]."
    foreach pair [netlist::mos_pairs $leaves {sg13_hv_nmos sg13_hv_pmos}] {
        lassign $pair label a b
        lassign [netlist::flat_below [list $a $b] $core] a b
        lappend pairs [list $label [Column $nodes $a] [Column $nodes $b]]
    }
    set zero {}
    foreach t [dict get $nodes time] {
        lappend zero 0.0
    }
    dict set nodes 0 $zero
    lassign [measure::worst_pair $nodes $pairs] label value when
    puts [format "hv_stress_v = %.4f" $value]
    puts [format "largest thick-oxide pair: %s, %.3f V at %.3f us" $label $value [expr {$when * 1e6}]]
} message]} {
    puts stderr "read_post: $message"
    exit 1
}
