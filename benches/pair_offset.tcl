# ----------------------------------------------------------------------
# pair_offset.tcl: input offset of a pair from a gate sweep
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide pair_offset 0.1

namespace eval pair_offset {}

# ======================================================================
# Sweep
# ======================================================================

# Rows {step ida idb} of a wrdata file whose header names v-sweep, ida
# and idb, with the step rising from row to row
proc pair_offset::read_sweep {path} {
    if {![file readable $path]} {
        error "pair_offset: no sweep $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {v-sweep ida idb}} {
        error "pair_offset: $path has the header '[join $header]', not 'v-sweep ida idb'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "pair_offset: $path:$number has [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "pair_offset: $path:$number: '$field' is not a decimal number"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "pair_offset: $path:$number: the step does not rise"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "pair_offset: $path holds [llength $rows] rows, too few to find a crossing"
    }
    return $rows
}

# ======================================================================
# Offset
# ======================================================================

# The step (mV) at which ida - idb first changes sign, interpolated
# linearly between the two rows around it
proc pair_offset::offset_mv {rows} {
    set last {}
    foreach row $rows {
        lassign $row step ida idb
        set difference [expr {double($ida) - $idb}]
        if {$difference == 0.0} {
            return [expr {$step * 1e3}]
        }
        if {$last ne {}} {
            lassign $last last_step last_difference
            if {($difference > 0) != ($last_difference > 0)} {
                set fraction [expr {$last_difference / ($last_difference - $difference)}]
                return [expr {($last_step + $fraction * ($step - $last_step)) * 1e3}]
            }
        }
        set last [list $step $difference]
    }
    lassign [lindex $rows 0] first_step
    lassign [lindex $rows end] end_step
    error "pair_offset: the drain currents never cross between\
        [format %g [expr {$first_step * 1e3}]] and [format %g [expr {$end_step * 1e3}]] mV"
}
