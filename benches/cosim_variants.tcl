#!/usr/bin/env tclsh
# Co-simulated read and gain64 benches over gain codes and charges at tt
# usage: cosim_variants.tcl RUN_FOLDER DOCUMENT ?BENCH:CODE ...?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here measure]
package require measure
package require runs

set usage "usage: cosim_variants.tcl RUN_FOLDER DOCUMENT ?BENCH:CODE ...?\n(with BENCH:CODE, only those variants run, for example gain64:5 read:7;\nRECORD_PARALLEL sets the number of runs at a time, 4 unless set)"
if {[llength $argv] < 2} {
    puts stderr $usage
    exit 2
}
set selected [lassign $argv runs document]

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set config signoff/column.toml
set corner tt
set parallel [expr {[info exists env(RECORD_PARALLEL)] ? $env(RECORD_PARALLEL) : 4}]
if {![string is integer -strict $parallel] || $parallel < 1} {
    puts stderr "cosim_variants: RECORD_PARALLEL must be a positive whole number, not \"$parallel\""
    exit 2
}

# Variants: bench, gain code, charge in electrons
set variants {
    {read    7 1000}
    {read    0  250}
    {read    1 3000}
    {read    3   37}
    {read   21 3000}
    {read   42  250}
    {read   63 1000}
}

# The gain64 bench at every code. 50 (1 + code) e- moves the held output by about 0.5 V at
# every gain, no more than a third of the room above the reset level at tt, and code 0 is the
# bench as signed off.
for {set code 0} {$code < 64} {incr code} {
    lappend variants [list gain64 $code [expr {50 * (1 + $code)}]]
}

# A selection on the command line keeps only the variants it names
set all_variants [llength $variants]
if {[llength $selected] > 0} {
    set names [lmap variant $variants {string cat [lindex $variant 0] : [lindex $variant 1]}]
    set unknown [lmap item $selected {expr {$item in $names ? [continue] : $item}}]
    if {[llength $unknown] > 0} {
        puts stderr "cosim_variants: no variant [join $unknown {, }]; the read bench has codes\
            [join [lmap variant $variants {expr {[lindex $variant 0] eq "read" ? [lindex $variant 1] : [continue]}}] {, }]\
            and the gain64 bench every code from 0 to 63"
        puts stderr $usage
        exit 2
    }
    set variants [lmap variant $variants {
        expr {"[lindex $variant 0]:[lindex $variant 1]" in $selected ? $variant : [continue]}
    }]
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
            set figures [Figures $run {gain_code signal_electrons held_0 held_2 line_0 line_2
                amp_low_0 amp_low_1 amp_low_2 amp_high_0 amp_high_1 amp_high_2 closed_loop_gain_small
                closed_loop_gain_large}]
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
        lappend gain_rows [list $code [format %.3g $gain] $charge $cell \
            [Cell $figures %.4f {expr {$held_2 - $held_0}}] \
            [Cell $figures %.3f {expr {($line_2 - $line_0) * 1e3}}] \
            [Cell $figures %.3f {expr {min($amp_low_0, $amp_low_1, $amp_low_2)}}] \
            [Cell $figures %.3f {expr {max($amp_high_0, $amp_high_1, $amp_high_2)}}] \
            [Cell $figures %.4f {set closed_loop_gain_large}] \
            [Cell $figures %.2f {expr {($closed_loop_gain_large / $nominal_gain - 1) * 100}}] \
            [Cell $figures %.2f {expr {($closed_loop_gain_small / $nominal_gain - 1) * 100}}] $time]
    }
    if {$status eq "completed" && $incomplete} {
        lappend failures "$what completed, but its figures are incomplete (see [file join $run post.log])"
    }
    incr index
}

# Document

proc Table {header rows} {
    if {[llength $rows] == 0} {
        return "Not run this time."
    }
    return [runs::table $header $rows]
}

set text [string trim [subst {
# Co-simulation variants of the read and gain64 benches

The read and gain64 benches run the column in ngspice with the sequencer co-simulated in Icarus
through d_cosim. This page shows that those runs complete for gain codes and charges other than
the ones the benches sign off with, and it gives the closed-loop gain at every gain code. It is
generated by `make cosim-variants` (benches/cosim_variants.tcl) and is not edited by hand.

Each variant is one `signoff sim` run at $corner, with the gain code and the charge set through
`--at code=N --at charge=E` and signoff's own fixed seed. The nominal gain is 64/(1 + code). The
benches reset the amplifier's output to the reference vref, at 1.4 V for codes 0 to 3 and at
0.85 V for the rest. A run counts as completed when ngspice finished it with no error, no abort
and no complaint from d_cosim or the Icarus shim about their two clocks. The read bench at code 7
with 1000 e- and the gain64 bench at code 0 with 20 and 50 e- are the benches as they are signed off.

## Gain64 bench

The gain64 bench takes a dark read and two signal reads. The larger signal charge is
50 (1 + code) e-, which moves the held output by about 0.5 V at every code, no more than a third
of the room above the reset level at tt, and the smaller one is 0.4 of it. The closed-loop gain is
the dark-subtracted held output over the dark-subtracted line step, and its error is taken against
64/(1 + code). The table gives the larger read's held signal, line signal and gain, and the error
of each read. The bench's own gain_error_pct is taken against 64 and is not used here. The
amplifier's output is given as its lowest and highest value between the reset and the signal
samples, over the three reads.

[Table {code "nominal gain" "charge (e-)" run "held signal (V)" "line signal (mV)" "amplifier low (V)" "amplifier high (V)" "closed-loop gain" "error (%)" "error at 0.4 of the charge (%)" "run time (min)"} $gain_rows]

## Read bench

In the read bench the charge is that of the last read, and the read before it gets a tenth of it,
so the ratio stays near 10 wherever the amplifier is not clipped.

[Table {code gain "charge (e-)" run "last read, dark-subtracted (V)" ratio "read time (us)" "follower pair (V)" "power (uW)" "run time (min)"} $read_rows]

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
append text [format "\n\nThe %d runs took %.0f minutes, %d at a time." [llength $variants] $total_minutes $parallel]
if {[llength $variants] < $all_variants} {
    append text [format " This run covers %d of the %d variants, those chosen on the command\
        line (%s), so it is not a whole record." [llength $variants] $all_variants [join $selected {, }]]
}
append text \n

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
