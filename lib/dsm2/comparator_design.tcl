# ----------------------------------------------------------------------
# comparator_design.tcl: unit sizes and budgets of the comparator
# ----------------------------------------------------------------------

# tclsh lib/dsm2/comparator_design.tcl [PARAMS]
#
# Prints the offset and current budgets and writes PARAMS (by default
# cells/schematic/comparator_params.spice).

package require Tcl 8.6

namespace eval comparator_design {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $comparator_design::root lib tiles sizes.tcl]

# ======================================================================
# Design point
# ======================================================================

# Role, kit unit, units drawn.  Each unit is its own instance in the
# schematic and the layout.  The input pair is the 2x2 pair tile, so
# each side takes two units.
set comparator_design::roles {
    PAIR   nmos_w4_l2     2
    TAIL   nmos_w4_l0p5   2
    LATN   nmos_w4_l0p5   1
    LATP   pmos_w2_l0p5   1
    RST    pmos_w2_l0p5   1
    INVN   nmos_w1_l0p5   1
    INVP   pmos_w2_l0p5   1
    NORN   nmos_w1_l0p5   1
    NORP   pmos_w2_l0p5   1
}

# Mismatch of the kit's model per instance (V um, and um for the
# current factor), as the pair datasheet gives it
set comparator_design::mismatch {
    sg13_lv_nmos {avt 3.9e-3 abeta 0.005}
    sg13_lv_pmos {avt 2.2e-3 abeta 0.0033}
}

# Gate capacitance per area (F/m2) is the model's Cox.  Wiring is that
# of each of P, Q, OUTN and OUTP (F), near the 45 to 65 fF that the
# extracted layout gives them with their coupling.
namespace eval comparator_design {
    variable clock      2.56e6
    variable budget     10e-6
    variable cox        13.2e-3
    variable wiring     50e-15

    # Voltage gain of the input pair at the moment the latch takes over,
    # about gm/ID of the pair times the NMOS threshold it integrates over.
    # The latch's offset is divided by it.
    variable preamp_gain 4.0
}

# ======================================================================
# Sizes
# ======================================================================

proc comparator_design::sizes {} {
    variable roles
    set sizes {}
    foreach {role key count} $roles {
        set unit [kit::get units $key]
        dict set sizes $role [dict create unit $key count $count \
            device [dict get $unit device] \
            w [expr {[dict get $unit w] * 1e-6}] l [dict get $unit l]e-6]
    }
    return $sizes
}

# ======================================================================
# Budgets
# ======================================================================

# Offset sigma of a matched pair of role, in V: threshold and current
# factor terms over the area of one side, the latter through gm/ID
proc comparator_design::pair_sigma {entry gm_over_id} {
    variable mismatch
    set area [expr {[dict get $entry count] * [dict get $entry w] * [dict get $entry l] * 1e12}]
    set model [dict get $mismatch [dict get $entry device]]
    set vt [expr {sqrt(2.0) * [dict get $model avt] / sqrt($area)}]
    set beta [expr {sqrt(2.0) * [dict get $model abeta] / sqrt($area) / $gm_over_id}]
    return [expr {hypot($vt, $beta)}]
}

# Input-referred offset: the pair in full, the latch pairs divided by
# the preamplifier gain
proc comparator_design::offset {sizes} {
    variable preamp_gain
    set pair [pair_sigma [dict get $sizes PAIR] 10.0]
    set latn [pair_sigma [dict get $sizes LATN] 5.0]
    set latp [pair_sigma [dict get $sizes LATP] 5.0]
    set latch [expr {hypot($latn, $latp) / $preamp_gain}]
    return [dict create pair $pair latch $latch total [expr {hypot($pair, $latch)}]]
}

# Gate area of every device (um2)
proc comparator_design::gate_area {sizes roles} {
    set area 0.0
    foreach role $roles {
        set entry [dict get $sizes $role]
        set area [expr {$area + [dict get $entry w] * [dict get $entry l] * 1e12}]
    }
    return $area
}

# C V f of the nodes that swing every period: P, Q, both outputs, and
# the clock gates (which the clock generator drives)
proc comparator_design::current {sizes vdd} {
    variable clock
    variable cox
    variable wiring
    set pair  [dict get $sizes PAIR]
    set inner [expr {[dict get $pair count] * [dict get $pair w] * [dict get $pair l] * 1e12 * $cox * 1e-12 / 3.0}]
    set output [expr {$cox * 1e-12 * [gate_area $sizes {LATN LATP INVN INVP}] + $wiring}]
    set clock_load [expr {$cox * 1e-12 * (2 * [gate_area $sizes TAIL] + 4 * [gate_area $sizes RST])}]
    set charge [expr {(2 * ($inner + $wiring) + 2 * $output + $clock_load) * $vdd}]
    return [dict create per_period $charge current [expr {$charge * $clock}] \
        clock_load $clock_load output $output]
}

# ======================================================================
# Output
# ======================================================================

proc comparator_design::write_params {path sizes} {
    set lines [list \
        "* GENERATED by lib/dsm2/comparator_design.tcl, do not edit by hand." \
        "* comparator_params.spice: unit sizes of the comparator schematic"]
    dict for {role entry} $sizes {
        foreach key {w l} {
            set value [format %gu [expr {round([dict get $entry $key] * 1e8) / 100.0}]]
            lappend lines [format ".param %-8s = %s" ${role}_[string toupper $key] $value]
        }
    }
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
}

proc comparator_design::main {argv} {
    variable root
    variable budget

    set path [file join $root cells schematic comparator_params.spice]
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] > 1} {
        puts stderr "usage: tclsh lib/dsm2/comparator_design.tcl ?PARAMS?"
        return 1
    }
    set sizes [sizes]

    puts "comparator_design: units"
    puts [format "  %-6s %-14s %-13s %6s %6s %6s" role unit device W/um L/um units]
    dict for {role entry} $sizes {
        puts [format "  %-6s %-14s %-13s %6.2f %6.2f %6d" $role [dict get $entry unit] \
            [dict get $entry device] [expr {[dict get $entry w] * 1e6}] \
            [expr {[dict get $entry l] * 1e6}] [dict get $entry count]]
    }

    set offset [offset $sizes]
    puts "comparator_design: offset sigma estimate"
    puts [format "  %-14s %6.2f mV" "input pair" [expr {[dict get $offset pair] * 1e3}]]
    puts [format "  %-14s %6.2f mV" "latch, referred" [expr {[dict get $offset latch] * 1e3}]]
    puts [format "  %-14s %6.2f mV" "total" [expr {[dict get $offset total] * 1e3}]]

    set failed 0
    puts "comparator_design: dynamic current at 2.56 MHz"
    foreach vdd {1.08 1.2 1.32} {
        set load [current $sizes $vdd]
        set current [dict get $load current]
        puts [format "  VDD %4.2f V  %5.1f fC a period  %5.2f uA (clock gates %4.1f fF)" $vdd \
            [expr {[dict get $load per_period] * 1e15}] [expr {$current * 1e6}] \
            [expr {[dict get $load clock_load] * 1e15}]]
        if {$current > $budget / 2.0} {
            puts "  the comparator takes more than half of the 10 uA it shares with the clocks"
            set failed 1
        }
    }
    if {[dict get $offset total] > 5e-3 / 2.0} {
        puts "comparator_design: the offset estimate leaves less than 2 sigma of margin to 5 mV"
        set failed 1
    }
    if {$failed} {
        return 1
    }
    write_params $path $sizes
    puts "comparator_design: wrote $path"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [comparator_design::main $::argv]
}
