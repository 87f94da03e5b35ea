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

# IBIAS (unit, A) feeds the VBN replica, and every NMOS sink is a copy
# of that replica under a cascode at VCN, so each sink's drain sits where
# the OTA's folding source sits. The series-ratio stacks put the drain of
# their lower device at U_T v_dssat(ic_lower, alpha) with r = q_d/q_s =
# exp(-4.5). Each stack takes the length of the OTA cascode that its gate
# drives, and its current, in whole steps of a mirror finger, and its
# lower finger count are searched so that the OTA's own lower device
# lands at the source margin of its side (in U_T, by this script's EKV
# estimate) at the worst corner. The NMOS target sits below zero
# because the EKV estimate puts the folding node about 15 mV below the
# simulated one; the bias datasheet gives the simulated margin.
set bias_design::point {
    unit              1e-6
    budget            10e-6
    vcmi              0.35
    l_vcmi            5e-6
    r_lower           0.011108997
    stack_steps_low   4
    stack_steps_high  24
    stack_lowers      {1 2 3}
    margin_n          -0.3
    margin_p          0.25
    shift_series      3
    pulls             2
}

# Leaf unit of each kind of device; the replicas take the unit of the
# OTA device that they copy
set bias_design::units {
    sink      nmos_w4_l5
    cascode   nmos_w4_l2
    shift     nmos_w1_l5
    pshift    nmos_w4_l5
    nstack    nmos_src
    nupper    nmos_w4_l2
    pstack    pmos_w2_l1
    vcmi      nmos_w1_l5
    startup   nmos_w1_l5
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
proc bias_design::alpha_of {lower upper} {
    set s_lower [expr {[dict get $lower w] / [dict get $lower l]}]
    set s_upper [expr {[dict get $upper w] / [dict get $upper l]}]
    return [expr {$s_lower / ($s_lower + $s_upper)}]
}

# ======================================================================
# Whole leaf fingers
# ======================================================================

# A device of count fingers of a kit unit, carrying id
proc bias_design::fingers {key count id} {
    if {$count < 1} {
        fail "a device of [kit::get units $key cell] needs at least one finger, got $count"
    }
    set unit [kit::get units $key]
    return [dict create device [dict get $unit device] unit $key \
        w [expr {$count * [dict get $unit w] * 1e-6}] \
        l [expr {[dict get $unit l] * 1e-6}] ng $count id $id]
}

# The kit unit of an OTA device, by its device, finger width and length
proc bias_design::unit_of {entry} {
    set finger [expr {[dict get $entry w] / [dict get $entry ng] * 1e6}]
    set length [expr {[dict get $entry l] * 1e6}]
    dict for {key unit} $::kit::units {
        if {[dict get $unit device] eq [dict get $entry device]
                && abs([dict get $unit w] - $finger) < 1e-6
                && abs([dict get $unit l] - $length) < 1e-6} {
            return $key
        }
    }
    fail "no leaf unit of the kit is a [format %g $finger] um finger of\
        [dict get $entry device] at L = [format %g $length] um"
}

# Whole fingers nearest to width for the unit of one role
proc bias_design::count_for {key width} {
    return [expr {max(1, int(round($width / ([kit::get units $key w] * 1e-6))))}]
}

# Fingers of an OTA device at its own current per finger, nearest to
# carrying id
proc bias_design::replica {role id} {
    set entry [dict get [ota] $role]
    set per_finger [expr {[dict get $entry id] / [dict get $entry ng]}]
    set count [expr {max(1, int(round($id / $per_finger)))}]
    return [fingers [unit_of $entry] $count $id]
}

# ======================================================================
# Sizes
# ======================================================================

proc bias_design::vcmi_width {} {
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
    return [dict get [headroom::size $device [value unit] [expr {exp($low)}] $l tt] w]
}

# Fingers of a cascode unit at the current per finger of an OTA cascode
proc bias_design::cascode_for {role key id} {
    set entry [dict get [ota] $role]
    set per_finger [expr {[dict get $entry id] / [dict get $entry ng]}]
    return [fingers $key [expr {max(1, int(round($id / $per_finger)))}] $id]
}

# Even count nearest to a number of fingers, at least two, so that every
# device of a common-centroid array has pairs of units about its centre
proc bias_design::even {count} {
    return [expr {max(2, 2 * int(round($count / 2.0)))}]
}

# Sizes for the stacks' currents in steps and lower finger counts, by
# side.  IBIAS splits between the VBN replica and its pull-down unit at
# one current per finger, the sink step, and every NMOS sink is a whole
# number of sink steps.  The PMOS mirrors take the finger of the VBP
# replica, so the NMOS stack takes its current in steps of a PMOS finger
# and the PMOS stack in sink steps.
proc bias_design::draw {stack_steps lower_counts} {
    variable units
    set unit [value unit]
    set pulls [value pulls]

    # VBN replica at the folding source's current per finger, with its
    # pull-down units, its level shift, and a cascode at VCN of as many
    # fingers as the replica
    set nsrc [dict get [ota] NSRC]
    set per_finger [expr {[dict get $nsrc id] / [dict get $nsrc ng]}]
    set total [expr {max($pulls + 2, int(round($unit / $per_finger)))}]
    set sink_step [expr {$unit / $total}]
    set replica_count [expr {$total - $pulls}]
    set sink_key [dict get $units sink]
    set cascode_key [dict get $units cascode]
    set vbn [fingers [unit_of $nsrc] $replica_count [expr {$replica_count * $sink_step}]]

    # VBP replica under a cascode at VCP, its pull-up units and level shift
    set vbp [replica PSRC $unit]
    set mirror_step [expr {$unit / [dict get $vbp ng]}]
    set vbp_cascode [cascode_for PCAS [dict get $vbp unit] $unit]
    set vbp_pull [fingers [dict get $vbp unit] $pulls [expr {$pulls * $mirror_step}]]
    set vtail [replica TAIL $unit]

    # Sinks on VBN, each under a cascode at VCN of its own count, so
    # that every sink's drain sits where the replica's does
    set sink_vbp [even [expr {($unit + [dict get $vbp_pull id]) / $sink_step}]]
    set sink_tail [even [expr {$unit / $sink_step}]]
    set sinks [dict create DNC [fingers $cascode_key $replica_count [dict get $vbn id]]]
    foreach {name cascode steps} [list NSP NCP $sink_vbp NST NCT $sink_tail \
            NSS NCS [dict get $stack_steps p]] {
        set id [expr {$steps * $sink_step}]
        dict set sinks $name [fingers $sink_key $steps $id]
        dict set sinks $cascode [fingers $cascode_key $steps $id]
    }

    # Stacks: the upper device's fingers set alpha for r_lower at the
    # lower device's IC
    foreach side {n p} key [list [dict get $units nstack] [dict get $units pstack]] \
            upper_key [list [dict get $units nupper] [dict get $units pstack]] \
            step [list $mirror_step $sink_step] {
        set current [expr {[dict get $stack_steps $side] * $step}]
        set lower [fingers $key [dict get $lower_counts $side] $current]
        set a [alpha [ic_at $lower {} tt] [value r_lower]]
        set upper_width [expr {[dict get $lower w] * (1.0 - $a) / $a}]
        set upper_count [count_for $upper_key $upper_width]
        set stack($side) [dict create lower $lower \
            upper [fingers $upper_key $upper_count $current]]
    }
    set n_steps [dict get $stack_steps n]

    # VCMI diode of one finger, fed at the density of its sized width
    set cmi [fingers [dict get $units vcmi] 1 0.0]
    set cmi_steps [expr {max(1, int(round([dict get $cmi w] / [vcmi_width] * $unit / $mirror_step)))}]
    dict set cmi id [expr {$cmi_steps * $mirror_step}]

    set vbp_key [dict get $vbp unit]
    return [dict create \
        DN  $vbn \
        DNC [dict get $sinks DNC] \
        DNK [fingers $sink_key $pulls [expr {$pulls * $sink_step}]] \
        DNL [fingers [dict get $units shift] 1 [expr {$pulls * $sink_step}]] \
        NSP [dict get $sinks NSP] \
        NCP [dict get $sinks NCP] \
        NST [dict get $sinks NST] \
        NCT [dict get $sinks NCT] \
        NSS [dict get $sinks NSS] \
        NCS [dict get $sinks NCS] \
        DP  $vbp \
        DPC $vbp_cascode \
        DPK $vbp_pull \
        DPL [fingers [dict get $units pshift] 1 [dict get $vbp_pull id]] \
        DT  $vtail \
        MPS [fingers $vbp_key $n_steps [expr {$n_steps * $mirror_step}]] \
        MPC [fingers $vbp_key $cmi_steps [dict get $cmi id]] \
        NA  [dict get $stack(n) lower] \
        NB  [dict get $stack(n) upper] \
        PA  [dict get $stack(p) lower] \
        PB  [dict get $stack(p) upper] \
        CM  $cmi \
        SU  [fingers [dict get $units startup] 1 0.0]]
}

# Each stack's current, in steps, and lower finger count that leave the
# OTA's lower device of that side the least margin at or above the
# side's target at its worst corner, with the stack's own lower device
# saturated at every corner; check then holds every row to its floor
proc bias_design::sizes {} {
    set steps [dict create n 16 p 14]
    set lowers [dict create n 2 p 1]
    foreach side {n p} {
        set target [value margin_$side]
        set best {}
        foreach count [value stack_lowers] {
            dict set lowers $side $count
            for {set step [value stack_steps_low]} {$step <= [value stack_steps_high]} {incr step 2} {
                dict set steps $side $step
                set sizes [draw $steps $lowers]
                lassign [row_margins $sizes [list [dict get {n NSRC p PSRC} $side] \
                    [string toupper $side]A]] margin lower
                if {$margin < $target || $lower < 0.0} { continue }
                if {$best eq {} || $margin < [lindex $best 0] - 1e-6} {
                    set best [list $margin $step $count]
                }
            }
        }
        if {$best eq {}} {
            fail "no $side stack current and lower finger count meet the source margin"
        }
        dict set steps $side [lindex $best 1]
        dict set lowers $side [lindex $best 2]
    }
    return [draw $steps $lowers]
}

# Lowest margin over the corners of each named row of the budget, in
# the order of names, from one budget a corner
proc bias_design::row_margins {sizes names} {
    set worst [dict create]
    foreach corner [dict keys [headroom::corners]] {
        set result [budget $sizes $corner]
        foreach row [dict get $result rows] {
            lassign $row row_name - vds need
            if {$row_name ni $names} { continue }
            set margin [expr {($vds - $need) / [dict get $result ut]}]
            if {![dict exists $worst $row_name] || $margin < [dict get $worst $row_name]} {
                dict set worst $row_name $margin
            }
        }
    }
    return [lmap name $names { dict get $worst $name }]
}

# ======================================================================
# Corner budget
# ======================================================================

# IC of a drawn device at a corner, at its own current by default
proc bias_design::ic_at {entry {id {}} corner} {
    if {$id eq {}} {
        set id [dict get $entry id]
    }
    set device [dict get $entry device]
    set l [dict get $entry l]
    return [expr {$id / ([headroom::ispec $device $l $corner]
        * [dict get $entry w] / $l)}]
}

# Gate voltage (from the source rail, V) that puts a device of ic with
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
        [ic_at $entry {} $corner] $corner]
}

proc bias_design::need {ic ut} {
    return [expr {$ut * [headroom::vdssat_approx $ic]}]
}

# Level shift of the VBN replica: shift_series units of one finger in
# series, taken as one device of that many times the unit's length, its
# source at vs
proc bias_design::shift_gate {entry vs corner} {
    set series [value shift_series]
    set device [dict get $entry device]
    set l [dict get $entry l]
    set ic [expr {[dict get $entry id] / ([headroom::ispec $device $l $corner]
        * [dict get $entry w] / ($l * $series))}]
    return [gate_for $entry $vs $ic $corner]
}

# Drain-source voltage and U_T v_dssat of every cascoded device, in the
# cell and in the OTA, and the stack nodes, at one corner. The upper
# device of a stack is diode-connected, so it is saturated at any VDS and
# has no row.  PMOS voltages are taken from VDD.
proc bias_design::budget {sizes corner} {
    set conditions [dict get [headroom::corners] $corner]
    set ut [headroom::ut [dict get $conditions temp]]
    set vdd [dict get $conditions vdd]
    set rows {}
    set nodes [dict create]

    foreach {side cascode lower} $bias_design::cascodes {
        set upper [string toupper $side]
        set lower_entry [dict get $sizes ${upper}A]
        set upper_entry [dict get $sizes ${upper}B]
        set a [alpha_of $lower_entry $upper_entry]

        # Lower device, forward IC from the current it passes at alpha
        set ic_lower [expr {[ic_at $lower_entry {} $corner] / (1.0 - $a)}]
        set ic_upper [ic_at $upper_entry {} $corner]
        set refer [expr {$ut * [headroom::vdssat $ic_lower $a]}]
        set gate [gate_for $upper_entry $refer $ic_upper $corner]
        dict set nodes ${side}_ref $refer
        dict set nodes ${side}_gate $gate
        lappend rows [list ${upper}A $corner $refer [need $ic_lower $ut] $ic_lower]

        # OTA source under its cascode at the design currents
        set cas_entry [dict get [ota] $cascode]
        set low_entry [dict get [ota] $lower]
        set ic_cas [ic_at $cas_entry {} $corner]
        set ic_low [ic_at $low_entry {} $corner]
        set vs [tiles::cascode_source $cas_entry $gate $ic_cas $corner]
        dict set nodes ${side}_source $vs
        lappend rows [list $lower $corner $vs [need $ic_low $ut] $ic_low]
    }
    set vcn [dict get $nodes n_gate]
    set vcp [dict get $nodes p_gate]

    # VBN replica under its cascode; IBIAS sits a level shift above VBN
    set replica [dict get $sizes DN]
    set cascode [dict get $sizes DNC]
    set ic_replica [ic_at $replica {} $corner]
    set ic_cascode [ic_at $cascode {} $corner]
    set vbn [diode_vgs $replica $corner]
    set fold [tiles::cascode_source $cascode $vcn $ic_cascode $corner]
    set ibias [shift_gate [dict get $sizes DNL] $vbn $corner]
    dict set nodes vbn $vbn
    dict set nodes ibias $ibias
    lappend rows [list DN $corner $fold [need $ic_replica $ut] $ic_replica]
    lappend rows [list DNC $corner [expr {$ibias - $fold}] [need $ic_cascode $ut] $ic_cascode]

    # VBP replica under its cascode; its cascode's drain sits a level
    # shift (source at the drain, with its body effect) below VBP
    set replica [dict get $sizes DP]
    set cascode [dict get $sizes DPC]
    set ic_replica [ic_at $replica {} $corner]
    set ic_cascode [ic_at $cascode {} $corner]
    set vbp [expr {$vdd - [diode_vgs $replica $corner]}]
    set vsd [tiles::cascode_source $cascode $vcp $ic_cascode $corner]
    set shift [dict get $sizes DPL]
    set drain_p [tiles::cascode_source $shift $vbp [ic_at $shift {} $corner] $corner]
    dict set nodes vbp $vbp
    dict set nodes vbp_drain $drain_p
    lappend rows [list DP $corner $vsd [need $ic_replica $ut] $ic_replica]
    lappend rows [list DPC $corner [expr {$vdd - $vsd - $drain_p}] [need $ic_cascode $ut] $ic_cascode]

    # Sinks on VBN under their cascodes at VCN, drains at the VBP
    # replica's cascode, VTAIL and VCP
    set vtail [expr {$vdd - [diode_vgs [dict get $sizes DT] $corner]}]
    foreach {sink cascode drain} [list NSP NCP $drain_p NST NCT $vtail NSS NCS [expr {$vdd - $vcp}]] {
        set ic_sink [ic_at [dict get $sizes $sink] {} $corner]
        set ic_cascode [ic_at [dict get $sizes $cascode] {} $corner]
        set vs [tiles::cascode_source [dict get $sizes $cascode] $vcn $ic_cascode $corner]
        lappend rows [list $sink $corner $vs [need $ic_sink $ut] $ic_sink]
        lappend rows [list $cascode $corner [expr {$drain - $vs}] [need $ic_cascode $ut] $ic_cascode]
    }

    # OTA tail under the pair, the pair's gates at VCMI
    set pair [dict get [ota] PAIR]
    set tail [dict get [ota] TAIL]
    set vcmi [diode_vgs [dict get $sizes CM] $corner]
    set vsg [headroom::vgs [dict get $pair device] [dict get $pair l] \
        [ic_at $pair {} $corner] $corner]
    set n [headroom::slope [dict get $pair device] [dict get $pair l] $corner]
    set ic_tail [ic_at $tail {} $corner]
    lappend rows [list TAIL $corner [expr {($vdd - $vcmi - $vsg) / $n}] [need $ic_tail $ut] $ic_tail]
    dict set nodes vcmi $vcmi
    return [dict create rows $rows nodes $nodes ut $ut vdd $vdd]
}

# Every row at or above its floor: zero, or for the devices whose drains
# sit at the folding node the NMOS target when that lies below zero,
# because the simulated margin of the bias datasheet is the one that holds
proc bias_design::floor {name} {
    if {$name in {NSRC DN NSP NST NSS}} {
        return [expr {min(0.0, [value margin_n])}]
    }
    return 0.0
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
            if {$margin < [floor $name] - 1e-9} {
                fail "at $corner $name has [format %.1f [expr {$vds * 1e3}]] mV\
                    of drain-source voltage, [format %.2f [expr {-$margin}]] U_T\
                    below U_T v_dssat of [format %.1f [expr {$need * 1e3}]] mV"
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

# Current from VDD: IBIAS, the sinks on VBN and the PMOS mirrors
proc bias_design::total_current {sizes} {
    set total [value unit]
    foreach name {NSP MPS NSS NST MPC} {
        set total [expr {$total + [dict get $sizes $name id]}]
    }
    return $total
}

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
    puts [format "  VREFB %.1f mV, VCN %.1f mV, VDD - VCP %.1f mV, VBN %.1f mV, IBIAS %.1f mV, VBP %.1f mV" \
        [expr {[dict get $result nodes n_ref] * 1e3}] \
        [expr {[dict get $result nodes n_gate] * 1e3}] \
        [expr {[dict get $result nodes p_gate] * 1e3}] \
        [expr {[dict get $result nodes vbn] * 1e3}] \
        [expr {[dict get $result nodes ibias] * 1e3}] \
        [expr {[dict get $result nodes vbp] * 1e3}]]

    puts "bias_design: devices in whole leaf fingers"
    puts [format "  %-4s %-13s %7s %6s %4s %9s" name unit W/um L/um ng "I (uA)"]
    dict for {name entry} $sizes {
        puts [format "  %-4s %-13s %7.2f %6.2f %4d %9.4f" $name [dict get $entry unit] \
            [expr {[dict get $entry w] * 1e6}] [expr {[dict get $entry l] * 1e6}] \
            [dict get $entry ng] [expr {[dict get $entry id] * 1e6}]]
    }

    puts "bias_design: replicas of the OTA sources"
    puts [format "  %-6s %-5s %4s %9s %14s" pin role ng "I (uA)" "I/finger (nA)"]
    foreach {pin role} $bias_design::replicas name {DP DN DT} {
        set entry [dict get $sizes $name]
        set own [dict get [ota] $role]
        puts [format "  %-6s %-5s %4d %9.4f %7.2f/%.2f" $pin $role [dict get $entry ng] \
            [expr {[dict get $entry id] * 1e6}] \
            [expr {[dict get $entry id] / [dict get $entry ng] * 1e9}] \
            [expr {[dict get $own id] / [dict get $own ng] * 1e9}]]
    }

    set total [total_current $sizes]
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
        lappend vgs [format "%s %.0f" $corner [expr {1e3 * [diode_vgs [dict get $sizes CM] $corner]}]]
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
