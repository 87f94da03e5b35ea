# ----------------------------------------------------------------------
# spice.tcl: ngspice batch runs and their wrdata files
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval spice {}

proc spice::fail {msg} {
    error "spice: $msg"
}

# ======================================================================
# Batch run
# ======================================================================

# PDK and the thread count are set here, whatever the calling shell
# holds, because the kit's .spiceinit reads PDK to find the models. The
# deck is rundir/deck.sp and its log rundir/ngspice.log.
proc spice::run {rundir} {
    global env

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    if {![info exists ::kit::name]} {
        fail "no kit is loaded"
    }
    set env(PDK) $::kit::name
    set env(OMP_NUM_THREADS) 1

    if {![file readable $::kit::spiceinit]} {
        fail "no kit .spiceinit at $::kit::spiceinit"
    }
    file copy -force $::kit::spiceinit [file join $rundir .spiceinit]
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on PATH"
    }

    set log [file join $rundir ngspice.log]
    set here [pwd]
    cd $rundir
    set rc [catch {exec ngspice -b deck.sp >& ngspice.log} msg]
    cd $here

    # Exit status and log errors
    set text {}
    if {[file readable $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }
    set errors [regexp -all -inline -line {^\s*Error.*$} $text]
    if {$rc || [llength $errors]} {
        fail "ngspice rejected [file join $rundir deck.sp]\
            (log $log): [string trim [join [lrange $errors 0 2] { }]]\
            [expr {$rc ? "exit: $msg" : ""}]"
    }
}

# ======================================================================
# Data files
# ======================================================================

# A wrdata file written with wr_singlescale and wr_vecnames: a header of
# vector names, then rows of the sweep value and each vector. Returns
# one list a column.
proc spice::read_columns {path count} {
    if {![file exists $path]} {
        fail "no data file $path: ngspice wrote nothing"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set header {}
    for {set k 0} {$k < $count} {incr k} {
        set column($k) {}
    }
    set rows 0
    set lineno 0
    foreach line $lines {
        incr lineno
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {llength $line} fields]} {
            fail "$path line $lineno is garbled: '$line'"
        }
        if {$header eq {}} {
            if {$fields != $count
                    || [string is double -strict [lindex $line 0]]} {
                fail "$path line $lineno is not the header of $count\
                    vector names: '$line'"
            }
            set header $line
            continue
        }
        if {$fields != $count} {
            fail "$path line $lineno has $fields fields, not $count: '$line'"
        }
        set k 0
        foreach x $line {
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $x]
                    || [scan $x %g d] != 1
                    || ($d != 0.0 && $d * 0.5 == $d)} {
                fail "$path line $lineno has a non-numeric field '$x'"
            }
            lappend column($k) $d
            incr k
        }
        incr rows
    }
    if {$header eq {}} {
        fail "data file $path is empty"
    }
    if {$rows == 0} {
        fail "data file $path has a header but no rows"
    }
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns $column($k)
    }
    return $columns
}
