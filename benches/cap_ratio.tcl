# ----------------------------------------------------------------------
# cap_ratio.tcl: capacitance ratio of a two-capacitor array bench
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide cap_ratio 0.1

namespace eval cap_ratio {}

# ======================================================================
# Bench output
# ======================================================================

# The one row of caps.dat as {cap_a cap_b} in farads.  The file holds a
# header naming frequency, cap_a and cap_b, and one row of three numbers.
proc cap_ratio::read_caps {path} {
    if {![file readable $path]} {
        error "cap_ratio: no bench output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[llength $lines] != 2} {
        error "cap_ratio: $path holds [llength $lines] lines, not a header and one row"
    }
    lassign $lines header row
    if {[regexp -all -inline {\S+} $header] ne {frequency cap_a cap_b}} {
        error "cap_ratio: $path has the header '[string trim $header]',\
            not 'frequency cap_a cap_b'"
    }
    set fields [regexp -all -inline {\S+} $row]
    if {[llength $fields] != 3} {
        error "cap_ratio: $path has [llength $fields] fields in its row, not 3"
    }
    foreach field $fields {
        if {![string is double -strict $field] ||
                ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
            error "cap_ratio: '$field' in $path is not a decimal number"
        }
    }
    lassign $fields frequency cap_a cap_b
    foreach {name value} [list cap_a $cap_a cap_b $cap_b] {
        if {$value <= 0.0} {
            error "cap_ratio: $name = $value in $path is not a capacitance above zero"
        }
    }
    return [list [expr {double($cap_a)}] [expr {double($cap_b)}]]
}

# ======================================================================
# Figures
# ======================================================================

# Signed and magnitude error (%) of cap_a / cap_b against the unit
# counts count_a / count_b
proc cap_ratio::figures {cap_a cap_b count_a count_b} {
    foreach {name value} [list cap_a $cap_a cap_b $cap_b count_a $count_a count_b $count_b] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "cap_ratio: $name = '$value' is not a number above zero"
        }
    }
    set signed [expr {(double($cap_a) / $cap_b) / (double($count_a) / $count_b) * 100.0 - 100.0}]
    return [dict create ratio_signed_pct $signed ratio_error_pct [expr {abs($signed)}]]
}
