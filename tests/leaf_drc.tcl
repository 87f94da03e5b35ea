# ----------------------------------------------------------------------
# leaf_drc.tcl: Magic's full DRC of every leaf cell, run inside Magic
# ----------------------------------------------------------------------

addpath cells/leaf
drc style drc(full)
foreach path [lsort [glob cells/leaf/*.mag]] {
    set cell [file rootname [file tail $path]]
    load $cell
    select top cell
    drc check
    drc catchup
    set found 0
    foreach {why boxes} [drc listall why] {
        regexp {\(([^()]+)\)\s*$} $why -> rule
        puts "leaf $cell $rule [llength $boxes]"
        set found 1
    }
    if {!$found} { puts "leaf $cell clean 0" }
}
quit -noprompt
