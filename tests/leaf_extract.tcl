# ----------------------------------------------------------------------
# leaf_extract.tcl: netlist and GDS of every unit cell
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2

# Old results are removed first so that a cell that fails leaves no file
set out [file join $root build leaf]
file delete -force $out
file mkdir $out

set leaf [file join $root cells leaf]
addpath $leaf

# ext2spice reads the .ext file from the current folder, and extract
# writes it beside the .mag file unless given a path
cd $out
extract path $out
foreach unit [dict values $kit::units] {
    foreach field {cell dummy} {
        set cell [dict get $unit $field]
        if {![file exists [file join $leaf $cell.mag]]} {
            puts "leaf $cell missing"
            continue
        }
        if {[catch {
            load $cell
            extract all
            ext2spice lvs
            ext2spice -o [file join $out $cell.spice]
            gds write [file join $out $cell.gds]
        } message]} {
            puts "leaf $cell failed: $message"
        } else {
            puts "leaf $cell extracted"
        }
    }
}
quit -noprompt
