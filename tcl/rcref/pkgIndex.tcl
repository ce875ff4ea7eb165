package ifneeded rcref::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded rcref::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded rcref::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded rcref::flow 1.0 [list source [file join $dir flow.tcl]]
