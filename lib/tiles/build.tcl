# ----------------------------------------------------------------------
# build.tcl: writes every tile layout and netlist, run inside Magic
# ----------------------------------------------------------------------

# The kit comes from make, in the environment variable KIT. Magic ends
# with status 0 after an uncaught error, so every failure here exits 1.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
if {[catch {
    if {![info exists ::env(KIT)] || $::env(KIT) eq ""} {
        error "KIT is not set; make sets it to the kit of the build"
    }
    source lib/kit/kit.tcl
    kit::load $::env(KIT)
    source lib/tiles/sizes.tcl
    source lib/tiles/tiles.tcl
} message]} {
    puts stderr "build: $message"
    exit 1
}

# Each saved layout must carry the kit's Magic technology
addpath cells/leaf
set failed 0
foreach cell [dict keys $tiles::mirror_design] {
    if {[catch {
        set sizing [tiles::mirror_sizing $cell]
        set name [tiles::cascode_mirror [dict get $sizing size] $sizing build/tiles]
        kit::check_tech [file join build tiles $name.mag]
    } message]} {
        puts stderr "build: $cell: $message"
        set failed 1
    } else {
        puts "build: $cell written to build/tiles in technology $kit::magic_tech"
    }
}
dict for {cell design} $tiles::cap_design {
    if {[catch {
        tiles::cap_array $cell $design build/tiles
        kit::check_tech [file join build tiles $cell.mag]
    } message]} {
        puts stderr "build: $cell: $message"
        set failed 1
    } else {
        puts "build: $cell written to build/tiles in technology $kit::magic_tech"
    }
}
if {$failed} { exit 1 }
quit -noprompt
