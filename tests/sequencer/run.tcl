#!/usr/bin/env tclsh
# Runs the sequencer's Icarus bench or reset test from the project root

set benches {
    bench {sequencer_tb.sv failures}
    reset {reset_tb.sv unknown_outputs}
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tests/sequencer/run.tcl bench|reset"
    exit 2
}
set name [lindex $argv 0]
lassign [dict get $benches $name] source figure

set sources [list rtl/sequencer.sv tests/sequencer/$source]
foreach file $sources {
    if {![file readable $file]} {
        puts stderr "error: cannot read $file (run from the project root)"
        exit 1
    }
}

# Compile
set build build/tests/sequencer
file mkdir $build
set image $build/$name.vvp
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    puts stderr $message
    puts stderr "error: iverilog failed on $name"
    exit 1
}
if {$message ne ""} {
    puts stderr $message
}

# Simulate
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr $output
    puts stderr "error: vvp failed on $name"
    exit 1
}

set found 0
foreach line [split $output \n] {
    if {[regexp "^$figure = \[0-9\]+\$" $line]} {
        puts $line
        incr found
    } elseif {$line ne ""} {
        puts stderr $line
    }
}
if {$found != 1} {
    puts stderr "error: $name printed $found lines of $figure, expected one"
    exit 1
}
