# Commands run at most N at a time, each with its output kept in a log

package provide runs 1.0

namespace eval runs {
    variable state
}

# jobs: a list of {name command ?text?}. A job with an empty command is not started; its text
# stands as its output. Returns a dict of name -> {output text minutes M}, and writes each
# output to LOG_FOLDER/name.log. The exit code is not kept: a command's figures are read by the
# caller from what it wrote.
proc runs::pool {jobs parallel log_folder} {
    variable state
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "runs::pool: parallel must be a positive integer, not \"$parallel\""
    }
    set names {}
    foreach job $jobs {
        set name [lindex $job 0]
        if {$name eq "" || [lsearch -exact $names $name] >= 0} {
            error "runs::pool: job names must be set and unique, \"$name\" is not"
        }
        lappend names $name
    }
    array unset state
    array set state [list jobs $jobs parallel $parallel folder $log_folder next 0 running 0 \
                         done 0 results [dict create]]
    file mkdir $log_folder
    Fill
    if {!$state(done)} {
        vwait [namespace current]::state(done)
    }
    return $state(results)
}

proc runs::Fill {} {
    variable state
    while {$state(running) < $state(parallel) && $state(next) < [llength $state(jobs)]} {
        set index $state(next)
        incr state(next)
        Launch $index
    }
    if {$state(running) == 0 && $state(next) >= [llength $state(jobs)]} {
        set state(done) 1
    }
}

proc runs::Launch {index} {
    variable state
    lassign [lindex $state(jobs) $index] name command text
    set state(output,$index) ""
    set state(started,$index) [clock seconds]
    if {[llength $command] == 0} {
        set state(output,$index) $text
        Finish $index
        return
    }
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        set state(output,$index) "cannot start [lindex $command 0]: $channel"
        Finish $index
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::Collect $index $channel]
    incr state(running)
    puts "started $name"
}

proc runs::Collect {index channel} {
    variable state
    append state(output,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr state(running) -1
    Finish $index
}

proc runs::Finish {index} {
    variable state
    set name [lindex $state(jobs) $index 0]
    set minutes [expr {([clock seconds] - $state(started,$index)) / 60.0}]
    set log [open [file join $state(folder) $name.log] w]
    puts -nonewline $log $state(output,$index)
    close $log
    dict set state(results) $name [dict create output $state(output,$index) minutes $minutes]
    puts [format "finished %s after %.1f min" $name $minutes]
    Fill
}

# A markdown table
proc runs::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[string repeat {---|} [llength $header]]"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}
