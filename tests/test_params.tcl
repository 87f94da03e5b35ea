# ----------------------------------------------------------------------
# test_params.tcl: generated schematic sizes against their scripts
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# A copy of the sources with one parameter file changed, then make params
proc params_in_copy {name change} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach item {Makefile lib cells signoff} {
        file copy [file join $root $item] $copy
    }
    if {$change ne {}} {
        set path [file join $copy cells schematic bias_params.spice]
        write_file $path [string map $change [read_file $path]]
    }
    set status [catch {
        exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $copy params < /dev/null 2>@1
    } output]
    return [list $status $output]
}

test params-fresh "the committed parameter files match a fresh run" -body {
    lindex [params_in_copy fresh {}] 0
} -result 0

test params-stale "a parameter file that differs from its script fails" -body {
    lassign [params_in_copy stale {"= 5.000u" "= 5.500u"}] status output
    list $status [regexp {bias_params.spice differs from a fresh run of lib/dsm2/bias_design.tcl} $output]
} -result {1 1}

cleanupTests
file delete -force $scratch
