# ----------------------------------------------------------------------
# clocks_post.tcl: figures of one clocks bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

proc die {message} {
    puts stderr "clocks_post: $message"
    exit 1
}

if {[llength $argv] != 0} {
    die "usage: tclsh benches/clocks_post.tcl (in the run folder named by SIGNOFF_DIR)"
}
if {![info exists env(SIGNOFF_DIR)] || [string trim $env(SIGNOFF_DIR)] eq {}} {
    die "environment variable SIGNOFF_DIR is not set"
}
if {[catch {source [file join $here clocks_measure.tcl]} message]} {
    die "cannot load clocks_measure.tcl: $message"
}

if {[catch {clocks_measure::figures [file join $env(SIGNOFF_DIR) clocks.dat]} result]} {
    die $result
}
puts [format "non_overlap_ns = %.3f" [dict get $result non_overlap_ns]]
puts [format "delay_ns = %.3f" [dict get $result delay_ns]]
puts [format "window_ns = %.3f" [dict get $result window_ns]]
exit 0
