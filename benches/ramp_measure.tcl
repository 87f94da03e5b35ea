# ----------------------------------------------------------------------
# ramp_measure.tcl: open-loop gain from the ota_ramp bench
# ----------------------------------------------------------------------

package require Tcl 8.6
package require ota_measure 0.1

namespace eval ramp_measure {
    # Sampling of benches/ota_ramp.sp: 383 ns into every period of the
    # ramp, from its start at 60 us to the end of the run at 510 us
    variable period   390.625e-9
    variable offset   383e-9
    variable start    60e-6
    variable stop     510e-6

    # Fit window about a differential output of zero
    variable window   0.1
    variable min_points 20
}

proc ramp_measure::fail {message} {
    error "ramp_measure: $message"
}

# Least-squares slope of vout against the input over the samples whose
# output lies within the window of zero, as gain_db
proc ramp_measure::gain {samples} {
    variable window
    variable min_points
    set xs {}
    set ys {}
    foreach point $samples {
        lassign $point out input
        if {abs($out) <= $window} {
            lappend xs $input
            lappend ys $out
        }
    }
    set count [llength $xs]
    if {$count < $min_points} {
        fail "$count samples lie within $window V of zero output, fewer than $min_points"
    }
    if {[tcl::mathfunc::max {*}$xs] == [tcl::mathfunc::min {*}$xs]} {
        fail "the input does not change across the window"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0.0} {
        fail "the output falls as the input rises (slope $slope)"
    }
    return [expr {20.0 * log10($slope)}]
}

proc ramp_measure::post {dir} {
    variable period
    variable offset
    variable start
    variable stop
    set wave [ota_measure::read_wave [file join $dir ota_ramp.dat]]
    set times {}
    for {set k [expr {int(ceil($start / $period))}]} \
            {$k * $period + $offset <= $stop} {incr k} {
        lappend times [expr {$k * $period + $offset}]
    }
    return [gain [ota_measure::sample $wave $times]]
}

package provide ramp_measure 0.1
