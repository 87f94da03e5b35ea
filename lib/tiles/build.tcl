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
foreach cell [dict keys $tiles::pair_design] {
    if {[catch {
        tiles::cc_pair [tiles::pair_sizing $cell] build/tiles
        kit::check_tech [file join build tiles $cell.mag]
    } message]} {
        puts stderr "build: $cell: $message"
        set failed 1
    } else {
        puts "build: $cell written to build/tiles in technology $kit::magic_tech"
    }
}
foreach cell [dict keys $tiles::sources_design] {
    if {[catch {
        tiles::cascode_sources [tiles::sources_sizing $cell] build/tiles
        kit::check_tech [file join build tiles $cell.mag]
    } message]} {
        puts stderr "build: $cell: $message"
        set failed 1
    } else {
        puts "build: $cell written to build/tiles in technology $kit::magic_tech"
    }
}

# Ringed tiles: a substrate ring around the nmos tiles, a well ring
# around the pmos ones
foreach {cell kind} {
    cascode_mirror_2x2 substrate  cascode_mirror_4x4 substrate
    cc_pair_nmos_2x2   substrate  cc_pair_nmos_4x4   substrate
    cc_pair_pmos_2x2   well       cc_pair_pmos_4x4   well
    cascode_sources_nmos_2x2 substrate  cascode_sources_nmos_4x4 substrate
    cascode_sources_pmos_2x2 well       cascode_sources_pmos_4x4 well
} {
    if {[catch {
        if {[string match cascode_mirror_* $cell]} {
            set sizing [tiles::mirror_sizing $cell]
            set name [tiles::cascode_mirror [dict get $sizing size] $sizing build/tiles $kind]
        } elseif {[string match cascode_sources_* $cell]} {
            set name [tiles::cascode_sources [tiles::sources_sizing $cell] build/tiles $kind]
        } else {
            set name [tiles::cc_pair [tiles::pair_sizing $cell] build/tiles $kind]
        }
        kit::check_tech [file join build tiles $name.mag]
    } message]} {
        puts stderr "build: ${cell}_ring: $message"
        set failed 1
    } else {
        puts "build: $name written to build/tiles in technology $kit::magic_tech"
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
