# ----------------------------------------------------------------------
# test_cdl.tcl: schematic netlists in the kit LVS reader's form
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib dsm2 cdl.tcl]

test cdl-transistor {an X transistor becomes an M line without ng or m} -body {
    dsm2_cdl::convert "XMT TAIL VTAIL VDD VDD sg13_lv_pmos w=74u l=1u ng=37 m=1"
} -result {MMT TAIL VTAIL VDD VDD sg13_lv_pmos w=74u l=1u}

test cdl-capacitor-units {a capacitor of m units becomes m C lines} -body {
    split [dsm2_cdl::convert "XCRP RAP RBP cap_cmim w=5u l=5u m=2"] \n
} -result {{CCRP_1 RAP RBP cap_cmim w=5u l=5u} {CCRP_2 RAP RBP cap_cmim w=5u l=5u}}

test cdl-other-lines {subcircuit and comment lines pass unchanged} -body {
    dsm2_cdl::convert ".subckt ota INP INN\n* comment\n.ends"
} -result ".subckt ota INP INN\n* comment\n.ends"

test cdl-unknown-device {an X line of no kit device fails} -body {
    errmsg {dsm2_cdl::convert "Xbias A B C bias"}
} -match glob -result {*line 1 is no kit device*}

test cdl-transistor-m {m above 1 on a transistor fails} -body {
    errmsg {dsm2_cdl::convert "XM1 D G S B sg13_lv_nmos w=1u l=1u m=2"}
} -match glob -result {*m = 2 on a transistor*}

test cdl-garbled {a field that is no parameter fails} -body {
    errmsg {dsm2_cdl::convert "XM1 D G S B sg13_lv_nmos w=1u 1u"}
} -match glob -result {*no parameter: 1u*}

test cdl-bad-m {an m that is not a whole number fails} -body {
    errmsg {dsm2_cdl::convert "XC1 A B cap_cmim w=5u l=5u m=1.5"}
} -match glob -result {*m = '1.5'*}

cleanupTests
file delete -force $scratch
