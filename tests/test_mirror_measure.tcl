# ----------------------------------------------------------------------
# test_mirror_measure.tcl: mirror bench figures on synthetic sweeps
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases_dir [file join $here cases]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_mirror_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

lappend auto_path [file join $root benches]
package require mirror_measure 0.1

# Design values from tests/cases/make_mirror_cases.tcl
source [file join $cases_dir mirror_cases.tcl]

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

# Figure and max of every [[spec]] row. Only the subset of TOML that
# the limits file uses is read (tables, arrays of tables, strings,
# numbers, booleans and comments), and any other row line fails.
proc read_limits {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set rows {}
    set row {}
    set inspec 0
    set lineno 0
    foreach line $lines {
        incr lineno
        set t [string trim $line]
        if {$t eq {} || [string index $t 0] eq "#"} {
            continue
        }
        if {[string index $t 0] eq "\["} {
            if {$inspec} {
                lappend rows $row
            }
            set inspec [expr {$t eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inspec} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*(#.*)?$} $t \
                -> key value]} {
            error "$path line $lineno: cannot parse '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> s]} {
            dict set row $key $s
        } elseif {[string is double -strict $value]
                  || $value in {true false}} {
            dict set row $key $value
        } else {
            error "$path line $lineno: cannot parse the value '$value'"
        }
    }
    if {$inspec} {
        lappend rows $row
    }

    set limits {}
    foreach row $rows {
        if {[dict exists $row figure] && [dict exists $row max]} {
            dict set limits [dict get $row figure] [dict get $row max]
        }
    }
    return $limits
}

set limits_path [file join $root signoff tiles.limits.toml]
set limits [read_limits $limits_path]

# Locked limit of a figure
proc limit {figure} {
    global limits limits_path
    if {![dict exists $limits $figure]} {
        error "no max for $figure in $limits_path"
    }
    return [dict get $limits $figure]
}

# post at the design conditions
proc post_case {name} {
    global cases_dir
    return [mirror_measure::post [file join $cases_dir mirror_$name] \
        $mirror_cases::vdd $mirror_cases::temp $mirror_cases::sizing]
}

# Design value of a case
proc design {name key} {
    return [dict get $mirror_cases::cases $name $key]
}

proc sweep_of {name} {
    global cases_dir
    return [mirror_measure::read_sweep [file join $cases_dir mirror_$name.dat]]
}

# ======================================================================
# Locked limits
# ======================================================================

test limits-rows {the four mirror rows have a max in tiles.limits.toml} -body {
    set out {}
    foreach tile {2x2 4x4} {
        foreach fig {compliance_ratio ratio_error_pct} {
            lappend out [string is double -strict [limit mirror_$tile.$fig]]
        }
    }
    set out
} -result {1 1 1 1}

# ======================================================================
# Cases just past each limit
# ======================================================================

foreach tile {2x2 4x4} {
    test compliance-above-$tile "compliance_ratio just above the\
            mirror_$tile limit" -body {
        set lim [limit mirror_$tile.compliance_ratio]
        set m [dict get [post_case compliance_above] compliance_ratio]
        list [expr {$m > $lim}] \
            [expr {abs($m - [design compliance_above compliance_ratio]) < 1e-3}]
    } -result {1 1}

    test compliance-below-$tile "compliance_ratio just below the\
            mirror_$tile limit" -body {
        set lim [limit mirror_$tile.compliance_ratio]
        set m [dict get [post_case compliance_below] compliance_ratio]
        list [expr {$m < $lim}] \
            [expr {abs($m - [design compliance_below compliance_ratio]) < 1e-3}]
    } -result {1 1}

    test ratio-above-$tile "ratio_error_pct just above the mirror_$tile\
            limit" -body {
        set lim [limit mirror_$tile.ratio_error_pct]
        set m [dict get [post_case ratio_above] ratio_error_pct]
        list [expr {$m > $lim}] \
            [expr {abs($m - [design ratio_above ratio_error_pct]) < 1e-6}]
    } -result {1 1}

    test ratio-below-$tile "ratio_error_pct just below the mirror_$tile\
            limit" -body {
        set lim [limit mirror_$tile.ratio_error_pct]
        set m [dict get [post_case ratio_below] ratio_error_pct]
        list [expr {$m < $lim}] \
            [expr {abs($m - [design ratio_below ratio_error_pct]) < 1e-6}]
    } -result {1 1}
}

test ratio-high-low {an output 1.2 % high and 1.2 % low both give 1.2} -body {
    list [format %.4f [dict get [post_case ratio_high] ratio_error_pct]] \
        [format %.4f [dict get [post_case ratio_low] ratio_error_pct]]
} -result {1.2000 1.2000}

test ratio-high-low-direct {ratio_error_pct of +1.2 % and -1.2 %} -body {
    list [format %.6f [mirror_measure::ratio_error_pct 10.12e-6 2.5e-6 4]] \
        [format %.6f [mirror_measure::ratio_error_pct 9.88e-6 2.5e-6 4]]
} -result {1.200000 1.200000}

# ======================================================================
# First of two crossings
# ======================================================================

# Crossings of the two cases
#   double_knee_first  knee at 0.305 V, dip at 0.435 V
#   double_bump_first  bump at 0.305 V, knee at 0.435 V
foreach name {double_knee_first double_bump_first} {
    test first-crossing-$name "the first of two crossings counts ($name)" \
        -body {
            set s [sweep_of $name]
            set v [mirror_measure::compliance [dict get $s vout] \
                [dict get $s iout]]
            list [expr {abs($v - [design $name first]) < 1e-4}] \
                [expr {abs($v - [design $name second]) > 0.1}]
        } -result {1 1}
}

# ======================================================================
# Hand calculation
# ======================================================================

# An output of I0 (1 - exp(-V / U_T)) reaches (1 - exp(-4)) I0 at exactly
# 4 U_T, which is 0.103460 V at 27 C.
test hand-weak {compliance of a weak-inversion curve is 4 U_T within 1 %} -body {
    set s [sweep_of hand_weak]
    set v [mirror_measure::compliance [dict get $s vout] [dict get $s iout]]
    set hand [expr {4.0 * 1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [format %.6f $hand] [expr {[reldiff $v $hand] < 0.01}] \
        [expr {abs($hand - [design hand_weak vcomp]) < 1e-12}]
} -result {0.103460 1 1}

# ======================================================================
# Reading errors
# ======================================================================

test read-good {a good sweep reads as three equal lists} -body {
    set s [mirror_measure::read_sweep \
        [file join $cases_dir mirror_ratio_high mirror.dat]]
    list [lsort [dict keys $s]] [llength [dict get $s vout]] \
        [llength [dict get $s iout]] [llength [dict get $s iin]] \
        [lindex [dict get $s vout] 0] [lindex [dict get $s vout] end]
} -result {{iin iout vout} 121 121 121 0.0 1.2}

test read-missing {a missing file fails} -body {
    errmsg {mirror_measure::read_sweep [file join $cases_dir no_such.dat]}
} -result "mirror_measure: no sweep file [file join $cases_dir no_such.dat]"

test read-empty {an empty file fails} -body {
    set path [makeFile {} empty.dat]
    close [open $path w]
    list [file size $path] [errmsg {mirror_measure::read_sweep $path}]
} -result [list 0 "mirror_measure: [file join $scratch empty.dat] is empty"]

test read-header-only {a file with no rows fails} -body {
    errmsg {sweep_of header_only}
} -result "mirror_measure: [file join $cases_dir mirror_header_only.dat] has a header but no rows"

test read-garbled-field {a non-numeric field fails} -body {
    errmsg {sweep_of garbled_field}
} -result "mirror_measure: [file join $cases_dir mirror_garbled_field.dat] line [design garbled_field line]: iout field '1.0e-05x' is not a number"

test read-short-row {a short row fails} -body {
    errmsg {sweep_of short_row}
} -match glob -result "mirror_measure: [file join $cases_dir mirror_short_row.dat] line [design short_row line]: expected 3 fields (vout iout iin), got 2: *"

test read-few-rows {fewer than 10 rows fail} -body {
    errmsg {sweep_of few_rows}
} -result "mirror_measure: [file join $cases_dir mirror_few_rows.dat] has 9 rows, fewer than 10"

test read-not-increasing {a sweep voltage that does not increase fails} -body {
    errmsg {sweep_of not_increasing}
} -result "mirror_measure: [file join $cases_dir mirror_not_increasing.dat] line [design not_increasing line]: the sweep voltage does not increase strictly (0.49 V then 0.49 V)"

test read-no-header {a file whose first line is a row fails} -body {
    errmsg {sweep_of no_header}
} -match glob -result "mirror_measure: [file join $cases_dir mirror_no_header.dat] line 2: the header line of vector names is missing *"

test read-nan {NaN is not a number} -body {
    set path [makeFile " v-sweep iout iin\n 0.0 NaN 1e-6" nan.dat]
    errmsg {mirror_measure::read_sweep $path}
} -result "mirror_measure: [file join $scratch nan.dat] line 2: iout field 'NaN' is not a number"

# ======================================================================
# Measurement errors
# ======================================================================

test never-reaches {an output current of the wrong sign never reaches the target} -body {
    set s [sweep_of never_reaches]
    errmsg {mirror_measure::compliance [dict get $s vout] [dict get $s iout]}
} -match glob -result {mirror_measure: the output current never reaches a saturated value: * (not positive)}

test never-reaches-dead {a dead mirror never reaches the target} -body {
    set s [sweep_of dead]
    errmsg {mirror_measure::compliance [dict get $s vout] [dict get $s iout]}
} -result {mirror_measure: the output current never reaches a saturated value: the line fitted to the upper half is 0.0 A at 0.6 V (not positive)}

test compliance-at-start {a sweep already saturated at its first point fails} -body {
    errmsg {mirror_measure::compliance {0 0.1 0.2 0.3} {1 1 1 1}}
} -result {mirror_measure: iout is already within eps of the fitted line at the first sweep point (0.0 V): no crossing to measure}

test compliance-eps {eps outside (0, 1) fails} -body {
    list [errmsg {mirror_measure::compliance {0 1 2 3} {0 1 1 1} 0}] \
        [errmsg {mirror_measure::compliance {0 1 2 3} {0 1 1 1} 1}] \
        [errmsg {mirror_measure::compliance {0 1 2 3} {0 1 1 1} x}]
} -result [list \
    {mirror_measure: eps must be a number in (0, 1), got '0'} \
    {mirror_measure: eps must be a number in (0, 1), got '1'} \
    {mirror_measure: eps must be a number in (0, 1), got 'x'}]

test compliance-eps-given {an explicit eps moves the crossing} -body {
    # Rise to 1 at 1 V, then flat, so the crossing is at 1 - eps
    set v {0 0.25 0.5 0.75 1 1.25 1.5 1.75 2}
    set i {0 0.25 0.5 0.75 1 1 1 1 1}
    list [mirror_measure::compliance $v $i 0.1] \
        [mirror_measure::compliance $v $i 0.5]
} -result {0.9 0.5}

test post-sweep-end {a sweep that does not end at VDD fails} -body {
    errmsg {mirror_measure::post [file join $cases_dir mirror_ratio_high] \
        1.32 27 $mirror_cases::sizing}
} -result {mirror_measure: the sweep ends at 1.2 V, not at VDD = 1.32 V}

test post-sizing-keys {a sizing without the cascode IC fails} -body {
    errmsg {mirror_measure::post [file join $cases_dir mirror_ratio_high] \
        1.2 27 {ratio 4 src {ic 1}}}
} -result {mirror_measure: the sizing has no 'cas ic': ratio 4 src {ic 1}}

test post-missing-dir {a run folder without mirror.dat fails} -body {
    errmsg {mirror_measure::post $cases_dir 1.2 27 $mirror_cases::sizing}
} -result "mirror_measure: no sweep file [file join $cases_dir mirror.dat]"

# ======================================================================
# Fit, interpolation and ratios
# ======================================================================

test fit-upper-line {fit_upper fits the upper half only} -body {
    # Upper half on I = 2 + 0.5 V
    set v {0 1 2 3 4 5 6 7}
    set i {9 -3 7 1 4 4.5 5 5.5}
    lmap x [mirror_measure::fit_upper $v $i] {format %.12f $x}
} -result {2.000000000000 0.500000000000}

test fit-upper-odd {fit_upper with an odd count starts at index n/2} -body {
    set v {0 1 2 3 4}
    set i {100 100 1 2 3}
    lmap x [mirror_measure::fit_upper $v $i] {format %.12f $x}
} -result {-1.000000000000 1.000000000000}

test interp-values {interp is linear between sweep points} -body {
    set v {0 1 2}
    set y {0 10 30}
    list [mirror_measure::interp $v $y 0.5] [mirror_measure::interp $v $y 1.5] \
        [mirror_measure::interp $v $y 0] [mirror_measure::interp $v $y 2]
} -result {5.0 20.0 0.0 30.0}

test interp-outside {interp outside the sweep fails} -body {
    list [errmsg {mirror_measure::interp {0 1 2} {0 1 2} 2.5}] \
        [errmsg {mirror_measure::interp {0 1 2} {0 1 2} -0.1}]
} -result [list \
    {mirror_measure: 2.5 V lies outside the sweep 0.0 .. 2.0 V} \
    {mirror_measure: -0.1 V lies outside the sweep 0.0 .. 2.0 V}]

test interp-lengths {interp with unequal lists fails} -body {
    errmsg {mirror_measure::interp {0 1 2} {0 1} 1}
} -result {mirror_measure: vout has 3 values but y has 2}

test ratio-error-args {ratio_error_pct needs iin and ratio above zero} -body {
    list [errmsg {mirror_measure::ratio_error_pct 1e-6 0 1}] \
        [errmsg {mirror_measure::ratio_error_pct 1e-6 -1e-6 1}] \
        [errmsg {mirror_measure::ratio_error_pct 1e-6 1e-6 0}] \
        [errmsg {mirror_measure::ratio_error_pct abc 1e-6 1}]
} -result [list \
    {mirror_measure: iin must be a number above zero, got '0'} \
    {mirror_measure: iin must be a number above zero, got '-1e-6'} \
    {mirror_measure: ratio must be a number above zero, got '0'} \
    {mirror_measure: iout must be a finite number, got 'abc'}]

test compliance-ratio-value {compliance_ratio = vcomp / (ut (vd_src + vd_cas))} -body {
    format %.6f [mirror_measure::compliance_ratio 0.5 0.025 8 12]
} -result 1.000000

test compliance-ratio-args {compliance_ratio needs positive numbers} -body {
    list [errmsg {mirror_measure::compliance_ratio 0 0.025 8 12}] \
        [errmsg {mirror_measure::compliance_ratio 0.5 abc 8 12}]
} -result [list \
    {mirror_measure: vcomp must be a number above zero, got '0'} \
    {mirror_measure: ut must be a number above zero, got 'abc'}]

# ======================================================================
# Output resistance and signed ratio
# ======================================================================

# A saturated line I0 (1 + V / VA) gives early_v = VA + v0 at v0
proc line_sweep {va {step 0.002} {vdd 1.2}} {
    set vout {}
    set iout {}
    set n [expr {round($vdd / $step)}]
    for {set k 0} {$k <= $n} {incr k} {
        set v [expr {$k * $step}]
        lappend vout $v
        lappend iout [expr {7.7e-6 * (1.0 + $v / $va)}]
    }
    return [list $vout $iout]
}

set early_min 20.0

test early-just-above {a line with early_v of 20.1 V at 0.3 V reads 20.1 V, above the limit} -body {
    lassign [line_sweep [expr {20.1 - 0.3}]] vout iout
    set e [mirror_measure::early_v $vout $iout 0.3]
    list [format %.3f $e] [expr {$e >= $early_min}]
} -result {20.100 1}

test early-just-below {a line with early_v of 19.9 V at 0.3 V reads 19.9 V, below the limit} -body {
    lassign [line_sweep [expr {19.9 - 0.3}]] vout iout
    set e [mirror_measure::early_v $vout $iout 0.3]
    list [format %.3f $e] [expr {$e >= $early_min}]
} -result {19.900 0}

# The slope changes at 0.3 V: 1 below and 3 above, and two sweep points
# lie 1 mV apart at the knee. The point nearest to v0 is the centre of
# the difference, so the reading changes where v0 passes the midpoint
# of the pair, with the close point below the knee and then above it.
test conductance-nearest-low {close pair below the knee: each side of the midpoint} -body {
    set vout {0.1 0.2 0.299 0.3 0.4 0.5}
    set iout {}
    foreach v $vout {
        lappend iout [expr {$v <= 0.3 ? $v : 0.3 + 3.0 * ($v - 0.3)}]
    }
    list [format %.4f [mirror_measure::conductance $vout $iout 0.2985]] \
        [format %.4f [mirror_measure::conductance $vout $iout 0.2996]]
} -result {1.0000 2.9802}

test conductance-nearest-high {close pair above the knee: each side of the midpoint} -body {
    set vout {0.1 0.2 0.3 0.301 0.4 0.5}
    set iout {}
    foreach v $vout {
        lappend iout [expr {$v <= 0.3 ? $v : 0.3 + 3.0 * ($v - 0.3)}]
    }
    list [format %.4f [mirror_measure::conductance $vout $iout 0.3004]] \
        [format %.4f [mirror_measure::conductance $vout $iout 0.3008]]
} -result {1.0198 3.0000}

test conductance-ends {the first and last points use one-sided slopes} -body {
    set vout {0 0.1 0.2}
    set iout {0 1 3}
    list [mirror_measure::conductance $vout $iout 0] \
        [mirror_measure::conductance $vout $iout 0.2]
} -result {10.0 20.0}

test conductance-outside {a point outside the sweep fails} -body {
    errmsg {mirror_measure::conductance {0 0.1 0.2} {0 1 2} 0.3}
} -match glob -result {*lies outside the sweep*}

test conductance-garbled {a garbled current fails} -body {
    errmsg {mirror_measure::conductance {0 0.1 0.2} {0 x 2} 0.1}
} -match glob -result {*not a finite number*}

test conductance-unequal {unequal lists fail} -body {
    errmsg {mirror_measure::conductance {0 0.1 0.2} {0 1} 0.1}
} -match glob -result {*vout has 3 values but y has 2*}

test early-falling {a falling output current fails} -body {
    errmsg {mirror_measure::early_v {0 0.1 0.2} {3 2 1} 0.1}
} -match glob -result {*conductance at 0.1 V is * not positive*}

test early-negative-current {a negative output current fails} -body {
    errmsg {mirror_measure::early_v {0 0.1 0.2} {-3 -2 -1} 0.1}
} -match glob -result {*output current at 0.1 V is * not positive*}

test ratio-signed-both {ratio_signed_pct keeps the sign} -body {
    list [format %.3f [mirror_measure::ratio_signed_pct 1.012e-6 1e-6 1]] \
        [format %.3f [mirror_measure::ratio_signed_pct 0.988e-6 1e-6 1]]
} -result {1.200 -1.200}

test ratio-signed-args {ratio_signed_pct needs iin and ratio above zero} -body {
    list [errmsg {mirror_measure::ratio_signed_pct 1e-6 0 1}] \
        [errmsg {mirror_measure::ratio_signed_pct 1e-6 1e-6 -1}]
} -result [list \
    {mirror_measure: iin must be a number above zero, got '0'} \
    {mirror_measure: ratio must be a number above zero, got '-1'}]

# ======================================================================
# Post-processing script
# ======================================================================

# Status, stdout and stderr of one run. Only the SIGNOFF_* variables of
# envs are set for the run, and the caller's are restored after it.
proc run_post {cwd envs args} {
    global root env scratch

    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $envs

    set errfile [file join $scratch post_stderr.txt]
    set here [pwd]
    cd $cwd
    set rc [catch {
        exec [info nameofexecutable] [file join $root benches mirror_post.tcl] \
            {*}$args 2> $errfile
    } out opts]
    cd $here

    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved

    set f [open $errfile]
    set err [string trim [read $f]]
    close $f

    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "mirror_post.tcl did not run: $out"
        }
        set status [lindex $code 2]
        set out {}
    }
    return [list $status $out $err]
}

# Stand-in root with the sizing of the cases
set fake_root [file join $scratch fake_root]
file mkdir [file join $fake_root lib tiles]
set f [open [file join $fake_root lib tiles sizes.tcl] w]
puts $f [list namespace eval tiles [list proc mirror_sizing {cell} \
    [list return $mirror_cases::sizing]]]
puts $f [list namespace eval tiles [list proc mirror_corner {sizing corner} {
    if {$corner ne "tt"} {
        error "no corner '$corner'"
    }
    return $sizing
}]]
close $f

set good_env [list SIGNOFF_DIR [file join $cases_dir mirror_compliance_above] \
    SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_CORNER tt]

test post-script-output {the script prints exactly the four lines} -body {
    set early [dict get [post_case compliance_above] early_v]
    run_post $fake_root $good_env cascode_mirror_2x2
} -result [list 0 "compliance_ratio = [format %.4f [design compliance_above compliance_ratio]]\nearly_v = [format %.4f [dict get [post_case compliance_above] early_v]]\nratio_error_pct = 0.0000\nratio_signed_pct = 0.0000" {}]

foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    test post-script-no-$name "the script fails without $name" -body {
        set e $good_env
        dict unset e $name
        run_post $fake_root $e cascode_mirror_4x4
    } -result [list 1 {} "mirror_post: environment variable $name is not set"]
}

test post-script-unknown-corner {the script fails at a corner without an operating point} -body {
    set e $good_env
    dict set e SIGNOFF_CORNER nokit_corner
    run_post $fake_root $e cascode_mirror_2x2
} -result [list 1 {} "mirror_post: no operating point of cascode_mirror_2x2 at corner nokit_corner: no corner 'nokit_corner'"]

test post-script-garbled {the script fails on a garbled mirror.dat} -body {
    set dir [file join $scratch garbled_run]
    file mkdir $dir
    file copy -force [file join $cases_dir mirror_garbled_field.dat] \
        [file join $dir mirror.dat]
    set e $good_env
    dict set e SIGNOFF_DIR $dir
    run_post $fake_root $e cascode_mirror_2x2
} -match glob -result [list 1 {} "mirror_post: mirror_measure: * iout field '1.0e-05x' is not a number"]

test post-script-missing-dat {the script fails without mirror.dat} -body {
    set e $good_env
    dict set e SIGNOFF_DIR $scratch
    run_post $fake_root $e cascode_mirror_2x2
} -result [list 1 {} "mirror_post: mirror_measure: no sweep file [file join $scratch mirror.dat]"]

test post-script-bad-vdd {the script fails on a non-numeric SIGNOFF_VDD} -body {
    set e $good_env
    dict set e SIGNOFF_VDD 1.2V
    run_post $fake_root $e cascode_mirror_2x2
} -result [list 1 {} "mirror_post: mirror_measure: VDD must be a number above zero, got '1.2V'"]

test post-script-no-sizes {the script fails without lib/tiles/sizes.tcl} -body {
    set dir [file join $scratch empty_root]
    file mkdir $dir
    run_post $dir $good_env cascode_mirror_2x2
} -match glob -result [list 1 {} "mirror_post: no tile sizing file lib/tiles/sizes.tcl under *"]

test post-script-real-sizes {the script runs with the project's own lib/tiles/sizes.tcl} -body {
    # The cases were built for another sizing, so only the form of the
    # four lines is checked.
    lassign [run_post $root $good_env cascode_mirror_4x4] status out err
    list $status [regexp {^compliance_ratio = \d+\.\d{4}\nearly_v = -?\d+\.\d{4}\nratio_error_pct = \d+\.\d{4}\nratio_signed_pct = -?\d+\.\d{4}$} $out] $err
} -result {0 1 {}}

test post-script-args {the script fails without a known cell} -body {
    list [lrange [run_post $fake_root $good_env] 0 1] \
        [lrange [run_post $fake_root $good_env nokit_mirror] 0 1]
} -result {{1 {}} {1 {}}}

# Scratch files not made by makeFile
foreach name {post_stderr.txt fake_root empty_root garbled_run} {
    file delete -force [file join $scratch $name]
}
cleanupTests
file delete -force $scratch
