# ----------------------------------------------------------------------
# comparator_search.tcl: offset and timing from the search record
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide comparator_search 0.1

namespace eval comparator_search {
    # Levels of DOUT over VDD at the read.  A level above high is a one,
    # one below low a zero, and one between a decision that has not
    # settled.
    variable high 0.8
    variable low  0.2
}

proc comparator_search::number {path number field} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
        error "comparator_search: $path:$number: '$field' is not a decimal number"
    }
    return [expr {double($field)}]
}

# ======================================================================
# Record
# ======================================================================

# The record written by the bench's control section: a bracket line,
# one step line a transient, then the overdrive, decision and kickback
# lines of the runs at the flip point, which the bench leaves out when
# the bounds do not bracket a flip.  Returns a dict of bracket, steps
# and those of overdrive, source, decision and kickback that it holds.
proc comparator_search::read_record {path} {
    if {![file readable $path]} {
        error "comparator_search: no search record $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set fields_of {bracket 3 step 2 overdrive 2 decision 1 kickback 1}
    set record [dict create steps {}]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {![dict exists $fields_of $kind]} {
            error "comparator_search: $path:$number is not a record line: $line"
        }
        set values [lrange $fields 1 end]
        if {[llength $values] != [dict get $fields_of $kind]} {
            error "comparator_search: $path:$number: a $kind line takes\
                [dict get $fields_of $kind] values, got [llength $values]"
        }
        set parsed {}
        foreach value $values {
            lappend parsed [number $path $number $value]
        }
        switch -- $kind {
            step      { dict lappend record steps $parsed }
            bracket   { dict set record bracket $parsed }
            overdrive { dict set record overdrive [lindex $parsed 0]
                        dict set record source [lindex $parsed 1] }
            default   { dict set record $kind [lindex $parsed 0] }
        }
    }
    if {![dict exists $record bracket]} {
        error "comparator_search: $path holds no bracket line"
    }
    return $record
}

# ======================================================================
# Search
# ======================================================================

# A decision of one step: 1, 0, or an error for a level in between
proc comparator_search::decision {level vid} {
    variable high
    variable low
    if {$level >= $high} { return 1 }
    if {$level <= $low} { return 0 }
    error "comparator_search: DOUT reads [format %.3f $level] of VDD at\
        vid = [format %.4f [expr {$vid * 1e3}]] mV, neither a one nor a zero"
}

# Replays the halvings from the two bounds and returns the flip point
# (V): the middle of the last bracket.  The bounds must give a zero
# below and a one above, and every step must lie where the halving of
# the bracket puts it.
proc comparator_search::flip_point {record} {
    lassign [dict get $record bracket] low high count
    set steps [dict get $record steps]
    if {$count != int($count) || $count < 1} {
        error "comparator_search: the record asks for [format %g $count] halvings"
    }
    set count [expr {int($count)}]
    if {[llength $steps] != $count + 2} {
        error "comparator_search: the record holds [llength $steps] steps, not the\
            two bounds and $count halvings"
    }
    # ngspice prints a step to six figures, so it may lie a little off
    # the halving that the record replays
    set tolerance [expr {0.05 * ($high - $low) / 2 ** $count}]

    foreach {index bound side} [list 0 $low lower 1 $high upper] {
        lassign [lindex $steps $index] vid level
        if {abs($vid - $bound) > $tolerance} {
            error "comparator_search: the $side bound is [format %g [expr {$bound * 1e3}]] mV,\
                but its step lies at [format %g [expr {$vid * 1e3}]] mV"
        }
    }
    lassign [lindex $steps 0] vid level
    if {[decision $level $vid] != 0} {
        error "comparator_search: DOUT is not low at the lower bound of\
            [format %g [expr {$low * 1e3}]] mV, so the bounds do not bracket a flip"
    }
    lassign [lindex $steps 1] vid level
    if {[decision $level $vid] != 1} {
        error "comparator_search: DOUT is not high at the upper bound of\
            [format %g [expr {$high * 1e3}]] mV, so the bounds do not bracket a flip"
    }

    foreach step [lrange $steps 2 end] {
        lassign $step vid level
        set middle [expr {($low + $high) / 2.0}]
        if {abs($vid - $middle) > $tolerance} {
            error "comparator_search: a step at [format %g [expr {$vid * 1e3}]] mV, where\
                the halving puts [format %g [expr {$middle * 1e3}]] mV"
        }
        if {[decision $level $vid]} {
            set high $vid
        } else {
            set low $vid
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Figures of a record: offset_mv, decision_ns, kickback_mv
proc comparator_search::figures {path} {
    set record [read_record $path]
    set flip [flip_point $record]
    foreach key {overdrive decision kickback} {
        if {![dict exists $record $key]} {
            error "comparator_search: $path holds no $key line"
        }
    }
    set decision [dict get $record decision]
    if {$decision <= 0.0} {
        error "comparator_search: a decision time of $decision s, not above zero"
    }
    set kickback [dict get $record kickback]
    if {$kickback < 0.0} {
        error "comparator_search: a kickback of $kickback V, below zero"
    }
    return [dict create offset_mv [expr {$flip * 1e3}] \
        decision_ns [expr {$decision * 1e9}] kickback_mv [expr {$kickback * 1e3}]]
}
