# ----------------------------------------------------------------------
# kit_lvs.tcl: the kit's KLayout LVS deck on built cells
# ----------------------------------------------------------------------

package require Tcl 8.6

namespace eval kit_lvs {
    # Options of run_lvs.py that hide a mismatch; the command never
    # carries one
    variable hiding {--ignore_top_ports_mismatch --purge --purge_nets
        --implicit_nets --net_only --layout_netlist --no_simplify
        --combine_devices --top_lvl_pins}
}

# ======================================================================
# Command
# ======================================================================

proc kit_lvs::command {python script gds netlist run_dir cell} {
    return [list $python $script --layout=$gds --netlist=$netlist \
        --run_dir=$run_dir --topcell=$cell --run_mode=flat]
}

# ======================================================================
# Verdict
# ======================================================================

# The summary table that run_lvs.py prints last, as a dict of its rows
proc kit_lvs::summary {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {\| (Status|Mode|Outcome|Top Cell) +\| (.*?) *\|\s*$} $line -> key value]} {
            dict set rows $key $value
        }
    }
    return $rows
}

# Empty when the run passed, else the reason.  output is what run_lvs.py
# printed and log the text of the deck's own log in the run folder.
proc kit_lvs::verdict {cell output log} {
    set rows [summary $output]
    foreach key {Status Mode Outcome {Top Cell}} {
        if {![dict exists $rows $key]} {
            return "the deck ended without its summary (no '$key' row)"
        }
    }
    if {[dict get $rows {Top Cell}] ne $cell} {
        return "the deck compared cell '[dict get $rows {Top Cell}]', not $cell"
    }
    if {[dict get $rows Mode] ne "COMPARE"} {
        return "the deck ran in mode [dict get $rows Mode], so nothing was compared"
    }
    set matched [regexp {INFO : Congratulations! Netlists match\.} $log]
    set differs [regexp {ERROR : Netlists don't match} $log]
    if {$differs} {
        return "netlists do not match ([dict get $rows Outcome])"
    }
    if {!$matched} {
        return "the deck's log holds no match verdict"
    }
    if {[dict get $rows Status] ne "PASS"} {
        return "status [dict get $rows Status] ([dict get $rows Outcome])"
    }
    return {}
}

# Devices of a SPICE netlist in the kit's form: its M, C, R, D and Q
# lines
proc kit_lvs::device_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^[MCRDQ]} $line]} { incr count }
    }
    return $count
}

proc kit_lvs::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ======================================================================
# One cell
# ======================================================================

# Runs the deck on dir/CELL.gds against dir/CELL.cdl in out/CELL, and
# returns {PASS detail} or {FAIL reason}
proc kit_lvs::run_cell {python script dir out cell} {
    set gds     [file join $dir $cell.gds]
    set netlist [file join $dir $cell.cdl]
    set run_dir [file join $out $cell]
    file delete -force $run_dir
    file mkdir $run_dir

    if {![file readable $script]} {
        return [list FAIL "no kit LVS script at $script"]
    }
    foreach {what path} [list GDS $gds netlist $netlist] {
        if {![file readable $path] || [file size $path] == 0} {
            return [list FAIL "no $what at $path"]
        }
    }

    set command [command $python $script $gds $netlist $run_dir $cell]
    set status [catch {exec {*}$command 2>@1} output]
    set channel [open [file join $run_dir run_lvs.out] w]
    puts $channel $output
    close $channel
    if {$status} {
        set last [lindex [split [string trim $output] \n] end]
        return [list FAIL "run_lvs.py failed: $last"]
    }

    set log_path [file join $run_dir $cell.log]
    if {![file readable $log_path]} {
        return [list FAIL "the deck wrote no log $log_path"]
    }
    set reason [verdict $cell $output [read_text $log_path]]
    if {$reason ne {}} {
        return [list FAIL $reason]
    }

    set extracted [file join $run_dir ${cell}_extracted.cir]
    if {![file readable $extracted]} {
        return [list FAIL "the deck wrote no extracted netlist $extracted"]
    }
    set found [device_count [read_text $extracted]]
    set drawn [device_count [read_text $netlist]]
    if {$drawn == 0 || $found == 0} {
        return [list FAIL "nothing was compared: $drawn devices in the netlist,\
            $found extracted"]
    }
    return [list PASS "netlists match in strict port mode, $drawn devices\
        in the netlist, $found after the deck merged parallel ones"]
}

# ======================================================================
# Command line
# ======================================================================

# tclsh checks/kit_lvs.tcl OUT DIR CELL...
proc kit_lvs::main {argv} {
    if {[llength $argv] < 3} {
        puts "usage: tclsh checks/kit_lvs.tcl OUT DIR CELL..."
        return 1
    }
    set cells [lassign $argv out dir]
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        if {![info exists ::env(KIT)] || $::env(KIT) eq ""} {
            error "KIT is not set; make sets it to the kit of the build"
        }
        source [file join $root lib kit kit.tcl]
        kit::load $::env(KIT)
        set script [kit::get lvs script]
    } message]} {
        puts "kit_lvs: FAIL: $message"
        return 1
    }
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }

    set failed 0
    foreach cell $cells {
        lassign [run_cell $python $script $dir $out $cell] result detail
        puts [format "kit_lvs: %-24s %s: %s" $cell $result $detail]
        if {$result ne "PASS"} { set failed 1 }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [kit_lvs::main $::argv]
}
