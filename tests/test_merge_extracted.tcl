# ----------------------------------------------------------------------
# test_merge_extracted.tcl: merging the fingers of an extracted cell
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib dsm2 merge_extracted.tcl]

# A flat extracted cell around the given device lines
proc netlist {lines} {
    return [join [list "* cell, extracted by Magic" ".subckt cell A B G VDD VSS" \
        {*}$lines "C0 A VSS 1.5f" ".ends"] \n]\n
}

proc devices {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^XM}]
}

set finger {sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=5u pre_layout=0}

# ======================================================================
# Merging
# ======================================================================

test merge-parallel {two fingers on one set of nets become one device of both} -body {
    devices [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" "X1 A G VSS VSS $finger"]]]
} -result {{XM0 A G VSS VSS sg13_lv_nmos w=2u l=5u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u pre_layout=0}}

test merge-swapped {a finger with drain and source swapped joins its device} -body {
    llength [devices [merge_extracted::merge [netlist [list "X0 A G B VSS $finger" "X1 B G A VSS $finger"]]]]
} -result 1

test merge-other-gate {fingers on different gates stay apart} -body {
    llength [devices [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" "X1 A B VSS VSS $finger"]]]]
} -result 2

test merge-other-length {fingers of different lengths stay apart} -body {
    set other [string map {l=5u l=2u} $finger]
    llength [devices [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" "X1 A G VSS VSS $other"]]]]
} -result 2

test merge-dummy {a device with all four terminals on one net is dropped} -body {
    devices [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" "X1 VSS VSS VSS VSS $finger"]]]
} -result {{XM0 A G VSS VSS sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0}}

test merge-capacitors {capacitors and the ports are kept} -body {
    set text [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger"]]]
    list [regexp {\n\.subckt cell A B G VDD VSS\n} $text] [regexp {\nC0 A VSS 1.5f\n} $text]
} -result {1 1}

test merge-mim-units {MIM units pass through one by one, and a shorted MIM dummy goes} -body {
    set merged [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" \
        "X1 A B cap_cmim l=5u w=5u" "X2 A B cap_cmim l=5u w=5u" "X3 VSS VSS cap_cmim l=5u w=5u"]]]
    lsearch -all -inline -regexp [split $merged \n] {cap_cmim}
} -result {{X1 A B cap_cmim l=5u w=5u} {X2 A B cap_cmim l=5u w=5u}}

test merge-scales {widths in other units sum in SI units} -body {
    set metres [string map {w=1u w=1e-6} $finger]
    devices [merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" "X1 A G VSS VSS $metres"]]]
} -match glob -result {{XM0 A G VSS VSS sg13_lv_nmos w=2u l=5u ng=2 *}}

# ======================================================================
# Refusals
# ======================================================================

test refuse-no-subckt {a netlist without .subckt fails} -body {
    merge_extracted::merge "X0 A G VSS VSS $finger\n"
} -returnCodes error -match glob -result {*no .subckt*}

test refuse-only-dummies {a cell of shorted dummies only fails} -body {
    merge_extracted::merge [netlist [list "X0 VSS VSS VSS VSS $finger"]]
} -returnCodes error -match glob -result {*no device but shorted dummies*}

test refuse-garbled-width {a width that is no number fails} -body {
    merge_extracted::merge [netlist [list "X0 A G VSS VSS [string map {w=1u w=1x} $finger]"]]
} -returnCodes error -match glob -result {*'1x' is not a number*}

test refuse-no-width {a device without w fails} -body {
    merge_extracted::merge [netlist [list "X0 A G VSS VSS sg13_lv_nmos l=5u"]]
} -returnCodes error -match glob -result {*has no w*}

test refuse-short-line {a device line with too few nets fails} -body {
    merge_extracted::merge [netlist [list "X0 A G sg13_lv_nmos"]]
} -returnCodes error -match glob -result {*fewer than four nets*}

test refuse-other-model {a subcircuit other than the two MOS models fails} -body {
    merge_extracted::merge [netlist [list "X0 A G VSS VSS sg13_hv_nmos w=1u l=5u"]]
} -returnCodes error -match glob -result {*names the model 'sg13_hv_nmos'*}

test refuse-multiplied {a finger with m = 2 fails} -body {
    merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger m=2"]]
} -returnCodes error -match glob -result {*has m = 2*}

test refuse-continuation {a continuation line fails} -body {
    merge_extracted::merge [netlist [list "X0 A G VSS VSS $finger" "+ m=1"]]
} -returnCodes error -match glob -result {*continuation lines are not read*}

test refuse-missing-file {a missing extracted netlist fails} -body {
    merge_extracted::main [list [file join $scratch none.spice] [file join $scratch out.spice]]
} -result 1 -output {} -errorOutput "merge_extracted: no extracted netlist [file join $scratch none.spice]\n"

test main-writes {main writes the merged netlist} -body {
    set source [write_file [file join $scratch cell.spice] \
        [netlist [list "X0 A G VSS VSS $finger" "X1 A G VSS VSS $finger"]]]
    set target [file join $scratch merged.spice]
    set status [merge_extracted::main [list $source $target]]
    list $status [llength [devices [read_file $target]]]
} -result {0 1} -output "merge_extracted: wrote [file join $scratch merged.spice]\n"

cleanupTests
file delete -force $scratch
