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
source [file join $bias_design::root lib dsm2 ota_design.tcl]

# ======================================================================
# Design point
# ======================================================================

# Every branch carries about unit (A). The series-ratio stacks put the
# drain of their lower device at U_T v_dssat(ic_lower, alpha) with
# r = q_d/q_s = exp(-4.5), half a U_T past the form that sqrt(4 IC + 1)
# + 3 follows. Each stack takes the length of the OTA cascode that its
# gate drives, and its ic_lower is solved so that the OTA's own lower
# device keeps ota_design's source margin at the worst corner.
set bias_design::point {
    unit        1e-6
    budget      10e-6
    ic_source   1.0
    ic_cascode  0.03
    r_lower     0.011108997
    vcmi        0.35
    l_source    5e-6
    l_vcmi      5e-6
    w_startup   0.3e-6
    l_startup   5e-6
}

# Bias pin, OTA role of the source device whose gate it sets
set bias_design::replicas {
    VBP   PSRC
    VBN   NSRC
    VTAIL TAIL
}

# Stack side, OTA cascode, OTA lower device, OTA current through both
set bias_design::cascodes {
    n NCAS NSRC
    p PCAS PSRC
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

proc bias_design::ota {} {
    variable ota_sizes
    if {![info exists ota_sizes]} {
        set ota_sizes [ota_design::size]
    }
    return $ota_sizes
}

# alpha = i_r / i_f of a device at forward IC whose q_d / q_s is r
proc bias_design::alpha {ic r} {
    set qs [headroom::qs $ic]
    set qd [expr {$r * $qs}]
    return [expr {($qd * $qd + $qd) / ($qs * $qs + $qs)}]
}

# Both devices share one gate and one length, so the lower device sits at
# alpha = S_lower / (S_lower + S_upper) whatever the current
proc bias_design::stack {device id ic l corner} {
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
# Replicas of the OTA sources
# ======================================================================

# Whole fingers of the OTA device, at its current per finger, nearest to
# one unit of current
proc bias_design::replica {role} {
    set entry [dict get [ota] $role]
    set count [dict get $entry ng]
    set per_finger [expr {[dict get $entry id] / $count}]
    set fingers [expr {max(1, int(round([value unit] / $per_finger)))}]
    return [dict create device [dict get $entry device] \
        w [expr {$fingers * [dict get $entry w] / $count}] \
        l [dict get $entry l] ng $fingers \
        id [expr {$fingers * $per_finger}]]
}

# A copy of entry scaled to carry id where it carried its own id
proc bias_design::scaled {entry id} {
    set ratio [expr {$id / [dict get $entry id]}]
    dict set entry w [expr {[dict get $entry w] * $ratio}]
    dict set entry id $id
    return $entry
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

# Sizes for the stacks' lower IC, by side
proc bias_design::draw {ic_lower} {
    set nmos [kit::get devices nmos]
    set pmos [kit::get devices pmos]
    set unit [value unit]
    set l_ncas [dict get [ota] NCAS l]
    set l_pcas [dict get [ota] PCAS l]

    foreach {pin role} $bias_design::replicas {
        set diode($pin) [replica $role]
    }
    set vbp_current [dict get $diode(VBP) id]
    set vtail_current [dict get $diode(VTAIL) id]
    set source [headroom::size $nmos $unit [value ic_source] [value l_source] tt]
    set cascode [headroom::size $nmos $unit [value ic_cascode] $l_ncas tt]
    set nstack [stack $nmos $unit [dict get $ic_lower n] $l_ncas tt]
    set pstack [stack $pmos $unit [dict get $ic_lower p] $l_pcas tt]

    set sizes [dict create \
        MNS $source \
        MNC $cascode \
        NSP [scaled $source $vbp_current] \
        NCP [scaled $cascode $vbp_current] \
        NST [scaled $source $vtail_current] \
        NCT [scaled $cascode $vtail_current] \
        DP  $diode(VBP) \
        DN  $diode(VBN) \
        DT  $diode(VTAIL) \
        MPS [scaled $diode(VBP) $unit] \
        MPN [scaled $diode(VBP) [dict get $diode(VBN) id]] \
        NA  [dict get $nstack lower] \
        NB  [dict get $nstack upper] \
        PA  [dict get $pstack lower] \
        PB  [dict get $pstack upper] \
        CM  [vcmi_device] \
        SU  [dict create device $nmos w [value w_startup] l [value l_startup] id 0]]

    # PMOS mirrors take the replica's finger, stacks eight fingers
    set finger [expr {[dict get $diode(VBP) w] / [dict get $diode(VBP) ng]}]
    foreach name {MPS MPN} {
        dict set sizes $name ng [expr {max(1, int(round([dict get $sizes $name w] / $finger)))}]
    }
    foreach name {NB PB} {
        dict set sizes $name ng 8
    }
    dict for {name entry} $sizes {
        if {![dict exists $entry ng]} {
            dict set sizes $name ng 1
        }
        dict set sizes $name w [snap [dict get $entry w]]
    }
    return $sizes
}

# The lower IC of each stack that leaves the OTA's lower device of that
# side exactly the source margin at its worst corner, by bisection in
# ln IC; the margin rises with the IC
proc bias_design::sizes {} {
    set target $ota_design::source_margin
    set ic_lower [dict create n 1.0 p 1.0]
    foreach side {n p} {
        set low [expr {log(0.05)}]
        set high [expr {log(50.0)}]
        for {set k 0} {$k < 50} {incr k} {
            set middle [expr {($low + $high) / 2.0}]
            dict set ic_lower $side [expr {exp($middle)}]
            set worst [ota_margin [draw $ic_lower] $side]
            if {$worst < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        dict set ic_lower $side [expr {exp($high)}]
    }
    return [draw $ic_lower]
}

# Lowest margin over the corners of the OTA's lower device on one side
proc bias_design::ota_margin {sizes side} {
    set worst {}
    set name [string toupper [dict get {n NSRC p PSRC} $side]]
    foreach corner [dict keys [headroom::corners]] {
        set result [budget $sizes $corner]
        foreach row [dict get $result rows] {
            lassign $row row_name - vds need
            if {$row_name ne $name} { continue }
            set margin [expr {($vds - $need) / [dict get $result ut]}]
            if {$worst eq {} || $margin < $worst} {
                set worst $margin
            }
        }
    }
    return $worst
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

# |VGS| of a diode of the cell at a corner
proc bias_design::diode_vgs {entry corner} {
    return [headroom::vgs [dict get $entry device] [dict get $entry l] \
        [ic_at $entry [dict get $entry id] $corner] $corner]
}

# Drain-source voltage and U_T v_dssat of every cascoded device, in the
# cell and in the OTA, and the stack nodes, at one corner. The upper
# device of a stack is diode-connected, so it is saturated at any VDS and
# has no row.
proc bias_design::budget {sizes corner} {
    set unit [value unit]
    set conditions [dict get [headroom::corners] $corner]
    set ut [headroom::ut [dict get $conditions temp]]
    set vdd [dict get $conditions vdd]
    set rows {}
    set nodes [dict create]

    foreach {side cascode lower} $bias_design::cascodes {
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

        # OTA source under its cascode at the design currents
        set cas_entry [dict get [ota] $cascode]
        set low_entry [dict get [ota] $lower]
        set ic_cas [ic_at $cas_entry [dict get $cas_entry id] $corner]
        set ic_low [ic_at $low_entry [dict get $low_entry id] $corner]
        set vs [tiles::cascode_source $cas_entry $gate $ic_cas $corner]
        lappend rows [list $lower $corner $vs [expr {$ut * [headroom::vdssat_approx $ic_low]}] $ic_low]
    }

    # Sinks under the NMOS cascodes, drains at VBP, VCP and VTAIL
    set source [dict get $sizes MNS]
    set cascode [dict get $sizes MNC]
    set ic_source [ic_at $source $unit $corner]
    set ic_cascode [ic_at $cascode $unit $corner]
    set vs [tiles::cascode_source $cascode [dict get $nodes n_gate] $ic_cascode $corner]
    set drain [expr {$vdd - max([diode_vgs [dict get $sizes DP] $corner],
        [diode_vgs [dict get $sizes DT] $corner], [dict get $nodes p_gate])}]
    lappend rows [list MNS $corner $vs [expr {$ut * [headroom::vdssat_approx $ic_source]}] $ic_source]
    lappend rows [list MNC $corner [expr {$drain - $vs}] [expr {$ut * [headroom::vdssat_approx $ic_cascode]}] $ic_cascode]

    # OTA tail under the pair, the pair's gates at VCMI
    set pair [dict get [ota] PAIR]
    set tail [dict get [ota] TAIL]
    set vcmi [headroom::vgs [dict get $sizes CM device] [dict get $sizes CM l] \
        [ic_at [dict get $sizes CM] $unit $corner] $corner]
    set vsg [headroom::vgs [dict get $pair device] [dict get $pair l] \
        [ic_at $pair [dict get $pair id] $corner] $corner]
    set n [headroom::slope [dict get $pair device] [dict get $pair l] $corner]
    set ic_tail [ic_at $tail [dict get $tail id] $corner]
    lappend rows [list TAIL $corner [expr {($vdd - $vcmi - $vsg) / $n}] \
        [expr {$ut * [headroom::vdssat_approx $ic_tail]}] $ic_tail]
    dict set nodes vcmi $vcmi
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
    puts [format "  VREFB %.1f mV, VCN %.1f mV, VDD - VCP %.1f mV, P stack node %.1f mV" \
        [expr {[dict get $result nodes n_ref] * 1e3}] \
        [expr {[dict get $result nodes n_gate] * 1e3}] \
        [expr {[dict get $result nodes p_gate] * 1e3}] \
        [expr {[dict get $result nodes p_ref] * 1e3}]]

    puts "bias_design: replicas of the OTA sources"
    puts [format "  %-6s %-5s %-13s %7s %7s %4s %9s %12s" pin role device W/um L/um ng "I (uA)" "I/finger (nA)"]
    foreach {pin role} $bias_design::replicas name {DP DN DT} {
        set entry [dict get $sizes $name]
        set own [dict get [ota] $role]
        puts [format "  %-6s %-5s %-13s %7.2f %7.2f %4d %9.4f %7.2f/%.2f" $pin $role \
            [dict get $entry device] [expr {[dict get $entry w] * 1e6}] \
            [expr {[dict get $entry l] * 1e6}] [dict get $entry ng] \
            [expr {[dict get $entry id] * 1e6}] \
            [expr {[dict get $entry id] / [dict get $entry ng] * 1e9}] \
            [expr {[dict get $own id] / [dict get $own ng] * 1e9}]]
    }

    # IBIAS, VCN and VCP stacks, VCMI, and the three replicas
    set total [expr {4.0 * [value unit] + [dict get $sizes DP id]
        + [dict get $sizes DN id] + [dict get $sizes DT id]}]
    puts [format "bias_design: current %.3f uA of %.2f uA, IBIAS included" \
        [expr {$total * 1e6}] [expr {[value budget] * 1e6}]]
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
        lappend lines [format ".param W_%-3s  = %.3fu" $name [expr {[dict get $entry w] * 1e6}]]
        lappend lines [format ".param L_%-3s  = %.3fu" $name [expr {[dict get $entry l] * 1e6}]]
        lappend lines [format ".param NG_%-3s = %d" $name [dict get $entry ng]]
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
