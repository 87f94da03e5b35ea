# ----------------------------------------------------------------------
# clocks_gates.tcl: DRC, netlist and GDS of the clock gates, in Magic
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set gates [file join $root cells leaf gates]
set out [file join $root build clocks_gates]
file delete -force $out
file mkdir $out
addpath $gates
drc style drc(full)

# ext2spice reads the .ext file from the current folder
cd $out
extract path $out
foreach path [lsort [glob -directory $gates *.mag]] {
    set cell [file rootname [file tail $path]]
    if {[catch {
        load $cell
        select top cell
        drc check
        drc catchup
        set found 0
        foreach {why boxes} [drc listall why] {
            regexp {\(([^()]+)\)\s*$} $why -> rule
            puts "gate $cell $rule [llength $boxes]"
            set found 1
        }
        if {!$found} { puts "gate $cell clean 0" }
        extract all
        ext2spice lvs
        ext2spice -o [file join $out $cell.spice]
        gds write [file join $out $cell.gds]
    } message]} {
        puts "gate $cell failed: $message"
    } else {
        puts "gate $cell extracted"
    }
}
quit -noprompt
