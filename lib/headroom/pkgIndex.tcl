# pkgIndex.tcl for the headroom package (lib/headroom).
package ifneeded headroom 0.1 [list source [file join $dir headroom.tcl]]
