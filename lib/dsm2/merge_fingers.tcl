# ----------------------------------------------------------------------
# merge_fingers.tcl: extracted netlist with parallel unit fingers merged
# ----------------------------------------------------------------------

# tclsh lib/dsm2/merge_fingers.tcl EXTRACTED LEAN ?SCHEMATIC?
#
# EXTRACTED is Magic's netlist of a cell with parasitics = "c", whose
# nets are not split, so unit devices in parallel share all four nodes.
# Each such group becomes one device of the summed width (and drain and
# source areas and perimeters) with ng the unit count, and a transistor
# or capacitor whose terminals all join one net (a shorted dummy) is
# dropped.  Every other line, the wiring capacitances among them, is
# kept.  With SCHEMATIC, each merged transistor takes the name of the
# schematic device on the same nets (names compared without case), so
# that benches can probe it as in the schematic.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval merge_fingers {
    variable transistors {sg13_lv_nmos sg13_lv_pmos}
    variable sums {w ad as pd ps}
}

# Value of a SPICE number with an SI suffix
proc merge_fingers::value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumkgt]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "merge_fingers: '$text' is not a number"
    }
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 {} 1.0}
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# Schematic transistor names by model, length and nets, lower case
proc merge_fingers::schematic_names {text} {
    variable transistors
    set names {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line \
                -> name drain gate source body model rest]} { continue }
        if {$model ni $transistors || ![regexp {(?:^|\s)l=(\S+)} $rest -> length]} { continue }
        set key [string tolower [list $model [value $length] $gate $body]]
        lappend key {*}[lsort [string tolower [list $drain $source]]]
        dict lappend names $key $name
    }
    return $names
}

proc merge_fingers::merge {text {names {}}} {
    variable transistors
    variable sums
    set out {}
    set groups {}
    set order {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} {
            if {[regexp -nocase {^\.ends} $line]} {
                foreach key $order {
                    set group [dict get $groups $key]
                    lassign $key model length gate body one other
                    set match [string tolower [list $model [value $length] $gate $body]]
                    lappend match {*}[lsort [string tolower [list $one $other]]]
                    if {[dict exists $names $match] && [llength [dict get $names $match]] == 1} {
                        dict set group name [dict get $names $match]
                    }
                    lappend out [device_line $group]
                }
                set groups {}
                set order {}
            }
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        set at -1
        foreach model [concat $transistors cap_cmim] {
            set index [lsearch -exact $fields $model]
            if {$index >= 0} { set at $index }
        }
        if {$at < 0} {
            error "merge_fingers: line $number is no kit device: $line"
        }
        set model [lindex $fields $at]
        set nodes [lrange $fields 0 $at-1]
        set params {}
        foreach field [lrange $fields $at+1 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key setting]} {
                error "merge_fingers: line $number has a field that is no parameter: $field"
            }
            dict set params $key $setting
        }
        if {[llength [lsort -unique $nodes]] == 1} { continue }
        if {$model ni $transistors} {
            lappend out $line
            continue
        }
        if {[llength $nodes] != 4} {
            error "merge_fingers: line $number has [llength $nodes] nodes, not D G S B"
        }

        # One group a set of nodes, drain and source either way round
        lassign $nodes drain gate source body
        set key [list $model [dict get $params l] $gate $body {*}[lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name model $model nodes $nodes \
                params $params count 1]
            lappend order $key
            continue
        }
        set group [dict get $groups $key]
        set first [dict get $group params]
        set swapped [expr {$drain ne [lindex [dict get $group nodes] 0]}]
        foreach item $sums {
            set from $item
            if {$swapped && $item in {ad as pd ps}} {
                set from [string map {ad as as ad pd ps ps pd} $item]
            }
            if {![dict exists $params $from] || ![dict exists $first $item]} {
                error "merge_fingers: line $number lacks $from to merge"
            }
            dict set first $item [expr {[value [dict get $first $item]] + [value [dict get $params $from]]}]
        }
        dict set group params $first
        dict incr group count
        dict set groups $key $group
    }
    return [join $out \n]
}

proc merge_fingers::device_line {group} {
    set params [dict get $group params]
    foreach item {w ad as pd ps} {
        if {[string is double -strict [dict get $params $item]]} {
            dict set params $item [format %.6g [dict get $params $item]]
        }
    }
    set fields {}
    dict for {key setting} $params {
        if {$key ne "ng"} { lappend fields $key=$setting }
    }
    lappend fields ng=[dict get $group count]
    return "X[dict get $group name] [join [dict get $group nodes]] [dict get $group model] [join $fields]"
}

proc merge_fingers::main {argv} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh lib/dsm2/merge_fingers.tcl EXTRACTED LEAN ?SCHEMATIC?"
        return 1
    }
    lassign $argv source target schematic
    if {[catch {
        set names {}
        if {$schematic ne {}} {
            set names [schematic_names [dsm2_files::read_text $schematic]]
        }
        set merged [merge [dsm2_files::read_text $source] $names]
        dsm2_files::write_text $target \
            "* [file tail $target]: written by lib/dsm2/merge_fingers.tcl from [file tail $source]\n$merged"
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [merge_fingers::main $::argv]
}
