# ----------------------------------------------------------------------
# test_mirror_arrays.tcl: arrays of the multi-output mirror
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]

# ======================================================================
# Helpers
# ======================================================================

# Devices of an array whose count or centroid is off the grid's centre
proc off_centre {array counts} {
    set grid [dict get $array grid]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set off {}
    dict for {name entry} [grid_centroids $grid] {
        lassign $entry count column row
        if {$count != [dict get $counts $name] || abs($column - ($cols - 1) / 2.0) > 1e-9
                || abs($row - ($rows - 1) / 2.0) > 1e-9} {
            lappend off $name $entry
        }
    }
    return $off
}

proc errmsg {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error: $message"
}

# An NMOS mirror of the first bias cell's counts, its outputs in the order given
proc nmos_mirror {outputs {grid {4 8}}} {
    return [dict create unit nmos_w1_l5 gate IBIAS diode {MNI 6} outputs $outputs grid $grid]
}
proc nmos_cascodes {devices {grid {5 17}}} {
    return [dict create unit nmos_w4_l2 gate VCN devices $devices grid $grid]
}

set outputs {{MNS1 6 n1} {MNS4 10 n4} {MNS5 6 n5}}
set cascodes {{MNC1 MNS1 22 VBP} {MNC4 MNS4 37 VCP} {MNC5 MNS5 22 VTAIL}}

# ======================================================================
# Centroids
# ======================================================================

foreach {label order} [list ascending $outputs descending [lreverse $outputs]] {
    test centroid-sources-$label "unequal source counts, $label, share the centre" -body {
        set array [lindex [tiles::mirror_arrays [nmos_mirror $order]] 0]
        off_centre $array {MNI 6 MNS1 6 MNS4 10 MNS5 6}
    } -result {}
}

foreach {label order} [list ascending $cascodes descending [lreverse $cascodes]] {
    test centroid-cascodes-$label "unequal cascode counts, $label, share the centre" -body {
        set array [lindex [tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes $order]] 1]
        off_centre $array {MNC1 22 MNC4 37 MNC5 22}
    } -result {}
}

test centroid-pmos-odd {the PMOS mirror's odd output takes the centre cell} -body {
    set mirror {unit pmos_w2_l1 gate VBP diode {MPD1 8} grid {3 13}
                outputs {{MPS2 15 VCN} {MPS3 8 VBN} {MPS6 6 VCMI}}}
    set array [lindex [tiles::mirror_arrays $mirror] 0]
    list [off_centre $array {MPD1 8 MPS2 15 MPS3 8 MPS6 6}] [lindex [dict get $array grid] 1 6]
} -result {{} MPS2}

test centroid-swapped-unit {two units of unequal devices swapped move both centroids} -body {
    set array [lindex [tiles::mirror_arrays [nmos_mirror $outputs]] 0]
    set grid [dict get $array grid]
    set row [lindex $grid 0]
    set first [lsearch -exact $row MNI]
    set second [lsearch -exact $row MNS4]
    lset grid 0 $first MNS4
    lset grid 0 $second MNI
    dict set array grid $grid
    lsort [dict keys [off_centre $array {MNI 6 MNS1 6 MNS4 10 MNS5 6}]]
} -result {MNI MNS4}

# ======================================================================
# Nets and tracks
# ======================================================================

test nets-nmos {the diode's drain is the gate, the cascodes sit on the outputs} -body {
    lassign [tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes $cascodes]] low high
    list [dict get $low devices MNI] [dict get $low devices MNS4] \
        [dict get $high devices MNC4] [dict get $low tracks] [dict get $high tracks]
} -result {{S VSS G IBIAS D IBIAS B VSS} {S VSS G IBIAS D n4 B VSS} {S n4 G VCN D VCP B VSS} {VSS IBIAS n1 n4 n5} {VSS n1 n4 n5 VCN VBP VCP VTAIL}}

test nets-pmos {a pmos mirror sits on VDD} -body {
    set mirror {unit pmos_w2_l1 gate VBP diode {MPD1 8} grid {1 16} outputs {{MPS3 8 VBN}}}
    dict get [lindex [tiles::mirror_arrays $mirror] 0] devices MPS3
} -result {S VDD G VBP D VBN B VDD}

test nets-no-cascodes {without cascodes only the source array is returned} -body {
    llength [tiles::mirror_arrays [nmos_mirror $outputs]]
} -result 1

test nets-unit {each array carries its own unit} -body {
    lmap array [tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes $cascodes]] {
        dict get $array unit
    }
} -result {nmos_w1_l5 nmos_w4_l2}

# ======================================================================
# Refusals
# ======================================================================

test refuse-no-gate {a mirror without a gate is refused} -body {
    set mirror [nmos_mirror $outputs]
    dict unset mirror gate
    errmsg {tiles::mirror_arrays $mirror}
} -match glob -result {*has no 'gate'*}

test refuse-empty-gate {an empty gate is refused} -body {
    errmsg {tiles::mirror_arrays [dict replace [nmos_mirror $outputs] gate {}]}
} -match glob -result {*has no 'gate'*}

test refuse-cascode-no-gate {a cascode array without a gate is refused} -body {
    set spec [nmos_cascodes $cascodes]
    dict unset spec gate
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] $spec}
} -match glob -result {*cascode has no 'gate'*}

test refuse-zero-output {an output of no units is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror {{MNS1 6 n1} {MNS4 0 n4}}]}
} -match glob -result {*MNS4 has unit count '0'*}

test refuse-zero-diode {a diode of no units is refused} -body {
    errmsg {tiles::mirror_arrays [dict replace [nmos_mirror $outputs] diode {MNI 0}]}
} -match glob -result {*MNI has unit count '0'*}

test refuse-zero-cascode {a cascode of no units is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes {{MNC1 MNS1 0 VBP}}]}
} -match glob -result {*MNC1 has unit count '0'*}

test refuse-overfull {more source units than the grid holds are refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs {2 13}]}
} -match glob -result {*need 28 units, more than a 2 x 13 grid holds*}

test refuse-overfull-cascodes {more cascode units than the grid holds are refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes $cascodes {3 25}]}
} -match glob -result {*need 81 units, more than a 3 x 25 grid holds*}

test refuse-no-outputs {a mirror of a diode alone is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror {}]}
} -match glob -result {*has no 'outputs'*}

test refuse-garbled-output {an output without a drain is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror {{MNS1 6}}]}
} -match glob -result {*a name, a unit count and a drain net*}

test refuse-garbled-diode {a diode without a count is refused} -body {
    errmsg {tiles::mirror_arrays [dict replace [nmos_mirror $outputs] diode MNI]}
} -match glob -result {*diode must be a name and a unit count*}

test refuse-named-twice {a name used twice is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror {{MNS1 6 n1} {MNS1 6 n4}}]}
} -match glob -result {*MNS1 is named twice*}

test refuse-cascode-unknown {a cascode on no output is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes {{MNC1 MNS9 22 VBP}}]}
} -match glob -result {*no output of the mirror*}

test refuse-cascode-diode {a cascode on the diode is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] [nmos_cascodes {{MNC0 MNI 22 VBP}}]}
} -match glob -result {*no output of the mirror*}

test refuse-two-cascodes {two cascodes on one output are refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] \
        [nmos_cascodes {{MNC1 MNS1 22 VBP} {MNC2 MNS1 22 VCP}}]}
} -match glob -result {*MNS1 has two cascodes*}

test refuse-mixed-kinds {pmos cascodes under an nmos mirror are refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs] \
        [dict replace [nmos_cascodes $cascodes] unit pmos_w2_l1]}
} -match glob -result {*pmos units under an nmos mirror*}

test refuse-unequal-rows {a grid whose rows hold different nets is refused} -body {
    errmsg {tiles::mirror_arrays [nmos_mirror $outputs {4 7}]}
} -match glob -result {*track channels differ*}

test refuse-unknown-unit {a unit the kit does not have is refused} -body {
    errmsg {tiles::mirror_arrays [dict replace [nmos_mirror $outputs] unit nmos_w9_l9]}
} -match glob -result {*no unit 'nmos_w9_l9'*}

cleanupTests
file delete -force $scratch
