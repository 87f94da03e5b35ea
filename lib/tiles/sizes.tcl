# ----------------------------------------------------------------------
# sizes.tcl: sizing of every tile that the project builds
# ----------------------------------------------------------------------

namespace eval tiles {
    variable lib_dir [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $tiles::lib_dir headroom]
package require headroom
if {![info exists ::kit::name]} {
    source [file join $tiles::lib_dir kit kit.tcl]
    kit::load ihp-sg13g2
}

# ======================================================================
# Design points
# ======================================================================

# The source devices run at IC 10, so that their gate voltage leaves the
# input cascode in saturation at slow_hot; the cascode units are four
# times wider and half as long, which puts them near IC 1.25.
set tiles::mirror_design {
    cascode_mirror_2x2 {size 2x2 ratio 1 ic_src 10}
    cascode_mirror_4x4 {size 4x4 ratio 1 ic_src 10}
}

# ======================================================================
# Sizing dictionaries
# ======================================================================

proc tiles::mirror_sizing {cell {corner tt}} {
    variable mirror_design
    if {![dict exists $mirror_design $cell]} {
        error "tiles: no design point for '$cell' (known: [dict keys $mirror_design])"
    }
    set design [dict get $mirror_design $cell]
    regexp {^(\d)x\d$} [dict get $design size] -> n
    set units [expr {$n * $n / 2}]

    set src_unit [kit::get units nmos_src]
    set cas_unit [kit::get units nmos_cas]
    set device [dict get $src_unit device]
    set l_src [expr {[dict get $src_unit l] * 1e-6}]
    set l_cas [expr {[dict get $cas_unit l] * 1e-6}]
    set wl_src [expr {$units * [dict get $src_unit w] / [dict get $src_unit l]}]
    set wl_cas [expr {$units * [dict get $cas_unit w] / [dict get $cas_unit l]}]

    # Drain current from the source devices' IC, then the cascode's IC
    set ic_src [dict get $design ic_src]
    set id [expr {$ic_src * [headroom::ispec $device $l_src $corner] * $wl_src}]
    set ic_cas [expr {$id / ([headroom::ispec $device $l_cas $corner] * $wl_cas)}]

    return [dict create cell $cell size [dict get $design size] \
        ratio [dict get $design ratio] id $id \
        src [headroom::size $device $id $ic_src $l_src $corner] \
        cas [headroom::size $device $id $ic_cas $l_cas $corner]]
}
