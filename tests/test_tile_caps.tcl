# ----------------------------------------------------------------------
# test_tile_caps.tcl: matched-node capacitance from extracted netlists
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_caps_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

lappend auto_path [file join $root benches]
package require caps_measure 0.1

# A flat netlist as Magic's ext2spice writes it: D1 is node a_1#, D2 is
# x2/D, and one capacitor line is continued
set good {* NGSPICE file created from cascode_mirror_2x2.ext - technology: ihp-sg13g2

X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X1 a_1# IIN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X2 x2/D IIN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X3 IIN VCASC a_1# VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
X4 x2/D VCASC IOUT VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
C0 a_1# VSS 10.5f
C1 VSS x2/D 10.25f
C2 a_1# IIN 0.75f
C3 x2/D IIN 2.5f
C4 a_1# x2/D
+ 4.5f
C5 IOUT a_1# 1.5f
C6 VCASC x2/D 2.0f
C7 a_1# w_9# 0.25f
C8 IIN VSS 3.0f
C9 VSS x2/D 1.25e-15
}

proc netlist {name text} {
    makeFile $text $name
}

proc sums {node text} {
    set caps [caps_measure::node_caps [caps_measure::read_netlist [netlist good.spice $text]]]
    set row {}
    foreach key {total VSS IIN IOUT VCASC pair other} {
        lappend row [format %.2f [dict get $caps $node $key]]
    }
    return $row
}

# ======================================================================
# Sums
# ======================================================================

test caps-d1 "D1 adds up by far node, with the pair and the rest apart" -body {
    sums D1 $good
} -result {17.50 10.50 0.75 1.50 0.00 4.50 0.25}

test caps-d2 "D2 takes both orders of a capacitor's nodes and bare numbers" -body {
    sums D2 $good
} -result {20.50 11.50 2.50 0.00 2.00 4.50 0.00}

test caps-values "scale letters read as SI multiples" -body {
    lmap text {1.5f 2p 3e-15 .5a 7} { format %.3g [caps_measure::value $text] }
} -result {1.5e-15 2e-12 3e-15 5e-19 7}

# ======================================================================
# Missing and garbled input
# ======================================================================

test caps-missing "a missing netlist fails" -body {
    caps_measure::read_netlist [file join $scratch none.spice]
} -returnCodes error -match glob -result "caps_measure: no extracted netlist *none.spice"

test caps-garbled-line "an unknown line fails with its number" -body {
    caps_measure::read_netlist [netlist garbled.spice "$good\nR0 a_1# VSS 10\n"]
} -returnCodes error -match glob -result "caps_measure: *garbled.spice:20: unparsed line: R0 a_1# VSS 10"

test caps-garbled-value "a capacitor value that is not a number fails" -body {
    caps_measure::read_netlist [netlist value.spice "$good\nC10 a_1# VSS 1.2ff\n"]
} -returnCodes error -result "caps_measure: '1.2ff' is not a number"

test caps-lone-continuation "a continuation line with nothing above fails" -body {
    caps_measure::read_netlist [netlist lone.spice "+ 4.5f\n$good"]
} -returnCodes error -match glob -result "caps_measure: *lone.spice:1: continuation with no line above: + 4.5f"

test caps-short-capacitor "a capacitor line with a missing node fails" -body {
    caps_measure::read_netlist [netlist short.spice "$good\nC10 a_1# 1.2f\n"]
} -returnCodes error -match glob -result "caps_measure: *short.spice:20: capacitor not written as C a b value: C10 a_1# 1.2f"

test caps-no-capacitor "a netlist extracted without C fails" -body {
    set text [join [lsearch -all -inline -not -regexp [split $good \n] {^[C+]}] \n]
    caps_measure::read_netlist [netlist noc.spice $text]
} -returnCodes error -match glob -result "caps_measure: *noc.spice holds no capacitor, so it was not extracted with C"

test caps-empty "an empty netlist fails" -body {
    caps_measure::read_netlist [netlist empty.spice ""]
} -returnCodes error -match glob -result "caps_measure: *empty.spice holds no device"

test caps-no-cascode "a netlist without the IOUT cascode has no D2" -body {
    set text [join [lsearch -all -inline -not -glob [split $good \n] {X4 *}] \n]
    caps_measure::node_caps [caps_measure::read_netlist [netlist nod2.spice $text]]
} -returnCodes error -result "caps_measure: D2 should be one node, found 0 ()"

test caps-split-node "D1 split over two nodes fails" -body {
    caps_measure::node_caps [caps_measure::read_netlist [netlist split.spice \
        "$good\nX5 IIN VCASC a_7# VSS sg13_lv_nmos w=4u l=1u\n"]]
} -returnCodes error -result "caps_measure: D1 should be one node, found 2 (a_1#, a_7#)"

test caps-one-node "D1 and D2 on one node fails" -body {
    set text [string map {x2/D a_1#} $good]
    caps_measure::node_caps [caps_measure::read_netlist [netlist short.spice $text]]
} -returnCodes error -result "caps_measure: D1 and D2 are the same node a_1#"

# ======================================================================
# The Magic script on missing and garbled layouts
# ======================================================================

source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2

proc run_script {layouts} {
    set ::env(CAPS_LAYOUTS) $layouts
    set ::env(CAPS_OUT) [file join $layouts out]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $kit::magicrc \
            [file join $::root benches tile_caps.tcl] << "" 2>@1
    } output]
    unset ::env(CAPS_LAYOUTS) ::env(CAPS_OUT)
    list $status [lsearch -all -inline -glob [split $output \n] {caps: FAILED*}]
}

test caps-script-missing "the script fails when a layout is missing" -body {
    run_script [makeDirectory missing]
} -match glob -result {1 {{caps: FAILED: no layout *cascode_mirror_2x2.mag (run make first)}}}

test caps-script-garbled "the script fails on a layout that Magic cannot read" -body {
    set folder [makeDirectory garbled]
    foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
        makeFile "not a layout" $cell.mag $folder
    }
    run_script $folder
} -match glob -result {1 {{caps: FAILED: cascode_mirror_2x2: ext2spice wrote no *cascode_mirror_2x2.spice}}}

cleanupTests
file delete -force $scratch
