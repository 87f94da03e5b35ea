# ----------------------------------------------------------------------
# run.tcl: runs every test file and sums the results
# ----------------------------------------------------------------------

# Each tests/test_*.tcl runs in its own tclsh.  A failing test that is
# listed in tests/misses is printed as a known miss and does not fail the
# run; a listed miss that passes does, so that the list stays true.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]

# ======================================================================
# Listed misses
# ======================================================================

set misses {}
set channel [open [file join $here misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} { continue }
    if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> file test reason]} {
        puts "run.tcl: unreadable line in tests/misses: $line"
        exit 1
    }
    dict set misses $file $test $reason
}
close $channel

# ======================================================================
# Test files
# ======================================================================

set passed  0
set failed  0
set skipped 0
set unexpected {}
set known {}

if {[llength $files] == 0} {
    puts "run.tcl: no tests/test_*.tcl found in $here"
    puts "0 passed, 1 failed"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout
    set status [catch {
        exec [info nameofexecutable] $file {*}$argv 2>@1
    } output options]
    puts $output

    set total {}
    set failures {}
    foreach line [split $output \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> all pass skip fail]} {
            set total [list $all $pass $skip $fail]
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failures $test
        }
    }

    # A file that cannot report counts as one failure
    set why {}
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set why "exited with status [lindex [dict get $options -errorcode] 2]"
        } else {
            set why "did not run cleanly ($code)"
        }
    } elseif {$total eq {}} {
        set why "printed no tcltest summary"
    } elseif {[lindex $total 0] == 0} {
        set why "ran no test"
    }
    if {$why ne {}} {
        puts "run.tcl: $name $why: counted as one failure"
        lappend unexpected "$name ($why)"
        incr failed
        continue
    }
    lassign $total all pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail

    # Sort failures into listed misses and new ones
    set listed {}
    if {[dict exists $misses $name]} { set listed [dict get $misses $name] }
    foreach test [lsort -unique $failures] {
        if {[dict exists $listed $test]} {
            lappend known "$name $test: [dict get $listed $test]"
        } else {
            lappend unexpected "$name $test"
        }
    }
    if {[llength [lsort -unique $failures]] != $fail} {
        lappend unexpected "$name (failure names do not add up to $fail)"
    }
    dict for {test reason} $listed {
        if {$test ni $failures} {
            lappend unexpected "$name $test (listed as a miss but passed; take it off tests/misses)"
        }
    }
}

# ======================================================================
# Summary
# ======================================================================

foreach line $known {
    puts "known miss: $line"
}
foreach line $unexpected {
    puts "FAILED: $line"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {[llength $unexpected] > 0 ? 1 : 0}]
