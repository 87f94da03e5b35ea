# ----------------------------------------------------------------------
# test_dsm2_kit_lvs.tcl: kit LVS deck on the comparator
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# The deck in strict port mode on DIR/comparator.gds, in run folder OUT;
# returns the exit status and the line that kit_lvs.tcl printed
proc deck_comparator {dir out} {
    global root
    foreach path [list [file join $dir comparator.gds] [file join $dir comparator.cdl]] {
        if {![file exists $path]} {
            error "no $path: run make first"
        }
    }
    set status [catch {
        exec env KIT=ihp-sg13g2 [info nameofexecutable] [file join $root checks kit_lvs.tcl] \
            $out $dir comparator 2>@1
    } output]
    return [list $status [string trim $output]]
}

# Names of the labels of a Magic cell
proc mag_labels {path} {
    set names {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^[fr]label .* (\S+)$} $line -> name]} { lappend names $name }
    }
    return [lsort $names]
}

# ======================================================================
# Labels
# ======================================================================

# A label left in a subcell becomes a pin of the comparator in the deck
test labels-comparator {the comparator carries its ports as its only labels} -body {
    set dsm2 [file join $root build dsm2]
    list [mag_labels [file join $dsm2 comparator.mag]] \
        [mag_labels [file join $dsm2 comparator comparator_pair.mag]] \
        [mag_labels [file join $dsm2 comparator comparator_core.mag]]
} -result {{CLK DOUT DOUTB INN INP VDD VSS} {} {}}

# ======================================================================
# The built cell, and a copy whose pair keeps its labels
# ======================================================================

test kit-lvs-comparator {the kit's KLayout LVS deck matches the comparator} -body {
    deck_comparator [file join $root build dsm2] [file join $scratch kit_lvs]
} -match glob -result {0 {kit_lvs: comparator *PASS*}}

test kit-lvs-pair-labels {the deck fails a comparator whose pair keeps its labels} -setup {
    set copy [file join $scratch labels]
    file mkdir $copy
    foreach name {Makefile lib cells signoff} {
        file copy -force [file join $root $name] $copy
    }
    exec patch -p1 -s -d $copy -i [file join $root tests cases comparator_pair_labels.patch]
    exec make -s -C $copy build/dsm2/comparator.gds build/dsm2/comparator.cdl 2>@1
} -body {
    set out [file join $scratch labels_lvs]
    lassign [deck_comparator [file join $copy build dsm2] $out] status line
    set mismatches {}
    foreach {- layout schematic} [regexp -all -inline {Port mismatch \\'([^\\']*)\\' vs\. \\'([^\\']*)\\'} \
            [read_file [file join $out comparator comparator.lvsdb]]] {
        lappend mismatches "$layout against $schematic"
    }
    list $status $line $mismatches
} -match glob -result {1 {kit_lvs: comparator *FAIL: netlists do not match*} {{GA,INP against INP} {GB,INN against INN}}}

cleanupTests
file delete -force $scratch
