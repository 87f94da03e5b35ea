# pkgIndex.tcl for the bench measurement packages (benches).
package ifneeded mirror_measure 0.1 [list source [file join $dir mirror_measure.tcl]]
