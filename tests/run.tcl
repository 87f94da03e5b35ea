# run.tcl: run every tests/test_*.tcl, each in its own tclsh process.
#
# Usage (from the project root, as make check does): tclsh tests/run.tcl
# Extra arguments (for example -match name*) are passed to each file's
# tcltest::configure.
#
# Prints each file's output, then a final line "N passed, N failed"
# (", N skipped" appended only when tests were skipped). A file that
# exits non-zero, prints no tcltest summary or runs no test counts as
# one failure. Exit status 1 when anything failed, 0 otherwise.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]

set passed 0
set failed 0
set skipped 0
set broken {}

if {[llength $files] == 0} {
    puts "run.tcl: no tests/test_*.tcl found in $here"
    puts "0 passed, 1 failed"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout
    set rc [catch {
        exec [info nameofexecutable] $file {*}$argv 2>@1
    } out opts]
    puts $out
    set total {}
    foreach line [split $out \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> t p s f]} {
            set total [list $t $p $s $f]
        }
    }
    set why {}
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set why "exited with status [lindex [dict get $opts -errorcode] 2]"
        } else {
            set why "did not run cleanly ($code)"
        }
    } elseif {$total eq {}} {
        set why "printed no tcltest summary"
    } elseif {[lindex $total 0] == 0} {
        set why "ran no test"
    }
    if {$total ne {}} {
        lassign $total t p s f
        incr passed $p
        incr skipped $s
        incr failed $f
    }
    if {$why ne {}} {
        puts "run.tcl: $name $why: counted as one failure"
        lappend broken $name
        incr failed
    }
}

if {[llength $broken]} {
    puts "run.tcl: files with errors: [join $broken {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0 ? 1 : 0}]
