# ----------------------------------------------------------------------
# test_headroom.tcl: headroom rule, I_spec,sq table and its generator
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_headroom_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

set root [file dirname $here]
lappend auto_path [file join $root lib headroom]
package require headroom 0.1
source [file join $root lib headroom spice.tcl]

# ======================================================================
# Helpers
# ======================================================================

proc reldiff {x ref} {
    return [expr {abs($x - $ref) / abs($ref)}]
}

# within, or a message with both values
proc within {d tol} {
    if {$d < $tol} {
        return within
    }
    return [format "relative difference %.4f, not below the tolerance %.2f" \
        $d $tol]
}

proc errmsg {script} {
    if {[catch {uplevel 1 $script} msg]} {
        return $msg
    }
    return "no error: $msg"
}

set alpha4 [expr {exp(-4.0)}]

# ======================================================================
# Rule values
# ======================================================================

test epsilon-4ut {epsilon at 4 U_T prints as 1.832 %} -body {
    format "%.3f %%" [expr {100.0 * [headroom::epsilon]}]
} -result {1.832 %}

test epsilon-explicit {epsilon of an explicit vwi is exp(-vwi)} -body {
    expr {[reldiff [headroom::epsilon 3] [expr {exp(-3.0)}]] < 1e-15}
} -result 1

test qs-ic1 {q_s at IC = 1 is (sqrt 5 - 1) / 2} -body {
    expr {[reldiff [headroom::qs 1] [expr {(sqrt(5.0) - 1.0) / 2.0}]] < 1e-14}
} -result 1

test qs-weak {q_s tends to IC deep in weak inversion} -body {
    expr {[reldiff [headroom::qs 1e-12] 1e-12] < 1e-9}
} -result 1

test cg-gain-weak {A at IC = 1e-6, alpha = exp(-4) prints as 54.60} -body {
    format %.2f [headroom::cg_gain 1e-6 $alpha4]
} -result 54.60

test r-from-alpha-weak {r tends to alpha in weak inversion} -body {
    expr {[reldiff [headroom::r_from_alpha 1e-9 $alpha4] $alpha4] < 1e-6}
} -result 1

# Exact v_dssat(IC, alpha = exp(-4)) and v_dssat_r(IC, r = exp(-4)) are
# taken from bc -l at scale 30, using the formulas of "Definition of the
# Saturation Voltage Using the EKV Model", sections 2 and 3, rather than
# the package under test.
set exact_alpha {0.01 4.009767514819999 1 4.736704283873438 100 19.45100590817594}
set exact_r     {0.01 4.019441181587776 1 5.213428602781976 100 22.67652965046731}

foreach {ic v} $exact_alpha {
    test vdssat-exact-$ic "v_dssat(IC = $ic, alpha = exp(-4)) against bc" \
        -body {
            expr {[reldiff [headroom::vdssat $ic $alpha4] $v] < 1e-12}
        } -result 1
}
foreach {ic v} $exact_r {
    test vdssat-r-exact-$ic "v_dssat_r(IC = $ic, r = exp(-4)) against bc" \
        -body {
            expr {[reldiff [headroom::vdssat_r $ic $alpha4] $v] < 1e-12}
        } -result 1
}

# The approximation sqrt(4 IC + 1) + 3 exceeds the r = exp(-4) form by
# 2 q_s e^-4, a relative error below e^-4 / (1 - e^-4) = 1.87 % at every
# IC. The tolerance is the next round figure above that.
set approx_tol 0.02

# The approximation lies more than 2 % above the alpha = exp(-4) form at
# IC 1 and IC 100, so those two tests fail. They are kept as listed
# misses (tests/misses).
foreach {ic v} $exact_alpha {
    test vdssat-approx-alpha-$ic \
        "sqrt(4 IC + 1) + 3 within 2 % of v_dssat(IC = $ic, alpha = exp(-4))" \
        -body {
            within [reldiff [headroom::vdssat_approx $ic] $v] $approx_tol
        } -result within
}

# Against the r = exp(-4) form of section 3
foreach {ic v} $exact_r {
    test vdssat-approx-r-$ic \
        "sqrt(4 IC + 1) + 3 within 2 % of v_dssat_r(IC = $ic, r = exp(-4))" \
        -body {
            within [reldiff [headroom::vdssat_approx $ic] $v] $approx_tol
        } -result within
}

# vdssat against vdssat_r
foreach ic {1e-4 0.01 0.3 1 7 100 1e4} {
    foreach alpha [list 1e-3 $alpha4 0.1 0.5] {
        test vdssat-agree-$ic-$alpha \
            "vdssat and vdssat_r agree at IC = $ic, alpha = $alpha" -body {
                set r [headroom::r_from_alpha $ic $alpha]
                set a [headroom::vdssat $ic $alpha]
                set b [headroom::vdssat_r $ic $r]
                expr {[reldiff $a $b] < 1e-14 && $r > 0.0 && $r < 1.0}
            } -result 1
    }
}

test vdssat-cg-gain {v_dssat = 2 q_s (1 - 1/A) + ln A (section 3)} -body {
    set ic 3.0
    set a [headroom::cg_gain $ic $alpha4]
    set v [expr {2.0 * [headroom::qs $ic] * (1.0 - 1.0 / $a) + log($a)}]
    expr {[reldiff $v [headroom::vdssat $ic $alpha4]] < 1e-13}
} -result 1

# U_T, exact values from bc -l at scale 60
test ut-27 {U_T at 27 C is 25.9 mV} -body {
    set u [headroom::ut 27]
    list [format "%.1f mV" [expr {1000.0 * $u}]] \
        [expr {[reldiff $u 0.02586492578632875] < 1e-13}]
} -result {{25.9 mV} 1}

test ut-125 {U_T at 125 C is 34.3 mV} -body {
    set u [headroom::ut 125]
    list [format "%.1f mV" [expr {1000.0 * $u}]] \
        [expr {[reldiff $u 0.03430991238323102] < 1e-13}]
} -result {{34.3 mV} 1}

# ======================================================================
# Sizing from the table
# ======================================================================

test size-wl {size returns W/L = I_D / (IC I_spec,sq) and W = (W/L) L} -body {
    set s [headroom::size sg13_lv_nmos 10e-6 2.5 1e-6]
    set isq [headroom::ispec sg13_lv_nmos 1e-6]
    set wl [expr {10e-6 / (2.5 * $isq)}]
    list [lsort [dict keys $s]] \
        [dict get $s device] \
        [expr {[reldiff [dict get $s wl] $wl] < 1e-14}] \
        [expr {[reldiff [dict get $s w] [expr {$wl * 1e-6}]] < 1e-14}] \
        [expr {[dict get $s ispec] == $isq}] \
        [expr {[dict get $s n] == [headroom::slope sg13_lv_nmos 1e-6]}] \
        [expr {[reldiff [dict get $s vdssat] [expr {sqrt(11.0) + 3.0}]] < 1e-14}] \
        [expr {[dict get $s id] == 10e-6 && [dict get $s ic] == 2.5
               && [dict get $s l] == 1e-6}]
} -result {{device ic id ispec l n vdssat w wl} sg13_lv_nmos 1 1 1 1 1 1}

test size-pmos {size of a PMOS uses the PMOS row} -body {
    set s [headroom::size sg13_lv_pmos 1e-6 0.1 2e-6]
    expr {[dict get $s ispec] == [headroom::ispec sg13_lv_pmos 2e-6]
          && [dict get $s ispec] != [headroom::ispec sg13_lv_nmos 2e-6]}
} -result 1

test ispec-length-spelling {lengths match numerically} -body {
    list [expr {[headroom::ispec sg13_lv_nmos 2e-6]
                == [headroom::ispec sg13_lv_nmos 0.000002]}] \
        [expr {[headroom::ispec sg13_lv_nmos 2.0e-6]
                == [headroom::ispec sg13_lv_nmos 2e-6 tt]}]
} -result {1 1}

test ispec-table-rows {the table has both devices at 0.5, 1, 2 and 5 um at the five tile corners} -body {
    set out {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach l {0.5e-6 1e-6 2e-6 5e-6} {
            foreach corner {tt slow_hot slow_cold fast_cold fast_hot_low} {
                set i [headroom::ispec $device $l $corner]
                set n [headroom::slope $device $l $corner]
                lappend out [expr {$i > 1e-8 && $i < 1e-5 && $n > 1.0 && $n < 2.0}]
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {40 1}

test ispec-table-corners {each corner has a row of its own} -body {
    expr {[headroom::ispec sg13_lv_pmos 2e-6 slow_hot]
          != [headroom::ispec sg13_lv_pmos 2e-6 tt]}
} -result 1

test ispec-table-header {the generated table says so in its first lines} -body {
    set f [open [file join $root lib headroom ispec_table.tcl]]
    set head [read $f 400]
    close $f
    list [string match "*GENERATED by lib/headroom/ispec_sweep.tcl*" $head] \
        [string match "*do not edit by hand*" $head]
} -result {1 1}

# ======================================================================
# Errors
# ======================================================================

test err-ic-zero {IC of zero} -body {
    errmsg {headroom::qs 0}
} -result {headroom: IC must be a number above zero, got '0'}

test err-ic-negative {IC below zero} -body {
    list [errmsg {headroom::vdssat_approx -1}] \
        [errmsg {headroom::vdssat -0.5 0.1}] \
        [errmsg {headroom::size sg13_lv_nmos 1e-6 -2 1e-6}]
} -result [list \
    {headroom: IC must be a number above zero, got '-1'} \
    {headroom: IC must be a number above zero, got '-0.5'} \
    {headroom: IC must be a number above zero, got '-2'}]

foreach alpha {0 1 1.5} {
    test err-alpha-$alpha "alpha of $alpha" -body {
        list [errmsg [list headroom::r_from_alpha 1 $alpha]] \
            [errmsg [list headroom::vdssat 1 $alpha]] \
            [errmsg [list headroom::cg_gain 1 $alpha]]
    } -result [lrepeat 3 "headroom: alpha must be a number in (0, 1),\
        got '$alpha'"]
}

foreach r {0 1 -0.2 2} {
    test err-r-$r "r of $r" -body {
        errmsg [list headroom::vdssat_r 1 $r]
    } -result "headroom: r must be a number in (0, 1), got '$r'"
}

test err-id {I_D at or below zero} -body {
    list [errmsg {headroom::size sg13_lv_nmos 0 1 1e-6}] \
        [errmsg {headroom::size sg13_lv_nmos -1e-6 1 1e-6}]
} -result [list \
    {headroom: I_D must be a number above zero, got '0'} \
    {headroom: I_D must be a number above zero, got '-1e-6'}]

test err-l {L at or below zero} -body {
    list [errmsg {headroom::ispec sg13_lv_nmos 0}] \
        [errmsg {headroom::slope sg13_lv_nmos -1e-6}] \
        [errmsg {headroom::size sg13_lv_nmos 1e-6 1 0}]
} -result [list \
    {headroom: L must be a number above zero, got '0'} \
    {headroom: L must be a number above zero, got '-1e-6'} \
    {headroom: L must be a number above zero, got '0'}]

test err-temp {temperature at or below absolute zero} -body {
    list [errmsg {headroom::ut -273.15}] [errmsg {headroom::ut -300}]
} -result [list \
    {headroom: temperature must be above -273.15 C, got '-273.15'} \
    {headroom: temperature must be above -273.15 C, got '-300'}]

test err-vwi {vwi at or below zero} -body {
    errmsg {headroom::epsilon 0}
} -result {headroom: vwi must be a number above zero, got '0'}

# Non-numeric arguments, each position
set nonnumeric {
    {headroom::epsilon abc}                         vwi
    {headroom::qs abc}                              IC
    {headroom::r_from_alpha abc 0.1}                IC
    {headroom::r_from_alpha 1 abc}                  alpha
    {headroom::vdssat abc 0.1}                      IC
    {headroom::vdssat 1 abc}                        alpha
    {headroom::vdssat_r abc 0.1}                    IC
    {headroom::vdssat_r 1 abc}                      r
    {headroom::cg_gain abc 0.1}                     IC
    {headroom::cg_gain 1 abc}                       alpha
    {headroom::vdssat_approx abc}                   IC
    {headroom::ut abc}                              temperature
    {headroom::ispec sg13_lv_nmos abc}              L
    {headroom::slope sg13_lv_nmos abc}              L
    {headroom::size sg13_lv_nmos abc 1 1e-6}        I_D
    {headroom::size sg13_lv_nmos 1e-6 abc 1e-6}     IC
    {headroom::size sg13_lv_nmos 1e-6 1 abc}        L
}
set k 0
foreach {cmd what} $nonnumeric {
    incr k
    test err-nonnumeric-$k "non-numeric argument: $cmd" -body {
        errmsg $cmd
    } -match glob -result "headroom: $what must be a *number*, got 'abc'"
}

test err-nan {NaN and Inf are not numbers} -body {
    list [errmsg {headroom::qs NaN}] [errmsg {headroom::qs Inf}]
} -result [list \
    {headroom: IC must be a number above zero, got 'NaN'} \
    {headroom: IC must be a number above zero, got 'Inf'}]

# Only plain decimal literals are numbers; leading zeros read as decimal
test parse-decimal {plain decimals parse to their value} -body {
    lmap value {12 -3.5 1e-6 .5 5. 1E+5 010 +2 0} { headroom::parse $value }
} -result {12.0 -3.5 1e-6 0.5 5.0 100000.0 10.0 2.0 0.0}

test parse-decimal-procs {plain decimals pass number, positive and open_unit} -body {
    list [headroom::number x -3.5] [headroom::positive x 5.] \
        [headroom::open_unit x .5] [headroom::positive x 1e-6] \
        [expr {[reldiff [headroom::qs .5] [expr {(sqrt(3.0) - 1.0) / 2.0}]] < 1e-14}]
} -result {-3.5 5.0 0.5 1e-6 1}

# Forms that are not plain decimals; string is double takes all but
# 1_000, 1e, . and 0X1p4
set refused [list 0x10 0b101 0o17 1_000 " 1" "1 " "1\n" Inf NaN -inf \
    1e400 1e . 0X1p4]
set k 0
foreach value $refused {
    incr k
    test err-form-$k "[list $value] is refused by parse, number, positive and open_unit" -body {
        list [headroom::parse $value] \
            [errmsg [list headroom::ut $value]] \
            [errmsg [list headroom::qs $value]] \
            [errmsg [list headroom::r_from_alpha 1 $value]]
    } -result [list {} \
        "headroom: temperature must be a finite number, got '$value'" \
        "headroom: IC must be a number above zero, got '$value'" \
        "headroom: alpha must be a number in (0, 1), got '$value'"]
}

test err-ispec-device {unknown device in ispec} -body {
    errmsg {headroom::ispec nokit_nmos 1e-6}
} -result {headroom: no I_spec entry for device 'nokit_nmos' (L = 1e-6 m, corner tt); the table has: sg13_lv_nmos, sg13_lv_pmos}

test err-ispec-length {unknown length in ispec} -body {
    errmsg {headroom::ispec sg13_lv_nmos 3e-6}
} -result {headroom: no I_spec entry for device 'sg13_lv_nmos' at L = 3e-6 m (corner tt); the table has L = 5e-07, 1e-06, 2e-06, 5e-06 m}

test err-ispec-corner {unknown corner in ispec and slope} -body {
    list [errmsg {headroom::ispec sg13_lv_pmos 1e-6 ss}] \
        [errmsg {headroom::slope sg13_lv_pmos 1e-6 ss}]
} -result [lrepeat 2 {headroom: no I_spec entry for device 'sg13_lv_pmos' at L = 1e-6 m in corner 'ss'; the table has corners tt, slow_hot, slow_cold, fast_cold, fast_hot_low}]

test err-size-device {unknown device in size} -body {
    errmsg {headroom::size nokit_nmos 1e-6 1 1e-6}
} -match glob -result {headroom: no I_spec entry for device 'nokit_nmos' *}

# ======================================================================
# Results that overflow
# ======================================================================

# 4 IC + 1 overflows past IC = 4.49e307
test ovf-qs {q_s at IC = 1e308 fails; just below the limit it is finite} -body {
    list [errmsg {headroom::qs 1e308}] [errmsg {headroom::qs 4.5e307}] \
        [expr {[reldiff [headroom::qs 4.4e307] [expr {sqrt(4.4e307)}]] < 1e-9}]
} -result [list \
    {headroom: 4 IC + 1 at IC = 1e+308 is not a finite number (Inf)} \
    {headroom: 4 IC + 1 at IC = 4.5e+307 is not a finite number (Inf)} 1]

test ovf-huge-ic {v_dssat, r and A at IC = 1e308 fail} -body {
    list [errmsg {headroom::vdssat 1e308 0.5}] \
        [errmsg {headroom::vdssat_r 1e308 0.5}] \
        [errmsg {headroom::r_from_alpha 1e308 0.5}] \
        [errmsg {headroom::cg_gain 1e308 0.5}]
} -result [lrepeat 4 {headroom: 4 IC + 1 at IC = 1e+308 is not a finite number (Inf)}]

test ovf-vdssat-approx {sqrt(4 IC + 1) + 3 at IC = 1e308 fails; at 4.4e307 it is finite} -body {
    list [errmsg {headroom::vdssat_approx 1e308}] \
        [expr {[reldiff [headroom::vdssat_approx 4.4e307] [expr {sqrt(4 * 4.4e307)}]] < 1e-9}]
} -result [list {headroom: 4 IC + 1 at IC = 1e308 is not a finite number (Inf)} 1]

# r of 1.6e-309 makes 1/r overflow; at alpha = 1e-300 it is 6.18e299
test ovf-cg-gain {A = 1/r past the largest double fails} -body {
    list [errmsg {headroom::cg_gain 1 1e-309}] \
        [expr {[reldiff [headroom::cg_gain 1 1e-300] 6.180339887498949e299] < 1e-9}]
} -result [list {headroom: the common-gate gain 1/r at IC = 1, alpha = 1e-309 is not a finite number (Inf)} 1]

test ovf-r-rounds {r that rounds to 0 or 1 fails} -body {
    list [errmsg {headroom::r_from_alpha 1e-300 1e-30}] \
        [errmsg {headroom::cg_gain 1e-300 1e-30}] \
        [errmsg {headroom::r_from_alpha 5e-324 0.9}]
} -result [list \
    {headroom: r at IC = 1e-300, alpha = 1e-30 rounds to 0.0, outside (0, 1)} \
    {headroom: r at IC = 1e-300, alpha = 1e-30 rounds to 0.0, outside (0, 1)} \
    {headroom: r at IC = 5e-324, alpha = 0.9 rounds to 1.0, outside (0, 1)}]

test ovf-size-tiny-ic {W/L at IC = 1e-310 fails; at IC = 1e-290 it is finite} -body {
    set s [headroom::size sg13_lv_nmos 1e-6 1e-290 1e-6]
    list [errmsg {headroom::size sg13_lv_nmos 1e-6 1e-310 1e-6}] \
        [expr {[reldiff [dict get $s wl] \
            [expr {1e-6 / (1e-290 * [headroom::ispec sg13_lv_nmos 1e-6])}]] < 1e-12}]
} -result [list {headroom: W/L for I_D = 1e-6 A at IC = 1e-310 is not a finite number (Inf)} 1]

test ovf-size-huge-id {W/L of I_D = 1e308 A at IC = 1e-10 fails} -body {
    errmsg {headroom::size sg13_lv_nmos 1e308 1e-10 1e-6}
} -result {headroom: W/L for I_D = 1e308 A at IC = 1e-10 is not a finite number (Inf)}

test finite-check {the result check refuses Inf, -Inf, NaN and a non-number} -body {
    list [headroom::finite x 1.5] [errmsg {headroom::finite x Inf}] \
        [errmsg {headroom::finite x -Inf}] [errmsg {headroom::finite x NaN}] \
        [errmsg {headroom::finite x abc}]
} -result [list 1.5 \
    {headroom: x is not a finite number (Inf)} \
    {headroom: x is not a finite number (-Inf)} \
    {headroom: x is not a finite number (NaN)} \
    {headroom: x is not a finite number (abc)}]

# ======================================================================
# Locked corners
# ======================================================================

set work [file join $scratch work]
file mkdir $work

proc limits_file {name text} {
    set path [file join $::work $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test corners-tiles {the tile limits give five corners with their conditions} -body {
    set c [headroom::corners]
    list [dict keys $c] [dict get $c fast_hot_low process] \
        [dict get $c fast_hot_low vdd] [dict get $c fast_hot_low temp] \
        [dict get $c slow_cold temp]
} -result {{tt slow_hot slow_cold fast_cold fast_hot_low} ff 1.08 125 -40}

test corners-dsm2 {the modulator limits give five corners} -body {
    dict keys [headroom::corners [file join $root signoff dsm2.limits.toml]]
} -result {tt slow_hot slow_cold fast_cold fast_hot_low}

test corners-comments {comments and other tables are passed over} -body {
    set path [limits_file comments.toml {kind = "analog"
# a comment
[[corner]]
name    = "hot"   # trailing comment
process = "ss"
vdd     = 1.08
temp    = 125

[[spec]]
name = "x = y"
about = "not read"
}]
    headroom::corners $path
} -result {hot {process ss vdd 1.08 temp 125}}

test corners-missing-file {a missing limits file fails} -body {
    errmsg {headroom::corners [file join $work none.toml]}
} -result "headroom: no limits file [file join $work none.toml] to read the corners from"

test corners-no-temp {a corner without temp fails} -body {
    set path [limits_file notemp.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\n"]
    errmsg {headroom::corners $path}
} -result "headroom: [file join $work notemp.toml] corner at line 1 has no temp"

test corners-garbled {a garbled line inside a corner fails} -body {
    set path [limits_file garbled.toml "\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"]
    errmsg {headroom::corners $path}
} -result "headroom: [file join $work garbled.toml] line 3 is not KEY = VALUE: 'process tt'"

test corners-bad-vdd {a non-numeric vdd fails} -body {
    set path [limits_file badvdd.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2V\ntemp = 27\n"]
    errmsg {headroom::corners $path}
} -match glob -result "headroom: vdd of * must be a number above zero, got '1.2V'"

test corners-bad-process {an unknown process fails} -body {
    set path [limits_file badprocess.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"nokit\"\nvdd = 1.2\ntemp = 27\n"]
    errmsg {headroom::corners $path}
} -match glob -result "headroom: * has process 'nokit', not one of tt ss ff sf fs"

test corners-twice {a corner named twice fails} -body {
    set one "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    set path [limits_file twice.toml "$one$one"]
    errmsg {headroom::corners $path}
} -result "headroom: [file join $work twice.toml] names corner 'tt' twice"

test corners-none {a file without corners fails} -body {
    set path [limits_file none.toml "kind = \"analog\"\n"]
    errmsg {headroom::corners $path}
} -result "headroom: [file join $work none.toml] has no \[\[corner\]\] table"

# ======================================================================
# Common-gate gain of the model
# ======================================================================

test gain-grid {model_gain returns the study's figure at its own points} -body {
    set out {}
    foreach ic {0.1 1 10} {
        lappend out [expr {[headroom::model_gain sg13_lv_nmos 2e-6 $ic slow_hot]
            == [dict get $headroom::gain_table sg13_lv_nmos 2e-06 slow_hot $ic]}]
    }
    set out
} -result {1 1 1}

test gain-interpolated {between two points the gain is linear in ln(IC)} -body {
    set g1 [dict get $headroom::gain_table sg13_lv_nmos 5e-07 tt 1]
    set g10 [dict get $headroom::gain_table sg13_lv_nmos 5e-07 tt 10]
    set hand [expr {($g1 + $g10) / 2.0}]
    set ic [expr {sqrt(10.0)}]
    expr {[reldiff [headroom::model_gain sg13_lv_nmos 0.5e-6 $ic] $hand] < 1e-12}
} -result 1

test gain-below-54 {the model's gain lies below A = exp(4) everywhere in the study} -body {
    set out {}
    dict for {l corners} [dict get $headroom::gain_table sg13_lv_nmos] {
        dict for {corner gains} $corners {
            dict for {ic gain} $gains {
                lappend out [expr {$gain > 5.0 && $gain < exp(4.0)}]
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {30 1}

test gain-outside {IC outside the study's range fails} -body {
    list [errmsg {headroom::model_gain sg13_lv_nmos 2e-6 0.0999}] \
        [errmsg {headroom::model_gain sg13_lv_nmos 2e-6 10.001}]
} -result [list \
    {headroom: IC 0.0999 lies outside the study's range 0.1 .. 10 for device 'sg13_lv_nmos' at L = 2e-6 m in corner 'tt'} \
    {headroom: IC 10.001 lies outside the study's range 0.1 .. 10 for device 'sg13_lv_nmos' at L = 2e-6 m in corner 'tt'}]

test gain-unknown {a length, corner or device not in the study fails} -body {
    list [errmsg {headroom::model_gain sg13_lv_nmos 1e-6 1}] \
        [errmsg {headroom::model_gain sg13_lv_nmos 2e-6 1 ss}] \
        [errmsg {headroom::model_gain sg13_lv_pmos 2e-6 1}]
} -result [list \
    {headroom: no gain entry for device 'sg13_lv_nmos' at L = 1e-6 m (corner tt); the table has L = 5e-07, 2e-06 m} \
    {headroom: no gain entry for device 'sg13_lv_nmos' at L = 2e-6 m in corner 'ss'; the table has corners tt, slow_hot, slow_cold, fast_cold, fast_hot_low} \
    {headroom: no gain entry for device 'sg13_lv_pmos' (L = 2e-6 m, corner tt); the table has: sg13_lv_nmos}]

# A child interpreter reads a gain table from a scratch folder
proc gain_from {text} {
    set dir [file join $::work gains_[incr ::gain_dirs]]
    file mkdir $dir
    if {$text ne {}} {
        set f [open [file join $dir gain_table.tcl] w]
        puts -nonewline $f $text
        close $f
    }
    set child [interp create]
    $child eval [list source [file join $::root lib headroom headroom.tcl]]
    $child eval [list set headroom::dir $dir]
    set status [catch {$child eval {headroom::model_gain sg13_lv_nmos 2e-6 1}} msg]
    interp delete $child
    return [list $status [string map [list $dir DIR] $msg]]
}
set gain_dirs 0

test gain-table-missing {a missing gain table fails} -body {
    gain_from {}
} -result {1 {headroom: the gain table DIR/gain_table.tcl is missing; generate it with make gains}}

test gain-table-garbled {a garbled gain table fails} -body {
    gain_from "set headroom::gain_table \{ sg13_lv_nmos \{\n"
} -match glob -result {1 {headroom: the gain table DIR/gain_table.tcl does not load: *}}

test gain-table-not-dict {a gain table that is not a dict fails} -body {
    gain_from "set headroom::gain_table {a b c}\n"
} -result {1 {headroom: the gain table DIR/gain_table.tcl sets no valid headroom::gain_table dict}}

test gain-table-bad-figure {a gain that is not a number fails} -body {
    gain_from "set headroom::gain_table {sg13_lv_nmos {2e-06 {tt {0.1 20 1 abc}}}}\n"
} -result {1 {headroom: gain in the gain table must be a number above zero, got 'abc'}}

# IC keys 1e-300 and 1e300: their ratio overflows, their logs do not
test gain-wide-keys {IC = 1 lies halfway in ln(IC) between keys 1e-300 and 1e300} -body {
    lassign [gain_from "set headroom::gain_table {sg13_lv_nmos {2e-06 {tt {1e-300 10 1e300 30}}}}\n"] status gain
    list $status [expr {abs($gain - 20.0) < 1e-9}]
} -result {0 1}

test read-columns-four {a four-column wrdata file reads as four lists} -body {
    set path [limits_file op.dat " g gm gmb gds\n 3.1e-01 1.8e-05 2.6e-06 1.4e-06\n"]
    spice::read_columns $path 4
} -result {0.31 1.8e-5 2.6e-6 1.4e-6}

test read-columns-header-only {a data file with a header and no rows fails} -body {
    set path [limits_file header.dat " v-sweep id\n"]
    errmsg {spice::read_columns $path 2}
} -result "spice: data file [file join $work header.dat] has a header but no rows"

test read-columns-no-header {a data file without its header fails} -body {
    set path [limits_file noheader.dat " 0.0 1e-12\n"]
    errmsg {spice::read_columns $path 2}
} -result "spice: [file join $work noheader.dat] line 1 is not the header of 2 vector names: ' 0.0 1e-12'"

foreach {name field} {hex 0x10 inf Inf nan NaN underscore 1_0} {
    test read-columns-$name "a data field $field fails" -body {
        set path [limits_file $name.dat " v id\n 0.0 $field\n"]
        errmsg {spice::read_columns $path 2}
    } -result "spice: [file join $work $name.dat] line 2 has a non-numeric field '$field'"
}

test read-columns-leading-zero {a field with a leading zero reads as decimal} -body {
    set path [limits_file zero.dat " v id\n 010 1e-12\n"]
    lindex [spice::read_columns $path 2] 0
} -result 10.0

# ======================================================================
# Generator checks
# ======================================================================

# Procs only, no sweeps
namespace eval ispec_sweep {
    variable no_main 1
}
source [file join $root lib headroom ispec_sweep.tcl]

set tmp [file join $scratch generator]
file mkdir $tmp

# Exact EKV transfer curve from q = 1e-6 to qmax
#   v_p - v_s = 2 q + ln q
#   IC        = q^2 + q
#   VGS       = n U_T (v_p - v_s) + 0.3 V
#   I_D       = I_spec,sq (W/L) IC + leak
# The leakage floor is added to keep the gm/ID maximum inside the sweep.
proc ekv_curve {n isq wl qmax leak} {
    set ut [headroom::ut 27]
    set vgs {}
    set id {}
    for {set lq [expr {log(1e-6)}]} {$lq <= log($qmax)} \
            {set lq [expr {$lq + 0.002}]} {
        set q [expr {exp($lq)}]
        lappend vgs [expr {$n * $ut * (2.0 * $q + $lq) + 0.3}]
        lappend id [expr {$isq * $wl * ($q * $q + $q) + $leak}]
    }
    return [list $vgs $id]
}

test sweep-extract-ekv {the method recovers n and I_spec,sq of an exact EKV curve} -body {
    lassign [ekv_curve 1.3 5e-7 2.0 5.0 1e-14] vgs id
    lassign [ispec_sweep::extract $vgs $id 1e-6 0.5e-6 27 ekv] n isq
    list [expr {[reldiff $n 1.3] < 2e-3}] [expr {[reldiff $isq 5e-7] < 5e-3}]
} -result {1 1}

test sweep-no-crossing {a sweep with no 0.618 crossing stops the generator} -body {
    # Sweep ends at IC = 0.5 (q = 0.366)
    lassign [ekv_curve 1.3 5e-7 2.0 0.366 1e-14] vgs id
    errmsg {ispec_sweep::extract $vgs $id 1e-6 0.5e-6 27 ekv}
} -match glob -result {ispec_sweep: ekv: gm/ID never falls to 0.618 of its plateau * no IC = 1 crossing}

test sweep-data-empty {an empty data file stops the generator} -body {
    set path [file join $tmp empty.dat]
    close [open $path w]
    errmsg {spice::read_columns $path 2}
} -result "spice: data file [file join $tmp empty.dat] is empty"

test sweep-data-missing {a missing data file stops the generator} -body {
    errmsg {spice::read_columns [file join $tmp none.dat] 2}
} -result "spice: no data file [file join $tmp none.dat]: ngspice wrote nothing"

test sweep-data-garbled {a garbled data row stops the generator} -body {
    set path [file join $tmp garbled.dat]
    set f [open $path w]
    puts $f " v-sweep id"
    puts $f " 0.0 1e-12"
    puts $f " 0.001 1.0e-1#2"
    close $f
    errmsg {spice::read_columns $path 2}
} -result "spice: [file join $tmp garbled.dat] line 3 has a non-numeric field '1.0e-1#2'"

test sweep-data-short {a short data row stops the generator} -body {
    set path [file join $tmp short.dat]
    set f [open $path w]
    puts $f " v-sweep id"
    puts $f " 0.0 1e-12"
    puts $f " 0.001"
    close $f
    errmsg {spice::read_columns $path 2}
} -result "spice: [file join $tmp short.dat] line 3 has 1 fields, not 2: ' 0.001'"

test sweep-deck-rejected {a deck that ngspice rejects stops the generator} -body {
    set run [file join $tmp rejected]
    file mkdir $run
    set f [open [file join $run deck.sp] w]
    puts -nonewline $f [string map {sg13_lv_nmos nokit_nmos} \
        [ispec_sweep::deck sg13_lv_nmos 1e-6 tt \
            [dict get $ispec_sweep::corners tt] sweep.dat]]
    close $f
    errmsg {spice::run $run}
} -match glob -result {spice: ngspice rejected * unknown subckt*}

# Scratch cleanup
file delete -force $tmp $work
# ======================================================================
# Table values
# ======================================================================

# Runs script with one value of the loaded table replaced, then puts
# the table back
proc with_table_value {device l corner key value script} {
    headroom::ispec $device $l $corner
    set saved $headroom::ispec_table
    dict set headroom::ispec_table $device $l $corner $key $value
    set status [catch {uplevel 1 $script} result]
    set headroom::ispec_table $saved
    return -code $status $result
}

test table-ispec-garbled {a garbled I_spec,sq in the table fails} -body {
    with_table_value sg13_lv_nmos 5e-07 tt ispec 7.0x-07 {
        catch {headroom::ispec sg13_lv_nmos 0.5e-6} message
        set message
    }
} -match glob -result {*holds '7.0x-07' as ispec*not a number above zero*}

test table-slope-negative {a negative slope factor in the table fails} -body {
    with_table_value sg13_lv_nmos 5e-07 slow_hot n -1.228 {
        catch {headroom::slope sg13_lv_nmos 0.5e-6 slow_hot} message
        set message
    }
} -match glob -result {*holds '-1.228' as n*}

test table-ispec-missing-key {an entry without ispec fails} -body {
    headroom::ispec sg13_lv_nmos 0.5e-6 tt
    set saved $headroom::ispec_table
    dict unset headroom::ispec_table sg13_lv_nmos 5e-07 tt ispec
    catch {headroom::ispec sg13_lv_nmos 0.5e-6 tt} message
    set headroom::ispec_table $saved
    set message
} -match glob -result {*has no ispec for device 'sg13_lv_nmos'*}

test table-values-restored {the table reads its own values again} -body {
    list [expr {[headroom::ispec sg13_lv_nmos 0.5e-6 tt] == 7.018e-07}] [expr {[headroom::slope sg13_lv_nmos 0.5e-6 slow_hot] == 1.228}]
} -result {1 1}

cleanupTests
file delete -force $scratch
