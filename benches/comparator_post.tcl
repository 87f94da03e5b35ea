# ----------------------------------------------------------------------
# comparator_post.tcl: figures of one comparator bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here

proc die {message} {
    puts stderr "comparator_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    die "environment variable SIGNOFF_DIR is not set"
}
if {[catch {package require comparator_search 0.1} message]} {
    die "cannot load comparator_search: $message"
}
if {[catch {comparator_search::figures [file join $env(SIGNOFF_DIR) comparator.dat]} figures]} {
    die $figures
}
foreach name {offset_mv decision_ns kickback_mv} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
