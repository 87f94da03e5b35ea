# ----------------------------------------------------------------------
# files.tcl: reading and writing the generated netlists
# ----------------------------------------------------------------------

namespace eval dsm2_files {}

proc dsm2_files::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The text goes to path.tmp, which is renamed only when complete, so
# that a failed run leaves no half-written netlist for make to take as
# up to date
proc dsm2_files::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}
