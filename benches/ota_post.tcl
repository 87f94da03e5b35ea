# ----------------------------------------------------------------------
# ota_post.tcl: figures of one ota_dc bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here

proc die {message} {
    puts stderr "ota_post: $message"
    exit 1
}

if {[llength $argv] != 0} {
    die "usage: tclsh benches/ota_post.tcl (in the run folder named by SIGNOFF_DIR)"
}
if {![info exists env(SIGNOFF_DIR)] || [string trim $env(SIGNOFF_DIR)] eq {}} {
    die "environment variable SIGNOFF_DIR is not set"
}
if {[catch {package require ota_measure 0.1} message]} {
    die "cannot load ota_measure: $message"
}

if {[catch {ota_measure::post $env(SIGNOFF_DIR)} result]} {
    die $result
}
puts [format "gain_db = %.3f" [dict get $result gain_db]]
puts [format "swing_vpp = %.4f" [dict get $result swing_vpp]]
puts [format "cm_error_mv = %.3f" [dict get $result cm_error_mv]]
exit 0
