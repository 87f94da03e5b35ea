# ----------------------------------------------------------------------
# test_sizing.tcl: mirror sizing from design points, checked per corner
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tiles sizes.tcl]

set corners [dict keys [headroom::corners]]
set good {size 2x2 ratio 1:1 id 7.704e-6 l_src 2e-6 l_cas 1e-6 l_rep 5e-6}

proc sized {design} {
    dict set tiles::mirror_design probe $design
    return [tiles::mirror_sizing probe]
}

proc errmsg {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error: $msg"
}

# ======================================================================
# Built design points
# ======================================================================

test built-margins {both built tiles hold every device saturated at the five corners} -body {
    set out {}
    foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
        set margins [dict get [tiles::mirror_sizing $cell] margins]
        lappend out [lsort [dict keys $margins]] \
            [expr {[tcl::mathfunc::min {*}[dict values $margins]] > 0.0}]
    }
    set out
} -result [list [lsort $corners] 1 [lsort $corners] 1]

test built-units {the sizing names the narrowest source and the widest cascode unit} -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    list [dict get $s src unit] [dict get $s src count] \
        [dict get $s cas unit] [dict get $s cas count] \
        [dict get $s sink count] [dict get $s follower count]
} -result {nmos_src 2 nmos_cas 2 1 1}

test built-ic {the 2x2 sources run at IC 10 and the cascodes near IC 1.3 at tt} -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    list [format %.2f [dict get $s src ic]] [format %.2f [dict get $s cas ic]] \
        [format %.3e [dict get $s id]]
} -result {10.00 1.29 7.704e-06}

test built-4x4-current {the 4x4 tile carries four times the current of the 2x2} -body {
    set small [tiles::mirror_sizing cascode_mirror_2x2]
    set large [tiles::mirror_sizing cascode_mirror_4x4]
    format %.3f [expr {[dict get $large id] / [dict get $small id]}]
} -result 4.000

# ======================================================================
# Replica
# ======================================================================

# The replica's gate voltage, less the cascode's VGS, sets the source
# devices' VDS
test replica-pinch {the replica puts the sources 0.6 U_T above their v_dssat at tt} -body {
    set s [sized $good]
    set point [tiles::mirror_corner $s tt]
    set have [expr {[dict get $point vds src] / [dict get $point ut]}]
    expr {abs($have - [dict get $s src vdssat] - $tiles::replica_margin) < 0.01}
} -result 1

test replica-grid {the replica width lies on the 5 nm grid} -body {
    set w [dict get [sized $good] replica w]
    expr {abs($w / 5e-9 - round($w / 5e-9)) < 1e-6}
} -result 1

# ======================================================================
# Corner check
# ======================================================================

# At a third of the built current the source gate and the follower sit
# so low that the input cascode leaves saturation at fast_hot_low alone:
# the four other corners pass first.
test refuse-fast-hot-low {a design point that fails only at fast_hot_low is refused} -body {
    errmsg {sized [dict replace $good id 2.3e-6]}
} -match glob -result {tiles: probe: at fast_hot_low the cas device has *}

test corner-order {at a third of the current the input cascode fails at fast_hot_low only} -body {
    dict set tiles::mirror_design probe [dict replace $good id 2.3e-6]
    set sizing [tiles::mirror_size probe]
    set out {}
    foreach corner $corners {
        set point [tiles::mirror_corner $sizing $corner]
        set have [expr {[dict get $point vds cas] / [dict get $point ut]}]
        lappend out $corner [expr {$have >= [dict get $point cas vdssat]}]
    }
    set out
} -result {tt 1 slow_hot 1 slow_cold 1 fast_cold 1 fast_hot_low 0}

# ======================================================================
# Refused design points
# ======================================================================

foreach key {id l_src l_cas l_rep} {
    test missing-$key "a design point without $key is refused" -body {
        errmsg {sized [dict remove $good $key]}
    } -result "tiles: probe: the design point has no '$key'"

    foreach bad {0 -1e-6 NaN Inf 0x10 abc} {
        test bad-$key-$bad "$key = $bad is refused" -body {
            errmsg {sized [dict replace $good $key $bad]}
        } -result "tiles: probe: $key must be a finite number above zero, got '$bad'"
    }
}

foreach bad {1 1:0 0:1 a:b 1:1:1 1.5:1} {
    test bad-ratio-$bad "ratio $bad is refused" -body {
        errmsg {sized [dict replace $good ratio $bad]}
    } -match glob -result "tiles: probe: *"
}

test ratio-split {a 2x2 array cannot split 1:2} -body {
    errmsg {sized [dict replace $good ratio 1:2]}
} -result {tiles: probe: 4 slots do not split 1:2}

test bad-size {a 3x3 design point is refused} -body {
    errmsg {sized [dict replace $good size 3x3]}
} -result {tiles: probe: size must be 2x2 or 4x4, got '3x3'}

test no-unit {a length without a unit in the family is refused} -body {
    errmsg {sized [dict replace $good l_src 3e-6]}
} -result {tiles: no sg13_lv_nmos unit of L = 3 um in the kit's unit family}

test unknown-tile {an unknown tile is refused} -body {
    errmsg {tiles::mirror_sizing cascode_mirror_3x3}
} -match glob -result {tiles: no design point for 'cascode_mirror_3x3'*}

cleanupTests
