# ----------------------------------------------------------------------
# test_leaf.tcl: leaf cells against Magic's full rule deck
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# A leaf alone can break only the rules that its tile settles: latch-up
# distance to a tie, and the area of a via pad that a track continues.
set context_rules {
    gs_nmos_src        {LU.b}
    gs_nmos_src_dummy  {LU.b}
    gs_nmos_cas        {LU.b}
    gs_nmos_cas_dummy  {LU.b}
    gs_pmos_src        {LU.a}
    gs_pmos_src_dummy  {LU.a}
    gs_ptap            {}
    gs_ntap            {}
    gs_via1            {M2.d}
    gs_via2            {M2.d M3.d}
    gs_via123          {M3.d}
}

source lib/kit/kit.tcl
kit::load ihp-sg13g2
set output [exec magic -dnull -noconsole -rcfile $kit::magicrc tests/leaf_drc.tcl 2>@1]
set report {}
foreach line [split $output \n] {
    if {[regexp {^leaf (\S+) (\S+) (\d+)$} $line -> cell rule count]} {
        dict lappend report $cell $rule
    }
}

test leaf-all-checked "Magic checked every leaf cell" -body {
    lsort [dict keys $report]
} -result [lsort [dict keys $context_rules]]

dict for {cell allowed} $context_rules {
    test leaf-$cell "$cell breaks no rule but those its tile settles" -body {
        set extra {}
        foreach rule [dict get $report $cell] {
            if {$rule ne "clean" && $rule ni $allowed} { lappend extra $rule }
        }
        set extra
    } -result {}
}

cleanupTests
