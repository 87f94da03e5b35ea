# ----------------------------------------------------------------------
# bias_run.tcl: bias_start bench at every locked tile corner
# ----------------------------------------------------------------------

# tclsh benches/bias_run.tcl RUNDIR [NETLIST]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib tiles sizes.tcl]
source [file join $root lib headroom spice.tcl]
lappend auto_path [file join $root benches]
package require bias_measure 0.1

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/bias_run.tcl RUNDIR ?NETLIST?"
    exit 1
}
set rundir [file normalize [lindex $argv 0]]
set netlist [file join $root build schematic bias.spice]
if {[llength $argv] == 2} {
    set netlist [file normalize [lindex $argv 1]]
}
if {![file readable $netlist]} {
    puts stderr "bias_run: no netlist $netlist (make build/schematic/bias.spice)"
    exit 1
}

set status 0
dict for {corner conditions} [headroom::corners] {
    set dir [file join $rundir $corner]
    if {[catch {
        bias_measure::deck $dir [file join $root benches bias_start.sp] $netlist \
            [file join $root cells schematic bias_params.spice] $corner $conditions
        set figures [bias_measure::run $dir]
        set failures [bias_measure::judge $figures]
    } message]} {
        puts "bias_start $corner: FAIL $message"
        set status 1
        continue
    }
    puts "bias_start $corner: [bias_measure::format_figures $figures]"
    foreach line $failures {
        puts "bias_start $corner: FAIL $line"
        set status 1
    }
}
exit $status
