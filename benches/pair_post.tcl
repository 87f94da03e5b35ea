# ----------------------------------------------------------------------
# pair_post.tcl: figures of one pair bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here

proc die {message} {
    puts stderr "pair_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    die "environment variable SIGNOFF_DIR is not set"
}
if {[catch {package require pair_offset 0.1} message]} {
    die "cannot load pair_offset: $message"
}

# The pmos pair is the OTA's input pair and gives the row's figure
foreach {name file} {offset_mv pair_pmos.dat offset_nmos_mv pair_nmos.dat} {
    if {[catch {
        pair_offset::offset_mv [pair_offset::read_sweep [file join $env(SIGNOFF_DIR) $file]]
    } result]} {
        die $result
    }
    puts [format "%s = %.4f" $name $result]
}
