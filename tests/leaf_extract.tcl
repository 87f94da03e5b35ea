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

# The leaf cells carry no labels, so that none becomes a pin of the tile
# that places them.  Each unit gets S, G and D here, in memory only, at
# the stub positions of the kit's table: a label that misses its stub
# names the wrong terminal and fails the test.
proc label_pins {unit} {
    set y0 [dict get $unit stub_y]
    set index 0
    foreach {name x} [dict get $unit pins] {
        incr index
        box values [format %.3fum [expr {$x - 0.08}]] [format %.3fum $y0] \
            [format %.3fum [expr {$x + 0.08}]] [format %.3fum [expr {$y0 + 0.16}]]
        label $name FreeSans 0.08um 0 0 0 c [kit::get layers stub]
        port make $index
    }
}

# ext2spice reads the .ext file from the current folder, and extract
# writes it beside the .mag file unless given a path
cd $out
extract path $out
foreach unit [concat [dict values $kit::units] [dict values $kit::cap_units]] {
    foreach field {cell dummy} {
        set cell [dict get $unit $field]
        if {![file exists [file join $leaf $cell.mag]]} {
            puts "leaf $cell missing"
            continue
        }
        if {[catch {
            load $cell
            if {$field eq "cell"} { label_pins $unit }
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
