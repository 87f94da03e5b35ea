# ----------------------------------------------------------------------
# test_dsm2_kit_lvs.tcl: kit LVS deck on the comparator
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# make kit-lvs leaves the comparator out while the deck does not match it
test kit-lvs-comparator {the kit's KLayout LVS deck matches the comparator} -body {
    foreach path [list [file join $root build dsm2 comparator.gds] [file join $root build dsm2 comparator.cdl]] {
        if {![file exists $path]} {
            error "no $path: run make first"
        }
    }
    set status [catch {
        exec env KIT=ihp-sg13g2 [info nameofexecutable] [file join $root checks kit_lvs.tcl] \
            [file join $scratch kit_lvs] [file join $root build dsm2] comparator 2>@1
    } output]
    list $status [string trim $output]
} -match glob -result {0 {kit_lvs: comparator *PASS*}}

cleanupTests
file delete -force $scratch
