# ----------------------------------------------------------------------
# tile_caps.tcl: extracted capacitance of D1 and D2, run inside Magic
# ----------------------------------------------------------------------

proc fail {message} {
    puts "caps: FAILED: $message"
    exit 1
}

# Magic goes on after an error in a script and exits with status 0, so
# every step runs under catch and ends in fail
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    lappend auto_path benches
    package require caps_measure 0.1
    source lib/kit/kit.tcl
    kit::load ihp-sg13g2
    source lib/tiles/sizes.tcl

    # Folders, which the tests move
    set layouts build/tiles
    set out     build/caps
    if {[info exists env(CAPS_LAYOUTS)]} { set layouts $env(CAPS_LAYOUTS) }
    if {[info exists env(CAPS_OUT)]}     { set out $env(CAPS_OUT) }
    file mkdir $out
    addpath cells/leaf
} message]} {
    fail $message
}

# ======================================================================
# Extraction
# ======================================================================

# Magic's load makes an empty cell when the file is missing, and a stale
# netlist would read as a fresh one, so both are ruled out here
set netlists {}
foreach cell [dict keys $tiles::mirror_design] {
    set layout [file join $layouts $cell.mag]
    if {![file readable $layout]} {
        fail "no layout $layout (run make first)"
    }
    set netlist [file join $out $cell.spice]
    file delete $netlist [file join $out $cell.ext]

    if {[catch {
        load [file rootname $layout]
        select top cell
        extract path $out
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice hierarchy off
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice -p $out -o $netlist $cell
    } message]} {
        fail "$cell: extraction: $message"
    }
    if {![file readable $netlist]} {
        fail "$cell: ext2spice wrote no $netlist"
    }
    dict set netlists $cell $netlist
}

# ======================================================================
# Table
# ======================================================================

set format "caps: %-20s %-4s %7s %7s %7s %7s %7s %7s %7s"
set lines [list [format $format cell node total VSS IIN IOUT VCASC pair other]]
dict for {cell netlist} $netlists {
    if {[catch {caps_measure::node_caps [caps_measure::read_netlist $netlist]} caps]} {
        fail "$cell: $caps"
    }
    dict for {node sums} $caps {
        set row [list $cell $node]
        foreach key {total VSS IIN IOUT VCASC pair other} {
            lappend row [format %.2f [dict get $sums $key]]
        }
        lappend lines [format $format {*}$row]
    }
}
puts [join $lines \n]
puts "caps: fF; pair is the coupling of D1 to D2"
quit -noprompt
