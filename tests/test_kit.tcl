# ----------------------------------------------------------------------
# test_kit.tcl: kit loading and look-ups
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit kit.tcl]

test kit-known "the kit folder lists ihp-sg13g2 and nothing else" -body {
    kit::known
} -result ihp-sg13g2

test kit-nokit "a kit with no description fails with its name" -body {
    kit::load nokit
} -returnCodes error -result "kit: no description of kit 'nokit' in lib/kit (known: ihp-sg13g2)"

test kit-no-pdk-root "loading without PDK_ROOT fails clearly" -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    kit::load ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "kit: PDK_ROOT is not set*"

test kit-not-installed "a PDK_ROOT without the kit fails clearly" -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory empty_pdk_root]
} -body {
    kit::load ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "kit: kit 'ihp-sg13g2' is not installed under PDK_ROOT*"

test kit-load "the kit loads and names its devices" -body {
    kit::load ihp-sg13g2
    list [kit::get devices nmos] [kit::get devices pmos] [kit::get devices mim]
} -result {sg13_lv_nmos sg13_lv_pmos cap_cmim}

test kit-units "unit cells are sized in um" -body {
    list [kit::get units nmos_src w] [kit::get units nmos_src l] \
        [kit::get units nmos_cas w] [kit::get units nmos_cas l]
} -result {1.0 2.0 4.0 1.0}

test kit-grid "the router's grid, stub overlap and labels are kit values in um" -body {
    list [kit::get grid snap] [kit::get grid stub_overlap]  [kit::get labels height] [kit::get labels text_size]
} -result {0.005 0.01 0.60 0.20}

test kit-missing-key "a missing key fails with the table and key" -body {
    kit::get units nmos_huge
} -returnCodes error -result "kit: ihp-sg13g2 has no 'nmos_huge' in units"

test kit-leaf-files "every leaf cell that the kit names is drawn" -body {
    set missing {}
    dict for {key unit} $kit::units {
        foreach field {cell dummy} {
            set file [file join $root cells leaf [dict get $unit $field].mag]
            if {![file exists $file]} { lappend missing $file }
        }
    }
    dict for {key tie} $kit::ties {
        set file [file join $root cells leaf [dict get $tie cell].mag]
        if {![file exists $file]} { lappend missing $file }
    }
    dict for {key cell} $kit::vias {
        set file [file join $root cells leaf $cell.mag]
        if {![file exists $file]} { lappend missing $file }
    }
    set missing
} -result {}

# Kit-specific names stay in lib/kit and cells/leaf
test kit-only-in-kit-file "no other Tcl source names a kit device or layer" -body {
    set hits {}
    foreach file [glob -directory [file join $root lib tiles] *.tcl] {
        set text [read [set channel [open $file]]]
        close $channel
        foreach word {sg13_lv_nmos sg13_lv_pmos cap_cmim metal1 metal2 metal3 ptap ndiff} {
            if {[string first $word $text] >= 0} { lappend hits "[file tail $file]: $word" }
        }
    }
    set hits
} -result {}

cleanupTests
