# ----------------------------------------------------------------------
# sizes.tcl: sizing of every tile that the project builds
# ----------------------------------------------------------------------

namespace eval tiles {
    variable lib_dir [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $tiles::lib_dir headroom]
package require headroom
if {![info exists ::kit::name]} {
    source [file join $tiles::lib_dir kit kit.tcl]
    kit::load ihp-sg13g2
}

# ======================================================================
# Design points
# ======================================================================

# id is the drain current of each mirror device (A), ratio the output
# to input current as N:M, l_src, l_cas and l_rep the lengths (m) of the
# source devices, the cascodes and the bench's replica. The input
# branch drives the source gates through a follower, so that the input
# cascode keeps its saturation voltage at fast_hot_low, where the
# threshold is too low for a source gate tied to the cascode drain.
set tiles::mirror_design {
    cascode_mirror_2x2 {size 2x2 ratio 1:1 id 7.704e-6  l_src 2e-6 l_cas 1e-6 l_rep 5e-6}
    cascode_mirror_4x4 {size 4x4 ratio 1:1 id 30.816e-6 l_src 2e-6 l_cas 1e-6 l_rep 5e-6}
}

# Differential pairs: device nmos or pmos, id the drain current of each
# side (A), l the unit length (m).  Each side takes half the size x size
# slots of the widest unit of that length, and the 4x4 pair carries four
# times the current of the 2x2, so both sit at one IC.
set tiles::pair_design {
    cc_pair_nmos_2x2 {device nmos size 2x2 id 2e-6 l 2e-6}
    cc_pair_nmos_4x4 {device nmos size 4x4 id 8e-6 l 2e-6}
    cc_pair_pmos_2x2 {device pmos size 2x2 id 2e-6 l 2e-6}
    cc_pair_pmos_4x4 {device pmos size 4x4 id 8e-6 l 2e-6}
}

# Cascode current sources of two branches: device nmos or pmos, id the
# drain current of each branch (A), ratio branch 2 to branch 1, l_src,
# l_cas and l_rep the lengths (m) of the sources, the cascodes and the
# bench's replica, and headroom the least voltage (V) that the block
# leaves across source and cascode together, from the rail to the drain.
set tiles::sources_design {
    cascode_sources_nmos_2x2 {device nmos size 2x2 ratio 1:1 id 2e-6 l_src 2e-6 l_cas 1e-6 l_rep 5e-6 headroom 0.45}
    cascode_sources_nmos_4x4 {device nmos size 4x4 ratio 1:1 id 8e-6 l_src 2e-6 l_cas 1e-6 l_rep 5e-6 headroom 0.45}
    cascode_sources_pmos_2x2 {device pmos size 2x2 ratio 1:1 id 2e-6 l_src 2e-6 l_cas 1e-6 l_rep 5e-6 headroom 0.45}
    cascode_sources_pmos_4x4 {device pmos size 4x4 ratio 1:1 id 8e-6 l_src 2e-6 l_cas 1e-6 l_rep 5e-6 headroom 0.45}
}

# Capacitor arrays of two equal capacitors.  A 25 um2 unit has a
# mismatch of 0.2 %, so the ratio of two capacitors of n units each
# spreads by 0.2 % sqrt(2 / n): 0.2 % at 2x2 and 0.1 % at 4x4.
set tiles::cap_design {
    caps_2x2 {unit cmim_5 caps {A 2 B 2} rows 2 cols 2}
    caps_4x4 {unit cmim_5 caps {A 8 B 8} rows 4 cols 4}
}

# ======================================================================
# Checks
# ======================================================================

proc tiles::fail {msg} {
    error "tiles: $msg"
}

# A design-point value that must be a finite number above zero
proc tiles::positive_value {cell design key} {
    if {![dict exists $design $key]} {
        fail "$cell: the design point has no '$key'"
    }
    set value [dict get $design $key]
    if {[headroom::parse $value] eq {} || $value <= 0.0} {
        fail "$cell: $key must be a finite number above zero, got '$value'"
    }
    return [expr {double($value)}]
}

# The design point of cell in table, which must hold keys and a size of
# 2x2 or 4x4.  Returns the design point and n, the side of the array.
proc tiles::design_point {table cell keys} {
    if {![dict exists $table $cell]} {
        fail "no design point for '$cell' (known: [dict keys $table])"
    }
    set design [dict get $table $cell]
    foreach key [list size {*}$keys] {
        if {![dict exists $design $key]} {
            fail "$cell: the design point has no '$key'"
        }
    }
    if {![regexp {^([24])x\1$} [dict get $design size] -> n]} {
        fail "$cell: size must be 2x2 or 4x4, got '[dict get $design size]'"
    }
    return [list $design $n]
}

# N:M with N and M whole numbers above zero
proc tiles::parse_ratio {cell text} {
    if {![regexp {^([1-9][0-9]*):([1-9][0-9]*)$} $text -> input output]} {
        fail "$cell: ratio must be N:M with whole numbers above zero,\
            got '$text'"
    }
    return [list $input $output]
}

# ======================================================================
# Units
# ======================================================================

# Key of the kit unit of a device and length, the narrowest or the
# widest of the family
proc tiles::unit_for {device l pick} {
    set found {}
    dict for {key unit} [kit::get units] {
        if {[dict get $unit device] ne $device} {
            continue
        }
        if {abs([dict get $unit l] * 1e-6 - $l) > 1e-6 * $l} {
            continue
        }
        lappend found [list $key [dict get $unit w]]
    }
    if {![llength $found]} {
        fail "no $device unit of L = [format %g [expr {$l * 1e6}]] um in\
            the kit's unit family"
    }
    set sorted [lsort -real -index 1 $found]
    switch -- $pick {
        narrowest { return [lindex $sorted 0 0] }
        widest    { return [lindex $sorted end 0] }
        default   { fail "unit pick must be narrowest or widest, got '$pick'" }
    }
}

# headroom::size of count units, with the unit's key added
proc tiles::unit_size {key count id corner} {
    set unit [kit::get units $key]
    set l [expr {[dict get $unit l] * 1e-6}]
    set wl [expr {$count * [dict get $unit w] / [dict get $unit l]}]
    set device [dict get $unit device]
    set ic [expr {$id / ([headroom::ispec $device $l $corner] * $wl)}]
    return [dict merge [headroom::size $device $id $ic $l $corner] \
        [dict create unit $key count $count]]
}

# ======================================================================
# Replica bias
# ======================================================================

# EKV pinch-off voltage v_p - v_s of an IC, in U_T
proc tiles::pinch {ic} {
    set q [headroom::qs $ic]
    return [expr {2.0 * $q + log($q)}]
}

# Source voltage of a cascode whose gate sits at vg, in V: the EKV
# pinch-off voltage (vg - V_T0) / n less the cascode's own v_p - v_s
proc tiles::cascode_source {cas vg ic corner} {
    set device [dict get $cas device]
    set l [dict get $cas l]
    set ut [headroom::ut [dict get [headroom::corners] $corner temp]]
    set n [headroom::slope $device $l $corner]
    set vt0 [expr {[headroom::vgs $device $l 1.0 $corner] - $n * $ut * [pinch 1.0]}]
    return [expr {($vg - $vt0) / $n - $ut * [pinch $ic]}]
}

# A diode-connected device of length l_rep, fed with id, sets VCASC so
# that the cascodes hold the source devices v_dssat,src plus a margin
# (in U_T) above ground. A replica of the cascode's length runs at IC 30
# and up, where mobility reduction bends its VGS away from the EKV form,
# and holds the sources 3.6 U_T too high at slow_cold. A 5 um replica
# tracks within about 1 U_T, and the margin covers the EKV estimate at
# slow_cold, where the sources' IC rises by 17 % for the current sized
# at tt.
set tiles::replica_margin 0.6

proc tiles::replica {cas vd_src id l_rep corner} {
    variable replica_margin
    set device [dict get $cas device]
    set ut [headroom::ut [dict get [headroom::corners] $corner temp]]
    set target [expr {$ut * ($vd_src + $replica_margin)}]

    # IC of the replica, by bisection in ln(IC)
    set low -10.0
    set high 8.0
    for {set k 0} {$k < 80} {incr k} {
        set mid [expr {($low + $high) / 2.0}]
        set vg [headroom::vgs $device $l_rep [expr {exp($mid)}] $corner]
        if {[cascode_source $cas $vg [dict get $cas ic] $corner] < $target} {
            set low $mid
        } else {
            set high $mid
        }
    }
    set ispec [headroom::ispec $device $l_rep $corner]
    set wl [expr {$id / (exp(($low + $high) / 2.0) * $ispec)}]

    # Width on the 5 nm grid
    set w [expr {round($wl * $l_rep / 5e-9) * 5e-9}]
    return [dict create device $device id $id l $l_rep w $w \
        ic [expr {$id * $l_rep / ($w * $ispec)}]]
}

# ======================================================================
# Corner check
# ======================================================================

# Drain-source voltages of the mirror at one corner, for the currents
# and widths sized at tt. The source devices sit where the replica puts
# them, the input cascode between that and the input node, which lies a
# follower's VGS (with its body effect) above the source gates.
proc tiles::mirror_corner {sizing corner} {
    set corners [headroom::corners]
    if {![dict exists $corners $corner]} {
        fail "no corner '$corner' in the locked limits (known:\
            [join [dict keys $corners] {, }])"
    }
    set ut [headroom::ut [dict get $corners $corner temp]]
    set point [dict create corner $corner ut $ut]
    foreach role {src cas follower replica} {
        set entry [dict get $sizing $role]
        set device [dict get $entry device]
        set l [dict get $entry l]
        set wl [expr {[dict get $entry w] / $l}]
        set ic [expr {[dict get $entry id]
            / ([headroom::ispec $device $l $corner] * $wl)}]
        dict set point $role [dict create ic $ic \
            vdssat [headroom::vdssat_approx $ic] \
            vgs [headroom::vgs $device $l $ic $corner] \
            n [headroom::slope $device $l $corner]]
    }

    set vgs_src [dict get $point src vgs]
    set vds_src [cascode_source [dict get $sizing cas] \
        [dict get $point replica vgs] [dict get $point cas ic] $corner]
    set shift [expr {[dict get $point follower vgs]
        + ([dict get $point follower n] - 1.0) * $vgs_src}]
    set vdd [dict get [headroom::corners] $corner vdd]

    dict set point vds [dict create \
        src      $vds_src \
        cas      [expr {$vgs_src + $shift - $vds_src}] \
        follower [expr {$vdd - $vgs_src}]]
    dict set point input [expr {$vgs_src + $shift}]
    return $point
}

# Worst margin (U_T) of the roles' drain-source voltage over their
# v_dssat at every locked corner, as a dict of corner -> margin, with the
# operating point from corner_proc; refused where any role falls short
proc tiles::corner_margins {cell sizing corner_proc roles} {
    set margins [dict create]
    foreach corner [dict keys [headroom::corners]] {
        set point [$corner_proc $sizing $corner]
        set ut [dict get $point ut]
        set worst {}
        foreach role $roles {
            set need [dict get $point $role vdssat]
            set have [expr {[dict get $point vds $role] / $ut}]
            set margin [expr {$have - $need}]
            if {$margin < 0.0} {
                fail "$cell: at $corner the $role device has\
                    [format %.2f $have] U_T of drain-source voltage, below\
                    its v_dssat of [format %.2f $need] U_T"
            }
            if {$worst eq {} || $margin < $worst} {
                set worst $margin
            }
        }
        dict set margins $corner $worst
    }
    return $margins
}

# Each device keeps U_T v_dssat of drain-source voltage at every locked
# corner. Returns a dict of corner -> worst margin in U_T.
proc tiles::mirror_check {sizing} {
    set cell [dict get $sizing cell]
    return [corner_margins $cell $sizing mirror_corner {src cas follower}]
}

# ======================================================================
# Sizing dictionaries
# ======================================================================

# The source array holds n x n units, split N:M between input and
# output. The follower is one cascode unit and runs from a sink of one
# source unit, so it carries the current of one unit. The dictionary is
# not yet checked at the corners.
proc tiles::mirror_size {cell {corner tt}} {
    variable mirror_design
    lassign [design_point $mirror_design $cell {ratio}] design n
    lassign [parse_ratio $cell [dict get $design ratio]] input output
    set id    [positive_value $cell $design id]
    set l_src [positive_value $cell $design l_src]
    set l_cas [positive_value $cell $design l_cas]
    set l_rep [positive_value $cell $design l_rep]

    # Units of the input device
    set slots [expr {$n * $n}]
    if {($slots * $input) % ($input + $output) != 0} {
        fail "$cell: $slots slots do not split $input:$output"
    }
    set count [expr {$slots * $input / ($input + $output)}]

    set device [kit::get devices nmos]
    set src_key [unit_for $device $l_src narrowest]
    set cas_key [unit_for $device $l_cas widest]
    set src [unit_size $src_key $count $id $corner]
    set cas [unit_size $cas_key $count $id $corner]
    set unit_id [expr {$id / $count}]

    set sizing [dict create cell $cell size [dict get $design size] \
        ratio [expr {double($output) / $input}] id $id \
        src $src cas $cas \
        sink [unit_size $src_key 1 $unit_id $corner] \
        follower [unit_size $cas_key 1 $unit_id $corner] \
        replica [replica $cas [dict get $src vdssat] $unit_id $l_rep $corner]]
    return $sizing
}

# Sizing of a tile, refused unless every device keeps its saturation
# voltage at every locked corner
proc tiles::mirror_sizing {cell {corner tt}} {
    set sizing [mirror_size $cell $corner]
    dict set sizing margins [mirror_check $sizing]
    return $sizing
}

# ======================================================================
# Differential pairs
# ======================================================================

# Sizing of a pair tile from its design point: the unit, the units of
# each side and the IC that the current sets at the corner
proc tiles::pair_sizing {cell {corner tt}} {
    variable pair_design
    lassign [design_point $pair_design $cell {device}] design n
    set kind [dict get $design device]
    if {$kind ni {nmos pmos}} {
        fail "$cell: device must be nmos or pmos, got '$kind'"
    }
    set id [positive_value $cell $design id]
    set l  [positive_value $cell $design l]

    set device [kit::get devices $kind]
    set count [expr {$n * $n / 2}]
    set unit [unit_size [unit_for $device $l widest] $count $id $corner]
    return [dict create cell $cell kind $kind size [dict get $design size] \
        n $n id $id pair $unit]
}

# ======================================================================
# Cascode current sources
# ======================================================================

# Sizing of a two-branch source tile from its design point, not yet
# checked at the corners.  The bench biases the source gates from one
# diode-connected source unit and each cascode gate from a replica, both
# fed with the current of one unit.
proc tiles::sources_size {cell {corner tt}} {
    variable sources_design
    lassign [design_point $sources_design $cell {device ratio}] design n
    set kind [dict get $design device]
    if {$kind ni {nmos pmos}} {
        fail "$cell: device must be nmos or pmos, got '$kind'"
    }
    lassign [parse_ratio $cell [dict get $design ratio]] first second
    if {$first != $second} {
        fail "$cell: the tile draws a ratio of 1:1 only, got [dict get $design ratio]"
    }
    set id       [positive_value $cell $design id]
    set l_src    [positive_value $cell $design l_src]
    set l_cas    [positive_value $cell $design l_cas]
    set l_rep    [positive_value $cell $design l_rep]
    set headroom [positive_value $cell $design headroom]

    set count [expr {$n * $n / 2}]
    set device [kit::get devices $kind]
    set src_key [unit_for $device $l_src narrowest]
    set cas_key [unit_for $device $l_cas widest]
    set src [unit_size $src_key $count $id $corner]
    set cas [unit_size $cas_key $count $id $corner]
    set unit_id [expr {$id / $count}]
    return [dict create cell $cell kind $kind size [dict get $design size] n $n \
        ratio 1.0 id $id headroom $headroom src $src cas $cas \
        diode [unit_size $src_key 1 $unit_id $corner] \
        replica [replica $cas [dict get $src vdssat] $unit_id $l_rep $corner]]
}

# Drain-source voltages of a source tile at one corner, for the currents
# and widths sized at tt: the replica sets the sources' drains, and the
# cascode takes what is left of the headroom
proc tiles::sources_corner {sizing corner} {
    set corners [headroom::corners]
    if {![dict exists $corners $corner]} {
        fail "no corner '$corner' in the locked limits (known:\
            [join [dict keys $corners] {, }])"
    }
    set ut [headroom::ut [dict get $corners $corner temp]]
    set point [dict create corner $corner ut $ut]
    foreach role {src cas replica} {
        set entry [dict get $sizing $role]
        set device [dict get $entry device]
        set l [dict get $entry l]
        set wl [expr {[dict get $entry w] / $l}]
        set ic [expr {[dict get $entry id] / ([headroom::ispec $device $l $corner] * $wl)}]
        dict set point $role [dict create ic $ic \
            vdssat [headroom::vdssat_approx $ic] \
            vgs [headroom::vgs $device $l $ic $corner]]
    }
    set vds_src [cascode_source [dict get $sizing cas] \
        [dict get $point replica vgs] [dict get $point cas ic] $corner]
    dict set point vds [dict create src $vds_src \
        cas [expr {[dict get $sizing headroom] - $vds_src}]]
    return $point
}

# Sizing of a source tile, refused unless the sources and the cascodes
# keep their saturation voltage at every locked corner
proc tiles::sources_sizing {cell {corner tt}} {
    set sizing [sources_size $cell $corner]
    dict set sizing margins [corner_margins $cell $sizing sources_corner {src cas}]
    return $sizing
}
