# ----------------------------------------------------------------------
# test_compliance_hand.tcl: early_v check against the two-device estimate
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

set script [file join $here compliance_hand.tcl]
set header "row,where,value,unit,netlist"

# ======================================================================
# Helpers
# ======================================================================

# values.csv from {row where value} triples
proc values {name rows {first {}}} {
    global scratch header
    if {$first eq {}} {
        set first $header
    }
    set lines [list $first]
    foreach {row where value} $rows {
        lappend lines "$row,$where,$value,V,layout"
    }
    set path [file join $scratch $name.csv]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# Exit status, the printed lines and the last line of the run
proc check {path} {
    set status [catch {exec tclsh $::script $path 2>@1} output]
    set output [string trim [regsub {\n?child process exited abnormally$} \
        $output {}]]
    return [list $status [lindex [split $output \n] end] $output]
}

# The estimate of each size, read from one run at 40 V
lassign [check [values probe {mirror_early_2x2 tt 40 mirror_early_4x4 tt 40}]] \
    status - output
if {$status} {
    error "compliance_hand.tcl did not run: $output"
}
foreach line [split $output \n] {
    if {[regexp {^mirror_early_(\dx\d)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} \
            $line -> size hand]} {
        set estimate($size) $hand
    }
}

proc scaled {name factor2 {factor4 {}}} {
    global estimate
    if {$factor4 eq {}} {
        set factor4 $factor2
    }
    return [values $name [list \
        mirror_early_2x2 tt [expr {$estimate(2x2) * $factor2}] \
        mirror_early_4x4 tt [expr {$estimate(4x4) * $factor4}] \
        mirror_early_2x2 slow_hot 1.0]]
}

# ======================================================================
# Cases
# ======================================================================

test estimate-range {the estimates lie between 20 and 100 V} -body {
    list [expr {$estimate(2x2) > 20 && $estimate(2x2) < 100}] \
        [expr {$estimate(4x4) > 20 && $estimate(4x4) < 100}]
} -result {1 1}

test at-estimate {figures at the estimate pass} -body {
    lrange [check [scaled at 1.0]] 0 1
} -match glob -result {0 {*within 35 %*}}

test inside-high {figures 34 % above pass} -body {
    lindex [check [scaled inside_high 1.34]] 0
} -result 0

test past-high {figures 36 % above fail} -body {
    lrange [check [scaled past_high 1.36]] 0 1
} -match glob -result {1 {*more than 35 %*}}

test inside-low {figures 34 % below pass} -body {
    lindex [check [scaled inside_low 0.66]] 0
} -result 0

test past-low {figures 36 % below fail} -body {
    lindex [check [scaled past_low 0.64]] 0
} -result 1

# A factor of 2 in one size only, first in the 2x2 and then in the 4x4
test half-2x2 {half the estimate in the 2x2 alone fails} -body {
    lindex [check [scaled half_2x2 0.5 1.0]] 0
} -result 1

test half-4x4 {half the estimate in the 4x4 alone fails} -body {
    lindex [check [scaled half_4x4 1.0 0.5]] 0
} -result 1

test other-corner {a figure at another corner is not read} -body {
    lindex [check [values other {mirror_early_2x2 slow_hot 40 \
        mirror_early_4x4 tt 40}]] 1
} -match glob -result {compliance_hand: * has no mirror_early_2x2 at tt}

test garbled {a garbled figure fails} -body {
    lindex [check [values garbled {mirror_early_2x2 tt 40x mirror_early_4x4 tt 40}]] 1
} -match glob -result {compliance_hand: garbled figure in 'mirror_early_2x2,tt,40x*}

test hex {a hexadecimal figure fails} -body {
    lindex [check [values hex {mirror_early_2x2 tt 0x28 mirror_early_4x4 tt 40}]] 1
} -match glob -result {compliance_hand: garbled figure*}

test twice {a figure given twice fails} -body {
    lindex [check [values twice {mirror_early_2x2 tt 40 mirror_early_2x2 tt 41 \
        mirror_early_4x4 tt 40}]] 1
} -match glob -result {*gives mirror_early_2x2 at tt twice}

test missing-file {a missing values file fails} -body {
    lrange [check [file join $scratch none.csv]] 0 1
} -match glob -result {1 {compliance_hand: no figures at *}}

test wrong-header {a file with another header fails} -body {
    lrange [check [values header {mirror_early_2x2 tt 40} "row,value"]] 0 1
} -match glob -result {1 {*expected header}}

cleanupTests
file delete -force $scratch
