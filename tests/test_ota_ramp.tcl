# ----------------------------------------------------------------------
# test_ota_ramp.tcl: open-loop ramp gain on written waveforms
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]
lappend auto_path [file join $root benches]
package require ramp_measure 0.1

# A ramp run written as wrdata would: vout = gain (vx - centre),
# clipped at clip, with vx rising at 2 V/s from start_level at 60 us
proc ramp_wave {path gain centre {clip 0.5} {start_level -0.45e-3}} {
    set lines [list "time vout vx"]
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 510e-6 / 6000}]
        set vx [expr {$start_level + 2.0 * max($t - 60e-6, 0.0)}]
        set out [expr {max(-$clip, min($clip, $gain * ($vx - $centre)))}]
        lappend lines [format "%.9e %.9e %.9e" $t $out $vx]
    }
    return [write_file $path [join $lines \n]\n]
}

proc run_dir {name} {
    global scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    return $dir
}

# ======================================================================
# Slope
# ======================================================================

test ramp-gain-exact {a straight line of slope 500 reads 53.98 dB} -body {
    set dir [run_dir exact]
    ramp_wave [file join $dir ota_ramp.dat] 500.0 0.0
    format %.3f [ramp_measure::post $dir]
} -result 53.979

test ramp-gain-offset {an offset input moves the window, not the slope} -body {
    set dir [run_dir offset]
    ramp_wave [file join $dir ota_ramp.dat] 300.0 0.2e-3 0.5 -0.25e-3
    format %.3f [ramp_measure::post $dir]
} -result 49.542

test ramp-gain-steep {a gain that crosses the window in too few periods fails} -body {
    set dir [run_dir steep]
    ramp_wave [file join $dir ota_ramp.dat] 20000.0 0.0
    errmsg {ramp_measure::post $dir}
} -match glob -result {*samples lie within 0.1 V of zero output*}

test ramp-gain-window-edge {points just past the window are left out} -body {
    set samples {}
    for {set k -20} {$k <= 20} {incr k} {
        lappend samples [list [expr {$k * 0.005}] [expr {$k * 1e-5}]]
    }
    # Two points just outside 0.1 V on a different slope
    lappend samples {0.1001 0.0} {-0.1001 0.0}
    format %.3f [ramp_measure::gain $samples]
} -result 53.979

test ramp-gain-few {too few points within the window fail} -body {
    set samples {}
    for {set k 0} {$k < 19} {incr k} {
        lappend samples [list [expr {$k * 0.001}] [expr {$k * 1e-6}]]
    }
    errmsg {ramp_measure::gain $samples}
} -match glob -result {*19 samples lie within 0.1 V of zero output, fewer than 20*}

test ramp-gain-falling {an inverted output fails} -body {
    set dir [run_dir falling]
    ramp_wave [file join $dir ota_ramp.dat] -400.0 0.0
    errmsg {ramp_measure::post $dir}
} -match glob -result {*falls as the input rises*}

test ramp-gain-flat-input {an input that does not move fails} -body {
    set samples {}
    for {set k 0} {$k < 30} {incr k} {
        lappend samples [list [expr {$k * 0.001}] 1e-4]
    }
    errmsg {ramp_measure::gain $samples}
} -match glob -result {*does not change across the window*}

# ======================================================================
# Missing and garbled runs
# ======================================================================

test ramp-post-missing {a run with no waveform fails} -body {
    errmsg {ramp_measure::post [run_dir missing]}
} -match glob -result {*no waveform file*}

test ramp-post-garbled {a garbled row fails} -body {
    set dir [run_dir garbled]
    set path [ramp_wave [file join $dir ota_ramp.dat] 500.0 0.0]
    set lines [split [read_file $path] \n]
    lset lines 3000 "2.5e-04 nan 1.0e-04"
    write_file $path [join $lines \n]
    errmsg {ramp_measure::post $dir}
} -match glob -result {*vout field 'nan' is not a number*}

test ramp-post-short {a run cut before the ramp ends fails} -body {
    set dir [run_dir short]
    set path [ramp_wave [file join $dir ota_ramp.dat] 500.0 0.0]
    write_file $path [join [lrange [split [read_file $path] \n] 0 3000] \n]\n
    errmsg {ramp_measure::post $dir}
} -match glob -result {*lies outside the waveform*}

cleanupTests
file delete -force $scratch
