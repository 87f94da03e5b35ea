# ----------------------------------------------------------------------
# ota_design.tcl: sizes and budgets of the folded-cascode OTA
# ----------------------------------------------------------------------

# tclsh lib/dsm2/ota_design.tcl [PARAMS]
#
# Prints the headroom, gain, current and noise budgets and writes the
# sizes to PARAMS (default cells/schematic/ota_params.spice).

package require Tcl 8.6

namespace eval ota_design {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    lappend ::auto_path [file join $root lib headroom]
}
package require headroom 0.1

namespace eval ota_design {
    variable nmos sg13_lv_nmos
    variable pmos sg13_lv_pmos
    variable design_corner slow_hot

    # Finger widths of the leaf units (m)
    variable finger {sg13_lv_nmos 4e-6 sg13_lv_pmos 2e-6}

    # Currents (A)
    variable tail_current   12e-6
    variable branch_current 4e-6

    # Role, device, current, IC at the design corner, L (m); the pair
    # is 40/1 um for flicker noise, whatever IC that gives
    variable roles {
        TAIL  pmos 12e-6 0.5 1e-6
        PAIR  pmos 6e-6  {}  1e-6
        NSRC  nmos 10e-6 0.2 5e-6
        NCAS  nmos 4e-6  0.1 2e-6
        PSRC  pmos 4e-6  0.2 1e-6
        PCAS  pmos 4e-6  0.1 1e-6
    }
    variable pair_width 40e-6

    # Common-mode feedback switches and clock inverters (m), on the
    # L = 0.5 um leaf units, the shortest that the kit's units hold
    variable switches {
        SWN  {w 1e-6 l 0.5e-6 ng 1}
        SWP  {w 2e-6 l 0.5e-6 ng 1}
    }

    # Capacitors in whole 5 x 5 um units of the cap_array tile (m count)
    variable capacitors {
        CMS  {w 5e-6 l 5e-6 m 6}
        CMR  {w 5e-6 l 5e-6 m 2}
    }
    variable mim_density 1.5e-3

    # Bench-only bias: each diode carries this share of its mirrored
    # current, and the cascode gates leave each lower device this much
    # above U_T v_dssat at the design corner (in U_T)
    variable bias_share 0.25
    variable bias_cascode_current 1e-6
    variable source_margin 0.25

    # Input common mode from the bias cell (V)
    variable vcmi 0.35
}

# ======================================================================
# Device helpers
# ======================================================================

proc ota_design::device_name {kind} {
    variable nmos
    variable pmos
    return [set $kind]
}

# W rounded up to whole fingers
proc ota_design::fingers {device width} {
    variable finger
    set unit [dict get $finger $device]
    set count [expr {max(1, int(ceil($width / $unit - 1e-9)))}]
    return [list [expr {$count * $unit}] $count]
}

# A bias diode narrower than one finger, to 10 nm
proc ota_design::narrow {device width} {
    variable finger
    if {$width > [dict get $finger $device]} {
        error "ota_design: a bias diode of $width m is wider than one finger"
    }
    return [expr {max(round($width * 1e8), 15) * 1e-8}]
}

proc ota_design::ic_at {device id width length corner} {
    set ispec [headroom::ispec $device $length $corner]
    return [expr {$id / ($ispec * $width / $length)}]
}

# gms / I_D = 1 / (U_T (q_s + 1))
proc ota_design::gms {id ic temp} {
    return [expr {$id / ([headroom::ut $temp] * ([headroom::qs $ic] + 1.0))}]
}

# IC whose |VGS| (source at the bulk) equals a target, by bisection in ln IC
proc ota_design::ic_for_vgs {device length target corner} {
    set low [expr {log(1e-3)}]
    set high [expr {log(1e3)}]
    if {[headroom::vgs $device $length [expr {exp($high)}] $corner] < $target} {
        error "ota_design: no IC up to 1000 gives |VGS| = $target V for\
            $device at L = $length m, $corner"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[headroom::vgs $device $length [expr {exp($middle)}] $corner] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2.0)}]
}

# gms/gds of the model; only sg13_lv_nmos at 0.5 and 2 um is in the
# study, so the 2 um figure stands in for longer nmos and for the pmos
proc ota_design::gain_of {device length ic corner} {
    variable nmos
    set ic [expr {min(max($ic, 0.1), 10.0)}]
    if {$device eq $nmos && abs($length - 0.5e-6) < 1e-9} {
        return [list [headroom::model_gain $nmos 0.5e-6 $ic $corner] model]
    }
    set source [expr {$device eq $nmos && abs($length - 2e-6) < 1e-9 ? "model" : "stand-in"}]
    return [list [headroom::model_gain $nmos 2e-6 $ic $corner] $source]
}

# ======================================================================
# Sizing
# ======================================================================

proc ota_design::size {} {
    variable roles
    variable design_corner
    variable pair_width
    variable switches
    variable capacitors

    set sizes {}
    foreach {role kind id ic length} $roles {
        set device [device_name $kind]
        if {$ic eq {}} {
            set width $pair_width
        } else {
            set width [dict get [headroom::size $device $id $ic $length $design_corner] w]
        }
        lassign [fingers $device $width] width count
        dict set sizes $role [dict create device $device id $id w $width \
            l $length ng $count]
    }
    dict for {role geometry} $switches {
        dict set sizes $role $geometry
    }
    dict for {role geometry} $capacitors {
        dict set sizes $role $geometry
    }
    return $sizes
}

# Diode sizes of the bench-only bias, at the design corner
proc ota_design::bench_bias {sizes} {
    variable design_corner
    variable bias_share
    variable bias_cascode_current
    variable source_margin
    variable vcmi
    variable nmos
    variable pmos

    set temp [dict get [dict get [headroom::corners] $design_corner] temp]
    set ut [headroom::ut $temp]
    set bias {}

    # Mirrors of the tail and of both sources
    foreach {pin role} {VTAIL TAIL VBN NSRC VBP PSRC} {
        set device [dict get $sizes $role device]
        set count [expr {max(1, int(round([dict get $sizes $role ng] * $bias_share)))}]
        set share [expr {double($count) / [dict get $sizes $role ng]}]
        dict set bias $pin [dict create device $device \
            id [expr {[dict get $sizes $role id] * $share}] \
            w [expr {$count * [dict get $sizes $role w] / [dict get $sizes $role ng]}] \
            l [dict get $sizes $role l] ng $count]
    }

    # Cascode gates: |VGS| of the cascode plus n times the lower device's
    # drain voltage, reached by a diode at a higher IC
    foreach {pin cascode lower} {VCN NCAS NSRC VCP PCAS PSRC} {
        set device [dict get $sizes $cascode device]
        set length [dict get $sizes $cascode l]
        set ic_cas [ic_at $device [dict get $sizes $cascode id] \
            [dict get $sizes $cascode w] $length $design_corner]
        set ic_low [ic_at [dict get $sizes $lower device] [dict get $sizes $lower id] \
            [dict get $sizes $lower w] [dict get $sizes $lower l] $design_corner]
        set drain [expr {$ut * ([headroom::vdssat_approx $ic_low] + $source_margin)}]
        set target [expr {[headroom::vgs $device $length $ic_cas $design_corner]
            + [headroom::slope $device $length $design_corner] * $drain}]
        set ic_diode [ic_for_vgs $device $length $target $design_corner]
        set width [expr {$bias_cascode_current
            / ($ic_diode * [headroom::ispec $device $length $design_corner]) * $length}]
        dict set bias $pin [dict create device $device id $bias_cascode_current \
            w [narrow $device $width] l $length ng 1]
    }

    # Input common mode: an nmos diode at 0.35 V at tt
    set length 2e-6
    set ic_cmi [ic_for_vgs $nmos $length $vcmi tt]
    set width [expr {$bias_cascode_current / ($ic_cmi * [headroom::ispec $nmos $length tt]) * $length}]
    dict set bias VCMI [dict create device $nmos id $bias_cascode_current \
        w [narrow $nmos $width] l $length ng 1]
    return $bias
}

# ======================================================================
# Budgets at one corner
# ======================================================================

# Drain voltages predicted from the bench bias, each device's U_T
# v_dssat, the output range and the gain
proc ota_design::corner_budget {sizes bias corner} {
    variable vcmi
    set conditions [dict get [headroom::corners] $corner]
    set temp [dict get $conditions temp]
    set vdd [dict get $conditions vdd]
    set ut [headroom::ut $temp]

    set result {}
    dict for {role entry} $sizes {
        if {![dict exists $entry id]} { continue }
        set ic [ic_at [dict get $entry device] [dict get $entry id] \
            [dict get $entry w] [dict get $entry l] $corner]
        dict set result $role ic $ic
        dict set result $role need [expr {$ut * [headroom::vdssat_approx $ic]}]
    }

    # Bias diodes at this corner
    dict for {pin entry} $bias {
        set ic [ic_at [dict get $entry device] [dict get $entry id] \
            [dict get $entry w] [dict get $entry l] $corner]
        dict set result bias $pin [headroom::vgs [dict get $entry device] \
            [dict get $entry l] $ic $corner]
    }

    # Lower devices under their cascodes
    foreach {cascode lower pin} {NCAS NSRC VCN PCAS PSRC VCP} {
        set entry [dict get $sizes $cascode]
        set gate [dict get $result bias $pin]
        set vgs [headroom::vgs [dict get $entry device] [dict get $entry l] \
            [dict get $result $cascode ic] $corner]
        set n [headroom::slope [dict get $entry device] [dict get $entry l] $corner]
        dict set result $lower vds [expr {($gate - $vgs) / $n}]
    }

    # Tail under the pair, the pair's bulk at VDD
    set pair [dict get $sizes PAIR]
    set vsg [headroom::vgs [dict get $pair device] [dict get $pair l] \
        [dict get $result PAIR ic] $corner]
    set n [headroom::slope [dict get $pair device] [dict get $pair l] $corner]
    set input_cm [dict get $result bias VCMI]
    dict set result TAIL vds [expr {($vdd - $input_cm - $vsg) / $n}]

    # Output range of each side, each cascode at its own v_dssat
    set low [expr {[dict get $result NSRC vds] + [dict get $result NCAS need]}]
    set high [expr {$vdd - [dict get $result PSRC vds] - [dict get $result PCAS need]}]
    dict set result swing [expr {2.0 * ($high - $low)}]
    dict set result low $low
    dict set result high $high

    # gm1 (R_N || R_P) with the model's gms/gds
    set gm1 [expr {[gms [dict get $pair id] [dict get $result PAIR ic] $temp]
        / [headroom::slope [dict get $pair device] [dict get $pair l] $corner]}]
    set conductance {}
    set sources {}
    foreach role {PAIR NSRC NCAS PSRC PCAS} {
        set entry [dict get $sizes $role]
        set ic [dict get $result $role ic]
        lassign [gain_of [dict get $entry device] [dict get $entry l] $ic $corner] ratio source
        set gms [gms [dict get $entry id] $ic $temp]
        dict set conductance $role [expr {$gms / $ratio}]
        dict set result $role ratio $ratio
        dict set result $role source $source
    }
    set lower_n [expr {1.0 / ([dict get $conductance NSRC] + [dict get $conductance PAIR])}]
    set r_n [expr {[dict get $result NCAS ratio] * $lower_n}]
    set r_p [expr {[dict get $result PCAS ratio] / [dict get $conductance PSRC]}]
    set r_out [expr {$r_n * $r_p / ($r_n + $r_p)}]
    dict set result gm1 $gm1
    dict set result r_n $r_n
    dict set result r_p $r_p
    dict set result gain_db [expr {20.0 * log10($gm1 * $r_out)}]

    # Thermal noise, input-referred over 10 Hz .. 10 kHz, gamma = n / 2
    # of weak inversion; flicker is left to the noise bench
    set k 1.380649e-23
    set kelvin [expr {$temp + 273.15}]
    set gm_n [expr {[gms [dict get $sizes NSRC id] [dict get $result NSRC ic] $temp]
        / [headroom::slope [dict get $sizes NSRC device] [dict get $sizes NSRC l] $corner]}]
    set gm_p [expr {[gms [dict get $sizes PSRC id] [dict get $result PSRC ic] $temp]
        / [headroom::slope [dict get $sizes PSRC device] [dict get $sizes PSRC l] $corner]}]
    set gamma [expr {$n / 2.0}]
    set density [expr {2.0 * 4.0 * $k * $kelvin * $gamma / $gm1
        * (1.0 + $gm_n / $gm1 + $gm_p / $gm1)}]
    dict set result noise_uv [expr {1e6 * sqrt($density * (10e3 - 10.0))}]
    dict set result vdd $vdd
    dict set result ut $ut
    return $result
}

# ======================================================================
# Output
# ======================================================================

proc ota_design::write_params {path sizes} {
    set lines [list \
        "* GENERATED by lib/dsm2/ota_design.tcl, do not edit by hand." \
        "* ota_params.spice: sizes of the ota schematic"]
    dict for {role entry} $sizes {
        foreach key {w l ng m} {
            if {![dict exists $entry $key]} { continue }
            set value [dict get $entry $key]
            if {$key ni {ng m}} {
                set value [format %gu [expr {round($value * 1e8) / 100.0}]]
            }
            lappend lines [format ".param %-8s = %s" ${role}_[string toupper $key] $value]
        }
    }
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
}

proc ota_design::main {argv} {
    variable root
    variable design_corner
    variable tail_current
    variable branch_current
    variable mim_density

    set path [file join $root cells schematic ota_params.spice]
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] > 1} {
        puts stderr "usage: tclsh lib/dsm2/ota_design.tcl ?PARAMS?"
        return 1
    }

    set sizes [size]
    set bias [bench_bias $sizes]
    set corners [headroom::corners]

    # Sizes
    puts "ota_design: sized at $design_corner"
    puts [format "  %-6s %-13s %8s %8s %5s %7s" role device W/um L/um ng IC]
    dict for {role entry} $sizes {
        if {![dict exists $entry device]} { continue }
        set ic [ic_at [dict get $entry device] [dict get $entry id] \
            [dict get $entry w] [dict get $entry l] $design_corner]
        puts [format "  %-6s %-13s %8.2f %8.2f %5d %7.3f" $role [dict get $entry device] \
            [expr {[dict get $entry w] * 1e6}] [expr {[dict get $entry l] * 1e6}] \
            [dict get $entry ng] $ic]
    }
    foreach role {CMS CMR} {
        set entry [dict get $sizes $role]
        puts [format "  %-6s cap_cmim %d x %4.1f x %4.1f um, %5.1f fF" $role \
            [dict get $entry m] [expr {[dict get $entry w] * 1e6}] [expr {[dict get $entry l] * 1e6}] \
            [expr {[dict get $entry m] * [dict get $entry w] * [dict get $entry l] * 1e12 * $mim_density * 1e3}]]
    }

    puts "ota_design: bench-only bias diodes"
    dict for {pin entry} $bias {
        puts [format "  %-6s %-13s %6.2f uA  W %7.2f um  L %4.2f um  ng %3d" $pin \
            [dict get $entry device] [expr {[dict get $entry id] * 1e6}] \
            [expr {[dict get $entry w] * 1e6}] [expr {[dict get $entry l] * 1e6}] \
            [dict get $entry ng]]
    }

    # Headroom at every corner
    set failed 0
    puts "ota_design: headroom, drain voltage against U_T v_dssat (mV)"
    puts [format "  %-13s %13s %13s %13s %9s" corner TAIL NSRC PSRC swing/Vpp]
    dict for {corner conditions} $corners {
        set budget [corner_budget $sizes $bias $corner]
        set row [format "  %-13s" $corner]
        foreach role {TAIL NSRC PSRC} {
            set vds [dict get $budget $role vds]
            set need [dict get $budget $role need]
            append row [format " %6.1f/%6.1f" [expr {$vds * 1e3}] [expr {$need * 1e3}]]
            if {$vds < $need} {
                set failed 1
                append row "!"
            }
        }
        append row [format " %9.3f" [dict get $budget swing]]
        puts $row
    }

    # Gain, current and noise at the design corner
    set budget [corner_budget $sizes $bias $design_corner]
    puts "ota_design: gain at $design_corner, gms/gds of the model"
    foreach role {PAIR NSRC NCAS PSRC PCAS} {
        puts [format "  %-6s IC %6.3f  gms/gds %6.2f (%s)" $role \
            [dict get $budget $role ic] [dict get $budget $role ratio] \
            [dict get $budget $role source]]
    }
    puts [format "  gm1 %.2f uS, R_N %.1f MOhm, R_P %.1f MOhm, gain %.1f dB" \
        [expr {[dict get $budget gm1] * 1e6}] [expr {[dict get $budget r_n] * 1e-6}] \
        [expr {[dict get $budget r_p] * 1e-6}] [dict get $budget gain_db]]
    puts [format "  swing %.3f Vpp, each output %.3f .. %.3f V" [dict get $budget swing] \
        [dict get $budget low] [dict get $budget high]]
    puts [format "ota_design: current %.1f uA (tail %.1f, output branches 2 x %.1f), boosters 0" \
        [expr {($tail_current + 2.0 * $branch_current) * 1e6}] \
        [expr {$tail_current * 1e6}] [expr {$branch_current * 1e6}]]
    puts [format "ota_design: thermal noise %.2f uV rms input-referred, 10 Hz .. 10 kHz" \
        [dict get $budget noise_uv]]

    if {$failed} {
        puts stderr "ota_design: a device lacks U_T v_dssat at some corner (marked !)"
        return 1
    }
    write_params $path $sizes
    puts "ota_design: wrote $path"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ota_design::main $::argv]
}
