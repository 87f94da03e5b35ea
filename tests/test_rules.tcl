# ----------------------------------------------------------------------
# test_rules.tcl: the LU.b and wide-metal scripts against the kit
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases rules]

# Scratch files outside the checkout
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    giantswing_test_rules_[pid]]
file mkdir [file join $scratch tmp]
configure -tmpdir [file join $scratch tmp] {*}$argv

source [file join $root lib kit kit.tcl]
kit::load ihp-sg13g2
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set magic [list magic -dnull -noconsole -rcfile $kit::magicrc]
set deck [file join $::env(PDK_ROOT) $kit::name libs.tech klayout tech drc $kit::name.drc]
set lu_b [file join $root rules lu_b.py]
set wide_metal [file join $root rules wide_metal.py]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ======================================================================
# Running the scripts
# ======================================================================

# Exit status and the one line printed.  More or fewer lines, or a line
# for another cell, is an error.  KLayout's reader warns on stderr, which
# is kept apart.
proc rule_run {script gds cell} {
    global python scratch
    set prefix [file rootname [file tail $script]]
    set status [catch {exec $python $script $gds $cell 2> [file join $scratch stderr.txt]} \
        output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "$prefix did not run: $output"
        }
        set code [lindex $errorcode 2]

        # exec adds this line of its own after a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [split [string trim $output] \n]
    if {[llength $lines] != 1} {
        error "$prefix printed [llength $lines] lines: $output"
    }
    set line [lindex $lines 0]
    if {![string match "$prefix: $cell *" $line]} {
        error "$prefix printed a line for another cell: $line"
    }
    return [list $code $line]
}

# Exit status, verdict and the rules named, as {1 FAIL M1.e}
proc wide_verdict {gds cell} {
    lassign [rule_run $::wide_metal $gds $cell] code line
    set verdict [lindex $line 2]
    set rules [lsort -unique [regexp -all -inline {\m(?:M[1-5]\.[ef]|TM2\.bR)\M} $line]]
    return [list $code $verdict {*}$rules]
}

# Exit status, verdict and the worst distance in um
proc lu_verdict {gds cell} {
    lassign [rule_run $::lu_b $gds $cell] code line
    if {![regexp {worst ([0-9.]+) um} $line -> worst]} { set worst none }
    return [list $code [lindex $line 2] $worst]
}

# True when a measured distance lies within 3 nm of the drawn one
proc near {measured drawn} {
    expr {[string is double -strict $measured] && abs($measured - $drawn) <= 0.003}
}

# ======================================================================
# Generated cases
# ======================================================================

# Rectangles in um as: cell layer datatype x1 y1 x2 y2
set metal_layers {M1 8 M2 10 M3 30 M4 50 M5 67 TM2 134}
set rects {}
proc rect {cell layer x1 y1 x2 y2} {
    global rects metal_layers
    set numbers {activ {1 0} psd {14 0} nwell {31 0}}
    if {[dict exists $metal_layers $layer]} {
        set pair [list [dict get $metal_layers $layer] 0]
    } else {
        set pair [dict get $numbers $layer]
    }
    lappend rects "$cell $pair $x1 $y1 $x2 $y2"
}

# A wide line of 0.5 x 2 um and a line of 0.2 um beside it
proc pair {cell layer gap} {
    rect $cell $layer 0 0 0.5 2
    rect $cell $layer [expr {0.5 + $gap}] 0 [expr {0.7 + $gap}] 2
}

# Space, width and run of M1.e
foreach gap {0.219 0.220 0.221} {
    pair m1_space_$gap M1 $gap
}
foreach width {0.300 0.301} {
    rect m1_width_$width M1 0 0 $width 2
    rect m1_width_$width M1 [expr {$width + 0.2}] 0 [expr {$width + 0.4}] 2
}
foreach top {2.000 2.001} {
    rect m1_run_$top M1 0 0 0.5 3
    rect m1_run_$top M1 0.7 1 0.9 $top
}

# Unequal widths in both orders, and two wide lines
foreach gap {0.200 0.221} {
    rect m1_wide_left_$gap M1 0 0 0.5 2
    rect m1_wide_left_$gap M1 [expr {0.5 + $gap}] 0 [expr {0.7 + $gap}] 2
    rect m1_wide_right_$gap M1 [expr {0.2 + $gap}] 0 [expr {0.7 + $gap}] 2
    rect m1_wide_right_$gap M1 0 0 0.2 2
}
rect m1_both_wide M1 0 0 0.5 2
rect m1_both_wide M1 0.7 0 1.2 2

# A narrow stub that joins a wide line is the line's own metal
rect m1_stub M1 0 0 0.5 3
rect m1_stub M1 0.5 1 0.7 2

# Space of Mn.e on every layer, width and run on one each
foreach layer {M2 M3 M4 M5} {
    foreach gap {0.239 0.241} {
        pair [string tolower $layer]_space_$gap $layer $gap
    }
}
foreach width {0.390 0.391} {
    rect m2_width_$width M2 0 0 $width 2
    rect m2_width_$width M2 [expr {$width + 0.22}] 0 [expr {$width + 0.42}] 2
}
foreach top {2.000 2.001} {
    rect m4_run_$top M4 0 0 0.5 3
    rect m4_run_$top M4 0.72 1 0.92 $top
}
foreach width {0.5 0.2} other {0.2 0.5} order {left right} {
    rect m3_wide_$order M3 0 0 $width 2
    rect m3_wide_$order M3 [expr {$width + 0.23}] 0 [expr {$width + 0.23 + $other}] 2
}

# Space, width and run of Mx.f, beside a line 10.5 um wide and 12 um long
foreach gap {0.599 0.601} {
    rect m3_f_space_$gap M3 0 0 10.5 12
    rect m3_f_space_$gap M3 [expr {10.5 + $gap}] 0 [expr {11 + $gap}] 12
}
rect m1_f_space_0.599 M1 0 0 10.5 12
rect m1_f_space_0.599 M1 11.099 0 11.599 12
foreach width {10.000 10.001} {
    rect m5_f_width_$width M5 0 0 $width 12
    rect m5_f_width_$width M5 [expr {$width + 0.5}] 0 [expr {$width + 1}] 12
}
foreach top {11.000 11.001} {
    rect m2_f_run_$top M2 0 0 10.5 12
    rect m2_f_run_$top M2 11 1 11.5 $top
}
rect m2_e_and_f M2 0 0 10.5 12
rect m2_e_and_f M2 10.7 0 11.2 12

# Space, width and run of TM2.bR, beside a line 6 um wide and 60 um long
foreach gap {4.999 5.001} {
    rect tm2_space_$gap TM2 0 0 6 60
    rect tm2_space_$gap TM2 [expr {6 + $gap}] 0 [expr {8 + $gap}] 60
}
foreach width {5.000 5.001} {
    rect tm2_width_$width TM2 0 0 $width 60
    rect tm2_width_$width TM2 [expr {$width + 4}] 0 [expr {$width + 6}] 60
}
foreach top {55.000 55.001} {
    rect tm2_run_$top TM2 0 0 6 60
    rect tm2_run_$top TM2 10 5 12 $top
}
foreach width {6 2} other {2 6} order {left right} {
    rect tm2_wide_$order TM2 0 0 $width 60
    rect tm2_wide_$order TM2 [expr {$width + 4}] 0 [expr {$width + 4 + $other}] 60
}

# LU.b: N+ active of 1 x 1 um at the origin and a tie at a distance
proc nplus {cell x1 y1 x2 y2} {
    rect $cell activ $x1 $y1 $x2 $y2
}
proc tie {cell x1 y1 x2 y2} {
    rect $cell activ $x1 $y1 $x2 $y2
    rect $cell psd $x1 $y1 $x2 $y2
}
foreach distance {19.999 20.001} {
    nplus lu_axis_$distance 0 0 1 1
    tie lu_axis_$distance $distance 0 [expr {$distance + 0.3}] 1
}

# Corner to corner at 45 degrees, 19.990 and 20.011 um
foreach corner {14.135 14.150} {
    nplus lu_diagonal_$corner 0 0 1 1
    tie lu_diagonal_$corner $corner $corner [expr {$corner + 0.3}] [expr {$corner + 0.3}]
}

# Two N+ areas 5 and 25 um from one tie, far one right then left, and
# two ties 6 and 30 um from one N+ area in both orders
nplus lu_far_right 5.3 0 6.3 1
nplus lu_far_right 25.3 0 26.3 1
tie lu_far_right 0 0 0.3 1
nplus lu_far_left -26.3 0 -25.3 1
nplus lu_far_left -6.3 0 -5.3 1
tie lu_far_left -0.3 0 0 1
nplus lu_near_right 0 0 1 1
tie lu_near_right 6 0 6.3 1
tie lu_near_right -30.3 0 -30 1
tie lu_near_left 30 0 30.3 1
tie lu_near_left -6.3 0 -6 1
nplus lu_near_left -1 0 0 1

# A long N+ area whose near end touches the tie
nplus lu_long 0 0 30 1
tie lu_long -0.3 0 0 1

# Wells, and layers left out
nplus lu_tie_in_nwell 0 0 1 1
tie lu_tie_in_nwell 5 0 5.3 1
rect lu_tie_in_nwell nwell 4 -1 6.3 2
nplus lu_nplus_in_nwell 0 0 1 1
rect lu_nplus_in_nwell nwell -1 -1 2 2
tie lu_nplus_in_nwell 40 0 40.3 1
nplus lu_no_psd 0 0 1 1
rect lu_no_psd M1 0 0 1 1
rect lu_no_active M1 0 0 1 1
tie lu_tie_only 0 0 0.3 1

set generated [file join $scratch generated]
file mkdir $generated
set channel [open [file join $scratch rects.txt] w]
puts $channel [join $rects \n]
close $channel
set make_rects [exec $python [file join $cases make_rects.py] \
    [file join $scratch rects.txt] $generated all_cases 2>@1]

proc case_gds {cell} {
    return [file join $::generated $cell.gds]
}

# ======================================================================
# Planted cases, through Magic
# ======================================================================

# Magic exits 0 after a script error, so each GDS is looked for
set planted {lu_b_far LU.b wide_m1_close M1.e}
set magic_out [file join $scratch magic]
file mkdir $magic_out
set channel [open [file join $scratch write_gds.tcl] w]
puts $channel "addpath $cases"
foreach cell [dict keys $planted] {
    puts $channel "load $cell"
    puts $channel "gds write [file join $magic_out $cell.gds]"
}
puts $channel "quit -noprompt"
close $channel
catch {exec {*}$magic [file join $scratch write_gds.tcl] < /dev/null} magic_log

# The deck runs in one thread on each planted case and on every
# generated case at once, three runs side by side
set deck_status {}
set running {}
set deck_jobs [list all_cases [file join $generated all_cases.gds]]
foreach cell [dict keys $planted] {
    lappend deck_jobs $cell [file join $magic_out $cell.gds]
}
foreach {cell gds} $deck_jobs {
    if {![file exists $gds]} {
        dict set deck_status $cell "no GDS of $cell was written"
        continue
    }
    set command [list klayout -b -r $deck -rd input=$gds -rd topcell=$cell \
        -rd report=[file join $magic_out $cell.lyrdb] \
        -rd log=[file join $magic_out $cell.drc.log] \
        -rd run_mode=deep -rd threads=1 \
        >& [file join $magic_out $cell.klayout.log]]
    if {[catch {open |$command w} channel]} {
        dict set deck_status $cell "KLayout did not start: $channel"
        continue
    }
    dict set deck_status $cell {}
    lappend running [list $cell $channel]
}
foreach job $running {
    lassign $job cell channel
    if {[catch {close $channel} message]} {
        dict set deck_status $cell "KLayout failed: $message"
    }
}

# Rules of the items in the deck's report on a top cell, as a dict from
# the cell that holds each item to its rules.  The deck runs deep, so an
# item stands in the case cell where it was found.
proc deck_items {top} {
    set status [dict get $::deck_status $top]
    if {$status ne {}} { error $status }
    set text [read_text [file join $::magic_out $top.lyrdb]]
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "not a whole KLayout report database"
    }
    set found {}
    foreach {all body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule] ||
                ![regexp {<cell>([^<]+)</cell>} $body -> cell]} {
            error "report item without a category or a cell"
        }
        dict lappend found $cell $rule
    }
    return $found
}

proc deck_rules {top cell} {
    set found [deck_items $top]
    if {![dict exists $found $cell]} { return {} }
    return [lsort -unique [dict get $found $cell]]
}

dict for {cell rule} $planted {
    test deck-$cell "the kit's deck reports $rule on $cell" -body {
        expr {$rule in [deck_rules $cell $cell]}
    } -result 1
}

test planted-lu_b "lu_b.py fails the N+ active 25 um from its tie" -body {
    rule_run $lu_b [file join $magic_out lu_b_far.gds] lu_b_far
} -result {1 {lu_b: lu_b_far FAIL 1 place past 20 um (worst 25.010 um): 0.840,0.500}}

test planted-wide "wide_metal.py fails 0.2 um beside a line of 0.5 um" -body {
    rule_run $wide_metal [file join $magic_out wide_m1_close.gds] wide_m1_close
} -result {1 {wide_metal: wide_m1_close FAIL 1 place inside the wide-line space: M1.e 0.600,1.000 space 0.200 run 2.000}}

test planted-other "each planted case passes the other script" -body {
    list [lu_verdict [file join $magic_out wide_m1_close.gds] wide_m1_close] \
        [lindex [rule_run $wide_metal [file join $magic_out lu_b_far.gds] lu_b_far] 0]
} -result {{0 PASS none} 1}

# ======================================================================
# Wide-metal limits
# ======================================================================

test generated "the generator wrote every case" -body {
    set make_rects
} -match glob -result {make_rects: * cells written}

set wide_cases {
    m1_space_0.219       {1 FAIL M1.e}
    m1_space_0.220       {0 PASS}
    m1_space_0.221       {0 PASS}
    m1_width_0.300       {0 PASS}
    m1_width_0.301       {1 FAIL M1.e}
    m1_run_2.000         {0 PASS}
    m1_run_2.001         {1 FAIL M1.e}
    m1_wide_left_0.200   {1 FAIL M1.e}
    m1_wide_right_0.200  {1 FAIL M1.e}
    m1_wide_left_0.221   {0 PASS}
    m1_wide_right_0.221  {0 PASS}
    m1_stub              {0 PASS}
    m2_space_0.239       {1 FAIL M2.e}
    m2_space_0.241       {0 PASS}
    m3_space_0.239       {1 FAIL M3.e}
    m3_space_0.241       {0 PASS}
    m4_space_0.239       {1 FAIL M4.e}
    m4_space_0.241       {0 PASS}
    m5_space_0.239       {1 FAIL M5.e}
    m5_space_0.241       {0 PASS}
    m2_width_0.390       {0 PASS}
    m2_width_0.391       {1 FAIL M2.e}
    m4_run_2.000         {0 PASS}
    m4_run_2.001         {1 FAIL M4.e}
    m3_wide_left         {1 FAIL M3.e}
    m3_wide_right        {1 FAIL M3.e}
    m3_f_space_0.599     {1 FAIL M3.f}
    m3_f_space_0.601     {0 PASS}
    m1_f_space_0.599     {1 FAIL M1.f}
    m5_f_width_10.000    {0 PASS}
    m5_f_width_10.001    {1 FAIL M5.f}
    m2_f_run_11.000      {0 PASS}
    m2_f_run_11.001      {1 FAIL M2.f}
    m2_e_and_f           {1 FAIL M2.e M2.f}
    m1_both_wide         {1 FAIL M1.e}
    tm2_space_4.999      {1 FAIL TM2.bR}
    tm2_space_5.001      {0 PASS}
    tm2_width_5.000      {0 PASS}
    tm2_width_5.001      {1 FAIL TM2.bR}
    tm2_run_55.000       {0 PASS}
    tm2_run_55.001       {1 FAIL TM2.bR}
    tm2_wide_left        {1 FAIL TM2.bR}
    tm2_wide_right       {1 FAIL TM2.bR}
}
dict for {cell expected} $wide_cases {
    test wide-$cell "wide_metal.py on $cell gives $expected" -body {
        wide_verdict [case_gds $cell] $cell
    } -result $expected
}

# The kit's deck on the same cases, for the rules named here
dict for {cell expected} $wide_cases {
    test deck-wide-$cell "the kit's deck on $cell names [lrange $expected 2 end]" -body {
        set rules {}
        foreach rule [deck_rules all_cases $cell] {
            if {[regexp {^(M[1-5]\.[ef]|TM2\.bR)$} $rule]} { lappend rules $rule }
        }
        set rules
    } -result [lrange $expected 2 end]
}

test wide-both-wide "two wide lines facing each other are one place" -body {
    lindex [rule_run $wide_metal [case_gds m1_both_wide] m1_both_wide] 1
} -result {wide_metal: m1_both_wide FAIL 1 place inside the wide-line space: M1.e 0.600,1.000 space 0.200 run 2.000}

test wide-no-metal "a layout without metal fails" -body {
    rule_run $wide_metal [case_gds lu_tie_only] lu_tie_only
} -match glob -result {1 {wide_metal: lu_tie_only FAIL no shape on any metal layer *}}

# ======================================================================
# LU.b limits
# ======================================================================

test lu-axis-inside "N+ active 19.999 um from its tie passes" -body {
    lu_verdict [case_gds lu_axis_19.999] lu_axis_19.999
} -result {0 PASS 19.999}

test lu-axis-outside "N+ active 20.001 um from its tie fails" -body {
    lu_verdict [case_gds lu_axis_20.001] lu_axis_20.001
} -result {1 FAIL 20.001}

test lu-diagonal-inside "19.990 um corner to corner passes" -body {
    lassign [lu_verdict [case_gds lu_diagonal_14.135] lu_diagonal_14.135] code verdict worst
    list $code $verdict [near $worst [expr {14.135 * sqrt(2)}]]
} -result {0 PASS 1}

test lu-diagonal-outside "20.011 um corner to corner fails" -body {
    lassign [lu_verdict [case_gds lu_diagonal_14.150] lu_diagonal_14.150] code verdict worst
    list $code $verdict [near $worst [expr {14.150 * sqrt(2)}]]
} -result {1 FAIL 1}

foreach side {right left} {
    test lu-far-$side "the farther of two N+ areas sets the verdict, far one $side" -body {
        lu_verdict [case_gds lu_far_$side] lu_far_$side
    } -result {1 FAIL 26.000}
    test lu-near-$side "the nearer of two ties counts, near one $side" -body {
        lu_verdict [case_gds lu_near_$side] lu_near_$side
    } -result {0 PASS 6.000}
}

test lu-long "a long N+ area is measured to its far end" -body {
    lindex [rule_run $lu_b [case_gds lu_long] lu_long] 1
} -result {lu_b: lu_long FAIL 1 place past 20 um (worst 30.000 um): 25.000,0.500}

test lu-tie-in-nwell "a tie inside N-well is no tie" -body {
    rule_run $lu_b [case_gds lu_tie_in_nwell] lu_tie_in_nwell
} -result {1 {lu_b: lu_tie_in_nwell FAIL no substrate tie (pSD active outside N-well) for the N+ active at 0.500,0.500}}

test lu-nplus-in-nwell "N+ active inside N-well is not measured" -body {
    rule_run $lu_b [case_gds lu_nplus_in_nwell] lu_nplus_in_nwell
} -result {0 {lu_b: lu_nplus_in_nwell PASS nothing to measure, no N+ active outside N-well}}

test lu-no-psd "N+ active without any pSD fails" -body {
    lu_verdict [case_gds lu_no_psd] lu_no_psd
} -result {1 FAIL none}

test lu-no-active "a layout without N+ active passes with a note" -body {
    rule_run $lu_b [case_gds lu_no_active] lu_no_active
} -result {0 {lu_b: lu_no_active PASS nothing to measure, no N+ active outside N-well}}

# ======================================================================
# Inputs that cannot be checked
# ======================================================================

set garbled [file join $scratch garbled.gds]
set channel [open $garbled w]
puts $channel "HEADER 600\nBGNLIB\n"
close $channel

# A GDS header followed by bytes that are no record
set noise [file join $scratch noise.gds]
set channel [open $noise wb]
puts -nonewline $channel [binary format H* 000600020258]
puts -nonewline $channel [string repeat [binary format H* ff13a7] 40]
close $channel

# The first half of a generated case
set cut [file join $scratch cut.gds]
set channel [open [case_gds m1_both_wide] rb]
set bytes [read $channel [expr {[file size [case_gds m1_both_wide]] / 2}]]
close $channel
set channel [open $cut wb]
puts -nonewline $channel $bytes
close $channel

foreach script [list $lu_b $wide_metal] failing {lu_axis_20.001 m1_space_0.219} {
    set name [file rootname [file tail $script]]

    test $name-missing "$name fails a missing file" -body {
        rule_run $script [file join $scratch none.gds] m1_both_wide
    } -match glob -result "1 {$name: m1_both_wide FAIL no file at */none.gds}"

    test $name-garbled "$name fails a text file" -body {
        rule_run $script $garbled m1_both_wide
    } -match glob -result "1 {$name: m1_both_wide FAIL */garbled.gds is not a GDS file (no HEADER record)}"

    test $name-noise "$name fails a header followed by noise" -body {
        rule_run $script $noise m1_both_wide
    } -match glob -result "1 {$name: m1_both_wide FAIL */noise.gds is unreadable: *}"

    test $name-cut "$name fails a GDS cut short" -body {
        rule_run $script $cut m1_both_wide
    } -match glob -result "1 {$name: m1_both_wide FAIL */cut.gds is unreadable: *}"

    test $name-no-cell "$name fails a GDS without the cell" -body {
        rule_run $script [case_gds m1_both_wide] m1_both_wider
    } -match glob -result "1 {$name: m1_both_wider FAIL *m1_both_wide.gds holds no cell m1_both_wider (cells: m1_both_wide)}"

    test $name-usage "$name without arguments fails" -body {
        set status [catch {exec $::python $script} output]
        regsub {\n?child process exited abnormally$} $output {} output
        list $status $output
    } -match glob -result "1 {$name: - FAIL usage: *}"

    test $name-klayout "$name under klayout -b -r gives the same line" -body {
        set status [catch {exec klayout -b -r $script -rd gds=[case_gds $failing] \
            -rd cell=$failing} output]
        regsub {\n?child process exited abnormally$} $output {} output
        lassign [rule_run $script [case_gds $failing] $failing] code line
        list $status $code [expr {[string trim $output] eq $line}]
    } -result {1 1 1}
}

# ======================================================================
# The built tiles
# ======================================================================

foreach cell {cascode_mirror_2x2 cascode_mirror_4x4} {
    set gds [file join $root build tiles $cell.gds]
    test tile-lu_b-$cell "$cell passes LU.b" -body {
        lrange [lu_verdict $gds $cell] 0 1
    } -result {0 PASS}
    test tile-wide-$cell "$cell passes the wide-metal spacing" -body {
        wide_verdict $gds $cell
    } -result {0 PASS}
}

file delete -force $scratch
cleanupTests
