#!/usr/bin/env tclsh
# Plots the 1000 e- read of a read-bench run for the datasheet (needs gnuplot)
# usage: tclsh doc/plot_read.tcl RUN_FOLDER OUTPUT.png

lappend auto_path [file join [file dirname [file normalize [info script]]] .. benches measure]
package require measure

if {[llength $argv] != 2} {
    puts stderr "usage: plot_read.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv run output

set log [measure::read_log [file join $run run.log] {read_start_2}]
set start [dict get $log read_start_2]
set wave [measure::read_table [file join $run read_wave.txt]]

set data [file join [file dirname $output] plot_read.dat]
set channel [open $data w]
foreach t [dict get $wave time] sn [dict get $wave v(sn)] col [dict get $wave v(col)] \
        amp [dict get $wave v(amp)] outs [dict get $wave v(outs)] outr [dict get $wave v(outr)] {
    set us [expr {($t - $start) * 1e6}]
    if {$us >= -0.2 && $us <= 7.2} {
        puts $channel "$us $sn $col $amp $outs $outr"
    }
}
close $channel

set script [string map [list @DATA@ $data @OUTPUT@ $output] {
set terminal pngcairo size 800,560 font ",10"
set output "@OUTPUT@"
set multiplot layout 2,1
set grid
set key outside right
set xrange [-0.2:7.2]
set ylabel "V"
set title "1000 e- read at gain 8, tt"
plot "@DATA@" using 1:2 with lines title "sn", "" using 1:3 with lines title "col"
set title ""
set xlabel "time from start (us)"
plot "@DATA@" using 1:4 with lines title "amp", "" using 1:5 with lines title "outs", "" using 1:6 with lines title "outr"
unset multiplot
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_read: gnuplot failed: $message"
    exit 1
}
file delete $data
