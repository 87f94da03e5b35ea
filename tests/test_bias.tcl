# ----------------------------------------------------------------------
# test_bias.tcl: bias cell start-up, tracking and measurement code
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_bias_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

source [file join $root lib tiles sizes.tcl]
source [file join $root lib headroom spice.tcl]
lappend auto_path [file join $root benches]
package require bias_measure 0.1

set netlist [file join $root build schematic bias.spice]
set params  [file join $root cells schematic bias_params.spice]
set bench   [file join $root benches bias_start.sp]

# ======================================================================
# Bench on a netlist copy
# ======================================================================

proc run_corner {name corner {patch {}}} {
    global scratch netlist params bench root
    if {![file exists $netlist]} {
        error "no $netlist: run make first"
    }
    set dir [file join $scratch $name $corner]
    file mkdir $dir
    file copy -force $netlist [file join $dir source.spice]
    if {$patch ne {}} {
        file mkdir [file join $dir patched]
        file copy -force $netlist [file join $dir patched bias.spice]
        exec patch -p1 -s -d [file join $dir patched] -i [file join $root tests cases $patch]
        file copy -force [file join $dir patched bias.spice] [file join $dir source.spice]
    }
    bias_measure::deck $dir $bench [file join $dir source.spice] $params \
        $corner [dict get [headroom::corners] $corner]
    return [bias_measure::run $dir]
}

# Sweep and transient columns with the operating point at 1 uA
proc columns {{vbn_final 0.3} {vcn_final 0.4}} {
    set dc [list {0.5e-6 1e-6 2e-6}]
    foreach value {0.3 0.4 0.8 0.6 0.8 0.25 0.35} {
        lappend dc [list $value $value $value]
    }
    lappend dc {-0.5e-6 -1e-6 -2e-6} {0.5e-6 1e-6 2e-6} {-7e-6 -7e-6 -7e-6} \
        {0.17 0.18 0.19} {0.15 0.15 0.15} {5e-6 10e-6 20e-6}
    set tran [list {0 1e-4 2e-4}]
    foreach value [list $vbn_final $vcn_final 0.8 0.6 0.8 0.25 0.35] {
        lappend tran [list 0 0 $value]
    }
    return [list $dc $tran]
}

proc figures {{changes {}}} {
    set base [dict create start_node VBN start_error_pct 0.5 \
        ratio_n {0.95 1.05} ratio_p {0.95 1.05} vcmi_op 0.35 vcmi_span {0.3 0.4} \
        fold_vds 0.18 fold_vdss 0.15 fold_current 10e-6 fold_margin_mv 30.0]
    return [dict merge $base $changes]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ======================================================================
# Start-up and tracking at every corner
# ======================================================================

dict for {corner conditions} [headroom::corners] {
    test bias-start-$corner "the cell starts at $corner" -body {
        set figures [run_corner intact $corner]
        puts "  $corner: [bias_measure::format_figures $figures]"
        expr {[dict get $figures start_error_pct] <= 1.0}
    } -result 1

    test bias-limits-$corner "every figure holds its limit at $corner" -body {
        set figures [run_corner intact_limits $corner]
        bias_measure::judge $figures
    } -result {}

    test bias-no-startup-$corner "without its start-up device the cell stays off at $corner" -body {
        set figures [run_corner no_startup $corner bias_no_startup.patch]
        puts "  no start-up, $corner: [bias_measure::format_figures $figures]"
        expr {[dict get $figures start_error_pct] > 1.0}
    } -result 1
}

# ======================================================================
# Limits, each just inside and just past
# ======================================================================

test judge-start-inside {0.999 % of start error passes} -body {
    bias_measure::judge [figures {start_error_pct 0.999}]
} -result {}

test judge-start-past {1.001 % of start error fails} -body {
    llength [bias_measure::judge [figures {start_error_pct 1.001}]]
} -result 1

test judge-ratio-low {a ratio of 0.799 fails} -body {
    llength [bias_measure::judge [figures {ratio_n {0.799 1.0}}]]
} -result 1

test judge-ratio-high {a ratio of 1.201 fails} -body {
    llength [bias_measure::judge [figures {ratio_p {1.0 1.201}}]]
} -result 1

test judge-ratio-inside {ratios of 0.801 and 1.199 pass} -body {
    bias_measure::judge [figures {ratio_n {0.801 1.199} ratio_p {0.801 1.199}}]
} -result {}

test judge-vcmi-low {VCMI of 0.269 V at 1 uA fails} -body {
    llength [bias_measure::judge [figures {vcmi_op 0.269}]]
} -result 1

test judge-vcmi-high {VCMI of 0.431 V at 1 uA fails} -body {
    llength [bias_measure::judge [figures {vcmi_op 0.431}]]
} -result 1

test judge-vcmi-span {a sweep reaching 0.431 V fails} -body {
    llength [bias_measure::judge [figures {vcmi_span {0.3 0.431}}]]
} -result 1

test judge-fold-past {a folding source 0.1 mV below its vdss fails} -body {
    llength [bias_measure::judge [figures {fold_margin_mv -0.1}]]
} -result 1

test judge-fold-inside {a folding source 0.1 mV above its vdss passes} -body {
    bias_measure::judge [figures {fold_margin_mv 0.1}]
} -result {}

# ======================================================================
# Worst of unequal values, in both orders
# ======================================================================

test worst-first {the larger start error is found on the first output} -body {
    lassign [columns 0.33 0.401] dc tran
    lassign [bias_measure::start_error $dc $tran] node error
    list $node [format %.2f $error]
} -result {VBN 10.00}

test worst-second {the larger start error is found on the second output} -body {
    lassign [columns 0.303 0.44] dc tran
    lassign [bias_measure::start_error $dc $tran] node error
    list $node [format %.2f $error]
} -result {VCN 10.00}

test span-orders {the span is the same in both orders} -body {
    list [bias_measure::span {0.9 1.1 1.0}] [bias_measure::span {1.0 1.1 0.9}]
} -result {{0.9 1.1} {0.9 1.1}}

test figures-ratio {ratios over a synthetic sweep} -body {
    lassign [columns] dc tran
    dict get [bias_measure::figures $dc $tran] ratio_n
} -result {1.0 1.0}

test figures-fold {the folding margin is read at 1 uA} -body {
    lassign [columns] dc tran
    format %.1f [dict get [bias_measure::figures $dc $tran] fold_margin_mv]
} -result 30.0

test figures-fold-garbled {a folding source without current fails} -body {
    lassign [columns] dc tran
    lset dc 13 1 0.0
    bias_measure::figures $dc $tran
} -returnCodes error -match glob -result {*folding source reads*}

# ======================================================================
# Folding margin against a calculation from the operating point
# ======================================================================

# U_T (sqrt(4 IC + 1) + 3) at the IC of the folding source's current,
# the I_spec,sq table and the OTA's W / L, from the operating point of
# the simulated run at slow_hot
test fold-calculated-slow_hot {the simulated folding margin lies within 5 mV of VDS - U_T (sqrt(4 IC + 1) + 3)} -body {
    set figures [run_corner calculated slow_hot]
    source [file join $root lib dsm2 ota_design.tcl]
    set nsrc [dict get [ota_design::size] NSRC]
    set device [dict get $nsrc device]
    set l [dict get $nsrc l]
    set ic [expr {[dict get $figures fold_current]
        / ([headroom::ispec $device $l slow_hot] * [dict get $nsrc w] / $l)}]
    set ut [headroom::ut [dict get [headroom::corners] slow_hot temp]]
    set calculated [expr {1e3 * ([dict get $figures fold_vds] - $ut * [headroom::vdssat_approx $ic])}]
    set simulated [dict get $figures fold_margin_mv]
    puts [format "  slow_hot: fold margin %.1f mV simulated, %.1f mV from the operating point (IC %.3f)" \
        $simulated $calculated $ic]
    expr {abs($simulated - $calculated) <= 5.0}
} -result 1

# ======================================================================
# Missing and garbled output
# ======================================================================

test no-op-point {a sweep without 1 uA fails} -body {
    lassign [columns] dc tran
    lset dc 0 {0.5e-6 1.5e-6 2e-6}
    bias_measure::start_error $dc $tran
} -returnCodes error -match glob -result {*no point at 1 uA*}

test zero-op {an output at 0 V at the operating point fails} -body {
    lassign [columns] dc tran
    lset dc 1 1 0.0
    bias_measure::start_error $dc $tran
} -returnCodes error -match glob -result {*VBN sits at 0 V*}

test missing-output {a run directory without dc.dat fails} -body {
    set dir [file join $scratch missing]
    file mkdir $dir
    spice::read_columns [file join $dir dc.dat] 14
} -returnCodes error -match glob -result {*ngspice wrote nothing*}

test garbled-output {a dc.dat with a garbled field fails} -body {
    set path [file join $scratch garbled dc.dat]
    write_file $path "i-sweep v(VBN)\n1e-6 0.3x\n"
    spice::read_columns $path 2
} -returnCodes error -match glob -result {*non-numeric field*}

test short-output {a dc.dat with fewer columns than outputs fails} -body {
    set path [file join $scratch short dc.dat]
    write_file $path "i-sweep v(VBN)\n1e-6 0.3\n"
    spice::read_columns $path 14
} -returnCodes error -match glob -result {*not the header*}

test rejected-deck {a deck that ngspice rejects fails} -body {
    set dir [file join $scratch rejected]
    file mkdir $dir
    write_file [file join $dir deck.sp] "* rejected\nxbad a b nomodel\n.end\n"
    bias_measure::run $dir
} -returnCodes error -match glob -result {spice:*}

cleanupTests
file delete -force $scratch
