# ----------------------------------------------------------------------
# test_early_cases.tcl: early_v of broken copies of the 2x2 mirror
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_early_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

source [file join $root lib tiles sizes.tcl]
source [file join $root lib headroom spice.tcl]
lappend auto_path [file join $root benches]
package require mirror_measure 0.1

set cell    cascode_mirror_2x2
set netlist [file join $root build tiles $cell.spice]
set corner  tt
set early_min 20.0

# ======================================================================
# Bench on a netlist copy
# ======================================================================

# The bench deck of the tile after its title line, under the models and
# conditions of the corner, with the (patched) schematic netlist
proc run_bench {name {patch {}}} {
    global root scratch cell netlist corner
    if {![file exists $netlist]} {
        error "no $netlist: run make first"
    }
    set dir [file join $scratch $name]
    file mkdir $dir
    file copy -force $netlist [file join $dir $cell.spice]
    if {$patch ne {}} {
        exec patch -p1 -s -d $dir -i [file join $root tests cases $patch]
    }

    set f [open [file join $root benches mirror_2x2.sp]]
    set body [lrange [split [read $f] \n] 1 end]
    close $f
    set conditions [dict get [headroom::corners] $corner]
    set f [open [file join $dir deck.sp] w]
    puts $f [join [list \
        "* test_early_cases: mirror_2x2 bench on $name" \
        ".lib $kit::mos_lib [kit::get process_section [dict get $conditions process]]" \
        ".temp [dict get $conditions temp]" \
        ".param vdd = [dict get $conditions vdd]" \
        ".include $cell.spice" \
        {*}$body] \n]
    close $f
    spice::run $dir

    set sizing [tiles::mirror_sizing $cell]
    set point [tiles::mirror_corner $sizing $corner]
    foreach role {src cas} {
        dict set sizing $role ic [dict get $point $role ic]
    }
    return [mirror_measure::post $dir [dict get $conditions vdd] \
        [dict get $conditions temp] $sizing]
}

# ======================================================================
# Cases
# ======================================================================

test early-intact {the unbroken schematic netlist reads at least 20 V} -body {
    set early [dict get [run_bench intact] early_v]
    puts [format "  intact: early_v = %.2f V" $early]
    expr {$early >= $early_min}
} -result 1

test early-shorted {shorted cascodes read below 20 V} -body {
    set early [dict get [run_bench shorted mirror_shorted_cascodes.patch] early_v]
    puts [format "  shorted cascodes: early_v = %.2f V" $early]
    expr {$early < $early_min}
} -result 1

test early-narrow {0.5 um cascodes read below 20 V} -body {
    set early [dict get [run_bench narrow mirror_narrow_cascodes.patch] early_v]
    puts [format "  0.5 um cascodes: early_v = %.2f V" $early]
    expr {$early < $early_min}
} -result 1

test patch-applies-once {a patch that does not apply fails the run} -body {
    set dir [file join $scratch twice]
    file mkdir $dir
    file copy -force $netlist [file join $dir $cell.spice]
    exec patch -p1 -s -d $dir -i [file join $root tests cases mirror_narrow_cascodes.patch]
    catch {exec patch -p1 -s -f -d $dir -i [file join $root tests cases mirror_narrow_cascodes.patch]}
} -result 1

cleanupTests
file delete -force $scratch
