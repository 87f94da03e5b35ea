# ----------------------------------------------------------------------
# ramp_post.tcl: figure of one ota_ramp bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here

proc die {message} {
    puts stderr "ramp_post: $message"
    exit 1
}

if {[llength $argv] != 0} {
    die "usage: tclsh benches/ramp_post.tcl (in the run folder named by SIGNOFF_DIR)"
}
if {![info exists env(SIGNOFF_DIR)] || [string trim $env(SIGNOFF_DIR)] eq {}} {
    die "environment variable SIGNOFF_DIR is not set"
}
if {[catch {package require ramp_measure 0.1} message]} {
    die "cannot load ramp_measure: $message"
}
if {[catch {ramp_measure::post $env(SIGNOFF_DIR)} result]} {
    die $result
}
puts [format "ramp_gain_db = %.3f" $result]
exit 0
