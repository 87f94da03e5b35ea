# ----------------------------------------------------------------------
# ota_measure.tcl: gain, swing and common mode of ota_dc
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval ota_measure {
    namespace export read_wave sample steps midscale swing common_error post

    # Sampling of benches/ota_dc.sp after its six reset periods: the end
    # of phi2 in each period, from the last packet down to the last up
    variable period       390.625e-9
    variable offset       383e-9
    variable first        10
    variable last         36

    variable min_rows     100
    variable window_db    3.0
}

proc ota_measure::fail {message} {
    error "ota_measure: $message"
}

# Finite double of a plain decimal literal, or empty
proc ota_measure::parse {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g number] != 1} {
        return {}
    }
    if {$number != 0.0 && $number * 0.5 == $number} {
        return {}
    }
    return $number
}

# ======================================================================
# Waveform file
# ======================================================================

# wrdata with wr_singlescale and wr_vecnames: a header that begins with
# time, vout and vx and holds every column named in extra, then rows in
# time order. Columns the caller does not name are ignored.
proc ota_measure::read_wave {path {extra {}}} {
    variable min_rows
    if {![file exists $path]} {
        fail "no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set header {}
    set names [list vout vx {*}$extra]
    set columns {}
    set time {}
    foreach name $names {
        set values($name) {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }

        if {$header eq {}} {
            if {[lrange $fields 0 2] ne {time vout vx}} {
                fail "$path line $number: the header must begin with\
                    'time vout vx', got '[string trim $line]'"
            }
            foreach name $extra {
                if {[llength [lsearch -all -exact $fields $name]] != 1} {
                    fail "$path line $number: the header must hold one $name\
                        column, got '[string trim $line]'"
                }
            }
            set header $fields
            foreach name $names {
                lappend columns [lsearch -exact $header $name]
            }
            continue
        }

        if {[llength $fields] != [llength $header]} {
            fail "$path line $number: expected [llength $header] fields,\
                got [llength $fields]"
        }
        set t [parse [lindex $fields 0]]
        if {$t eq {}} {
            fail "$path line $number: the time field '[lindex $fields 0]' is not a number"
        }
        set row {}
        foreach name $names column $columns {
            set field [lindex $fields $column]
            set value [parse $field]
            if {$value eq {}} {
                fail "$path line $number: the $name field '$field' is not a number"
            }
            lappend row $value
        }
        # wrdata prints eight digits, so two close time points can repeat
        if {[llength $time] && $t < [lindex $time end]} {
            fail "$path line $number: time falls ([lindex $time end] then $t)"
        }
        lappend time $t
        foreach name $names value $row {
            lappend values($name) $value
        }
    }

    if {$header eq {}} {
        fail "$path is empty"
    }
    if {[llength $time] < $min_rows} {
        fail "$path has [llength $time] rows, fewer than $min_rows"
    }
    set wave [dict create time $time columns $names]
    foreach name $names {
        dict set wave $name $values($name)
    }
    return $wave
}

# ======================================================================
# Measurements
# ======================================================================

# Every column of the wave at each time, interpolated linearly: vout,
# vx, then the extra columns in the order they were read
proc ota_measure::sample {wave times} {
    set time [dict get $wave time]
    set names [dict get $wave columns]
    set count [llength $time]
    set samples {}
    set index 1
    foreach t $times {
        if {$t < [lindex $time 0] || $t > [lindex $time end]} {
            fail "sample time $t s lies outside the waveform\
                [lindex $time 0] .. [lindex $time end] s"
        }
        while {$index < $count - 1 && [lindex $time $index] < $t} {
            incr index
        }
        set t0 [lindex $time $index-1]
        set t1 [lindex $time $index]
        set fraction [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 1.0}]
        set point {}
        foreach name $names {
            set values [dict get $wave $name]
            lappend point [expr {[lindex $values $index-1]
                + $fraction * ([lindex $values $index] - [lindex $values $index-1])}]
        }
        lappend samples $point
    }
    return $samples
}

# Incremental gain of each step between samples: the output range it
# covers and dVout / dVx in dB. A step whose gain is not positive
# (the output did not move against its error) reads -1000 dB.
proc ota_measure::steps {samples} {
    if {[llength $samples] < 3} {
        fail "[llength $samples] samples give fewer than two steps"
    }
    set result {}
    set previous {}
    foreach point $samples {
        if {$previous ne {}} {
            lassign $previous out0 error0
            lassign $point out1 error1
            set change [expr {$error1 - $error0}]
            if {$change == 0.0} {
                fail "the virtual-ground error does not change between\
                    outputs $out0 V and $out1 V"
            }
            set ratio [expr {($out1 - $out0) / $change}]
            set db [expr {$ratio > 0.0 ? 20.0 * log10($ratio) : -1000.0}]
            lappend result [list [expr {min($out0, $out1)}] [expr {max($out0, $out1)}] $db]
        }
        set previous $point
    }
    return $result
}

# Midscale gain: the lower of the two steps whose centres straddle a
# differential output of zero, or of the one step that covers it
proc ota_measure::midscale {steps} {
    set below {}
    set above {}
    foreach step $steps {
        lassign $step low high db
        set centre [expr {($low + $high) / 2.0}]
        if {$centre <= 0.0 && ($below eq {} || $centre > [lindex $below 0])} {
            set below [list $centre $db]
        }
        if {$centre > 0.0 && ($above eq {} || $centre < [lindex $above 0])} {
            set above [list $centre $db]
        }
    }
    if {$below eq {} || $above eq {}} {
        fail "the output never crosses midscale: no step on\
            [expr {$below eq {} ? "the negative" : "the positive"}] side"
    }
    set gain [expr {min([lindex $below 1], [lindex $above 1])}]
    if {$gain <= -1000.0} {
        fail "the output does not follow its input at midscale"
    }
    return $gain
}

# Output range over which every step stays within window_db of the
# midscale gain. The range is walked outwards from the midscale step,
# and an edge is placed where the gain, interpolated between the
# centres of the last step inside and the first outside, crosses the
# threshold. A side that never leaves the window ends at its last sample.
proc ota_measure::swing {steps gain} {
    variable window_db
    set threshold [expr {$gain - $window_db}]
    set ordered [lsort -real -index 0 $steps]

    # Step nearest midscale
    set start 0
    set best {}
    set index 0
    foreach step $ordered {
        set distance [expr {abs(([lindex $step 0] + [lindex $step 1]) / 2.0)}]
        if {$best eq {} || $distance < $best} {
            set best $distance
            set start $index
        }
        incr index
    }
    if {[lindex $ordered $start 2] < $threshold} {
        fail "the step at midscale lies below its own window"
    }

    set edges {}
    foreach {direction end} {-1 0 1 1} {
        set inside [lindex $ordered $start]
        set edge {}
        for {set index [expr {$start + $direction}]} \
                {$index >= 0 && $index < [llength $ordered]} {incr index $direction} {
            set step [lindex $ordered $index]
            if {[lindex $step 2] < $threshold} {
                set centre0 [expr {([lindex $inside 0] + [lindex $inside 1]) / 2.0}]
                set centre1 [expr {([lindex $step 0] + [lindex $step 1]) / 2.0}]
                set fraction [expr {([lindex $inside 2] - $threshold)
                    / ([lindex $inside 2] - [lindex $step 2])}]
                set edge [expr {$centre0 + $fraction * ($centre1 - $centre0)}]
                break
            }
            set inside $step
        }
        if {$edge eq {}} {
            set edge [lindex $inside $end]
        }
        lappend edges $edge
    }
    lassign $edges low high
    return [expr {$high - $low}]
}

# Output common mode against VCM, in mV, at the sample whose
# differential output lies nearest zero, with that sample's time. Each
# sample holds vout, vx, vcmo and vcm. Of two equally near samples the
# first is taken.
proc ota_measure::common_error {samples times} {
    if {[llength $samples] == 0 || [llength $samples] != [llength $times]} {
        fail "[llength $samples] samples for [llength $times] sample times"
    }
    set best {}
    foreach point $samples t $times {
        lassign $point out error common reference
        if {$reference eq {}} {
            fail "a sample without vcmo and vcm: '$point'"
        }
        if {$best eq {} || abs($out) < [lindex $best 0]} {
            set best [list [expr {abs($out)}] $t [expr {abs($common - $reference) * 1e3}]]
        }
    }
    return [lrange $best 1 2]
}

# ======================================================================
# Bench run
# ======================================================================

proc ota_measure::post {dir} {
    variable period
    variable offset
    variable first
    variable last
    set wave [read_wave [file join $dir ota_dc.dat] {vcmo vcm}]
    set times {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend times [expr {$k * $period + $offset}]
    }
    set samples [sample $wave $times]
    set steps [steps $samples]
    set gain [midscale $steps]
    lassign [common_error $samples $times] midscale_time cm_error
    return [dict create gain_db $gain swing_vpp [swing $steps $gain] \
        cm_error_mv $cm_error midscale_s $midscale_time steps $steps]
}

package provide ota_measure 0.1
