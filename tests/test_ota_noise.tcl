# ----------------------------------------------------------------------
# test_ota_noise.tcl: ota_noise figures against hand estimates
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] setup.tcl]

load_simulation

set netlist [file join $root build schematic ota.spice]
set bias_netlist [file join $root build schematic bias.spice]

# ======================================================================
# Helpers
# ======================================================================

# The bench at one corner on copies of the netlists, patched or not;
# returns the printed figures as a dict
proc run_noise {name corner {patch {}}} {
    global root scratch netlist bias_netlist
    set dir [bench_deck [file join $scratch $name] \
        "* test_ota_noise: ota_noise on $name at $corner" $corner \
        [list ota.spice $netlist bias.spice $bias_netlist] \
        [bench_lines [file join $root benches ota_noise.sp]] $patch]
    spice::run $dir
    set figures {}
    foreach {- key value} [regexp -all -inline -line \
            {^(\w+)\s+=\s+(\S+)\s*$} [read_file [file join $dir ngspice.log]]] {
        dict set figures $key $value
    }
    foreach key {tail_ua gm1_us noise_uv density_nv density_10hz_nv corner_hz} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "no number for $key in [file join $dir ngspice.log]"
        }
    }
    return $figures
}

# Thermal term of the pair, doubled for the rest, and a flicker term
# from the density at 10 Hz falling as 1/f; uV rms over 10 Hz to 10 kHz
proc hand_uv {figures} {
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set gm [expr {[dict get $figures gm1_us] * 1e-6}]
    set band [expr {10e3 - 10.0}]
    set thermal2 [expr {4 * 2 * $kt4 * (2.0 / 3.0) / $gm}]
    set white [expr {2 * $kt4 * (2.0 / 3.0) / $gm}]
    set low [expr {pow([dict get $figures density_10hz_nv] * 1e-9, 2) - $white}]
    set flicker2 [expr {$low * 10.0 * log(1000.0)}]
    return [expr {sqrt($thermal2 * $band + $flicker2) * 1e6}]
}

# Input-referred noise of the pair alone, uV rms over 10 Hz to 10 kHz:
# a second simulation of one input device from the ota netlist at half
# the tail current, with its bulk at VDD, source 0.35 V below it and
# drain at 0.2 V, times sqrt(2) for the two devices
proc pair_uv {name figures} {
    global root scratch netlist
    if {![regexp -line {^XM1 \S+ \S+ \S+ \S+ (sg13_lv_pmos .*)$} [read_file $netlist] -> device]} {
        error "no XM1 line in $netlist"
    }
    set dir [file join $scratch $name]
    file mkdir $dir
    set current [expr {[dict get $figures tail_ua] / 2.0 * 1e-6}]
    write_file [file join $dir deck.sp] [join [list \
        "* test_ota_noise: one input device of the ota at tt" \
        ".lib $kit::mos_lib [kit::get process_section tt]" \
        ".temp 27" \
        "Vb b 0 1.2" \
        "Vs s 0 0.85" \
        "Vg g 0 dc 0.4 ac 1" \
        "Vd dd 0 0.2" \
        "Vm d dd 0" \
        "H1 out 0 Vm 1" \
        "XM1 d g s b $device" \
        ".control" \
        "dc Vg 0.85 0 -0.001" \
        "meas dc vg_bias find v(g) when i(Vm)=$current" \
        "set gate = \"\$&vg_bias\"" \
        "alter Vg dc = \$gate" \
        "noise v(out) Vg dec 50 10 10k" \
        "setplot noise2" \
        "let device_uv = inoise_total * 1e6" \
        "print device_uv" \
        ".endc" \
        ".end"] \n]\n
    spice::run $dir
    if {![regexp -line {^device_uv\s+=\s+(\S+)\s*$} [read_file [file join $dir ngspice.log]] -> value]
            || ![string is double -strict $value]} {
        error "no number for device_uv in [file join $dir ngspice.log]"
    }
    return [expr {sqrt(2.0) * $value}]
}

# ======================================================================
# Simulated runs
# ======================================================================

set typical [run_noise typical tt]

test operating-point {tail near 12 uA at tt} -body {
    expr {abs([dict get $typical tail_ua] - 12.0) < 0.5}
} -result 1

test hand-estimate {noise_uv within a factor of 2 of the hand estimate} -body {
    set ratio [expr {[dict get $typical noise_uv] / [hand_uv $typical]}]
    list [expr {$ratio > 0.5 && $ratio < 2.0}] [format %.2f $ratio]
} -match glob -result {1 *}

test pair-device {noise_uv within a factor of 2 of the pair simulated alone} -body {
    set ratio [expr {[dict get $typical noise_uv] / [pair_uv pair_device $typical]}]
    list [expr {$ratio > 0.5 && $ratio < 2.0}] [format %.2f $ratio]
} -match glob -result {1 *}

test small-pair {a 10x smaller input pair reads more noise} -body {
    set small [run_noise small_pair tt ota_small_pair.patch]
    expr {[dict get $small noise_uv] > [dict get $typical noise_uv]}
} -result 1

cleanupTests
file delete -force $scratch
