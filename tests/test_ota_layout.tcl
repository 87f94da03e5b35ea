# ----------------------------------------------------------------------
# test_ota_layout.tcl: common-centroid unit grids and track orders
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]

# ======================================================================
# Matched arrays of the ota
# ======================================================================

test grid-folding-sources {82 units a side share the centre of 8 x 21} -body {
    set found [grid_centroids [tiles::cc_grid {MNS1 82 MNS2 82} 8 21]]
    list [dict get $found MNS1] [dict get $found MNS2]
} -result {{82 10.0000 3.5000} {82 10.0000 3.5000}}

test grid-odd-cascodes {27 units a side share the centre of 3 x 19} -body {
    set found [grid_centroids [tiles::cc_grid {MNC1 27 MNC2 27} 3 19]]
    list [dict get $found MNC1] [dict get $found MNC2]
} -result {{27 9.0000 1.0000} {27 9.0000 1.0000}}

test grid-odd-output-cascodes {61 units a side share the centre of 5 x 25} -body {
    set found [grid_centroids [tiles::cc_grid {MPC1 61 MPC2 61} 5 25]]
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
    set found [grid_centroids $grid]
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
        set found [grid_centroids [tiles::cc_grid $counts $rows $cols]]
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
    lindex [dict get [grid_centroids $grid] MNI] 1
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
    dict get [grid_centroids [tiles::cc_grid {MT 37} 4 10]] MT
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
# Grid forms of the pair and source tiles
# ======================================================================

# Each sizing below is refused before a cell is drawn, which tclsh can
# show, since it has no Magic commands to draw with
set pair_sizing {cell grid_pair kind pmos
    pair {unit pmos_w2_l1 count 20 grid {4 10}}
    tail {unit pmos_w2_l1 count 37 grid {4 10}}}
set sources_sizing {cell grid_sources kind nmos
    src {unit nmos_w4_l5 count 82 grid {8 21}}
    cas {unit nmos_w4_l2 count 27 grid {3 19}}}

proc refused {proc_name sizing path value ring} {
    dict set sizing {*}$path $value
    errmsg [list tiles::$proc_name $sizing [file join $::scratch none] $ring]
}

foreach {label path value message} {
    no-count     {pair count}  {}        {*pair has unit count '', not a whole number above zero*}
    half-count   {pair count}  2.5       {*pair has unit count '2.5'*}
    short-grid   {pair grid}   4         {*pair grid '4' is not whole rows and columns above zero*}
    word-grid    {pair grid}   {4 x}     {*pair grid '4 x' is not whole rows*}
    empty-grid   {pair grid}   {0 10}    {*pair grid '0 10' is not whole rows*}
    no-centre    {pair count}  19        {*two odd unit counts need odd rows and columns*}
    decimal      {pair count}  21.0      {*unit count '21.0'*}
    nmos-unit    {pair unit}   nmos_w4_l2 {*pair unit nmos_w4_l2 is sg13_lv_nmos, not sg13_lv_pmos*}
    tail-grid    {tail grid}   {4 10 2}  {*tail grid '4 10 2' is not whole rows*}
    tail-overfull {tail grid}  {3 12}    {*37 units do not fit a 3 x 12 grid*}
    tail-count   {tail count}  -1        {*tail has unit count '-1'*}
} {
    test grid-pair-$label "a pair sizing with a bad [join $path] is refused" -body {
        refused cc_pair $pair_sizing $path $value well
    } -match glob -result $message
}

foreach {label path value message} {
    no-grid      {cas}         {unit nmos_w4_l2 count 27} {*sizing of cas has no 'grid'*}
    garbled-cas  {cas}         garbled                    {*sizing of cas has no 'unit'*}
    odd-src      {src count}   81                         {*two odd unit counts need odd rows and columns*}
    unequal      {cas grid}    {3 18}                     {*two odd unit counts need odd rows and columns*}
    zero-count   {cas count}   0                          {*cas has unit count '0'*}
} {
    test grid-sources-$label "a source sizing with a bad [join $path] is refused" -body {
        refused cascode_sources $sources_sizing $path $value substrate
    } -match glob -result $message
}

test grid-pair-both-forms {a sizing with both n and a grid is refused} -body {
    refused cc_pair $pair_sizing n 2 well
} -match glob -result {*has both an n and a pair grid*}

test grid-sources-neither-form {a sizing with neither n nor a grid is refused} -body {
    refused cascode_sources $sources_sizing src {unit nmos_w4_l5} substrate
} -match glob -result {*has no 'n' and no src grid*}

test grid-ring {the grid form refuses a missing or a wrong ring} -body {
    list [errmsg [list tiles::cc_pair $pair_sizing $scratch]] \
        [errmsg [list tiles::cascode_sources $sources_sizing $scratch well]]
} -match glob -result {{*drawn inside a well ring, got ring ''} {*drawn inside a substrate ring, got ring 'well'}}

test grid-kind {the grid form refuses a kind that is neither nmos nor pmos} -body {
    refused cc_pair $pair_sizing kind cmos well
} -match glob -result {*kind must be nmos or pmos, got 'cmos'}

# A sizing that passes every check goes on to draw, where tclsh stops
test grid-pair-accepted {the ota's pair sizing passes the checks} -body {
    errmsg [list tiles::cc_pair $pair_sizing $scratch well]
} -match glob -result {invalid command name "cellname"}

test grid-sources-accepted {the ota's folding source sizing passes the checks} -body {
    errmsg [list tiles::cascode_sources $sources_sizing $scratch substrate]
} -match glob -result {invalid command name "cellname"}

# ======================================================================
# Built grid-form tiles of the ota
# ======================================================================

# Devices of a built tile's netlist on the nets "D G S B", and its ports
proc built_nets {tile} {
    set path [file join $::root build dsm2 ota $tile.spice]
    if {![file exists $path]} { error "no $path: run make first" }
    set ports {}
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} { continue }
        if {[regexp {^XM\d+ (\S+ \S+ \S+ \S+) (\S+) w=(\S+) l=(\S+)$} $line -> nets model w l]} {
            dict incr found "$nets $w $l"
        }
    }
    return [list $ports $found]
}

test built-pair {the ota's pair tile holds 20 units a side and a 37-unit tail} -body {
    lassign [built_nets ota_pair_ring] ports found
    list $ports [lsort -stride 2 -index 0 $found]
} -result {{DA DB GA GB S VDD VT} {{DA GA S VDD 2u 1u} 20 {DB GB S VDD 2u 1u} 20 {S VT VDD VDD 2u 1u} 37}}

test built-folding-sources {the folding source tile holds 82 sources and 27 cascodes a side} -body {
    lassign [built_nets ota_nsources_ring] ports found
    list $ports [lsort -stride 2 -index 0 $found]
} -result {{D1 D2 VB VC1 VC2 X1 X2 VSS} {{D1 VC1 X1 VSS 4u 2u} 27 {D2 VC2 X2 VSS 4u 2u} 27 {X1 VB VSS VSS 4u 5u} 82 {X2 VB VSS VSS 4u 5u} 82}}

test built-output-sources {the output source tile holds 31 sources and 61 cascodes a side} -body {
    lassign [built_nets ota_psources_ring] ports found
    list $ports [lsort -stride 2 -index 0 $found]
} -result {{D1 D2 VB VC1 VC2 X1 X2 VDD} {{D1 VC1 X1 VDD 2u 1u} 61 {D2 VC2 X2 VDD 2u 1u} 61 {X1 VB VDD VDD 2u 1u} 31 {X2 VB VDD VDD 2u 1u} 31}}

# ======================================================================
# Track order
# ======================================================================

test tracks-swapped-odd-rows {matched nets trade tracks on odd rows} -body {
    list [tiles::swap_tracks {VSS FOLDN VBN FOLDP} {FOLDN FOLDP} 0] \
        [tiles::swap_tracks {VSS FOLDN VBN FOLDP} {FOLDN FOLDP} 1]
} -result {{VSS FOLDN VBN FOLDP} {VSS FOLDP VBN FOLDN}}

cleanupTests
file delete -force $scratch
