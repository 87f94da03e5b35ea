# ----------------------------------------------------------------------
# test_pair.tcl: common-centroid pairs, their sizing and their bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib headroom spice.tcl]
source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]
lappend auto_path [file join $root benches]
package require pair_offset 0.1

# ======================================================================
# Sizing
# ======================================================================

test sizing-units "each side of a pair takes half the slots of the widest unit of its length" -body {
    set found {}
    foreach cell {cc_pair_nmos_2x2 cc_pair_nmos_4x4 cc_pair_pmos_2x2 cc_pair_pmos_4x4} {
        set sizing [tiles::pair_sizing $cell]
        lappend found [dict get $sizing pair unit] [dict get $sizing pair count]
    }
    set found
} -result {nmos_w4_l2 2 nmos_w4_l2 8 pmos_src 2 pmos_src 8}

test sizing-same-ic "both sizes of a pair sit at one IC" -body {
    set ic2 [dict get [tiles::pair_sizing cc_pair_pmos_2x2] pair ic]
    set ic4 [dict get [tiles::pair_sizing cc_pair_pmos_4x4] pair ic]
    expr {abs($ic2 / $ic4 - 1.0) < 1e-9}
} -result 1

foreach {label change message} {
    device    {device cmos}  "device must be nmos or pmos, got 'cmos'"
    size      {size 3x3}     "size must be 2x2 or 4x4, got '3x3'"
    current   {id -1e-6}     "id must be a finite number above zero, got '-1e-6'"
    length    {l 0}          "l must be a finite number above zero, got '0'"
    no-unit   {l 3e-6}       "no sg13_lv_pmos unit of L = 3 um in the kit's unit family"
} {
    test sizing-bad-$label "a pair design point with a bad $label is refused" -setup {
        set saved $tiles::pair_design
        dict set tiles::pair_design cc_pair_pmos_2x2 \
            [dict merge [dict get $tiles::pair_design cc_pair_pmos_2x2] $change]
    } -body {
        tiles::pair_sizing cc_pair_pmos_2x2
    } -cleanup {
        set tiles::pair_design $saved
    } -returnCodes error -match glob -result "tiles: *$message"
}

test sizing-unknown "an unknown pair fails" -body {
    tiles::pair_sizing cc_pair_nmos_3x3
} -returnCodes error -match glob -result "tiles: no design point for 'cc_pair_nmos_3x3'*"

test pair-missing-key "a pair sizing without its unit is refused" -body {
    tiles::cc_pair {cell cc_pair_x kind nmos n 2} [file join $scratch none]
} -returnCodes error -result "tiles: cc_pair sizing has no 'pair'"

test tracks-mirrored "pair tracks mirror about S and swap on odd rows" -body {
    list [tiles::pair_tracks VSS 0] [tiles::pair_tracks VDD 1]
} -result {{VSS DA GA S GB DB} {VDD DB GB S GA DA}}

# ======================================================================
# Built netlists
# ======================================================================

proc built {cell extension} {
    set path [file join $::root build tiles $cell.$extension]
    if {![file exists $path]} { error "no $path: run make first" }
    return [read_file $path]
}

proc count_lines {text pattern} {
    llength [regexp -all -inline -line $pattern $text]
}

foreach {cell body model units dummies} {
    cc_pair_nmos_2x2 VSS sg13_lv_nmos 2 12
    cc_pair_nmos_4x4 VSS sg13_lv_nmos 8 20
    cc_pair_pmos_2x2 VDD sg13_lv_pmos 2 12
    cc_pair_pmos_4x4 VDD sg13_lv_pmos 8 20
} {
    test netlist-$cell "$cell holds $units units a side inside $dummies dummies on $body" -body {
        set text [built $cell spice]
        list [count_lines $text "^XM\\d+ DA GA S $body $model "] \
            [count_lines $text "^XM\\d+ DB GB S $body $model "] \
            [count_lines $text "^XD\\d+ $body $body $body $body $model "] \
            [regexp -inline -line {^\.subckt .*$} $text]
    } -result [list $units $units $dummies [list ".subckt $cell DA DB GA GB S $body"]]
}

# The placement's pattern, read back from the netlist: a letter a slot
proc pair_rows {cell n} {
    set kinds {}
    foreach line [split [built $cell spice] \n] {
        if {[regexp {^XD\d+ } $line]} {
            append kinds .
        } elseif {[regexp {^XM\d+ D([AB]) } $line -> side]} {
            append kinds $side
        }
    }
    set rows {}
    for {set i 0} {$i < [string length $kinds]} {incr i [expr {$n + 2}]} {
        lappend rows [string range $kinds $i [expr {$i + $n + 1}]]
    }
    return $rows
}

test pattern-2x2 "the 2x2 pair is A B over B A between dummy rows" -body {
    pair_rows cc_pair_pmos_2x2 2
} -result {.... .AB. .BA. ....}

test pattern-4x4 "the 4x4 pair is ABBA BAAB BAAB ABBA between dummy rows" -body {
    pair_rows cc_pair_nmos_4x4 4
} -result {...... .ABBA. .BAAB. .BAAB. .ABBA. ......}

# ======================================================================
# Offset from a sweep
# ======================================================================

set header " v-sweep          ida              idb             \n"

proc sweep_file {name rows} {
    set text $::header
    foreach row $rows {
        append text " [join $row {  }]\n"
    }
    return [write_file [file join $::scratch $name.dat] $text]
}

test offset-linear "a crossing between two rows is interpolated" -body {
    format %.4f [pair_offset::offset_mv [pair_offset::read_sweep [sweep_file linear {
        {-2e-3 1.2e-6 1.0e-6} {-1e-3 1.1e-6 1.0e-6} {0.0 1.05e-6 1.0e-6} {1e-3 0.95e-6 1.0e-6}
    }]]]
} -result 0.5000

test offset-negative "a crossing below zero reads negative" -body {
    format %.4f [pair_offset::offset_mv [pair_offset::read_sweep [sweep_file negative {
        {-2e-3 1.2e-6 1.0e-6} {-1e-3 0.9e-6 1.0e-6} {0.0 0.8e-6 1.0e-6}
    }]]]
} -result -1.3333

test offset-rising "currents that cross the other way read alike" -body {
    format %.4f [pair_offset::offset_mv [pair_offset::read_sweep [sweep_file rising {
        {-2e-3 0.8e-6 1.0e-6} {-1e-3 0.9e-6 1.0e-6} {0.0 1.1e-6 1.0e-6}
    }]]]
} -result -0.5000

test offset-exact "a row with equal currents is the offset" -body {
    format %.4f [pair_offset::offset_mv {{-1e-3 1.1e-6 1.0e-6} {1e-3 1.0e-6 1.0e-6} {2e-3 0.9e-6 1.0e-6}}]
} -result 1.0000

test offset-first "of two crossings the first is taken" -body {
    format %.4f [pair_offset::offset_mv {
        {-2e-3 1.1e-6 1.0e-6} {-1e-3 0.9e-6 1.0e-6} {0.0 0.8e-6 1.0e-6}
        {1e-3 1.2e-6 1.0e-6} {2e-3 0.7e-6 1.0e-6}
    }]
} -result -1.5000

test offset-none "currents that never cross fail" -body {
    pair_offset::offset_mv {{-2e-3 1.2e-6 1.0e-6} {2e-3 1.1e-6 1.0e-6}}
} -returnCodes error -result "pair_offset: the drain currents never cross between -2 and 2 mV"

foreach {label text message} {
    header     " v-sweep idb ida\n -1e-3 1 2\n 1e-3 2 1\n"  "has the header 'v-sweep idb ida', not 'v-sweep ida idb'"
    short      "HEADER -1e-3 1e-6\n 1e-3 1e-6 2e-6\n"       ":2 has 2 fields, not 3"
    garbled    "HEADER -1e-3 1e-6 nan\n 1e-3 1e-6 2e-6\n"   ":2: 'nan' is not a decimal number"
    falling    "HEADER 1e-3 1e-6 2e-6\n -1e-3 2e-6 1e-6\n"  ":3: the step does not rise"
    one-row    "HEADER 1e-3 1e-6 2e-6\n"                    "holds 1 rows, too few to find a crossing"
} {
    test read-$label "a sweep that is $label fails" -body {
        pair_offset::read_sweep [write_file [file join $scratch $label.dat] \
            [string map [list "HEADER " "[string trimright $header \n]\n "] $text]]
    } -returnCodes error -match glob -result "pair_offset: *$message"
}

test read-missing "a missing sweep fails" -body {
    pair_offset::read_sweep [file join $scratch none.dat]
} -returnCodes error -match glob -result "pair_offset: no sweep *none.dat"

# ======================================================================
# Bench on netlist copies
# ======================================================================

source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2

# The pair_2x2 deck after its title line on (patched) copies of the
# schematic netlists, with the typical models or their mismatch
proc run_bench {name {patch {}} {seed {}}} {
    global root scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    foreach cell {cc_pair_pmos_2x2 cc_pair_nmos_2x2} {
        set netlist [file join $root build tiles $cell.spice]
        if {![file exists $netlist]} { error "no $netlist: run make first" }
        file copy -force $netlist [file join $dir $cell.spice]
    }
    if {$patch ne {}} {
        exec patch -p1 -s -d $dir -i [file join $root tests cases $patch]
    }
    set body [lrange [split [read_file [file join $root benches pair_2x2.sp]] \n] 1 end]
    set lines [list "* test_pair: pair_2x2 bench on $name"]
    if {$seed eq {}} {
        lappend lines ".lib $kit::mos_lib mos_tt"
    } else {
        lappend lines ".lib $kit::mos_lib mos_tt_mismatch" ".option seed=$seed"
    }
    lappend lines ".param vdd = 1.2" ".include cc_pair_pmos_2x2.spice" \
        ".include cc_pair_nmos_2x2.spice" {*}$body
    write_file [file join $dir deck.sp] [join $lines \n]
    spice::run $dir
    return [pair_offset::offset_mv [pair_offset::read_sweep [file join $dir pair_pmos.dat]]]
}

test bench-nominal "the unbroken pmos pair reads no offset without mismatch" -body {
    set offset [run_bench nominal]
    puts [format "  nominal: offset_mv = %.4f" $offset]
    expr {abs($offset) < 0.05}
} -result 1

proc sigma_of {name patch} {
    set values {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend values [run_bench $name-$seed $patch $seed]
    }
    return [sample_sigma $values]
}

test bench-sigma-small "0.5 um units read an offset sigma past the 3 mV row" -body {
    set sigma [sigma_of small pair_small_units.patch]
    puts [format "  0.5 um units: sigma of offset_mv = %.3f mV" $sigma]
    expr {$sigma > 3.0}
} -result 1

test bench-sigma-intact "the drawn units read an offset sigma inside the 3 mV row" -body {
    set sigma [sigma_of unit {}]
    puts [format "  drawn units: sigma of offset_mv = %.3f mV" $sigma]
    expr {$sigma < 3.0}
} -result 1

cleanupTests
file delete -force $scratch
