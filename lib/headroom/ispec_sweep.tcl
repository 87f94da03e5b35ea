# ispec_sweep.tcl: generator of lib/headroom/ispec_table.tcl.
#
# Usage (from anywhere): tclsh lib/headroom/ispec_sweep.tcl
#
# First estimate of I_spec,sq and the slope factor n of sg13_lv_nmos and
# sg13_lv_pmos at L = 0.5, 1 and 2 um, tt corner only, 27 C:
#   - one ngspice DC sweep per device and length, W = 1 um, |VDS| = 0.6 V,
#     source and bulk at 0 V (PMOS: at 1.2 V, gate swept downward);
#     the gate is swept over VGS (VSG for the PMOS) = -0.3 V .. 1.2 V in
#     1 mV steps, so that the weak-inversion plateau lies inside the sweep;
#   - gm/ID = d ln(I_D) / dVGS by central differences;
#   - its maximum (the weak-inversion plateau) is taken as 1 / (n U_T);
#   - where gm/ID falls to 2 / (1 + sqrt(5)) = 0.618 of the plateau, the
#     EKV model gives IC = 1, so I_spec,sq = I_D / (W/L) there.
#
# Each run lives in build/headroom/<device>_l<L in nm>n_<corner>/ with the
# deck, a copy of the kit's .spiceinit, the ngspice log and the data file.
# A deck that ngspice rejects, an empty or garbled data file, or a sweep
# with no 0.618 crossing stops the generator with an error before the
# table is written; the table is written only when every sweep succeeded.
#
# The procs are in namespace ispec_sweep so that tests can source this
# file without running the sweeps (set ::ispec_sweep::no_main 1 first).

package require Tcl 8.6

namespace eval ispec_sweep {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable lengths {0.5e-6 1e-6 2e-6}
    variable corners {tt}
    variable width   1e-6
    variable vdd     1.2
    variable vds     0.6
    variable temp_c  27
    variable vstart  -0.3
    variable vstep   0.001
    # EKV: gm/ID at IC = 1 over its weak-inversion value.
    variable fall    [expr {2.0 / (1.0 + sqrt(5.0))}]
    variable kit     ihp-sg13g2
}

# Fail with a message that names the generator.
proc ispec_sweep::fail {msg} {
    error "ispec_sweep: $msg"
}

# Deck text for one device, length (m) and corner.
proc ispec_sweep::deck {device l corner datafile} {
    variable width
    variable vdd
    variable vds
    variable temp_c
    variable vstart
    variable vstep
    set wu [format %g [expr {$width * 1e6}]]
    set lu [format %g [expr {$l * 1e6}]]
    set vstop $vdd
    switch -- $device {
        sg13_lv_nmos {
            set inst "X1 d g 0 0 sg13_lv_nmos w=${wu}u l=${lu}u"
            set supplies "Vd d 0 $vds\nVg g 0 0"
            set sweep "dc Vg $vstart $vstop $vstep"
            # i(Vd) flows from the drain source into the drain: negative.
            set id "-i(Vd)"
        }
        sg13_lv_pmos {
            set inst "X1 d g s s sg13_lv_pmos w=${wu}u l=${lu}u"
            set vd [expr {$vdd - $vds}]
            set supplies "Vs s 0 $vdd\nVd d 0 $vd\nVg g 0 $vdd"
            set sweep "dc Vg [expr {$vdd - $vstart}] [expr {$vdd - $vstop}]\
                -$vstep"
            # The PMOS drain current flows out of the drain into Vd.
            set id "i(Vd)"
        }
        default {
            fail "no deck for device '$device'"
        }
    }
    return [join [list \
        "* ispec_sweep: $device W = ${wu}u L = ${lu}u, corner $corner" \
        ".lib cornerMOSlv.lib mos_$corner" \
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

# Run ngspice on deck.sp in folder rundir; fail on a rejected deck.
proc ispec_sweep::run_ngspice {rundir} {
    global env
    variable kit
    # The run environment is fixed, whatever the calling shell has set.
    set env(PDK_ROOT) /opt/pdk
    set env(PDK) $kit
    set env(OMP_NUM_THREADS) 1
    set spiceinit [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice \
        .spiceinit]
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

# Read a two-column wrdata file (header line of names, then sweep value
# and I_D on each row). Returns {sweep id} lists.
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

# Extract n and I_spec,sq from VGS (increasing, V) and I_D (A) lists of a
# device with width w and length l (m) at temperature temp_c. Returns
# {n ispec vgs_plateau vgs_ic1 id_ic1}.
proc ispec_sweep::extract {vgs id w l temp_c what} {
    variable fall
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
    # gm/ID at interior points by central differences of ln(I_D).
    set gmid {}
    for {set k 1} {$k < $count - 1} {incr k} {
        lappend gmid [expr {
            (log([lindex $id $k+1]) - log([lindex $id $k-1]))
            / ([lindex $vgs $k+1] - [lindex $vgs $k-1])}]
    }
    # Plateau: the maximum; it must lie inside the sweep.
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
    set ut [expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
    set n [expr {1.0 / ($best * $ut)}]
    if {$n < 1.0 || $n > 3.0} {
        fail "$what: slope factor n = $n from the gm/ID plateau is outside\
            1 .. 3; the sweep is not a MOS transfer curve"
    }
    # First point above the plateau where gm/ID falls below fall * max.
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
    # gmid index j sits at sweep index j + 1; interpolate between j-1, j.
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

# One sweep: write the deck, run it, read it back, extract n and I_spec.
proc ispec_sweep::sweep {device l corner} {
    variable root
    variable width
    variable vdd
    variable temp_c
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
    if {$device eq "sg13_lv_pmos"} {
        # Gate swept downward from the source: VSG = VDD - VG increases.
        set vgs {}
        foreach v $vg {
            lappend vgs [expr {$vdd - $v}]
        }
    } else {
        set vgs $vg
    }
    return [extract $vgs $id $width $l $temp_c "$device L = $l m ($name)"]
}

# Text of the generated table from a dict device -> l -> corner -> entry.
proc ispec_sweep::table_text {table version} {
    variable width
    variable vds
    variable temp_c
    variable kit
    set out {}
    lappend out "# ispec_table.tcl: GENERATED by lib/headroom/ispec_sweep.tcl;\
        do not edit by hand."
    lappend out "# Regenerate with: tclsh lib/headroom/ispec_sweep.tcl"
    lappend out "#"
    lappend out "# First estimate of I_spec,sq (A) and slope factor n, kit $kit,\
        $version,"
    lappend out "# W = [format %g [expr {$width * 1e6}]] um, |VDS| = $vds V,\
        $temp_c C: n from the gm/ID maximum, I_spec,sq = I_D / (W/L)"
    lappend out "# where gm/ID falls to 0.618 of it (IC = 1 in the EKV model)."
    lappend out "# Layout: device -> L (m) -> corner -> {ispec I_spec,sq in A n slope factor}."
    lappend out ""
    lappend out "namespace eval headroom {}"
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

# Version line of the installed ngspice, for the table header.
proc ispec_sweep::ngspice_version {} {
    if {[catch {exec ngspice --version 2>@1} text]} {
        return "ngspice (version unknown)"
    }
    if {[regexp {ngspice-[0-9A-Za-z.+-]+} $text v]} {
        return $v
    }
    return "ngspice (version unknown)"
}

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

if {![info exists ::ispec_sweep::no_main] || !$::ispec_sweep::no_main} {
    if {[catch {ispec_sweep::main} msg]} {
        puts stderr $msg
        exit 1
    }
}
