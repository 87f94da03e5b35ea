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

namespace eval ispec_sweep {
    # Sweep conditions
    variable nmos    [kit::get devices nmos]
    variable pmos    [kit::get devices pmos]
    variable devices [list $nmos $pmos]
    variable lengths {0.5e-6 1e-6 2e-6}
    variable corners {tt}
    variable kit     $kit::name
    variable width   1e-6
    variable vdd     1.2
    variable vds     0.6
    variable temp_c  27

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
# from VDD so that VSG covers the same range as VGS of the NMOS.
proc ispec_sweep::deck {device l corner datafile} {
    variable nmos
    variable pmos
    variable width
    variable vdd
    variable vds
    variable temp_c
    variable vstart
    variable vstep

    set wu [format %g [expr {$width * 1e6}]]
    set lu [format %g [expr {$l * 1e6}]]
    set vstop $vdd

    switch -- $device [list \
        $nmos {
            set inst "X1 d g 0 0 $device w=${wu}u l=${lu}u"
            set supplies "Vd d 0 $vds\nVg g 0 0"
            set sweep "dc Vg $vstart $vstop $vstep"
            # Current into the drain is negative in i(Vd)
            set id "-i(Vd)"
        } \
        $pmos {
            set inst "X1 d g s s $device w=${wu}u l=${lu}u"
            set vd [expr {$vdd - $vds}]
            set supplies "Vs s 0 $vdd\nVd d 0 $vd\nVg g 0 $vdd"
            set sweep "dc Vg [expr {$vdd - $vstart}] [expr {$vdd - $vstop}]\
                -$vstep"
            set id "i(Vd)"
        } \
        default {
            fail "no deck for device '$device'"
        } \
    ]

    return [join [list \
        "* ispec_sweep: $device W = ${wu}u L = ${lu}u, corner $corner" \
        ".lib $kit::mos_lib [kit::get process_section $corner]" \
        ".temp $temp_c" \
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

# PDK and the thread count are set here, whatever the calling shell
# holds, because the kit's .spiceinit reads PDK to find the models.
proc ispec_sweep::run_ngspice {rundir} {
    global env
    variable kit

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "ispec_sweep: PDK_ROOT is not set"
    }
    set env(PDK) $kit
    set env(OMP_NUM_THREADS) 1

    set spiceinit $kit::spiceinit
    if {![file readable $spiceinit]} {
        fail "no kit .spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $rundir .spiceinit]
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on PATH"
    }

    set log [file join $rundir ngspice.log]
    set here [pwd]
    cd $rundir
    set rc [catch {exec ngspice -b deck.sp >& ngspice.log} msg]
    cd $here

    # Exit status and log errors
    set text {}
    if {[file readable $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }
    set errors [regexp -all -inline -line {^\s*Error.*$} $text]
    if {$rc || [llength $errors]} {
        fail "ngspice rejected [file join $rundir deck.sp]\
            (log $log): [string trim [join [lrange $errors 0 2] { }]]\
            [expr {$rc ? "exit: $msg" : ""}]"
    }
}

# Header of two vector names, then rows of sweep value and I_D
proc ispec_sweep::read_data {path} {
    if {![file exists $path]} {
        fail "no data file $path: ngspice wrote nothing"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set rows {}
    set header {}
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {llength $line} nf]} {
            fail "$path line $lineno is garbled: '$line'"
        }
        if {$header eq {}} {
            if {$nf != 2 || [string is double -strict [lindex $line 0]]} {
                fail "$path line $lineno is not the header of two vector\
                    names: '$line'"
            }
            set header $line
            continue
        }
        if {$nf != 2} {
            fail "$path line $lineno has $nf fields, not 2: '$line'"
        }
        foreach x $line {
            if {![string is double -strict $x]
                    || [catch {expr {double($x)}} d]
                    || ($d != 0.0 && $d * 0.5 == $d)} {
                fail "$path line $lineno has a non-numeric field '$x'"
            }
        }
        lappend rows $line
    }
    if {$header eq {}} {
        fail "data file $path is empty"
    }
    if {[llength $rows] == 0} {
        fail "data file $path has a header but no rows"
    }

    set sweep {}
    set id {}
    foreach row $rows {
        lappend sweep [expr {double([lindex $row 0])}]
        lappend id [expr {double([lindex $row 1])}]
    }
    return [list $sweep $id]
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
    set best -1.0
    set ibest -1
    set j 0
    foreach g $gmid {
        if {$g > $best} {
            set best $g
            set ibest $j
        }
        incr j
    }
    if {$ibest <= 0 || $ibest >= [llength $gmid] - 1} {
        fail "$what: the gm/ID maximum lies at the sweep edge\
            (VGS = [lindex $vgs [expr {$ibest + 1}]] V): no weak-inversion\
            plateau inside the sweep"
    }
    if {$best <= 0.0} {
        fail "$what: gm/ID never rises above zero"
    }

    # Slope factor
    set ut [expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
    set n [expr {1.0 / ($best * $ut)}]
    if {$n < 1.0 || $n > 3.0} {
        fail "$what: slope factor n = $n from the gm/ID plateau is outside\
            1 .. 3; the sweep is not a MOS transfer curve"
    }

    # First fall below the target
    set target [expr {$fall * $best}]
    set cross -1
    for {set j [expr {$ibest + 1}]} {$j < [llength $gmid]} {incr j} {
        if {[lindex $gmid $j] < $target} {
            set cross $j
            break
        }
    }
    if {$cross < 0} {
        fail "$what: gm/ID never falls to [format %.3f $fall] of its\
            plateau ([format %.4g $best] 1/V) within the sweep: no IC = 1\
            crossing"
    }

    # gm/ID index j sits at sweep index j + 1, so the crossing is
    # interpolated between sweep points cross and cross + 1.
    set g0 [lindex $gmid $cross-1]
    set g1 [lindex $gmid $cross]
    set v0 [lindex $vgs $cross]
    set v1 [lindex $vgs $cross+1]
    set frac [expr {($g0 - $target) / ($g0 - $g1)}]
    set vx [expr {$v0 + $frac * ($v1 - $v0)}]
    set lx [expr {log([lindex $id $cross])
        + $frac * (log([lindex $id $cross+1]) - log([lindex $id $cross]))}]
    set idx [expr {exp($lx)}]
    set ispec [expr {$idx / ($w / $l)}]

    return [list $n $ispec [lindex $vgs [expr {$ibest + 1}]] $vx $idx]
}

# Run folder build/headroom/<device>_l<L in nm>n_<corner>
proc ispec_sweep::sweep {device l corner} {
    variable root
    variable width
    variable vdd
    variable temp_c
    variable pmos

    set name [format "%s_l%dn_%s" $device [expr {round($l * 1e9)}] $corner]
    set rundir [file join $root build headroom $name]
    file mkdir $rundir
    set datafile [file join $rundir sweep.dat]
    file delete -force $datafile

    set f [open [file join $rundir deck.sp] w]
    puts -nonewline $f [deck $device $l $corner sweep.dat]
    close $f
    run_ngspice $rundir
    lassign [read_data $datafile] vg id

    # PMOS gate swept down, VSG = VDD - VG
    if {$device eq $pmos} {
        set vgs {}
        foreach v $vg {
            lappend vgs [expr {$vdd - $v}]
        }
    } else {
        set vgs $vg
    }
    return [extract $vgs $id $width $l $temp_c "$device L = $l m ($name)"]
}

# ======================================================================
# Table
# ======================================================================

proc ispec_sweep::table_text {table version} {
    variable width
    variable vds
    variable temp_c
    variable kit

    set out {}
    lappend out "# GENERATED by lib/headroom/ispec_sweep.tcl, do not edit by hand."
    lappend out "# [string repeat - 70]"
    lappend out "# ispec_table.tcl: I_spec,sq and slope factor per device"
    lappend out "# [string repeat - 70]"
    lappend out ""
    lappend out "# First estimate at tt only, from $version with kit $kit, at"
    lappend out "# W = [format %g [expr {$width * 1e6}]] um,\
        |VDS| = $vds V and $temp_c C."
    lappend out ""
    lappend out "namespace eval headroom {}"
    lappend out ""
    lappend out "# device, L (m), corner, then ispec (I_spec,sq in A) and n"
    lappend out "set headroom::ispec_table \{"
    dict for {device rows} $table {
        lappend out "    $device \{"
        dict for {l corners} $rows {
            set parts {}
            dict for {corner e} $corners {
                lappend parts "$corner {ispec [dict get $e ispec]\
                    n [dict get $e n]}"
            }
            lappend out "        $l {[join $parts { }]}"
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
proc ispec_sweep::main {} {
    variable here
    variable devices
    variable lengths
    variable corners

    set table [dict create]
    foreach device $devices {
        foreach l $lengths {
            foreach corner $corners {
                lassign [sweep $device $l $corner] n ispec vpl vx idx
                set key [format %g $l]
                dict set table $device $key $corner \
                    [dict create ispec [format %.4g $ispec] n [format %.4g $n]]
                puts [format "%-13s L = %-6s %s: n = %.4f, I_spec,sq = %.4g A\
                    (plateau at %.3f V, IC = 1 at %.4f V, I_D = %.4g A)" \
                    $device $key $corner $n $ispec $vpl $vx $idx]
            }
        }
    }

    set path [file join $here ispec_table.tcl]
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
    if {[catch {ispec_sweep::main} msg]} {
        puts stderr $msg
        exit 1
    }
}
