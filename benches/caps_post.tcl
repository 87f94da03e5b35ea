# ----------------------------------------------------------------------
# caps_post.tcl: figures of one capacitor array bench run
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path $here

proc die {message} {
    puts stderr "caps_post: $message"
    exit 1
}

if {[llength $argv] != 1} {
    die "usage: tclsh benches/caps_post.tcl caps_2x2|caps_4x4"
}
set cell [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    die "environment variable SIGNOFF_DIR is not set"
}
if {[catch {package require cap_ratio 0.1} message]} {
    die "cannot load cap_ratio: $message"
}

# Unit counts of the first two capacitors of the design, which the
# bench names A and B
set sizes [file join lib tiles sizes.tcl]
if {![file readable $sizes]} {
    die "no tile sizing file $sizes under [pwd] (run from the project root)"
}
if {[catch {
    source $sizes
    dict get $tiles::cap_design $cell caps
} caps]} {
    die "no capacitor design of $cell: $caps"
}
if {[dict keys $caps] ne {A B}} {
    die "the bench reads capacitors A and B, and $cell holds [dict keys $caps]"
}

if {[catch {
    lassign [cap_ratio::read_caps [file join $env(SIGNOFF_DIR) caps.dat]] cap_a cap_b
    cap_ratio::figures $cap_a $cap_b [dict get $caps A] [dict get $caps B]
} result]} {
    die $result
}
puts [format "ratio_error_pct = %.4f" [dict get $result ratio_error_pct]]
puts [format "ratio_signed_pct = %.4f" [dict get $result ratio_signed_pct]]
