# ----------------------------------------------------------------------
# bias_layout.tcl: layout of the modulator's bias cell
# ----------------------------------------------------------------------

namespace eval dsm2::bias {
    variable params cells/schematic/bias_params.spice

    # Schematic device, its size in the parameter file, and its nets
    variable devices {
        MNR  DNC {D IBIAS G VCN   S FR    B VSS}
        MNB3 DN  {D FR    G VBN   S VSS   B VSS}
        MDL1 DNL {D IBIAS G IBIAS S DL1   B VSS}
        MDL2 DNL {D DL1   G IBIAS S DL2   B VSS}
        MDL3 DNL {D DL2   G IBIAS S VBN   B VSS}
        MNK  DNK {D VBN   G VBN   S VSS   B VSS}
        MNC1 NCP {D INP   G VCN   S n1    B VSS}
        MNS1 NSP {D n1    G VBN   S VSS   B VSS}
        MNC5 NCT {D VTAIL G VCN   S n5    B VSS}
        MNS5 NST {D n5    G VBN   S VSS   B VSS}
        MNC4 NCS {D VCP   G VCN   S n4    B VSS}
        MNS4 NSS {D n4    G VBN   S VSS   B VSS}
        MDP  DPL {D VBP   G VBP   S INP   B VSS}
        MNB  NB  {D VCN   G VCN   S VREFB B VSS}
        MNA  NA  {D VREFB G VCN   S VSS   B VSS}
        MCM  CM  {D VCMI  G VCMI  S VSS   B VSS}
        MSU  SU  {D VBP   G VBN   S VCN   B VSS}
        MPD1 DP  {D SP    G VBP   S VDD   B VDD}
        MPR  DPC {D INP   G VCP   S SP    B VDD}
        MPK  DPK {D VBP   G VBP   S VDD   B VDD}
        MPS2 MPS {D VCN   G VBP   S VDD   B VDD}
        MPS6 MPC {D VCMI  G VBP   S VDD   B VDD}
        MPT  DT  {D VTAIL G VTAIL S VDD   B VDD}
        MPB  PB  {D VCP   G VCP   S XP    B VDD}
        MPA  PA  {D XP    G VCP   S VDD   B VDD}
    }

    # Arrays of each group, bottom first.  A mirror array takes the grid
    # given (rows, columns), and every other device an array of its own
    # in as few rows of at most cols units as hold it, so that a one-unit
    # device stands alone between dummy rows.
    variable layout {
        nmos {
            {mirror sources   rows 4 cols 10}
            {mirror cascodes  rows 2 cols 19}
            {device MNB       cols 22}
            {device MNA       cols 8}
            {device MDP       cols 8}
            {device MDL1      cols 8}
            {device MDL2      cols 8}
            {device MDL3      cols 8}
            {device MCM       cols 8}
            {device MSU       cols 8}
        }
        pmos {
            {mirror sources   rows 2 cols 11}
            {device MPR       cols 15}
            {device MPT       cols 27}
            {device MPB       cols 25}
            {device MPA       cols 27}
        }
    }

    # Mirror of each group: the diode, its outputs and their cascodes
    variable mirrors {
        nmos {diode MNK outputs {MNB3 MNS1 MNS5 MNS4} cascodes {MNR MNB3 MNC1 MNS1 MNC5 MNS5 MNC4 MNS4}}
        pmos {diode MPK outputs {MPD1 MPS2 MPS6} cascodes {}}
    }

    # Gap between the two group rings (um)
    variable group_gap 4.0

    variable ports {IBIAS VBN VCN VBP VCP VTAIL VREFB VCMI VDD VSS}
    variable straps {VSS IBIAS DL1 DL2 FR n1 n4 n5 VCN VREFB VBN VCMI INP VBP SP VTAIL VCP XP VDD}
}

# ======================================================================
# Sizes from the generated parameter file
# ======================================================================

proc dsm2::bias::read_params {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
                set value [expr {$number * 1.0}]
            } elseif {![string is double -strict $value]} {
                error "bias_layout: $path gives $name the value '$value'"
            }
            dict set values $name $value
        } elseif {[string trim $line] ne {} && ![string match {\**} $line]} {
            error "bias_layout: $path has an unread line '$line'"
        }
    }
    return $values
}

# Kit unit and finger count of each device, from W, L and NG (um)
proc dsm2::bias::units {values} {
    variable devices
    set result [dict create]
    foreach {device size nets} $devices {
        foreach key {W L NG} {
            if {![dict exists $values ${key}_$size]} {
                error "bias_layout: the parameter file has no ${key}_$size for $device"
            }
        }
        set count [dict get $values NG_$size]
        set finger [expr {[dict get $values W_$size] / $count}]
        set length [dict get $values L_$size]
        set kind [expr {[string index $device 1] eq "P" ? "pmos" : "nmos"}]
        set found {}
        dict for {key unit} $::kit::units {
            if {[dict get $unit device] eq [kit::get devices $kind]
                    && abs([dict get $unit w] - $finger) < 1e-6
                    && abs([dict get $unit l] - $length) < 1e-6} {
                set found $key
            }
        }
        if {$found eq {}} {
            error "bias_layout: $device is [format %g $finger] / [format %g $length] um\
                a finger, which no leaf unit of the kit gives"
        }
        dict set result $device [dict create unit $found count $count nets $nets]
    }
    return $result
}

# ======================================================================
# Arrays of one group
# ======================================================================

# The mirror of a group from tiles::mirror_arrays, as a dict of its
# sources array and its cascodes array, each in the grid that grids names
proc dsm2::bias::mirror {units kind grids} {
    variable mirrors
    set mirror [dict get $mirrors $kind]

    set diode [dict get $mirror diode]
    set gate [dict get $units $diode nets G]
    if {[dict get $units $diode nets D] ne $gate} {
        error "bias_layout: $diode is no diode"
    }
    set outputs {}
    foreach name [dict get $mirror outputs] {
        if {[dict get $units $name nets G] ne $gate} {
            error "bias_layout: $name is not on the gate $gate of $diode"
        }
        lappend outputs [list $name [dict get $units $name count] [dict get $units $name nets D]]
    }
    set sources [dict create unit [dict get $units $diode unit] gate $gate \
        diode [list $diode [dict get $units $diode count]] outputs $outputs \
        grid [dict get $grids sources]]
    if {[dict get $mirror cascodes] eq {}} {
        return [dict create sources [lindex [tiles::mirror_arrays $sources] 0]]
    }

    set devices {}
    foreach {name output} [dict get $mirror cascodes] {
        if {[dict get $units $name nets S] ne [dict get $units $output nets D]} {
            error "bias_layout: $name does not sit on the drain of $output"
        }
        set cascode_gate [dict get $units $name nets G]
        set unit [dict get $units $name unit]
        lappend devices [list $name $output [dict get $units $name count] \
            [dict get $units $name nets D]]
    }
    set cascodes [dict create unit $unit gate $cascode_gate devices $devices \
        grid [dict get $grids cascodes]]
    lassign [tiles::mirror_arrays $sources $cascodes] low high
    return [dict create sources $low cascodes $high]
}

# The array dicts of a group, bottom first, for tiles::array_tile
proc dsm2::bias::arrays {units kind} {
    variable layout
    set grids {}
    foreach entry [dict get $layout $kind] {
        if {[dict exists $entry mirror]} {
            dict set grids [dict get $entry mirror] [list [dict get $entry rows] [dict get $entry cols]]
        }
    }
    set drawn [mirror $units $kind $grids]

    set result {}
    set placed {}
    foreach entry [dict get $layout $kind] {
        if {[dict exists $entry mirror]} {
            set array [dict get $drawn [dict get $entry mirror]]
        } else {
            set name [dict get $entry device]
            set nets [dict get $units $name nets]
            set tracks {}
            foreach pin {B S G D} {
                set net [dict get $nets $pin]
                if {$net ni $tracks} { lappend tracks $net }
            }
            set count [dict get $units $name count]
            set rows [expr {int(ceil(double($count) / [dict get $entry cols]))}]
            set cols [expr {int(ceil(double($count) / $rows))}]
            set grid [tiles::cc_grid [list $name $count] $rows $cols]
            set array [dict create unit [dict get $units $name unit] grid $grid \
                devices [list $name $nets] tracks $tracks swaps {}]
        }
        lappend result $array
        lappend placed {*}[dict keys [dict get $array devices]]
    }

    # Every device of the kind drawn once
    foreach {device size nets} $::dsm2::bias::devices {
        set drawn_kind [expr {[string index $device 1] eq "P" ? "pmos" : "nmos"}]
        set times [llength [lsearch -all -exact $placed $device]]
        if {$drawn_kind eq $kind && $times != 1} {
            error "bias_layout: $device is drawn $times times in the $kind group"
        }
    }
    return $result
}

# ======================================================================
# Cell
# ======================================================================

# The NMOS group in a substrate ring and the PMOS group in an N-well ring
# above it, each drawn by tiles::array_tile with the same list of
# straps.  The PMOS tile is moved sideways so that its straps line up
# with the NMOS ones, and the straps are joined across the gap, where
# the ports are labelled.
proc dsm2::bias::draw {outdir} {
    variable params
    variable straps
    variable ports
    variable group_gap

    set units [units [read_params $params]]
    foreach {device size nets} $dsm2::bias::devices {
        dict for {pin net} $nets {
            if {$net ni $straps} {
                error "bias_layout: net $net of $device has no strap"
            }
        }
    }
    set subdir [file join $outdir bias]
    file mkdir $subdir

    # Group tiles, each inside its guard ring
    foreach kind {nmos pmos} {
        set tile($kind) [tiles::array_tile bias_${kind}_ring $kind [arrays $units $kind] $straps $subdir]
    }

    # The PMOS tile above the NMOS one, rings group_gap apart
    set first [lindex $straps 0]
    set dx [expr {[dict get $tile(nmos) straps $first] - [dict get $tile(pmos) straps $first]}]
    set pitch [kit::get grid strap_pitch]
    set nmos_top [lindex [dict get $tile(nmos) bbox] 3]
    set pmos_bottom [lindex [dict get $tile(pmos) bbox] 1]
    set low [expr {ceil(($nmos_top + $group_gap - $pmos_bottom) / $pitch) * $pitch}]
    tiles::start_cell bias
    tiles::place bias_nmos_ring 0 0
    tiles::place bias_pmos_ring $dx $low

    # Straps joined across the gap, ports labelled on the joints
    set pad [expr {[kit::get rules via_pad] / 2.0}]
    set layer [kit::get layers strap]
    set from [dict get $tile(nmos) top]
    foreach net $straps {
        set x [dict get $tile(nmos) straps $net]
        tiles::paint_rect $layer [expr {$x - $pad}] [expr {$from - $pad}] \
            [expr {$x + $pad}] [expr {$low + $pad}]
    }
    set label_y [expr {($nmos_top + $low + $pmos_bottom) / 2.0}]
    set height [kit::get labels height]
    set index 0
    foreach net $ports {
        incr index
        set x [dict get $tile(nmos) straps $net]
        tiles::port_label $net $layer [expr {$x - $pad}] [expr {$label_y - $height / 2.0}] \
            [expr {$x + $pad}] [expr {$label_y + $height / 2.0}] $index
    }

    # Magic names the cell after the path it is saved to, so the GDS is
    # written first
    gds write [file join $outdir bias.gds]
    save [file join $outdir bias]
    return bias
}

proc dsm2::layout_bias {outdir} {
    addpath [file join $outdir bias]
    return [dsm2::bias::draw $outdir]
}
