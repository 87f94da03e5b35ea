# ----------------------------------------------------------------------
# test_ota.tcl: ota_dc figures on synthetic and simulated runs
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

load_simulation
package require ota_measure 0.1

set netlist [file join $root build schematic ota.spice]
set bias_netlist [file join $root build schematic bias.spice]
set limits_path [file join $root signoff dsm2.limits.toml]
set config_path [file join $root signoff dsm2.toml]

# ======================================================================
# Helpers
# ======================================================================

# Step gain in dB at a step centre: flat, then falling linearly by
# slope dB/V beyond a knee
proc profile {flat knee slope centre} {
    return [expr {$flat - $slope * max(0.0, abs($centre) - $knee)}]
}

# Synthetic ota_dc.dat. Outputs run from -1.04 V in 0.08 V steps, one a
# sample time of ota_measure, so that step centres fall at -1.00, -0.92
# .. 1.00 V; each step's error follows from its gain. The virtual ground
# starts 2 mV off to show that an offset does not matter. shift moves
# every output, and commons gives the output common mode of each sample
# (0.6 V, the vcm column, where it is empty).
proc write_case {name gains {extra {}} {shift 0.0} {commons {}}} {
    global scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    set outputs {}
    set errors {}
    set out -1.04
    set error 2e-3
    lappend outputs [expr {$out + $shift}]
    lappend errors $error
    foreach gain $gains {
        set out [expr {$out + 0.08}]
        set error [expr {$error + 0.08 / pow(10.0, $gain / 20.0)}]
        lappend outputs [expr {$out + $shift}]
        lappend errors $error
    }
    if {$commons eq {}} {
        set commons [lrepeat [llength $outputs] 0.6]
    }
    set lines [list "time vout vx vcmo vcm" "0 0 0 0.6 0.6"]
    set k $ota_measure::first
    foreach out $outputs error $errors common $commons {
        set centre [expr {$k * $ota_measure::period + $ota_measure::offset}]
        foreach time_shift {-2e-9 -1e-9 1e-9 2e-9} {
            lappend lines [format "%.9e %.12e %.12e %.12e 0.6" \
                [expr {$centre + $time_shift}] $out $error $common]
        }
        incr k
    }
    set channel [open [file join $dir ota_dc.dat] w]
    puts $channel [join [concat $lines $extra] \n]
    close $channel
    return $dir
}

proc centres {} {
    set list {}
    for {set j 0} {$j < 26} {incr j} {
        lappend list [expr {-1.0 + 0.08 * $j}]
    }
    return $list
}

# Gains of a profile at every step centre
proc gains_of {flat knee slope} {
    set list {}
    foreach centre [centres] {
        lappend list [profile $flat $knee $slope $centre]
    }
    return $list
}

# The bench deck under one corner's models with copies of the netlists,
# patched or not, run by ngspice; control lines may be added before and
# after its run
proc run_bench {name corner {patch {}} {before {}} {after {}}} {
    global root scratch netlist bias_netlist
    set body [bench_lines [file join $root benches ota_dc.sp]]
    set at [lsearch -exact $body run]
    if {$at < 0} {
        error "benches/ota_dc.sp has no 'run' line in its control block"
    }
    set body [linsert $body [expr {$at + 1}] {*}$after]
    set body [linsert $body $at {*}$before]
    set dir [bench_deck [file join $scratch $name] "* test_ota: ota_dc on $name at $corner" \
        $corner [list ota.spice $netlist bias.spice $bias_netlist] $body $patch]
    spice::run $dir
    return $dir
}

# ======================================================================
# Cases just past each limit
# ======================================================================

set gain_limit  [spec_limit $limits_path ota_dc.gain_db min]
set swing_limit [spec_limit $limits_path ota_dc.swing_vpp min]
set cm_limit    [spec_limit $config_path ota_dc.cm_error_mv max]

test limits {both rows have a numeric min} -body {
    list $gain_limit $swing_limit
} -result {50 0.9}

test cm-limit {the common-mode row has a numeric max} -body {
    set cm_limit
} -result 15

# A knee at 0.36 V puts the last step inside the window and the first
# outside on the falling slope, so the swing is 2 (0.36 + 3 / slope)
test gain-below {a flat 49.9 dB reads below the row} -body {
    set result [ota_measure::post [write_case gain_below [gains_of 49.9 0.36 31.58]]]
    set gain [dict get $result gain_db]
    list [expr {$gain < $gain_limit}] [format %.4f $gain]
} -result {1 49.9000}

test gain-above {a flat 50.1 dB meets the row} -body {
    set result [ota_measure::post [write_case gain_above [gains_of 50.1 0.36 31.58]]]
    set gain [dict get $result gain_db]
    list [expr {$gain >= $gain_limit}] [format %.4f $gain]
} -result {1 50.1000}

test swing-above {a window edge at 0.455 V reads 0.91 Vpp} -body {
    set result [ota_measure::post [write_case swing_above [gains_of 60 0.36 [expr {3.0 / 0.095}]]]]
    set swing [dict get $result swing_vpp]
    list [expr {$swing >= $swing_limit}] [format %.4f $swing]
} -result {1 0.9100}

test swing-below {a window edge at 0.445 V reads 0.89 Vpp} -body {
    set result [ota_measure::post [write_case swing_below [gains_of 60 0.36 [expr {3.0 / 0.085}]]]]
    set swing [dict get $result swing_vpp]
    list [expr {$swing < $swing_limit}] [format %.4f $swing]
} -result {1 0.8900}

# Every sample's common mode 15.1 mV above or 14.9 mV below VCM
test cm-above {a common mode 15.1 mV off reads past the row} -body {
    set commons [lrepeat 27 [expr {0.6 + 15.1e-3}]]
    set result [ota_measure::post [write_case cm_above [gains_of 55 0.36 30] {} 0.0 $commons]]
    set cm_error [dict get $result cm_error_mv]
    list [expr {$cm_error > $cm_limit}] [format %.3f $cm_error]
} -result {1 15.100}

test cm-below {a common mode 14.9 mV off meets the row} -body {
    set commons [lrepeat 27 [expr {0.6 - 14.9e-3}]]
    set result [ota_measure::post [write_case cm_below [gains_of 55 0.36 30] {} 0.0 $commons]]
    set cm_error [dict get $result cm_error_mv]
    list [expr {$cm_error <= $cm_limit}] [format %.3f $cm_error]
} -result {1 14.900}

# ======================================================================
# Lowest gain around midscale, in both orders
# ======================================================================

proc midscale_case {name low_side high_side} {
    set gains {}
    foreach centre [centres] {
        if {abs($centre + 0.04) < 1e-9} {
            lappend gains $low_side
        } elseif {abs($centre - 0.04) < 1e-9} {
            lappend gains $high_side
        } else {
            lappend gains 56.0
        }
    }
    return [dict get [ota_measure::post [write_case $name $gains]] gain_db]
}

test midscale-low-first {49.5 dB below midscale and 52 dB above give 49.5} -body {
    format %.3f [midscale_case low_first 49.5 52.0]
} -result 49.500

test midscale-low-second {52 dB below midscale and 49.5 dB above give 49.5} -body {
    format %.3f [midscale_case low_second 52.0 49.5]
} -result 49.500

test swing-lowest-side {the narrower side sets the edge on both orders} -body {
    set gains {}
    foreach centre [centres] {
        lappend gains [expr {$centre < 0
            ? [profile 55 0.36 [expr {3.0 / 0.095}] $centre]
            : [profile 55 0.20 [expr {3.0 / 0.095}] $centre]}]
    }
    set first [dict get [ota_measure::post [write_case lowest_a $gains]] swing_vpp]
    set mirrored [lreverse $gains]
    set second [dict get [ota_measure::post [write_case lowest_b $mirrored]] swing_vpp]
    list [format %.4f $first] [format %.4f $second]
} -result {0.7500 0.7500}

# Outputs shifted by -0.03 V put samples 13 and 14 either side of zero,
# and by 0.03 V samples 12 and 13, with sample 13 the nearer in both.
# It carries 12 mV of common-mode error and the other sample 4 mV, so a
# pick by side or by the smaller error reads 4 mV in one order or both.
proc cm_pick_case {name shift near far} {
    set commons [lrepeat 27 0.6]
    lset commons $near [expr {0.6 + 12e-3}]
    lset commons $far [expr {0.6 - 4e-3}]
    set dir [write_case $name [gains_of 56 0.36 30] {} $shift $commons]
    set result [ota_measure::post $dir]
    set sample [expr {round(([dict get $result midscale_s] - $ota_measure::offset)
        / $ota_measure::period) - $ota_measure::first}]
    list $sample [format %.3f [dict get $result cm_error_mv]]
}

test cm-pick-below {-0.03 V against 0.05 V takes the sample below zero} -body {
    cm_pick_case pick_below -0.03 13 14
} -result {13 12.000}

test cm-pick-above {-0.05 V against 0.03 V takes the sample above zero} -body {
    cm_pick_case pick_above 0.03 13 12
} -result {13 12.000}

test cm-no-samples {no samples fail} -body {
    errmsg {ota_measure::common_error {} {}}
} -match glob -result {*0 samples for 0 sample times*}

test cm-sample-without-vcm {a sample of vout and vx alone fails} -body {
    errmsg {ota_measure::common_error {{0.01 1e-5}} {4.3e-6}}
} -match glob -result {*a sample without vcmo and vcm*}

# ======================================================================
# Missing or garbled runs
# ======================================================================

test missing-file {no ota_dc.dat fails} -body {
    file mkdir [file join $scratch missing]
    errmsg {ota_measure::post [file join $scratch missing]}
} -match glob -result {*no waveform file*}

test garbled-field {a field that is not a number fails} -body {
    set dir [write_case garbled [gains_of 55 0.36 30] [list "1.6e-5 0.1x 0.0 0.6 0.6"]]
    errmsg {ota_measure::post $dir}
} -match glob -result {*is not a number*}

test garbled-vcm {a vcm field that is not a number fails} -body {
    set dir [write_case garbled_vcm [gains_of 55 0.36 30] [list "1.6e-5 0.1 0.0 0.6 0.6.1"]]
    errmsg {ota_measure::post $dir}
} -match glob -result {*the vcm field '0.6.1' is not a number*}

test infinite-vcm {a vcm field that is not finite fails} -body {
    set dir [write_case infinite_vcm [gains_of 55 0.36 30] [list "1.6e-5 0.1 0.0 0.6 1e999"]]
    errmsg {ota_measure::post $dir}
} -match glob -result {*the vcm field '1e999' is not a number*}

# A synthetic case with one column taken out of every line
proc case_without_column {name column} {
    set dir [write_case $name [gains_of 55 0.36 30]]
    set path [file join $dir ota_dc.dat]
    set lines {}
    foreach line [split [string trim [read_file $path]] \n] {
        lappend lines [join [lreplace $line $column $column] " "]
    }
    write_file $path [join $lines \n]\n
    return $dir
}

test missing-vcm {a file without the vcm column fails} -body {
    set dir [case_without_column missing_vcm 4]
    errmsg {ota_measure::post $dir}
} -match glob -result {*must hold one vcm column*}

test missing-vcmo {a file without the vcmo column fails} -body {
    set dir [case_without_column missing_vcmo 3]
    errmsg {ota_measure::post $dir}
} -match glob -result {*must hold one vcmo column*}

test short-row {a row with a missing field fails} -body {
    set dir [write_case short_row [gains_of 55 0.36 30] [list "1.6e-5 0.1"]]
    errmsg {ota_measure::post $dir}
} -match glob -result {*expected 5 fields*}

test header-only {a header with no rows fails} -body {
    set dir [file join $scratch header_only]
    file mkdir $dir
    set channel [open [file join $dir ota_dc.dat] w]
    puts $channel "time vout vx vcmo vcm"
    close $channel
    errmsg {ota_measure::post $dir}
} -match glob -result {*fewer than 100*}

test wrong-header {a file without the vector names fails} -body {
    set dir [file join $scratch wrong_header]
    file mkdir $dir
    set channel [open [file join $dir ota_dc.dat] w]
    puts $channel "0 0 0 0.6 0.6"
    close $channel
    errmsg {ota_measure::post $dir}
} -match glob -result {*header must begin*}

test cut-short {a run that stops before the last sample fails} -body {
    set dir [write_case cut_short [lrange [gains_of 55 0.36 30] 0 23]]
    errmsg {ota_measure::post $dir}
} -match glob -result {*outside the waveform*}

test stuck-output {an output that never moves fails at midscale} -body {
    set dir [file join $scratch stuck]
    file mkdir $dir
    set lines [list "time vout vx vcmo vcm"]
    for {set k 0} {$k < 200} {incr k} {
        lappend lines "[expr {$k * 1e-7}] -0.5 [expr {$k * 1e-6}] 0.6 0.6"
    }
    set channel [open [file join $dir ota_dc.dat] w]
    puts $channel [join $lines \n]
    close $channel
    errmsg {ota_measure::post $dir}
} -match glob -result {*never crosses midscale*}

test empty-output {an empty file fails} -body {
    set dir [file join $scratch empty]
    file mkdir $dir
    close [open [file join $dir ota_dc.dat] w]
    errmsg {ota_measure::post $dir}
} -match glob -result {*is empty*}

# ======================================================================
# Simulated runs at slow_hot
# ======================================================================

# gm1 R_out from the operating point at the midscale sample, with
# R_N = (gm + gmb) / gds of the nmos cascode over gds of the source and
# the input device, and R_P the same of the pmos pair of devices
set probes {
    gm1   xm1.nsg13_lv_pmos[gm]
    gds1  xm1.nsg13_lv_pmos[gds]
    gdsns xmns1.nsg13_lv_nmos[gds]
    gmnc  xmnc1.nsg13_lv_nmos[gm]
    gmbnc xmnc1.nsg13_lv_nmos[gmb]
    gdsnc xmnc1.nsg13_lv_nmos[gds]
    gdsps xmps1.nsg13_lv_pmos[gds]
    gmpc  xmpc1.nsg13_lv_pmos[gm]
    gmbpc xmpc1.nsg13_lv_pmos[gmb]
    gdspc xmpc1.nsg13_lv_pmos[gds]
}

test hand-gain {gain_db within 2 dB of gm1 R_out at slow_hot} -body {
    set saves {}
    set measures {}
    set midscale [expr {($ota_measure::first + 12) * $ota_measure::period + $ota_measure::offset}]
    dict for {name probe} $probes {
        lappend saves "@n.xota.$probe"
        lappend measures "meas tran $name find @n.xota.$probe at=$midscale"
    }
    set dir [run_bench intact slow_hot {} [list "save all [join $saves { }]"] $measures]

    set channel [open [file join $dir ngspice.log]]
    set log [read $channel]
    close $channel
    set values {}
    foreach name [dict keys $probes] {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]
                || ![string is double -strict $value]} {
            error "no $name in the operating-point log"
        }
        dict set values $name $value
    }
    dict with values {
        set r_n [expr {($gmnc + $gmbnc) / $gdsnc / ($gdsns + $gds1) + 1.0 / $gdsnc}]
        set r_p [expr {($gmpc + $gmbpc) / $gdspc / $gdsps + 1.0 / $gdspc}]
        set hand [expr {20.0 * log10($gm1 * $r_n * $r_p / ($r_n + $r_p))}]
    }
    set bench [dict get [ota_measure::post $dir] gain_db]
    puts [format "  slow_hot: gain_db %.2f dB, gm1 R_out %.2f dB (gm1 %.1f uS, R_N %.2f MOhm, R_P %.1f MOhm)" \
        $bench $hand [expr {[dict get $values gm1] * 1e6}] [expr {$r_n * 1e-6}] [expr {$r_p * 1e-6}]]
    list [expr {abs($bench - $hand) <= 2.0}] [expr {$bench >= $gain_limit}]
} -result {1 1}

# ngspice's own reading: the differential output and the common-mode
# error at every sample time, with the sample nearest zero output taken
# here from those values
test cm-meas {cm_error_mv within 0.5 mV of ngspice's meas at slow_hot} -body {
    set measures [list \
        "let vdiff = v(outp) - v(outn)" \
        "let cm_offset = (v(outp) + v(outn)) / 2 - v(vcm)"]
    for {set k $ota_measure::first} {$k <= $ota_measure::last} {incr k} {
        set t [expr {$k * $ota_measure::period + $ota_measure::offset}]
        lappend measures "meas tran out_$k find vdiff at=$t" "meas tran cm_$k find cm_offset at=$t"
    }
    set dir [run_bench cm_meas slow_hot {} {} $measures]

    set log [read_file [file join $dir ngspice.log]]
    set best {}
    for {set k $ota_measure::first} {$k <= $ota_measure::last} {incr k} {
        foreach name [list out_$k cm_$k] {
            if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]
                    || ![string is double -strict $value]} {
                error "no $name in the log"
            }
            set $name $value
        }
        if {$best eq {} || abs([set out_$k]) < [lindex $best 0]} {
            set best [list [expr {abs([set out_$k])}] $k [expr {abs([set cm_$k]) * 1e3}]]
        }
    }
    lassign $best -> sample second

    set result [ota_measure::post $dir]
    set bench [dict get $result cm_error_mv]
    set picked [expr {round(([dict get $result midscale_s] - $ota_measure::offset)
        / $ota_measure::period)}]
    puts [format "  slow_hot: cm_error_mv %.3f mV, meas %.3f mV, sample %d" $bench $second $sample]
    list [expr {abs($bench - $second) <= 0.5}] [expr {$picked == $sample}]
} -result {1 1}

test shorted-cascodes {nmos cascodes shorted into diodes read below 50 dB} -body {
    set result [ota_measure::post [run_bench shorted slow_hot ota_shorted_cascodes.patch]]
    puts [format "  shorted cascodes: gain_db %.2f dB" [dict get $result gain_db]]
    expr {[dict get $result gain_db] < $gain_limit}
} -result 1

test narrow-pmos-cascodes {8 um pmos cascodes read below 0.9 Vpp} -body {
    set result [ota_measure::post [run_bench narrow slow_hot ota_narrow_pcas.patch]]
    puts [format "  8 um pmos cascodes: swing_vpp %.4f Vpp" [dict get $result swing_vpp]]
    expr {[dict get $result swing_vpp] < $swing_limit}
} -result 1

# The folding replica of the bias cell sits at the folding node's drain
# voltage; a bare diode at VDS = VGS copies high at fast_hot_low
test replica-intact-fast_hot_low {the bias cell holds cm_error_mv within its row at fast_hot_low} -body {
    set result [ota_measure::post [run_bench replica_intact fast_hot_low]]
    puts [format "  fast_hot_low: cm_error_mv %.3f mV" [dict get $result cm_error_mv]]
    expr {[dict get $result cm_error_mv] <= $cm_limit}
} -result 1

test replica-bare-diode {a bare folding replica moves cm_error_mv past its row at fast_hot_low} -body {
    set result [ota_measure::post [run_bench bare_diode fast_hot_low bias_bare_diode.patch]]
    puts [format "  bare diode, fast_hot_low: cm_error_mv %.3f mV" [dict get $result cm_error_mv]]
    expr {[dict get $result cm_error_mv] > $cm_limit}
} -result 1

test replica-short-sink {a VBP sink drawn 6 units in place of 10 moves cm_error_mv past its row at fast_hot_low} -body {
    set result [ota_measure::post [run_bench short_sink fast_hot_low bias_short_vbp_sink.patch]]
    puts [format "  short VBP sink, fast_hot_low: cm_error_mv %.3f mV" [dict get $result cm_error_mv]]
    expr {[dict get $result cm_error_mv] > $cm_limit}
} -result 1

test patch-applies-once {a patch that does not apply fails} -body {
    set dir [file join $scratch twice]
    file mkdir $dir
    file copy -force $netlist [file join $dir ota.spice]
    exec patch -p1 -s -d $dir -i [file join $root tests cases ota_shorted_cascodes.patch]
    catch {exec patch -p1 -s -f -d $dir -i [file join $root tests cases ota_shorted_cascodes.patch]}
} -result 1

cleanupTests
file delete -force $scratch
