package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded netlist 1.0 [list source [file join $dir netlist.tcl]]
package ifneeded runs 1.0 [list source [file join $dir runs.tcl]]
