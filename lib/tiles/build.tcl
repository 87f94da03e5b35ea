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

# Draws one tile with the script, which returns the cell name, and checks
# that the saved layout carries the kit's Magic technology
set failed 0
proc build_tile {label script} {
    global failed
    if {[catch {
        set name [uplevel #0 $script]
        kit::check_tech [file join build tiles $name.mag]
    } message]} {
        puts stderr "build: $label: $message"
        set failed 1
    } else {
        puts "build: $name written to build/tiles in technology $kit::magic_tech"
    }
}

# A tile of each design point, then the nmos tiles again inside a
# substrate ring and the pmos ones inside a well ring
proc draw {cell {ring {}}} {
    switch -glob -- $cell {
        cascode_mirror_* {
            set sizing [tiles::mirror_sizing $cell]
            return [tiles::cascode_mirror [dict get $sizing size] $sizing build/tiles $ring]
        }
        cc_pair_* {
            return [tiles::cc_pair [tiles::pair_sizing $cell] build/tiles $ring]
        }
        cascode_sources_* {
            return [tiles::cascode_sources [tiles::sources_sizing $cell] build/tiles $ring]
        }
        caps_* {
            return [tiles::cap_array $cell [dict get $tiles::cap_design $cell] build/tiles]
        }
    }
    error "no tile proc draws '$cell'"
}

addpath cells/leaf
set designs [concat [dict keys $tiles::mirror_design] [dict keys $tiles::pair_design] \
    [dict keys $tiles::sources_design] [dict keys $tiles::cap_design]]
foreach cell $designs {
    build_tile $cell [list draw $cell]
}
foreach cell $designs {
    if {[string match caps_* $cell]} { continue }
    set ring [expr {[string match *pmos* $cell] ? "well" : "substrate"}]
    build_tile ${cell}_ring [list draw $cell $ring]
}
if {$failed} { exit 1 }
quit -noprompt
