# ----------------------------------------------------------------------
# setup.tcl: scratch folder and file helpers of the tests
# ----------------------------------------------------------------------

# Sourced by a test file after tcltest is loaded; sets root and scratch
# and points tcltest's temporary files into the scratch folder, outside
# the checkout
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_[file rootname [file tail $argv0]]_[pid]]
file mkdir [file join $scratch tmp]
::tcltest::configure -tmpdir [file join $scratch tmp] {*}$argv

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sample standard deviation of a list of figures
proc sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}
