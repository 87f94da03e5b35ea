# ----------------------------------------------------------------------
# test_sources.tcl: cascode source tiles, their sizing and their bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]
lappend auto_path [file join $root benches]
package require sources_measure 0.1

# ======================================================================
# Sizing
# ======================================================================

test sizing-units "sources take the narrowest unit of L_src and cascodes the widest of L_cas" -body {
    set found {}
    foreach cell {cascode_sources_nmos_2x2 cascode_sources_pmos_4x4} {
        set sizing [tiles::sources_sizing $cell]
        lappend found [dict get $sizing src unit] [dict get $sizing src count] \
            [dict get $sizing cas unit] [dict get $sizing cas count]
    }
    set found
} -result {nmos_src 2 nmos_cas 2 pmos_src 8 pmos_w2_l1 8}

test sizing-margins "every built source tile keeps its saturation voltages at all five corners" -body {
    set found {}
    foreach cell [dict keys $tiles::sources_design] {
        set margins [dict get [tiles::sources_sizing $cell] margins]
        lappend found [llength [dict keys $margins]] \
            [expr {[tcl::mathfunc::min {*}[dict values $margins]] >= 0.0}]
    }
    set found
} -result {5 1 5 1 5 1 5 1}

# The pmos cascode needs 0.432 V of headroom at slow_hot and 0.416 V at
# fast_hot_low, the next worst, so 0.425 V fails at slow_hot alone
test sizing-pmos-slow-hot "a pmos design point whose cascode leaves saturation at slow_hot alone is refused" -setup {
    set saved $tiles::sources_design
    dict set tiles::sources_design cascode_sources_pmos_2x2 headroom 0.425
} -body {
    tiles::sources_sizing cascode_sources_pmos_2x2
} -cleanup {
    set tiles::sources_design $saved
} -returnCodes error -match glob -result "tiles: cascode_sources_pmos_2x2: at slow_hot the cas device has * U_T of drain-source voltage, below its v_dssat of * U_T"

test sizing-pmos-other-corners "the same headroom holds at the other corners" -setup {
    set saved $tiles::sources_design
    dict set tiles::sources_design cascode_sources_pmos_2x2 headroom 0.425
    set sizing [tiles::sources_size cascode_sources_pmos_2x2]
} -body {
    set found {}
    foreach corner {tt slow_cold fast_cold fast_hot_low} {
        set point [tiles::sources_corner $sizing $corner]
        lappend found [expr {[dict get $point vds cas] / [dict get $point ut]
            >= [dict get $point cas vdssat]}]
    }
    set found
} -cleanup {
    set tiles::sources_design $saved
} -result {1 1 1 1}

foreach {label change message} {
    device   {device cmos}   "device must be nmos or pmos, got 'cmos'"
    size     {size 8x8}      "size must be 2x2 or 4x4, got '8x8'"
    ratio    {ratio 1:2}     "the tile draws a ratio of 1:1 only, got 1:2"
    headroom {headroom 0}    "headroom must be a finite number above zero, got '0'"
    current  {id NaN}        "id must be a finite number above zero, got 'NaN'"
} {
    test sizing-bad-$label "a source design point with a bad $label is refused" -setup {
        set saved $tiles::sources_design
        dict set tiles::sources_design cascode_sources_nmos_2x2 \
            [dict merge [dict get $tiles::sources_design cascode_sources_nmos_2x2] $change]
    } -body {
        tiles::sources_sizing cascode_sources_nmos_2x2
    } -cleanup {
        set tiles::sources_design $saved
    } -returnCodes error -match glob -result "tiles: *$message"
}

test tracks-swap "source tile tracks swap the two branches on odd rows" -body {
    list [tiles::sources_tracks cas VSS 0] [tiles::sources_tracks cas VDD 1]
} -result {{VSS VC1 D1 X1 X2 D2 VC2} {VDD VC2 D2 X2 X1 D1 VC1}}

# ======================================================================
# Built netlists and benches
# ======================================================================

proc built {cell} {
    set path [file join $::root build tiles $cell.spice]
    if {![file exists $path]} { error "no $path: run make first" }
    return [read_file $path]
}

proc count_lines {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

foreach {cell body model units} {
    cascode_sources_nmos_2x2 VSS sg13_lv_nmos 2
    cascode_sources_nmos_4x4 VSS sg13_lv_nmos 8
    cascode_sources_pmos_2x2 VDD sg13_lv_pmos 2
    cascode_sources_pmos_4x4 VDD sg13_lv_pmos 8
} {
    test netlist-$cell "$cell holds $units units of each device of each branch" -body {
        set text [built $cell]
        list [count_lines $text "^XM\\d+ X1 VB $body $body $model "] \
            [count_lines $text "^XM\\d+ X2 VB $body $body $model "] \
            [count_lines $text "^XM\\d+ D1 VC1 X1 $body $model "] \
            [count_lines $text "^XM\\d+ D2 VC2 X2 $body $model "] \
            [regexp -inline -line {^\.subckt .*$} $text]
    } -result [list $units $units $units $units [list ".subckt $cell D1 D2 VB VC1 VC2 $body"]]
}

# A .param of a bench deck, in SI units
proc deck_param {bench name} {
    set text [read_file [file join $::root benches $bench.sp]]
    if {![regexp -line "^\\.param $name = (\\S+)$" $text -> value]} {
        error "no .param $name in $bench"
    }
    regexp {^([-+0-9.eE]+)([um]?)$} $value -> number suffix
    return [expr {$number * [dict get {u 1e-6 m 1e-3 {} 1.0} $suffix]}]
}

foreach cell [dict keys $tiles::sources_design] {
    set bench [string map {cascode_ {}} $cell]
    test bench-$bench "$bench feeds the unit current and the sized diode and replica" -body {
        set sizing [tiles::sources_sizing $cell]
        set unit [kit::get units [dict get $sizing src unit]]
        lmap {param value} [list iu [dict get $sizing replica id] \
                wd [expr {[dict get $unit w] * 1e-6}] ld [expr {[dict get $unit l] * 1e-6}] \
                wr [dict get $sizing replica w] lr [dict get $sizing replica l]] {
            expr {abs([deck_param $bench $param] / $value - 1) < 1e-4}
        }
    } -result {1 1 1 1 1}
}

# ======================================================================
# Post-processing
# ======================================================================

# A sweep from 0 to 1.2 V in 2 mV steps of two branches whose output
# resistance is early_1 and early_2 volts at every point
proc branch_sweep {name early_1 early_2 {header "v-sweep i1 i2"}} {
    set lines [list " $header"]
    for {set k 0} {$k <= 600} {incr k} {
        set v [expr {$k * 0.002}]
        lappend lines [format " %.6e %.10e %.10e" $v \
            [expr {1e-6 * exp($v / $early_1)}] [expr {1e-6 * exp($v / $early_2)}]]
    }
    set dir [file join $::scratch $name]
    file mkdir $dir
    write_file [file join $dir sources.dat] [join $lines \n]\n
    return $dir
}

# vd_src 7 and vd_cas 5 at 27 C put the rule's compliance at 0.31 V
foreach {label early_1 early_2 value branch} {
    just-above  20.2 30.0 20.2 1
    just-below  30.0 19.8 19.8 2
    first-worse 19.0 21.0 19.0 1
    second-worse 21.0 19.0 19.0 2
} {
    test post-$label "branches of $early_1 and $early_2 V report the worse" -body {
        set result [sources_measure::post [branch_sweep $label $early_1 $early_2] 1.2 27 7 5 1.0]
        list [format %.1f [dict get $result early_v]] [dict get $result early_branch] \
            [expr {[dict get $result early_v] >= 20.0}]
    } -result [list $value $branch [expr {$value >= 20.0}]]
}

test post-flat "a sweep with no output conductance fails" -body {
    set lines [list " v-sweep i1 i2"]
    for {set k 0} {$k <= 600} {incr k} {
        lappend lines [format " %.6e 1.0e-6 1.01e-6" [expr {$k * 0.002}]]
    }
    set dir [file join $scratch flat]
    file mkdir $dir
    write_file [file join $dir sources.dat] [join $lines \n]\n
    sources_measure::post $dir 1.2 27 7 5 1.0
} -returnCodes error -match glob -result "mirror_measure: the output conductance at * V is 0.0 S, not positive"

test post-signed-slope "a second branch 1 % high reads +1 %, a first branch 1 % high -0.99 %" -body {
    set found {}
    foreach {one two} {1.0 1.01 1.01 1.0} {
        set lines [list " v-sweep i1 i2"]
        for {set k 0} {$k <= 600} {incr k} {
            set v [expr {$k * 0.002}]
            lappend lines [format " %.6e %.10e %.10e" $v [expr {$one * 1e-6 * (1 + $v / 25.0)}] \
                [expr {$two * 1e-6 * (1 + $v / 25.0)}]]
        }
        set dir [file join $scratch signed_$one]
        file mkdir $dir
        write_file [file join $dir sources.dat] [join $lines \n]\n
        lappend found [format %.2f [dict get [sources_measure::post $dir 1.2 27 7 5 1.0] ratio_signed_pct]]
    }
    set found
} -result {1.00 -0.99}

test post-missing "a missing sweep fails" -body {
    sources_measure::post [file join $scratch none] 1.2 27 7 5 1.0
} -returnCodes error -match glob -result "sources_measure: no sweep file *sources.dat"

test post-header "a sweep with other vectors fails" -body {
    sources_measure::post [branch_sweep header 25 25 "v-sweep i2 i1"] 1.2 27 7 5 1.0
} -returnCodes error -match glob -result "sources_measure: * has the header 'v-sweep i2 i1', not 'v-sweep i1 i2'"

test post-garbled "a garbled row fails" -body {
    set dir [branch_sweep garbled 25 25]
    set path [file join $dir sources.dat]
    write_file $path "[read_file $path] 1.3 1e-6 x\n"
    sources_measure::post $dir 1.2 27 7 5 1.0
} -returnCodes error -match glob -result "mirror_measure: *not a number"

test post-short-sweep "a sweep that stops short of VDD fails" -body {
    sources_measure::post [branch_sweep short 25 25] 1.32 27 7 5 1.0
} -returnCodes error -match glob -result "sources_measure: the sweep ends at * V, not at VDD = 1.32 V"

cleanupTests
file delete -force $scratch
