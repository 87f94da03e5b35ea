# ----------------------------------------------------------------------
# build.tcl: writes every tile layout and netlist, run inside Magic
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source lib/kit/kit.tcl
kit::load ihp-sg13g2
source lib/tiles/sizes.tcl
source lib/tiles/tiles.tcl

addpath cells/leaf
set failed 0
foreach cell [dict keys $tiles::mirror_design] {
    if {[catch {
        set sizing [tiles::mirror_sizing $cell]
        tiles::cascode_mirror [dict get $sizing size] $sizing build/tiles
    } message]} {
        puts stderr "build: $cell: $message"
        set failed 1
    } else {
        puts "build: $cell written to build/tiles"
    }
}
if {$failed} { exit 1 }
quit -noprompt
