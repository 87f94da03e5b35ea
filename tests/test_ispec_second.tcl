# ----------------------------------------------------------------------
# test_ispec_second.tcl: I_spec,sq against the square-law slope
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib headroom]
package require headroom
source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2

# In strong inversion sqrt(I_D) rises as sqrt(beta / 2n) (V_G - V_T0), so
# I_spec,sq = 2 n beta U_T^2 / (W/L) = 4 n^2 U_T^2 slope^2 L / W.  Mobility
# reduction bends the slope down above its peak, so the peak is taken;
# the method reads low by some tens of per cent, and the tolerance still
# fails a table that is off by a factor of 2 either way.
set tolerance 0.35

proc square_law_ispec {device l} {
    set rundir [file join $::root build ispec_second ${device}_l$l]
    file mkdir $rundir
    file copy -force $kit::spiceinit $rundir
    # Diode-connected, so that the device stays saturated over the sweep
    if {$device eq "sg13_lv_nmos"} {
        set body "Vg g 0 0\nX1 g g 0 0 $device w=1u l=${l}u"
    } else {
        set body "Vs s 0 1.2\nVg g 0 1.2\nX1 g g s s $device w=1u l=${l}u"
    }
    set deck [open [file join $rundir deck.sp] w]
    puts $deck "* square-law slope of $device
.lib $kit::mos_lib [kit::get process_section tt]
$body
.dc Vg 0 1.2 0.002
.control
set wr_singlescale
run
let id = abs(i(Vg))
wrdata slope.dat id
.endc
.end"
    close $deck
    # The kit's .spiceinit finds the models through PDK
    set ::env(PDK) $kit::name
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $rundir
    set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed in $rundir: $message" }

    # Peak of d sqrt(I_D) / d V_G over the sweep
    set channel [open [file join $rundir slope.dat]]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} { lappend rows $line }
    }
    close $channel
    if {[llength $rows] < 100} { error "slope.dat in $rundir holds [llength $rows] rows" }
    set peak 0.0
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] v0 i0
        lassign [lindex $rows $k] v1 i1
        set vg [expr {($v0 + $v1) / 2}]
        if {$device ne "sg13_lv_nmos"} { set vg [expr {1.2 - $vg}] }
        set slope [expr {abs(sqrt(abs($i1)) - sqrt(abs($i0))) / ($v1 - $v0)}]
        if {$slope > $peak} { set peak $slope }
    }
    set n  [headroom::slope $device [expr {$l * 1e-6}]]
    set ut [headroom::ut 27]
    return [expr {4 * $n * $n * $ut * $ut * $peak * $peak * $l}]
}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach l {1 2} {
        test second-$device-${l}um "$device at L = $l um: table within [expr {round(100 * $tolerance)}] % of the square-law figure" -body {
            set table  [headroom::ispec $device [expr {$l * 1e-6}]]
            set second [square_law_ispec $device $l]
            set error  [expr {$table / $second - 1}]
            puts [format "  %s L = %s um: table %.3e A, square law %.3e A, table %+.1f %%" \
                $device $l $table $second [expr {100 * $error}]]
            expr {abs($error) < $tolerance}
        } -result 1
    }
}

cleanupTests
