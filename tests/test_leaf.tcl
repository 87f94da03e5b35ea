# ----------------------------------------------------------------------
# test_leaf.tcl: leaf cells against the rule decks and the unit table
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source lib/kit/kit.tcl
kit::load ihp-sg13g2
set magic    [list magic -dnull -noconsole -rcfile $kit::magicrc]
set leaf_out [file join $root build leaf]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ======================================================================
# Rules that a leaf alone may break
# ======================================================================

# A leaf alone can break only the rules that its tile settles: latch-up
# distance to a tie, and the area of a via pad that a track continues.
set latchup_rule {
    sg13_lv_nmos  LU.b
    sg13_lv_pmos  LU.a
}
set context_rules {
    gs_ptap    {}
    gs_ntap    {}
    gs_via1    {M2.d}
    gs_via2    {M2.d M3.d}
    gs_via123  {M3.d}
}
dict for {key unit} $kit::units {
    foreach field {cell dummy} {
        dict set context_rules [dict get $unit $field] \
            [dict get $latchup_rule [dict get $unit device]]
    }
}

# A capacitor unit has no active area, so it breaks no rule alone
dict for {key unit} $kit::cap_units {
    foreach field {cell dummy} {
        dict set context_rules [dict get $unit $field] {}
    }
}

# ======================================================================
# Magic DRC of every leaf cell
# ======================================================================

set output [exec {*}$magic tests/leaf_drc.tcl 2>@1]
set report {}
foreach line [split $output \n] {
    if {[regexp {^leaf (\S+) (\S+) (\d+)$} $line -> cell rule count]} {
        dict lappend report $cell $rule
    }
}

test leaf-all-checked "Magic checked every leaf cell" -body {
    lsort [dict keys $report]
} -result [lsort [dict keys $context_rules]]

dict for {cell allowed} $context_rules {
    test leaf-$cell "$cell breaks no rule but those its tile settles" -body {
        set extra {}
        foreach rule [dict get $report $cell] {
            if {$rule ne "clean" && $rule ni $allowed} { lappend extra $rule }
        }
        set extra
    } -result {}
}

# ======================================================================
# Extracted device of every unit
# ======================================================================

# A SPICE number with an optional scale suffix, in um
proc to_um {value} {
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3 {} 1e6}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> number suffix] ||
            ![string is double -strict $number]} {
        error "leaf: '$value' is not a length"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# The one device of a netlist as {model w l {drain gate source}}
proc leaf_device {text} {
    regsub -all {\n\+\s*} $text { } text
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ ([A-Za-z]\S*)((?: \S+=\S+)*)\s*$} \
                $line -> drain gate source model params]} {
            error "leaf: unreadable device line '$line'"
        }
        set size {}
        foreach pair $params {
            lassign [split $pair =] name value
            if {$name in {w l}} { dict set size $name [to_um $value] }
        }
        foreach name {w l} {
            if {![dict exists $size $name]} { error "leaf: no $name in '$line'" }
        }
        lappend devices [list $model [dict get $size w] [dict get $size l] \
            [list $drain $gate $source]]
    }
    if {[llength $devices] != 1} {
        error "leaf: [llength $devices] devices where one was expected"
    }
    return [lindex $devices 0]
}

# Differences between an extracted unit or dummy and its table entry
proc leaf_mismatch {unit field text} {
    lassign [leaf_device $text] model w l nets
    set found {}
    if {$model ne [dict get $unit device]} {
        lappend found "device $model drawn, [dict get $unit device] in the table"
    }
    foreach {name value} [list w $w l $l] {
        set want [dict get $unit $name]
        if {abs($value - $want) > 0.0005} {
            lappend found [format "%s %.3f um drawn, %.3f um in the table" $name $value $want]
        }
    }
    if {$field eq "cell" && $nets ne {D G S}} {
        lappend found "terminals $nets where D G S was expected"
    }
    if {$field eq "dummy" && [llength [lsort -unique $nets]] != 1} {
        lappend found "dummy terminals $nets are not tied"
    }
    return $found
}

set output [exec {*}$magic tests/leaf_extract.tcl 2>@1]
set extracted {}
foreach line [split $output \n] {
    if {[regexp {^leaf (\S+) extracted$} $line -> cell]} { lappend extracted $cell }
}
set unit_cells {}
foreach table [list $kit::units $kit::cap_units] {
    dict for {key unit} $table {
        lappend unit_cells [dict get $unit cell] [dict get $unit dummy]
    }
}

test leaf-all-extracted "Magic extracted every unit and dummy" -body {
    lsort $extracted
} -result [lsort $unit_cells]

dict for {key unit} $kit::units {
    foreach field {cell dummy} {
        set cell [dict get $unit $field]
        test leaf-device-$cell "$cell holds the device of unit $key" -body {
            leaf_mismatch $unit $field [read_text [file join $leaf_out $cell.spice]]
        } -result {}
    }
}

# The one capacitor of a netlist as {model w l {top bottom}}
proc leaf_capacitor {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        if {![regexp {^X\S+ (\S+) (\S+) ([A-Za-z]\S*)((?: \S+=\S+)*)\s*$} \
                $line -> top bottom model params]} {
            error "leaf: unreadable capacitor line '$line'"
        }
        set size {}
        foreach pair $params {
            lassign [split $pair =] name value
            if {$name in {w l}} { dict set size $name [to_um $value] }
        }
        foreach name {w l} {
            if {![dict exists $size $name]} { error "leaf: no $name in '$line'" }
        }
        lappend devices [list $model [dict get $size w] [dict get $size l] [list $top $bottom]]
    }
    if {[llength $devices] != 1} {
        error "leaf: [llength $devices] capacitors where one was expected"
    }
    return [lindex $devices 0]
}

dict for {key unit} $kit::cap_units {
    foreach field {cell dummy} {
        set cell [dict get $unit $field]
        test leaf-capacitor-$cell "$cell holds the capacitor of unit $key" -body {
            lassign [leaf_capacitor [read_text [file join $leaf_out $cell.spice]]] model w l nets
            set found {}
            if {$model ne [dict get $unit device]} {
                lappend found "device $model drawn, [dict get $unit device] in the table"
            }
            foreach {name value} [list w $w l $l] {
                if {abs($value - [dict get $unit $name]) > 0.0005} {
                    lappend found [format "%s %.3f um drawn, %.3f um in the table" \
                        $name $value [dict get $unit $name]]
                }
            }
            if {$field eq "cell" && $nets ne {T B}} {
                lappend found "plates $nets where T B was expected"
            }
            if {$field eq "dummy" && [llength [lsort -unique $nets]] != 1} {
                lappend found "dummy plates $nets are not tied"
            }
            set found
        } -result {}
    }
}

test capacitor-read "a capacitor line gives its model, W, L and plates" -body {
    leaf_capacitor "X0 T B cap_cmim l=5u w=5u\n"
} -result {cap_cmim 5.0 5.0 {T B}}

test capacitor-two "a netlist with two capacitors fails" -body {
    leaf_capacitor "X0 T B cap_cmim l=5u w=5u\nX1 T B cap_cmim l=5u w=5u\n"
} -returnCodes error -result "leaf: 2 capacitors where one was expected"

test capacitor-garbled "a capacitor line without its model fails" -body {
    leaf_capacitor "X0 T\n"
} -returnCodes error -result "leaf: unreadable capacitor line 'X0 T'"

# ======================================================================
# Checks of the netlist reader
# ======================================================================

set sample_unit {device sg13_lv_nmos w 1.0 l 2.0}
set sample_line "X0 D G S sub sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u"

test device-read "a unit line gives its model, W, L and terminals" -body {
    leaf_device ".subckt u S G D\n$sample_line\n.ends\n"
} -result {sg13_lv_nmos 1.0 2.0 {D G S}}

test device-continued "a device line continued with + is read whole" -body {
    leaf_device "X0 D G S sub sg13_lv_nmos ad=0.34p\n+ w=500n l=2u\n"
} -result {sg13_lv_nmos 0.5 2.0 {D G S}}

test device-none "a netlist without a device fails" -body {
    leaf_device ".subckt u S G D\n.ends\n"
} -returnCodes error -result "leaf: 0 devices where one was expected"

test device-two "a netlist with two devices fails" -body {
    leaf_device "$sample_line\n$sample_line\n"
} -returnCodes error -result "leaf: 2 devices where one was expected"

test device-garbled "a cut-off device line fails" -body {
    leaf_device "X0 D G S\n"
} -returnCodes error -result "leaf: unreadable device line 'X0 D G S'"

test device-no-length "a device without L fails" -body {
    leaf_device "X0 D G S sub sg13_lv_nmos w=1u\n"
} -returnCodes error -result "leaf: no l in 'X0 D G S sub sg13_lv_nmos w=1u'"

test device-bad-number "a width that is not a number fails" -body {
    leaf_device "X0 D G S sub sg13_lv_nmos w=1x l=2u\n"
} -returnCodes error -result "leaf: '1x' is not a length"

test mismatch-length "a drawn L that differs from the table is reported" -body {
    leaf_mismatch [dict replace $sample_unit l 1.0] cell $sample_line
} -result {{l 2.000 um drawn, 1.000 um in the table}}

test mismatch-device "a pmos drawn for an nmos entry is reported" -body {
    leaf_mismatch [dict replace $sample_unit device sg13_lv_pmos] cell $sample_line
} -result {{device sg13_lv_nmos drawn, sg13_lv_pmos in the table}}

test mismatch-dummy "a dummy with an open gate is reported" -body {
    leaf_mismatch $sample_unit dummy "X0 VSS a_1# VSS sub sg13_lv_nmos w=1u l=2u"
} -result {{dummy terminals VSS a_1# VSS are not tied}}

# ======================================================================
# KLayout DRC of every unit with the kit's deck
# ======================================================================

# Rule names of the items in a KLayout report database
proc drc_items {text} {
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "leaf: not a whole KLayout report database"
    }
    set items {}
    if {![regexp {<items>(.*)</items>} $text -> items] &&
            ![regexp {<items\s*/>} $text]} {
        error "leaf: report database without items"
    }
    set rules {}
    foreach {all body} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule]} {
            error "leaf: report item without a category"
        }
        lappend rules $rule
    }
    return $rules
}

# The deck runs in one thread, so four cells are checked at a time
set deck [file join $::env(PDK_ROOT) $kit::name libs.tech klayout tech drc $kit::name.drc]
set drc_status {}
set running {}

proc drc_start {cell} {
    global deck leaf_out drc_status running
    set gds [file join $leaf_out $cell.gds]
    if {![file exists $deck]} {
        dict set drc_status $cell "no KLayout deck at $deck"
        return
    }
    if {![file exists $gds]} {
        dict set drc_status $cell "no GDS of $cell"
        return
    }
    set command [list klayout -b -r $deck -rd input=$gds -rd topcell=$cell \
        -rd report=[file join $leaf_out $cell.lyrdb] \
        -rd log=[file join $leaf_out $cell.drc.log] \
        -rd run_mode=deep -rd threads=1 \
        >& [file join $leaf_out $cell.klayout.log]]
    if {[catch {open |$command w} channel]} {
        dict set drc_status $cell "KLayout did not start: $channel"
        return
    }
    dict set drc_status $cell {}
    lappend running [list $cell $channel]
}

# Closing the pipe waits for KLayout and fails on a non-zero exit
proc drc_finish {} {
    global drc_status running
    set running [lassign $running job]
    lassign $job cell channel
    if {[catch {close $channel} message]} {
        dict set drc_status $cell "KLayout failed: $message"
    }
}

foreach cell $unit_cells {
    if {[llength $running] >= 4} { drc_finish }
    drc_start $cell
}
while {[llength $running] > 0} { drc_finish }


dict for {key unit} [dict merge $kit::units $kit::cap_units] {
    foreach field {cell dummy} {
        set cell [dict get $unit $field]
        test leaf-klayout-$cell "$cell passes the kit's deck but for the rules its tile settles" -body {
            if {[dict get $drc_status $cell] ne {}} { error [dict get $drc_status $cell] }
            set extra {}
            foreach rule [drc_items [read_text [file join $leaf_out $cell.lyrdb]]] {
                if {$rule ni [dict get $context_rules $cell]} { lappend extra $rule }
            }
            lsort -unique $extra
        } -result {}
    }
}

# ======================================================================
# Checks of the report reader
# ======================================================================

set sample_items "<items>\n <item>\n  <tags/>\n  <category>'LU.b'</category>\n </item>\n</items>"

test report-read "the rule of every item is read without quotes" -body {
    drc_items "<report-database>\n$sample_items\n</report-database>\n"
} -result {LU.b}

test report-empty "a report without items reads as clean" -body {
    drc_items "<report-database>\n<items>\n</items>\n</report-database>\n"
} -result {}

test report-cut-off "a report cut off before its end fails" -body {
    drc_items "<report-database>\n$sample_items\n"
} -returnCodes error -result "leaf: not a whole KLayout report database"

test report-no-items "a report without an items section fails" -body {
    drc_items "<report-database>\n</report-database>\n"
} -returnCodes error -result "leaf: report database without items"

test report-no-category "an item without a category fails" -body {
    drc_items "<report-database>\n<items><item><tags/></item></items>\n</report-database>\n"
} -returnCodes error -result "leaf: report item without a category"

cleanupTests
