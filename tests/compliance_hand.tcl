# ----------------------------------------------------------------------
# compliance_hand.tcl: mirror early_v against a two-device estimate
# ----------------------------------------------------------------------

# At the rule's compliance the output resistance of the mirror is that
# of its output source device, raised by the common-gate gain of the
# output cascode: R_out = r_o1 (1 + (gm2 + gmb2) r_o2) + r_o2. Each
# device is simulated alone at the drain-source voltage that the sizing
# gives it there, with its gate set for the tile's current, and
# early_v = I_D R_out is compared with the figure that signoff measured
# on the extracted tile at tt.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tiles sizes.tcl]
source [file join $root lib headroom spice.tcl]
namespace eval headroom_study {variable no_main 1}
source [file join $root benches headroom_study.tcl]

set tolerance 0.35
set corner    tt
set rundir    [file join $root build compliance_hand]

proc fail {msg} {
    puts stderr "compliance_hand: $msg"
    exit 1
}

# ======================================================================
# Measured figures
# ======================================================================

proc read_early {path corner} {
    if {![file readable $path]} {
        fail "no figures at $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the expected header"
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {![regexp {^mirror_early_(\dx\d)$} $row -> size] || $where ne $corner} {
            continue
        }
        if {[headroom::parse $value] eq {}} {
            fail "garbled figure in '$line'"
        }
        if {[dict exists $found $size]} {
            fail "$path gives $row at $corner twice"
        }
        dict set found $size $value
    }
    foreach size {2x2 4x4} {
        if {![dict exists $found $size]} {
            fail "$path has no mirror_early_$size at $corner"
        }
    }
    return $found
}

# ======================================================================
# One device alone
# ======================================================================

# Gate that gives id with the source at vs and the drain at vd, then
# the operating point there: returns {vg gm gmb gds id}
proc device_point {name entry vs vd id corner} {
    global rundir
    set dir [file join $rundir $name]
    set corner_dict [dict get [headroom::corners] $corner]
    set device [dict get $entry device]
    set inst [format "X1 d g s 0 %s w=%gu l=%gu" $device \
        [expr {[dict get $entry w] * 1e6}] [expr {[dict get $entry l] * 1e6}]]
    set supplies [list "Vs s 0 [format %.6f $vs]" "Vd d 0 [format %.6f $vd]"]

    headroom_study::write_deck $dir [join [concat \
        [list [headroom_study::header "$name gate sweep" $corner_dict] $inst] \
        $supplies [list "Vg g 0 0" ".control" "set wr_singlescale" \
        "set wr_vecnames" "dc Vg 0 [dict get $corner_dict vdd] 0.0005" \
        "let id = -i(Vd)" "wrdata gate.dat id" ".endc" ".end"]] \n]\n
    spice::run $dir
    lassign [spice::read_columns [file join $dir gate.dat] 2] vgs ids
    set vg [headroom_study::gate_for $vgs $ids $id]

    set psp "@n.x1.n$device"
    headroom_study::write_deck $dir [join [concat \
        [list [headroom_study::header "$name operating point" $corner_dict] \
        $inst] $supplies [list "Vg g 0 [format %.6f $vg]" ".control" \
        "set wr_singlescale" "set wr_vecnames" "op" \
        "let gm = ${psp}\[gm\]" "let gmb = ${psp}\[gmb\]" \
        "let gds = ${psp}\[gds\]" "let id = -i(Vd)" \
        "wrdata op.dat gm gmb gds id" ".endc" ".end"]] \n]\n
    spice::run $dir
    lassign [spice::read_columns [file join $dir op.dat] 5] - gm gmb gds current
    return [list $vg [lindex $gm 0] [lindex $gmb 0] [lindex $gds 0] \
        [lindex $current 0]]
}

# ======================================================================
# Comparison
# ======================================================================

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/compliance_hand.tcl VALUES_CSV"
    exit 2
}
set measured [read_early [lindex $argv 0] $corner]

set failed 0
puts [format "%-16s %7s %8s %8s %8s %9s %9s %8s" \
    row vrule/V vds1/V vds2/V gain2 hand/V measured/V error]
foreach size {2x2 4x4} {
    set cell cascode_mirror_$size
    if {[catch {
        set sizing [tiles::mirror_sizing $cell]
        set point  [tiles::mirror_corner $sizing $corner]
        set ut     [dict get $point ut]
        set id     [dict get $sizing id]
        set vrule  [expr {$ut * ([dict get $sizing src vdssat]
            + [dict get $sizing cas vdssat])}]
        set vds1   [dict get $point vds src]

        lassign [device_point ${cell}_src [dict get $sizing src] \
            0.0 $vds1 $id $corner] - - - gds1
        lassign [device_point ${cell}_cas [dict get $sizing cas] \
            $vds1 $vrule $id $corner] - gm2 gmb2 gds2
    } message]} {
        fail "$cell: $message"
    }
    if {$gds1 <= 0.0 || $gds2 <= 0.0} {
        fail "$cell: an output conductance is not positive ($gds1, $gds2 S)"
    }
    set r1 [expr {1.0 / $gds1}]
    set r2 [expr {1.0 / $gds2}]
    set hand [expr {$id * ($r1 * (1.0 + ($gm2 + $gmb2) * $r2) + $r2)}]
    set value [dict get $measured $size]
    set error [expr {$value / $hand - 1.0}]
    puts [format "%-16s %7.4f %8.4f %8.4f %8.1f %9.2f %9.2f %+7.1f%%" \
        mirror_early_$size $vrule $vds1 [expr {$vrule - $vds1}] \
        [expr {($gm2 + $gmb2 + $gds2) / $gds2}] $hand $value \
        [expr {100.0 * $error}]]
    if {abs($error) > $tolerance} {
        set failed 1
    }
}
if {$failed} {
    fail "a measured early_v lies more than [expr {round(100 * $tolerance)}] %\
        from the two-device estimate"
}
puts "compliance_hand: early_v at $corner within [expr {round(100 * $tolerance)}] %\
    of the two-device estimate"
