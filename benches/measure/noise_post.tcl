#!/usr/bin/env tclsh
# Read noise of the noise bench: .noise spectra weighted by the double-sampling transfer

lappend auto_path [file dirname [file normalize [info script]]]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise_post: SIGNOFF_DIR is not set"
    exit 2
}

# Reset to signal sample, falling edges of shr_b and shs_b
set sample_interval 2.0e-6
# Devices listed by name, largest first
set listed 12

if {[catch {
    set run $env(SIGNOFF_DIR)
    set log [measure::read_log [file join $run run.log] {out_uv_per_e sn_current_fa}]
    set volts_per_electron [expr {[dict get $log out_uv_per_e] * 1e-6}]
    if {$volts_per_electron <= 0} {
        error "out_uv_per_e is not positive"
    }
    set spectra [measure::read_spectra [file join $run noise_spectra.txt]]
    set freqs [dict get $spectra frequency]

    set total [measure::cds_noise $freqs [dict get $spectra onoise_spectrum] $sample_interval]
    set electrons [expr {$total / $volts_per_electron}]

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

    puts "read noise is an estimate: .noise of the amplification phase, weighted by 4 sin^2(pi f Ts) with Ts = 2.0 us"
    puts [format "read_noise_e = %.4f" $electrons]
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
