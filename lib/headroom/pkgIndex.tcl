# ----------------------------------------------------------------------
# pkgIndex.tcl: package index of the headroom rule
# ----------------------------------------------------------------------

package ifneeded headroom 0.1 [list source [file join $dir headroom.tcl]]
