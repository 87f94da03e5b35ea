# ----------------------------------------------------------------------
# ota_layout.tcl: folded-cascode OTA placed and routed from tiles
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ota_design.tcl]

namespace eval dsm2 {
    # Pins in the order of the schematic's subcircuit
    variable ota_ports {INP INN OUTP OUTN VCM PHI1 PHI2 VBN VCN VBP VCP VTAIL VREFB VDD VSS}

    # Routing channel between the two tiers (um)
    variable ota_channel {margin 1.0 pitch 0.6 gap 3.0 port_length 1.2}
}

# ======================================================================
# Units and grids
# ======================================================================

# Kit unit whose finger and length match a role of ota_design
proc dsm2::ota_unit {device entry} {
    set finger [expr {[dict get $entry w] / [dict get $entry ng] * 1e6}]
    set length [expr {[dict get $entry l] * 1e6}]
    dict for {key unit} [kit::get units] {
        if {[dict get $unit device] eq $device
                && abs([dict get $unit w] - $finger) < 1e-6
                && abs([dict get $unit l] - $length) < 1e-6} {
            return $key
        }
    }
    error "ota: the kit has no $device unit of W = $finger um, L = $length um"
}

# Slot pairs mirrored through the centre of a rows x cols grid, nearest
# the centre first, without the centre cell of an odd grid
proc dsm2::ota_slot_pairs {rows cols} {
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

# Units of one device or of two matched devices in a rows x cols grid.
# Each device takes whole mirrored pairs, so its centroid is the grid's
# centre.  Two matched devices of an odd count each take three single
# cells around the centre whose offsets add up to zero, and the other
# device their mirrors, which needs a centre cell (odd rows and columns)
# that stays a dummy.  Returns rows of names, "" for a dummy slot.
proc dsm2::ota_grid {counts rows cols} {
    set total 0
    foreach {name count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "ota: device $name has unit count '$count'"
        }
        incr total $count
    }
    if {$total > $rows * $cols} {
        error "ota: $total units do not fit a $rows x $cols grid"
    }
    set names [dict keys $counts]
    if {[llength $names] > 2} {
        error "ota: a grid holds one device or two matched ones, got [join $names {, }]"
    }
    set odd {}
    foreach {name count} $counts {
        if {$count % 2} { lappend odd $name }
    }
    if {[llength $names] == 2 && [dict get $counts [lindex $names 0]] != [dict get $counts [lindex $names 1]]} {
        error "ota: matched devices [join $names { and }] differ in unit count"
    }

    set grid [lrepeat $rows [lrepeat $cols ""]]
    set pairs [ota_slot_pairs $rows $cols]
    foreach {name count} $counts {
        dict set left $name [expr {$count / 2}]
        dict set share $name [expr {max($count / 2, 1)}]
    }

    # Odd counts
    if {[llength $odd] == 2} {
        if {$rows % 2 == 0 || $cols % 2 == 0 || $rows < 3 || $cols < 3} {
            error "ota: odd matched counts need odd rows and columns of 3 or more, got $rows x $cols"
        }
        if {$total + 1 > $rows * $cols} {
            error "ota: $total units and the centre dummy do not fit a $rows x $cols grid"
        }
        lassign $odd one other
        set rc [expr {($rows - 1) / 2}]
        set cc [expr {($cols - 1) / 2}]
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
    } elseif {[llength $odd] == 1} {
        lassign [lindex $pairs 0] - r c
        lset grid $r $c [lindex $odd 0]
        set pairs [lrange $pairs 1 end]
    }

    # Whole pairs, to the device furthest behind its share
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

# Track order of row r: the base order, matched nets swapped on odd rows
proc dsm2::ota_tracks {order swaps r} {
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

# ======================================================================
# Tiles
# ======================================================================

# One array: a dummy row, the grid's rows between row-end dummies, a
# dummy row and a tie strip.  Tie strips sit between rows at an odd
# count of rows from the nearer edge, so that they lie symmetrically
# about the centre and keep the row pitch of mirrored rows equal.
proc dsm2::ota_array {placement array body tie x_tie_end row_width} {
    set unit_key [dict get $array unit]
    set pitch [kit::get units $unit_key pitch]
    set grid [dict get $array grid]
    set cols [llength [lindex $grid 0]]
    set x0 [expr {($row_width - ($cols + 2) * $pitch) / 2.0}]
    set dummy [list S $body G $body D $body B $body]
    set dummy_row [lrepeat [expr {$cols + 2}] [list dummy $dummy]]
    set pairs [dict get $array swaps]

    set placement [tiles::row_band $placement $unit_key $dummy_row $body $x0]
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
        foreach net [ota_tracks [dict get $array tracks] $pairs $r] {
            if {$net in $present} { lappend tracks $net }
        }
        set placement [tiles::row_band $placement $unit_key $slots $tracks $x0 $pairs]
        incr r
        set edge [expr {min($r, [llength $grid] - $r)}]
        if {$edge % 2 == 1} {
            set placement [tiles::tie_band $placement $tie $body 0 $x_tie_end]
        }
    }
    set placement [tiles::row_band $placement $unit_key $dummy_row $body $x0]
    return [tiles::tie_band $placement $tie $body 0 $x_tie_end]
}

# A tile of nmos (kind nmos) or pmos arrays stacked from the bottom,
# inside a substrate or N-well guard ring.  Writes the cell into outdir
# without labels, so that no tile net becomes a pin of the ota, and
# returns its straps (net and x, the first of each net), strap top and
# bounding box.
proc dsm2::ota_tile {cell kind arrays strap_nets outdir} {
    if {$kind eq "nmos"} {
        set body VSS
        set tie substrate
    } else {
        set body VDD
        set tie well
    }
    tiles::start_cell $cell

    set row_width 0.0
    foreach array $arrays {
        set pitch [kit::get units [dict get $array unit] pitch]
        set cols [llength [lindex [dict get $array grid] 0]]
        set row_width [expr {max($row_width, ($cols + 2) * $pitch)}]
    }
    set x_right $row_width
    set offset [kit::get grid strap_offset]
    set spitch [kit::get grid strap_pitch]
    set x_tie_end [expr {$x_right + 2 * $offset + $spitch * [llength $strap_nets]}]
    set tie_length [kit::get ties $tie length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]

    set placement [tiles::placement]
    set placement [tiles::tie_band $placement $tie $body 0 $x_tie_end]
    foreach array $arrays {
        set placement [ota_array $placement $array $body $tie $x_tie_end $row_width]
    }
    tiles::latchup_check $placement [kit::get rules latchup_um]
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
    tiles::finish_tile $cell $placement $strap_nets $x_right {} $outdir $well_end $ring $body
    return [ota_geometry $cell $straps $top]
}

# Geometry of the tile being drawn
proc dsm2::ota_geometry {cell straps top} {
    select top cell
    return [dict create cell $cell straps $straps top $top bbox [box values]]
}

# The capacitor array tile.  Its straps are read from its port labels,
# which are then erased, so that no tile net becomes a pin of the ota.
proc dsm2::ota_caps {cell design nets outdir} {
    tiles::cap_array $cell $design $outdir
    set straps {}
    set top {}
    foreach port [dict keys $nets] {
        if {[catch {findlabel $port}]} {
            error "ota: the cap array $cell has no port $port"
        }
        lassign [box values] x1 y1 x2 y2
        lappend straps [dict get $nets $port] [expr {($x1 + $x2) / 2.0}]
        set top $y2
    }
    select top cell
    erase labels
    save
    return [ota_geometry $cell $straps $top]
}

# ======================================================================
# Top-level routing
# ======================================================================

# Nets that leave a tile: the pins and every net of two tiles or more
proc dsm2::ota_routed {tiles ports} {
    set routed $ports
    foreach tile $tiles {
        foreach net [lsort -unique [dict keys [dict get $tile straps]]] {
            dict incr users $net
        }
    }
    dict for {net count} $users {
        if {$count > 1 && $net ni $routed} { lappend routed $net }
    }
    return $routed
}

# Joins the tiles' straps through a channel of Metal2 tracks between the
# lower tier (straps run up from their tops) and the upper tier (straps
# run down from their bottoms), and labels the pins on their tracks
proc dsm2::ota_route {placed ports nets} {
    variable ota_channel
    set margin [dict get $ota_channel margin]
    set pitch  [dict get $ota_channel pitch]
    set pad    [expr {[kit::get rules via_pad] / 2.0}]
    set strap  [kit::get layers strap]
    set track  [kit::get layers track]

    set y0 [dict get [lindex $placed 0] channel_low]
    set k 0
    foreach net $nets {
        dict set track_y $net [expr {$y0 + $margin + $pitch * $k}]
        incr k
    }
    set channel_high [expr {$y0 + 2 * $margin + $pitch * ($k - 1)}]

    # Strap extensions into the channel, each with its via
    set columns {}
    foreach tile $placed {
        set dx [dict get $tile dx]
        set dy [dict get $tile dy]
        foreach {net x} [dict get $tile straps] {
            if {$net ni $nets} { continue }
            set sx [expr {$dx + $x}]
            set ty [dict get $track_y $net]
            if {[dict get $tile tier] eq "lower"} {
                set from [expr {$dy + [dict get $tile top] - 2 * $pad}]
                tiles::paint_rect $strap [expr {$sx - $pad}] $from [expr {$sx + $pad}] [expr {$ty + $pad}]
                lappend columns [list $sx $from [expr {$ty + $pad}]]
            } else {
                set from [expr {$dy + 2 * $pad}]
                tiles::paint_rect $strap [expr {$sx - $pad}] [expr {$ty - $pad}] [expr {$sx + $pad}] $from
                lappend columns [list $sx [expr {$ty - $pad}] $from]
            }
            tiles::place [kit::get vias via2] $sx $ty
            dict lappend reach $net $sx
        }
    }

    # Two extensions that share x must not overlap in y
    set space [kit::get rules m3_space]
    foreach one $columns {
        foreach other $columns {
            if {$one eq $other} { continue }
            lassign $one x1 low1 high1
            lassign $other x2 low2 high2
            if {abs($x1 - $x2) < 2 * $pad + $space - 1e-6 && $low1 < $high2 + $space && $low2 < $high1 + $space} {
                error "ota: strap extensions at x = $x1 and $x2 um overlap in the channel"
            }
        }
    }

    # Tracks, and a pin label at the left end of each pin's track
    set port_length [dict get $ota_channel port_length]
    set x_start {}
    dict for {net xs} $reach {
        set xs [lsort -real $xs]
        set left [lindex $xs 0]
        set right [lindex $xs end]
        if {$net in $ports} {
            set left [expr {$left - $port_length}]
        }
        tiles::paint_rect $track [expr {$left - $pad}] [expr {[dict get $track_y $net] - $pad}] \
            [expr {$right + $pad}] [expr {[dict get $track_y $net] + $pad}]
        dict set x_start $net $left
    }
    set index 0
    foreach net $ports {
        incr index
        set y [dict get $track_y $net]
        if {![dict exists $x_start $net]} {
            # A pin that no tile uses (VREFB without boosters) gets a
            # track of its own, so that it stays a pin of the extraction
            set left [expr {[dict get [lindex $placed 0] dx] + [lindex [dict get [lindex $placed 0] bbox] 0]}]
            tiles::paint_rect $track $left [expr {$y - $pad}] [expr {$left + $port_length}] [expr {$y + $pad}]
            dict set x_start $net [expr {$left + $pad}]
        }
        set x [dict get $x_start $net]
        tiles::port_label $net $track [expr {$x - $pad}] [expr {$y - $pad}] \
            [expr {$x - $pad + $port_length}] [expr {$y + $pad}] $index
    }
    return $channel_high
}

# The least x from x on at which an upper tile's routed straps keep a
# strap pitch from every lower strap, so that no two extensions meet
proc dsm2::ota_clear_x {tile x lower_x} {
    set pitch [kit::get grid strap_pitch]
    lassign [dict get $tile bbox] bx1
    for {set step 0} {$step < 400} {incr step} {
        set clear 1
        foreach {net sx} [dict get $tile straps] {
            foreach other $lower_x {
                if {abs($x - $bx1 + $sx - $other) < $pitch - 1e-6} { set clear 0 }
            }
        }
        if {$clear} { return $x }
        set x [expr {$x + $pitch / 2.0}]
    }
    error "ota: no place clears the straps of [dict get $tile cell]"
}

# ======================================================================
# The cell
# ======================================================================

proc dsm2::layout_ota {outdir} {
    variable ota_ports
    variable ota_channel
    set subdir [file join $outdir ota]
    file mkdir $subdir
    addpath $subdir

    set sizes [ota_design::size]
    set nmos [kit::get devices nmos]
    set pmos [kit::get devices pmos]
    foreach role {TAIL PAIR NSRC NCAS PSRC PCAS} {
        set entry [dict get $sizes $role]
        set unit($role) [ota_unit [dict get $entry device] $entry]
        set count($role) [dict get $entry ng]
    }
    set unit(SWN) [ota_unit $nmos [dict get $sizes SWN]]
    set unit(SWP) [ota_unit $pmos [dict get $sizes SWP]]

    # Input pair over its tail
    set pair [dict create unit $unit(PAIR) \
        grid [ota_grid [list M1 $count(PAIR) M2 $count(PAIR)] 4 10] \
        devices {M1 {S TAIL G INP D FOLDN B VDD} M2 {S TAIL G INN D FOLDP B VDD}} \
        tracks {VDD FOLDN INP TAIL INN FOLDP} swaps {FOLDN FOLDP INP INN}]
    set tail [dict create unit $unit(TAIL) \
        grid [ota_grid [list MT $count(TAIL)] 4 10] \
        devices {MT {S VDD G VTAIL D TAIL B VDD}} \
        tracks {VDD VTAIL TAIL} swaps {}]
    set tiles [list [ota_tile ota_pair pmos [list $pair $tail] \
        {VDD FOLDN VDD INP TAIL INN VDD FOLDP VDD VTAIL} $subdir]]

    # Folding sources under their cascodes
    set sources [dict create unit $unit(NSRC) \
        grid [ota_grid [list MNS1 $count(NSRC) MNS2 $count(NSRC)] 8 21] \
        devices {MNS1 {S VSS G VBN D FOLDN B VSS} MNS2 {S VSS G VBN D FOLDP B VSS}} \
        tracks {VSS FOLDN VBN FOLDP} swaps {FOLDN FOLDP}]
    set cascodes [dict create unit $unit(NCAS) \
        grid [ota_grid [list MNC1 $count(NCAS) MNC2 $count(NCAS)] 3 19] \
        devices {MNC1 {S FOLDN G VCN D OUTN B VSS} MNC2 {S FOLDP G VCN D OUTP B VSS}} \
        tracks {VSS OUTN FOLDN VCN FOLDP OUTP} swaps {FOLDN FOLDP OUTN OUTP}]
    lappend tiles [ota_tile ota_nsources nmos [list $sources $cascodes] \
        {VSS FOLDN VSS FOLDP VSS OUTN VCN VBN OUTP VSS} $subdir]

    # Output sources under their cascodes
    set sources [dict create unit $unit(PSRC) \
        grid [ota_grid [list MPS1 $count(PSRC) MPS2 $count(PSRC)] 3 21] \
        devices {MPS1 {S VDD G CMC D SRCN B VDD} MPS2 {S VDD G CMC D SRCP B VDD}} \
        tracks {VDD SRCN CMC SRCP} swaps {SRCN SRCP}]
    set cascodes [dict create unit $unit(PCAS) \
        grid [ota_grid [list MPC1 $count(PCAS) MPC2 $count(PCAS)] 5 25] \
        devices {MPC1 {S SRCN G VCP D OUTN B VDD} MPC2 {S SRCP G VCP D OUTP B VDD}} \
        tracks {VDD OUTN SRCN VCP SRCP OUTP} swaps {SRCN SRCP OUTN OUTP}]
    lappend tiles [ota_tile ota_psources pmos [list $sources $cascodes] \
        {VDD SRCN VDD SRCP VDD OUTN VCP CMC OUTP VDD} $subdir]

    # Common-mode feedback capacitors
    set design [dict create unit cmim_5 rows 4 cols 4 caps [list \
        SP [dict get $sizes CMS m] SN [dict get $sizes CMS m] \
        RP [dict get $sizes CMR m] RN [dict get $sizes CMR m]]]
    lappend tiles [ota_caps ota_caps $design {SP_TOP OUTP SP_BOT CMC SN_TOP OUTN SN_BOT CMC
        RP_TOP RAP RP_BOT RBP RN_TOP RAN RN_BOT RBN VSS VSS} $subdir]

    # Transmission gates and clock inverters, one row of each kind
    set switches [dict create \
        I1 {PHI1B PHI1 RAIL} I2 {PHI2B PHI2 RAIL} \
        S1 {RAP PHI1 VCM} S2 {RBP PHI1 VBP} S3 {RAP PHI2 OUTP} S4 {RBP PHI2 CMC} \
        S5 {RAN PHI1 VCM} S6 {RBN PHI1 VBP} S7 {RAN PHI2 OUTN} S8 {RBN PHI2 CMC}]
    foreach {kind body role} [list nmos VSS SWN pmos VDD SWP] {
        set devices {}
        set row {}
        dict for {name nets} $switches {
            lassign $nets drain gate source
            if {$source eq "RAIL"} { set source $body }
            # PMOS halves of the gates take the complements
            if {$kind eq "pmos" && $name ni {I1 I2}} {
                set gate [dict get {PHI1 PHI1B PHI2 PHI2B} $gate]
            }
            dict set devices $name [list S $source G $gate D $drain B $body]
            lappend row $name
        }
        set array [dict create unit $unit($role) grid [list $row] devices $devices \
            tracks [list $body PHI1 PHI1B PHI2 PHI2B VCM RAP RAN VBP RBP RBN CMC OUTP OUTN] swaps {}]
        lappend tiles [ota_tile ota_switches_$kind $kind [list $array] \
            [list $body PHI1 PHI1B PHI2 PHI2B VCM RAP RAN VBP RBP RBN CMC OUTP OUTN] $subdir]
    }

    # Placement: the folding sources and the capacitors above the
    # channel, the rest below
    tiles::start_cell ota
    set gap [dict get $ota_channel gap]
    set nets [ota_routed $tiles $ota_ports]
    set channel_high [expr {$gap + 2 * [dict get $ota_channel margin]
        + [dict get $ota_channel pitch] * ([llength $nets] - 1)}]
    set placed {}
    set lower_x {}
    foreach tier {lower upper} {
        set x 0.0
        foreach tile $tiles {
            set upper [expr {[dict get $tile cell] in {ota_nsources ota_caps}}]
            if {$upper != ($tier eq "upper")} { continue }
            lassign [dict get $tile bbox] bx1 by1 bx2 by2
            dict set tile tier $tier
            dict set tile channel_low $gap
            if {$tier eq "lower"} {
                dict set tile dy [expr {-$by2}]
            } else {
                dict set tile dy [expr {$channel_high + $gap - $by1}]
                set x [ota_clear_x $tile $x $lower_x]
            }
            dict set tile dx [expr {$x - $bx1}]
            foreach {net sx} [dict get $tile straps] {
                if {$net in $nets} { lappend lower_x [expr {$x - $bx1 + $sx}] }
            }
            lappend placed $tile
            set x [expr {$x + ($bx2 - $bx1) + $gap}]
        }
    }
    foreach tile $placed {
        tiles::place [dict get $tile cell] [dict get $tile dx] [dict get $tile dy]
    }
    ota_route $placed $ota_ports $nets

    gds write [file join $outdir ota.gds]
    save [file join $outdir ota]
    return ota
}
