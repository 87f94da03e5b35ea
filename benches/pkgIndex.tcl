# ----------------------------------------------------------------------
# pkgIndex.tcl: package index of the bench measurements
# ----------------------------------------------------------------------

package ifneeded mirror_measure 0.1 [list source [file join $dir mirror_measure.tcl]]
package ifneeded caps_measure 0.1 [list source [file join $dir caps_measure.tcl]]
package ifneeded cap_ratio 0.1 [list source [file join $dir cap_ratio.tcl]]
package ifneeded pair_offset 0.1 [list source [file join $dir pair_offset.tcl]]
package ifneeded bias_measure 0.1 [list source [file join $dir bias_measure.tcl]]
package ifneeded sources_measure 0.1 [list source [file join $dir sources_measure.tcl]]
package ifneeded ota_measure 0.1 [list source [file join $dir ota_measure.tcl]]
package ifneeded ramp_measure 0.1 [list source [file join $dir ramp_measure.tcl]]
package ifneeded comparator_search 0.1 [list source [file join $dir comparator_search.tcl]]
