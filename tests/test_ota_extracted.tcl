# ----------------------------------------------------------------------
# test_ota_extracted.tcl: ota_dc gain of the extracted ota at tt
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

load_simulation
package require ota_measure 0.1

# The extracted netlist is the one that signoff simulates for the ota
set schematic    [file join $root build schematic ota.spice]
set extracted    [file join $root build dsm2 ota_lean.spice]
set bias_netlist [file join $root build schematic bias.spice]

# Largest drop of the extracted gain below the schematic's (dB)
set allowed_drop 3.0

# ======================================================================
# Helpers
# ======================================================================

# ota_dc at one corner with the given ota netlist and the bias schematic
proc run_dc {name corner ota} {
    global root scratch bias_netlist
    set dir [bench_deck [file join $scratch $name] \
        "* test_ota_extracted: ota_dc on $name at $corner" $corner \
        [list ota.spice $ota bias.spice $bias_netlist] \
        [bench_lines [file join $root benches ota_dc.sp]]]
    spice::run $dir
    return [ota_measure::post $dir]
}

# Gain lost by extraction, schematic minus extracted (dB)
proc gain_drop {schematic extracted} {
    foreach value [list $schematic $extracted] {
        if {![string is double -strict $value] || $value != $value} {
            error "gain '$value' is not a number"
        }
    }
    return [expr {$schematic - $extracted}]
}

# ======================================================================
# The comparison
# ======================================================================

test drop-limit-below {a drop of 2.9 dB is within the allowance} -body {
    expr {[gain_drop 56.4 53.5] <= $allowed_drop}
} -result 1

test drop-limit-above {a drop of 3.1 dB is past the allowance} -body {
    expr {[gain_drop 56.4 53.3] <= $allowed_drop}
} -result 0

test drop-both-orders {a gain above the schematic's is a negative drop} -body {
    list [format %.1f [gain_drop 56.0 54.0]] [format %.1f [gain_drop 54.0 56.0]]
} -result {2.0 -2.0}

test drop-garbled {a gain that is not a number fails} -body {
    catch {gain_drop 56.0 nan} message
    set message
} -result {gain 'nan' is not a number}

test extracted-netlist {the extracted ota keeps the pins and merges the fingers} -body {
    set pattern {^\.subckt\s+ota\s+(.*)$}
    regexp -line $pattern [read_file $schematic] -> pins
    regexp -line $pattern [read_file $extracted] -> found
    set devices [llength [regexp -all -inline -line {^X\S+ .* sg13_lv_[np]mos } [read_file $extracted]]]
    list [expr {[string trim $pins] eq [string trim $found]}] $devices
} -result {1 31}

test gain-tt {the extracted gain at tt lies within 3 dB of the schematic's} -body {
    set drawn [dict get [run_dc schematic tt $schematic] gain_db]
    set laid [dict get [run_dc extracted tt $extracted] gain_db]
    set drop [gain_drop $drawn $laid]
    puts [format "  tt: gain_db %.3f dB on the schematic, %.3f dB extracted, %.3f dB lower" \
        $drawn $laid $drop]
    expr {$drop <= $allowed_drop}
} -result 1

cleanupTests
file delete -force $scratch
