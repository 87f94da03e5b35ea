# ----------------------------------------------------------------------
# test_tile_check.tcl: array edges, centroids and rings of tile_check.py
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_tile_check_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set tile_check [file join $root rules tile_check.py]

# ======================================================================
# Running the check
# ======================================================================

# Exit status and the one line printed.  More or fewer lines, or a line
# for another cell, is an error.
proc check_run {gds cell} {
    global python tile_check scratch
    set status [catch {exec $python $tile_check $gds $cell 2> [file join $scratch stderr.txt]} \
        output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "tile_check did not run: $output"
        }
        set code [lindex $errorcode 2]

        # exec adds this line of its own after a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [split [string trim $output] \n]
    if {[llength $lines] != 1} {
        error "tile_check printed [llength $lines] lines: $output"
    }
    set line [lindex $lines 0]
    if {![string match "tile_check: $cell *" $line]} {
        error "tile_check printed a line for another cell: $line"
    }
    return [list $code $line]
}

# ======================================================================
# Generated layouts
# ======================================================================

# Lines for make_layouts.py, in um
set layers {activ {1 0} gatpoly {5 0} psd {14 0} nwell {31 0} mim {36 0}
            m1 {8 0} via1 {19 0} m2 {10 0} via2 {29 0} m3 {30 0} m3_text {30 25}}
set lines {}
proc rect {layout cell layer x1 y1 x2 y2} {
    lappend ::lines "$layout rect $cell [dict get $::layers $layer] $x1 $y1 $x2 $y2"
}
proc label {layout cell layer x y text} {
    lappend ::lines "$layout text $cell [dict get $::layers $layer] $x $y $text"
}
proc place {layout parent child x y} {
    lappend ::lines "$layout place $parent $child $x $y"
}

# Test units of 2 x 1.7 um on a pitch of 2.5 um: source stub at the left,
# drain stub at the right, both down to the lowest y of -0.5.  The dummy
# joins both stubs with a bar along its lowest edge.
set unit_pitch 2.5
set row_pitch  4.0
proc leaf {layout family} {
    foreach name [list $family ${family}_dummy] {
        rect $layout $name activ 0 0 2 1
        rect $layout $name gatpoly 0.9 -0.2 1.1 1.2
    }
    rect $layout $family m1 0.1 -0.5 0.3 0.9
    rect $layout $family m1 1.7 -0.5 1.9 0.9
    rect $layout ${family}_dummy m1 0.1 -0.3 0.3 0.9
    rect $layout ${family}_dummy m1 1.7 -0.3 1.9 0.9
    rect $layout ${family}_dummy m1 0.1 -0.5 1.9 -0.3
}

# An array of rows from y0 up, each row a string of D (dummy), A or B.
# The drain of every A unit drops on Metal1 to a Metal2 track of its row
# 0.9 um below the row, of every B unit 1.5 um below, and the tracks of
# each net join on a Metal3 strap at the right, labelled with the net.
# shifts maps "row,slot" to an x offset of that unit.  Without wiring the
# drains are left open.
proc unit_array {layout top family x0 y0 rows {shifts {}} {wiring 1}} {
    global unit_pitch row_pitch
    set slots 0
    foreach row $rows {
        set slots [expr {max($slots, [string length $row])}]
    }
    set x_end [expr {$x0 + $slots * $unit_pitch}]
    set strap {A 0.5 B 1.5}
    set drop {A 0.9 B 1.5}
    set tracks {A {} B {}}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set y [expr {$y0 + $r * $row_pitch}]
        set row [lindex $rows $r]
        for {set s 0} {$s < [string length $row]} {incr s} {
            set kind [string index $row $s]
            set x [expr {$x0 + $s * $unit_pitch}]
            if {[dict exists $shifts $r,$s]} {
                set x [expr {$x + [dict get $shifts $r,$s]}]
            }
            if {$kind eq "D"} {
                place $layout $top ${family}_dummy $x $y
                continue
            }
            place $layout $top $family $x $y
            if {!$wiring} { continue }
            set track [expr {$y - [dict get $drop $kind]}]
            rect $layout $top m1 [expr {$x + 1.7}] [expr {$track - 0.15}] [expr {$x + 1.9}] [expr {$y - 0.5}]
            rect $layout $top via1 [expr {$x + 1.7}] [expr {$track - 0.1}] [expr {$x + 1.9}] [expr {$track + 0.1}]
            if {[lsearch -exact [dict get $tracks $kind] $track] < 0} {
                dict lappend tracks $kind $track
            }
        }
    }
    if {!$wiring} { return }
    foreach net {A B} {
        set sx [expr {$x_end + [dict get $strap $net]}]
        set ys [dict get $tracks $net]
        if {[llength $ys] == 0} { continue }
        foreach track $ys {
            rect $layout $top m2 $x0 [expr {$track - 0.15}] [expr {$sx + 0.2}] [expr {$track + 0.15}]
            rect $layout $top via2 [expr {$sx - 0.1}] [expr {$track - 0.1}] [expr {$sx + 0.1}] [expr {$track + 0.1}]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect $layout $top m3 [expr {$sx - 0.15}] [expr {$low - 0.15}] [expr {$sx + 0.15}] [expr {$high + 0.15}]
        label $layout $top m3_text $sx $high $net
    }
}

# A 2 x 2 common-centroid array between dummy rows and row-end dummies,
# its A unit of the first row shifted by dx
proc centroid_array {layout top y0 dx} {
    unit_array $layout $top gs_nmos_t 0 $y0 {DDDD DABD DBAD DDDD} [list 1,1 $dx]
}

# Offsets of the A centroid just inside, at and just past 5 nm, to the
# left and to the right; the shifted unit moves twice as far
foreach offset {0.004 0.005 0.006} {
    foreach side {left right} sign {-1 1} {
        set name centroid_${side}_$offset
        leaf $name gs_nmos_t
        centroid_array $name $name 0 [expr {$sign * 2 * $offset}]
    }
}

# Two arrays, one offset 2 nm and one more, in both orders
foreach first {0.002 0.004 0.002 0.006} second {0.004 0.002 0.006 0.002} {
    set name two_${first}_$second
    leaf $name gs_nmos_t
    centroid_array $name $name 0 [expr {2 * $first}]
    centroid_array $name $name 20 [expr {2 * $second}]
}

# Array edges and nets
leaf edges_good gs_nmos_t
unit_array edges_good edges_good gs_nmos_t 0 0 {DDDD DABD DBAD DDDD}
leaf edges_no_row_below gs_nmos_t
unit_array edges_no_row_below edges_no_row_below gs_nmos_t 0 0 {DABD DBAD DDDD}
leaf edges_short_row gs_nmos_t
unit_array edges_short_row edges_short_row gs_nmos_t 0 0 {DDD DABD DBAD DDDD}
leaf edges_left_end gs_nmos_t
unit_array edges_left_end edges_left_end gs_nmos_t 0 0 {DDDD ABDD BADD DDDD}
leaf edges_open_drains gs_nmos_t
unit_array edges_open_drains edges_open_drains gs_nmos_t 0 0 {DDDD DABD DBAD DDDD} {} 0
leaf edges_single_unit gs_nmos_t
unit_array edges_single_unit edges_single_unit gs_nmos_t 0 0 {DAD}

# A leaf whose drain stub stops short of its lowest y
leaf edges_no_stub gs_nmos_t
rect edges_no_stub gs_nmos_t gatpoly 0.9 -0.7 1.1 -0.2
unit_array edges_no_stub edges_no_stub gs_nmos_t 0 0 {DDDD DABD DBAD DDDD}

# A transistor drawn in the tile itself, outside any leaf unit
leaf edges_loose_device gs_nmos_t
unit_array edges_loose_device edges_loose_device gs_nmos_t 0 0 {DAD}
rect edges_loose_device edges_loose_device activ 20 0 22 1
rect edges_loose_device edges_loose_device gatpoly 20.9 -0.2 21.1 1.2

# Guard rings of tie active, 0.3 um wide, around a box of -2 -2 4 3 with
# one unit inside; gap is the width of a cut in the bottom side
proc ring {layout cell kind gap} {
    set layers_of {substrate {activ psd} well {activ}}
    foreach layer [dict get $layers_of $kind] {
        rect $layout $cell $layer -2.3 2.7 4.3 3.0
        rect $layout $cell $layer -2.3 -2.0 -2.0 2.7
        rect $layout $cell $layer 4.0 -2.0 4.3 2.7
        if {$gap == 0} {
            rect $layout $cell $layer -2.3 -2.3 4.3 -2.0
        } else {
            rect $layout $cell $layer -2.3 -2.3 1.0 -2.0
            rect $layout $cell $layer [expr {1.0 + $gap}] -2.3 4.3 -2.0
        }
    }
    if {$kind eq "well"} {
        rect $layout $cell nwell -3.0 -3.0 5.0 3.7
    }
}
proc ringed {name kind gap} {
    leaf $name gs_nmos_t
    place $name $name gs_nmos_t 0 0
    if {$kind ne "none"} {
        ring $name $name $kind $gap
    }
}
ringed closed_ring substrate 0
ringed gap_ring substrate 0.1
ringed none_ring none 0
ringed well_closed_ring well 0
ringed well_gap_ring well 0.1
ringed plain none 0

# A tie strip across the closed ring, with a unit on either side of it
ringed strip_ring substrate 0
leaf strip_ring gs_nmos_u
place strip_ring strip_ring gs_nmos_u 0 -1.75
rect strip_ring strip_ring activ -2.3 -0.45 4.3 -0.25
rect strip_ring strip_ring psd -2.3 -0.45 4.3 -0.25

# A substrate ring drawn inside N-well is no tie ring
ringed in_nwell_ring substrate 0
rect in_nwell_ring in_nwell_ring nwell -3.0 -3.0 5.0 3.7

# A unit of another family outside the closed ring
ringed outside_ring substrate 0
leaf outside_ring gs_nmos_u
place outside_ring outside_ring gs_nmos_u 8 0

# A MIM plate outside the closed ring, in a capacitor leaf
ringed mim_outside_ring substrate 0
rect mim_outside_ring gs_cmim mim 0 0 2 2
rect mim_outside_ring gs_cmim m1 1.7 -0.5 1.9 0.5
place mim_outside_ring mim_outside_ring gs_cmim 8 0

set generated [file join $scratch generated]
file mkdir $generated
set channel [open [file join $scratch layouts.txt] w]
puts $channel [join $lines \n]
close $channel
exec $python [file join $cases tile_check make_layouts.py] \
    [file join $scratch layouts.txt] $generated 2>@1

proc layout_gds {name} {
    return [file join $::generated $name.gds]
}
proc generated_run {name} {
    check_run [layout_gds $name] $name
}

# ======================================================================
# Centroid tolerance
# ======================================================================

foreach side {left right} {
    test centroid-$side-inside "A offset 4 nm $side of B passes" -body {
        generated_run centroid_${side}_0.004
    } -result "0 {tile_check: centroid_${side}_0.004 PASS 1 array, centroids within 0.004 um, no ring expected}"

    test centroid-$side-limit "A offset 5 nm $side of B passes" -body {
        generated_run centroid_${side}_0.005
    } -result "0 {tile_check: centroid_${side}_0.005 PASS 1 array, centroids within 0.005 um, no ring expected}"
}

test centroid-left-outside "A offset 6 nm left of B fails with the offset" -body {
    generated_run centroid_left_0.006
} -result {1 {tile_check: centroid_left_0.006 FAIL gs_nmos_t array at y 4.000..8.000: centroids of A (2 units) and B (2 units) lie 0.0060 um apart (offset 0.0060,0.0000 um, tolerance 0.005 um)}}

test centroid-right-outside "A offset 6 nm right of B fails with the offset" -body {
    generated_run centroid_right_0.006
} -result {1 {tile_check: centroid_right_0.006 FAIL gs_nmos_t array at y 4.000..8.000: centroids of A (2 units) and B (2 units) lie 0.0060 um apart (offset -0.0060,0.0000 um, tolerance 0.005 um)}}

foreach first {0.002 0.004} second {0.004 0.002} {
    test centroid-two-$first-$second "two arrays offset $first and $second um give the larger" -body {
        generated_run two_${first}_$second
    } -result "0 {tile_check: two_${first}_$second PASS 2 arrays, centroids within 0.004 um, no ring expected}"
}

test centroid-two-second-fails "of two arrays the second, 6 nm off, fails" -body {
    generated_run two_0.002_0.006
} -match glob -result {1 {tile_check: two_0.002_0.006 FAIL gs_nmos_t array at y 24.000..28.000: centroids * lie 0.0060 um apart *}}

test centroid-two-first-fails "of two arrays the first, 6 nm off, fails" -body {
    generated_run two_0.006_0.002
} -match glob -result {1 {tile_check: two_0.006_0.002 FAIL gs_nmos_t array at y 4.000..8.000: centroids * lie 0.0060 um apart *}}

# ======================================================================
# Array edges and nets
# ======================================================================

test edges-good "an array inside its dummies passes" -body {
    generated_run edges_good
} -result {0 {tile_check: edges_good PASS 1 array, centroids within 0.000 um, no ring expected}}

test edges-no-row-below "an array without a dummy row below fails" -body {
    generated_run edges_no_row_below
} -result {1 {tile_check: edges_no_row_below FAIL gs_nmos_t array at y 0.000..4.000 has no dummy row below}}

test edges-short-row "a dummy row narrower than the array fails" -body {
    generated_run edges_short_row
} -result {1 {tile_check: edges_short_row FAIL gs_nmos_t array at y 4.000..8.000: dummy row below spans x 0.000..7.000, short of 0.000..9.500}}

test edges-left-end "rows that end in a unit at the left fail" -body {
    generated_run edges_left_end
} -result {1 {tile_check: edges_left_end FAIL gs_nmos_t array at y 4.000..8.000: row at y 4.000 has no dummy at its left end (gs_nmos_t at 0.000,4.000); gs_nmos_t array at y 4.000..8.000: row at y 8.000 has no dummy at its left end (gs_nmos_t at 0.000,8.000)}}

test edges-open-drains "an array whose drains join nothing fails" -body {
    generated_run edges_open_drains
} -match glob -result {1 {tile_check: edges_open_drains FAIL gs_nmos_t array at y 4.000..8.000: the stub of gs_nmos_t at 2.500,4.000 joins no wiring outside the unit;*}}

test edges-no-stub "a unit without a stub at its lowest y fails" -body {
    generated_run edges_no_stub
} -match glob -result {1 {tile_check: edges_no_stub FAIL gs_nmos_t array at y 4.000..8.000: gs_nmos_t at 2.500,4.000 has no Metal1 stub at its lowest y;*}}

test edges-single-unit "a row of one unit is no array and needs no dummy rows" -body {
    generated_run edges_single_unit
} -result {0 {tile_check: edges_single_unit PASS 0 arrays, centroids within 0.000 um, no ring expected}}

test edges-loose-device "a transistor outside the leaf units fails" -body {
    generated_run edges_loose_device
} -result {1 {tile_check: edges_loose_device FAIL 1 device outside the leaf units (gs_nmos_*, gs_pmos_*, gs_cmim): 21.000,0.500}}

# ======================================================================
# Guard rings
# ======================================================================

test ring-closed "a closed substrate ring passes" -body {
    generated_run closed_ring
} -result {0 {tile_check: closed_ring PASS 0 arrays, centroids within 0.000 um, closed substrate ring around 1 device}}

test ring-strip "a closed ring split by a tie strip holds the units on both sides" -body {
    generated_run strip_ring
} -result {0 {tile_check: strip_ring PASS 0 arrays, centroids within 0.000 um, closed substrate ring around 2 devices}}

test ring-gap "a substrate ring with a gap of 0.1 um fails" -body {
    generated_run gap_ring
} -result {1 {tile_check: gap_ring FAIL no closed ring of tie active (substrate or well)}}

test ring-none "a ringed tile without a ring fails" -body {
    generated_run none_ring
} -result {1 {tile_check: none_ring FAIL no closed ring of tie active (substrate or well)}}

test ring-well-closed "a closed well ring passes" -body {
    generated_run well_closed_ring
} -result {0 {tile_check: well_closed_ring PASS 0 arrays, centroids within 0.000 um, closed well ring around 1 device}}

test ring-well-gap "a well ring with a gap of 0.1 um fails" -body {
    generated_run well_gap_ring
} -result {1 {tile_check: well_gap_ring FAIL no closed ring of tie active (substrate or well)}}

test ring-in-nwell "pSD active inside N-well makes no ring" -body {
    generated_run in_nwell_ring
} -result {1 {tile_check: in_nwell_ring FAIL no closed ring of tie active (substrate or well)}}

test ring-outside "a unit outside the closed ring fails" -body {
    generated_run outside_ring
} -result {1 {tile_check: outside_ring FAIL no closed tie ring encloses every device, 1 outside the best one at 9.000,0.500}}

test ring-mim-outside "a MIM plate outside the closed ring fails" -body {
    generated_run mim_outside_ring
} -result {1 {tile_check: mim_outside_ring FAIL no closed tie ring encloses every device, 1 outside the best one at 9.000,1.000}}

test ring-not-expected "a cell not named *_ring needs no ring" -body {
    generated_run plain
} -result {0 {tile_check: plain PASS 0 arrays, centroids within 0.000 um, no ring expected}}

# ======================================================================
# Planted bugs in copies of the tiles
# ======================================================================

# Copies of the tile sources with a patch of tests/cases applied and
# built by make (all, or the targets given).  Returns the make status
# (or the patch's complaint) and the folder of the tiles.
proc build_patched {name patch {targets all}} {
    global root scratch cases
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach item {Makefile lib cells signoff} {
        file copy [file join $root $item] $copy
    }
    if {[catch {exec patch -p1 -s -d $copy -i [file join $cases $patch]} message]} {
        return [list "patch did not apply: $message" {}]
    }
    set status [catch {
        exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
            make -C $copy {*}$targets < /dev/null 2>@1
    } output]
    return [list $status [file join $copy build tiles]]
}

foreach {name patch reason} {
    no_dummy_row     tile_check_no_dummy_row.patch
        {gs_nmos_src array at y * has no dummy row directly above (next row is gs_nmos_cas at y *)}
    no_row_end_dummy tile_check_no_row_end_dummy.patch
        {gs_nmos_src array at y *: row at y 10.010 has no dummy at its right end (gs_nmos_src at *)}
    swapped_units    tile_check_swapped_units.patch
        {gs_nmos_src array at y *: centroids of net 1 (* units) and net 2 (* units) lie * um apart (offset *)}
} {
    lassign [build_patched $name $patch] status tiles
    foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
        test patched-$name-$cell "$patch fails $cell" -body {
            list $status {*}[check_run [file join $tiles $cell.gds] $cell]
        } -match glob -result [list 0 1 "tile_check: $cell FAIL $reason"]
    }
}

foreach {name patch cells reason} {
    no_ring          tile_check_no_ring.patch
        {cascode_mirror_2x2_ring cc_pair_nmos_4x4_ring cc_pair_pmos_2x2_ring}
        {*no closed ring of tie active*}
    caps_no_dummy_row tile_check_caps_no_dummy_row.patch
        {caps_2x2 caps_4x4}
        {*gs_cmim array at y * has no dummy row above*}
    sources_swapped  tile_check_sources_swapped.patch
        {cascode_sources_nmos_2x2 cascode_sources_pmos_4x4}
        {*_src array at y *: centroids of net 1 (* units) and net 2 (* units) lie * um apart*}
} {
    lassign [build_patched $name $patch] status tiles
    foreach cell $cells {
        test patched-$name-$cell "$patch fails $cell" -body {
            list $status {*}[check_run [file join $tiles $cell.gds] $cell]
        } -match glob -result [list 0 1 "tile_check: $cell FAIL $reason"]
    }
}

# The grid form of the pair, in the ota's pair tile.  The lowest pair
# row reads A A A A B A B B B B, so the swapped units lie 4 slots of
# 2 um apart, and each side's centroid moves by 4 x 2 / 20 = 0.4 um.
lassign [build_patched ota_pair_swapped tile_check_ota_pair_swapped.patch build/dsm2/ota.gds] \
    status tiles
test patched-ota_pair_swapped-ota_pair_ring "tile_check_ota_pair_swapped.patch fails ota_pair_ring" -body {
    set gds [file join $scratch ota_pair_swapped build dsm2 ota ota_pair_ring.gds]
    list $status {*}[check_run $gds ota_pair_ring]
} -match glob -result [list 0 1 "tile_check: ota_pair_ring FAIL gs_pmos_w2_l1 array at y *: centroids of D? (20 units) and D? (20 units) lie 0.8000 um apart*"]

# ======================================================================
# Inputs that cannot be checked
# ======================================================================

set built [file join $root build tiles cascode_mirror_2x2.gds]

set garbled [file join $scratch garbled.gds]
set channel [open $garbled w]
puts $channel "HEADER 600\nBGNLIB\n"
close $channel

# The first half of a built tile
set cut [file join $scratch cut.gds]
set channel [open $built rb]
set bytes [read $channel [expr {[file size $built] / 2}]]
close $channel
set channel [open $cut wb]
puts -nonewline $channel $bytes
close $channel

test input-missing "a missing file fails" -body {
    check_run [file join $scratch none.gds] cascode_mirror_2x2
} -match glob -result {1 {tile_check: cascode_mirror_2x2 FAIL no file at */none.gds}}

test input-garbled "a text file fails" -body {
    check_run $garbled cascode_mirror_2x2
} -match glob -result {1 {tile_check: cascode_mirror_2x2 FAIL */garbled.gds is not a GDS file (no HEADER record)}}

test input-cut "a GDS cut short fails" -body {
    check_run $cut cascode_mirror_2x2
} -match glob -result {1 {tile_check: cascode_mirror_2x2 FAIL */cut.gds is unreadable: *}}

test input-no-cell "a GDS without the cell fails" -body {
    check_run $built cascode_mirror_8x8
} -match glob -result {1 {tile_check: cascode_mirror_8x8 FAIL *cascode_mirror_2x2.gds holds no cell cascode_mirror_8x8 (cells: *)}}

test input-no-unit "a tile without leaf units fails" -body {
    check_run [layout_gds plain] gs_nmos_t
} -result {1 {tile_check: gs_nmos_t FAIL 1 device outside the leaf units (gs_nmos_*, gs_pmos_*, gs_cmim): 1.000,0.500; no leaf unit (gs_nmos_*, gs_pmos_*, gs_cmim) in the tile}}

test input-usage "the script without arguments fails" -body {
    set status [catch {exec $python $tile_check} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
} -result {1 {tile_check: - FAIL usage: tile_check.py GDS CELL}}

# ======================================================================
# The built tiles
# ======================================================================

foreach {cell count} {cascode_mirror_2x2 2 cascode_mirror_4x4 2 caps_2x2 1 caps_4x4 1} {
    test tile-$cell "$cell passes" -body {
        check_run [file join $root build tiles $cell.gds] $cell
    } -result [list 0 "tile_check: $cell PASS $count [expr {$count == 1 ? "array" : "arrays"}], centroids within 0.000 um, no ring expected"]
}

# ======================================================================
# Matched groups of the modulator's cells
# ======================================================================

# Each matched group tile of a modulator cell, as make writes it under
# build/dsm2/CELL; the two group tiles of the bias hold every device of
# their kind, so the check reads each mirror's copies as a matched set
foreach {cell tile} {ota ota_pair_ring ota ota_nsources_ring ota ota_psources_ring ota ota_caps
                     comparator comparator_pair bias bias_nmos_ring bias bias_pmos_ring} {
    test dsm2-$tile "the $tile group of $cell passes" -body {
        lindex [check_run [file join $root build dsm2 $cell $tile.gds] $tile] 0
    } -result 0
}

file delete -force $scratch
cleanupTests
