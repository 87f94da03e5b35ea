# ----------------------------------------------------------------------
# test_kit_lvs.tcl: the kit's KLayout LVS deck on the tiles
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_kit_lvs_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

source [file join $root checks kit_lvs.tcl]
source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2
set script [kit::get lvs script]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

set fixtures [file join $here fixtures kit_lvs]
foreach name {match_output match_deck_log differ_output differ_deck_log no_cell_output} {
    set text($name) [kit_lvs::read_text [file join $fixtures $name.txt]]
}

# ======================================================================
# Verdict on recorded runs
# ======================================================================

# match_* and differ_* were printed by run_lvs.py on cascode_mirror_2x2,
# unbroken and with the IOUT vias of tests/faults/mirror_output_open.patch
# left out; no_cell_* on a top cell that the GDS does not hold
test verdict-match "a recorded matching run passes" -body {
    kit_lvs::verdict cascode_mirror_2x2 $text(match_output) $text(match_deck_log)
} -result {}

test verdict-differ "a recorded mismatch fails" -body {
    kit_lvs::verdict cascode_mirror_2x2 $text(differ_output) $text(differ_deck_log)
} -result "netlists do not match (Comparison mode: FAIL (netlists do not match).)"

# run_lvs.py reads "no explicit PASS/FAIL signature found" as PASS in
# its Status row, so the status alone is never taken
test verdict-crash-status "a crashed run whose summary says PASS fails" -body {
    kit_lvs::verdict cascode_mirror_9x9 $text(no_cell_output) ""
} -result "the deck's log holds no match verdict"

test verdict-crash-status-row "the crashed run's summary does say PASS" -body {
    dict get [kit_lvs::summary $text(no_cell_output)] Status
} -result PASS

test verdict-cut "output that ends before the summary fails" -body {
    set cut [string range $text(match_output) 0 \
        [expr {[string first "Important Summary" $text(match_output)] - 1}]]
    kit_lvs::verdict cascode_mirror_2x2 $cut $text(match_deck_log)
} -result "the deck ended without its summary (no 'Status' row)"

test verdict-empty "empty output fails" -body {
    kit_lvs::verdict cascode_mirror_2x2 "" $text(match_deck_log)
} -result "the deck ended without its summary (no 'Status' row)"

test verdict-log-cut "a deck log without its verdict fails" -body {
    kit_lvs::verdict cascode_mirror_2x2 $text(match_output) \
        [string map {Congratulations {}} $text(match_deck_log)]
} -result "the deck's log holds no match verdict"

test verdict-both "a log with a match and a mismatch fails" -body {
    kit_lvs::verdict cascode_mirror_2x2 $text(match_output) \
        "$text(match_deck_log)\n$text(differ_deck_log)"
} -result "netlists do not match (Comparison mode: PASS (netlists match).)"

test verdict-net-only "a run that only extracted fails" -body {
    kit_lvs::verdict cascode_mirror_2x2 \
        [string map {"| COMPARE " "| NET_ONLY"} $text(match_output)] $text(match_deck_log)
} -result "the deck ran in mode NET_ONLY, so nothing was compared"

test verdict-other-cell "a run on another top cell fails" -body {
    kit_lvs::verdict cascode_mirror_4x4 $text(match_output) $text(match_deck_log)
} -result "the deck compared cell 'cascode_mirror_2x2', not cascode_mirror_4x4"

test verdict-status-fail "a FAIL status with a match in the log fails" -body {
    kit_lvs::verdict cascode_mirror_2x2 \
        [string map {"| PASS " "| FAIL "} $text(match_output)] $text(match_deck_log)
} -result "status FAIL (Comparison mode: PASS (netlists match).)"

# ======================================================================
# Command and inputs
# ======================================================================

test command-strict "the command carries no option that hides a mismatch" -body {
    set command [kit_lvs::command python3 run_lvs.py a.gds a.cdl run a]
    set found {}
    foreach word $command {
        foreach option $kit_lvs::hiding {
            if {[string match $option* $word]} { lappend found $word }
        }
    }
    list $found [lsearch -inline $command --netlist=*] [lsearch -inline $command --layout=*]
} -result {{} --netlist=a.cdl --layout=a.gds}

test run-no-gds "a cell without its GDS fails" -setup {
    set dir [makeDirectory no_gds]
    makeFile "* netlist\n" cascode_mirror_2x2.cdl $dir
} -body {
    kit_lvs::run_cell $python $script $dir [file join $scratch out] cascode_mirror_2x2
} -match glob -result {FAIL {no GDS at *no_gds/cascode_mirror_2x2.gds}}

test run-no-netlist "a cell without its netlist fails" -setup {
    set dir [makeDirectory no_netlist]
    file copy -force [file join $root build tiles cascode_mirror_2x2.gds] $dir
} -body {
    kit_lvs::run_cell $python $script $dir [file join $scratch out] cascode_mirror_2x2
} -match glob -result {FAIL {no netlist at *no_netlist/cascode_mirror_2x2.cdl}}

test run-empty-netlist "an empty netlist file fails" -setup {
    set dir [makeDirectory empty_netlist]
    file copy -force [file join $root build tiles cascode_mirror_2x2.gds] $dir
    close [open [file join $dir cascode_mirror_2x2.cdl] w]
} -body {
    kit_lvs::run_cell $python $script $dir [file join $scratch out] cascode_mirror_2x2
} -match glob -result {FAIL {no netlist at *empty_netlist/cascode_mirror_2x2.cdl}}

test run-no-script "a missing deck script fails" -body {
    kit_lvs::run_cell $python [file join $scratch none.py] [file join $root build tiles] \
        [file join $scratch out] cascode_mirror_2x2
} -match glob -result {FAIL {no kit LVS script at *none.py}}

test run-no-cell "a GDS without the cell fails" -setup {
    set dir [makeDirectory other_cell]
    foreach extension {gds cdl} {
        file copy -force [file join $root build tiles cascode_mirror_2x2.$extension] \
            [file join $dir cascode_mirror_9x9.$extension]
    }
} -body {
    kit_lvs::run_cell $python $script $dir [file join $scratch out] cascode_mirror_9x9
} -match glob -result {FAIL {run_lvs.py failed: *}}

test device-count "M and C lines are counted, continuations and X lines are not" -body {
    kit_lvs::device_count "M1 a b c d n\n+ w=1u\nXD2 a a a a n\nm3 a b c d n\nC4 a b cap_cmim\n"
} -result 3

# The deck itself reports an empty cell as a mismatch, so the check's own
# guard against a comparison of no devices is not reached here
test run-no-devices "an empty cell with an empty netlist fails" -setup {
    set dir [makeDirectory no_devices]
    exec $python -c "import klayout.db as db; layout = db.Layout(); layout.dbu = 0.001;\
        layout.create_cell('empty_cell'); layout.write('[file join $dir empty_cell.gds]')"
    makeFile ".subckt empty_cell\n.ends\n" empty_cell.cdl $dir
} -body {
    kit_lvs::run_cell $python $script $dir [file join $scratch out] empty_cell
} -match glob -result {FAIL *}

# ======================================================================
# Leaf labels
# ======================================================================

# A label in a leaf cell becomes a pin of the tile that places it
test leaf-no-labels "no leaf cell carries a label" -body {
    set labelled {}
    foreach path [lsort [glob [file join $root cells leaf *.mag]]] {
        if {[regexp -line {^(flabel|rlabel|<< labels >>)} [kit_lvs::read_text $path]]} {
            lappend labelled [file tail $path]
        }
    }
    set labelled
} -result {}

foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
    test tile-labels-$cell "$cell carries its ports as its only labels" -body {
        set names {}
        foreach line [split [kit_lvs::read_text [file join $root build tiles $cell.mag]] \n] {
            if {[regexp {^[fr]label .* (\S+)$} $line -> name]} { lappend names $name }
        }
        lsort $names
    } -result {IIN IOUT VCASC VDD VSS}
}

# ======================================================================
# The built tiles, and a copy with the IOUT vias left out
# ======================================================================

foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
    test deck-$cell "the kit's deck matches $cell" -body {
        lindex [kit_lvs::run_cell $python $script [file join $root build tiles] \
            [file join $scratch built] $cell] 0
    } -result PASS
}

# The tile fault mirror_output_open, applied to a copy of the sources
test deck-output-open "the kit's deck fails the 2x2 without its IOUT vias" -setup {
    set copy [file join $scratch fault]
    file mkdir $copy
    foreach name {Makefile lib cells signoff} {
        file copy -force [file join $root $name] $copy
    }
    exec patch -p1 -s -d $copy -i [file join $root tests faults mirror_output_open.patch]
    exec make -s -C $copy all 2>@1
} -body {
    kit_lvs::run_cell $python $script [file join $copy build tiles] \
        [file join $scratch fault_lvs] cascode_mirror_2x2
} -result {FAIL {netlists do not match (Comparison mode: FAIL (netlists do not match).)}}

file delete -force $scratch
cleanupTests
