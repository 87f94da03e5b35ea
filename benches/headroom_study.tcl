# ----------------------------------------------------------------------
# headroom_study.tcl: EKV saturation voltage against the nmos model
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval headroom_study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
if {![info exists ::kit::name]} {
    source [file join $headroom_study::root lib kit kit.tcl]
    kit::load ihp-sg13g2
}
foreach dir [list $headroom_study::here \
        [file join $headroom_study::root lib headroom]] {
    if {$dir ni $auto_path} {
        lappend auto_path $dir
    }
}
package require headroom 0.1
package require mirror_measure 0.1
source [file join $headroom_study::root lib headroom spice.tcl]

namespace eval headroom_study {
    variable device  [kit::get devices nmos]
    variable lengths {0.5e-6 2e-6}
    variable ics     {0.1 1 10}
    variable corners [headroom::corners]
    variable width   1e-6

    # The forward current is taken with the drain this far above the
    # source, as in the I_spec,sq table, so that I_F and I_R see the same
    # drain-induced barrier lowering.
    variable vds_high 0.6

    # Sweep steps (V)
    variable gate_step   0.0005
    variable drain_step  0.001
    variable source_step 0.0005
    variable delta       0.002

    # Realised I_F must match IC I_spec this closely
    variable gate_tolerance 0.005

    # Weak-inversion error exp(-4)
    variable epsilon [headroom::epsilon 4]
}

proc headroom_study::fail {msg} {
    error "headroom_study: $msg"
}

# ======================================================================
# Measurements
# ======================================================================

# Checked sweep pair, the sweep value strictly increasing
proc headroom_study::pair {what xs ys} {
    if {[catch {llength $xs} nx] || [catch {llength $ys} ny]} {
        fail "$what: the sweep is not a list"
    }
    if {$nx != $ny} {
        fail "$what: $nx sweep values but $ny currents"
    }
    if {$nx < 2} {
        fail "$what: a sweep needs at least 2 points, got $nx"
    }
    set k 0
    foreach x $xs y $ys {
        if {[headroom::parse $x] eq {} || [headroom::parse $y] eq {}} {
            fail "$what: point $k is not a pair of finite numbers ($x, $y)"
        }
        if {$k > 0 && $x <= [lindex $xs $k-1]} {
            fail "$what: the sweep does not increase strictly at point $k\
                ([lindex $xs $k-1] then $x)"
        }
        incr k
    }
}

# Gate voltage at which the drain current first rises through target,
# interpolated in log(I_D)
proc headroom_study::gate_for {vgs ids target} {
    pair "gate sweep" $vgs $ids
    set goal [headroom::positive "target current" $target]
    if {[lindex $ids 0] >= $goal} {
        fail "gate sweep: the current [lindex $ids 0] A at the first gate\
            voltage [lindex $vgs 0] V is already above the target $goal A"
    }
    for {set k 1} {$k < [llength $ids]} {incr k} {
        set i1 [lindex $ids $k]
        if {$i1 >= $goal} {
            set i0 [lindex $ids $k-1]
            set v0 [lindex $vgs $k-1]
            set v1 [lindex $vgs $k]
            if {$i0 <= 0.0} {
                return [expr {$v0 + ($v1 - $v0) * ($goal - $i0) / ($i1 - $i0)}]
            }
            set frac [expr {log($goal / $i0) / log($i1 / $i0)}]
            return [expr {$v0 + $frac * ($v1 - $v0)}]
        }
    }
    fail "gate sweep: the drain current never reaches the target $goal A\
        (largest [tcl::mathfunc::max {*}$ids] A at [lindex $vgs end] V)"
}

# alpha = I_R / I_F along a source sweep that starts at VS = 0, where the
# current is I_F
proc headroom_study::alpha_list {vss ids} {
    pair "source sweep" $vss $ids
    if {abs([lindex $vss 0]) > 1e-9} {
        fail "source sweep: it must start at VS = 0, not [lindex $vss 0] V"
    }
    set forward [lindex $ids 0]
    if {$forward <= 0.0} {
        fail "source sweep: the forward current $forward A is not positive"
    }
    set alpha {}
    foreach i $ids {
        lappend alpha [expr {$i / $forward}]
    }
    return $alpha
}

# Source voltage at which alpha first falls to eps, interpolated in
# log(alpha)
proc headroom_study::alpha_vds {vss ids eps} {
    set target [headroom::open_unit "eps" $eps]
    set alpha [alpha_list $vss $ids]
    for {set k 1} {$k < [llength $alpha]} {incr k} {
        set a1 [lindex $alpha $k]
        if {$a1 <= $target} {
            set a0 [lindex $alpha $k-1]
            set v0 [lindex $vss $k-1]
            set v1 [lindex $vss $k]
            if {$a1 <= 0.0} {
                return [expr {$v0 + ($v1 - $v0) * ($a0 - $target) / ($a0 - $a1)}]
            }
            set frac [expr {log($a0 / $target) / log($a0 / $a1)}]
            return [expr {$v0 + $frac * ($v1 - $v0)}]
        }
    }
    fail "source sweep: alpha = I_R / I_F never falls to $target (smallest\
        [format %.4g [tcl::mathfunc::min {*}$alpha]] at\
        [lindex $vss end] V)"
}

# alpha at one source voltage, interpolated in log(alpha)
proc headroom_study::alpha_at {vss ids vs} {
    set voltage [headroom::number "VS" $vs]
    set alpha [alpha_list $vss $ids]
    if {$voltage < [lindex $vss 0] || $voltage > [lindex $vss end]} {
        fail "source sweep: $voltage V lies outside the sweep\
            [lindex $vss 0] .. [lindex $vss end] V"
    }
    for {set k 1} {$k < [llength $vss]} {incr k} {
        if {$voltage <= [lindex $vss $k]} {
            set v0 [lindex $vss $k-1]
            set v1 [lindex $vss $k]
            set a0 [lindex $alpha $k-1]
            set a1 [lindex $alpha $k]
            if {$a0 <= 0.0 || $a1 <= 0.0} {
                fail "source sweep: alpha is not positive near $voltage V"
            }
            set frac [expr {($voltage - $v0) / ($v1 - $v0)}]
            return [expr {exp(log($a0) + $frac * (log($a1) - log($a0)))}]
        }
    }
}

# Slope of a three-point sweep centred on its middle point
proc headroom_study::central {what xs ys} {
    pair $what $xs $ys
    if {[llength $xs] != 3} {
        fail "$what: expected 3 points around the bias, got [llength $xs]"
    }
    lassign $xs x0 x1 x2
    if {abs(($x1 - $x0) - ($x2 - $x1)) > 1e-6 * ($x2 - $x0)} {
        fail "$what: the points $xs are not evenly spaced"
    }
    return [expr {([lindex $ys 2] - [lindex $ys 0]) / ($x2 - $x0)}]
}

# gms / gds, both positive
proc headroom_study::cg_gain {gms gds} {
    set source [headroom::positive "gms" $gms]
    set drain  [headroom::positive "gds" $gds]
    return [expr {$source / $drain}]
}

# ======================================================================
# Decks
# ======================================================================

proc headroom_study::header {title corner} {
    set section [kit::get process_section [dict get $corner process]]
    return [join [list \
        "* headroom_study: $title" \
        ".lib $kit::mos_lib $section" \
        ".temp [dict get $corner temp]"] \n]
}

proc headroom_study::instance {name d g s l} {
    variable device
    variable width
    return [format "X%s %s %s %s 0 %s w=%gu l=%gu" $name $d $g $s $device \
        [expr {$width * 1e6}] [expr {$l * 1e6}]]
}

# Drain current against VG with the source at 0 and the drain at vds_high
proc headroom_study::gate_deck {l corner title} {
    variable vds_high
    variable gate_step
    return [join [list \
        [header $title $corner] \
        [instance 1 d g 0 $l] \
        "Vd d 0 $vds_high" \
        "Vg g 0 0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "dc Vg -0.3 [dict get $corner vdd] $gate_step" \
        "let id = -i(Vd)" \
        "wrdata gate.dat id" \
        ".endc" \
        ".end"] \n]\n
}

# Four copies of the device share the gate: X1 for the drain sweep, X2
# for the source sweep with its drain vds_high above the source, and X3
# and X4 held at the bias point vpoint for gds and gms. The operating
# point of X3 gives the model's own gm, gmb and gds.
proc headroom_study::point_deck {l corner vg vpoint title} {
    variable vds_high
    variable drain_step
    variable source_step
    variable delta
    set vdd [dict get $corner vdd]
    set psp "@n.x3.n$headroom_study::device"
    return [join [list \
        [header $title $corner] \
        "Vg g 0 [format %.6f $vg]" \
        [instance 1 d1 g 0 $l] \
        "Vd1 d1 0 0" \
        [instance 2 d2 g s2 $l] \
        "Vs2 s2 0 0" \
        "Vds2 d2 s2 $vds_high" \
        [instance 3 d3 g 0 $l] \
        "Vd3 d3 0 [format %.6f $vpoint]" \
        [instance 4 d4 g s4 $l] \
        "Vd4 d4 0 [format %.6f $vpoint]" \
        "Vs4 s4 0 0" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "let gm = ${psp}\[gm\]" \
        "let gmb = ${psp}\[gmb\]" \
        "let gds = ${psp}\[gds\]" \
        "wrdata op.dat gm gmb gds" \
        "dc Vd1 0 $vdd $drain_step" \
        "let id = -i(Vd1)" \
        "wrdata drain.dat id" \
        "dc Vs2 0 [expr {$vdd / 2.0}] $source_step" \
        "let id = -i(Vds2)" \
        "wrdata source.dat id" \
        [format "dc Vd3 %.6f %.6f %g" [expr {$vpoint - $delta}] \
            [expr {$vpoint + $delta}] $delta] \
        "let id = -i(Vd3)" \
        "wrdata gds.dat id" \
        "dc Vs4 -$delta $delta $delta" \
        "let id = -i(Vd4)" \
        "wrdata gms.dat id" \
        ".endc" \
        ".end"] \n]\n
}

proc headroom_study::write_deck {rundir text} {
    file mkdir $rundir
    foreach old [glob -nocomplain -directory $rundir *.dat] {
        file delete $old
    }
    set f [open [file join $rundir deck.sp] w]
    puts -nonewline $f $text
    close $f
}

# ======================================================================
# One case
# ======================================================================

# Run folder build/headroom/study/<corner>_l<L in nm>n_ic<IC>
proc headroom_study::case {name l ic} {
    variable root
    variable device
    variable corners
    variable width
    variable epsilon
    variable gate_tolerance

    if {![dict exists $corners $name]} {
        fail "no corner '$name' in the locked limits (known:\
            [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    set length [headroom::positive "L" $l]
    set inversion [headroom::positive "IC" $ic]
    set ut [headroom::ut [dict get $corner temp]]
    set ispec [headroom::ispec $device $length $name]
    set target [expr {$inversion * $ispec * $width / $length}]

    set tag [format "%s_l%dn_ic%g" $name [expr {round($length * 1e9)}] $inversion]
    set rundir [file join $root build headroom study $tag]
    set title "$device L = [format %g [expr {$length * 1e6}]] um, IC $inversion, $name"

    # Gate for I_F = IC I_spec
    write_deck $rundir [gate_deck $length $corner $title]
    spice::run $rundir
    lassign [spice::read_columns [file join $rundir gate.dat] 2] vgs ids
    set vg [gate_for $vgs $ids $target]

    # Sweeps at that gate, the bias point at the rule's v_dssat
    set vdssat [headroom::vdssat $inversion $epsilon]
    set predicted [expr {$ut * $vdssat}]
    write_deck $rundir [point_deck $length $corner $vg $predicted $title]
    spice::run $rundir
    lassign [spice::read_columns [file join $rundir op.dat] 4] - gm gmb gds
    lassign [spice::read_columns [file join $rundir drain.dat] 2] vds id_drain
    lassign [spice::read_columns [file join $rundir source.dat] 2] vss id_source
    lassign [spice::read_columns [file join $rundir gds.dat] 2] vd3 id3
    lassign [spice::read_columns [file join $rundir gms.dat] 2] vs4 id4

    set forward [lindex $id_source 0]
    if {abs($forward / $target - 1.0) > $gate_tolerance} {
        fail "$tag: the forward current at the found gate is $forward A,\
            not IC I_spec = $target A"
    }

    set literal [mirror_measure::compliance $vds $id_drain $epsilon]
    set charge [alpha_vds $vss $id_source $epsilon]
    set gds_point [central "$tag gds" $vd3 $id3]
    set gms_point [expr {-[central "$tag gms" $vs4 $id4]}]
    set op_gms [expr {[lindex $gm 0] + [lindex $gmb 0] + [lindex $gds 0]}]

    return [dict create corner $name l $length ic $inversion ut $ut ispec $ispec \
        vg $vg forward $forward \
        gm [lindex $gm 0] gmb [lindex $gmb 0] gds [lindex $gds 0] \
        literal $literal charge $charge predicted $predicted \
        approx [expr {$ut * [headroom::vdssat_approx $inversion]}] \
        gain [cg_gain $gms_point $gds_point] \
        op_gain [cg_gain $op_gms [lindex $gds 0]] \
        a_rule [headroom::cg_gain $inversion $epsilon]]
}

# ======================================================================
# Table
# ======================================================================

proc headroom_study::table_text {results} {
    set out {}
    lappend out [format "%-13s %5s %5s %7s %9s %9s %9s %9s %8s %8s %8s %6s" \
        corner L/um IC VG/V literal/V charge/V rule/V approx/V \
        lit/err chg/err gms/gds A]
    foreach r $results {
        set p [dict get $r predicted]
        lappend out [format "%-13s %5g %5g %7.4f %9.4f %9.4f %9.4f %9.4f\
            %+7.1f%% %+7.1f%% %8.1f %6.2f" \
            [dict get $r corner] [expr {[dict get $r l] * 1e6}] \
            [dict get $r ic] [dict get $r vg] [dict get $r literal] \
            [dict get $r charge] $p [dict get $r approx] \
            [expr {100.0 * ([dict get $r literal] / $p - 1.0)}] \
            [expr {100.0 * ([dict get $r charge] / $p - 1.0)}] \
            [dict get $r gain] [expr {exp(4.0)}]]
    }
    return [join $out \n]\n
}

proc headroom_study::gain_text {results version} {
    variable device
    set out {}
    lappend out "# GENERATED by benches/headroom_study.tcl, do not edit by hand."
    lappend out "# [string repeat - 70]"
    lappend out "# gain_table.tcl: common-gate gain of the model at the 4 U_T point"
    lappend out "# [string repeat - 70]"
    lappend out ""
    lappend out "# gms/gds of $device from $version with kit $kit::name,"
    lappend out "# at VDS = U_T v_dssat(IC, alpha = exp(-4)) and the gate that gives"
    lappend out "# I_F = IC I_spec,sq W/L."
    lappend out ""
    lappend out "namespace eval headroom {}"
    lappend out ""
    lappend out "# device, L (m), corner, then gms/gds at each IC"
    set table [dict create]
    foreach r $results {
        dict set table [format %g [dict get $r l]] [dict get $r corner] \
            [format %g [dict get $r ic]] [format %.4g [dict get $r gain]]
    }
    lappend out "set headroom::gain_table \{"
    lappend out "    $device \{"
    dict for {l by_corner} $table {
        lappend out "        $l \{"
        dict for {corner gains} $by_corner {
            lappend out [format "            %-13s {%s}" $corner $gains]
        }
        lappend out "        \}"
    }
    lappend out "    \}"
    lappend out "\}"
    return [join $out \n]\n
}

proc headroom_study::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

proc headroom_study::ngspice_version {} {
    if {[catch {exec ngspice --version 2>@1} text]
            || ![regexp {ngspice-[0-9A-Za-z.+-]+} $text version]} {
        fail "cannot read the ngspice version"
    }
    return $version
}

# Every case runs before anything is written, so that a failed case
# leaves the old files in place.
proc headroom_study::main {outdir} {
    variable lengths
    variable ics
    variable corners

    set results {}
    foreach name [dict keys $corners] {
        foreach l $lengths {
            foreach ic $ics {
                lappend results [case $name $l $ic]
            }
        }
    }

    set text [table_text $results]
    puts -nonewline $text
    write_file [file join $outdir table.txt] $text
    write_file [file join $outdir gain_table.tcl] \
        [gain_text $results [ngspice_version]]
    puts "wrote [file join $outdir table.txt] and gain_table.tcl"
}

# Tests set ::headroom_study::no_main to 1 before sourcing this file, to
# get the procs without running the study.
if {![info exists ::headroom_study::no_main] || !$::headroom_study::no_main} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/headroom_study.tcl OUTDIR"
        exit 2
    }
    if {[catch {headroom_study::main [lindex $argv 0]} msg]} {
        puts stderr $msg
        exit 1
    }
}
