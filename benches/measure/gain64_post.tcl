#!/usr/bin/env tclsh
# Gain-64 error of the gain64 bench: held output against the line, both dark-subtracted

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "gain64_post: SIGNOFF_DIR is not set"
    exit 2
}

if {[catch {
    set log [measure::read_log [file join $env(SIGNOFF_DIR) run.log] {held_0 held_1 line_0 line_1}]
    set output [measure::dark_subtract [dict create 0 [dict get $log held_0] 50 [dict get $log held_1]]]
    set line [measure::dark_subtract [dict create 0 [dict get $log line_0] 50 [dict get $log line_1]]]
    set gain [expr {-[dict get $output 50] / [dict get $line 50]}]
    puts [format "closed_loop_gain = %.4f" $gain]
    puts [format "gain_error_pct = %.4f" [expr {($gain / 64.0 - 1.0) * 100.0}]]
} message]} {
    puts stderr "gain64_post: $message"
    exit 1
}
