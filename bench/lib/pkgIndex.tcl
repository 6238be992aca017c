package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded loopmodel 1.0 [list source [file join $dir loopmodel.tcl]]
package ifneeded logic_icarus 1.0 [list source [file join $dir logic_icarus.tcl]]
