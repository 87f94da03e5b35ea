# ----------------------------------------------------------------------
# sources_post.tcl: figures of one cascode sources bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here [file join [file dirname $here] lib headroom]

proc die {message} {
    puts stderr "sources_post: $message"
    exit 1
}

if {[llength $argv] != 1} {
    die "usage: tclsh benches/sources_post.tcl CELL"
}
set cell [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || [string trim $env($name)] eq {}} {
        die "environment variable $name is not set"
    }
}
if {[catch {package require sources_measure 0.1} message]} {
    die "cannot load sources_measure: $message"
}

# The sizing file is found from the project root, where signoff runs
# this script
set sizes [file join lib tiles sizes.tcl]
if {![file readable $sizes]} {
    die "no tile sizing file $sizes under [pwd] (run from the project root)"
}
if {[catch {
    source $sizes
    set sizing [tiles::sources_sizing $cell]
    set point [tiles::sources_corner $sizing $env(SIGNOFF_CORNER)]
} message]} {
    die "no operating point of $cell at corner $env(SIGNOFF_CORNER): $message"
}

if {[catch {
    sources_measure::post $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) \
        [dict get $point src vdssat] [dict get $point cas vdssat] [dict get $sizing ratio]
} result]} {
    die $result
}
puts [format "early_v = %.4f" [dict get $result early_v]]
puts [format "early_v_1 = %.4f" [dict get $result early_v_1]]
puts [format "early_v_2 = %.4f" [dict get $result early_v_2]]
puts [format "ratio_signed_pct = %.4f" [dict get $result ratio_signed_pct]]
exit 0
