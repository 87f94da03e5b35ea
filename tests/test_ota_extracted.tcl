# ----------------------------------------------------------------------
# test_ota_extracted.tcl: ota_dc gain of the extracted ota at tt
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

# values.csv of `signoff sim signoff/dsm2.toml ota_dc --corner tt`, run
# with --schematic and without, recorded on commit 6daf54e.  A live
# extracted run takes about half an hour on one core, so CI reads the
# recorded pair, and signoff re-simulates the extracted rows itself.
set fixtures [file join $root tests fixtures ota_dc]
set schematic_values [file join $fixtures tt_schematic.csv]
set extracted_values [file join $fixtures tt_extracted.csv]

# Largest drop of the extracted gain below the schematic's (dB)
set allowed_drop 3.0

# ======================================================================
# Helpers
# ======================================================================

# The value of one row at one corner of a values.csv, from the netlist
# kind given (schematic or extracted)
proc recorded {path row corner kind} {
    if {![file readable $path]} {
        error "no recorded values at $path"
    }
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the values.csv header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: expected 5 fields, got: $line"
        }
        lassign $fields name where value unit netlist
        if {$name ne $row || $where ne $corner} { continue }
        if {$netlist ne $kind} {
            error "$path holds $row at $corner on the $netlist netlist, not the $kind one"
        }
        if {![string is double -strict $value]} {
            error "$path: $row at $corner is not a number: $value"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] values of $row at $corner, not one"
    }
    return [lindex $found 0]
}

# Gain lost by extraction, schematic minus extracted (dB)
proc gain_drop {schematic extracted} {
    foreach value [list $schematic $extracted] {
        if {![string is double -strict $value]} {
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

test recorded-missing {a missing file of values fails} -body {
    catch {recorded [file join $scratch none.csv] ota_gain tt schematic} message
    set message
} -match glob -result {no recorded values at*}

test recorded-wrong-kind {an extracted figure read as the schematic's fails} -body {
    catch {recorded $extracted_values ota_gain tt schematic} message
    set message
} -match glob -result {*not the schematic one}

test recorded-garbled {a value that is not a number fails} -body {
    set path [write_file [file join $scratch garbled.csv] \
        "row,where,value,unit,netlist\nota_gain,tt,56.5x,dB,schematic\n"]
    catch {recorded $path ota_gain tt schematic} message
    set message
} -match glob -result {*is not a number: 56.5x}

test recorded-absent {a corner that was not run fails} -body {
    catch {recorded $schematic_values ota_gain slow_hot schematic} message
    set message
} -match glob -result {*holds 0 values*}

test gain-tt {the extracted gain at tt lies within 3 dB of the schematic's} -body {
    set drawn [recorded $schematic_values ota_gain tt schematic]
    set laid [recorded $extracted_values ota_gain tt extracted]
    set drop [gain_drop $drawn $laid]
    puts [format "  tt: gain_db %.3f dB on the schematic, %.3f dB extracted, %.3f dB lower" \
        $drawn $laid $drop]
    expr {$drop <= $allowed_drop}
} -result 1

cleanupTests
file delete -force $scratch
