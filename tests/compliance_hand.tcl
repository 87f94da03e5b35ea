# ----------------------------------------------------------------------
# compliance_hand.tcl: mirror compliance against the headroom rule
# ----------------------------------------------------------------------

# At the compliance point the output cascode is already deep in triode
# with a drop of a few millivolts, so the output stops exactly where the
# source device leaves its own 1.832 % point: the measured ratio should
# be v_dssat(src) / (v_dssat(src) + v_dssat(cas)) of the headroom rule.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tiles sizes.tcl]

set tolerance 0.10

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/compliance_hand.tcl VALUES_CSV"
    exit 2
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "compliance_hand: no figures at $path"
    exit 1
}

set file [open $path]
set lines [split [string trim [read $file]] \n]
close $file
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "compliance_hand: $path does not start with the expected header"
    exit 1
}

set seen 0
set failed 0
puts [format "%-22s %-13s %9s %9s %8s" row corner measured hand error]
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row corner value
    if {![regexp {^mirror_compliance_(\dx\d)$} $row -> size]} { continue }
    if {![string is double -strict $value]} {
        puts stderr "compliance_hand: garbled figure in '$line'"
        exit 1
    }
    set sizing [tiles::mirror_sizing cascode_mirror_$size]
    set vd_src [dict get $sizing src vdssat]
    set vd_cas [dict get $sizing cas vdssat]
    set hand [expr {$vd_src / ($vd_src + $vd_cas)}]
    set error [expr {$value / $hand - 1}]
    puts [format "%-22s %-13s %9.4f %9.4f %+7.1f%%" $row $corner $value $hand [expr {100 * $error}]]
    incr seen
    if {abs($error) > $tolerance} { set failed 1 }
}
# Two tiles at each locked corner
set expected [expr {2 * [dict size [headroom::corners]]}]
if {$seen != $expected} {
    puts stderr "compliance_hand: expected $expected compliance figures (two tiles at [dict size [headroom::corners]] corners), found $seen"
    exit 1
}
if {$failed} {
    puts stderr "compliance_hand: a measured compliance lies more than [expr {round(100 * $tolerance)}] % from the hand figure"
    exit 1
}
puts "compliance_hand: every figure within [expr {round(100 * $tolerance)}] % of the hand figure"
