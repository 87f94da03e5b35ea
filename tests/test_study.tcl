# ----------------------------------------------------------------------
# test_study.tcl: headroom study measurements and its simulated cases
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_study_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2
namespace eval headroom_study {variable no_main 1}
source [file join $root benches headroom_study.tcl]

# The simulated cases run in the scratch folder, not in build/
set headroom_study::root $scratch

# ======================================================================
# Helpers
# ======================================================================

proc reldiff {x ref} {
    return [expr {abs($x - $ref) / abs($ref)}]
}

proc errmsg {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error: $msg"
}

# Evenly spaced sweep from x0 to x1
proc sweep {x0 x1 step} {
    set xs {}
    set count [expr {round(($x1 - $x0) / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend xs [expr {$x0 + $k * $step}]
    }
    return $xs
}

set ut 0.025

# ======================================================================
# Gate search
# ======================================================================

# The sweep rises through 1 uA between 0.1 and 0.2 V, falls below it and
# rises through it again between 0.4 and 0.5 V.
test gate-first-crossing {a sweep that crosses twice gives the first crossing} -body {
    format %.4f [headroom_study::gate_for {0 0.1 0.2 0.3 0.4 0.5} \
        {1e-9 1e-7 1e-5 1e-8 1e-5 1e-3} 1e-6]
} -result 0.1500

# Here the first crossing is the later one in a sweep that first stays
# just below the target
test gate-first-crossing-late {a sweep that nears the target first crosses later} -body {
    format %.4f [headroom_study::gate_for {0 0.1 0.2 0.3 0.4 0.5} \
        {1e-9 9e-7 1e-8 1e-7 1e-5 1e-3} 1e-6]
} -result 0.3500

test gate-linear-from-zero {a zero current at the lower point interpolates linearly} -body {
    format %.4f [headroom_study::gate_for {0 0.1} {0 2e-6} 1e-6]
} -result 0.0500

test gate-never {a sweep that never reaches the target fails} -body {
    errmsg {headroom_study::gate_for {0 0.1 0.2} {1e-9 1e-8 1e-7} 1e-6}
} -match glob -result {*never reaches the target*}

test gate-starts-above {a sweep that starts above the target fails} -body {
    errmsg {headroom_study::gate_for {0 0.1 0.2} {1e-5 1e-4 1e-3} 1e-6}
} -match glob -result {*already above the target*}

test gate-target-zero {a zero target fails} -body {
    errmsg {headroom_study::gate_for {0 0.1} {1e-9 1e-3} 0}
} -match glob -result {*target current*}

# ======================================================================
# Charge-based saturation voltage
# ======================================================================

# alpha falls to 0.1 then 0.01, rises to 0.5 and falls again: the first
# crossing of 0.05 lies at 0.1 + 0.1 log(2) / log(10)
test alpha-first-crossing {a sweep that dips twice gives the first crossing} -body {
    format %.5f [headroom_study::alpha_vds {0 0.1 0.2 0.3 0.4} \
        {1 0.1 0.01 0.5 0.001} 0.05]
} -result 0.13010

test alpha-first-crossing-late {a sweep that first stays just above eps crosses later} -body {
    format %.5f [headroom_study::alpha_vds {0 0.1 0.2 0.3 0.4} \
        {1 0.06 0.5 0.1 0.01} 0.05]
} -result 0.33010

test alpha-exact-exp {an exp(-VS / U_T) sweep crosses exp(-4) at 4 U_T} -body {
    set vss [sweep 0 0.3 0.007]
    set ids {}
    foreach v $vss {
        lappend ids [expr {2e-6 * exp(-$v / $ut)}]
    }
    format %.6f [headroom_study::alpha_vds $vss $ids [expr {exp(-4.0)}]]
} -result 0.100000

test alpha-never {a sweep whose alpha never falls to eps fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.1 0.2} {1 0.5 0.2} 0.05}
} -match glob -result {*never falls to*}

test alpha-not-from-zero {a sweep that does not start at VS = 0 fails} -body {
    errmsg {headroom_study::alpha_vds {0.01 0.1 0.2} {1 0.1 0.01} 0.05}
} -match glob -result {*must start at VS = 0*}

test alpha-forward-zero {a zero forward current fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.1 0.2} {0 0.1 0.01} 0.05}
} -match glob -result {*forward current 0 A is not positive*}

test alpha-forward-negative {a negative forward current fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.1 0.2} {-1e-6 0.1 0.01} 0.05}
} -match glob -result {*is not positive*}

test alpha-eps-one {eps of 1 fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.1 0.2} {1 0.1 0.01} 1}
} -match glob -result {*eps*}

test alpha-eps-zero {eps of 0 fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.1 0.2} {1 0.1 0.01} 0}
} -match glob -result {*eps*}

test alpha-at-exp {alpha_at reads exp(-4) at 4 U_T of an exponential sweep} -body {
    set vss [sweep 0 0.3 0.007]
    set ids {}
    foreach v $vss {
        lappend ids [expr {2e-6 * exp(-$v / $ut)}]
    }
    expr {[reldiff [headroom_study::alpha_at $vss $ids [expr {4 * $ut}]] \
        [expr {exp(-4.0)}]] < 1e-9}
} -result 1

test alpha-at-outside {alpha_at outside the sweep fails} -body {
    errmsg {headroom_study::alpha_at {0 0.1 0.2} {1 0.1 0.01} 0.3}
} -match glob -result {*lies outside the sweep*}

test alpha-at-garbled {alpha_at of a garbled voltage fails} -body {
    errmsg {headroom_study::alpha_at {0 0.1 0.2} {1 0.1 0.01} 0.1x}
} -match glob -result {*VS*}

# ======================================================================
# Sweep pairs
# ======================================================================

test pair-unequal {sweep and currents of unequal length fail} -body {
    errmsg {headroom_study::gate_for {0 0.1 0.2} {1e-9 1e-3} 1e-6}
} -match glob -result {*3 sweep values but 2 currents*}

test pair-short {a sweep of one point fails} -body {
    errmsg {headroom_study::alpha_vds {0} {1} 0.05}
} -match glob -result {*at least 2 points*}

test pair-garbled {a garbled current fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.1 0.2} {1 abc 0.01} 0.05}
} -match glob -result {*point 1 is not a pair of finite numbers*}

test pair-not-list {a sweep that is not a list fails} -body {
    errmsg {headroom_study::alpha_vds "0 \{0.1" {1 0.1} 0.05}
} -match glob -result {*is not a list*}

test pair-not-increasing {a sweep that steps back fails} -body {
    errmsg {headroom_study::alpha_vds {0 0.2 0.1} {1 0.1 0.01} 0.05}
} -match glob -result {*does not increase strictly at point 2*}

# ======================================================================
# Small-signal figures
# ======================================================================

test central-slope {central slope of three points} -body {
    format %.4f [headroom_study::central test {0.1 0.2 0.3} {1 2 4}]
} -result 15.0000

test central-negative {a falling sweep gives a negative slope} -body {
    format %.4f [headroom_study::central test {0.1 0.2 0.3} {4 2 1}]
} -result -15.0000

test central-uneven {uneven points fail} -body {
    errmsg {headroom_study::central test {0.1 0.2 0.35} {1 2 4}}
} -match glob -result {*not evenly spaced*}

test central-count {four points fail} -body {
    errmsg {headroom_study::central test {0.1 0.2 0.3 0.4} {1 2 4 8}}
} -match glob -result {*expected 3 points*}

test cg-gain-ratio {cg_gain is gms / gds} -body {
    format %.3f [headroom_study::cg_gain 2e-5 4e-7]
} -result 50.000

test cg-gain-zero-gds {a zero gds fails} -body {
    errmsg {headroom_study::cg_gain 2e-5 0}
} -match glob -result {*gds*}

test cg-gain-negative-gms {a negative gms fails} -body {
    errmsg {headroom_study::cg_gain -2e-5 4e-7}
} -match glob -result {*gms*}

# ======================================================================
# Table
# ======================================================================

# A measured VDS twice the prediction prints +100 %, half of it -50 %
test table-error-sense {the error columns are measured over predicted, minus 1} -body {
    set row [dict create corner tt l 2e-6 ic 1 vg 0.5 literal 0.2 \
        charge 0.05 predicted 0.1 approx 0.11 gain 20.0]
    set line [lindex [split [headroom_study::table_text [list $row]] \n] 1]
    list [lindex $line end-3] [lindex $line end-2]
} -result {+100.0% -50.0%}

test case-unknown-corner {a corner outside the lock fails} -body {
    errmsg {headroom_study::case nokit_corner 2e-6 1}
} -match glob -result {*no corner 'nokit_corner'*}

test case-bad-ic {a zero IC fails} -body {
    errmsg {headroom_study::case tt 2e-6 0}
} -match glob -result {*IC*}

# ======================================================================
# Simulated cases at tt
# ======================================================================

# A device deep in weak inversion with its source raised by 4 U_T; the
# EKV model gives alpha = exp(-4) = 1.832 %.
test sim-alpha-4ut {alpha at VS = 4 U_T in weak inversion is within a factor of 2 of 1.832 %} -body {
    set r [headroom_study::case tt 2e-6 0.01]
    set rundir [file join $scratch build headroom study tt_l2000n_ic0.01]
    lassign [spice::read_columns [file join $rundir source.dat] 2] vss ids
    set alpha [headroom_study::alpha_at $vss $ids [expr {4 * [dict get $r ut]}]]
    set ratio [expr {$alpha / exp(-4.0)}]
    puts [format "  alpha at 4 U_T: %.4f %%, %.3f of exp(-4)" \
        [expr {100 * $alpha}] $ratio]
    expr {$ratio > 0.5 && $ratio < 2.0}
} -result 1

# The gms/gds of the study's own finite differences against the model's
# operating-point gm + gmb + gds over gds
test sim-gain-op {gms/gds from finite differences within 3 % of the operating point} -body {
    set r [headroom_study::case tt 0.5e-6 1]
    set d [reldiff [dict get $r gain] [dict get $r op_gain]]
    puts [format "  gms/gds %.2f, operating point %.2f" \
        [dict get $r gain] [dict get $r op_gain]]
    expr {$d < 0.03}
} -result 1

# In the EKV model gmb / gm = n - 1, so the table's n from the gate
# sweep is checked against the operating point of the study
test sim-slope-n {1 + gmb/gm at IC 0.1 within 10 % of the table's n} -body {
    set r [headroom_study::case tt 2e-6 0.1]
    set n_op [expr {1.0 + [dict get $r gmb] / [dict get $r gm]}]
    set n_table [headroom::slope [kit::get devices nmos] 2e-6 tt]
    puts [format "  n: operating point %.4f, table %.4f" $n_op $n_table]
    expr {[reldiff $n_op $n_table] < 0.10}
} -result 1

# ======================================================================
# Second I_spec,sq method: the source transconductance
# ======================================================================

# With the gate fixed, the EKV forward current is I_spec F((VP - VS) /
# U_T) with no slope factor in it, and gms U_T / I_F = 1 / (1 + q_s):
# 1 in weak inversion and (sqrt 5 - 1) / 2 = 0.618 at IC = 1. The
# plateau is taken as the largest value over the points above 10 pA and
# the current where gms U_T / I_F falls to 0.618 of it is I_spec W / L.
# This uses the source sweep, where the table uses the gate sweep and
# its gm/ID plateau. I_spec = 2 n beta U_T^2 holds the slope factor at
# the sweep's pinch-off voltage, so the gate sits 0.5 V from the source
# rail, near the threshold, where IC = 1 falls at a small VS as in the
# table's sweep.
proc source_ispec {device l} {
    global scratch
    set wu 1
    set lu [format %g [expr {$l * 1e6}]]
    set rundir [file join $scratch source_ispec ${device}_l${lu}u]
    file mkdir $rundir
    set corner [dict get [headroom::corners] tt]
    set vdd [dict get $corner vdd]
    set vgs 0.5
    if {$device eq [kit::get devices nmos]} {
        set body [join [list \
            "X1 d g s 0 $device w=${wu}u l=${lu}u" \
            "Vg g 0 $vgs" \
            "Vs s 0 0" \
            "Vds d s 0.6" \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "dc Vs 0 0.9 0.002" \
            "let id = -i(Vds)"] \n]
    } else {
        set body [join [list \
            "X1 d g s b $device w=${wu}u l=${lu}u" \
            "Vb b 0 $vdd" \
            "Vg g 0 [expr {$vdd - $vgs}]" \
            "Vs s 0 $vdd" \
            "Vds d s -0.6" \
            ".control" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "dc Vs $vdd 0.3 -0.002" \
            "let id = i(Vds)"] \n]
    }
    set f [open [file join $rundir deck.sp] w]
    puts $f [join [list \
        "* test_study: source transconductance of $device" \
        ".lib $kit::mos_lib [kit::get process_section tt]" \
        ".temp [dict get $corner temp]" \
        $body \
        "wrdata source.dat id" \
        ".endc" \
        ".end"] \n]
    close $f
    spice::run $rundir
    lassign [spice::read_columns [file join $rundir source.dat] 2] vs id

    # The pmos sweep runs down; order the points by source headroom
    set ut [headroom::ut [dict get $corner temp]]
    set points {}
    foreach v $vs i $id {
        lappend points [list [expr {abs($v - [lindex $vs 0])}] [expr {abs($i)}]]
    }
    set ratio {}
    for {set k 1} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k-1] x0 i0
        lassign [lindex $points $k] - i1
        lassign [lindex $points $k+1] x2 i2
        if {$i0 <= 0 || $i2 <= 0} {
            error "source_ispec: non-positive current near point $k"
        }
        lappend ratio [list $i1 [expr {-$ut * log($i2 / $i0) / ($x2 - $x0)}]]
    }
    set plateau 0.0
    foreach pair $ratio {
        lassign $pair i g
        if {$i > 1e-11 && $g > $plateau} {
            set plateau $g
        }
    }
    if {$plateau <= 0.0} {
        error "source_ispec: no weak-inversion plateau in $rundir"
    }

    # Walking from strong inversion down, the first point above the goal
    set goal [expr {0.5 * (sqrt(5.0) - 1.0) * $plateau}]
    for {set k 1} {$k < [llength $ratio]} {incr k} {
        lassign [lindex $ratio $k-1] i0 g0
        lassign [lindex $ratio $k] i1 g1
        if {$g0 < $goal && $g1 >= $goal} {
            set frac [expr {($goal - $g0) / ($g1 - $g0)}]
            set i [expr {exp(log($i0) + $frac * (log($i1) - log($i0)))}]
            return [list [expr {$i * $l / 1e-6}] $plateau]
        }
    }
    error "source_ispec: gms U_T / I never rises to $goal in $rundir"
}

set second_tolerance 0.25
foreach device [list [kit::get devices nmos] [kit::get devices pmos]] {
    foreach l {0.5e-6 2e-6} {
        set lu [format %g [expr {$l * 1e6}]]
        test source-ispec-$device-${lu}um "$device at L = $lu um: table I_spec,sq within 25 % of the source-sweep figure" -body {
            lassign [source_ispec $device $l] second plateau
            set table [headroom::ispec $device $l tt]
            puts [format "  %s L = %s um: table %.3e A, source sweep %.3e A (plateau %.3f), table %+.1f %%" \
                $device $lu $table $second $plateau \
                [expr {100 * ($table / $second - 1)}]]
            expr {[reldiff $table $second] < $second_tolerance}
        } -result 1
    }
}

cleanupTests
file delete -force $scratch
