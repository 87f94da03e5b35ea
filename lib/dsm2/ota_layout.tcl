# ----------------------------------------------------------------------
# ota_layout.tcl: folded-cascode OTA placed and routed from tiles
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] ota_design.tcl]

namespace eval dsm2 {
    # Pins in the order of the schematic's subcircuit
    variable ota_ports {INP INN OUTP OUTN VCM PHI1 PHI2 VBN VCN VBP VCP VTAIL VREFB VDD VSS}

    # Routing channel between the two tiers (um)
    variable ota_channel {margin 1.0 pitch 0.6 gap 3.0 port_length 1.2}

    # Channel tracks, lowest first.  The clocks run lowest, under VSS,
    # because a clock track beside RBP put about 5 fF on it, which the
    # CMFB carried into CMC every period.  The plates and outputs run
    # highest, mirrored about RBP and RBN, so that each P net has the
    # neighbours of its N twin, and CMC lies between VBP and VDD.  The
    # short tracks (VCP, VTAIL) and the empty VREFB slot keep OUTP, FOLDN
    # and FOLDP off the long VDD track.
    variable ota_tracks {
        PHI1 PHI1B PHI2 PHI2B VSS
        INP INN VCM VBN VCN VBP CMC VDD VREFB VTAIL FOLDN FOLDP VCP
        OUTP RAP RBP RBN RAN OUTN
    }
}

# ======================================================================
# Units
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

# ======================================================================
# Tiles
# ======================================================================

# A tile just written by a tile proc, with the ota's net of each of its
# ports (nets).  The straps are read from the port labels, which are
# then erased, so that no tile net becomes a pin of the ota.
proc dsm2::ota_tile {cell nets} {
    set straps {}
    set top {}
    foreach port [dict keys $nets] {
        if {[catch {findlabel $port}]} {
            error "ota: the tile $cell has no port $port"
        }
        lassign [box values] x1 y1 x2 y2
        lappend straps [dict get $nets $port] [expr {($x1 + $x2) / 2.0}]
        set top $y2
    }
    select top cell
    erase labels
    save
    select top cell
    return [dict create cell $cell straps $straps top $top bbox [box values]]
}

# The capacitor array tile
proc dsm2::ota_caps {cell design nets outdir} {
    return [ota_tile [tiles::cap_array $cell $design $outdir] $nets]
}

# ======================================================================
# Top-level routing
# ======================================================================

# Nets that leave a tile, the pins and every net of two tiles or more,
# in the order of the channel tracks
proc dsm2::ota_routed {tiles ports} {
    variable ota_tracks
    set routed $ports
    foreach tile $tiles {
        foreach net [lsort -unique [dict keys [dict get $tile straps]]] {
            dict incr users $net
        }
    }
    dict for {net count} $users {
        if {$count > 1 && $net ni $routed} { lappend routed $net }
    }
    foreach net $routed {
        if {$net ni $ota_tracks} {
            error "ota: the net $net has no place in the channel's track order"
        }
    }
    set ordered {}
    foreach net $ota_tracks {
        if {$net in $routed} { lappend ordered $net }
    }
    return $ordered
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
    set sizing [dict create cell ota_pair kind pmos \
        pair [list unit $unit(PAIR) count $count(PAIR) grid {4 10}] \
        tail [list unit $unit(TAIL) count $count(TAIL) grid {4 10}]]
    set tiles [list [ota_tile [tiles::cc_pair $sizing $subdir well] \
        {DA FOLDN DB FOLDP GA INP GB INN S TAIL VT VTAIL VDD VDD}]]

    # Folding sources under their cascodes
    set sizing [dict create cell ota_nsources kind nmos \
        src [list unit $unit(NSRC) count $count(NSRC) grid {8 21}] \
        cas [list unit $unit(NCAS) count $count(NCAS) grid {3 19}]]
    lappend tiles [ota_tile [tiles::cascode_sources $sizing $subdir substrate] \
        {D1 OUTN D2 OUTP X1 FOLDN X2 FOLDP VB VBN VC1 VCN VC2 VCN VSS VSS}]

    # Output sources under their cascodes
    set sizing [dict create cell ota_psources kind pmos \
        src [list unit $unit(PSRC) count $count(PSRC) grid {3 21}] \
        cas [list unit $unit(PCAS) count $count(PCAS) grid {5 25}]]
    lappend tiles [ota_tile [tiles::cascode_sources $sizing $subdir well] \
        {D1 OUTN D2 OUTP X1 SRCN X2 SRCP VB CMC VC1 VCP VC2 VCP VDD VDD}]

    # Common-mode feedback capacitors.  Every period the plates RBP and
    # RBN carry into CMC the charge of their wiring to fixed nets, which
    # moves the output common mode, so the reset capacitors come first
    # and last in the plate order, where RBP and RBN have no VSS strap
    # beside them, and their channel tracks lie beside each other and
    # their reset plates only.
    set design [dict create unit cmim_5 rows 4 cols 4 caps [list \
        RP [dict get $sizes CMR m] SP [dict get $sizes CMS m] \
        SN [dict get $sizes CMS m] RN [dict get $sizes CMR m]]]
    lappend tiles [ota_caps ota_caps $design {SP_TOP OUTP SP_BOT CMC SN_TOP OUTN SN_BOT CMC
        RP_TOP RAP RP_BOT RBP RN_BOT RBN RN_TOP RAN VSS VSS} $subdir]

    # Transmission gates and clock inverters, one row of each kind.  The
    # drain stub of every RB switch runs beside the source stub of the
    # next device, so the row order puts OUTP, OUTN or CMC there, never
    # VCM, VBP or a row-end dummy.
    set switches [dict create \
        I1 {PHI1B PHI1 RAIL} I2 {PHI2B PHI2 RAIL} \
        S1 {RAP PHI1 VCM} S2 {RBP PHI1 VBP} S3 {RAP PHI2 OUTP} S5 {RAN PHI1 VCM} \
        S6 {RBN PHI1 VBP} S4 {RBP PHI2 CMC} S8 {RBN PHI2 CMC} S7 {RAN PHI2 OUTN}]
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
        # Straps and tracks hold the plates and outputs mirrored about RBP
        # and RBN, as in the channel, and CMC between fixed nets
        set straps [list $body PHI1 PHI1B PHI2 PHI2B VBP CMC VCM OUTP RAP RBP RBN RAN OUTN]

        # Tracks, lowest first.  The clocks that drive switch gates take
        # the two tracks nearest the devices, above VCM, so that their
        # gate stubs stay short beside the plate and CMC stubs.  The
        # other two clocks serve the inverters at the row's left end and
        # run lowest, under VBP, CMC and the body track.
        if {$kind eq "nmos"} {
            lassign {PHI1B PHI2B PHI1 PHI2} low1 low2 gate1 gate2
        } else {
            lassign {PHI1 PHI2 PHI1B PHI2B} low1 low2 gate1 gate2
        }
        set tracks [list $low1 $low2 VBP CMC $body OUTP RAP RBP RBN RAN OUTN VCM $gate1 $gate2]
        set array [dict create unit $unit($role) grid [list $row] devices $devices \
            tracks $tracks swaps {}]
        lappend tiles [tiles::array_tile ota_switches_$kind $kind [list $array] $straps $subdir]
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
            set upper [expr {[dict get $tile cell] in {ota_nsources_ring ota_caps}}]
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
