# ----------------------------------------------------------------------
# setup.tcl: scratch folder and shared helpers of the tests
# ----------------------------------------------------------------------

# Sourced by a test file after tcltest is loaded; sets root and scratch
# and points tcltest's temporary files into the scratch folder, outside
# the checkout
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_[file rootname [file tail $argv0]]_[pid]]
file mkdir [file join $scratch tmp]
::tcltest::configure -tmpdir [file join $scratch tmp] {*}$argv

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The error message of a script, or what it returned
proc errmsg {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error: $message"
}

# Unit count and centroid (column, row) of every name in a grid
proc grid_centroids {grid} {
    set sums {}
    set r 0
    foreach row $grid {
        set c 0
        foreach name $row {
            if {$name ne ""} {
                if {![dict exists $sums $name]} { dict set sums $name {0 0 0} }
                lassign [dict get $sums $name] count sc sr
                dict set sums $name [list [incr count] [expr {$sc + $c}] [expr {$sr + $r}]]
            }
            incr c
        }
        incr r
    }
    set result {}
    dict for {name sum} $sums {
        lassign $sum count sc sr
        dict set result $name [list $count [format %.4f [expr {double($sc) / $count}]] \
            [format %.4f [expr {double($sr) / $count}]]]
    }
    return $result
}

# Sample standard deviation of a list of figures
proc sample_sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# ======================================================================
# Simulation
# ======================================================================

# The kit, the corner table and the ngspice runner, with benches and
# lib/headroom on the package path
proc load_simulation {} {
    global root auto_path
    uplevel #0 [list source [file join $root lib kit kit.tcl]]
    kit::load ihp-sg13g2
    uplevel #0 [list source [file join $root lib headroom spice.tcl]]
    lappend auto_path [file join $root benches] [file join $root lib headroom]
    package require headroom 0.1
}

# Bound (min or max) of the [[spec]] row of a figure in a limits file;
# any other shape of the row fails
proc spec_limit {path figure bound} {
    set text [read_file $path]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line "^figure\\s*=\\s*\"$figure\"\\s*$" $block]} {
            if {![regexp -line "^$bound\\s*=\\s*(\\S+)\\s*$" $block -> value]
                    || ![string is double -strict $value]} {
                error "the $figure row of $path has no numeric $bound"
            }
            return $value
        }
    }
    error "no row for $figure in $path"
}

# Run folder dir of a bench at one corner: copies of the netlists, given
# as pairs of the name in dir and the source path, patched by a file of
# tests/cases or not, and deck.sp, in which the title line is followed
# by the kit's model and MIM corner lines, the corner's temperature and
# vdd, an include of each netlist and the lines of body
proc bench_deck {dir title corner netlists body {patch {}}} {
    global root
    foreach {name path} $netlists {
        if {![file exists $path]} {
            error "no $path: run make first"
        }
    }
    file mkdir $dir
    foreach {name path} $netlists {
        file copy -force $path [file join $dir $name]
    }
    if {$patch ne {}} {
        exec patch -p1 -s -d $dir -i [file join $root tests cases $patch]
    }

    set conditions [dict get [headroom::corners] $corner]
    set caps [expr {[dict exists $conditions cap] ? "cap_[dict get $conditions cap]" : "cap_typ"}]
    set lines [list $title \
        ".lib $kit::mos_lib [kit::get process_section [dict get $conditions process]]" \
        ".lib cornerCAP.lib $caps" \
        ".temp [dict get $conditions temp]" \
        ".param vdd = [dict get $conditions vdd]"]
    foreach {name path} $netlists {
        lappend lines ".include $name"
    }
    write_file [file join $dir deck.sp] [join [list {*}$lines {*}$body] \n]\n
    return $dir
}

# A bench file's lines after its title line
proc bench_lines {path} {
    return [lrange [split [read_file $path] \n] 1 end]
}
