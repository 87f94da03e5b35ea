# ----------------------------------------------------------------------
# netlist.tcl: xschem netlist of a cell with its sizes filled in
# ----------------------------------------------------------------------

# tclsh lib/dsm2/netlist.tcl RAW PARAMS OUT
#
# RAW is the netlist that xschem wrote from cells/schematic/CELL.sch,
# PARAMS the generated file of .param NAME = VALUE lines for that cell,
# OUT the netlist that the benches and signoff read.  Every {NAME} of a
# device line is replaced by its value, so that OUT holds plain sizes.
# A name that PARAMS lacks, or a PARAMS line that is not a .param, fails.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval dsm2_netlist {}

proc dsm2_netlist::read_params {path} {
    if {![file readable $path]} {
        error "netlist: no parameter file $path"
    }
    set channel [open $path]
    set params {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[regexp {^\s*(\*|$)} $line]} { continue }
        if {![regexp {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            close $channel
            error "netlist: $path:$number is not a '.param NAME = VALUE' line: $line"
        }
        dict set params $name $value
    }
    close $channel
    return $params
}

proc dsm2_netlist::fill {text params} {
    set map {}
    dict for {name value} $params {
        lappend map "{$name}" $value
    }
    set out {}
    foreach line [split $text \n] {
        foreach {whole name} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $line] {
            if {![dict exists $params $name]} {
                error "netlist: no value for {$name} in: $line"
            }
        }
        lappend out [string map $map $line]
    }
    return [join $out \n]
}

proc dsm2_netlist::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh lib/dsm2/netlist.tcl RAW PARAMS OUT"
        return 1
    }
    lassign $argv raw params_path out
    if {[catch {
        if {![file readable $raw]} { error "netlist: no xschem netlist $raw" }
        set text [dsm2_files::read_text $raw]
        if {![regexp -line {^\.subckt } $text]} {
            error "netlist: $raw holds no .subckt"
        }
        set filled [fill $text [read_params $params_path]]
        dsm2_files::write_text $out \
            "* [file rootname [file tail $out]]: written by lib/dsm2/netlist.tcl from the xschem netlist and [file tail $params_path]\n$filled"
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [dsm2_netlist::main $::argv]
}
