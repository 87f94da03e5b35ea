# ----------------------------------------------------------------------
# test_tiles.tcl: placement patterns, sizing and tile netlists
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]

proc centroid {n device} {
    set sx 0.0; set sy 0.0; set count 0
    for {set r 0} {$r < $n} {incr r} {
        set c 0
        foreach slot [tiles::cc_pattern $n $r] {
            if {$slot eq $device} {
                set sx [expr {$sx + $c}]; set sy [expr {$sy + $r}]; incr count
            }
            incr c
        }
    }
    list $count [expr {$sx / $count}] [expr {$sy / $count}]
}

# ======================================================================
# Common-centroid patterns
# ======================================================================

test pattern-2x2 "2x2 rows are A B then B A" -body {
    list [tiles::cc_pattern 2 0] [tiles::cc_pattern 2 1]
} -result {{A B} {B A}}

test pattern-4x4 "4x4 rows are ABBA, BAAB, BAAB, ABBA" -body {
    lmap r {0 1 2 3} { join [tiles::cc_pattern 4 $r] "" }
} -result {ABBA BAAB BAAB ABBA}

test pattern-centroid "both devices share one centroid and one count" -body {
    lmap n {2 4} { expr {[centroid $n A] eq [centroid $n B]} }
} -result {1 1}

test pattern-bad-size "a 3-column pattern fails" -body {
    tiles::cc_pattern 3 0
} -returnCodes error -result "tiles: no common-centroid pattern for 3 columns"

# ======================================================================
# Track order
# ======================================================================

test tracks-alternate "paired nets trade tracks on odd rows" -body {
    list [tiles::mirror_tracks src 0] [tiles::mirror_tracks src 1] \
        [tiles::mirror_tracks cas 0] [tiles::mirror_tracks cas 1]
} -result {{VG VSS D1 D2} {VG VSS D2 D1} {VCASC D1 D2 IIN IOUT VSS} {VCASC D2 D1 IOUT IIN VSS}}

# Over an array, each device's stub and track positions, seen from the
# side of its own column, must equal those of its partner
proc track_places {n role} {
    set places {A {} B {}}
    for {set r 0} {$r < $n} {incr r} {
        set tracks [tiles::mirror_tracks $role $r]
        set c 0
        foreach device [tiles::cc_pattern $n $r] {
            set net [expr {$device eq "A" ? "D1" : "D2"}]
            set side [expr {$c < $n / 2 ? "left" : "right"}]
            dict lappend places $device [list $side [lsearch -exact $tracks $net]]
            incr c
        }
    }
    list [lsort [dict get $places A]] [lsort [dict get $places B]]
}

foreach n {2 4} {
    foreach role {src cas} {
        test tracks-matched-$role-$n "in the $n x $n $role array D1 and D2 share track places" -body {
            lassign [track_places $n $role] d1 d2
            expr {$d1 eq $d2}
        } -result 1
    }
}

test tracks-bad-role "an unknown role has no tracks" -body {
    tiles::mirror_tracks bias 0
} -returnCodes error -result "tiles: no mirror tracks for role 'bias'"

# ======================================================================
# Latch-up distance
# ======================================================================

proc spans {rows ties} {
    dict create rows $rows ties $ties
}

test latchup-between-met "a row halfway between strips 40 um apart lies 20 um from both" -body {
    format %.3f [tiles::latchup_check [spans {{0.3 40.3}} {{0 0.3} {40.3 40.6}}] 20.0]
} -result 20.000

test latchup-between-past "strips 40.02 um apart leave the middle 20.01 um away" -body {
    tiles::latchup_check [spans {{0.3 40.32}} {{0 0.3} {40.32 40.62}}] 20.0
} -returnCodes error -match glob -result "tiles: the row at y = 0.300 .. 40.320 um lies 20.010 um from a tie strip, past the latch-up distance of 20.0 um"

test latchup-below-only "a row with a strip on one side only is measured from its far edge" -body {
    list [format %.3f [tiles::latchup_check [spans {{0.5 20.3}} {{0 0.3}}] 20.0]] \
        [catch {tiles::latchup_check [spans {{0.5 20.31}} {{0 0.3}}] 20.0}]
} -result {20.000 1}

test latchup-above-only "a row under its only strip is measured from its low edge" -body {
    list [format %.3f [tiles::latchup_check [spans {{10.0 12.0}} {{30.0 30.3}}] 20.0]] \
        [catch {tiles::latchup_check [spans {{9.99 12.0}} {{30.0 30.3}}] 20.0}]
} -result {20.000 1}

test latchup-no-tie "a placement without tie strips fails" -body {
    tiles::latchup_check [spans {{0.3 1.3}} {}] 20.0
} -returnCodes error -result "tiles: the placement has no tie strip"

test latchup-garbled-row "a row span that is not two ascending numbers fails" -body {
    tiles::latchup_check [spans {{2.0 x}} {{0 0.3}}] 20.0
} -returnCodes error -result "tiles: row span '2.0 x' is not a low and a high y"

test latchup-overlap "a strip across a row fails" -body {
    tiles::latchup_check [spans {{1.0 2.0}} {{1.5 1.8}}] 20.0
} -returnCodes error -result "tiles: tie strip 1.5 .. 1.8 overlaps the row at 1.0 .. 2.0"

# ======================================================================
# Sizing
# ======================================================================

test sizing-2x2 "the 2x2 source devices run at IC 10 with W/L of 1" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    list [dict get $s src ic] [dict get $s src wl] [dict get $s cas wl] \
        [format %.3e [dict get $s id]]
} -result {10.0 1.0 8.0 7.704e-06}

test sizing-4x4 "the 4x4 tile carries four times the current of the 2x2" -body {
    set small [tiles::mirror_sizing cascode_mirror_2x2]
    set large [tiles::mirror_sizing cascode_mirror_4x4]
    format %.6f [expr {[dict get $large id] / [dict get $small id]}]
} -result 4.000000

test sizing-cascode-ic "the cascode sits below IC 2 so that the input cascode saturates" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    expr {[dict get $s cas ic] < 2 && [dict get $s cas ic] > 0.5}
} -result 1

test sizing-unknown "an unknown tile fails" -body {
    tiles::mirror_sizing cascode_mirror_3x3
} -returnCodes error -match glob -result "tiles: no design point for 'cascode_mirror_3x3'*"

# ======================================================================
# Argument checks of the generator (they run before any Magic command)
# ======================================================================

test mirror-bad-size "a 3x3 mirror is refused" -body {
    tiles::cascode_mirror 3x3 [tiles::mirror_sizing cascode_mirror_2x2] build/unused
} -returnCodes error -result "tiles: cascode_mirror size must be 2x2 or 4x4, got '3x3'"

test mirror-size-mismatch "a 4x4 size with the 2x2 sizing is refused" -body {
    tiles::cascode_mirror 4x4 [tiles::mirror_sizing cascode_mirror_2x2] build/unused
} -returnCodes error -match glob -result "tiles: src sizing W = 2e-6, L = 2e-6 does not match 8 units of nmos_src"

test mirror-missing-key "a sizing without the cascode is refused" -body {
    tiles::cascode_mirror 2x2 [dict remove [tiles::mirror_sizing cascode_mirror_2x2] cas] build/unused
} -returnCodes error -result "tiles: cascode_mirror sizing has no 'cas'"

test mirror-missing-follower "a sizing without the follower is refused" -body {
    tiles::cascode_mirror 2x2 [dict remove [tiles::mirror_sizing cascode_mirror_2x2] follower] build/unused
} -returnCodes error -result "tiles: cascode_mirror sizing has no 'follower'"

test mirror-follower-width "a follower of two units is refused" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    dict set s follower w 8e-6
    tiles::cascode_mirror 2x2 $s build/unused
} -returnCodes error -result "tiles: follower sizing W = 8e-6, L = 1e-6 does not match 1 units of nmos_cas"

# A refused sizing stops before Magic is called, so no folder is made
foreach role {src follower} {
    foreach key {ic id w l} {
        test sizing-missing-$role-$key "a $role entry without $key is refused and writes nothing" -body {
            set outdir [file join $::root build tests refused]
            file delete -force $outdir
            set s [tiles::mirror_sizing cascode_mirror_2x2]
            dict unset s $role $key
            list [catch {tiles::cascode_mirror 2x2 $s $outdir} msg] $msg \
                [file exists $outdir]
        } -result [list 1 "tiles: cascode_mirror sizing of $role has no '$key'" 0]

        foreach bad {0 -1e-6 NaN Inf 0x10} {
            test sizing-bad-$role-$key-$bad "a $role entry with $key = $bad is refused and writes nothing" -body {
                set outdir [file join $::root build tests refused]
                file delete -force $outdir
                set s [tiles::mirror_sizing cascode_mirror_2x2]
                dict set s $role $key $bad
                list [catch {tiles::cascode_mirror 2x2 $s $outdir} msg] $msg \
                    [file exists $outdir]
            } -result [list 1 "tiles: cascode_mirror sizing of $role has $key = '$bad', not a finite number above zero" 0]
        }
    }
}

test units-default "a sizing that names no unit draws nmos_src and nmos_cas" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    foreach role {src cas sink follower} {
        dict unset s $role unit
    }
    tiles::mirror_units $s 2
} -result {src nmos_src cas nmos_cas sink nmos_src follower nmos_cas}

test units-named "the sizing's unit keys are taken" -body {
    set s [tiles::mirror_sizing cascode_mirror_4x4]
    dict set s src unit nmos_src
    dict set s cas unit nmos_cas
    tiles::mirror_units $s 8
} -result {src nmos_src cas nmos_cas sink nmos_src follower nmos_cas}

test units-wrong-unit "a source entry that names the cascode unit is refused" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    dict set s src unit nmos_cas
    tiles::cascode_mirror 2x2 $s build/unused
} -returnCodes error -result "tiles: src sizing W = 2e-6, L = 2e-6 does not match 2 units of nmos_cas"

test units-unknown "a unit that the kit lacks is refused" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    dict set s cas unit nmos_huge
    tiles::mirror_units $s 2
} -returnCodes error -result "kit: ihp-sg13g2 has no 'nmos_huge' in units"

test units-pmos "a pmos unit is refused" -body {
    set s [tiles::mirror_sizing cascode_mirror_2x2]
    dict set s src unit pmos_src
    tiles::mirror_units $s 2
} -returnCodes error -result "tiles: cascode_mirror draws nmos units only, src unit pmos_src is sg13_lv_pmos"

# ======================================================================
# Dry runs, with the Magic commands recorded in place of drawn
# ======================================================================

proc dry_run {body} {
    set child [interp create]
    try {
        $child eval [list set ::root $::root]
        $child eval {
            source [file join $::root lib tiles sizes.tcl]
            source [file join $::root lib tiles tiles.tcl]
            set ::calls {}
            namespace eval tiles {
                proc box {how args} { set ::box $args }
                proc paint {layer} { lappend ::calls [list paint $layer {*}$::box] }
                proc getcell {cell args} {
                    lappend ::calls [list place $cell {*}[lrange $args end-1 end]]
                    return $cell
                }
                proc label {net args} { lappend ::calls [list label $net {*}$::box] }
                foreach command {port cellname load select save gds} {
                    proc $command args {}
                }
            }
        }
        $child eval $body
    } finally {
        interp delete $child
    }
}

# The array rows start at 0 and the sink's row of three slots is centred
# in the 14 um rows, at 1.75 um
test dry-unit-pitch "source units and dummies are placed at the pitch of the sizing's unit" -body {
    dry_run {
        dict set kit::units wide_src [dict replace [kit::get units nmos_src] pitch 3.50]
        set sizing [tiles::mirror_sizing cascode_mirror_2x2]
        dict set sizing src unit wide_src
        dict set sizing sink unit wide_src
        tiles::cascode_mirror 2x2 $sizing [file join $::root build tests dry]
        set found {}
        foreach call $::calls {
            lassign $call kind cell x
            if {$kind eq "place" && [string match gs_nmos_src* $cell]} {
                dict set found $x 1
            }
        }
        lsort -real [dict keys $found]
    }
} -result {0.000 1.750 3.500 5.250 7.000 8.750 10.500}

test dry-latchup "the furthest point of any row from a tie strip, both tiles" -body {
    dry_run {
        rename tiles::latchup_check tiles::latchup_measured
        proc tiles::latchup_check {placement limit} {
            lappend ::worst [format %.3f [tiles::latchup_measured $placement $limit]]
        }
        foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
            set sizing [tiles::mirror_sizing $cell]
            tiles::cascode_mirror [dict get $sizing size] $sizing [file join $::root build tests dry]
        }
        set ::worst
    }
} -result {14.460 11.895}

test dry-track-ends "paired tracks of a band name their partner; the rest none" -body {
    dry_run {
        set slots [list [list unit {S D1 G VCASC D IIN B VSS}] [list unit {S D2 G VCASC D IOUT B VSS}]]
        set cas [tiles::row_band [tiles::placement] nmos_cas $slots \
            {VCASC D1 D2 IIN IOUT VSS} 0 {D1 D2 IIN IOUT}]
        set slots [list [list unit {S VSS G VG D D1 B VSS}] [list unit {S VSS G VG D D2 B VSS}]]
        set src [tiles::row_band [tiles::placement] nmos_src $slots \
            {VG VSS D1 D2} 0 {D1 D2 IIN IOUT}]
        lmap track [concat [dict get $cas tracks] [dict get $src tracks]] {
            list [lindex $track 0] [lindex $track 3]
        }
    }
} -result {{VCASC {}} {D1 D2} {D2 D1} {IIN IOUT} {IOUT IIN} {VSS {}} {VG {}} {VSS {}} {D1 D2} {D2 D1}}

test dry-strap-ends "in the 2x2 tile no track ends at the D1 strap, and the ties reach all three VSS straps" -body {
    dry_run {
        set sizing [tiles::mirror_sizing cascode_mirror_2x2]
        tiles::cascode_mirror 2x2 $sizing [file join $::root build tests dry]
        set ends {}
        set ties {}
        foreach call $::calls {
            lassign $call kind what x1 y1 x2
            if {$kind eq "paint" && $what eq [kit::get layers track]} {
                dict set ends $x2 1
            }
            if {$kind eq "place" && $what eq [kit::get vias via123]} {
                dict set ties $x1 1
            }
        }
        list [lsort -real [dict keys $ends]] [lsort -real [dict keys $ties]]
    }
} -result {{12.550 14.350 15.550 16.150 16.750 17.350 17.950} {12.400 13.600 14.800}}

# ======================================================================
# Built netlists
# ======================================================================

proc read_built {cell} {
    set path [file join $::root build tiles $cell.spice]
    if {![file exists $path]} { error "no $path: run make first" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc count_devices {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

test netlist-2x2 "the 2x2 netlist has 2 units a device, the sink, the follower and 28 dummies" -body {
    set text [read_built cascode_mirror_2x2]
    list [count_devices $text {^XM\d+ D1 VG VSS VSS sg13_lv_nmos w=1u l=2u$}] \
        [count_devices $text {^XM\d+ D2 VG VSS VSS sg13_lv_nmos w=1u l=2u$}] \
        [count_devices $text {^XM\d+ IIN VCASC D1 VSS sg13_lv_nmos w=4u l=1u$}] \
        [count_devices $text {^XM\d+ IOUT VCASC D2 VSS sg13_lv_nmos w=4u l=1u$}] \
        [count_devices $text {^XM\d+ VG VG VSS VSS sg13_lv_nmos w=1u l=2u$}] \
        [count_devices $text {^XM\d+ VDD IIN VG VSS sg13_lv_nmos w=4u l=1u$}] \
        [count_devices $text {^XD\d+ VSS VSS VSS VSS }]
} -result {2 2 2 2 1 1 28}

test netlist-4x4 "the 4x4 netlist has 8 units a device, the sink, the follower and 44 dummies" -body {
    set text [read_built cascode_mirror_4x4]
    list [count_devices $text {^XM\d+ D1 VG VSS VSS }] \
        [count_devices $text {^XM\d+ D2 VG VSS VSS }] \
        [count_devices $text {^XM\d+ IIN VCASC D1 VSS }] \
        [count_devices $text {^XM\d+ IOUT VCASC D2 VSS }] \
        [count_devices $text {^XM\d+ VG VG VSS VSS }] \
        [count_devices $text {^XM\d+ VDD IIN VG VSS }] \
        [count_devices $text {^XD\d+ VSS VSS VSS VSS }]
} -result {8 8 8 8 1 1 44}

# Device rows in the netlist's order, a letter a slot: D dummy, M unit.
# The sink's row comes first and the follower's last, three slots each.
proc row_kinds {cell n} {
    set kinds {}
    foreach line [split [read_built $cell] \n] {
        if {[regexp {^X([DM])\d+ } $line -> kind]} {
            append kinds $kind
        }
    }
    set rows [list [string range $kinds 0 2]]
    set last [expr {[string length $kinds] - 4}]
    for {set i 3} {$i <= $last} {incr i [expr {$n + 2}]} {
        lappend rows [string range $kinds $i [expr {$i + $n + 1}]]
    }
    lappend rows [string range $kinds end-2 end]
    return $rows
}

test netlist-dummy-rows-2x2 "each 2x2 array lies between two dummy rows" -body {
    row_kinds cascode_mirror_2x2 2
} -result {DMD DDDD DMMD DMMD DDDD DDDD DMMD DMMD DDDD DMD}

test netlist-dummy-rows-4x4 "each 4x4 array lies between two dummy rows" -body {
    row_kinds cascode_mirror_4x4 4
} -result {DMD DDDDDD DMMMMD DMMMMD DMMMMD DMMMMD DDDDDD DDDDDD DMMMMD DMMMMD DMMMMD DMMMMD DDDDDD DMD}

test netlist-ports "ports come in the documented order" -body {
    regexp -line -inline {^\.subckt .*$} [read_built cascode_mirror_2x2]
} -result {{.subckt cascode_mirror_2x2 IIN IOUT VCASC VDD VSS}}

# The kit's form holds the simulation netlist's units as M lines, in the
# same order, and no dummy
foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
    test netlist-kit-form-$cell "the .cdl of $cell holds the units of the .spice as M lines" -body {
        set units {}
        foreach line [split [read_built $cell] \n] {
            if {[regsub {^XM} $line M line]} { lappend units $line }
        }
        set channel [open [file join $::root build tiles $cell.cdl]]
        set kit {}
        set other {}
        foreach line [split [read $channel] \n] {
            if {[string match M* $line]} {
                lappend kit $line
            } elseif {![regexp {^(\*|\.subckt |\.ends|$)} $line]} {
                lappend other $line
            }
        }
        close $channel
        list [expr {$kit eq $units}] [llength $kit] $other
    } -result [list 1 [expr {$cell eq "cascode_mirror_2x2" ? 10 : 34}] {}]
}

test netlist-bad-form "a netlist form other than sim or kit is refused" -body {
    tiles::spice_text [dict create devices {}] cell {A} cdl
} -returnCodes error -result "tiles: netlist form must be sim or kit, got 'cdl'"

# ======================================================================
# Two tiles in one Magic session
# ======================================================================

proc build_session {outdir cells} {
    file mkdir $outdir
    set script [makeFile [subst -nocommands {
        source lib/kit/kit.tcl
        kit::load ihp-sg13g2
        source lib/tiles/sizes.tcl
        source lib/tiles/tiles.tcl
        addpath cells/leaf
        if {[catch {
            foreach cell {$cells} {
                set sizing [tiles::mirror_sizing \$cell]
                tiles::cascode_mirror [dict get \$sizing size] \$sizing {$outdir}
            }
        } message]} {
            puts "session: \$message"
            exit 1
        }
        quit -noprompt
    }] session.tcl $outdir]
    set here [pwd]
    cd $::root
    try {
        exec magic -dnull -noconsole -rcfile $kit::magicrc $script << "" 2>@1
    } finally {
        cd $here
    }
}

# The 4x4 tile is built first, so that anything it leaves behind shows
# up in the 2x2 netlist
proc device_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [count_devices $text {^XM\d+ }] [count_devices $text {^XD\d+ }] \
        [count_devices $text {^X}]
}

test session-second-tile "a 2x2 built after a 4x4 in one session holds only its own devices" -setup {
    set outdir [file join $::root build tests session]
    file delete -force $outdir
} -body {
    build_session $outdir {cascode_mirror_4x4 cascode_mirror_2x2}
    list [device_lines [file join $outdir cascode_mirror_4x4.spice]] \
        [device_lines [file join $outdir cascode_mirror_2x2.spice]]
} -result {{34 44 78} {10 28 38}}

# ======================================================================
# Benches agree with the sizing
# ======================================================================

proc deck_param {bench name} {
    set channel [open [file join $::root benches $bench.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "no .param $name in $bench"
    }
    return [string map {u e-6} $value]
}

foreach size {2x2 4x4} {
    test bench-$size "mirror_$size drives the sized currents and replica" -body {
        set s [tiles::mirror_sizing cascode_mirror_$size]
        set r [dict get $s replica]
        lmap {param value} [list iin [dict get $s id] ir [dict get $r id] \
                wr [dict get $r w] lr [dict get $r l]] {
            expr {abs([deck_param mirror_$size $param] / $value - 1) < 1e-4}
        }
    } -result {1 1 1 1}
}

cleanupTests
