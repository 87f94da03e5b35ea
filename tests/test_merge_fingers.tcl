# ----------------------------------------------------------------------
# test_merge_fingers.tcl: parallel unit fingers of an extracted netlist
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib dsm2 merge_fingers.tcl]

set unit_a "X1 d g s VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.5p ps=3u w=4u l=5u"
set unit_b "X2 d g s VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.5p ps=3u w=4u l=5u"
set unit_flipped "X3 s g d VSS sg13_lv_nmos ad=0.5p pd=3u as=1.36p ps=8.68u w=4u l=5u"

test merge-parallel {two units on the same nodes become one of two fingers} -body {
    merge_fingers::merge ".subckt c d g s VSS\n$unit_a\n$unit_b\n.ends"
} -result ".subckt c d g s VSS\nX1 d g s VSS sg13_lv_nmos ad=2.72e-12 pd=1.736e-05 as=1e-12 ps=6e-06 w=8e-06 l=5u ng=2\n.ends"

test merge-flipped {a unit with drain and source swapped adds its areas crosswise} -body {
    merge_fingers::merge ".subckt c d g s VSS\n$unit_a\n$unit_flipped\n.ends"
} -result ".subckt c d g s VSS\nX1 d g s VSS sg13_lv_nmos ad=2.72e-12 pd=1.736e-05 as=1e-12 ps=6e-06 w=8e-06 l=5u ng=2\n.ends"

test merge-other-gate {units on different gates stay apart} -body {
    set other [string map {" g " " h "} $unit_b]
    llength [regexp -all -inline -line {^X} [merge_fingers::merge ".subckt c\n$unit_a\n$other\n.ends"]]
} -result 2

test merge-other-length {units of different lengths stay apart} -body {
    set other [string map {l=5u l=2u} $unit_b]
    llength [regexp -all -inline -line {^X} [merge_fingers::merge ".subckt c\n$unit_a\n$other\n.ends"]]
} -result 2

test merge-dummy {a unit with every terminal on one net is dropped} -body {
    merge_fingers::merge ".subckt c\nX9 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=5u\n.ends"
} -result ".subckt c\n.ends"

test merge-wiring-kept {wiring capacitances and capacitors pass unchanged} -body {
    merge_fingers::merge ".subckt c\nX5 a b cap_cmim w=5u l=5u\nC1 a VSS 1.5f\n.ends"
} -result ".subckt c\nX5 a b cap_cmim w=5u l=5u\nC1 a VSS 1.5f\n.ends"

test merge-garbled {a width that is not a number fails} -body {
    errmsg {merge_fingers::merge ".subckt c\n$unit_a\n[string map {w=4u w=4x} $unit_b]\n.ends"}
} -match glob -result {*'4x' is not a number*}

test merge-unknown {an X line of no kit device fails} -body {
    errmsg {merge_fingers::merge ".subckt c\nX1 a b c other\n.ends"}
} -match glob -result {*line 2 is no kit device*}

test merge-missing-area {a unit without its drain area fails} -body {
    errmsg {merge_fingers::merge ".subckt c\n$unit_a\n[string map {{ad=1.36p } {}} $unit_b]\n.ends"}
} -match glob -result {*lacks ad to merge*}

test merge-schematic-name {a merged device takes the schematic name on its nets} -body {
    set names [merge_fingers::schematic_names "XMNS1 D G S VSS sg13_lv_nmos w=8u l=5u ng=2 m=1"]
    lindex [split [merge_fingers::merge ".subckt c\n$unit_a\n$unit_flipped\n.ends" $names] \n] 1 0
} -result XMNS1

test merge-ambiguous-name {two schematic devices on the same nets leave the extracted name} -body {
    set names [merge_fingers::schematic_names "XA d g s VSS sg13_lv_nmos w=4u l=5u\nXB s g d VSS sg13_lv_nmos w=4u l=5u"]
    lindex [split [merge_fingers::merge ".subckt c\n$unit_a\n.ends" $names] \n] 1 0
} -result X1

cleanupTests
file delete -force $scratch
