# ----------------------------------------------------------------------
# test_kit.tcl: kit loading and look-ups
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit kit.tcl]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_kit_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

test kit-known "the kit folder lists ihp-sg13g2 and nothing else" -body {
    kit::known
} -result ihp-sg13g2

test kit-nokit "a kit with no description fails with its name" -body {
    kit::load nokit
} -returnCodes error -result "kit: no description of kit 'nokit' in lib/kit (known: ihp-sg13g2)"

test kit-no-pdk-root "loading without PDK_ROOT fails clearly" -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    kit::load ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "kit: PDK_ROOT is not set*"

test kit-not-installed "a PDK_ROOT without the kit fails clearly" -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory empty_pdk_root]
} -body {
    kit::load ihp-sg13g2
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "kit: kit 'ihp-sg13g2' is not installed under PDK_ROOT*"

test kit-load "the kit loads and names its devices" -body {
    kit::load ihp-sg13g2
    list [kit::get devices nmos] [kit::get devices pmos] [kit::get devices mim]
} -result {sg13_lv_nmos sg13_lv_pmos cap_cmim}

test kit-units "unit cells are sized in um" -body {
    list [kit::get units nmos_src w] [kit::get units nmos_src l] \
        [kit::get units nmos_cas w] [kit::get units nmos_cas l]
} -result {1.0 2.0 4.0 1.0}

test kit-grid "the router's grid, stub overlap and labels are kit values in um" -body {
    list [kit::get grid snap] [kit::get grid stub_overlap]  [kit::get labels height] [kit::get labels text_size]
} -result {0.005 0.01 0.60 0.20}

test kit-missing-key "a missing key fails with the table and key" -body {
    kit::get units nmos_huge
} -returnCodes error -result "kit: ihp-sg13g2 has no 'nmos_huge' in units"

test kit-leaf-files "every leaf cell that the kit names is drawn" -body {
    set missing {}
    dict for {key unit} $kit::units {
        foreach field {cell dummy} {
            set file [file join $root cells leaf [dict get $unit $field].mag]
            if {![file exists $file]} { lappend missing $file }
        }
    }
    dict for {key tie} $kit::ties {
        set file [file join $root cells leaf [dict get $tie cell].mag]
        if {![file exists $file]} { lappend missing $file }
    }
    dict for {key cell} $kit::vias {
        set file [file join $root cells leaf $cell.mag]
        if {![file exists $file]} { lappend missing $file }
    }
    set missing
} -result {}

# Kit-specific names stay in lib/kit and cells/leaf
test kit-only-in-kit-file "no other Tcl source names a kit device or layer" -body {
    set hits {}
    foreach file [glob -directory [file join $root lib tiles] *.tcl] {
        set text [read [set channel [open $file]]]
        close $channel
        foreach word {sg13_lv_nmos sg13_lv_pmos cap_cmim metal1 metal2 metal3 ptap ndiff} {
            if {[string first $word $text] >= 0} { lappend hits "[file tail $file]: $word" }
        }
    }
    set hits
} -result {}

# ======================================================================
# Magic technology of the kit
# ======================================================================

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc errmsg {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error: $message"
}

# The magicrc loads NAME.tech beside it; the tech section of that file
# holds a format line and the technology name
test kit-magic-tech "the tech file that the kit's magicrc loads names kit::magic_tech" -body {
    set channel [open $kit::magicrc]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tech load .*/([^/\s]+\.tech)\s*$} $text -> techfile]} {
        error "no 'tech load' line in $kit::magicrc"
    }
    set channel [open [file join [file dirname $kit::magicrc] $techfile]]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines tech]
    if {$start < 0} {
        error "no tech section in $techfile"
    }
    set names {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set line [string trim $line]
        if {$line eq "end"} { break }
        if {$line eq "" || [string match #* $line] || [string match "format *" $line]} { continue }
        lappend names $line
    }
    list $names $kit::magic_tech
} -result {ihp-sg13g2 ihp-sg13g2}

test kit-tech-right "a layout in the kit's technology passes" -body {
    kit::check_tech [write_file right.mag "magic\ntech ihp-sg13g2\ntimestamp 0\n"]
} -result ihp-sg13g2

test kit-tech-minimum "a layout in Magic's default technology is refused" -body {
    errmsg {kit::check_tech [write_file minimum.mag "magic\ntech minimum\ntimestamp 0\n"]}
} -result "kit: [file join $scratch minimum.mag] is in technology 'minimum', not 'ihp-sg13g2' of kit ihp-sg13g2"

test kit-tech-none "a layout with no tech line is refused" -body {
    errmsg {kit::check_tech [write_file notech.mag "magic\ntimestamp 0\n<< end >>\n"]}
} -result "kit: [file join $scratch notech.mag] has no tech line: its second line is 'timestamp 0'"

test kit-tech-garbled "a tech line with more than one name is refused" -body {
    errmsg {kit::check_tech [write_file garbled.mag "magic\ntech ihp-sg13g2 minimum\n"]}
} -result "kit: [file join $scratch garbled.mag] has no tech line: its second line is 'tech ihp-sg13g2 minimum'"

test kit-tech-not-magic "a file that does not start with 'magic' is refused" -body {
    errmsg {kit::check_tech [write_file other.mag "tech ihp-sg13g2\nmagic\n"]}
} -result "kit: [file join $scratch other.mag] is not a Magic layout: its first line is 'tech ihp-sg13g2', not 'magic'"

test kit-tech-empty "an empty file is refused" -body {
    errmsg {kit::check_tech [write_file empty.mag ""]}
} -result "kit: [file join $scratch empty.mag] is not a Magic layout: its first line is '', not 'magic'"

test kit-tech-missing "a missing layout is refused" -body {
    errmsg {kit::check_tech [file join $scratch none.mag]}
} -result "kit: no layout [file join $scratch none.mag] to check the technology of"

test kit-tech-no-kit "the check refuses to run with no kit loaded" -body {
    set child [interp create]
    $child eval [list source [file join $root lib kit kit.tcl]]
    set status [catch {$child eval [list kit::check_tech [file join $scratch right.mag]]} message]
    interp delete $child
    list $status $message
} -result {1 {kit: no loaded kit names its Magic technology (kit::magic_tech)}}

test kit-leaf-tech "every leaf cell carries the kit's technology" -body {
    set files [glob -directory [file join $root cells leaf] *.mag]
    set wrong {}
    foreach file $files {
        if {[catch {kit::check_tech $file} message]} { lappend wrong $message }
    }
    list [expr {[llength $files] > 0}] $wrong
} -result {1 {}}

# ======================================================================
# The build through make
# ======================================================================

# make in a copy of the build's sources, so that build/ of the checkout
# stays as it is. MAKEFLAGS of an outer make are dropped; stdin is empty.
# Returns the exit status of make (or the error code when make did not
# run) and its output.
set copy [file join $scratch copy]
file mkdir $copy
# The sizing checks every locked corner, and the modulator's own
# extractions run signoff extract on signoff/dsm2.toml
foreach item {Makefile lib cells signoff benches} {
    file copy [file join $root $item] $copy
}

proc make_in_copy {args} {
    set status [catch {
        exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
            make -C $::copy {*}$args < /dev/null 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            set code $errorcode
        }
    }
    return [list $code $output]
}

proc built_layouts {} {
    lsort [glob -nocomplain -tails -directory [file join $::copy build tiles] *.mag]
}

test kit-make-nokit "make KIT=nokit all stops before Magic and names nokit" -body {
    lassign [make_in_copy KIT=nokit all] code output
    list $code \
        [regexp {kit: no description of kit 'nokit'} $output] \
        [regexp {\*\*\* kit 'nokit' did not load, so there is no Magic rc file to build with} $output] \
        [file exists [file join $copy build]]
} -result {2 1 1 0}

test kit-make-default "make all with the default kit builds every tile in its technology" -body {
    lassign [make_in_copy all] code output
    set techs {}
    foreach name [built_layouts] {
        lappend techs $name [kit::check_tech [file join $copy build tiles $name]]
    }
    list $code $techs
} -result [list 0 [concat {*}[lmap name {caps_2x2 caps_4x4 cascode_mirror_2x2 cascode_mirror_2x2_ring cascode_mirror_4x4 cascode_mirror_4x4_ring cascode_sources_nmos_2x2 cascode_sources_nmos_2x2_ring cascode_sources_nmos_4x4 cascode_sources_nmos_4x4_ring cascode_sources_pmos_2x2 cascode_sources_pmos_2x2_ring cascode_sources_pmos_4x4 cascode_sources_pmos_4x4_ring cc_pair_nmos_2x2 cc_pair_nmos_2x2_ring cc_pair_nmos_4x4 cc_pair_nmos_4x4_ring cc_pair_pmos_2x2 cc_pair_pmos_2x2_ring cc_pair_pmos_4x4 cc_pair_pmos_4x4_ring} {list $name.mag ihp-sg13g2}]]]

test kit-make-nokit-built "make KIT=nokit all fails also when the layouts are up to date" -body {
    lassign [make_in_copy KIT=nokit all] code output
    list $code [regexp {\*\*\* kit 'nokit' did not load} $output] [built_layouts]
} -result [list 2 1 [lmap name {caps_2x2 caps_4x4 cascode_mirror_2x2 cascode_mirror_2x2_ring cascode_mirror_4x4 cascode_mirror_4x4_ring cascode_sources_nmos_2x2 cascode_sources_nmos_2x2_ring cascode_sources_nmos_4x4 cascode_sources_nmos_4x4_ring cascode_sources_pmos_2x2 cascode_sources_pmos_2x2_ring cascode_sources_pmos_4x4 cascode_sources_pmos_4x4_ring cc_pair_nmos_2x2 cc_pair_nmos_2x2_ring cc_pair_nmos_4x4 cc_pair_nmos_4x4_ring cc_pair_pmos_2x2 cc_pair_pmos_2x2_ring cc_pair_pmos_4x4 cc_pair_pmos_4x4_ring} {string cat $name .mag}]]

# An empty rc file leaves Magic in its default technology, minimum
test kit-make-wrong-tech "a build in another technology fails and leaves no layout" -body {
    set rc [write_file empty.magicrc ""]
    lassign [make_in_copy -B MAGICRC=$rc all] code output
    list $code \
        [regexp {build: cascode_mirror_2x2: kit: build/tiles/cascode_mirror_2x2.mag is in technology 'minimum', not 'ihp-sg13g2'} $output] \
        [built_layouts]
} -result {2 1 {}}

test kit-make-wrong-tech-again "the failed build is not taken as up to date" -body {
    lassign [make_in_copy MAGICRC=[file join $scratch empty.magicrc] all] code output
    list $code [regexp {is in technology 'minimum'} $output] [built_layouts]
} -result {2 1 {}}

test kit-make-no-rc "a Magic rc file that does not exist stops make" -body {
    lassign [make_in_copy MAGICRC=[file join $scratch none.magicrc] all] code output
    list $code [regexp {\*\*\* kit 'ihp-sg13g2' names the Magic rc file '[^']*none.magicrc', which does not exist} $output]
} -result {2 1}

test kit-build-names-no-kit "build.tcl takes the kit from make and names none" -body {
    set channel [open [file join $root lib tiles build.tcl]]
    set text [read $channel]
    close $channel
    list [string first ihp-sg13g2 $text] [regexp {kit::load \$::env\(KIT\)} $text]
} -result {-1 1}

cleanupTests
file delete -force $scratch
