# ----------------------------------------------------------------------
# bias_layout.tcl: layout of the modulator's bias cell
# ----------------------------------------------------------------------

namespace eval dsm2::bias {
    variable params cells/schematic/bias_params.spice

    # Schematic device, its size in the parameter file, and its nets
    variable devices {
        MNI  MNS {D IBIAS G IBIAS S VSS   B VSS}
        MNS1 NSP {D n1    G IBIAS S VSS   B VSS}
        MNS4 NSS {D n4    G IBIAS S VSS   B VSS}
        MNS5 NST {D n5    G IBIAS S VSS   B VSS}
        MCM  CM  {D VCMI  G VCMI  S VSS   B VSS}
        MSU  SU  {D VBP   G IBIAS S VCN   B VSS}
        MNC1 NCP {D VBP   G VCN   S n1    B VSS}
        MNC4 NCS {D VCP   G VCN   S n4    B VSS}
        MNC5 NCT {D VTAIL G VCN   S n5    B VSS}
        MNB  NB  {D VCN   G VCN   S VREFB B VSS}
        MNA  NA  {D VREFB G VCN   S VSS   B VSS}
        MNB3 DN  {D VBN   G VBN   S VSS   B VSS}
        MPD1 DP  {D VBP   G VBP   S VDD   B VDD}
        MPS2 MPS {D VCN   G VBP   S VDD   B VDD}
        MPS3 MPN {D VBN   G VBP   S VDD   B VDD}
        MPS6 MPC {D VCMI  G VBP   S VDD   B VDD}
        MPT  DT  {D VTAIL G VTAIL S VDD   B VDD}
        MPB  PB  {D VCP   G VCP   S XP    B VDD}
        MPA  PA  {D XP    G VCP   S VDD   B VDD}
    }

    # Blocks of each group, bottom first: the devices whose units are
    # interleaved in one set of rows, and whether a dummy row closes the
    # block below and above
    variable groups {
        nmos {
            {devices {MNI MNS1 MNS4 MNS5 MCM MSU} dummy_rows 1}
            {devices {MNB3}                       dummy_rows 1}
            {devices {MNA}                        dummy_rows 1}
            {devices {MNC1 MNC4 MNC5 MNB}         dummy_rows 0}
        }
        pmos {
            {devices {MPD1 MPS2 MPS3 MPS6}        dummy_rows 1}
            {devices {MPT MPA MPB}                dummy_rows 0}
        }
    }

    # Widest row (um) and the gap between the two group tiles (um)
    variable row_limit 96.0
    variable group_gap 4.0

    variable ports {IBIAS VBN VCN VBP VCP VTAIL VREFB VCMI VDD VSS}
    variable straps {VSS IBIAS n1 n4 n5 VCN VREFB VBN VCMI VBP VTAIL VCP XP VDD}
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
# Placement of one group
# ======================================================================

# Units of several devices interleaved: each device's units spread
# evenly over the sequence, so that devices on one gate share a centroid
# within a unit or two
proc dsm2::bias::interleave {units names} {
    set order {}
    foreach name $names {
        set count [dict get $units $name count]
        for {set k 0} {$k < $count} {incr k} {
            lappend order [list [expr {($k + 0.5) / $count}] $name]
        }
    }
    set result {}
    foreach item [lsort -real -index 0 [lsort -index 1 $order]] {
        lappend result [lindex $item 1]
    }
    return $result
}

# Nets of the units in a row in order of first use, body first
proc dsm2::bias::row_nets {units names body} {
    set nets [list $body]
    foreach name $names {
        foreach pin {S G D} {
            set net [dict get $units $name nets $pin]
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Draws the blocks of one group as rows of units between a dummy at each
# end, with a tie strip below the first row, after every second row and
# above the last, and returns the placement
proc dsm2::bias::place_group {units blocks body tie x_tie_end} {
    variable row_limit
    set dummy [list S $body G $body D $body B $body]

    set placement [tiles::placement]
    set placement [tiles::tie_band $placement $tie $body 0 $x_tie_end]
    set since_tie 0
    foreach block $blocks {
        set names [dict get $block devices]
        set key [dict get $units [lindex $names 0] unit]
        foreach name $names {
            if {[dict get $units $name unit] ne $key} {
                error "bias_layout: $name is not drawn in $key as the rest of its block"
            }
        }
        set pitch [kit::get units $key pitch]
        set sequence [interleave $units $names]
        set columns [expr {max(1, int(floor($row_limit / $pitch)) - 2)}]
        set row_count [expr {int(ceil(double([llength $sequence]) / $columns))}]
        set columns [expr {int(ceil(double([llength $sequence]) / $row_count))}]

        set rows {}
        if {[dict get $block dummy_rows]} {
            lappend rows [lrepeat $columns {}]
        }
        for {set r 0} {$r < $row_count} {incr r} {
            lappend rows [lrange $sequence [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
        }
        if {[dict get $block dummy_rows]} {
            lappend rows [lrepeat $columns {}]
        }

        foreach row $rows {
            set slots [list [list dummy $dummy]]
            set used {}
            foreach name $row {
                if {$name eq {}} {
                    lappend slots [list dummy $dummy]
                } else {
                    lappend slots [list unit [dict get $units $name nets]]
                    lappend used $name
                }
            }
            while {[llength $slots] < $columns + 1} {
                lappend slots [list dummy $dummy]
            }
            lappend slots [list dummy $dummy]
            set placement [tiles::row_band $placement $key $slots [row_nets $units $used $body] 0]
            incr since_tie
            if {$since_tie == 2} {
                set placement [tiles::tie_band $placement $tie $body 0 $x_tie_end]
                set since_tie 0
            }
        }
    }
    if {$since_tie > 0} {
        set placement [tiles::tie_band $placement $tie $body 0 $x_tie_end]
    }
    tiles::latchup_check $placement [kit::get rules latchup_um]
    return $placement
}

# Widest row of a group's blocks (um)
proc dsm2::bias::group_width {units blocks} {
    variable row_limit
    set width 0.0
    foreach block $blocks {
        set names [dict get $block devices]
        set key [dict get $units [lindex $names 0] unit]
        set pitch [kit::get units $key pitch]
        set total 0
        foreach name $names { incr total [dict get $units $name count] }
        set columns [expr {max(1, int(floor($row_limit / $pitch)) - 2)}]
        set row_count [expr {int(ceil(double($total) / $columns))}]
        set columns [expr {int(ceil(double($total) / $row_count))}]
        set width [expr {max($width, ($columns + 2) * $pitch)}]
    }
    return $width
}

# ======================================================================
# Cell
# ======================================================================

# The NMOS group in a substrate ring and the PMOS group in an N-well ring
# above it, each routed to the same column of straps, which are joined
# across the gap and carry the port labels there
proc dsm2::bias::draw {outdir} {
    variable params
    variable groups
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

    set x_right 0.0
    foreach kind {nmos pmos} {
        set x_right [expr {max($x_right, [group_width $units [dict get $groups $kind]])}]
    }
    set x_tie_end [expr {$x_right + 2 * [kit::get grid strap_offset]
        + [kit::get grid strap_pitch] * [llength $straps]}]
    set tie_length [kit::get ties substrate length]
    set x_tie_end [expr {ceil($x_tie_end / $tie_length) * $tie_length}]

    # Group tiles, each inside its guard ring
    foreach kind {nmos pmos} body {VSS VDD} tie {substrate well} {
        set cell bias_$kind
        tiles::start_cell $cell
        set placement [place_group $units [dict get $groups $kind] $body $tie $x_tie_end]
        set well_end [expr {$kind eq "pmos" ? $x_tie_end : {}}]
        tiles::finish_tile $cell $placement $straps $x_right {} $subdir $well_end $tie $body
        set top($kind) [dict get $placement top]
        select top cell
        set bounds($kind) [box values]
    }

    # The PMOS tile above the NMOS one, rings group_gap apart
    tiles::start_cell bias
    tiles::place bias_nmos 0 0
    set low [expr {[lindex $bounds(nmos) 3] + $group_gap - [lindex $bounds(pmos) 1]}]
    set low [expr {ceil($low / [kit::get grid strap_pitch]) * [kit::get grid strap_pitch]}]
    tiles::place bias_pmos 0 $low

    # Straps joined across the gap, ports labelled on the joints
    set pad [expr {[kit::get rules via_pad] / 2.0}]
    set layer [kit::get layers strap]
    set index 0
    set k 0
    foreach net $straps {
        set x [expr {$x_right + [kit::get grid strap_offset] + [kit::get grid strap_pitch] * $k}]
        tiles::paint_rect $layer [expr {$x - $pad}] [expr {$top(nmos) - $pad}] \
            [expr {$x + $pad}] [expr {$low + $pad}]
        incr k
    }
    set label_y [expr {([lindex $bounds(nmos) 3] + $low + [lindex $bounds(pmos) 1]) / 2.0}]
    foreach net $ports {
        incr index
        set x [expr {$x_right + [kit::get grid strap_offset]
            + [kit::get grid strap_pitch] * [lsearch -exact $straps $net]}]
        tiles::port_label $net $layer [expr {$x - $pad}] [expr {$label_y - [kit::get labels height] / 2.0}] \
            [expr {$x + $pad}] [expr {$label_y + [kit::get labels height] / 2.0}] $index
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
