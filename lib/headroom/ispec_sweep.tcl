# ----------------------------------------------------------------------
# ispec_sweep.tcl: I_spec,sq table from ngspice sweeps
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval ispec_sweep {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
}
if {![info exists ::kit::name]} {
    source [file join $ispec_sweep::root lib kit kit.tcl]
    kit::load ihp-sg13g2
}
if {$ispec_sweep::here ni $auto_path} {
    lappend auto_path $ispec_sweep::here
}
package require headroom 0.1
source [file join $ispec_sweep::here spice.tcl]

namespace eval ispec_sweep {
    # Sweep conditions. The lengths are those of the unit family and of
    # the long-channel fallback, the corners those of the locked tile
    # limits.
    variable nmos    [kit::get devices nmos]
    variable pmos    [kit::get devices pmos]
    variable devices [list $nmos $pmos]
    variable lengths {0.5e-6 1e-6 2e-6 5e-6}
    variable corners [headroom::corners]
    variable kit     $kit::name
    variable width   1e-6
    variable vds     0.6

    # The gate sweep starts at -0.3 V so that the weak-inversion plateau
    # of gm/ID lies inside it.
    variable vstart  -0.3
    variable vstep   0.001

    # EKV ratio of gm/ID at IC = 1 to its weak-inversion value
    variable fall    [expr {2.0 / (1.0 + sqrt(5.0))}]
}

proc ispec_sweep::fail {msg} {
    error "ispec_sweep: $msg"
}

# ======================================================================
# Simulation
# ======================================================================

# The PMOS has its source and bulk at VDD, and its gate is swept down
# from VDD so that VSG covers the same range as VGS of the NMOS. corner
# is the dict of one locked corner (process, vdd, temp).
proc ispec_sweep::deck {device l name corner datafile} {
    variable nmos
    variable pmos
    variable width
    variable vds
    variable vstart
    variable vstep

    set vdd [dict get $corner vdd]
    set wu [format %g [expr {$width * 1e6}]]
    set lu [format %g [expr {$l * 1e6}]]

    switch -- $device [list \
        $nmos {
            set inst "X1 d g 0 0 $device w=${wu}u l=${lu}u"
            set supplies "Vd d 0 $vds\nVg g 0 0"
            set sweep "dc Vg $vstart $vdd $vstep"
            # Current into the drain is negative in i(Vd)
            set id "-i(Vd)"
        } \
        $pmos {
            set inst "X1 d g s s $device w=${wu}u l=${lu}u"
            set vd [expr {$vdd - $vds}]
            set supplies "Vs s 0 $vdd\nVd d 0 $vd\nVg g 0 $vdd"
            set sweep "dc Vg [expr {$vdd - $vstart}] 0 -$vstep"
            set id "i(Vd)"
        } \
        default {
            fail "no deck for device '$device'"
        } \
    ]

    set section [kit::get process_section [dict get $corner process]]
    return [join [list \
        "* ispec_sweep: $device W = ${wu}u L = ${lu}u, corner $name" \
        ".lib $kit::mos_lib $section" \
        ".temp [dict get $corner temp]" \
        $inst \
        $supplies \
        ".control" \
        $sweep \
        "let id = $id" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $datafile id" \
        ".endc" \
        ".end"] \n]\n
}

# ======================================================================
# Extraction
# ======================================================================

# The maximum of gm/ID is the weak-inversion plateau 1 / (n U_T). Where
# gm/ID has fallen to 0.618 of it the EKV model gives IC = 1, so that
# I_spec,sq = I_D / (W/L) there. VGS must increase.
proc ispec_sweep::extract {vgs id w l temp_c what} {
    variable fall

    # Sweep checks
    set count [llength $vgs]
    if {$count != [llength $id]} {
        fail "$what: [llength $vgs] sweep values but [llength $id] currents"
    }
    if {$count < 5} {
        fail "$what: only $count sweep points"
    }
    for {set k 0} {$k < $count} {incr k} {
        if {$k > 0 && [lindex $vgs $k] <= [lindex $vgs $k-1]} {
            fail "$what: the sweep is not monotonic at point $k\
                ([lindex $vgs $k-1] V then [lindex $vgs $k] V)"
        }
        if {[lindex $id $k] <= 0.0} {
            fail "$what: drain current [lindex $id $k] A at\
                VGS = [lindex $vgs $k] V is not positive"
        }
    }

    # gm/ID by central differences
    set gmid {}
    for {set k 1} {$k < $count - 1} {incr k} {
        lappend gmid [expr {
            (log([lindex $id $k+1]) - log([lindex $id $k-1]))
            / ([lindex $vgs $k+1] - [lindex $vgs $k-1])}]
    }

    # Plateau inside the sweep
    set plateau -1.0
    set peak -1
    set j 0
    foreach g $gmid {
        if {$g > $plateau} {
            set plateau $g
            set peak $j
        }
        incr j
    }
    if {$peak <= 0 || $peak >= [llength $gmid] - 1} {
        fail "$what: the gm/ID maximum lies at the sweep edge\
            (VGS = [lindex $vgs [expr {$peak + 1}]] V): no weak-inversion\
            plateau inside the sweep"
    }
    if {$plateau <= 0.0} {
        fail "$what: gm/ID never rises above zero"
    }

    # Slope factor
    set ut [headroom::ut $temp_c]
    set n [expr {1.0 / ($plateau * $ut)}]
    if {$n < 1.0 || $n > 3.0} {
        fail "$what: slope factor n = $n from the gm/ID plateau is outside\
            1 .. 3; the sweep is not a MOS transfer curve"
    }

    # First fall below the target
    set target [expr {$fall * $plateau}]
    set cross -1
    for {set j [expr {$peak + 1}]} {$j < [llength $gmid]} {incr j} {
        if {[lindex $gmid $j] < $target} {
            set cross $j
            break
        }
    }
    if {$cross < 0} {
        fail "$what: gm/ID never falls to [format %.3f $fall] of its\
            plateau ([format %.4g $plateau] 1/V) within the sweep: no IC = 1\
            crossing"
    }

    # gm/ID index j sits at sweep index j + 1, so the crossing is
    # interpolated between sweep points cross and cross + 1.
    set g0 [lindex $gmid $cross-1]
    set g1 [lindex $gmid $cross]
    set v0 [lindex $vgs $cross]
    set v1 [lindex $vgs $cross+1]
    set frac [expr {($g0 - $target) / ($g0 - $g1)}]
    set vg_cross [expr {$v0 + $frac * ($v1 - $v0)}]
    set log_id [expr {log([lindex $id $cross])
        + $frac * (log([lindex $id $cross+1]) - log([lindex $id $cross]))}]
    set id_cross [expr {exp($log_id)}]
    set ispec [expr {$id_cross / ($w / $l)}]

    return [list $n $ispec [lindex $vgs [expr {$peak + 1}]] $vg_cross $id_cross]
}

# Run folder build/headroom/<device>_l<L in nm>n_<corner>
proc ispec_sweep::sweep {device l name} {
    variable root
    variable width
    variable corners
    variable pmos

    set corner [dict get $corners $name]
    set vdd [dict get $corner vdd]
    set run [format "%s_l%dn_%s" $device [expr {round($l * 1e9)}] $name]
    set rundir [file join $root build headroom $run]
    file mkdir $rundir
    set datafile [file join $rundir sweep.dat]
    file delete -force $datafile

    set f [open [file join $rundir deck.sp] w]
    puts -nonewline $f [deck $device $l $name $corner sweep.dat]
    close $f
    spice::run $rundir
    lassign [spice::read_columns $datafile 2] vg id

    # PMOS gate swept down, VSG = VDD - VG
    if {$device eq $pmos} {
        set vgs {}
        foreach v $vg {
            lappend vgs [expr {$vdd - $v}]
        }
    } else {
        set vgs $vg
    }
    return [extract $vgs $id $width $l [dict get $corner temp] \
        "$device L = $l m ($run)"]
}

# ======================================================================
# Table
# ======================================================================

proc ispec_sweep::table_text {table version} {
    variable width
    variable vds
    variable kit

    set out {}
    lappend out "# GENERATED by lib/headroom/ispec_sweep.tcl, do not edit by hand."
    lappend out "# [string repeat - 70]"
    lappend out "# ispec_table.tcl: I_spec,sq and slope factor per device"
    lappend out "# [string repeat - 70]"
    lappend out ""
    lappend out "# From $version with kit $kit, at W = [format %g [expr {$width * 1e6}]] um"
    lappend out "# and |VDS| = $vds V, at each corner's process and temperature."
    lappend out ""
    lappend out "namespace eval headroom {}"
    lappend out ""
    lappend out "# device, L (m), corner, then ispec (I_spec,sq in A), n, and vg1, the"
    lappend out "# |VGS| in V that gives IC = 1 with the source at the bulk"
    lappend out "set headroom::ispec_table \{"
    dict for {device rows} $table {
        lappend out "    $device \{"
        dict for {l corners} $rows {
            lappend out "        $l \{"
            dict for {corner e} $corners {
                lappend out [format "            %-13s {ispec %-9s n %-5s vg1 %s}" \
                    $corner [dict get $e ispec] [dict get $e n] \
                    [dict get $e vg1]]
            }
            lappend out "        \}"
        }
        lappend out "    \}"
    }
    lappend out "\}"
    return [join $out \n]\n
}

proc ispec_sweep::ngspice_version {} {
    if {[catch {exec ngspice --version 2>@1} text]} {
        return "ngspice (version unknown)"
    }
    if {[regexp {ngspice-[0-9A-Za-z.+-]+} $text v]} {
        return $v
    }
    return "ngspice (version unknown)"
}

# The table is written through a temporary file, and only after every
# sweep has succeeded, so that a failed run leaves the old table intact.
# The default output is the committed table beside this script.
proc ispec_sweep::main {{path {}}} {
    variable here
    variable devices
    variable lengths
    variable corners

    if {$path eq {}} {
        set path [file join $here ispec_table.tcl]
    }
    set table [dict create]
    foreach device $devices {
        foreach l $lengths {
            foreach corner [dict keys $corners] {
                lassign [sweep $device $l $corner] n ispec vg_plateau vg_cross
                set key [format %g $l]
                dict set table $device $key $corner \
                    [dict create ispec [format %.4g $ispec] n [format %.4g $n] \
                        vg1 [format %.4f $vg_cross]]
                puts [format "%-13s L = %-6s %-13s n = %.4f, I_spec,sq =\
                    %.4g A (plateau at %.3f V, IC = 1 at %.4f V)" \
                    $device $key $corner $n $ispec $vg_plateau $vg_cross]
            }
        }
    }

    file mkdir [file dirname $path]
    set tmp $path.tmp
    set f [open $tmp w]
    puts -nonewline $f [table_text $table [ngspice_version]]
    close $f
    file rename -force $tmp $path
    puts "wrote $path"
}

# Tests set ::ispec_sweep::no_main to 1 before sourcing this file, to get
# the procs without running the sweeps.
if {![info exists ::ispec_sweep::no_main] || !$::ispec_sweep::no_main} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh lib/headroom/ispec_sweep.tcl ?TABLE?"
        exit 2
    }
    if {[catch {ispec_sweep::main [lindex $argv 0]} msg]} {
        puts stderr $msg
        exit 1
    }
}
