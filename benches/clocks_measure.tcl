# ----------------------------------------------------------------------
# clocks_measure.tcl: non-overlap and delays of the clock phases
# ----------------------------------------------------------------------

package provide clocks_measure 0.1

namespace eval clocks_measure {
    variable columns {time v(phi1) v(phi2) v(phi1d) v(phi2d) v(vdd)}

    # Levels, as parts of the supply, below which a switch is taken as
    # open and above which it is taken as closed
    variable open_level   0.1
    variable closed_level 0.9

    # Needed values in ns.  Both switches of a phase must stay closed
    # for the 170 ns of settling, which also bounds the gap.
    variable limits {
        non_overlap_ns {min 0.0 max 25.3}
        delay_ns       {min 0.0}
        window_ns      {min 170.0}
    }
}

proc clocks_measure::fail {message} {
    error "clocks_measure: $message"
}

# ======================================================================
# Waveforms
# ======================================================================

# Columns of a wrdata file with vector names, as a dict of lists
proc clocks_measure::read_waves {path} {
    variable columns
    if {![file readable $path]} {
        fail "no waveform file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0 || [lindex $lines 0] eq {}} {
        fail "$path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        fail "$path has the columns '$header' in place of '$columns'"
    }
    set waves [dict create]
    foreach name $columns { dict set waves $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path:$number has [llength $fields] fields in place of [llength $columns]"
        }
        foreach name $columns value $fields {
            if {![string is double -strict $value]} {
                fail "$path:$number has '$value' under $name"
            }
            dict lappend waves $name $value
        }
    }
    if {[llength [dict get $waves time]] < 2} {
        fail "$path holds fewer than two time points"
    }
    return $waves
}

# Rising and falling crossings of a threshold, interpolated linearly,
# as {rise|fall time} pairs in time order
proc clocks_measure::edges {times values threshold} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time <= $previous_time} {
            fail "time does not increase at $time"
        }
        set before [expr {$previous >= $threshold}]
        set after [expr {$value >= $threshold}]
        if {$before != $after} {
            set at [expr {$previous_time + ($threshold - $previous) \
                * ($time - $previous_time) / ($value - $previous)}]
            lappend found [expr {$after ? "rise" : "fall"}] $at
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# ======================================================================
# Figures
# ======================================================================

# Smallest gap between a falling edge of one phase and the next rising
# edge of the other, over both orders.  An overlap gives a negative
# gap: the other phase rose before this one fell.
proc clocks_measure::non_overlap {first second} {
    set events {}
    foreach {kind time} $first { lappend events [list $time $kind 1] }
    foreach {kind time} $second { lappend events [list $time $kind 2] }
    set events [lsort -real -index 0 $events]

    # High intervals of both phases as {phase rise fall}, with {} for
    # an edge beyond either end of the run
    set intervals {}
    set open {1 {} 2 {}}
    set started {1 0 2 0}
    foreach event $events {
        lassign $event time kind phase
        if {$kind eq "rise"} {
            dict set open $phase $time
            dict set started $phase 1
        } else {
            set rise [dict get $open $phase]
            if {$rise eq {} && [dict get $started $phase]} {
                fail "phase $phase falls twice without rising"
            }
            lappend intervals [list $phase $rise $time]
            dict set open $phase {}
            dict set started $phase 1
        }
    }
    dict for {phase rise} $open {
        if {$rise ne {}} { lappend intervals [list $phase $rise {}] }
    }
    set intervals [lsort -command clocks_measure::by_start $intervals]

    set gaps {1 {} 2 {}}
    foreach earlier [lrange $intervals 0 end-1] later [lrange $intervals 1 end] {
        lassign $earlier phase - fall
        lassign $later next rise
        if {$phase == $next} {
            fail "phase $phase is high twice with no pulse of the other between"
        }
        if {$fall eq {} || $rise eq {}} { continue }
        dict lappend gaps $phase [expr {$rise - $fall}]
    }
    foreach phase {1 2} {
        if {[llength [dict get $gaps $phase]] < 2} {
            fail "fewer than two gaps after phase $phase falls"
        }
    }
    return [tcl::mathfunc::min {*}[dict get $gaps 1] {*}[dict get $gaps 2]]
}

# Intervals by their rise, those open at the start first and by their
# fall.  An open start must sort first even when the other phase rises
# before it falls, or an overlap at the first edge reads as a phase
# that is high twice.
proc clocks_measure::by_start {a b} {
    lassign $a - rise_a fall_a
    lassign $b - rise_b fall_b
    if {$rise_a eq {} && $rise_b eq {}} {
        return [expr {$fall_a < $fall_b ? -1 : ($fall_a > $fall_b ? 1 : 0)}]
    }
    if {$rise_a eq {}} { return -1 }
    if {$rise_b eq {}} { return 1 }
    return [expr {$rise_a < $rise_b ? -1 : ($rise_a > $rise_b ? 1 : 0)}]
}

# Smallest signed delay from a falling edge of a phase to the nearest
# falling edge of its delayed phase
proc clocks_measure::delay {early late} {
    set falls {}
    foreach {kind time} $late {
        if {$kind eq "fall"} { lappend falls $time }
    }
    set delays {}
    foreach {kind time} $early {
        if {$kind ne "fall"} { continue }
        if {[llength $falls] == 0} {
            fail "the delayed phase never falls"
        }
        set best {}
        foreach fall $falls {
            set step [expr {$fall - $time}]
            if {$best eq {} || abs($step) < abs($best)} { set best $step }
        }
        lappend delays $best
    }
    if {[llength $delays] < 2} {
        fail "fewer than two falling edges of the early phase"
    }
    return [tcl::mathfunc::min {*}$delays]
}

# Whole pulses of one phase as {rise fall} pairs
proc clocks_measure::pulses {edges} {
    set found {}
    set rise {}
    foreach {kind time} $edges {
        if {$kind eq "rise"} {
            set rise $time
        } elseif {$rise ne {}} {
            lappend found [list $rise $time]
            set rise {}
        }
    }
    return $found
}

# Smallest time for which a phase and its delayed phase are both high,
# each pulse of the phase paired with the delayed pulse that rises
# nearest to it.  The switches of both close for this window, so it is
# the settling time of the phase.
proc clocks_measure::window {early late} {
    set delayed [pulses $late]
    if {[llength $delayed] == 0} {
        fail "the delayed phase has no whole pulse"
    }
    set windows {}
    foreach pulse [pulses $early] {
        lassign $pulse rise fall
        set best {}
        foreach other $delayed {
            if {$best eq {} || abs([lindex $other 0] - $rise) < abs([lindex $best 0] - $rise)} {
                set best $other
            }
        }
        lassign $best late_rise late_fall
        lappend windows [expr {min($fall, $late_fall) - max($rise, $late_rise)}]
    }
    if {[llength $windows] < 2} {
        fail "fewer than two whole pulses of the early phase"
    }
    return [tcl::mathfunc::min {*}$windows]
}

# Figures of one waveform file, in ns.  The gap runs from one early
# phase falling below the open level to the other rising above it, the
# delay from an early phase falling below the open level to its delayed
# phase falling below the closed level, and the window over the time
# both are above the closed level.
proc clocks_measure::figures {path} {
    variable open_level
    variable closed_level
    set waves [read_waves $path]
    set times [dict get $waves time]
    set supply [lindex [dict get $waves v(vdd)] end]
    if {$supply < 0.5} {
        fail "the supply column ends at $supply V"
    }
    foreach {level part} [list open $open_level closed $closed_level] {
        foreach name {phi1 phi2 phi1d phi2d} {
            set found [edges $times [dict get $waves v($name)] [expr {$part * $supply}]]
            if {[llength $found] == 0} {
                fail [format "%s never crosses %.0f %% of %s V" [string toupper $name] \
                    [expr {100.0 * $part}] $supply]
            }
            dict set edge $level $name $found
        }
    }
    set gap [non_overlap [dict get $edge open phi1] [dict get $edge open phi2]]
    set delay [tcl::mathfunc::min \
        [delay [dict get $edge open phi1] [dict get $edge closed phi1d]] \
        [delay [dict get $edge open phi2] [dict get $edge closed phi2d]]]
    set window [tcl::mathfunc::min \
        [window [dict get $edge closed phi1] [dict get $edge closed phi1d]] \
        [window [dict get $edge closed phi2] [dict get $edge closed phi2d]]]
    return [dict create non_overlap_ns [expr {$gap * 1e9}] delay_ns [expr {$delay * 1e9}] \
        window_ns [expr {$window * 1e9}]]
}

# Figures outside their needed values, one line each
proc clocks_measure::verdict {figures} {
    variable limits
    set found {}
    dict for {name bounds} $limits {
        if {![dict exists $figures $name]} {
            lappend found "$name is missing"
            continue
        }
        set value [dict get $figures $name]
        if {[dict exists $bounds min] && $value < [dict get $bounds min]} {
            lappend found [format "%s %.3f ns below %.3f ns" $name $value [dict get $bounds min]]
        }
        if {[dict exists $bounds max] && $value > [dict get $bounds max]} {
            lappend found [format "%s %.3f ns above %.3f ns" $name $value [dict get $bounds max]]
        }
    }
    return $found
}
