# ----------------------------------------------------------------------
# bias_design.tcl: sizes of the modulator's bias cell
# ----------------------------------------------------------------------

# tclsh lib/dsm2/bias_design.tcl [PARAMS]
#
# Prints the headroom and current budgets at slow_hot and the worst
# margin at every locked corner, then writes PARAMS (by default
# cells/schematic/bias_params.spice). A device short of its v_dssat at
# any corner stops the script before anything is written.

namespace eval bias_design {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $bias_design::root lib tiles sizes.tcl]

# ======================================================================
# Design point
# ======================================================================

# Every branch carries unit (A). The series-ratio stacks put the drain
# of their lower device at U_T v_dssat(ic_lower, alpha) with r = q_d/q_s
# = exp(-4.5), half a U_T past the form that sqrt(4 IC + 1) + 3 follows.
set bias_design::point {
    unit        1e-6
    branches    7
    budget      10e-6
    ic_source   1.0
    ic_cascode  0.1
    ic_lower    4.0
    r_lower     0.011108997
    vcmi        0.35
    l_source    5e-6
    l_cascode   1e-6
    l_vcmi      5e-6
    w_startup   0.3e-6
    l_startup   5e-6
}

# ======================================================================
# Series-ratio stack
# ======================================================================

proc bias_design::fail {message} {
    error "bias_design: $message"
}

proc bias_design::value {key} {
    variable point
    return [dict get $point $key]
}

# alpha = i_r / i_f of a device at forward IC whose q_d / q_s is r
proc bias_design::alpha {ic r} {
    set qs [headroom::qs $ic]
    set qd [expr {$r * $qs}]
    return [expr {($qd * $qd + $qd) / ($qs * $qs + $qs)}]
}

# Both devices share one gate and one length, so the lower device sits at
# alpha = S_lower / (S_lower + S_upper) whatever the current
proc bias_design::stack {device id corner} {
    set ic [value ic_lower]
    set l [value l_cascode]
    set a [alpha $ic [value r_lower]]
    set lower [headroom::size $device $id [expr {$ic * (1.0 - $a)}] $l $corner]
    dict set lower ic_forward $ic
    set upper [headroom::size $device $id [expr {$ic * $a}] $l $corner]
    return [dict create lower $lower upper $upper alpha $a]
}

# Width on the 5 nm grid
proc bias_design::snap {w} {
    return [expr {round($w / 5e-9) * 5e-9}]
}

# ======================================================================
# Sizes at tt
# ======================================================================

proc bias_design::vcmi_device {} {
    set device [kit::get devices nmos]
    set l [value l_vcmi]
    set low -6.0
    set high 6.0
    for {set k 0} {$k < 80} {incr k} {
        set mid [expr {($low + $high) / 2.0}]
        if {[headroom::vgs $device $l [expr {exp($mid)}] tt] < [value vcmi]} {
            set low $mid
        } else {
            set high $mid
        }
    }
    return [headroom::size $device [value unit] [expr {exp($low)}] $l tt]
}

proc bias_design::sizes {} {
    set nmos [kit::get devices nmos]
    set pmos [kit::get devices pmos]
    set unit [value unit]

    set nstack [stack $nmos $unit tt]
    set pstack [stack $pmos $unit tt]
    set sizes [dict create \
        MNS [headroom::size $nmos $unit [value ic_source] [value l_source] tt] \
        MNC [headroom::size $nmos $unit [value ic_cascode] [value l_cascode] tt] \
        NA  [dict get $nstack lower] \
        NB  [dict get $nstack upper] \
        MPS [headroom::size $pmos $unit [value ic_source] [value l_source] tt] \
        PA  [dict get $pstack lower] \
        PB  [dict get $pstack upper] \
        CM  [vcmi_device] \
        SU  [dict create device $nmos w [value w_startup] l [value l_startup]]]

    dict for {name entry} $sizes {
        dict set sizes $name w [snap [dict get $entry w]]
    }
    return $sizes
}

# ======================================================================
# Corner budget
# ======================================================================

# IC of a drawn device at a corner
proc bias_design::ic_at {entry id corner} {
    set device [dict get $entry device]
    set l [dict get $entry l]
    return [expr {$id / ([headroom::ispec $device $l $corner]
        * [dict get $entry w] / $l)}]
}

# Gate voltage (from the source rail, V) that puts a cascode of ic with
# its source at vs
proc bias_design::gate_for {entry vs ic corner} {
    set device [dict get $entry device]
    set l [dict get $entry l]
    set ut [headroom::ut [dict get [headroom::corners] $corner temp]]
    set n [headroom::slope $device $l $corner]
    set vt0 [expr {[headroom::vgs $device $l 1.0 $corner] - $n * $ut * [tiles::pinch 1.0]}]
    return [expr {$vt0 + $n * ($vs + $ut * [tiles::pinch $ic])}]
}

# Drain-source voltage and U_T v_dssat of every cascode and every source
# under a cascode, and the stack nodes, at one corner. The upper device
# of a stack is diode-connected, so it is saturated at any VDS and has
# no row.
proc bias_design::budget {sizes corner} {
    set unit [value unit]
    set conditions [dict get [headroom::corners] $corner]
    set ut [headroom::ut [dict get $conditions temp]]
    set vdd [dict get $conditions vdd]
    set rows {}
    set nodes [dict create]

    foreach side {n p} {
        set upper [string toupper $side]
        set lower_entry [dict get $sizes ${upper}A]
        set upper_entry [dict get $sizes ${upper}B]
        set a [expr {[dict get $lower_entry w] / [dict get $lower_entry l]
            / ([dict get $lower_entry w] / [dict get $lower_entry l]
               + [dict get $upper_entry w] / [dict get $upper_entry l])}]

        # Lower device, forward IC from the current it passes at alpha
        set ic_lower [expr {[ic_at $lower_entry $unit $corner] / (1.0 - $a)}]
        set ic_upper [ic_at $upper_entry $unit $corner]
        set refer [expr {$ut * [headroom::vdssat $ic_lower $a]}]
        set gate [gate_for $upper_entry $refer $ic_upper $corner]
        dict set nodes ${side}_ref $refer
        dict set nodes ${side}_gate $gate
        lappend rows [list ${upper}A $corner $refer [expr {$ut * [headroom::vdssat_approx $ic_lower]}] $ic_lower]
    }

    # Sinks under the NMOS cascodes, drains at VBP, VCP and VTAIL
    set source [dict get $sizes MNS]
    set cascode [dict get $sizes MNC]
    set ic_source [ic_at $source $unit $corner]
    set ic_cascode [ic_at $cascode $unit $corner]
    set vs [tiles::cascode_source $cascode [dict get $nodes n_gate] $ic_cascode $corner]
    set vsg [headroom::vgs [kit::get devices pmos] [dict get $sizes MPS l] \
        [ic_at [dict get $sizes MPS] $unit $corner] $corner]
    set drain [expr {min($vdd - $vsg, $vdd - [dict get $nodes p_gate])}]
    lappend rows [list MNS $corner $vs [expr {$ut * [headroom::vdssat_approx $ic_source]}] $ic_source]
    lappend rows [list MNC $corner [expr {$drain - $vs}] [expr {$ut * [headroom::vdssat_approx $ic_cascode]}] $ic_cascode]
    return [dict create rows $rows nodes $nodes ut $ut vdd $vdd]
}

proc bias_design::check {sizes} {
    set worst [dict create]
    foreach corner [dict keys [headroom::corners]] {
        set result [budget $sizes $corner]
        set ut [dict get $result ut]
        set low {}
        foreach row [dict get $result rows] {
            lassign $row name - vds need
            set margin [expr {($vds - $need) / $ut}]
            if {$margin < 0.0} {
                fail "at $corner $name has [format %.1f [expr {$vds * 1e3}]] mV\
                    of drain-source voltage, below U_T v_dssat of\
                    [format %.1f [expr {$need * 1e3}]] mV"
            }
            if {$low eq {} || $margin < [lindex $low 1]} {
                set low [list $name $margin]
            }
        }
        dict set worst $corner $low
    }
    return $worst
}

# ======================================================================
# Report and parameter file
# ======================================================================

proc bias_design::report {sizes} {
    set result [budget $sizes slow_hot]
    set ut [dict get $result ut]
    puts [format "bias_design: headroom at slow_hot (U_T = %.2f mV, VDD = %.2f V)" \
        [expr {$ut * 1e3}] [dict get $result vdd]]
    puts [format "  %-6s %8s %10s %10s %9s" device IC "VDS (mV)" "vdsat (mV)" "margin"]
    foreach row [dict get $result rows] {
        lassign $row name - vds need ic
        puts [format "  %-6s %8.3f %10.1f %10.1f %7.2f UT" $name $ic \
            [expr {$vds * 1e3}] [expr {$need * 1e3}] [expr {($vds - $need) / $ut}]]
    }
    puts [format "  VREFB %.1f mV, VCN %.1f mV, VDD - VCP %.1f mV" \
        [expr {[dict get $result nodes n_ref] * 1e3}] \
        [expr {[dict get $result nodes n_gate] * 1e3}] \
        [expr {[dict get $result nodes p_gate] * 1e3}]]

    set total [expr {[value branches] * [value unit]}]
    puts [format "bias_design: current %d branches of %.2f uA, IBIAS included, = %.2f uA of %.2f uA" \
        [value branches] [expr {[value unit] * 1e6}] [expr {$total * 1e6}] \
        [expr {[value budget] * 1e6}]]
    if {$total > [value budget]} {
        fail "current [expr {$total * 1e6}] uA exceeds the budget"
    }

    puts "bias_design: worst margin at each corner"
    dict for {corner low} [check $sizes] {
        puts [format "  %-13s %-4s %6.2f UT" $corner {*}$low]
    }
    set vgs {}
    foreach corner [dict keys [headroom::corners]] {
        lappend vgs [format "%s %.0f" $corner [expr {1e3 * [headroom::vgs \
            [dict get $sizes CM device] [dict get $sizes CM l] \
            [ic_at [dict get $sizes CM] [value unit] $corner] $corner]}]]
    }
    puts "bias_design: VCMI estimate (mV): [join $vgs {, }]"
}

proc bias_design::write {sizes path} {
    set lines [list "* GENERATED by lib/dsm2/bias_design.tcl, do not edit by hand."]
    lappend lines "* bias_params.spice: device sizes of the bias cell"
    dict for {name entry} $sizes {
        lappend lines [format ".param W_%-3s = %.3fu" $name [expr {[dict get $entry w] * 1e6}]]
        lappend lines [format ".param L_%-3s = %.3fu" $name [expr {[dict get $entry l] * 1e6}]]
    }
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
}

proc bias_design::main {argv} {
    variable root
    set path [file join $root cells schematic bias_params.spice]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh lib/dsm2/bias_design.tcl ?PARAMS?"
        return 1
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    }
    if {[catch {
        set sizes [sizes]
        report $sizes
        write $sizes $path
    } message]} {
        puts stderr $message
        return 1
    }
    puts "bias_design: wrote $path"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bias_design::main $::argv]
}
