# ----------------------------------------------------------------------
# caps_measure.tcl: matched-node capacitance from an extracted netlist
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval caps_measure {
    namespace export read_netlist matched_nodes node_caps

    # Nets that get a column of their own; the rest add up as other
    variable columns {VSS IIN IOUT VCASC}

    variable suffixes {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# ======================================================================
# Netlist
# ======================================================================

# A SPICE number with an optional scale letter, in SI units
proc caps_measure::value {text} {
    variable suffixes
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$} $text -> number scale]} {
        error "caps_measure: '$text' is not a number"
    }
    if {$scale eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $suffixes $scale]}]
}

# Reads the flat netlist that Magic's ext2spice writes with C parasitics:
# devices as {drain gate source body model} and capacitors as
# {node node farads}.  Any line that is neither fails.
proc caps_measure::read_netlist {path} {
    if {![file readable $path]} {
        error "caps_measure: no extracted netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Records with their first line's number; a continuation line joins
    # the record above
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match {\**} $line]} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $records] == 0} {
                error "caps_measure: $path:$number: continuation with no line above: $line"
            }
            lset records end 1 "[lindex $records end 1] [string range $line 1 end]"
            continue
        }
        lappend records [list $number $line]
    }

    set devices {}
    set caps {}
    foreach record $records {
        lassign $record number line
        set fields [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index $line 0] {
            {[Xx]} {
                if {[llength $fields] < 6} {
                    error "caps_measure: $path:$number: device with too few terminals: $line"
                }
                lappend devices [lrange $fields 1 5]
            }
            {[Cc]} {
                if {[llength $fields] != 4} {
                    error "caps_measure: $path:$number: capacitor not written as C a b value: $line"
                }
                lassign $fields name a b farads
                lappend caps [list $a $b [value $farads]]
            }
            {\.} {
                if {![regexp -nocase {^\.(subckt|ends|end|option|options)\M} $line]} {
                    error "caps_measure: $path:$number: unknown control line: $line"
                }
            }
            default {
                error "caps_measure: $path:$number: unparsed line: $line"
            }
        }
    }
    if {[llength $devices] == 0} {
        error "caps_measure: $path holds no device"
    }
    if {[llength $caps] == 0} {
        error "caps_measure: $path holds no capacitor, so it was not extracted with C"
    }
    return [dict create devices $devices caps $caps]
}

# ======================================================================
# Matched nodes of the cascode mirror
# ======================================================================

# D1 is the node that every cascode with its gate on VCASC joins to IIN,
# and D2 the one it joins to IOUT.  Magic names these unlabelled nets
# after a terminal of a subcell, so they are found by their devices.
proc caps_measure::matched_nodes {devices} {
    set found {D1 {} D2 {}}
    foreach device $devices {
        lassign $device drain gate source
        if {$gate ne "VCASC"} {
            continue
        }
        foreach {net node} {IIN D1 IOUT D2} {
            if {$drain eq $net} {
                dict lappend found $node $source
            } elseif {$source eq $net} {
                dict lappend found $node $drain
            }
        }
    }
    set nodes {}
    foreach node {D1 D2} {
        set names [lsort -unique [dict get $found $node]]
        if {[llength $names] != 1} {
            error "caps_measure: $node should be one node, found [llength $names] ([join $names {, }])"
        }
        dict set nodes $node [lindex $names 0]
    }
    if {[dict get $nodes D1] eq [dict get $nodes D2]} {
        error "caps_measure: D1 and D2 are the same node [dict get $nodes D1]"
    }
    return $nodes
}

# ======================================================================
# Capacitance of each matched node
# ======================================================================

# For D1 and D2: the total, the part to each net of columns, the part to
# the other matched node (pair) and the rest (other), in fF
proc caps_measure::node_caps {netlist} {
    variable columns
    set nodes [matched_nodes [dict get $netlist devices]]
    set result {}
    foreach {node partner} {D1 D2 D2 D1} {
        set name [dict get $nodes $node]
        set sums [dict create total 0.0 pair 0.0 other 0.0]
        foreach net $columns {
            dict set sums $net 0.0
        }
        foreach cap [dict get $netlist caps] {
            lassign $cap a b farads
            if {$a eq $name} {
                set far $b
            } elseif {$b eq $name} {
                set far $a
            } else {
                continue
            }
            set femto [expr {$farads * 1e15}]
            if {$far eq [dict get $nodes $partner]} {
                set key pair
            } elseif {$far in $columns} {
                set key $far
            } else {
                set key other
            }
            dict set sums $key [expr {[dict get $sums $key] + $femto}]
            dict set sums total [expr {[dict get $sums total] + $femto}]
        }
        if {[dict get $sums total] <= 0} {
            error "caps_measure: $node ($name) has no capacitance in the netlist"
        }
        dict set result $node $sums
    }
    return $result
}

package provide caps_measure 0.1
