# ----------------------------------------------------------------------
# clocks_layout.tcl: layout of the two-phase clock generator
# ----------------------------------------------------------------------

namespace eval dsm2 {
    # Leaf gates of cells/leaf/gates: width and the x of each M1 pin
    # pad, all pads centred at pad_y (um)
    variable clock_gates {
        gs_clock_inv    {width 1.60  pins {A 0.30 Y 0.81}}
        gs_clock_delay  {width 3.00  pins {A 0.30 Y 2.68}}
        gs_clock_nor2   {width 1.80  pins {A 0.30 B 0.95 Y 1.48}}
    }
    variable clock_pad_y 2.30

    # Gates from left to right with the net on each pin, in the order of
    # the schematic: input inverter, then each phase's NOR, delay
    # inverter, buffer, delay inverter and buffer
    variable clock_row {
        gs_clock_inv    {A CLK   Y clkb}
        gs_clock_nor2   {A clkb  B PHI2D  Y a0}
        gs_clock_delay  {A a0    Y a1}
        gs_clock_inv    {A a1    Y PHI1}
        gs_clock_delay  {A PHI1  Y a2}
        gs_clock_inv    {A a2    Y PHI1D}
        gs_clock_nor2   {A CLK   B PHI1D  Y b0}
        gs_clock_delay  {A b0    Y b1}
        gs_clock_inv    {A b1    Y PHI2}
        gs_clock_delay  {A PHI2  Y b2}
        gs_clock_inv    {A b2    Y PHI2D}
    }

    # Rails of the gates (um)
    variable clock_rails {VSS 0.15 VDD 5.55}

    # M3 tracks: the first above the pin pads, then at the strap pitch
    variable clock_track_base 2.90
}

# Tracks of the nets, packed left to right: a net takes the lowest
# track whose last net ends a pad and a spacing before its first pin
proc dsm2::clock_tracks {pins} {
    set pad [kit::get rules via_pad]
    set space [kit::get rules m3_space]
    set spans {}
    dict for {net xs} $pins {
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        while {$index < [llength $ends] &&
                [lindex $ends $index] + $pad + $space > $left} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $index $right
        }
        dict set tracks $net $index
    }
    return $tracks
}

proc dsm2::layout_clocks {outdir} {
    variable clock_gates
    variable clock_pad_y
    variable clock_row
    variable clock_rails
    variable clock_track_base

    addpath cells/leaf/gates
    set cell clocks
    tiles::start_cell $cell

    # Gates
    set x 0.0
    set pins [dict create]
    foreach {leaf nets} $clock_row {
        set gate [dict get $clock_gates $leaf]
        tiles::place $leaf $x 0.0
        dict for {pin net} $nets {
            dict lappend pins $net [expr {$x + [dict get $gate pins $pin]}]
        }
        set x [expr {$x + [dict get $gate width]}]
    }
    set row_width $x

    # Pins to tracks: a via and an M2 riser from each pad, an M3 track
    # for each net
    set half [expr {[kit::get rules via_pad] / 2.0}]
    set pitch [kit::get grid strap_pitch]
    set tracks [clock_tracks $pins]
    set top $clock_track_base
    dict for {net xs} $pins {
        set y [expr {$clock_track_base + $pitch * [dict get $tracks $net]}]
        set top [expr {max($top, $y + $half)}]
        foreach pin_x $xs {
            tiles::place [kit::get vias via1] $pin_x $clock_pad_y
            tiles::paint_rect [kit::get layers track] [expr {$pin_x - $half}] \
                [expr {$clock_pad_y - $half}] [expr {$pin_x + $half}] [expr {$y + $half}]
            tiles::place [kit::get vias via2] $pin_x $y
        }
        tiles::paint_rect [kit::get layers strap] [expr {[tcl::mathfunc::min {*}$xs] - $half}] \
            [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$y + $half}]
        dict set track_y $net $y
    }

    # Ports: the signals on their tracks, at the right end, and the
    # supplies on their rails, at the left end
    set index 0
    foreach net {CLK PHI1 PHI2 PHI1D PHI2D} {
        incr index
        set right [tcl::mathfunc::max {*}[dict get $pins $net]]
        set y [dict get $track_y $net]
        tiles::port_label $net [kit::get layers strap] [expr {$right - $half}] \
            [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}] $index
    }
    foreach net {VDD VSS} {
        incr index
        set y [dict get $clock_rails $net]
        tiles::port_label $net [kit::get layers stub] 0.0 [expr {$y - 0.13}] \
            [expr {2.0 * $half}] [expr {$y + 0.13}] $index
    }

    # Substrate ring around the row and its tracks, joined to the VSS
    # rail by a via stack at the rail's right end
    set strap_x [expr {$row_width - $half}]
    tiles::place [kit::get vias via123] $strap_x [dict get $clock_rails VSS]
    select top cell
    tiles::guard_ring substrate $strap_x

    file mkdir $outdir
    gds write [file join $outdir $cell.gds]
    save [file join $outdir $cell]
    return $cell
}
