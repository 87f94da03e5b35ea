# ----------------------------------------------------------------------
# test_ota_layout.tcl: unit grids of the ota's matched arrays
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib dsm2 ota_layout.tcl]

# ======================================================================
# Helpers
# ======================================================================

# Unit count and centroid (column, row) of every name in a grid
proc centroids {grid} {
    set sums {}
    set r 0
    foreach row $grid {
        set c 0
        foreach name $row {
            if {$name ne ""} {
                if {![dict exists $sums $name]} { dict set sums $name {0 0 0} }
                lassign [dict get $sums $name] count sc sr
                dict set sums $name [list [incr count] [expr {$sc + $c}] [expr {$sr + $r}]]
            }
            incr c
        }
        incr r
    }
    set result {}
    dict for {name sum} $sums {
        lassign $sum count sc sr
        dict set result $name [list $count [format %.4f [expr {double($sc) / $count}]] \
            [format %.4f [expr {double($sr) / $count}]]]
    }
    return $result
}

proc errmsg {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error: $message"
}

# ======================================================================
# Matched arrays of the ota
# ======================================================================

test grid-folding-sources {82 units a side share the centre of 8 x 21} -body {
    set found [centroids [dsm2::ota_grid {MNS1 82 MNS2 82} 8 21]]
    list [dict get $found MNS1] [dict get $found MNS2]
} -result {{82 10.0000 3.5000} {82 10.0000 3.5000}}

test grid-odd-cascodes {27 units a side share the centre of 3 x 19} -body {
    set found [centroids [dsm2::ota_grid {MNC1 27 MNC2 27} 3 19]]
    list [dict get $found MNC1] [dict get $found MNC2]
} -result {{27 9.0000 1.0000} {27 9.0000 1.0000}}

test grid-odd-output-cascodes {61 units a side share the centre of 5 x 25} -body {
    set found [centroids [dsm2::ota_grid {MPC1 61 MPC2 61} 5 25]]
    list [dict get $found MPC1] [dict get $found MPC2]
} -result {{61 12.0000 2.0000} {61 12.0000 2.0000}}

test grid-odd-centre-dummy {the centre cell of an odd grid stays a dummy} -body {
    lindex [dsm2::ota_grid {MPS1 31 MPS2 31} 3 21] 1 10
} -result {}

test grid-interleaved {no row of the pair holds one side only} -body {
    set mixed 1
    foreach row [dsm2::ota_grid {M1 20 M2 20} 4 10] {
        if {"M1" ni $row || "M2" ni $row} { set mixed 0 }
    }
    set mixed
} -result 1

test grid-swapped-unit {a swapped unit moves both centroids apart} -body {
    set grid [dsm2::ota_grid {M1 20 M2 20} 4 10]
    set row [lindex $grid 0]
    set first [lsearch -exact $row M1]
    set second [lsearch -exact $row M2]
    lset grid 0 $first M2
    lset grid 0 $second M1
    set found [centroids $grid]
    expr {[dict get $found M1] ne [dict get $found M2]}
} -result 1

# ======================================================================
# Refusals
# ======================================================================

test grid-odd-even-rows {odd counts refuse a grid without a centre cell} -body {
    errmsg {dsm2::ota_grid {A 27 B 27} 2 27}
} -match glob -result {*need odd rows and columns*}

test grid-unequal {matched devices of unequal counts are refused} -body {
    list [errmsg {dsm2::ota_grid {A 26 B 28} 6 10}] [errmsg {dsm2::ota_grid {A 28 B 26} 6 10}]
} -match glob -result {*differ in unit count* *differ in unit count*}

test grid-overfull {more units than slots are refused} -body {
    errmsg {dsm2::ota_grid {A 20 B 21} 4 10}
} -match glob -result {*do not fit*}

test grid-no-centre-room {odd counts that fill every cell are refused} -body {
    errmsg {dsm2::ota_grid {A 7 B 8} 3 5}
} -match glob -result {*differ in unit count*}

test grid-bad-count {a count that is not a whole number is refused} -body {
    errmsg {dsm2::ota_grid {A 2.5 B 2.5} 3 5}
} -match glob -result {*unit count '2.5'*}

# ======================================================================
# Track order
# ======================================================================

test tracks-swapped-odd-rows {matched nets trade tracks on odd rows} -body {
    list [dsm2::ota_tracks {VSS FOLDN VBN FOLDP} {FOLDN FOLDP} 0] \
        [dsm2::ota_tracks {VSS FOLDN VBN FOLDP} {FOLDN FOLDP} 1]
} -result {{VSS FOLDN VBN FOLDP} {VSS FOLDP VBN FOLDN}}

cleanupTests
file delete -force $scratch
