# ----------------------------------------------------------------------
# test_caps.tcl: capacitor arrays, their placement and their bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib headroom spice.tcl]
source [file join $root lib tiles sizes.tcl]
source [file join $root lib tiles tiles.tcl]
lappend auto_path [file join $root benches]
package require cap_ratio 0.1

# ======================================================================
# Common-centroid assignment
# ======================================================================

test assign-2x2 "two units each on a 2x2 grid form a checkerboard" -body {
    tiles::cc_assign {A 2 B 2} 2 2
} -result {{A B} {B A}}

foreach {label caps rows cols centre} {
    8to8     {A 8 B 8}       4 4 {1.5 1.5}
    6to1     {A 6 B 1}       3 3 {1.0 1.0}
    6to2     {A 6 B 2}       2 4 {0.5 1.5}
    three    {A 4 B 4 C 8}   4 4 {1.5 1.5}
    sparse   {A 2 B 2}       3 4 {1.0 1.5}
    oddgrid  {A 4 B 4}       3 3 {1.0 1.0}
    oddgridB {B 4 A 4}       3 3 {1.0 1.0}
} {
    test assign-centroid-$label "every capacitor of $caps sits at the centre of $rows x $cols" -body {
        set found {}
        dict for {name centroid} [grid_centroids [tiles::cc_assign $caps $rows $cols]] {
            lassign $centroid count c r
            lappend found [list $name [format "%.3f %.3f" $r $c] $count]
        }
        lsort -index 0 $found
    } -result [lsort -index 0 [lmap {name count} $caps {
        list $name [format "%.3f %.3f" {*}$centre] $count
    }]]
}

test assign-interleaved "the 4x4 grid of two capacitors has no row of one capacitor" -body {
    set rows {}
    foreach row [tiles::cc_assign {A 8 B 8} 4 4] {
        lappend rows [llength [lsearch -all $row A]]
    }
    set rows
} -result {2 2 2 2}

test assign-order "the first capacitor takes the first pair in either order of the list" -body {
    list [tiles::cc_assign {A 2 B 2} 2 2] [tiles::cc_assign {B 2 A 2} 2 2]
} -result {{{A B} {B A}} {{B A} {A B}}}

test assign-odd-no-centre "an odd count on a grid without a centre cell is refused" -body {
    tiles::cc_assign {A 3 B 1} 2 2
} -returnCodes error -result "tiles: capacitors A, B have odd unit counts, and a 2 x 2 grid has no centre cell"

test assign-two-odd "two odd counts are refused on a grid with one centre cell" -body {
    tiles::cc_assign {A 3 B 3} 3 3
} -returnCodes error -result "tiles: capacitors A, B have odd unit counts, and a 3 x 3 grid has one centre cell"

test assign-too-many "more units than cells are refused" -body {
    tiles::cc_assign {A 4 B 2} 2 2
} -returnCodes error -result "tiles: 6 units do not fit a 2 x 2 grid"

foreach {label count} {zero 0 negative -2 fraction 1.5 word two} {
    test assign-count-$label "a unit count of '$count' is refused" -body {
        tiles::cc_assign [list A 2 B $count] 2 2
    } -returnCodes error -result "tiles: capacitor B has unit count '$count', not a whole number above zero"
}

test assign-bad-grid "a grid of zero rows is refused" -body {
    tiles::cc_assign {A 2 B 2} 0 2
} -returnCodes error -result "tiles: cap array grid must be whole rows and columns above zero, got 0 x 2"

test assign-bad-list "a list without counts is refused" -body {
    tiles::cc_assign {A 2 B} 2 2
} -returnCodes error -result "tiles: cap array needs a list of names and unit counts, got 'A 2 B'"

test nets-two "straps of two capacitors put VSS between the top plates" -body {
    list [tiles::cap_nets {A B}] [tiles::cap_tracks {A B} 1]
} -result {{A_BOT A_TOP VSS B_TOP B_BOT} {B_BOT B_TOP VSS A_TOP A_BOT}}

test nets-one "a single capacitor gets VSS after its plates" -body {
    tiles::cap_nets {A}
} -result {A_BOT A_TOP VSS}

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

foreach {cell units dummies} {caps_2x2 2 12 caps_4x4 8 20} {
    test netlist-$cell "$cell holds $units units a capacitor inside $dummies dummies" -body {
        set text [built $cell spice]
        list [count_lines $text {^XC\d+ A_TOP A_BOT cap_cmim w=5u l=5u$}] \
            [count_lines $text {^XC\d+ B_TOP B_BOT cap_cmim w=5u l=5u$}] \
            [count_lines $text {^XD\d+ VSS VSS cap_cmim w=5u l=5u$}] \
            [regexp -inline -line {^\.subckt .*$} $text]
    } -result [list $units $units $dummies [list ".subckt $cell A_TOP A_BOT B_TOP B_BOT VSS"]]

    test netlist-kit-$cell "the .cdl of $cell holds the units as C lines and no dummy" -body {
        set text [built $cell cdl]
        list [count_lines $text {^C\d+ A_TOP A_BOT cap_cmim w=5u l=5u$}] \
            [count_lines $text {^C\d+ B_TOP B_BOT cap_cmim w=5u l=5u$}] \
            [count_lines $text {^[^*.C]}]
    } -result [list $units $units 0]
}

# ======================================================================
# Bench post-processing
# ======================================================================

set header " frequency       cap_a           cap_b          \n"

test read-good "a bench row gives both capacitances" -body {
    cap_ratio::read_caps [write_file [file join $scratch good.dat] \
        "$header 1.00000000e+06  7.66000000e-14  7.65000000e-14 \n"]
} -result {7.66e-14 7.65e-14}

foreach {label text message} {
    header-only "HEADER"
        "holds 1 lines, not a header and one row"
    two-rows "HEADER\n 1e6 1e-13 1e-13\n 1e6 1e-13 1e-13\n"
        "holds 3 lines, not a header and one row"
    wrong-header " frequency cap_b cap_a\n 1e6 1e-13 1e-13\n"
        "has the header 'frequency cap_b cap_a', not 'frequency cap_a cap_b'"
    short-row "HEADER\n 1e6 1e-13\n"
        "has 2 fields in its row, not 3"
    garbled "HEADER\n 1e6 1e-13 nan\n"
        "'nan' in * is not a decimal number"
    hexadecimal "HEADER\n 1e6 0x10 1e-13\n"
        "'0x10' in * is not a decimal number"
    zero "HEADER\n 1e6 0.0 1e-13\n"
        "cap_a = 0.0 in * is not a capacitance above zero"
} {
    test read-$label "bench output that is $label fails" -body {
        cap_ratio::read_caps [write_file [file join $scratch $label.dat] \
            [string map [list HEADER [string trimright $header \n]] $text]]
    } -returnCodes error -match glob -result "cap_ratio: *$message"
}

test read-missing "a missing bench output fails" -body {
    cap_ratio::read_caps [file join $scratch none.dat]
} -returnCodes error -match glob -result "cap_ratio: no bench output *none.dat"

test figures-past-limit "a ratio 0.501 % high reads past the 0.5 % row" -body {
    set result [cap_ratio::figures 1.00501e-13 1e-13 2 2]
    format "%.4f %.4f" [dict get $result ratio_error_pct] [dict get $result ratio_signed_pct]
} -result {0.5010 0.5010}

test figures-inside-limit "a ratio 0.499 % low reads inside the row, signed low" -body {
    set result [cap_ratio::figures 0.99501e-13 1e-13 2 2]
    format "%.4f %.4f" [dict get $result ratio_error_pct] [dict get $result ratio_signed_pct]
} -result {0.4990 -0.4990}

test figures-both-orders "A above B reads positive, B above A negative" -body {
    list [format %.4f [dict get [cap_ratio::figures 1.01 1.00 1 1] ratio_signed_pct]] \
        [format %.4f [dict get [cap_ratio::figures 1.00 1.01 1 1] ratio_signed_pct]]
} -result {1.0000 -0.9901}

test figures-counts "a 6:1 array is judged against 6" -body {
    format %.4f [dict get [cap_ratio::figures 6.03 1.0 6 1] ratio_signed_pct]
} -result 0.5000

test figures-bad-count "a zero unit count fails" -body {
    cap_ratio::figures 1.0 1.0 2 0
} -returnCodes error -result "cap_ratio: count_b = '0' is not a number above zero"

# ======================================================================
# Bench on netlist copies
# ======================================================================

# The caps_2x2 deck after its title line on a (patched) copy of the
# schematic netlist, with the typical capacitor models or their mismatch
proc run_bench {name {patch {}} {seed {}}} {
    global root scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    set netlist [file join $root build tiles caps_2x2.spice]
    if {![file exists $netlist]} { error "no $netlist: run make first" }
    file copy -force $netlist [file join $dir caps_2x2.spice]
    if {$patch ne {}} {
        exec patch -p1 -s -d $dir -i [file join $root tests cases $patch]
    }
    set body [lrange [split [read_file [file join $root benches caps_2x2.sp]] \n] 1 end]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]
    set lines [list "* test_caps: caps_2x2 bench on $name"]
    if {$seed eq {}} {
        lappend lines ".lib $models cap_typ"
    } else {
        lappend lines ".lib $models cap_typ_mismatch" ".option seed=$seed"
    }
    lappend lines ".param vdd = 1.2" ".include caps_2x2.spice" {*}$body
    write_file [file join $dir deck.sp] [join $lines \n]
    spice::run $dir
    lassign [cap_ratio::read_caps [file join $dir caps.dat]] cap_a cap_b
    return [dict merge [cap_ratio::figures $cap_a $cap_b 2 2] [dict create cap_a $cap_a cap_b $cap_b]]
}

source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2

test bench-intact "the unbroken schematic netlist reads a ratio error below 0.5 %" -body {
    set error [dict get [run_bench intact] ratio_error_pct]
    puts [format "  intact: ratio_error_pct = %.4f" $error]
    expr {$error < 0.5}
} -result 1

test bench-swapped "one unit of B swapped to A reads past 0.5 %" -body {
    set error [dict get [run_bench swapped caps_swapped_unit.patch] ratio_error_pct]
    puts [format "  swapped unit: ratio_error_pct = %.4f" $error]
    expr {$error > 0.5}
} -result 1

# Each unit is 25 um2 of 1.5 fF/um2 and 20 um of perimeter at 0.04 fF/um
# in the model, so two units hold 2 (37.5 + 0.8) = 76.6 fF
test bench-hand "two units read the capacitance of area and perimeter within 5 %" -body {
    set result [run_bench hand]
    set hand [expr {2 * (5.0 * 5.0 * 1.5e-15 + 4 * 5.0 * 0.04e-15)}]
    set found {}
    foreach name {cap_a cap_b} {
        set value [dict get $result $name]
        puts [format "  %s = %.2f fF, hand %.2f fF" $name [expr {$value * 1e15}] [expr {$hand * 1e15}]]
        lappend found [expr {abs($value / $hand - 1.0) < 0.05}]
    }
    set found
} -result {1 1}

# The sigma over 40 seeds, as signoff takes it for the cap_sigma rows
proc sigma_of {name patch} {
    set values {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        lappend values [dict get [run_bench $name-$seed $patch $seed] ratio_signed_pct]
    }
    return [sample_sigma $values]
}

test bench-sigma-small "1.2 um units read a sigma past the 0.3 % row" -body {
    set sigma [sigma_of small caps_small_units.patch]
    puts [format "  1.2 um units: sigma of ratio_signed_pct = %.3f %%" $sigma]
    expr {$sigma > 0.3}
} -result 1

test bench-sigma-intact "5 um units read a sigma inside the 0.3 % row" -body {
    set sigma [sigma_of unit {}]
    puts [format "  5 um units: sigma of ratio_signed_pct = %.3f %%" $sigma]
    expr {$sigma < 0.3}
} -result 1

cleanupTests
file delete -force $scratch
