#!/usr/bin/env tclsh
# Read noise of the noise bench: .noise spectra weighted by the double-sampling transfer, per photo-electron

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise_post: SIGNOFF_DIR is not set"
    exit 2
}

# Reset to signal sample, falling edges of shr_b and shs_b
set sample_interval 1.9e-6
# Devices listed by name, largest first
set listed 12
# Highest transfer efficiency taken as real, allowing for numerical noise on the two steps
set efficiency_limit 1.2

if {[catch {
    set run $env(SIGNOFF_DIR)
    set log [measure::read_log [file join $run run.log] {out_uv_per_e sn_current_fa transfer_efficiency}]
    set volts_per_sn_electron [expr {[dict get $log out_uv_per_e] * 1e-6}]
    if {$volts_per_sn_electron <= 0} {
        error "out_uv_per_e is not positive"
    }

    # A photo-electron gives less signal than an electron put on sn, so the noise
    # is referred through the transfer gate.
    set efficiency [dict get $log transfer_efficiency]
    if {$efficiency <= 0 || $efficiency > $efficiency_limit} {
        error "transfer_efficiency $efficiency is outside 0 to $efficiency_limit"
    }
    set volts_per_electron [expr {$volts_per_sn_electron * $efficiency}]

    set spectra [measure::read_spectra [file join $run noise_spectra.txt]]
    set freqs [dict get $spectra frequency]

    set total [measure::cds_noise $freqs [dict get $spectra onoise_spectrum] $sample_interval]
    set electrons [expr {$total / $volts_per_electron}]
    set sn_electrons [expr {$total / $volts_per_sn_electron}]

    # each device's own line, its sub-generators folded in
    set names [lsearch -all -inline -glob [dict keys $spectra] onoise_*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set devices {}
    foreach name $names {
        set child 0
        foreach other $names {
            if {$other ne $name && [string first "${other}_" $name] == 0} {
                set child 1
                break
            }
        }
        if {!$child} {
            lappend devices $name
        }
    }
    if {[llength $devices] == 0} {
        error "no per-device spectra in noise_spectra.txt"
    }
    set shares {}
    set sum 0.0
    foreach name $devices {
        set rms [measure::cds_noise $freqs [dict get $spectra $name] $sample_interval]
        set sum [expr {$sum + $rms * $rms}]
        lappend shares [list [string range $name 7 end] [expr {$rms / $volts_per_electron}]]
    }

    puts "read noise is an estimate: .noise of the amplification phase, weighted by 4 sin^2(pi f Ts) with Ts = [format %.1f [expr {$sample_interval * 1e6}]] us, per electron through tx"
    puts [format "read_noise_e = %.4f" $electrons]
    puts [format "read_noise_sn_e = %.4f" $sn_electrons]
    puts [format "transfer_efficiency = %.4f" $efficiency]
    puts [format "output_noise_uv = %.2f" [expr {$total * 1e6}]]
    puts [format "device_sum_e = %.4f" [expr {sqrt($sum) / $volts_per_electron}]]
    puts [format "follower_gate_current_fa = %.2f" [dict get $log sn_current_fa]]
    foreach share [lrange [lsort -real -decreasing -index 1 $shares] 0 [expr {$listed - 1}]] {
        puts [format "  %-60s %.4f e-" {*}$share]
    }
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}
