#!/usr/bin/env tclsh
# Figures of the power-up bench: ratio of the first reads and the repeat of the dark read

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "powerup_post: SIGNOFF_DIR is not set"
    exit 2
}

# Held output is taken this long after each start
set hold_after 7.0e-6

if {[catch {
    set run $env(SIGNOFF_DIR)
    set names {}
    foreach k {0 1 2 3} {
        lappend names read_start_$k read_electrons_$k
    }
    set log [measure::read_log [file join $run run.log] $names]
    set wave [measure::read_table [file join $run powerup_wave.txt]]
    set times [dict get $wave time]
    set held {}
    foreach a [dict get $wave v(outs)] b [dict get $wave v(outr)] {
        lappend held [expr {$a - $b}]
    }

    set values {}
    foreach k {0 1 2 3} {
        set stop [expr {[dict get $log read_start_$k] + $hold_after}]
        if {$stop > [lindex $times end]} {
            error "read $k is not inside the run"
        }
        lappend values [measure::value_at $times $held $stop]
        puts [format "held_%d_v = %.6f" $k [lindex $values end]]
    }

    # the first three reads after the ramp, dark first
    set reads [dict create]
    foreach k {0 1 2} {
        dict set reads [expr {int([dict get $log read_electrons_$k])}] [lindex $values $k]
    }
    puts [format "ratio = %.5f" [measure::ratio $reads 1000 100]]
    if {[dict get $log read_electrons_3] != 0} {
        error "the last read is not a dark read"
    }
    puts [format "dark_repeat_mv = %.4f" [expr {([lindex $values 3] - [lindex $values 0]) * 1e3}]]
} message]} {
    puts stderr "powerup_post: $message"
    exit 1
}
