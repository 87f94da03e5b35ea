# ----------------------------------------------------------------------
# bias_measure.tcl: start-up and tracking figures of the bias cell
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval bias_measure {
    variable outputs {VBN VCN VBP VCP VTAIL VREFB VCMI}

    # Limits of the figures; the folding source must keep the model's
    # own saturation voltage, vdss, of drain-source voltage
    variable limits {
        start_error_pct  1.0
        ratio_low        0.80
        ratio_high       1.20
        vcmi_low         0.27
        vcmi_high        0.43
        fold_margin_mv   0.0
    }
}

proc bias_measure::fail {message} {
    error "bias_measure: $message"
}

# ======================================================================
# Deck and run
# ======================================================================

# The bench after its title line, under the models and conditions of a
# corner, beside copies of the cell netlist, its parameters and those of
# the ota beside them
proc bias_measure::deck {dir bench netlist params corner conditions} {
    file mkdir $dir
    file copy -force $netlist [file join $dir bias.spice]
    file copy -force $params [file join $dir bias_params.spice]
    file copy -force [file join [file dirname $params] ota_params.spice] \
        [file join $dir ota_params.spice]
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $dir deck.sp] w]
    puts $channel [join [list \
        "* bias_start at $corner" \
        ".lib $::kit::mos_lib [kit::get process_section [dict get $conditions process]]" \
        ".temp [dict get $conditions temp]" \
        ".param vdd = [dict get $conditions vdd]" \
        ".include bias_params.spice" \
        ".include ota_params.spice" \
        ".include bias.spice" \
        {*}[lrange $lines 1 end]] \n]
    close $channel
}

proc bias_measure::run {dir} {
    variable outputs
    spice::run $dir
    set dc [spice::read_columns [file join $dir dc.dat] [expr {[llength $outputs] + 7}]]
    set tran [spice::read_columns [file join $dir tran.dat] [expr {[llength $outputs] + 1}]]
    return [figures $dc $tran]
}

# ======================================================================
# Figures
# ======================================================================

# Row of the sweep at IBIAS = 1 uA
proc bias_measure::op_row {dc} {
    set sweep [lindex $dc 0]
    set index 0
    foreach value $sweep {
        if {abs($value - 1e-6) <= 1e-12} {
            return $index
        }
        incr index
    }
    fail "the IBIAS sweep has no point at 1 uA"
}

# Worst error of the last transient sample against the operating point,
# over every output, as a percentage of the operating-point voltage
proc bias_measure::start_error {dc tran} {
    variable outputs
    set row [op_row $dc]
    set worst {}
    set column 1
    foreach name $outputs {
        set op [lindex $dc $column $row]
        set final [lindex $tran $column end]
        if {$op <= 0.0} {
            fail "$name sits at [format %g $op] V at the operating point"
        }
        set error [expr {100.0 * abs($final - $op) / $op}]
        if {$worst eq {} || $error > [lindex $worst 1]} {
            set worst [list $name $error]
        }
        incr column
    }
    return $worst
}

# Lowest and highest of a list
proc bias_measure::span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc bias_measure::figures {dc tran} {
    variable outputs
    set count [llength $outputs]
    set sweep [lindex $dc 0]
    foreach value $sweep {
        if {$value <= 0.0} {
            fail "the IBIAS sweep holds [format %g $value] A"
        }
    }
    set ratios {}
    foreach side {n p} column [list [expr {$count + 1}] [expr {$count + 2}]] {
        set values {}
        foreach ibias $sweep current [lindex $dc $column] {
            lappend values [expr {abs($current) / $ibias}]
        }
        dict set ratios $side [span $values]
    }
    set vcmi_column [expr {[lsearch $outputs VCMI] + 1}]
    lassign [start_error $dc $tran] node error

    # Folding source of the OTA at 1 uA: drain-source voltage, vdss and
    # current, from the three columns after the supply current
    set row [op_row $dc]
    lassign [lmap column [list [expr {$count + 4}] [expr {$count + 5}] [expr {$count + 6}]] {
        lindex $dc $column $row
    }] fold vdss fold_current
    if {$vdss <= 0.0 || $fold_current <= 0.0} {
        fail "the folding source reads vdss [format %g $vdss] V and\
            [format %g $fold_current] A at 1 uA"
    }
    return [dict create \
        fold_vds        $fold \
        fold_vdss       $vdss \
        fold_current    $fold_current \
        fold_margin_mv  [expr {1e3 * ($fold - $vdss)}] \
        start_node      $node \
        start_error_pct $error \
        ratio_n         [dict get $ratios n] \
        ratio_p         [dict get $ratios p] \
        vcmi_op         [lindex $dc $vcmi_column [op_row $dc]] \
        vcmi_span       [span [lindex $dc $vcmi_column]]]
}

# ======================================================================
# Judgement
# ======================================================================

# One line a figure that is past its limit; empty when every figure holds
proc bias_measure::judge {figures} {
    variable limits
    set failures {}
    if {[dict get $figures start_error_pct] > [dict get $limits start_error_pct]} {
        lappend failures [format "%s settles %.3f %% from its operating point" \
            [dict get $figures start_node] [dict get $figures start_error_pct]]
    }
    foreach side {n p} {
        lassign [dict get $figures ratio_$side] low high
        if {$low < [dict get $limits ratio_low] || $high > [dict get $limits ratio_high]} {
            lappend failures [format "ratio_%s spans %.3f .. %.3f" $side $low $high]
        }
    }
    set vcmi [dict get $figures vcmi_op]
    if {$vcmi < [dict get $limits vcmi_low] || $vcmi > [dict get $limits vcmi_high]} {
        lappend failures [format "VCMI at 1 uA is %.3f V" $vcmi]
    }
    lassign [dict get $figures vcmi_span] low high
    if {$low < [dict get $limits vcmi_low] || $high > [dict get $limits vcmi_high]} {
        lappend failures [format "VCMI spans %.3f .. %.3f V over the sweep" $low $high]
    }
    if {[dict get $figures fold_margin_mv] < [dict get $limits fold_margin_mv]} {
        lappend failures [format "the folding source sits %.1f mV below its vdss" \
            [expr {-[dict get $figures fold_margin_mv]}]]
    }
    return $failures
}

proc bias_measure::format_figures {figures} {
    return [format "start_error_pct = %.4f (%s), ratio_n = %.3f .. %.3f, ratio_p = %.3f .. %.3f, vcmi_op = %.3f V, vcmi_span = %.3f .. %.3f V, fold_margin_mv = %.1f (VDS %.1f mV, vdss %.1f mV)" \
        [dict get $figures start_error_pct] [dict get $figures start_node] \
        {*}[dict get $figures ratio_n] {*}[dict get $figures ratio_p] \
        [dict get $figures vcmi_op] {*}[dict get $figures vcmi_span] \
        [dict get $figures fold_margin_mv] [expr {1e3 * [dict get $figures fold_vds]}] \
        [expr {1e3 * [dict get $figures fold_vdss]}]]
}

package provide bias_measure 0.1
