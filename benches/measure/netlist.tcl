# Flat device list of a SPICE hierarchy, for terminal-pair checks

package require Tcl 8.6
package provide netlist 1.0

namespace eval netlist {}

# Logical lines of a SPICE file: continuations joined, comments dropped, lower case
proc netlist::Lines {path} {
    if {![file isfile $path]} {
        error "netlist: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach raw [split [string map [list \r ""] $text] \n] {
        set line [string trim [regsub {\s\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return [string tolower $lines]
}

# Subcircuit definitions of the files: name -> {ports instances}
# An instance is {name nets subckt}; only X lines are kept.
proc netlist::read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set current ""
        foreach line [Lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set key [lindex $words 0]
            if {$key eq ".subckt"} {
                if {$current ne ""} {
                    error "netlist: $path opens .subckt $current twice"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                set instances {}
            } elseif {$key eq ".ends"} {
                if {$current eq ""} {
                    error "netlist: $path has .ends outside a subcircuit"
                }
                dict set subckts $current [list $ports $instances]
                set current ""
            } elseif {$current ne "" && [string index $key 0] eq "x"} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    error "netlist: $path: instance $key has no subcircuit name"
                }
                lappend instances [list $key [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
        }
        if {$current ne ""} {
            error "netlist: $path ends inside .subckt $current"
        }
    }
    return $subckts
}

# Leaf instances under an instance of top, as {path subckt nets}, with the
# ngspice names: inner nets get the instance path, ports take the outer net.
# Ground and the top's ports keep their own names.
proc netlist::flatten {subckts top path outer} {
    if {![dict exists $subckts $top]} {
        error "netlist: no subcircuit $top"
    }
    lassign [dict get $subckts $top] ports instances
    if {[llength $ports] != [llength $outer]} {
        error "netlist: $path connects [llength $outer] nets to $top, which has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $outer {
        dict set map $port $net
    }

    set leaves {}
    foreach instance $instances {
        lassign $instance name nets subckt
        set here "$path.$name"
        set mapped {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } elseif {$net eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped "$path.$net"
            }
        }
        if {[dict exists $subckts $subckt]} {
            lappend leaves {*}[flatten $subckts $subckt $here $mapped]
        } else {
            lappend leaves [list $here $subckt $mapped]
        }
    }
    return $leaves
}

# Terminal pairs {label net_a net_b} of the leaves whose subcircuit is in kinds
proc netlist::mos_pairs {leaves kinds} {
    set names {d g s b}
    set pairs {}
    foreach leaf $leaves {
        lassign $leaf path subckt nets
        if {$subckt ni $kinds} {
            continue
        }
        if {[llength $nets] != 4} {
            error "netlist: $path ($subckt) has [llength $nets] terminals, not 4"
        }
        for {set i 0} {$i < 3} {incr i} {
            for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
                set a [lindex $nets $i]
                set b [lindex $nets $j]
                if {$a ne $b} {
                    lappend pairs [list "$path [lindex $names $i][lindex $names $j]" $a $b]
                }
            }
        }
    }
    return $pairs
}

# Net names below prefix as a flat extraction writes them, where x1.n becomes x1_n
proc netlist::flat_below {nets prefix} {
    set renamed {}
    foreach net $nets {
        if {[string first $prefix $net] == 0} {
            set net $prefix[string map {. _} [string range $net [string length $prefix] end]]
        }
        lappend renamed $net
    }
    return $renamed
}

# Name of the one instance of cell inside the subcircuit parent
proc netlist::instance_of {subckts parent cell} {
    if {![dict exists $subckts $parent]} {
        error "netlist: no subcircuit $parent"
    }
    set found {}
    foreach instance [lindex [dict get $subckts $parent] 1] {
        if {[lindex $instance 2] eq $cell} {
            lappend found [lindex $instance 0]
        }
    }
    if {[llength $found] != 1} {
        error "netlist: $parent has [llength $found] instances of $cell, not one"
    }
    return [lindex $found 0]
}
