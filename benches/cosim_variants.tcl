#!/usr/bin/env tclsh
# Co-simulated read and gain64 benches over a fixed list of gain codes and charges at tt
# usage: cosim_variants.tcl RUN_FOLDER DOCUMENT

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here measure]
package require measure
package require runs

if {[llength $argv] != 2} {
    puts stderr "usage: cosim_variants.tcl RUN_FOLDER DOCUMENT"
    exit 2
}
lassign $argv runs document

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set config signoff/column.toml
set corner tt
set parallel 3

# bench, gain code, charge in electrons
set variants {
    {read    7 1000}
    {read    0  250}
    {read    1 3000}
    {read    3   37}
    {read   21 3000}
    {read   42  250}
    {read   63 1000}
    {gain64  0   50}
    {gain64  0    0}
    {gain64  3  250}
    {gain64  7   37}
    {gain64 21 1000}
    {gain64 63 3000}
}

# Lines of a run log that void a run: ngspice errors and aborts, and the complaints of
# d_cosim and the Icarus shim about their two clocks
set void_patterns {
    {(?i)\merror\M}
    {(?i)aborted}
    {(?i)timestep too small}
    {(?i)time is behind}
    {(?i)impossible delay}
    {(?i)in the past}
}

# Tools and files

set missing {}
foreach tool [list $signoff ngspice iverilog vvp] {
    if {[auto_execok $tool] eq ""} {
        lappend missing "the tool $tool"
    }
}
foreach path [list $config benches/read.sp benches/gain64.sp benches/sequencer_drive.spice \
                  build/rtl/sequencer.vvp build/va/pinned_pd.osdi] {
    if {![file exists $path]} {
        lappend missing $path
    }
}
if {[llength $missing] > 0} {
    puts stderr "cosim_variants: no run can be made without [join $missing {, }]"
    if {[lsearch -glob $missing build/*] >= 0} {
        puts stderr "cosim_variants: make all builds the sequencer image and the photodiode model"
    }
    exit 2
}

# Runs, at most $parallel at a time

proc Name {variant} {
    lassign $variant bench code charge
    return [format "%s_code%d_%de" $bench $code $charge]
}

set jobs {}
foreach variant $variants {
    lassign $variant bench code charge
    lappend jobs [list [Name $variant] [list $signoff sim $config $bench --corner $corner -j 1 \
                                            --at code=$code --at charge=$charge \
                                            --out [file join $runs [Name $variant]]]]
}
set begun [clock seconds]
set results [runs::pool $jobs $parallel $runs]
set total_minutes [expr {([clock seconds] - $begun) / 60.0}]

# Outcome of each run: completed, voided (with the first offending line) or not made

proc Outcome {index} {
    global variants runs void_patterns results
    lassign [lindex $variants $index] bench code charge
    set folder [file join $runs [Name [lindex $variants $index]]]
    set logs [glob -nocomplain -directory [file join $folder spec $bench] */run.log]
    if {[llength $logs] != 1} {
        set lines [split [string trim [dict get $results [Name [lindex $variants $index]] output]] \n]
        return [list "not made" [lindex $lines end] ""]
    }
    set run [file dirname [lindex $logs 0]]
    set channel [open [lindex $logs 0] r]
    set lines [split [read $channel] \n]
    close $channel
    foreach pattern $void_patterns {
        foreach line $lines {
            if {[regexp $pattern $line]} {
                return [list voided [string trim $line] $run]
            }
        }
    }
    return [list completed "" $run]
}

proc Figures {run names} {
    set figures [dict create]
    foreach file {run.log post.log} {
        foreach name $names {
            if {![dict exists $figures $name]
                && ![catch {measure::read_log [file join $run $file] [list $name]} found]} {
                dict set figures $name [dict get $found $name]
            }
        }
    }
    return $figures
}

# A figure worked out from the run's figures, or n/a if one of them is missing
proc Evaluate {figures script} {
    dict with figures {}
    eval $script
}

proc Cell {figures format script} {
    global incomplete
    if {[catch {Evaluate $figures $script} value]} {
        set incomplete 1
        return "n/a"
    }
    return [format $format $value]
}

set read_rows {}
set gain_rows {}
set failures {}
set not_made 0
set index 0
foreach variant $variants {
    lassign $variant bench code charge
    lassign [Outcome $index] status detail run
    set gain [expr {64.0 / (1 + $code)}]
    set time [format %.1f [dict get $results [Name $variant] minutes]]
    set what "$bench at code $code and $charge e-"
    switch $status {
        completed {
            set cell completed
        }
        voided {
            set cell voided
            lappend failures "$what was voided by \"$detail\""
        }
        default {
            set cell "not made"
            incr not_made
            lappend failures "$what could not be made ($detail)"
        }
    }
    set incomplete 0
    set figures [dict create]
    if {$status eq "completed"} {
        if {$bench eq "read"} {
            set figures [Figures $run {gain_code read_electrons_2 held_0_v held_2_v ratio read_time_us sf_stress_v power_uw}]
            set printed {list $gain_code $read_electrons_2}
        } else {
            set figures [Figures $run {gain_code signal_electrons held_0 held_1 line_0 line_1 closed_loop_gain}]
            set printed {list $gain_code $signal_electrons}
            dict set figures nominal_gain $gain
        }

        # A deck that ignores --at would run its own code and charge under the variant's name
        if {[catch {Evaluate $figures $printed} taken]} {
            set taken {}
        }
        if {[llength $taken] != 2 || [lindex $taken 0] != $code || [lindex $taken 1] != $charge} {
            set status "not made"
            set cell "not made"
            incr not_made
            lappend failures "$what could not be made, because the deck printed \"$taken\" for its code and charge"
            set figures [dict create]
        }
    }
    if {$bench eq "read"} {
        lappend read_rows [list $code [format %.3g $gain] $charge $cell \
            [Cell $figures %.4f {expr {$held_2_v - $held_0_v}}] \
            [Cell $figures %.4f {set ratio}] \
            [Cell $figures %.3f {set read_time_us}] \
            [Cell $figures %.3f {set sf_stress_v}] \
            [Cell $figures %.1f {set power_uw}] $time]
    } else {
        if {$charge == 0} {
            set closed "no signal"
            set error "no signal"
        } else {
            set closed [Cell $figures %.4f {set closed_loop_gain}]
            set error [Cell $figures %.2f {expr {($closed_loop_gain / $nominal_gain - 1) * 100}}]
        }
        lappend gain_rows [list $code [format %.3g $gain] $charge $cell \
            [Cell $figures %.4f {expr {$held_1 - $held_0}}] \
            [Cell $figures %.3f {expr {($line_1 - $line_0) * 1e3}}] \
            $closed $error $time]
    }
    if {$status eq "completed" && $incomplete} {
        lappend failures "$what completed, but its figures are incomplete (see [file join $run post.log])"
    }
    incr index
}

# Document


set text [string trim [subst {
# Co-simulation variants of the read and gain64 benches

The read and gain64 benches run the column in ngspice with the sequencer co-simulated in Icarus
through d_cosim. This page shows that those runs complete for gain codes and charges other than
the ones the benches sign off with. It is generated by `make cosim-variants`
(benches/cosim_variants.tcl) and is not edited by hand.

Each variant is one `signoff sim` run at $corner, with the gain code and the charge set through
`--at code=N --at charge=E` and signoff's own fixed seed. The gain is 64/(1 + code). In the
read bench the charge is that of the last read, and the read before it gets a tenth of it, so the
ratio stays near 10 wherever the amplifier is not clipped. In the gain64 bench the charge is that
of the signal read, and its error is taken against 64/(1 + code). A run counts as completed when
ngspice finished it with no error, no abort and no complaint from d_cosim or the Icarus shim about
their two clocks. The first row of each table is the bench as it is signed off.

## Read bench

[runs::table {code gain "charge (e-)" run "last read, dark-subtracted (V)" ratio "read time (us)" "follower pair (V)" "power (uW)" "run time (min)"} $read_rows]

## Gain64 bench

[runs::table {code gain "charge (e-)" run "held signal (V)" "line signal (mV)" "closed-loop gain" "error against 64/(1 + code) (%)" "run time (min)"} $gain_rows]

## Failures

}]]
if {[llength $failures] == 0} {
    append text "\n\nEvery variant completed."
} else {
    append text "\n\nThese variants failed:\n"
    foreach failure $failures {
        append text "\n- $failure"
    }
}
append text [format "\n\nThe %d runs took %.0f minutes, %d at a time.\n" [llength $variants] $total_minutes $parallel]

set channel [open $document w]
puts -nonewline $channel $text
close $channel

# Verdict

if {[llength $failures] == 0} {
    puts "cosim_variants: all [llength $variants] variants completed, see $document"
    exit 0
}
puts stderr "cosim_variants: [llength $failures] of [llength $variants] variants failed:"
foreach failure $failures {
    puts stderr "  $failure"
}
exit [expr {$not_made > 0 ? 2 : 1}]
