# mirror_post.tcl: post-processing of one cascode mirror bench run.
#
# Usage (run by the sign-off tool in the project root after ngspice):
#   SIGNOFF_DIR=<run folder> SIGNOFF_VDD=<V> SIGNOFF_TEMP=<C> \
#       tclsh benches/mirror_post.tcl <cell>
# <cell> is cascode_mirror_2x2 or cascode_mirror_4x4. Reads
# $SIGNOFF_DIR/mirror.dat, gets the tile sizing from lib/tiles/sizes.tcl
# (tiles::mirror_sizing) and prints exactly two lines:
#   compliance_ratio = %.4f
#   ratio_error_pct = %.4f
# Any missing variable, file or garbled input: a message on stderr and
# exit status 1. The work is done by mirror_measure::post.

set here [file dirname [file normalize [info script]]]
lappend auto_path $here [file join [file dirname $here] lib headroom]

proc die {msg} {
    puts stderr "mirror_post: $msg"
    exit 1
}

if {[llength $argv] != 1} {
    die "usage: tclsh benches/mirror_post.tcl cascode_mirror_2x2|cascode_mirror_4x4"
}
set cell [lindex $argv 0]
if {$cell ni {cascode_mirror_2x2 cascode_mirror_4x4}} {
    die "unknown cell '$cell', expected cascode_mirror_2x2 or\
        cascode_mirror_4x4"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || [string trim $env($name)] eq {}} {
        die "environment variable $name is not set"
    }
}
if {[catch {package require mirror_measure 0.1} msg]} {
    die "cannot load mirror_measure: $msg"
}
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
if {[catch {
    mirror_measure::post $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) \
        $env(SIGNOFF_TEMP) $sizing
} result]} {
    die $result
}
puts [format "compliance_ratio = %.4f" [dict get $result compliance_ratio]]
puts [format "ratio_error_pct = %.4f" [dict get $result ratio_error_pct]]
exit 0
