# ----------------------------------------------------------------------
# test_comparator.tcl: offset search and comparator bench figures
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]
load_simulation
package require comparator_search 0.1

set netlist [file join $root build schematic comparator.spice]
set limits_path [file join $root signoff dsm2.limits.toml]

# ======================================================================
# Helpers
# ======================================================================

# The bench deck body, its title line dropped
proc bench_body {} {
    global root
    return [bench_lines [file join $root benches comparator.sp]]
}

# The bench run by ngspice on a behavioural comparator whose DOUT goes
# high while CLK is high and INP - INN exceeds offset (V), through 1 kOhm
# into 1 pF, with kick (F) from CLK to INP
proc run_model {name offset {kick 0}} {
    global scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    write_file [file join $dir deck.sp] [join [list \
        "* test_comparator: the search on a model flipping at $offset V" \
        ".param vdd = 1.2" \
        ".subckt comparator inp inn clk dout doutb vdd vss" \
        "Bflip flip vss V = V(vdd) * (V(clk) > V(vdd) / 2 ? 1 : 0) * (V(inp) - V(inn) > $offset ? 1 : 0)" \
        "Rflip flip dout 1k" \
        "Cflip dout vss 1p" \
        "Bdoutb doutb vss V = V(vdd) - V(dout)" \
        "Ckick clk inp [expr {$kick > 0 ? $kick : 1e-18}]" \
        ".ends" \
        {*}[bench_body]] \n]
    spice::run $dir
    return [file join $dir comparator.dat]
}

# The bench on a copy of the schematic netlist, patched or not, at one
# corner's models
proc run_cell {name corner {patch {}}} {
    global root scratch netlist
    if {![file exists $netlist]} {
        error "no $netlist: run make first"
    }
    set dir [file join $scratch $name]
    file mkdir $dir
    file copy -force $netlist [file join $dir comparator.spice]
    if {$patch ne {}} {
        exec patch -p1 -s -d $dir -i [file join $root tests cases $patch]
    }
    set conditions [dict get [headroom::corners] $corner]
    write_file [file join $dir deck.sp] [join [list \
        "* test_comparator: the bench on $name at $corner" \
        ".lib $kit::mos_lib [kit::get process_section [dict get $conditions process]]" \
        ".temp [dict get $conditions temp]" \
        ".param vdd = [dict get $conditions vdd]" \
        ".include comparator.spice" \
        {*}[bench_body]] \n]
    spice::run $dir
    return [file join $dir comparator.dat]
}

# A record written here: the bracket, the steps of a search on a flip
# point, and the last three lines
proc write_record {name flip {change {}}} {
    global scratch
    set low -0.064
    set high 0.064
    set lines [list "bracket $low $high 12"]
    lappend lines "step $low 0" "step $high 1"
    for {set k 0} {$k < 12} {incr k} {
        set middle [format %.6g [expr {($low + $high) / 2.0}]]
        set level [expr {$middle > $flip ? 1 : 0}]
        lappend lines "step $middle $level"
        if {$level} { set high $middle } else { set low $middle }
    }
    lappend lines "overdrive [expr {$flip + 1e-3}] 10000" "decision 2.5e-09" "kickback 0.03"
    set text [join $lines \n]\n
    foreach {from to} $change {
        set text [string map [list $from $to] $text]
    }
    return [write_file [file join $scratch $name.dat] $text]
}

# ======================================================================
# Search on a model with a known flip point
# ======================================================================

set resolution_mv [expr {128.0 / 2 ** 12}]

test search-model-positive {a model flipping at +3.21 mV reads 3.21 mV} -body {
    set figures [comparator_search::figures [run_model model_positive 3.21e-3]]
    expr {abs([dict get $figures offset_mv] - 3.21) <= $resolution_mv}
} -result 1

test search-model-negative {a model flipping at -2.47 mV reads -2.47 mV} -body {
    set figures [comparator_search::figures [run_model model_negative -2.47e-3]]
    expr {abs([dict get $figures offset_mv] + 2.47) <= $resolution_mv}
} -result 1

# DOUT crosses VDD / 2 at RC ln 2 after CLK crosses it, with RC = 1 ns
# and the bench's 10 fF
test model-decision {the model's RC of 1.01 ns reads ln 2 of it} -body {
    set figures [comparator_search::figures [run_model model_decision 1.37e-3]]
    expr {abs([dict get $figures decision_ns] / (1.01 * log(2.0)) - 1.0) < 0.05}
} -result 1

# 1 fF from CLK to INP on 10 kOhm (RC = 10 ps) over a 0.1 ns ramp of
# 1.2 V peaks at 1.2 V RC / t_r (1 - exp(-t_r / RC)) = 120 mV
test model-kickback {1 fF of CLK on INP through 10 kOhm reads 120 mV} -body {
    set figures [comparator_search::figures [run_model model_kickback 1.37e-3 1e-15]]
    expr {abs([dict get $figures kickback_mv] / 120.0 - 1.0) < 0.05}
} -result 1

test search-above-bounds {a flip above the upper bound fails} -body {
    errmsg {comparator_search::figures [run_model model_above 80e-3]}
} -match glob -result "*DOUT is not high at the upper bound of 64 mV, so the bounds do not bracket a flip"

test search-below-bounds {a flip below the lower bound fails} -body {
    errmsg {comparator_search::figures [run_model model_below -80e-3]}
} -match glob -result "*DOUT is not low at the lower bound of -64 mV, so the bounds do not bracket a flip"

# ======================================================================
# Records written here
# ======================================================================

test record-good {a record of a flip at 1.234 mV reads it within a step} -body {
    set figures [comparator_search::figures [write_record good 1.234e-3]]
    list [expr {abs([dict get $figures offset_mv] - 1.234) <= $resolution_mv}] \
        [format %.2f [dict get $figures decision_ns]] [format %.1f [dict get $figures kickback_mv]]
} -result {1 2.50 30.0}

test record-missing {a missing record fails} -body {
    errmsg {comparator_search::figures [file join $scratch none.dat]}
} -match glob -result "comparator_search: no search record *none.dat"

test record-garbled-number {a step value that is no number fails} -body {
    errmsg {comparator_search::figures [write_record garbled 1.234e-3 {"step 0.032 " "step 0.032x "}]}
} -match glob -result "*'0.032x' is not a decimal number"

test record-stray-line {a line that is no record line fails} -body {
    errmsg {comparator_search::figures [write_record stray 1.234e-3 {"decision " "Error: measure failed\ndecision "}]}
} -match glob -result "*is not a record line: Error: measure failed"

test record-no-decision {a record without its decision value fails} -body {
    errmsg {comparator_search::figures [write_record empty 1.234e-3 {"decision 2.5e-09" "decision"}]}
} -match glob -result "*a decision line takes 1 values, got 0"

test record-short {a record cut short fails} -body {
    set path [write_record short 1.234e-3]
    set lines [split [string trim [read_file $path]] \n]
    write_file $path [join [lreplace $lines 10 10] \n]\n
    errmsg {comparator_search::figures $path}
} -result "comparator_search: the record holds 13 steps, not the two bounds and 12 halvings"

test record-bound-moved {a first step away from the lower bound fails} -body {
    errmsg {comparator_search::figures [write_record moved 1.234e-3 {"step -0.064 0" "step -0.06 0"}]}
} -result "comparator_search: the lower bound is -64 mV, but its step lies at -60 mV"

test record-undecided {a step whose DOUT is half-way fails} -body {
    errmsg {comparator_search::figures [write_record undecided 1.234e-3 {"step 0.032 1" "step 0.032 0.5"}]}
} -match glob -result "*DOUT reads 0.500 of VDD at vid = 32.0000 mV, neither a one nor a zero"

test record-off-step {a step away from the halving fails} -body {
    errmsg {comparator_search::figures [write_record off 1.234e-3 {"step 0.016 " "step 0.017 "}]}
} -match glob -result "*a step at 17 mV, where the halving puts 16 mV"

# ======================================================================
# The cell, and a copy with one narrow input unit
# ======================================================================

set offset_limit [spec_limit $limits_path comparator.offset_mv max]

test cell-tt {the schematic at tt flips within the row} -body {
    set cell_figures [comparator_search::figures [run_cell cell tt]]
    expr {abs([dict get $cell_figures offset_mv]) < $offset_limit}
} -result 1

test narrow-input {a copy with one input unit 2 um wide reads past the row} -body {
    set figures [comparator_search::figures [run_cell narrow tt comparator_narrow_input.patch]]
    expr {[dict get $figures offset_mv] > $offset_limit}
} -result 1

# ======================================================================
# Decision time against a hand estimate
# ======================================================================

# Currents and gm of the model at the biases of the estimate, from one
# operating point: a side of the input pair at VGS = VDS = VDD / 2, the
# latch devices at |VGS| = |VDS| = VDD / 2, and a pmos of the gates
# fully on at |VDS| = VDD / 2
proc model_point {corner} {
    global scratch
    set conditions [dict get [headroom::corners] $corner]
    set dir [file join $scratch point_$corner]
    file mkdir $dir
    write_file [file join $dir deck.sp] [join [list \
        "* test_comparator: model currents and gm at $corner" \
        ".lib $kit::mos_lib [kit::get process_section [dict get $conditions process]]" \
        ".temp [dict get $conditions temp]" \
        ".param vdd = [dict get $conditions vdd]" \
        "Vdd    vdd  0    {vdd}" \
        "Vhalf  half 0    {vdd / 2}" \
        "Vpair  dp   half 0" \
        "Xpair  dp   half 0    0    sg13_lv_nmos w=8u l=2u" \
        "Vlatn  dn   half 0" \
        "Xlatn  dn   half 0    0    sg13_lv_nmos w=4u l=0.5u" \
        "Vlatp  half dl   0" \
        "Xlatp  dl   half vdd  vdd  sg13_lv_pmos w=2u l=0.5u" \
        "Vgate  half dg   0" \
        "Xgate  dg   0    vdd  vdd  sg13_lv_pmos w=2u l=0.5u" \
        ".control" \
        "op" \
        "echo \"pair \$&i(Vpair)\" > point.dat" \
        "echo \"gm_n \$&@n.xlatn.nsg13_lv_nmos\[gm\]\" >> point.dat" \
        "echo \"gm_p \$&@n.xlatp.nsg13_lv_pmos\[gm\]\" >> point.dat" \
        "echo \"gate \$&i(Vgate)\" >> point.dat" \
        ".endc" \
        ".end"] \n]
    spice::run $dir
    set point {}
    foreach line [split [string trim [read_file [file join $dir point.dat]]] \n] {
        lassign $line name value
        if {![string is double -strict $value]} {
            error "test_comparator: the operating point gives '$line'"
        }
        dict set point $name [expr {abs($value)}]
    }
    return $point
}

# Three phases at tt with 1 mV past the flip.  The input pair discharges
# P and Q by an nmos threshold and the outputs by a pmos threshold, at
# the current of one side.  The latch then regenerates 1 mV, times the
# pair's gain over the second discharge (gm/ID of 10 /V), up to VDD / 2
# with tau = C_out / (gm_n,eff + gm_p).  The sources of the nmos latch
# are held only by C_P, because the input pair below them is saturated,
# so gm_n is degenerated to gm_n / (1 + gm_n tau / C_P), which makes tau
# a fixed point.  One inverter and one NOR gate follow, the NOR pulling
# up through two pmos in series.  Gate capacitance is 2/3 Cox W L,
# junctions 1 fF/um2 of the extracted drain area, and currents and gm
# are the model's.
proc decision_estimate {} {
    set point [model_point tt]
    set vdd 1.2
    set cox 13.2e-3
    set junction 1e-3
    set vtn 0.3
    set vtp 0.4
    set gm_over_id 10.0
    set current [dict get $point pair]

    # Node capacitances (F), areas in m2
    set gate [expr {2.0 / 3.0 * $cox}]
    set c_p [expr {$gate * 4e-6 * 0.5e-6 + $junction * (3 * 1.36e-12 + 0.68e-12)}]
    set c_out [expr {$gate * (4e-6 * 0.5e-6 + 2e-6 * 0.5e-6 + 1e-6 * 0.5e-6 + 2e-6 * 0.5e-6)
        + $junction * (1.36e-12 + 2 * 0.68e-12)}]
    set c_x [expr {$gate * (1e-6 * 0.5e-6 + 2e-6 * 0.5e-6) + $junction * (0.34e-12 + 0.68e-12)}]
    set c_dout [expr {10e-15 + $c_x + $junction * (2 * 0.34e-12 + 0.68e-12)}]

    # Discharge, regeneration, gates
    set t_discharge [expr {($c_p * $vtn + $c_out * $vtp) / $current}]
    set gm_n [dict get $point gm_n]
    set tau [expr {$c_out / ($gm_n + [dict get $point gm_p])}]
    for {set k 0} {$k < 40} {incr k} {
        set effective [expr {$gm_n / (1.0 + $gm_n * $tau / $c_p)}]
        set tau [expr {$c_out / ($effective + [dict get $point gm_p])}]
    }
    set start [expr {1e-3 * $gm_over_id * $vtp}]
    set t_regeneration [expr {$tau * log($vdd / 2.0 / $start)}]
    set t_gates [expr {($c_x + 2.0 * $c_dout) * $vdd / 2.0 / [dict get $point gate]}]
    return [list $t_discharge $t_regeneration $t_gates]
}

test decision-hand {the decision time at tt lies within a factor of 2 of the estimate} -body {
    set estimate_ns [expr {[tcl::mathop::+ {*}[decision_estimate]] * 1e9}]
    set ratio [expr {[dict get $cell_figures decision_ns] / $estimate_ns}]
    list [expr {$ratio > 0.5 && $ratio < 2.0}] [format "%.2f ns against %.2f ns" \
        [dict get $cell_figures decision_ns] $estimate_ns]
} -match glob -result {1 *}

cleanupTests
file delete -force $scratch
