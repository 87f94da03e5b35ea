# ----------------------------------------------------------------------
# test_compliance_hand.tcl: hand check of the mirror compliance figures
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_compliance_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

source [file join $root lib tiles sizes.tcl]

set script  [file join $here compliance_hand.tcl]
set header  "row,where,value,unit,netlist"
set corners [dict keys [headroom::corners]]
set sizing  [tiles::mirror_sizing cascode_mirror_2x2]
set hand    [expr {[dict get $sizing src vdssat] /
    ([dict get $sizing src vdssat] + [dict get $sizing cas vdssat])}]

# ======================================================================
# Helpers
# ======================================================================

# values.csv with every figure at hand * scale, and one figure replaced
# by odd when given
proc values {name scale {odd {}}} {
    global scratch header corners hand
    set lines [list $header]
    foreach size {2x2 4x4} {
        foreach corner $corners {
            set value [format %.6f [expr {$hand * $scale}]]
            lappend lines "mirror_compliance_$size,$corner,$value,,x.spice"
            lappend lines "mirror_ratio_error_$size,$corner,0.1,%,x.spice"
        }
    }
    if {$odd ne {}} {
        lset lines 1 $odd
    }
    set path [file join $scratch $name.csv]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# exit status and the last line of the run
proc check {path} {
    set status [catch {exec tclsh $::script $path 2>@1} output]
    set output [string trim [regsub {\n?child process exited abnormally$} \
        $output {}]]
    return [list $status [lindex [split $output \n] end]]
}

# ======================================================================
# Cases
# ======================================================================

test hand-ratio {the hand figure lies near 0.632 for the built sizing} -body {
    format %.3f $hand
} -result 0.632

test within {figures at the hand value pass} -body {
    check [values within 1.0]
} -match glob -result {0 *every figure within 10 %*}

test just-inside-high {figures 9.9 % above pass} -body {
    lindex [check [values inside_high 1.099]] 0
} -result 0

test just-past-high {figures 10.1 % above fail} -body {
    check [values past_high 1.101]
} -match glob -result {1 *more than 10 %*}

test just-inside-low {figures 9.9 % below pass} -body {
    lindex [check [values inside_low 0.901]] 0
} -result 0

test just-past-low {figures 10.1 % below fail} -body {
    check [values past_low 0.899]
} -match glob -result {1 *more than 10 %*}

# One figure past the limit among good ones, first and then last
test one-bad-first {one bad figure in the first row fails} -body {
    set corner [lindex $corners 0]
    lindex [check [values bad_first 1.0 \
        "mirror_compliance_2x2,$corner,[expr {$hand * 1.5}],,x.spice"]] 0
} -result 1

test one-bad-last {one bad figure in the last row fails} -body {
    set path [values bad_last 1.0]
    set f [open $path a]
    puts $f "mirror_compliance_4x4,extra,[expr {$hand * 1.5}],,x.spice"
    close $f
    lindex [check $path] 0
} -result 1

test garbled {a garbled figure fails} -body {
    set corner [lindex $corners 0]
    check [values garbled 1.0 "mirror_compliance_2x2,$corner,0.6x,,x.spice"]
} -match glob -result {1 *garbled figure*}

test missing-figure {a missing corner fails} -body {
    check [values missing 1.0 "mirror_ratio_error_2x2,tt,0.1,%,x.spice"]
} -match glob -result {1 *expected [0-9]* compliance figures*}

test missing-file {a missing values file fails} -body {
    check [file join $scratch none.csv]
} -match glob -result {1 *no figures at*}

test wrong-header {a file with another header fails} -body {
    set path [values header 1.0]
    set f [open $path]
    set text [read $f]
    close $f
    set f [open $path w]
    puts -nonewline $f [string map [list $header "row,value"] $text]
    close $f
    check $path
} -match glob -result {1 *expected header*}

cleanupTests
file delete -force $scratch
