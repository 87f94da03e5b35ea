# ----------------------------------------------------------------------
# mirror_post.tcl: figures of one cascode mirror bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here [file join [file dirname $here] lib headroom]

proc die {msg} {
    puts stderr "mirror_post: $msg"
    exit 1
}

# Arguments and sign-off variables
if {[llength $argv] != 1} {
    die "usage: tclsh benches/mirror_post.tcl cascode_mirror_2x2|cascode_mirror_4x4"
}
set cell [lindex $argv 0]
if {$cell ni {cascode_mirror_2x2 cascode_mirror_4x4}} {
    die "unknown cell '$cell', expected cascode_mirror_2x2 or\
        cascode_mirror_4x4"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || [string trim $env($name)] eq {}} {
        die "environment variable $name is not set"
    }
}

if {[catch {package require mirror_measure 0.1} msg]} {
    die "cannot load mirror_measure: $msg"
}

# The sizing file is found relative to the working folder, because the
# sign-off tool runs this script from the project root.
set sizes [file join lib tiles sizes.tcl]
if {![file readable $sizes]} {
    die "no tile sizing file $sizes under [pwd] (run from the project root)"
}
if {[catch {
    source $sizes
    tiles::mirror_sizing $cell
} sizing]} {
    die "tile sizing of $cell failed: $sizing"
}

# Each device's IC at this corner, for the current sized at tt, sets its
# v_dssat
if {[catch {
    set point [tiles::mirror_corner $sizing $env(SIGNOFF_CORNER)]
    foreach role {src cas} {
        dict set sizing $role ic [dict get $point $role ic]
    }
} msg]} {
    die "no operating point of $cell at corner $env(SIGNOFF_CORNER): $msg"
}

# Figures for the sign-off tool
if {[catch {
    mirror_measure::post $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) \
        $env(SIGNOFF_TEMP) $sizing
} result]} {
    die $result
}
puts [format "compliance_ratio = %.4f" [dict get $result compliance_ratio]]
puts [format "early_v = %.4f" [dict get $result early_v]]
puts [format "ratio_error_pct = %.4f" [dict get $result ratio_error_pct]]
puts [format "ratio_signed_pct = %.4f" [dict get $result ratio_signed_pct]]
exit 0
