# ----------------------------------------------------------------------
# test_ota_layout.tcl: common-centroid unit grids and track orders
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]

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

# ======================================================================
# Matched arrays of the ota
# ======================================================================

test grid-folding-sources {82 units a side share the centre of 8 x 21} -body {
    set found [centroids [tiles::cc_grid {MNS1 82 MNS2 82} 8 21]]
    list [dict get $found MNS1] [dict get $found MNS2]
} -result {{82 10.0000 3.5000} {82 10.0000 3.5000}}

test grid-odd-cascodes {27 units a side share the centre of 3 x 19} -body {
    set found [centroids [tiles::cc_grid {MNC1 27 MNC2 27} 3 19]]
    list [dict get $found MNC1] [dict get $found MNC2]
} -result {{27 9.0000 1.0000} {27 9.0000 1.0000}}

test grid-odd-output-cascodes {61 units a side share the centre of 5 x 25} -body {
    set found [centroids [tiles::cc_grid {MPC1 61 MPC2 61} 5 25]]
    list [dict get $found MPC1] [dict get $found MPC2]
} -result {{61 12.0000 2.0000} {61 12.0000 2.0000}}

test grid-odd-centre-dummy {the centre cell of an odd grid stays a dummy} -body {
    lindex [tiles::cc_grid {MPS1 31 MPS2 31} 3 21] 1 10
} -result {}

test grid-interleaved {no row of the pair holds one side only} -body {
    set mixed 1
    foreach row [tiles::cc_grid {M1 20 M2 20} 4 10] {
        if {"M1" ni $row || "M2" ni $row} { set mixed 0 }
    }
    set mixed
} -result 1

test grid-swapped-unit {a swapped unit moves both centroids apart} -body {
    set grid [tiles::cc_grid {M1 20 M2 20} 4 10]
    set row [lindex $grid 0]
    set first [lsearch -exact $row M1]
    set second [lsearch -exact $row M2]
    lset grid 0 $first M2
    lset grid 0 $second M1
    set found [centroids $grid]
    expr {[dict get $found M1] ne [dict get $found M2]}
} -result 1

# ======================================================================
# Several devices of unequal counts
# ======================================================================

# The bias mirrors put four or more devices of unequal counts in one grid
foreach {label counts rows cols} {
    ascending  {MNI 6 MNS1 6 MNS4 10 MNS5 6} 4 7
    descending {MNS4 10 MNS5 6 MNS1 6 MNI 6} 4 7
    odd-centre {MPD1 8 MPS2 15 MPS3 8 MPS6 6} 3 13
} {
    test grid-several-$label "every device of $counts shares the centre of $rows x $cols" -body {
        set found [centroids [tiles::cc_grid $counts $rows $cols]]
        set off {}
        dict for {name entry} $found {
            lassign $entry count column row
            if {$count != [dict get $counts $name] || abs($column - ($cols - 1) / 2.0) > 1e-9
                    || abs($row - ($rows - 1) / 2.0) > 1e-9} {
                lappend off $name $entry
            }
        }
        set off
    } -result {}
}

test grid-several-moved {one unit moved off its mirror moves its centroid} -body {
    set grid [tiles::cc_grid {MNI 6 MNS1 6 MNS4 10 MNS5 6} 4 7]
    set row [lindex $grid 0]
    set from [lsearch -exact $row MNI]
    set to [lsearch -exact $row ""]
    if {$to < 0} { set to [lsearch -exact $row MNS4] }
    lset grid 0 $to MNI
    lset grid 0 $from ""
    lindex [dict get [centroids $grid] MNI] 1
} -match regexp -result {^(?!3\.0000$)}

# ======================================================================
# Refusals
# ======================================================================

test grid-odd-even-rows {odd counts refuse a grid without a centre cell} -body {
    errmsg {tiles::cc_grid {A 27 B 27} 2 27}
} -match glob -result {*need odd rows and columns*}

test grid-unequal-odd {two odd counts that differ are refused in both orders} -body {
    list [errmsg {tiles::cc_grid {A 27 B 29} 7 9}] [errmsg {tiles::cc_grid {A 29 B 27} 7 9}]
} -match glob -result {{*odd unit counts that differ*} {*odd unit counts that differ*}}

test grid-three-odd {three odd counts are refused} -body {
    errmsg {tiles::cc_grid {A 3 B 5 C 7} 5 5}
} -match glob -result {*centres two at most*}

test grid-odd-no-centre {an odd count beside another device needs a centre cell} -body {
    errmsg {tiles::cc_grid {A 7 B 8} 4 4}
} -match glob -result {*has no centre cell*}

# 18 mirrored pairs on the centre (4.5, 1.5) and the odd unit at row 1,
# column 4: column (36 * 4.5 + 4) / 37, row (36 * 1.5 + 1) / 37
test grid-lone-odd {a device alone may have an odd count in an even grid} -body {
    dict get [centroids [tiles::cc_grid {MT 37} 4 10]] MT
} -result {37 4.4865 1.4865}

test grid-overfull {more units than slots are refused} -body {
    errmsg {tiles::cc_grid {A 20 B 21} 4 10}
} -match glob -result {*do not fit*}

test grid-bad-shape {a grid of no rows is refused} -body {
    errmsg {tiles::cc_grid {A 2 B 2} 0 4}
} -match glob -result {*whole rows and columns above zero*}

test grid-garbled-counts {a name without a count is refused} -body {
    errmsg {tiles::cc_grid {A 2 B} 2 2}
} -match glob -result {*names and unit counts*}

test grid-bad-count {a count that is not a whole number is refused} -body {
    errmsg {tiles::cc_grid {A 2.5 B 2.5} 3 5}
} -match glob -result {*unit count '2.5'*}

# ======================================================================
# Track order
# ======================================================================

test tracks-swapped-odd-rows {matched nets trade tracks on odd rows} -body {
    list [tiles::swap_tracks {VSS FOLDN VBN FOLDP} {FOLDN FOLDP} 0] \
        [tiles::swap_tracks {VSS FOLDN VBN FOLDP} {FOLDN FOLDP} 1]
} -result {{VSS FOLDN VBN FOLDP} {VSS FOLDP VBN FOLDN}}

cleanupTests
file delete -force $scratch
