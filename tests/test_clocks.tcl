# ----------------------------------------------------------------------
# test_clocks.tcl: clock gates, phase measurement and clocks bench
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] setup.tcl]

source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2
source [file join $root lib headroom spice.tcl]
source [file join $root lib dsm2 clocks_design.tcl]
source [file join $root benches clocks_measure.tcl]

set netlist [file join $root build schematic clocks.spice]
set magic [list magic -dnull -noconsole -rcfile $kit::magicrc]

# ======================================================================
# Synthetic phases
# ======================================================================

# A waveform file of the four phases, each given as a list of {rise
# fall} pairs in ns ({} for an edge before the start of the run).  Every
# edge takes ramp ns from rail to rail and crosses half the supply at
# the given time, so it passes 10 % and 90 % 0.08 ns either side of it
# and every figure reads 0.16 ns less than the mid-rail times give.
# The file holds only the corners, so linear interpolation is exact.
set ramp 0.2

proc phase_file {name phases {supply 1.2}} {
    global scratch ramp
    set corners [list 0.0]
    foreach pulses $phases {
        foreach pulse $pulses {
            foreach edge $pulse {
                if {$edge ne {}} {
                    lappend corners [expr {$edge - $ramp / 2.0}] [expr {$edge + $ramp / 2.0}]
                }
            }
        }
    }
    set corners [lsort -real -unique $corners]
    lappend corners [expr {[lindex $corners end] + 10.0}]
    set lines [list "time v(phi1) v(phi2) v(phi1d) v(phi2d) v(vdd)"]
    foreach time $corners {
        set row [list [format %.6e [expr {$time * 1e-9}]]]
        foreach pulses $phases {
            lappend row [format %.6f [expr {$supply * [level $pulses $time]}]]
        }
        lappend row $supply
        lappend lines [join $row " "]
    }
    return [write_file [file join $scratch $name.dat] [join $lines \n]\n]
}

# Level of a pulse train between 0 and 1 at one time
proc level {pulses time} {
    global ramp
    set half [expr {$ramp / 2.0}]
    foreach pulse $pulses {
        lassign $pulse rise fall
        set up [expr {$rise eq {} ? 1.0 : min(1.0, max(0.0, ($time - $rise + $half) / $ramp))}]
        set down [expr {$fall eq {} ? 1.0 : min(1.0, max(0.0, ($fall + $half - $time) / $ramp))}]
        if {$up > 0.0 && $down > 0.0} {
            return [expr {min($up, $down)}]
        }
    }
    return 0.0
}

# Periods of 400 ns, with PHI1 falling at 195 ns and PHI2 at 395 ns of
# each.  gap12 and gap21 list the gaps before the next PHI2 and PHI1
# rise in each period, delay1 and delay2 set the falls of the delayed
# phases and lag their rises.  The window of phase 1 is then
# 200 - gap21 - lag ns and that of phase 2 200 - gap12 - lag ns at
# mid-rail.
proc periods {gap12 gap21 {delay1 0.8} {delay2 0.8} {lag 0.5}} {
    set phi1 {}
    set phi2 {}
    set phi1d {}
    set phi2d {}
    set rise1 {}
    foreach a $gap12 b $gap21 {
        set base [expr {400.0 * [llength $phi1]}]
        set fall1 [expr {$base + 195.0}]
        set fall2 [expr {$base + 395.0}]
        lappend phi1 [list $rise1 $fall1]
        lappend phi1d [list [expr {$rise1 eq {} ? {} : $rise1 + $lag}] [expr {$fall1 + $delay1}]]
        lappend phi2 [list [expr {$fall1 + $a}] $fall2]
        lappend phi2d [list [expr {$fall1 + $a + $lag}] [expr {$fall2 + $delay2}]]
        set rise1 [expr {$fall2 + $b}]
    }
    lappend phi1 [list $rise1 {}]
    lappend phi1d [list [expr {$rise1 + $lag}] {}]
    return [list $phi1 $phi2 $phi1d $phi2d]
}

proc window_of {name phases} {
    format %.3f [dict get [clocks_measure::figures [phase_file $name $phases]] window_ns]
}

proc figures_of {name phases} {
    set figures [clocks_measure::figures [phase_file $name $phases]]
    return [list [format %.3f [dict get $figures non_overlap_ns]] \
        [format %.3f [dict get $figures delay_ns]]]
}

# ======================================================================
# Non-overlap and delay
# ======================================================================

test gap-smaller-after-phi2 "the gap after PHI2 falls is the smaller one" -body {
    figures_of gap21 [periods {3 3 3 3} {2 2 2 2}]
} -result {1.840 0.640}

test gap-smaller-after-phi1 "the gap after PHI1 falls is the smaller one" -body {
    figures_of gap12 [periods {2 2 2 2} {3 3 3 3}]
} -result {1.840 0.640}

test gap-one-period "one short gap in the third period is found" -body {
    figures_of third [periods {3 3 1.5 3} {2.5 2.5 2.5 2.5}]
} -result {1.340 0.640}

test gap-overlap "PHI2 rising before PHI1 falls gives a negative gap" -body {
    figures_of overlap [periods {3 -0.4 3 3} {3 3 3 3}]
} -result {-0.560 0.640}

test gap-overlap-first "an overlap at the first edge, PHI2 high at the start" -body {
    lassign [periods {-0.4 3 3 3} {3 3 3 3}] phi1 phi2 phi1d phi2d
    figures_of overlap_first [list $phi2 $phi1 $phi2d $phi1d]
} -result {-0.560 0.640}

test delay-smaller-phi2d "the smaller delay of PHI2D is found" -body {
    figures_of delay2 [periods {3 3 3 3} {3 3 3 3} 0.9 0.6]
} -result {2.840 0.440}

test delay-smaller-phi1d "the smaller delay of PHI1D is found" -body {
    figures_of delay1 [periods {3 3 3 3} {3 3 3 3} 0.6 0.9]
} -result {2.840 0.440}

test delay-early "a delayed phase that falls first gives a negative delay" -body {
    figures_of early [periods {3 3 3 3} {3 3 3 3} -0.3 0.8]
} -result {2.840 -0.460}

test delay-other-supply "the levels follow the supply of the run" -body {
    set figures [clocks_measure::figures [phase_file supply [periods {2 2 2 2} {3 3 3 3}] 1.08]]
    format %.3f [dict get $figures non_overlap_ns]
} -result 1.840

test window-phase1 "the shorter window of phase 1 is found" -body {
    window_of window1 [periods {3 3 3 3} {3 10 3 3}]
} -result 189.340

test window-phase2 "the shorter window of phase 2 is found" -body {
    window_of window2 [periods {3 3 10 3} {3 3 3 3}]
} -result 189.340

test window-lag "a later rise of the delayed phases shortens the window" -body {
    window_of lag [periods {3 3 3 3} {3 3 3 3} 0.8 0.8 2.0]
} -result 194.840

test window-no-delayed-pulse "a delayed phase without a whole pulse fails" -body {
    lassign [periods {3 3 3 3} {3 3 3 3}] phi1 phi2 phi1d phi2d
    errmsg {window_of lone [list $phi1 $phi2 $phi1d {{{} 195.8}}]}
} -result {clocks_measure: the delayed phase has no whole pulse}

# ======================================================================
# Needed values
# ======================================================================

test verdict-inside "figures inside the needed values pass" -body {
    clocks_measure::verdict {non_overlap_ns 3.0 delay_ns 2.0 window_ns 190.0}
} -result {}

test verdict-gap-low "a gap just under zero fails" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file low [periods {3 3 0.15 3} {3 3 3 3}]]]
} -result {{non_overlap_ns -0.010 ns below 0.000 ns}}

test verdict-gap-at "a gap just over zero passes" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file at [periods {3 3 0.17 3} {3 3 3 3}]]]
} -result {}

test verdict-gap-high "a gap just over 25.3 ns fails" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file high [periods {25.47 25.47 25.47 25.47} {25.5 25.5 25.5 25.5}]]]
} -result {{non_overlap_ns 25.310 ns above 25.300 ns}}

test verdict-delay-low "a delay just under zero fails" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file short [periods {3 3 3 3} {3 3 3 3} 0.8 0.15]]]
} -result {{delay_ns -0.010 ns below 0.000 ns}}

test verdict-delay-at "a delay just over zero passes" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file long [periods {3 3 3 3} {3 3 3 3} 0.17 0.8]]]
} -result {}

test verdict-window-low "a window just under 170 ns fails" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file narrow [periods {3 3 3 3} {3 3 3 3} 0.8 0.8 26.85]]]
} -result {{window_ns 169.990 ns below 170.000 ns}}

test verdict-window-at "a window just over 170 ns passes" -body {
    clocks_measure::verdict [clocks_measure::figures \
        [phase_file wide [periods {3 3 3 3} {3 3 3 3} 0.8 0.8 26.83]]]
} -result {}

test verdict-missing "a figure that is missing fails" -body {
    clocks_measure::verdict {non_overlap_ns 3.0}
} -result {{delay_ns is missing} {window_ns is missing}}

# ======================================================================
# Unreadable runs
# ======================================================================

test read-no-file "a run without a waveform file fails" -body {
    errmsg {clocks_measure::figures [file join $scratch none.dat]}
} -match glob -result {clocks_measure: no waveform file *none.dat}

test read-empty "an empty waveform file fails" -body {
    errmsg {clocks_measure::figures [write_file [file join $scratch empty.dat] ""]}
} -match glob -result {clocks_measure: *empty.dat is empty}

test read-missing-column "a file without PHI2D fails" -body {
    set text [read_file [phase_file full [periods {3 3 3 3} {3 3 3 3}]]]
    set lines {}
    foreach line [split [string trim $text] \n] {
        lappend lines [join [lreplace [split $line " "] 4 4] " "]
    }
    errmsg {clocks_measure::figures [write_file [file join $scratch cut.dat] [join $lines \n]]}
} -match glob -result {clocks_measure: *cut.dat has the columns 'time v(phi1) v(phi2) v(phi1d) v(vdd)'*}

test read-garbled "a value that is not a number fails" -body {
    set text [read_file [phase_file good [periods {3 3 3 3} {3 3 3 3}]]]
    set lines [split [string trim $text] \n]
    lset lines 5 [join [lreplace [lindex $lines 5] end end 1.2x] " "]
    errmsg {clocks_measure::figures [write_file [file join $scratch garbled.dat] [join $lines \n]]}
} -match glob -result {clocks_measure: *garbled.dat:6 has '*x' under v(vdd)}

test read-short-row "a row cut short fails" -body {
    set text [read_file [phase_file whole [periods {3 3 3 3} {3 3 3 3}]]]
    set lines [split [string trim $text] \n]
    lset lines 3 [lrange [lindex $lines 3] 0 2]
    errmsg {clocks_measure::figures [write_file [file join $scratch short.dat] [join $lines \n]]}
} -match glob -result {clocks_measure: *short.dat:4 has 3 fields in place of 6}

test read-flat-phase "a phase that never switches fails" -body {
    lassign [periods {3 3 3 3} {3 3 3 3}] phi1 phi2 phi1d phi2d
    errmsg {figures_of flat [list $phi1 {} $phi1d $phi2d]}
} -result {clocks_measure: PHI2 never crosses 10 % of 1.2 V}

test read-missing-pulse "a missing PHI2 pulse between two of PHI1 fails" -body {
    lassign [periods {3 3 3 3} {3 3 3 3}] phi1 phi2 phi1d phi2d
    errmsg {figures_of gap [list $phi1 [lreplace $phi2 1 1] $phi1d $phi2d]}
} -result {clocks_measure: phase 1 is high twice with no pulse of the other between}

test read-one-period "a single period is too short to judge" -body {
    errmsg {figures_of single [periods {3} {3}]}
} -result {clocks_measure: fewer than two gaps after phase 1 falls}

test read-no-supply "a run whose supply column is near zero fails" -body {
    errmsg {clocks_measure::figures [phase_file dead [periods {3 3 3 3} {3 3 3 3}] 0.0]}
} -result {clocks_measure: the supply column ends at 0.0 V}

test post-no-run "the post script fails when the run wrote no waveforms" -body {
    set dir [file join $scratch post_empty]
    file mkdir $dir
    set status [catch {exec env SIGNOFF_DIR=$dir tclsh [file join $root benches clocks_post.tcl] 2>@1} output]
    list $status [string match "*no waveform file*" $output]
} -result {1 1}

test post-prints "the post script prints the figures of a run" -body {
    set dir [file join $scratch post_good]
    file mkdir $dir
    file copy -force [phase_file post [periods {3 2.5 3 3} {3 3 3 3} 0.7 0.9]] [file join $dir clocks.dat]
    exec env SIGNOFF_DIR=$dir tclsh [file join $root benches clocks_post.tcl]
} -result "non_overlap_ns = 2.340\ndelay_ns = 0.540\nwindow_ns = 196.340"

# ======================================================================
# Leaf gates
# ======================================================================

# Magic's full DRC, the netlist and the GDS of every gate, then the
# kit's KLayout deck on each GDS
set gate_out [file join $root build clocks_gates]
set gate_cells [lsort [lmap path [glob -directory [file join $root cells leaf gates] *.mag] {
    file rootname [file tail $path]
}]]
set gate_report {}
set gate_extracted {}
foreach line [split [exec {*}$magic [file join $root tests clocks_gates.tcl] 2>@1] \n] {
    if {[regexp {^gate (\S+) (\S+) (\d+)$} $line -> cell rule count]} {
        dict lappend gate_report $cell $rule
    }
    if {[regexp {^gate (\S+) extracted$} $line -> cell]} {
        lappend gate_extracted $cell
    }
}

test gate-all-checked "Magic checked and extracted every gate" -body {
    list [lsort [dict keys $gate_report]] [lsort $gate_extracted]
} -result [list $gate_cells $gate_cells]

test gate-tech "every gate carries the kit's technology" -body {
    set wrong {}
    foreach cell $gate_cells {
        if {[catch {kit::check_tech [file join $root cells leaf gates $cell.mag]} message]} {
            lappend wrong $message
        }
    }
    set wrong
} -result {}

foreach cell $gate_cells {
    test gate-magic-$cell "$cell is clean in Magic's full DRC" -body {
        dict get $gate_report $cell
    } -result clean
}

# Rule names of a KLayout report database
proc drc_items {text} {
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "not a whole KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items\s*/>} $text]} {
        error "report database without items"
    }
    set rules {}
    foreach {all body} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule]} {
            error "report item without a category"
        }
        lappend rules $rule
    }
    return $rules
}

set deck [file join $::env(PDK_ROOT) $kit::name libs.tech klayout tech drc $kit::name.drc]
foreach cell $gate_cells {
    test gate-klayout-$cell "$cell is clean in the kit's KLayout deck" -body {
        set gds [file join $gate_out $cell.gds]
        if {![file exists $gds]} { error "no GDS of $cell" }
        set report [file join $gate_out $cell.lyrdb]
        exec klayout -b -r $deck -rd input=$gds -rd topcell=$cell -rd report=$report \
            -rd log=[file join $gate_out $cell.drc.log] -rd run_mode=deep -rd threads=1 \
            >& [file join $gate_out $cell.klayout.log]
        lsort -unique [drc_items [read_file $report]]
    } -result {}
}

test report-cut-off "a KLayout report cut off before its end fails" -body {
    errmsg {drc_items "<report-database>\n<items>\n"}
} -result {not a whole KLayout report database}

# Devices of a gate netlist as sorted {model w l} triples, in um
proc gate_devices {text} {
    regsub -all {\n\+\s*} $text { } text
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        if {![regexp {^X\S+ \S+ \S+ \S+ \S+ (sg13_lv_[np]mos)\M(.*)$} $line -> model params]} {
            error "unreadable device line '$line'"
        }
        if {![regexp {\mw=([0-9.]+)u} $params -> w] || ![regexp {\ml=([0-9.]+)u} $params -> l]} {
            error "no w or l in '$line'"
        }
        lappend devices [list $model [format %.2f $w] [format %.2f $l]]
    }
    return [lsort $devices]
}

# Roles of clocks_design.tcl that each gate draws
set gate_roles {
    gs_clock_inv    {BN BP}
    gs_clock_delay  {DN DP}
    gs_clock_nor2   {NN NN NP NP}
}
dict for {cell roles} $gate_roles {
    test gate-sizes-$cell "$cell draws the sizes of clocks_design.tcl" -body {
        set sizes [clocks_design::sizes]
        set want {}
        foreach role $roles {
            set entry [dict get $sizes $role]
            set fingers [dict get $entry ng]
            for {set finger 0} {$finger < $fingers} {incr finger} {
                lappend want [list [dict get $entry device] \
                    [format %.2f [expr {[dict get $entry w] / $fingers}]] \
                    [format %.2f [dict get $entry l]]]
            }
        }
        expr {[gate_devices [read_file [file join $gate_out $cell.spice]]] eq [lsort $want]}
    } -result 1
}

test gate-devices-garbled "a device line without its model fails" -body {
    errmsg {gate_devices "X0 a b c\n"}
} -result {unreadable device line 'X0 a b c'}

# ======================================================================
# Bench on the schematic netlist
# ======================================================================

# The clocks bench on a copy of the schematic netlist, patched or not,
# with more elements before its control block and more commands at its
# end, at tt unless a corner {name process vdd temp} is given
proc run_bench {name {patch {}} {elements {}} {commands {}} {corner {tt tt 1.2 27}}} {
    global root scratch netlist
    if {![file exists $netlist]} {
        error "no $netlist: run make first"
    }
    set dir [file join $scratch $name]
    file mkdir $dir
    file copy -force $netlist [file join $dir clocks.spice]
    if {$patch ne {}} {
        exec patch -p1 -s -d $dir -i [file join $root tests cases $patch]
    }
    set body [lrange [split [read_file [file join $root benches clocks.sp]] \n] 1 end]
    set start [lsearch -exact $body .control]
    set end [lsearch -exact $body .endc]
    if {$start < 0 || $end < 0} {
        error "benches/clocks.sp has no .control block"
    }
    set body [linsert $body $end {*}$commands]
    set body [linsert $body $start {*}$elements]
    lassign $corner corner_name process vdd temp
    write_file [file join $dir deck.sp] [join [list \
        "* test_clocks: clocks bench on $name at $corner_name" \
        ".lib $kit::mos_lib [kit::get process_section $process]" \
        ".temp $temp" \
        ".param vdd = $vdd" \
        ".include clocks.spice" \
        {*}$body ".end"] \n]
    spice::run $dir
    return $dir
}

proc show {name figures} {
    puts [format "%s: non_overlap_ns %.3f, delay_ns %.3f, window_ns %.3f" $name \
        [dict get $figures non_overlap_ns] [dict get $figures delay_ns] \
        [dict get $figures window_ns]]
}

test bench-schematic "the schematic meets the needed values at tt" -body {
    set figures [clocks_measure::figures [file join [run_bench schematic {} {} \
        [list "meas tran supply avg i(Vdd) from=390.625n to=2.34375u"]] clocks.dat]]
    show bench-schematic $figures
    clocks_measure::verdict $figures
} -result {}

# The 100 fF loads alone take 4 x 100 fF x 1.2 V x 2.56 MHz = 1.23 uA
test bench-current "the cell with its loads draws less than the 10 uA it shares with the comparator" -body {
    set log [read_file [file join $scratch schematic ngspice.log]]
    if {![regexp -line {^supply\s*=\s*([-+0-9.eE]+)} $log -> current]} {
        error "no supply current in the log of the schematic run"
    }
    set current [expr {-$current * 1e6}]
    puts [format "bench-current: %.3f uA at tt" $current]
    expr {$current > 1.23 && $current < 10.0}
} -result 1

test fault-no-interlock "without the NOR interlock the gap fails" -body {
    set figures [clocks_measure::figures [file join \
        [run_bench no_interlock clocks_no_interlock.patch] clocks.dat]]
    show fault-no-interlock $figures
    lmap line [clocks_measure::verdict $figures] { lindex $line 0 }
} -result non_overlap_ns

test fault-no-delay "without the delay inverters the delay fails" -body {
    set figures [clocks_measure::figures [file join \
        [run_bench no_delay clocks_no_delay.patch] clocks.dat]]
    show fault-no-delay $figures
    lmap line [clocks_measure::verdict $figures] { lindex $line 0 }
} -result delay_ns

test bench-slow-cold "the schematic meets the needed values at slow_cold" -body {
    set figures [clocks_measure::figures [file join \
        [run_bench slow_cold {} {} {} {slow_cold ss 1.08 -40}] clocks.dat]]
    show bench-slow-cold $figures
    clocks_measure::verdict $figures
} -result {}

test fault-long-delay "with 13 um delay inverters before the delayed phases the window fails" -body {
    set figures [clocks_measure::figures [file join \
        [run_bench long_delay clocks_long_delay.patch] clocks.dat]]
    show fault-long-delay $figures
    lmap line [clocks_measure::verdict $figures] { lindex $line 0 }
} -result window_ns

# ======================================================================
# Hand comparison of one stage
# ======================================================================

# The falling delay of a1 after a0 rises (delay inverter MN1C into the
# PHI1 buffer) against C V / I.  C is the buffer's gate oxide plus its
# overlap, with the drain-side overlap doubled by the swing of PHI1.
# toxo is 2.24 nm and the overlap length about 20 nm in the sg13_lv
# model cards.
# I is the mean drain current of MN1C at VGS = VDD over VDS from VDD to
# VDD / 2, from a DC sweep.
test hand-stage-delay "the delay inverter stage is within 2x of C V / I" -body {
    set dir [run_bench stage {} [list \
        "Vgs     g      0      {vdd}" \
        "Vds     d      0      {vdd}" \
        "Xn      d g 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1"] [list \
        "wrdata stage.dat v(xdut.a0) v(xdut.a1)" \
        "dc Vds 0.6 1.2 0.01" \
        "let current = mean(-i(Vds))" \
        "print current"]]

    if {![regexp -line {^current = ([-+0-9.eE]+)} [read_file [file join $dir ngspice.log]] -> current]} {
        error "no mean current in [file join $dir ngspice.log]"
    }
    set rows [lrange [split [string trim [read_file [file join $dir stage.dat]]] \n] 1 end]
    set times {}
    set input {}
    set output {}
    foreach row $rows {
        lassign $row time a0 a1
        lappend times $time
        lappend input $a0
        lappend output $a1
    }
    set rise [lindex [clocks_measure::edges $times $input 0.6] 1]
    set fall [lindex [clocks_measure::edges $times $output 0.6] 1]
    if {[lindex [clocks_measure::edges $times $output 0.6] 0] ne "fall"} {
        error "a1 does not fall first"
    }
    set measured [expr {$fall - $rise}]

    set cox [expr {3.9 * 8.854e-12 / 2.24e-9}]
    set sizes [clocks_design::sizes]
    set width [expr {([dict get $sizes BN w] + [dict get $sizes BP w]) * 1e-6}]
    set gate [expr {$cox * $width * [dict get $sizes BN l] * 1e-6}]
    set overlap [expr {3.0 * $cox * $width * 20e-9}]
    set estimate [expr {($gate + $overlap) * 0.6 / $current}]
    set ratio [expr {$measured / $estimate}]
    puts [format "hand-stage-delay: measured %.3f ns, C %.2f fF, I %.2f uA, C V / I %.3f ns, ratio %.2f" \
        [expr {$measured * 1e9}] [expr {($gate + $overlap) * 1e15}] [expr {$current * 1e6}] \
        [expr {$estimate * 1e9}] $ratio]
    expr {$ratio > 0.5 && $ratio < 2.0}
} -result 1

cleanupTests
file delete -force $scratch
