# ----------------------------------------------------------------------
# cdl.tcl: schematic netlist in the kit LVS reader's form
# ----------------------------------------------------------------------

# tclsh lib/dsm2/cdl.tcl SPICE CDL
#
# SPICE is a filled schematic netlist of build/schematic.  Its X lines
# of kit devices become M and C lines, ng is dropped because the deck
# compares total width, and a capacitor of m units is written as m
# lines, because the deck merges parallel capacitors by area.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval dsm2_cdl {
    variable devices {sg13_lv_nmos M sg13_lv_pmos M cap_cmim C}
}

proc dsm2_cdl::convert {text} {
    variable devices
    set out {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} {
            lappend out $line
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        set model {}
        foreach field $fields {
            if {[dict exists $devices $field]} { set model $field }
        }
        if {$model eq {}} {
            error "cdl: line $number is no kit device: $line"
        }
        set at [lsearch -exact $fields $model]
        set nodes [lrange $fields 0 $at-1]
        set count 1
        set params {}
        foreach field [lrange $fields $at+1 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "cdl: line $number has a field that is no parameter: $field"
            }
            switch -- $key {
                ng { }
                m {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "cdl: line $number has m = '$value'"
                    }
                    set count $value
                }
                default { lappend params $field }
            }
        }
        set letter [dict get $devices $model]
        if {$letter eq "M" && $count != 1} {
            error "cdl: line $number has m = $count on a transistor"
        }
        for {set k 1} {$k <= $count} {incr k} {
            set suffix [expr {$count > 1 ? "_$k" : ""}]
            lappend out "$letter$name$suffix [join $nodes] $model [join $params]"
        }
    }
    return [join $out \n]
}

proc dsm2_cdl::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh lib/dsm2/cdl.tcl SPICE CDL"
        return 1
    }
    lassign $argv source target
    if {[catch {
        set text [convert [dsm2_files::read_text $source]]
        dsm2_files::write_text $target \
            "* [file tail $target]: written by lib/dsm2/cdl.tcl from [file tail $source]\n$text"
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [dsm2_cdl::main $::argv]
}
