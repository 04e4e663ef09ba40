#!/usr/bin/env tclsh
# Gain-64 error of the gain64 bench: held output against the line, both dark-subtracted, for each
# signal read; the figure judged is the larger error of the two

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "gain64_post: SIGNOFF_DIR is not set"
    exit 2
}

if {[catch {
    set names {small_signal_electrons signal_electrons held_0 held_1 held_2 line_0 line_1 line_2}
    set log [measure::read_log [file join $env(SIGNOFF_DIR) run.log] $names]
    set small [dict get $log small_signal_electrons]
    set large [dict get $log signal_electrons]
    if {!($small > 0 && $large > $small)} {
        error "the signal reads are $small and $large e-, not two rising charges above 0"
    }

    set output [measure::dark_subtract [dict create 0 [dict get $log held_0] $small [dict get $log held_1] \
                                                $large [dict get $log held_2]]]
    set line [measure::dark_subtract [dict create 0 [dict get $log line_0] $small [dict get $log line_1] \
                                              $large [dict get $log line_2]]]

    set worst {}
    foreach electrons [list $small $large] label {small large} {
        set step [dict get $line $electrons]
        if {$step == 0} {
            error "the line does not move in the $electrons e- read"
        }
        set gain [expr {-[dict get $output $electrons] / $step}]
        set error [expr {($gain / 64.0 - 1.0) * 100.0}]
        puts [format "closed_loop_gain_%s = %.4f" $label $gain]
        puts [format "gain_error_%s_pct = %.4f" $label $error]
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $gain $error]
        }
    }
    puts [format "closed_loop_gain = %.4f" [lindex $worst 0]]
    puts [format "gain_error_pct = %.4f" [lindex $worst 1]]
} message]} {
    puts stderr "gain64_post: $message"
    exit 1
}
