# ----------------------------------------------------------------------
# comparator_layout.tcl: layout of the StrongARM comparator
# ----------------------------------------------------------------------

namespace eval dsm2::comparator {
    variable ports {INP INN CLK DOUT DOUTB VDD VSS}

    # Straps of the core, the first nine under the pair's own straps.
    # The rest are mirrored about the middle VDD strap, and a VDD strap
    # shields CLK from them.
    variable pair_straps {VSS P VSS INP TAIL INN VSS Q VSS}
    variable core_straps {CLK VDD XN OUTN NA DOUT VDD DOUTB NB OUTP XP VDD}
    variable matched {P Q OUTP OUTN XP XN NA NB DOUT DOUTB}

    # Space between the top substrate tie strip of the nmos rows and the
    # bottom well tie strip of the pmos rows (um)
    variable well_gap 1.2
}

# ======================================================================
# Input pair
# ======================================================================

# The 2x2 nmos pair tile of L = 2 um units.  The pair carries no steady
# current, so id is a nominal 10 uA a side.
proc dsm2::comparator::pair_sizing {} {
    set device [kit::get devices nmos]
    set unit [tiles::unit_size [tiles::unit_for $device 2e-6 widest] 2 10e-6 tt]
    return [dict create cell comparator_pair kind nmos size 2x2 n 2 id 10e-6 pair $unit]
}

# ======================================================================
# Core rows
# ======================================================================

# One slot of a row: a unit with its S G D nets, or a dummy on net
proc dsm2::comparator::unit {source gate drain} {
    return [list unit [list S $source G $gate D $drain]]
}

proc dsm2::comparator::dummy {net} {
    return [list dummy [list S $net G $net D $net]]
}

# Runs every track of a matched net from the left end of the rows to the
# further strap of the pair.  The router starts a track at its leftmost
# stub and runs it on to the partner's strap only where both nets of the
# pair have a track in the band, so without this the two nets of a pair
# carry tracks of different lengths, and the latch reads the difference
# in capacitance as an offset.
proc dsm2::comparator::extend_matched {placement matched} {
    set pad [expr {[kit::get rules via_pad] / 2.0}]
    set straps [dict get $placement straps]
    foreach {one other} $matched {
        dict set partner $one $other
        dict set partner $other $one
    }
    foreach track [dict get $placement tracks] {
        lassign $track net y kind
        if {$kind ne "row" || ![dict exists $partner $net]} { continue }
        set far [expr {max([lindex [dict get $straps $net] 0],
            [lindex [dict get $straps [dict get $partner $net]] 0])}]
        tiles::paint_rect [kit::get layers track] 0.0 [expr {$y - $pad}] \
            [expr {$far + $pad}] [expr {$y + $pad}]
    }
}

# Latch, tail, reset, output inverters and NOR latch on the tile router:
# nmos rows between substrate tie strips, then pmos rows in one N-well
# between well tie strips
proc dsm2::comparator::core {cell x_right outdir} {
    variable pair_straps
    variable core_straps
    variable matched
    variable well_gap

    tiles::start_cell $cell
    set strap_nets [concat $pair_straps $core_straps]
    set x_tie_end [expr {$x_right + 2 * [kit::get grid strap_offset] \
        + [kit::get grid strap_pitch] * [llength $strap_nets]}]
    set tie_length [kit::get ties substrate length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]

    # Tail, nmos latch, output inverters and NOR pull-downs.  Each latch
    # and reset device has a row of its own, and the rows of the two
    # sides of a matched pair are the same but for the names of the nets.
    # A matched net then sees the same neighbours as its counterpart,
    # including at the ends of a track channel, and a tie strip keeps the
    # switching nets of the next band away from the last of the two.
    set placement [tiles::placement]
    set placement [tiles::tie_band $placement substrate VSS 0 $x_tie_end]
    set slots [list [dummy VSS] [unit VSS CLK TAIL] [unit VSS CLK TAIL] [dummy VSS]]
    set placement [tiles::row_band $placement nmos_w4_l0p5 $slots {CLK VSS TAIL} 0]
    foreach {source gate drain} {P OUTP OUTN Q OUTN OUTP} {
        set slots [list [dummy VSS] [unit $source $gate $drain] [dummy VSS]]
        set placement [tiles::row_band $placement nmos_w4_l0p5 $slots \
            [list VSS $source $drain $gate] 0 $matched]
    }
    set placement [tiles::tie_band $placement substrate VSS 0 $x_tie_end]
    set slots [list [dummy VSS] [unit VSS OUTN XN] [unit VSS XP DOUT] \
        [unit VSS DOUTB DOUT] [unit VSS DOUT DOUTB] [unit VSS XN DOUTB] \
        [unit VSS OUTP XP] [dummy VSS]]
    set placement [tiles::row_band $placement nmos_w1_l0p5 $slots \
        {OUTN XN DOUT VSS DOUTB XP OUTP} 0 $matched]
    set placement [tiles::tie_band $placement substrate VSS 0 $x_tie_end]

    # pmos latch, reset, output inverters and NOR pull-ups.  CLK takes the
    # lowest track of a reset row, with VDD between it and the matched
    # nets.  The inverter row runs the other way round from the nmos one.
    dict set placement top [expr {[dict get $placement top] + $well_gap}]
    set well_bottom [dict get $placement top]
    set placement [tiles::tie_band $placement well VDD 0 $x_tie_end]
    foreach {gate drain} {OUTP OUTN OUTN OUTP} {
        set slots [list [dummy VDD] [unit VDD $gate $drain] [dummy VDD]]
        set placement [tiles::row_band $placement pmos_w2_l0p5 $slots \
            [list VDD $drain $gate] 0 $matched]
    }
    set placement [tiles::tie_band $placement well VDD 0 $x_tie_end]
    foreach {inner output} {P OUTN Q OUTP} {
        set slots [list [dummy VDD] [unit VDD CLK $inner] [unit VDD CLK $output] [dummy VDD]]
        set placement [tiles::row_band $placement pmos_w2_l0p5 $slots \
            [list CLK VDD $inner $output] 0 $matched]
        set placement [tiles::tie_band $placement well VDD 0 $x_tie_end]
    }
    set slots [list [dummy VDD] [unit VDD OUTN XN] [unit VDD DOUTB NA] \
        [unit NA XP DOUT] [unit NB XN DOUTB] [unit VDD DOUT NB] \
        [unit VDD OUTP XP] [dummy VDD]]
    set placement [tiles::row_band $placement pmos_w2_l0p5 $slots \
        {OUTP XP NB DOUTB VDD DOUT NA XN OUTN} 0 $matched]
    set placement [tiles::tie_band $placement well VDD 0 $x_tie_end]
    tiles::latchup_check $placement [kit::get rules latchup_um]

    # Route, then the N-well of the pmos rows
    set top [dict get $placement top]
    set placement [tiles::route $placement $strap_nets $x_right 0.0 $top]
    extend_matched $placement $matched

    set margin [kit::get rules well_margin]
    tiles::paint_rect [kit::get layers well] -$margin [expr {$well_bottom - $margin}] \
        [expr {$x_tie_end + $margin}] [expr {$top + $margin}]

    file mkdir $outdir
    gds write [file join $outdir $cell.gds]
    save [file join $outdir $cell]
    return [dict create cell $cell top $top straps [dict get $placement straps]]
}

# ======================================================================
# Top cell
# ======================================================================

proc dsm2::layout_comparator {outdir} {
    set subdir [file join $outdir comparator]
    file mkdir $subdir
    addpath $subdir

    set sizing [dsm2::comparator::pair_sizing]
    set pair [tiles::cc_pair $sizing $subdir]

    # The tile's port labels (S, DA, DB, GA, GB) are erased, because the
    # kit's LVS deck would take them as pins of the comparator
    load $pair
    select top cell
    erase labels
    save
    set pair_pitch [kit::get units [dict get $sizing pair unit] pitch]
    set pair_right [expr {([dict get $sizing n] + 2) * $pair_pitch}]

    # The widest core row, eight units of 1.5 um, is as wide as the
    # pair's rows, so both share x_right and the pair's straps run on
    # into the core's
    set core [dsm2::comparator::core comparator_core $pair_right $subdir]

    tiles::start_cell comparator
    tiles::place $pair 0 0
    select top cell
    lassign [box values] - - - pair_top
    tiles::place comparator_core 0 $pair_top

    # Port labels at the top of the core's straps
    set top [expr {$pair_top + [dict get $core top]}]
    set pad [expr {[kit::get rules via_pad] / 2.0}]
    set index 0
    foreach net $dsm2::comparator::ports {
        incr index
        set x [lindex [dict get $core straps $net] 0]
        tiles::port_label $net [kit::get layers strap] [expr {$x - $pad}] \
            [expr {$top - [kit::get labels height]}] [expr {$x + $pad}] $top $index
    }

    gds write [file join $outdir comparator.gds]
    save [file join $outdir comparator]
    return comparator
}
