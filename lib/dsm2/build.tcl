# ----------------------------------------------------------------------
# build.tcl: writes the layout of one modulator cell, run inside Magic
# ----------------------------------------------------------------------

# make names the kit in KIT and the cell in CELL.  The cell's layout proc
# dsm2::layout_CELL lives in lib/dsm2/CELL_layout.tcl; it writes its
# subcells into build/dsm2/CELL and the cell itself as build/dsm2/CELL.gds
# and .mag.  Magic ends with status 0 after an uncaught error, so every
# failure here exits 1.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
if {[catch {
    foreach name {KIT CELL} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; make sets it for each modulator cell"
        }
    }
    set cell $::env(CELL)
    source lib/kit/kit.tcl
    kit::load $::env(KIT)
    source lib/tiles/sizes.tcl
    source lib/tiles/tiles.tcl
    namespace eval dsm2 {}
    source lib/dsm2/${cell}_layout.tcl
    addpath cells/leaf
    file mkdir [file join build dsm2 $cell]
    set name [dsm2::layout_$cell build/dsm2]
    if {$name ne $cell} {
        error "dsm2::layout_$cell wrote the cell '$name'"
    }
    foreach extension {gds mag} {
        if {![file exists [file join build dsm2 $cell.$extension]]} {
            error "dsm2::layout_$cell wrote no build/dsm2/$cell.$extension"
        }
    }
    kit::check_tech [file join build dsm2 $cell.mag]
} message]} {
    puts stderr "build: $message"
    exit 1
}
puts "build: $cell written to build/dsm2 in technology $kit::magic_tech"
quit -noprompt
