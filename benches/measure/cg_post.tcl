#!/usr/bin/env tclsh
# Conversion gain and transfer check of the cg bench

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "cg_post: SIGNOFF_DIR is not set"
    exit 2
}

if {[catch {
    set names {sn_step_0 sn_step_1 sn_step_2 col_step_0 col_step_1 col_step_2}
    set log [measure::read_log [file join $env(SIGNOFF_DIR) run.log] $names]

    set electrons 1000
    set dark [dict get $log col_step_0]
    puts [format "cg_uv_per_e = %.3f" [measure::conversion_gain $dark [dict get $log col_step_1] $electrons]]
    puts [format "cg_sn_uv_per_e = %.3f" [measure::conversion_gain [dict get $log sn_step_0] [dict get $log sn_step_1] $electrons]]

    # the same charge put straight on the sense node is the reference for the transfer
    set through [measure::conversion_gain [dict get $log sn_step_0] [dict get $log sn_step_1] $electrons]
    set direct [measure::conversion_gain [dict get $log sn_step_0] [dict get $log sn_step_2] $electrons]
    puts [format "transfer_error_pct = %.3f" [expr {($through / $direct - 1.0) * 100.0}]]
    puts [format "pedestal_sn_mv = %.3f" [expr {[dict get $log sn_step_0] * 1e3}]]
    puts [format "pedestal_col_mv = %.3f" [expr {$dark * 1e3}]]
} message]} {
    puts stderr "cg_post: $message"
    exit 1
}
