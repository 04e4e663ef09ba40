#!/usr/bin/env tclsh
# Shortest bench of each block at the crossings of the specification's ranges
# usage: crossings.tcl RUN_FOLDER DOCUMENT ?BLOCK:CROSSING ...?

set usage "usage: crossings.tcl RUN_FOLDER DOCUMENT ?BLOCK:CROSSING ...?\n(with BLOCK:CROSSING, only those cases run, for example loops:ss_hot)"
if {[llength $argv] < 2} {
    puts stderr $usage
    exit 2
}
set selected [lassign $argv runs document]

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require runs

set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set parallel 3
set generator benches/crossings/crossings.tcl

# Project configurations whose library, models, benches and rows the crossings reuse
set projects {
    core   signoff/column_core.toml
    column signoff/column.toml
}

# Crossings: name, process, passives, VDDA, VDDL, temperature, meaning
set crossings {
    {ss_cold_3v63 ss wcs 3.63 1.2  -40 "slow and cold at the highest VDDA"}
    {ss_hot       ss wcs 3.3  1.2  105 "slow and hot"}
    {ff_hot_2v97  ff bcs 2.97 1.2  105 "fast and hot at the lowest VDDA"}
    {ff_cold      ff bcs 3.3  1.2  -40 "fast and cold"}
    {vddl_low     tt typ 3.63 1.08  27 "lowest VDDL against the highest VDDA"}
    {ss_bcs       ss bcs 2.97 1.08 -40 "ss_cold with best-case passives"}
    {ff_wcs       ff wcs 3.63 1.32 105 "ff_hot with worst-case passives"}
    {tt           tt typ 3.3  1.2   27 "typical, the reference for line_high"}
}
set all_crossings {ss_cold_3v63 ss_hot ff_hot_2v97 ff_cold vddl_low ss_bcs ff_wcs}

# Blocks: name, configuration, bench, crossings, what the bench covers
set blocks [list \
    [list core      core   cg        $all_crossings \
         "pixel, column source and amplifier (extracted), alone"] \
    [list loops     column stability $all_crossings \
         "amplifier and gain array loops, amplifying and in reset"] \
    [list column    column gain64    {ss_cold_3v63 ss_hot ff_hot_2v97 ff_cold ss_bcs ff_wcs} \
         "whole column with level shifters, CDS and the co-simulated sequencer"] \
    [list read      column read      {ss_cold_3v63 ss_hot ff_hot_2v97} \
         "whole column, the 0, 100 and 1000 e- reads at gain 8 with the co-simulated sequencer"] \
    [list powerup   column powerup   {vddl_low} \
         "whole column, first reads after a VDDA ramp with VDDL absent"] \
    [list line_high column line_high [concat tt $all_crossings] \
         "whole column, column source on with no row selected before the first read"] \
]

# The column's benches take minutes and the rest seconds, so these start first and the three
# slots end together
set slow_benches {powerup read gain64 line_high}

# Tools and files

set missing {}
foreach tool [list $signoff ngspice iverilog /usr/bin/time] {
    if {[auto_execok $tool] eq ""} {
        lappend missing "the tool $tool"
    }
}
foreach path [concat [dict values $projects] \
                  {build/rtl/sequencer.vvp build/va/pinned_pd.osdi build/gds/column_core.gds}] {
    if {![file exists $path]} {
        lappend missing $path
    }
}
if {[llength $missing] > 0} {
    puts stderr "crossings: no run can be made without [join $missing {, }]"
    exit 2
}

proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# TOML sections

# A file as a list of {header lines}, with its top-level lines under the header ""
proc Sections {path} {
    set sections {}
    set header ""
    set lines {}
    foreach line [split [ReadText $path] \n] {
        if {[regexp {^\s*(\[\[?[A-Za-z_.]+\]\]?)\s*(#.*)?$} $line -> next]} {
            lappend sections [list $header $lines]
            set header $next
            set lines {}
        } else {
            lappend lines $line
        }
    }
    lappend sections [list $header $lines]
    return $sections
}

# A configuration and the files it includes, the included ones first
proc Chain {path} {
    set chain {}
    foreach line [lindex [Sections $path] 0 1] {
        if {[regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
            set chain [concat $chain [Chain $included]]
        }
    }
    lappend chain $path
    return $chain
}

# Generated configurations
# Each one is a project configuration with its included specification written out in full, the
# crossings in place of the locked corners and no faults. A row stated at named corners alone
# (read_ratio_typical or column_power, say) is left out, because --corner overrides a row's
# corners and would judge it at every crossing. It includes no locked file, and it is
# written under the run folder, so CI never runs it. It is written afresh on every run because
# the project's configurations are still changing.

proc CornerText {crossing} {
    lassign $crossing name process passives vdda vddl temp
    set text "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\n"
    append text "vdd = $vdda\ntemp = $temp\n"
    if {$passives ne "typ"} {
        foreach kind {res cap hbt} {
            append text "$kind = \"$passives\"\n"
        }
    }
    append text "params = {vddl = $vddl}\n"
    return $text
}

proc Configuration {key} {
    global projects crossings
    set top ""
    set body ""
    foreach path [Chain [dict get $projects $key]] {
        foreach section [Sections $path] {
            lassign $section header lines
            if {$header eq ""} {
                foreach line $lines {
                    if {[regexp {^\s*[A-Za-z_]+\s*=} $line] && ![regexp {^\s*include\s*=} $line]} {
                        append top $line \n
                    }
                }
            } elseif {$header eq {[[spec]]} && [lsearch -regexp $lines {^\s*corners\s*=}] >= 0} {
                continue
            } elseif {$header ni {{[[corner]]} {[[fault]]}}} {
                append body $header \n [string trimright [join $lines \n]] \n\n
            }
        }
    }
    foreach crossing $crossings {
        append body [CornerText $crossing] \n
    }
    return "$top\n$body"
}

# Cases, slow benches first

set cases {}
foreach block $blocks {
    lassign $block name key bench names
    foreach crossing $names {
        lappend cases [list $name $key $bench $crossing]
    }
}
set ordered {}
foreach bench $slow_benches {
    lappend ordered {*}[lsearch -all -inline -index 2 -exact $cases $bench]
}
foreach case $cases {
    if {[lindex $case 2] ni $slow_benches} {
        lappend ordered $case
    }
}
set cases $ordered

# A selection on the command line keeps only the cases it names
set all_cases [llength $cases]
if {[llength $selected] > 0} {
    set names [lmap case $cases {string cat [lindex $case 0] : [lindex $case 3]}]
    set unknown [lmap item $selected {expr {$item in $names ? [continue] : $item}}]
    if {[llength $unknown] > 0} {
        puts stderr "crossings: no case [join $unknown {, }]; the cases are [join $names {, }]"
        puts stderr $usage
        exit 2
    }
    set cases [lmap case $cases {
        expr {"[lindex $case 0]:[lindex $case 3]" in $selected ? $case : [continue]}
    }]
}

file delete -force $runs
file mkdir [file join $runs config] [file join $runs cases]
set configs [dict create]
set config_errors [dict create]
foreach key [dict keys $projects] {
    set generated [file join $runs config crossings_$key.toml]
    dict set configs $key $generated
    if {[catch {WriteText $generated [Configuration $key]} message]
        || [catch {exec $signoff validate $generated 2>@1} message]} {
        dict set config_errors $key [lindex [split [string trim $message] \n] end]
    }
}

proc CaseName {case} {
    lassign $case block key bench crossing
    return ${block}_$crossing
}

# Runs, at most $parallel at a time

set jobs {}
foreach case $cases {
    lassign $case block key bench crossing
    set name [CaseName $case]
    if {[dict exists $config_errors $key]} {
        lappend jobs [list $name {} \
                          "SIGNOFF ERROR: generated configuration: [dict get $config_errors $key]"]
        continue
    }
    set folder [file join $runs cases $name]
    lappend jobs [list $name [list /usr/bin/time -f "%U %S" -o $folder.time \
                                  $signoff sim [dict get $configs $key] $bench --corner $crossing \
                                  -j 1 --out $folder]]
}
set begun [clock seconds]
set stamp [clock format $begun -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set outputs [runs::pool $jobs $parallel [file join $runs cases]]
set wall_minutes [expr {([clock seconds] - $begun) / 60.0}]

# What signoff printed: the bench's line of figures, or its reason for failing, and its row lines

proc Printed {index} {
    global cases outputs
    lassign [lindex $cases $index] block key bench crossing
    set lines [split [string trim [dict get $outputs [CaseName [lindex $cases $index]] output]] \n]
    set figures ""
    set reason ""
    set summary [lsearch -inline -regexp $lines "^$bench $crossing: "]
    if {[regexp "^$bench $crossing: (\[A-Za-z_\]\[A-Za-z0-9_\]*=.*)\$" $summary -> text]} {
        set figures [dict create]
        foreach item [split $text ,] {
            if {[regexp {^\s*([^=]+)=(\S+)\s*$} $item -> figure value]} {
                dict set figures $figure [string map {.. " to "} $value]
            }
        }
    } elseif {$summary ne ""} {
        set reason [string range $summary [string length "$bench $crossing: "] end]
    } else {
        set reason [lsearch -inline -regexp $lines {^SIGNOFF ERROR}]
        if {$reason eq ""} {
            set reason "signoff printed no line for the run: [lindex $lines end]"
        }
    }
    set verdicts [lmap line [lsearch -all -inline -regexp $lines {^row }] {string range $line 4 end}]
    return [list $figures $reason $verdicts]
}

proc Cpu {name} {
    global runs
    set path [file join $runs cases $name.time]
    if {[catch {ReadText $path} text] || ![regexp {([0-9.]+)\s+([0-9.]+)\s*$} $text -> user system]} {
        return ""
    }
    return [expr {$user + $system}]
}

# Results

set results {}
set failures {}
set figure_tables [dict create]
set cpu_total 0.0
set cpu_known 1
set index 0
foreach case $cases {
    lassign $case block key bench crossing
    set name [CaseName $case]
    lassign [Printed $index] figures reason verdicts
    set cpu [Cpu $name]
    if {$cpu eq ""} {
        set cpu_known 0
        set cpu_text "n/a"
    } else {
        set cpu_total [expr {$cpu_total + $cpu}]
        set cpu_text [format %.0f $cpu]
    }

    if {$figures eq ""} {
        set status error
        set rows [list "error: [string map {| /} $reason]"]
        lappend failures "$bench at $crossing did not complete: $reason"
    } else {
        set status completed
        set rows $verdicts
        if {[llength $rows] == 0} {
            set rows [list "no row judges its figures"]
        }
        foreach verdict $verdicts {
            if {![regexp {^[^,]+, met\M} $verdict]} {
                lappend failures "$bench at $crossing: row $verdict"
            }
        }
        dict for {figure value} $figures {
            dict set figure_tables $bench $figure $crossing $value
        }
    }
    lappend results [list $block $bench $crossing $status [join $rows "<br>"] $cpu_text]
    incr index
}

# Document


set crossing_rows [lmap crossing $crossings {lrange $crossing 0 6}]
set block_rows {}
foreach block $blocks {
    lassign $block name key bench names about
    lappend block_rows [list $name $bench [dict get $projects $key] $about [join $names {, }]]
}

set order [lmap crossing $crossings {lindex $crossing 0}]
set figure_text ""
foreach block $blocks {
    lassign $block name key bench names
    if {$name ni [lmap case $cases {lindex $case 0}]} {
        append figure_text "\n\n### $bench\n\nNot run this time."
        continue
    }
    if {![dict exists $figure_tables $bench]} {
        append figure_text "\n\n### $bench\n\nNo run of $bench completed."
        continue
    }
    set table [dict get $figure_tables $bench]
    set ran [lmap case $cases {expr {[lindex $case 0] eq $name ? [lindex $case 3] : [continue]}}]
    set columns [lmap crossing $order {expr {$crossing in $ran ? $crossing : [continue]}}]
    set lines {}
    foreach figure [dict keys $table] {
        set line [list $figure]
        foreach crossing $columns {
            lappend line [expr {[dict exists $table $figure $crossing] ? [dict get $table $figure $crossing] : "none"}]
        }
        lappend lines $line
    }
    append figure_text "\n\n### $bench\n\n" [runs::table [concat figure $columns] $lines]
}

set cpu_line [format "The %d runs took %.1f minutes of wall time, %d at a time" \
                  [llength $cases] $wall_minutes $parallel]
if {$cpu_known} {
    append cpu_line [format ", and %.1f CPU minutes." [expr {$cpu_total / 60.0}]]
} else {
    append cpu_line ". The CPU time of some runs was not recorded."
}
if {[llength $cases] < $all_cases} {
    append cpu_line [format " This run covers %d of the %d cases, those chosen on the command\
        line (%s), so it is not a whole record." [llength $cases] $all_cases [join $selected {, }]]
}

set text [string trim [subst {
Generated by `make crossings` ($generator), run on $stamp. Do not edit it, run it again.

# Crossings of the dunlin column

The locked corners (tt, ss_cold and ff_hot) pair slow devices with a cold, low supply and fast
devices with a hot, high one. The specification's ranges allow other combinations, so we run the
shortest bench of each block once at each crossing below. VDDA may range from 2.97 to 3.63 V, VDDL
from 1.08 to 1.32 V and the temperature from -40 to 105 C. Where a crossing does not name VDDL, it
is at its nominal 1.2 V. The passives (res, cap and hbt in the PDK's corner libraries) follow the
devices as in the locked corners, except in ss_bcs and ff_wcs.

Each case is one `signoff sim` run at a crossing. The configuration it runs is generated from the
project's own (signoff/column.toml or signoff/column_core.toml) with the specification's rows
written into it, the crossings in place of the locked corners and no faults. signoff judges every
row that holds a figure of the bench, and its verdict lines are quoted below as they were printed.
None of this is a sign-off, and the runs are not part of CI.

## Crossings

[runs::table {crossing process passives "VDDA (V)" "VDDL (V)" "temperature (C)" meaning} $crossing_rows]

## Blocks and their benches

[runs::table {block bench "taken from" covers crossings} $block_rows]

The cg and stability benches have no VDDL supply, so at vddl_low they run at tt with VDDA at
3.63 V. The gain64 bench is not run at vddl_low, where the powerup bench stands for the whole
column. The powerup bench is the longest of the column's benches and is run at vddl_low alone.

The line_high bench (benches/line_high.sp) runs the whole column with its line keeper,
driven by sources at VDDL level in the sequencer's read windows instead of the co-simulated
sequencer. The column source is turned on 8 us before the row is selected, so the line first
rises as far as it can with no row selected. The first dark read follows, and a normal dark read
8 us later, with the transfer gate off throughout. The follower figure (sf_stress_v, the largest
voltage across any pair of the follower's terminals over the run) is held to the project's row
line_high_follower_rating. The keeper's own figure (keeper_stress_v) and the figures that compare
the first read with the second are not judged.

The read bench runs the column's reads of 0, 100 and 1000 e- at gain 8, with the bench's
reference vref at 0.85 V, at ss_hot, ff_hot_2v97 and ss_cold_3v63, the last because the line_high
bench's follower pair is largest there. Its rows are the specification's read_ratio (9.8 to
10.2), read_time and follower_rating. The rows that the specification states at tt alone
(read_ratio_typical, read_time_typical and column_power, among others) are left out of the
generated configurations, because a run at a named corner judges every row of its bench there.

The bright, noise and offset benches and the sequencer's own tests are not run at any crossing.

## Results

[runs::table {block bench crossing run "signoff's verdict" "CPU (s)"} $results]

$cpu_line

## Failures

}]]
if {[llength $failures] == 0} {
    append text "\n\nEvery case completed and met every row that judged it."
} else {
    append text "\n\n"
    foreach failure $failures {
        append text "- $failure\n"
    }
    set text [string trimright $text]
}
append text "\n\n## Figures\n\nEvery figure that signoff printed for each bench, by crossing. A figure"
append text " printed more than once in a run (once per state or read) is given as its range."
append text $figure_text \n

WriteText $document $text

# Summary

if {[llength $failures] == 0} {
    puts "crossings: all [llength $cases] cases completed and met their rows, see $document"
    exit 0
}
puts stderr "crossings: [llength $failures] failures in [llength $cases] cases, see $document"
foreach failure $failures {
    puts stderr "  $failure"
}
exit 1
