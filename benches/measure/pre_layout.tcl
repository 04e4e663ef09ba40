#!/usr/bin/env tclsh
# A bench and its post on the extracted core with the kit's pre-layout device geometry

namespace eval pre_layout {}

proc pre_layout::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string map [list \r ""] $text]
}

proc pre_layout::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Every pre_layout=0 of the netlist set to 1
# Under pre_layout=0 the kit's models leave the overlap and fringe to the extractor, and Magic adds
# none. A netlist with no such device, or with any other value left, is refused, because it would
# not be the kit's whole model.
proc pre_layout::whole_model {text} {
    set count [regsub -all -nocase {\mpre_layout\s*=\s*0(?![\w.])} $text pre_layout=1 text]
    if {$count == 0} {
        error "the netlist holds no pre_layout=0"
    }
    set left [dict create]
    foreach {match value} [regexp -all -inline -nocase {\mpre_layout\s*=\s*(\S+)} $text] {
        if {$value ne "1"} {
            dict incr left $value
        }
    }
    if {[dict size $left] > 0} {
        set counts {}
        dict for {value number} $left {
            lappend counts "$number with pre_layout=$value"
        }
        error "devices left with another pre_layout: [join $counts {, }]"
    }
    return $text
}

# Subcircuit names defined in a SPICE text, lower case
proc pre_layout::subckts {text} {
    set names {}
    foreach {match name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# The bench deck with its includes inlined, as signoff runs it
# An include that defines cells of the netlist is dropped, as is a model library, because the
# header and the netlist bring their own. Paths are from the project's root, and $ROOT is that root.
proc pre_layout::expand {text root cells {depth 0}} {
    if {$depth > 10} {
        error "includes nested more than 10 deep"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*\.inc(?:lude)?\s+(?:"([^"]*)"|'([^']*)'|(\S+))} $line -> double single bare]} {
            lappend lines [string map [list {$ROOT} $root] $line]
            continue
        }
        set path [string map [list {$ROOT} $root] "$double$single$bare"]
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $root $path]
        }
        set included [read_file $path]

        set defined [subckts $included]
        set shared {}
        foreach name $defined {
            if {$name in $cells} {
                lappend shared $name
            }
        }
        if {[llength $shared] == 0} {
            lappend lines {*}[expand $included $root $cells [expr {$depth + 1}]]
        } elseif {[llength $shared] < [llength $defined]} {
            error "$path defines cells of the netlist ([join $shared {, }]) next to other subcircuits"
        }
    }
    return $lines
}

# Title line, header, netlist, then the rest of the deck
proc pre_layout::deck {bench header netlist root} {
    set lines [split [read_file $bench] \n]
    set body [expand [join [lrange $lines 1 end] \n] $root [subckts [read_file $netlist]]]
    return [join [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}$body] \n]
}

# Each co-simulation image behind a link in the run folder
# Icarus's shim for ngspice misreads an image path with a dot in a folder name (a checkout under
# /tmp/tmp.XXXX loaded no ports and hung), so the deck names the image by a link with none, as
# signoff does for its own decks. Returns the deck text and the links as name and target.
proc pre_layout::image_links {text} {
    set links {}
    set index 0
    set out ""
    set rest $text
    while {[regexp -indices {sim_args\s*=\s*\[\s*"([^"]+)"} $rest whole path]} {
        set target [string range $rest {*}$path]
        if {![file isfile $target]} {
            error "no co-simulation image $target"
        }
        set name cosim_image_$index
        incr index
        lappend links $name [file normalize $target]
        append out [string range $rest 0 [expr {[lindex $path 0] - 1}]] ./$name
        set rest [string range $rest [expr {[lindex $path 1] + 1}] end]
    }
    return [list "$out$rest" $links]
}

# ngspice goes on after most errors and still exits 0, so its log is read as well.
proc pre_layout::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|failed!|aborted|timestep too small} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Figures printed by a post, each checked to be a number
proc pre_layout::figures {text} {
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
        incr count
    }
    if {$count == 0} {
        error "the post printed no figure"
    }
    return $count
}

proc pre_layout::main {arguments} {
    global env

    if {[llength $arguments] != 2} {
        puts stderr "usage: pre_layout.tcl BENCH.sp POST.tcl"
        exit 2
    }
    lassign $arguments bench post
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
        if {![info exists env($name)]} {
            puts stderr "pre_layout: $name is not set"
            exit 2
        }
    }
    # ngspice's threads and compiled models come from signoff's init file
    if {![file isfile [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        puts stderr "pre_layout: no .spiceinit in $env(SPICE_USERINIT_DIR)"
        exit 2
    }
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set run [file normalize $env(SIGNOFF_DIR)]

    if {[catch {
        set netlist [file join $run cells_pre_layout.spice]
        write_file $netlist [whole_model [read_file $env(SIGNOFF_NETLIST)]]
        set deck [file join $run run.sp]
        lassign [image_links [deck [file join $root $bench] [file normalize $env(SIGNOFF_HEADER)] $netlist $root]] text links
        foreach {name target} $links {
            file delete [file join $run $name]
            file link -symbolic [file join $run $name] $target
        }
        write_file $deck "$text\n"
    } message]} {
        puts stderr "pre_layout: $message"
        exit 1
    }

    # simulation
    set log [file join $run run.log]
    cd $run
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $root
    set errors [log_errors [read_file $log]]
    if {!$status} {
        set message "exit status 0"
    }
    if {$status || [llength $errors] > 0} {
        puts stderr "pre_layout: ngspice failed on $deck ($message), log in $log:"
        puts stderr [join [lrange $errors 0 9] \n]
        exit 1
    }

    # post
    if {[catch {exec tclsh [file join $root $post] 2>@stderr} output]} {
        puts stderr "pre_layout: $post failed: $output"
        exit 1
    }
    if {[catch {figures $output} message]} {
        puts stderr "pre_layout: $post: $message"
        exit 1
    }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pre_layout::main $argv
}
