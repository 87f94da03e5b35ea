# ----------------------------------------------------------------------
# tiles.tcl: Magic procs that place and route leaf cells
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval tiles {}

# ======================================================================
# Geometry helpers
# ======================================================================

proc tiles::fmt {value} {
    # Magic reads microns; snap to the kit's grid
    set snap [kit::get grid snap]
    return [format %.3f [expr {round($value / $snap) * $snap}]]
}

proc tiles::paint_rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc tiles::place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell child 0 0 parent [fmt $x] [fmt $y]]
}

namespace eval tiles {
    variable drawing {}
}

# Creates and loads a new cell to draw in
proc tiles::start_cell {cell} {
    variable drawing
    cellname create $cell
    load $cell
    select top cell
    set drawing $cell
}

proc tiles::port_label {net layer x1 y1 x2 y2 index} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $net FreeSans [kit::get labels text_size]um 0 0 0 c $layer
    port make $index
}

# ======================================================================
# Placement state
# ======================================================================

# Every tile proc starts from a fresh placement and hands it from band
# to band: the devices for the netlist, the stubs and tracks for the
# router, the y spans of the device rows and of the tie strips, and
# top, the y of the highest band so far.
proc tiles::placement {} {
    return [dict create devices {} stubs {} tracks {} rows {} ties {} top 0.0]
}

# ======================================================================
# Row bands
# ======================================================================

# A transistor or capacitor unit of the kit.  A dummy joins all its pins
# at the first pin of the entry (S of a transistor, B of a capacitor).
proc tiles::unit_entry {key} {
    foreach table {units cap_units} {
        if {[info exists ::kit::$table] && [dict exists [set ::kit::$table] $key]} {
            return [dict get [set ::kit::$table] $key]
        }
    }
    error "tiles: the kit has no unit '$key'"
}

# Places one row of units above a channel of M2 tracks, from the top of
# the placement, and records every stub that must reach a track.  slots
# is a list of {kind net_map}: kind is unit or dummy, net_map maps S G D
# to nets.  pairs lists matched nets two by two; where both have a track
# in the band, each of the two tracks runs on to the further strap.
proc tiles::row_band {placement unit_key slots track_nets x0 {pairs {}}} {
    set unit   [unit_entry $unit_key]
    set pitch  [dict get $unit pitch]
    set margin [kit::get grid band_margin]
    set tpitch [kit::get grid track_pitch]
    set nt     [llength $track_nets]
    set y0     [dict get $placement top]

    # Tracks, lowest first
    set k 0
    foreach net $track_nets {
        dict set track_y $net [expr {$y0 + $margin + $tpitch * $k}]
        incr k
    }
    set origin_y [expr {$y0 + $tpitch * $nt + $margin + [kit::get grid unit_offset]}]

    set x $x0
    foreach slot $slots {
        lassign $slot kind nets
        set unit_pins [dict keys [dict get $unit pins]]
        if {$kind eq "dummy"} {
            place [dict get $unit dummy] $x $origin_y
            set first [lindex $unit_pins 0]
            set pins [list $first [dict get $nets $first]]
        } else {
            place [dict get $unit cell] $x $origin_y
            set pins {}
            foreach pin $unit_pins { lappend pins $pin [dict get $nets $pin] }
        }
        dict lappend placement devices [list $kind [dict get $unit device] \
            [dict get $unit w] [dict get $unit l] $nets]
        foreach {pin net} $pins {
            set px [expr {$x + [dict get $unit pins $pin]}]
            if {![dict exists $track_y $net]} {
                error "tiles: net $net of pin $pin has no track in this band"
            }
            dict lappend placement stubs [list $px \
                [expr {$origin_y + [dict get $unit stub_y]}] [dict get $track_y $net] $net]
        }
        set x [expr {$x + $pitch}]
    }

    set partner {}
    foreach {one other} $pairs {
        if {$one in $track_nets && $other in $track_nets} {
            dict set partner $one $other
            dict set partner $other $one
        }
    }
    dict for {net y} $track_y {
        set ends {}
        if {[dict exists $partner $net]} {
            lappend ends [dict get $partner $net]
        }
        dict lappend placement tracks [list $net $y row $ends]
    }
    dict lappend placement rows [list $origin_y [expr {$origin_y + [dict get $unit height]}]]
    dict set placement top [expr {$origin_y + [dict get $unit height] + $margin}]
    return $placement
}

# A strip of substrate or well tie segments from x0 to x1, on top of the
# placement
proc tiles::tie_band {placement tie_key net x0 x1} {
    set tie    [kit::get ties $tie_key]
    set length [dict get $tie length]
    set margin [kit::get grid band_margin]
    set y [expr {[dict get $placement top] + $margin}]
    for {set x $x0} {$x < $x1 - 1e-6} {set x [expr {$x + $length}]} {
        place [dict get $tie cell] $x $y
    }
    dict lappend placement tracks [list $net [expr {$y + [dict get $tie rail_y]}] tie {}]
    dict lappend placement ties [list $y [expr {$y + [dict get $tie height]}]]
    dict set placement top [expr {$y + [dict get $tie height] + $margin}]
    return $placement
}

# ======================================================================
# Latch-up distance
# ======================================================================

# Returns the largest distance (um) from any point of a device row to
# the nearest tie strip, and fails past limit.  Rows and strips span the
# tile's width, so the distance is vertical.  A row is taken at its
# cell's full height, which errs on the safe side.
proc tiles::latchup_check {placement limit} {
    set ties [dict get $placement ties]
    if {[llength $ties] == 0} {
        error "tiles: the placement has no tie strip"
    }
    set worst 0.0
    foreach row [dict get $placement rows] {
        lassign $row y1 y2
        if {![string is double -strict $y1] || ![string is double -strict $y2] || $y2 <= $y1} {
            error "tiles: row span '$row' is not a low and a high y"
        }
        set below {}
        set above {}
        foreach tie $ties {
            lassign $tie t1 t2
            if {$t2 <= $y1} {
                if {$below eq {} || $t2 > $below} { set below $t2 }
            } elseif {$t1 >= $y2} {
                if {$above eq {} || $t1 < $above} { set above $t1 }
            } else {
                error "tiles: tie strip $t1 .. $t2 overlaps the row at $y1 .. $y2"
            }
        }

        # The point furthest from both strips lies halfway between them
        if {$below ne {} && $above ne {}} {
            set middle [expr {min(max(($below + $above) / 2.0, $y1), $y2)}]
            set distance [expr {min($middle - $below, $above - $middle)}]
        } elseif {$below ne {}} {
            set distance [expr {$y2 - $below}]
        } else {
            set distance [expr {$above - $y1}]
        }
        if {$distance > $limit + 1e-9} {
            error "tiles: the row at y = [format %.3f $y1] .. [format %.3f $y2] um lies\
                [format %.3f $distance] um from a tie strip, past the latch-up distance of $limit um"
        }
        set worst [expr {max($worst, $distance)}]
    }
    return $worst
}

# ======================================================================
# Routing: stubs to tracks, tracks to straps
# ======================================================================

# Draws the straps from y_bottom to y_top and everything that reaches
# them, and returns the placement with straps, the x of each net's
# straps.  A net may have more than one strap, all of which its ties
# reach; its tracks take the first.
proc tiles::route {placement strap_nets x_right y_bottom y_top} {
    set pad    [expr {[kit::get rules via_pad] / 2.0}]
    set m1half [expr {[kit::get rules m1_width] / 2.0}]
    set spitch [kit::get grid strap_pitch]
    set overlap [kit::get grid stub_overlap]

    # Straps right of the rows
    set k 0
    foreach net $strap_nets {
        set sx [expr {$x_right + [kit::get grid strap_offset] + $spitch * $k}]
        dict lappend strap_x $net $sx
        paint_rect [kit::get layers strap] [expr {$sx - $pad}] $y_bottom [expr {$sx + $pad}] $y_top
        incr k
    }

    # Stubs down to their track, with a via onto it
    foreach stub [dict get $placement stubs] {
        lassign $stub x ytop ytrack net
        paint_rect [kit::get layers stub] [expr {$x - $m1half}] $ytrack [expr {$x + $m1half}] [expr {$ytop + $overlap}]
        place [kit::get vias via1] $x $ytrack
        dict lappend reach $ytrack $x
    }

    # Tracks from their leftmost stub to the furthest strap they reach
    foreach track [dict get $placement tracks] {
        lassign $track net y kind ends
        foreach end [list $net {*}$ends] {
            if {![dict exists $strap_x $end]} {
                error "tiles: net $end has a track but no strap"
            }
        }
        if {$kind eq "tie"} {
            foreach sx [dict get $strap_x $net] {
                place [kit::get vias via123] $sx $y
            }
            continue
        }
        if {![dict exists $reach $y]} {
            error "tiles: the $net track at y = $y reaches no stub"
        }
        set sx [lindex [dict get $strap_x $net] 0]
        set x_end $sx
        foreach end $ends {
            set x_end [expr {max($x_end, [lindex [dict get $strap_x $end] 0])}]
        }
        set xs [lsort -real [dict get $reach $y]]
        paint_rect [kit::get layers track] [expr {[lindex $xs 0] - $pad}] [expr {$y - $pad}] \
            [expr {$x_end + $pad}] [expr {$y + $pad}]
        place [kit::get vias via2] $sx $y
    }
    dict set placement straps $strap_x
    return $placement
}

# ======================================================================
# SPICE from the placement
# ======================================================================

# Two forms from one placement.  sim is the simulation netlist, whose
# devices are the kit's subcircuits (X lines) and which keeps every
# dummy.  kit is the form that the kit's KLayout LVS reader takes (M and
# C lines), without the dummies: the deck simplifies the extracted layout,
# which removes every device whose terminals all join one net, so a tied
# dummy is in neither the netlist nor the extraction that it compares.
proc tiles::spice_text {placement cell ports {form sim}} {
    if {$form ni {sim kit}} {
        error "tiles: netlist form must be sim or kit, got '$form'"
    }
    set lines [list "* $cell: written by lib/tiles from the placement ($form form)" \
        ".subckt $cell [join $ports]"]
    set n 0
    foreach device [dict get $placement devices] {
        lassign $device kind model w l nets
        incr n
        if {$model eq [kit::get devices mim]} {
            set order {T B}
            set letter C
        } else {
            set order {D G S B}
            set letter M
        }
        if {$kind eq "dummy"} {
            if {$form eq "kit"} { continue }
            set terms [lrepeat [llength $order] [lindex [dict values $nets] 0]]
            set prefix XD
        } else {
            set terms {}
            foreach pin $order { lappend terms [dict get $nets $pin] }
            set prefix [expr {$form eq "kit" ? $letter : "X$letter"}]
        }
        lappend lines [format "%s%d %s %s w=%gu l=%gu" $prefix $n [join $terms] $model $w $l]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# ======================================================================
# Finishing a tile
# ======================================================================

# Routes the placement to its straps, draws the N-well of a pmos tile
# (well_end, the x where its tie strips end) and the guard ring (ring
# substrate or well, joined to the strap of ring_net), labels the ports
# at the top of their straps, and writes NAME.gds, NAME.mag, NAME.spice
# and NAME.cdl into outdir.  Returns the cell name.
proc tiles::finish_tile {cell placement strap_nets x_right ports outdir {well_end {}} {ring {}} {ring_net {}}} {
    set y [dict get $placement top]
    set placement [route $placement $strap_nets $x_right 0.0 $y]
    set strap_x [dict get $placement straps]

    # One N-well under the whole pmos tile, so that every unit's well
    # reaches the well ties
    if {$well_end ne {}} {
        set margin [kit::get rules well_margin]
        paint_rect [kit::get layers well] -$margin -$margin \
            [expr {$well_end + $margin}] [expr {$y + $margin}]
    }
    if {$ring ne {}} {
        guard_ring $ring [lindex [dict get $strap_x $ring_net] 0]
    }

    # Ports on the straps, at the top edge
    set pad [expr {[kit::get rules via_pad] / 2.0}]
    set index 0
    foreach net $ports {
        incr index
        set sx [lindex [dict get $strap_x $net] 0]
        port_label $net [kit::get layers strap] [expr {$sx - $pad}] [expr {$y - [kit::get labels height]}] [expr {$sx + $pad}] $y $index
    }

    # Magic names the cell after the path it is saved to, so the GDS is
    # written first, under the cell's own name
    file mkdir $outdir
    gds write [file join $outdir $cell.gds]
    save [file join $outdir $cell]
    foreach {form extension} {sim spice kit cdl} {
        set out [open [file join $outdir $cell.$extension] w]
        puts -nonewline $out [spice_text $placement $cell $ports $form]
        close $out
    }
    return $cell
}

# ======================================================================
# Common-centroid slot patterns
# ======================================================================

# Row r of an n x n array: A B for n = 2, A B B A for n = 4, with rows
# mirrored in the order plain, mirrored, mirrored, plain
proc tiles::cc_pattern {n r} {
    switch -- $n {
        2 { set row {A B} }
        4 { set row {A B B A} }
        default { error "tiles: no common-centroid pattern for $n columns" }
    }
    set mirrored [expr {($r % 4) in {1 2}}]
    if {$mirrored} {
        set row [string map {A b B a} $row]
        set row [string toupper $row]
    }
    return $row
}

# Track order of row r of the source (src) or cascode (cas) array.  The
# matched nets trade places on every odd row, D1 with D2 and, in the
# cascode rows, IIN with IOUT, so that each net of a pair has the same
# neighbours and stub crossings as its partner over every two rows.
proc tiles::mirror_tracks {role r} {
    switch -- $role {
        src     { set order {VG VSS D1 D2} }
        cas     { set order {VCASC D1 D2 IIN IOUT VSS} }
        default { error "tiles: no mirror tracks for role '$role'" }
    }
    if {$r % 2 == 0} {
        return $order
    }
    foreach {one other} {D1 D2 IIN IOUT} {
        set i [lsearch -exact $order $one]
        set j [lsearch -exact $order $other]
        if {$i >= 0 && $j >= 0} {
            lset order $i $other
            lset order $j $one
        }
    }
    return $order
}

# ======================================================================
# Common-centroid arrays
# ======================================================================

# Slot pairs mirrored through the centre of a rows x cols grid, nearest
# the centre first, without the centre cell of an odd grid
proc tiles::mirrored_pairs {rows cols} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$cols - 1 - $c}]
            if {$r * $cols + $c >= $mr * $cols + $mc} { continue }
            set distance [expr {hypot($r - ($rows - 1) / 2.0, $c - ($cols - 1) / 2.0)}]
            lappend pairs [list [format %.6f $distance] $r $c $mr $mc]
        }
    }
    return [lsort -index 0 -real [lsort -index 2 -integer [lsort -index 1 -integer $pairs]]]
}

# Units of the devices of counts (name and unit count) in a rows x cols
# grid, every device centred on the grid's centre.  Each device takes
# whole mirrored pairs, the pair nearest the centre going to the device
# furthest behind its share.  One device of an odd count takes the
# centre cell of an odd grid.  Two devices of one odd count each take
# three cells around the centre whose offsets add up to zero, the other
# device their mirrors, and the centre cell stays a dummy.  A device
# alone in its grid may have an odd count without a centre cell, since
# its centroid is matched to nothing; its odd unit takes the cell
# nearest the centre.  Returns rows of names, row 0 first, "" for a
# dummy slot.
proc tiles::cc_grid {counts rows cols} {
    if {![string is integer -strict $rows] || ![string is integer -strict $cols] ||
            $rows < 1 || $cols < 1} {
        error "tiles: a unit grid must be whole rows and columns above zero, got $rows x $cols"
    }
    if {[llength $counts] < 2 || [llength $counts] % 2} {
        error "tiles: a unit grid needs a list of names and unit counts, got '$counts'"
    }
    set total 0
    set odd {}
    foreach {name count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "tiles: device $name has unit count '$count', not a whole number above zero"
        }
        incr total $count
        if {$count % 2} { lappend odd $name }
    }
    if {$total > $rows * $cols} {
        error "tiles: $total units do not fit a $rows x $cols grid"
    }
    set names [dict keys $counts]
    set centre_cell [expr {$rows % 2 == 1 && $cols % 2 == 1}]

    set grid [lrepeat $rows [lrepeat $cols ""]]
    set pairs [mirrored_pairs $rows $cols]
    foreach {name count} $counts {
        dict set left $name [expr {$count / 2}]
        dict set share $name [expr {max($count / 2, 1)}]
    }
    set rc [expr {($rows - 1) / 2}]
    set cc [expr {($cols - 1) / 2}]

    # Odd counts
    if {[llength $odd] == 2} {
        lassign $odd one other
        if {[dict get $counts $one] != [dict get $counts $other]} {
            error "tiles: devices $one and $other have odd unit counts that differ\
                ([dict get $counts $one] and [dict get $counts $other]), which no grid centres"
        }
        if {!$centre_cell || $rows < 3 || $cols < 3} {
            error "tiles: two odd unit counts need odd rows and columns of 3 or more, got $rows x $cols"
        }
        set taken {}
        foreach {dc dr} {1 0 -1 1 0 -1} {
            lset grid [expr {$rc + $dr}] [expr {$cc + $dc}] $one
            lset grid [expr {$rc - $dr}] [expr {$cc - $dc}] $other
            lappend taken [list [expr {$rc + $dr}] [expr {$cc + $dc}]] \
                [list [expr {$rc - $dr}] [expr {$cc - $dc}]]
        }
        set rest {}
        foreach pair $pairs {
            lassign $pair - r c
            if {[list $r $c] ni $taken} { lappend rest $pair }
        }
        set pairs $rest
        foreach name $odd {
            dict set left $name [expr {([dict get $counts $name] - 3) / 2}]
        }
    } elseif {[llength $odd] > 2} {
        error "tiles: devices [join $odd {, }] have odd unit counts, and a grid centres two at most"
    } elseif {[llength $odd] == 1 && $centre_cell} {
        lset grid $rc $cc [lindex $odd 0]
    } elseif {[llength $odd] == 1 && [llength $names] == 1} {
        lassign [lindex $pairs 0] - r c
        lset grid $r $c [lindex $odd 0]
        set pairs [lrange $pairs 1 end]
    } elseif {[llength $odd] == 1} {
        error "tiles: device [lindex $odd 0] has an odd unit count, and a $rows x $cols grid has no centre cell"
    }

    # Whole pairs
    foreach pair $pairs {
        set best {}
        foreach name $names {
            if {[dict get $left $name] == 0} { continue }
            set fraction [expr {double([dict get $left $name]) / [dict get $share $name]}]
            if {$best eq {} || $fraction > $best_fraction + 1e-12} {
                set best $name
                set best_fraction $fraction
            }
        }
        if {$best eq {}} { break }
        lassign $pair - r c mr mc
        lset grid $r $c $best
        lset grid $mr $mc $best
        dict incr left $best -1
    }
    return $grid
}

# Track order of row r: the base order, matched nets swapped two by two
# on odd rows
proc tiles::swap_tracks {order swaps r} {
    if {$r % 2 == 0} {
        return $order
    }
    foreach {one other} $swaps {
        set i [lsearch -exact $order $one]
        set j [lsearch -exact $order $other]
        if {$i >= 0 && $j >= 0} {
            lset order $i $other
            lset order $j $one
        }
    }
    return $order
}

# One array of a tile, centred in rows of row_width: a dummy row, the
# grid's rows between row-end dummies, a dummy row and a tie strip.
# array is a dict of unit (kit unit key), grid (from tiles::cc_grid),
# devices (name to S G D B nets), tracks (base order) and swaps (matched
# nets two by two).  Tie strips sit between rows at an odd count of rows
# from the nearer edge, so that they lie symmetrically about the centre
# and mirrored rows keep equal pitches.
proc tiles::array_band {placement array body tie x_tie_end row_width} {
    foreach key {unit grid devices tracks swaps} {
        if {![dict exists $array $key]} {
            error "tiles: an array has no '$key'"
        }
    }
    set unit_key [dict get $array unit]
    set pitch [kit::get units $unit_key pitch]
    set grid [dict get $array grid]
    set cols [llength [lindex $grid 0]]
    set x0 [expr {($row_width - ($cols + 2) * $pitch) / 2.0}]
    set dummy [list S $body G $body D $body B $body]
    set dummy_row [lrepeat [expr {$cols + 2}] [list dummy $dummy]]
    set pairs [dict get $array swaps]

    set placement [row_band $placement $unit_key $dummy_row $body $x0]
    set r 0
    foreach names $grid {
        set slots [list [list dummy $dummy]]
        set present [list $body]
        foreach name $names {
            if {$name eq ""} {
                lappend slots [list dummy $dummy]
                continue
            }
            set nets [dict get $array devices $name]
            lappend slots [list unit $nets]
            foreach pin {S G D} {
                lappend present [dict get $nets $pin]
            }
        }
        lappend slots [list dummy $dummy]
        set tracks {}
        foreach net [swap_tracks [dict get $array tracks] $pairs $r] {
            if {$net in $present} { lappend tracks $net }
        }
        set placement [row_band $placement $unit_key $slots $tracks $x0 $pairs]
        incr r
        set edge [expr {min($r, [llength $grid] - $r)}]
        if {$edge % 2 == 1} {
            set placement [tie_band $placement $tie $body 0 $x_tie_end]
        }
    }
    set placement [row_band $placement $unit_key $dummy_row $body $x0]
    return [tie_band $placement $tie $body 0 $x_tie_end]
}

# Widest row of arrays (um), row-end dummies included
proc tiles::array_width {arrays} {
    set width 0.0
    foreach array $arrays {
        set pitch [kit::get units [dict get $array unit] pitch]
        set cols [llength [lindex [dict get $array grid] 0]]
        set width [expr {max($width, ($cols + 2) * $pitch)}]
    }
    return $width
}

# A tile of nmos (kind nmos) or pmos arrays (see tiles::array_band)
# stacked from the bottom, inside a substrate or N-well guard ring, with
# labels on the straps of ports.  A tile placed in a larger cell is
# drawn without ports, so that none of its nets becomes a pin there.
# Writes the cell into outdir and returns a dict of its cell, straps
# (net and x of the first strap of each net), strap top and bounding
# box.
proc tiles::array_tile {cell kind arrays strap_nets outdir {ports {}}} {
    if {$kind eq "nmos"} {
        set body VSS
        set tie substrate
    } else {
        set body VDD
        set tie well
    }
    start_cell $cell

    set row_width [array_width $arrays]
    set x_right $row_width
    set offset [kit::get grid strap_offset]
    set spitch [kit::get grid strap_pitch]
    set x_tie_end [expr {$x_right + 2 * $offset + $spitch * [llength $strap_nets]}]
    set tie_length [kit::get ties $tie length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]

    set placement [placement]
    set placement [tie_band $placement $tie $body 0 $x_tie_end]
    foreach array $arrays {
        set placement [array_band $placement $array $body $tie $x_tie_end $row_width]
    }
    latchup_check $placement [kit::get rules latchup_um]
    set top [dict get $placement top]

    set straps {}
    set k 0
    foreach net $strap_nets {
        if {$net ni [dict keys $straps]} {
            lappend straps $net [expr {$x_right + $offset + $spitch * $k}]
        }
        incr k
    }

    set well_end [expr {$tie eq "well" ? $x_tie_end : {}}]
    set ring [expr {$tie eq "well" ? "well" : "substrate"}]
    finish_tile $cell $placement $strap_nets $x_right $ports $outdir $well_end $ring $body
    select top cell
    return [dict create cell $cell straps $straps top $top bbox [box values]]
}

# ======================================================================
# Cascode mirror
# ======================================================================

# The kit unit of each role, as the sizing's entries name it (nmos_src
# and nmos_cas where they name none), with the sizing's W equal to the
# role's count of units of the unit's w and its L the unit's l. The
# arrays hold units of each matched device, the sink and the follower
# one unit each.
proc tiles::mirror_units {sizing units} {
    set keys {}
    foreach {role fallback count} [list src nmos_src $units cas nmos_cas $units \
            sink nmos_src 1 follower nmos_cas 1] {
        set unit_key $fallback
        if {[dict exists $sizing $role unit]} {
            set unit_key [dict get $sizing $role unit]
        }
        set unit [kit::get units $unit_key]
        if {[dict get $unit device] ne [kit::get devices nmos]} {
            error "tiles: cascode_mirror draws nmos units only, $role unit $unit_key is [dict get $unit device]"
        }
        set want_w [expr {$count * [dict get $unit w] * 1e-6}]
        set want_l [expr {[dict get $unit l] * 1e-6}]
        set w [dict get $sizing $role w]
        set l [dict get $sizing $role l]
        if {abs($w / $want_w - 1) > 1e-6 || abs($l / $want_l - 1) > 1e-6} {
            error "tiles: $role sizing W = $w, L = $l does not match $count units of $unit_key"
        }
        dict set keys $role $unit_key
    }
    return $keys
}

# One unit between two dummies, centred in the rows
proc tiles::bias_band {placement unit_key nets tracks row_width dummy} {
    set x0 [expr {($row_width - 3 * [kit::get units $unit_key pitch]) / 2.0}]
    set slots [list [list dummy $dummy] [list unit $nets] [list dummy $dummy]]
    return [row_band $placement $unit_key $slots $tracks $x0]
}

# size is 2x2 or 4x4: each array holds size x size unit slots, half for
# each device, between a dummy at each end of every row and a dummy row
# below and above.  The input branch drives the source gates VG through
# a follower from IIN, which runs on a diode-connected sink of one source
# unit, so that IIN stands a follower's VGS above VG and the input
# cascode keeps its headroom where the threshold is low.  sizing is the
# dict of tiles::mirror_sizing.  With ring substrate, the mirror is drawn
# as NAME_ring inside a substrate ring.  Writes NAME.mag, NAME.gds,
# NAME.spice and NAME.cdl into outdir and returns the cell name.
proc tiles::cascode_mirror {size sizing outdir {ring {}}} {
    if {![regexp {^([24])x\1$} $size -> n]} {
        error "tiles: cascode_mirror size must be 2x2 or 4x4, got '$size'"
    }
    foreach key {src cas sink follower ratio} {
        if {![dict exists $sizing $key]} {
            error "tiles: cascode_mirror sizing has no '$key'"
        }
    }

    # Every device entry, before any cell is drawn
    foreach role {src cas sink follower} {
        foreach key {ic id w l} {
            if {[catch {dict exists [dict get $sizing $role] $key} has] || !$has} {
                error "tiles: cascode_mirror sizing of $role has no '$key'"
            }
            set value [dict get $sizing $role $key]
            if {[headroom::parse $value] eq {} || $value <= 0.0} {
                error "tiles: cascode_mirror sizing of $role has $key = '$value',\
                    not a finite number above zero"
            }
        }
    }
    set unit_of [mirror_units $sizing [expr {$n * $n / 2}]]
    if {[dict get $sizing ratio] != 1} {
        error "tiles: cascode_mirror draws a ratio of 1 only"
    }

    set cell cascode_mirror_$size
    if {$ring ne {}} { append cell _ring }
    set ports {IIN IOUT VCASC VDD VSS}

    start_cell $cell

    # Net maps of the six devices and the dummies
    set map(src,A) {S VSS G VG D D1 B VSS}
    set map(src,B) {S VSS G VG D D2 B VSS}
    set sink       {S VSS G VG D VG B VSS}
    set follower   {S VG G IIN D VDD B VSS}
    set map(cas,A) {S D1 G VCASC D IIN B VSS}
    set map(cas,B) {S D2 G VCASC D IOUT B VSS}
    set dummy {S VSS G VSS D VSS B VSS}

    # Width of the rows and of the strap channel
    set src_pitch [kit::get units [dict get $unit_of src] pitch]
    set cas_pitch [kit::get units [dict get $unit_of cas] pitch]
    set row_width [expr {max(($n + 2) * $src_pitch, ($n + 2) * $cas_pitch)}]
    # D1 and D2 each run between two VSS straps, and VCASC parts IIN
    # from IOUT, so that the straps of a pair have the same neighbours
    set strap_nets {VSS D1 VSS D2 VSS IIN VCASC IOUT VG VDD}
    set pairs {D1 D2 IIN IOUT}
    set x_right [expr {$row_width}]
    set x_tie_end [expr {$x_right + 2 * [kit::get grid strap_offset] + [kit::get grid strap_pitch] * [llength $strap_nets]}]
    set tie_length [kit::get ties substrate length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]

    # Bands from the bottom: a tie and the sink's row, then for the
    # source array and the cascode array a dummy row, the array's rows
    # with a tie after every second one, a dummy row and a tie, and the
    # follower's row and a tie at the top
    set placement [placement]
    set placement [tie_band $placement substrate VSS 0 $x_tie_end]
    set placement [bias_band $placement [dict get $unit_of sink] $sink \
        {VG VSS} $row_width $dummy]
    foreach role {src cas} {
        set unit_key [dict get $unit_of $role]
        set pitch [kit::get units $unit_key pitch]
        set x0 [expr {($row_width - ($n + 2) * $pitch) / 2.0}]
        set dummy_row [lrepeat [expr {$n + 2}] [list dummy $dummy]]

        set placement [row_band $placement $unit_key $dummy_row VSS $x0]
        for {set r 0} {$r < $n} {incr r} {
            set slots [list [list dummy $dummy]]
            foreach device [cc_pattern $n $r] {
                lappend slots [list unit $map($role,$device)]
            }
            lappend slots [list dummy $dummy]
            set placement [row_band $placement $unit_key $slots [mirror_tracks $role $r] $x0 $pairs]
            if {$r % 2 == 1 && $r < $n - 1} {
                set placement [tie_band $placement substrate VSS 0 $x_tie_end]
            }
        }
        set placement [row_band $placement $unit_key $dummy_row VSS $x0]
        set placement [tie_band $placement substrate VSS 0 $x_tie_end]
    }
    set placement [bias_band $placement [dict get $unit_of follower] \
        $follower {VDD IIN VG VSS} $row_width $dummy]
    set placement [tie_band $placement substrate VSS 0 $x_tie_end]
    latchup_check $placement [kit::get rules latchup_um]

    return [finish_tile $cell $placement $strap_nets $x_right $ports $outdir {} $ring VSS]
}

# ======================================================================
# Multi-output mirror
# ======================================================================

# Common-centroid arrays of a mirror with one diode and any number of
# outputs, for tiles::array_band and tiles::array_tile.  mirror is a
# dict of unit (kit unit key), gate (the diode's gate and drain net),
# diode {NAME COUNT}, outputs {{NAME COUNT DRAIN} ...} and grid {ROWS
# COLS}.  cascodes, when given, is a dict of unit, gate, devices {{NAME
# OUTPUT COUNT DRAIN} ...} and grid: each cascode sits on the drain of
# the output it names.  Sources and bodies go to VSS for nmos units and
# to VDD for pmos units.  Returns the source array and then the cascode
# array, if any.
proc tiles::mirror_arrays {mirror {cascodes {}}} {
    set kind [mirror_kind mirror $mirror {unit gate diode outputs grid}]
    set rail [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
    set gate [dict get $mirror gate]

    # Diode and outputs
    if {[llength [dict get $mirror diode]] != 2} {
        error "tiles: a mirror diode must be a name and a unit count, got '[dict get $mirror diode]'"
    }
    set entries [list [concat [dict get $mirror diode] [list $gate]]]
    if {[llength [dict get $mirror outputs]] == 0} {
        error "tiles: a mirror needs one output device at least"
    }
    foreach output [dict get $mirror outputs] {
        if {[llength $output] != 3} {
            error "tiles: a mirror output must be a name, a unit count and a drain net, got '$output'"
        }
        lappend entries $output
    }
    set counts {}
    set devices {}
    set tracks [list $rail $gate]
    foreach entry $entries {
        lassign $entry name count drain
        mirror_count $name $count $counts
        dict set counts $name $count
        dict set devices $name [list S $rail G $gate D $drain B $rail]
        if {$drain ni $tracks} { lappend tracks $drain }
        dict set drain_of $name $drain
    }
    set arrays [list [mirror_array [dict get $mirror unit] $counts \
        [dict get $mirror grid] $devices $tracks]]
    set source_counts $counts
    if {$cascodes eq {}} {
        return $arrays
    }

    # Cascodes on the outputs' drains
    set cascode_kind [mirror_kind cascode $cascodes {unit gate devices grid}]
    if {$cascode_kind ne $kind} {
        error "tiles: the cascodes are $cascode_kind units under an $kind mirror"
    }
    set cascode_gate [dict get $cascodes gate]
    if {[llength [dict get $cascodes devices]] == 0} {
        error "tiles: a cascode array needs one device at least"
    }
    set counts {}
    set devices {}
    set sources {}
    set drains {}
    set taken {}
    foreach entry [dict get $cascodes devices] {
        if {[llength $entry] != 4} {
            error "tiles: a cascode must be a name, its output, a unit count and a drain net, got '$entry'"
        }
        lassign $entry name output count drain
        if {![dict exists $drain_of $output] || $output eq [lindex [dict get $mirror diode] 0]} {
            error "tiles: cascode $name sits on '$output', which is no output of the mirror"
        }
        if {$output in $taken} {
            error "tiles: output $output has two cascodes"
        }
        lappend taken $output
        mirror_count $name $count [dict merge $source_counts $counts]
        dict set counts $name $count
        set source [dict get $drain_of $output]
        dict set devices $name [list S $source G $cascode_gate D $drain B $rail]
        lappend sources $source
        lappend drains $drain
    }
    set tracks [list $rail]
    foreach net [concat $sources [list $cascode_gate] $drains] {
        if {$net ni $tracks} { lappend tracks $net }
    }
    lappend arrays [mirror_array [dict get $cascodes unit] $counts \
        [dict get $cascodes grid] $devices $tracks]
    return $arrays
}

# Device kind of a mirror or cascode dict, after checking its keys
proc tiles::mirror_kind {role spec keys} {
    if {[catch {dict size $spec}]} {
        error "tiles: the $role is not a dict: '$spec'"
    }
    foreach key $keys {
        if {![dict exists $spec $key] || [string trim [dict get $spec $key]] eq ""} {
            error "tiles: the $role has no '$key'"
        }
    }
    set gate [dict get $spec gate]
    if {[llength $gate] != 1} {
        error "tiles: the $role gate must be one net, got '$gate'"
    }
    set unit [unit_entry [dict get $spec unit]]
    foreach kind {nmos pmos} {
        if {[dict get $unit device] eq [kit::get devices $kind]} {
            return $kind
        }
    }
    error "tiles: the $role unit [dict get $spec unit] is no transistor"
}

# A unit count above zero, on a name not used yet
proc tiles::mirror_count {name count counts} {
    if {![string is integer -strict $count] || $count < 1} {
        error "tiles: mirror device $name has unit count '$count', not a whole number above zero"
    }
    if {[dict exists $counts $name]} {
        error "tiles: mirror device $name is named twice"
    }
}

# One array dict, its devices common-centroid in the grid
proc tiles::mirror_array {unit counts grid devices tracks} {
    if {[llength $grid] != 2} {
        error "tiles: a mirror grid must be rows and columns, got '$grid'"
    }
    lassign $grid rows cols
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {[string is integer -strict $rows] && [string is integer -strict $cols]
            && $total > $rows * $cols} {
        error "tiles: [join [dict keys $counts] {, }] need $total units, more than a\
            $rows x $cols grid holds"
    }
    set cells [cc_grid $counts $rows $cols]

    # tiles::array_band gives each row a track for every net that it
    # holds, so a row with fewer nets is shallower.  From three rows on,
    # that moves the rows off their mirror positions, so every row must
    # hold the same nets.
    if {$rows > 2} {
        set first {}
        for {set r 0} {$r < $rows} {incr r} {
            set nets {}
            foreach name [lsort -unique [lindex $cells $r]] {
                if {$name eq ""} { continue }
                foreach pin {S G D} { lappend nets [dict get $devices $name $pin] }
            }
            set nets [lsort -unique $nets]
            if {$r == 0} {
                set first $nets
            } elseif {$nets ne $first} {
                error "tiles: row $r of the $rows x $cols grid holds the nets {$nets} and\
                    row 0 {$first}, so their track channels differ and the rows leave\
                    their mirror positions"
            }
        }
    }

    # Every device on the grid's centre
    if {[dict size $counts] > 1} {
        set sums {}
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                set name [lindex $cells $r $c]
                if {$name eq ""} { continue }
                dict lappend sums $name [list $r $c]
            }
        }
        dict for {name places} $sums {
            set sum_r 0.0
            set sum_c 0.0
            foreach place $places {
                lassign $place r c
                set sum_r [expr {$sum_r + $r}]
                set sum_c [expr {$sum_c + $c}]
            }
            set count [llength $places]
            if {$count != [dict get $counts $name]
                    || abs($sum_r / $count - ($rows - 1) / 2.0) > 1e-9
                    || abs($sum_c / $count - ($cols - 1) / 2.0) > 1e-9} {
                error "tiles: mirror device $name is off the centre of its $rows x $cols grid"
            }
        }
    }
    return [dict create unit $unit grid $cells devices $devices tracks $tracks swaps {}]
}

# ======================================================================
# Capacitor arrays
# ======================================================================

# Assigns capacitors to a rows x cols grid so that every capacitor has
# its centroid at the grid's centre (tiles::cc_grid), with at most one
# odd count, which takes the centre cell of an odd grid.  caps is a list
# of name and unit count.  Returns the grid as rows of names, row 0
# first, with "" where no capacitor sits.
proc tiles::cc_assign {caps rows cols} {
    if {![string is integer -strict $rows] || ![string is integer -strict $cols] ||
            $rows < 1 || $cols < 1} {
        error "tiles: cap array grid must be whole rows and columns above zero, got $rows x $cols"
    }
    if {[llength $caps] < 2 || [llength $caps] % 2} {
        error "tiles: cap array needs a list of names and unit counts, got '$caps'"
    }
    set total 0
    set odd {}
    foreach {name count} $caps {
        if {![string is integer -strict $count] || $count < 1} {
            error "tiles: capacitor $name has unit count '$count', not a whole number above zero"
        }
        incr total $count
        if {$count % 2} { lappend odd $name }
    }
    set centre_cell [expr {$rows % 2 == 1 && $cols % 2 == 1}]
    if {[llength $odd] > $centre_cell} {
        error "tiles: capacitors [join $odd {, }] have odd unit counts, and a\
            $rows x $cols grid has [expr {$centre_cell ? {one centre cell} : {no centre cell}}]"
    }
    if {$total > $rows * $cols} {
        error "tiles: $total units do not fit a $rows x $cols grid"
    }

    return [cc_grid $caps $rows $cols]
}

# Plate nets in the order of the straps, and of the tracks of even rows:
# VSS between capacitors and the plates of every second capacitor
# reversed, so that A_TOP and B_TOP each run between their own bottom
# plate and VSS.  Odd rows take the tracks in reverse.
proc tiles::cap_nets {names} {
    set nets {}
    set index 0
    foreach name $names {
        if {$index > 0} { lappend nets VSS }
        if {$index % 2 == 0} {
            lappend nets ${name}_BOT ${name}_TOP
        } else {
            lappend nets ${name}_TOP ${name}_BOT
        }
        incr index
    }
    if {"VSS" ni $nets} { lappend nets VSS }
    return $nets
}

proc tiles::cap_tracks {names row} {
    set nets [cap_nets $names]
    if {$row % 2 == 1} { set nets [lreverse $nets] }
    return $nets
}

# Draws a capacitor array: the capacitors of the design dict (name and
# unit count), common-centroid in a rows x cols grid of one unit, with a
# dummy at each end of every row and a dummy row below and above, all
# tied to VSS, and a substrate tie strip below and above.  Writes
# NAME.mag, NAME.gds, NAME.spice and NAME.cdl into outdir and returns the
# cell name.  The ports are NAME_TOP and NAME_BOT of each capacitor, then
# VSS.
proc tiles::cap_array {cell design outdir} {
    foreach key {unit caps rows cols} {
        if {![dict exists $design $key]} {
            error "tiles: cap_array design of $cell has no '$key'"
        }
    }
    set unit_key [dict get $design unit]
    if {![dict exists $::kit::cap_units $unit_key]} {
        error "tiles: cap_array unit '$unit_key' is not a capacitor unit of the kit"
    }
    set rows [dict get $design rows]
    set cols [dict get $design cols]
    set caps [dict get $design caps]
    set grid [cc_assign $caps $rows $cols]
    set names [dict keys $caps]

    set ports {}
    foreach name $names {
        lappend ports ${name}_TOP ${name}_BOT
    }
    lappend ports VSS

    set strap_nets [cap_nets $names]

    # Matched tracks of two capacitors run on to the further strap
    set pairs {}
    if {[llength $names] == 2} {
        lassign $names one other
        set pairs [list ${one}_TOP ${other}_TOP ${one}_BOT ${other}_BOT]
    }

    start_cell $cell

    set unit [unit_entry $unit_key]
    set pitch [dict get $unit pitch]
    set row_width [expr {($cols + 2) * $pitch}]
    set x_right $row_width
    set x_tie_end [expr {$x_right + 2 * [kit::get grid strap_offset] + [kit::get grid strap_pitch] * [llength $strap_nets]}]
    set tie_length [kit::get ties substrate length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]
    set dummy {B VSS T VSS}
    set dummy_row [lrepeat [expr {$cols + 2}] [list dummy $dummy]]

    set placement [placement]
    set placement [tie_band $placement substrate VSS 0 $x_tie_end]
    set placement [row_band $placement $unit_key $dummy_row VSS 0]
    for {set r 0} {$r < $rows} {incr r} {
        set slots [list [list dummy $dummy]]
        set present {}
        foreach name [lindex $grid $r] {
            if {$name eq ""} {
                lappend slots [list dummy $dummy]
            } else {
                lappend slots [list unit [list B ${name}_BOT T ${name}_TOP]]
                if {$name ni $present} { lappend present $name }
            }
        }
        lappend slots [list dummy $dummy]
        set tracks {}
        foreach net [cap_tracks $names $r] {
            if {$net eq "VSS" || [string range $net 0 end-4] in $present} {
                lappend tracks $net
            }
        }
        set placement [row_band $placement $unit_key $slots $tracks 0 $pairs]
    }
    set placement [row_band $placement $unit_key $dummy_row VSS 0]
    set placement [tie_band $placement substrate VSS 0 $x_tie_end]

    return [finish_tile $cell $placement $strap_nets $x_right $ports $outdir]
}

# ======================================================================
# Common-centroid pairs
# ======================================================================

# Track order of a pair row, the matched nets mirrored about S and
# swapped on odd rows
proc tiles::pair_tracks {body r} {
    if {$r % 2 == 0} {
        return [list $body DA GA S GB DB]
    }
    return [list $body DB GB S GA DA]
}

# Whether a sizing takes the grid form: no n, and a grid in the entry
# of role.  A sizing with both, or with neither, is refused.
proc tiles::grid_form {name sizing role} {
    set has_grid [expr {![catch {dict exists [dict get $sizing $role] grid} has] && $has}]
    set has_n [dict exists $sizing n]
    if {$has_grid && $has_n} {
        error "tiles: $name sizing has both an n and a $role grid"
    }
    if {!$has_grid && !$has_n} {
        error "tiles: $name sizing has no 'n' and no $role grid"
    }
    return $has_grid
}

# Body net and tie of a tile kind
proc tiles::body_of {name kind} {
    switch -- $kind {
        nmos    { return {VSS substrate} }
        pmos    { return {VDD well} }
        default { error "tiles: $name kind must be nmos or pmos, got '$kind'" }
    }
}

# One array entry of a grid form: a kit unit of device, a unit count
# and a grid of rows and columns.  Returns unit, count, rows and cols.
proc tiles::grid_entry {name role entry device} {
    foreach key {unit count grid} {
        if {[catch {dict exists $entry $key} has] || !$has} {
            error "tiles: $name sizing of $role has no '$key'"
        }
    }
    set unit_key [dict get $entry unit]
    if {![dict exists $::kit::units $unit_key]} {
        error "tiles: $name $role unit '$unit_key' is not a transistor unit of the kit"
    }
    if {[dict get $::kit::units $unit_key device] ne $device} {
        error "tiles: $name $role unit $unit_key is\
            [dict get $::kit::units $unit_key device], not $device"
    }
    set count [dict get $entry count]
    if {![string is integer -strict $count] || $count < 1} {
        error "tiles: $name $role has unit count '$count', not a whole number above zero"
    }
    set grid [dict get $entry grid]
    if {[catch {llength $grid} length] || $length != 2
            || ![string is integer -strict [lindex $grid 0]]
            || ![string is integer -strict [lindex $grid 1]]
            || [lindex $grid 0] < 1 || [lindex $grid 1] < 1} {
        error "tiles: $name $role grid '$grid' is not whole rows and columns above zero"
    }
    return [list $unit_key $count {*}$grid]
}

# The grid form of tiles::cc_pair: the pair's units (sizing's pair, a
# dict of unit, count a side and grid) common-centroid in one array, and
# an optional tail (tail, of unit, count and grid) in an array below it
# with its gate on VT and its drain on S.  The tile is drawn by
# tiles::array_tile inside the guard ring of its kind, which ring must
# name.  Every entry is checked before a cell is drawn.
proc tiles::cc_pair_grid {sizing outdir ring} {
    set kind [dict get $sizing kind]
    lassign [body_of cc_pair $kind] body tie
    if {$ring ne $tie} {
        error "tiles: the grid form of cc_pair is drawn inside a $tie ring, got ring '$ring'"
    }
    set device [kit::get devices $kind]
    lassign [grid_entry cc_pair pair [dict get $sizing pair] $device] unit count rows cols
    set pair [dict create unit $unit grid [cc_grid [list A $count B $count] $rows $cols] \
        devices [list A [list S S G GA D DA B $body] B [list S S G GB D DB B $body]] \
        tracks [pair_tracks $body 0] swaps {DA DB GA GB}]
    set arrays [list $pair]
    set ports [list DA DB GA GB S $body]
    set strap_nets [list $body DA $body GA S GB $body DB $body]

    if {[dict exists $sizing tail]} {
        lassign [grid_entry cc_pair tail [dict get $sizing tail] $device] unit count rows cols
        set tail [dict create unit $unit grid [cc_grid [list T $count] $rows $cols] \
            devices [list T [list S $body G VT D S B $body]] \
            tracks [list $body VT S] swaps {}]
        set arrays [list $tail $pair]
        lappend ports VT
        lappend strap_nets VT
    }

    set cell [dict get $sizing cell]_ring
    array_tile $cell $kind $arrays $strap_nets $outdir $ports
    return $cell
}

# A differential pair of sizing's unit, size x size slots in the rows of
# tiles::cc_pattern between a dummy at each end of every row and a dummy
# row below and above, with tie strips below, above and after every
# second row.  An nmos pair ties its body and dummies to VSS through
# substrate ties; a pmos pair sits in one N-well tied to VDD.  sizing is
# the dict of tiles::pair_sizing.  With ring substrate or well, the pair
# is drawn as NAME_ring inside a guard ring.  A sizing with a pair grid
# in place of n takes the grid form (tiles::cc_pair_grid).  Writes
# NAME.mag, NAME.gds, NAME.spice and NAME.cdl into outdir and returns
# the cell name.
proc tiles::cc_pair {sizing outdir {ring {}}} {
    foreach key {cell kind pair} {
        if {![dict exists $sizing $key]} {
            error "tiles: cc_pair sizing has no '$key'"
        }
    }
    if {[grid_form cc_pair $sizing pair]} {
        return [cc_pair_grid $sizing $outdir $ring]
    }
    set cell [dict get $sizing cell]
    if {$ring ne {}} { append cell _ring }
    set n [dict get $sizing n]
    set unit_key [dict get $sizing pair unit]
    if {[dict get $sizing kind] eq "nmos"} {
        set body VSS
        set tie substrate
    } else {
        set body VDD
        set tie well
    }
    set ports [list DA DB GA GB S $body]

    start_cell $cell

    set map(A) [list S S G GA D DA B $body]
    set map(B) [list S S G GB D DB B $body]
    set dummy  [list S $body G $body D $body B $body]
    set strap_nets [list $body DA $body GA S GB $body DB $body]
    set pairs {DA DB GA GB}

    set pitch [kit::get units $unit_key pitch]
    set row_width [expr {($n + 2) * $pitch}]
    set x_right $row_width
    set x_tie_end [expr {$x_right + 2 * [kit::get grid strap_offset] + [kit::get grid strap_pitch] * [llength $strap_nets]}]
    set tie_length [kit::get ties $tie length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]
    set dummy_row [lrepeat [expr {$n + 2}] [list dummy $dummy]]

    set placement [placement]
    set placement [tie_band $placement $tie $body 0 $x_tie_end]
    set placement [row_band $placement $unit_key $dummy_row $body 0]
    for {set r 0} {$r < $n} {incr r} {
        set slots [list [list dummy $dummy]]
        foreach device [cc_pattern $n $r] {
            lappend slots [list unit $map($device)]
        }
        lappend slots [list dummy $dummy]
        set placement [row_band $placement $unit_key $slots [pair_tracks $body $r] 0 $pairs]
        if {$r % 2 == 1 && $r < $n - 1} {
            set placement [tie_band $placement $tie $body 0 $x_tie_end]
        }
    }
    set placement [row_band $placement $unit_key $dummy_row $body 0]
    set placement [tie_band $placement $tie $body 0 $x_tie_end]
    latchup_check $placement [kit::get rules latchup_um]

    set well_end [expr {$tie eq "well" ? $x_tie_end : {}}]
    return [finish_tile $cell $placement $strap_nets $x_right $ports $outdir $well_end $ring $body]
}

# ======================================================================
# Guard rings
# ======================================================================

# Draws the closed ring of tie around x0 y0 x1 y1 (the ringed cell's
# box), gap outside it, as four sides that overlap at the corners
proc tiles::ring_sides {x0 y0 x1 y1 gap width} {
    set ox0 [expr {$x0 - $gap - $width}]
    set oy0 [expr {$y0 - $gap - $width}]
    set ox1 [expr {$x1 + $gap + $width}]
    set oy1 [expr {$y1 + $gap + $width}]
    return [list \
        [list $ox0 $oy0 $ox1 [expr {$oy0 + $width}]] \
        [list $ox0 [expr {$oy1 - $width}] $ox1 $oy1] \
        [list $ox0 $oy0 [expr {$ox0 + $width}] $oy1] \
        [list [expr {$ox1 - $width}] $oy0 $ox1 $oy1]]
}

# Draws a closed substrate ring (kind substrate) or N-well tie ring
# (kind well) around everything drawn so far in the current cell, and
# runs the strap at strap_x, which starts at y = 0, down to the ring's
# lower side
proc tiles::guard_ring {kind strap_x} {
    if {$kind ni {substrate well}} {
        error "tiles: guard ring kind must be substrate or well, got '$kind'"
    }
    select top cell
    lassign [box values] x0 y0 x1 y1

    set ring [kit::get rings $kind]
    set gap   [kit::get rings gap]
    set width [kit::get rings width]
    set contact_inset [kit::get rings contact_inset]
    set metal_inset   [kit::get rings metal_inset]
    set sides [ring_sides $x0 $y0 $x1 $y1 $gap $width]

    # N-well first, so that the tie is painted inside it
    if {$kind eq "well"} {
        set margin [dict get $ring well_margin]
        lassign [lindex $sides 0] ox0 oy0
        lassign [lindex $sides 1] - - ox1 oy1
        paint_rect [dict get $ring well] [expr {$ox0 - $margin}] [expr {$oy0 - $margin}] \
            [expr {$ox1 + $margin}] [expr {$oy1 + $margin}]
    }
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1
        paint_rect [dict get $ring tap] $sx0 $sy0 $sx1 $sy1
    }
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1
        paint_rect [dict get $ring contact] [expr {$sx0 + $contact_inset}] [expr {$sy0 + $contact_inset}] \
            [expr {$sx1 - $contact_inset}] [expr {$sy1 - $contact_inset}]
        paint_rect [kit::get layers stub] [expr {$sx0 + $metal_inset}] [expr {$sy0 + $metal_inset}] \
            [expr {$sx1 - $metal_inset}] [expr {$sy1 - $metal_inset}]
    }

    set ring_y [expr {$y0 - $gap - $width / 2.0}]
    set pad [expr {[kit::get rules via_pad] / 2.0}]
    paint_rect [kit::get layers strap] [expr {$strap_x - $pad}] $ring_y [expr {$strap_x + $pad}] $pad
    place [kit::get vias via123] $strap_x $ring_y
}

# ======================================================================
# Cascode current sources
# ======================================================================

# Track order of a source tile's rows, the two branches' nets swapped on
# odd rows
proc tiles::sources_tracks {role body r} {
    switch -- $role {
        src     { set order [list $body X1 VB X2] }
        cas     { set order [list $body VC1 D1 X1 X2 D2 VC2] }
        default { error "tiles: no source tile tracks for role '$role'" }
    }
    if {$r % 2 == 0} {
        return $order
    }
    foreach {one other} {X1 X2 D1 D2 VC1 VC2} {
        set i [lsearch -exact $order $one]
        set j [lsearch -exact $order $other]
        if {$i >= 0 && $j >= 0} {
            lset order $i $other
            lset order $j $one
        }
    }
    return $order
}

# Two cascode current sources: a source array with the gates of both
# branches on VB and a cascode array with a gate port for each branch,
# each array size x size slots in the rows of tiles::cc_pattern between
# a dummy at each end of every row and a dummy row below and above, with
# tie strips below and above each array and after every second row.  An
# nmos tile ties its body and dummies to VSS; a pmos tile sits in one
# N-well tied to VDD.  sizing is the dict of tiles::sources_sizing, and
# with ring substrate or well the tile is drawn as NAME_ring inside a
# guard ring.  A sizing with a src grid in place of n takes the grid
# form (tiles::cascode_sources_grid).  Writes NAME.mag, NAME.gds,
# NAME.spice and NAME.cdl into outdir and returns the cell name.
proc tiles::cascode_sources {sizing outdir {ring {}}} {
    foreach key {cell kind src cas} {
        if {![dict exists $sizing $key]} {
            error "tiles: cascode_sources sizing has no '$key'"
        }
    }
    if {[grid_form cascode_sources $sizing src]} {
        return [cascode_sources_grid $sizing $outdir $ring]
    }
    set cell [dict get $sizing cell]
    if {$ring ne {}} { append cell _ring }
    set n [dict get $sizing n]
    if {[dict get $sizing kind] eq "nmos"} {
        set body VSS
        set tie substrate
    } else {
        set body VDD
        set tie well
    }
    set ports [list D1 D2 VB VC1 VC2 $body]

    start_cell $cell

    set map(src,A) [list S $body G VB D X1 B $body]
    set map(src,B) [list S $body G VB D X2 B $body]
    set map(cas,A) [list S X1 G VC1 D D1 B $body]
    set map(cas,B) [list S X2 G VC2 D D2 B $body]
    set dummy [list S $body G $body D $body B $body]
    set strap_nets [list $body X1 $body X2 $body D1 VC1 VB VC2 D2 $body]
    set pairs {X1 X2 D1 D2 VC1 VC2}

    set unit_of(src) [dict get $sizing src unit]
    set unit_of(cas) [dict get $sizing cas unit]
    set src_pitch [kit::get units $unit_of(src) pitch]
    set cas_pitch [kit::get units $unit_of(cas) pitch]
    set row_width [expr {max(($n + 2) * $src_pitch, ($n + 2) * $cas_pitch)}]
    set x_right $row_width
    set x_tie_end [expr {$x_right + 2 * [kit::get grid strap_offset] + [kit::get grid strap_pitch] * [llength $strap_nets]}]
    set tie_length [kit::get ties $tie length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]

    set placement [placement]
    set placement [tie_band $placement $tie $body 0 $x_tie_end]
    foreach role {src cas} {
        set unit_key $unit_of($role)
        set pitch [kit::get units $unit_key pitch]
        set x0 [expr {($row_width - ($n + 2) * $pitch) / 2.0}]
        set dummy_row [lrepeat [expr {$n + 2}] [list dummy $dummy]]

        set placement [row_band $placement $unit_key $dummy_row $body $x0]
        for {set r 0} {$r < $n} {incr r} {
            set slots [list [list dummy $dummy]]
            foreach device [cc_pattern $n $r] {
                lappend slots [list unit $map($role,$device)]
            }
            lappend slots [list dummy $dummy]
            set placement [row_band $placement $unit_key $slots \
                [sources_tracks $role $body $r] $x0 $pairs]
            if {$r % 2 == 1 && $r < $n - 1} {
                set placement [tie_band $placement $tie $body 0 $x_tie_end]
            }
        }
        set placement [row_band $placement $unit_key $dummy_row $body $x0]
        set placement [tie_band $placement $tie $body 0 $x_tie_end]
    }
    latchup_check $placement [kit::get rules latchup_um]

    set well_end [expr {$tie eq "well" ? $x_tie_end : {}}]
    return [finish_tile $cell $placement $strap_nets $x_right $ports $outdir $well_end $ring $body]
}

# The grid form of tiles::cascode_sources: the source and the cascode
# units (sizing's src and cas, each a dict of unit, count a side and
# grid) common-centroid in two arrays, the sources below.  The nodes
# between source and cascode, X1 and X2, are ports beside those of the
# n form.  The tile is drawn by tiles::array_tile inside the guard ring
# of its kind, which ring must name.
proc tiles::cascode_sources_grid {sizing outdir ring} {
    set kind [dict get $sizing kind]
    lassign [body_of cascode_sources $kind] body tie
    if {$ring ne $tie} {
        error "tiles: the grid form of cascode_sources is drawn inside a $tie ring, got ring '$ring'"
    }
    set device [kit::get devices $kind]
    set devices(src) [list A [list S $body G VB D X1 B $body] B [list S $body G VB D X2 B $body]]
    set devices(cas) [list A [list S X1 G VC1 D D1 B $body] B [list S X2 G VC2 D D2 B $body]]
    set arrays {}
    foreach role {src cas} {
        lassign [grid_entry cascode_sources $role [dict get $sizing $role] $device] unit count rows cols
        lappend arrays [dict create unit $unit grid [cc_grid [list A $count B $count] $rows $cols] \
            devices $devices($role) tracks [sources_tracks $role $body 0] \
            swaps {X1 X2 D1 D2 VC1 VC2}]
    }
    set ports [list D1 D2 VB VC1 VC2 X1 X2 $body]
    set strap_nets [list $body X1 $body X2 $body D1 VC1 VB VC2 D2 $body]

    set cell [dict get $sizing cell]_ring
    array_tile $cell $kind $arrays $strap_nets $outdir $ports
    return $cell
}
