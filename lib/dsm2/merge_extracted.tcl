# ----------------------------------------------------------------------
# merge_extracted.tcl: parallel fingers of an extracted cell merged
# ----------------------------------------------------------------------

# tclsh lib/dsm2/merge_extracted.tcl EXTRACTED MERGED
#
# Magic extracts every leaf unit as a device of its own, so the bias
# cell's 19 devices arrive as 641 with the dummies, and ota_dc at
# slow_hot runs 17 minutes on them in place of half a minute.  The fingers of one device share their four
# nets in a C-only extraction and are written back as one device of
# their summed width, areas and perimeters, with ng their count.  Shorted
# dummies are dropped, as signoff's LVS drops them.  MIM units pass
# through unmerged, and a MIM dummy with both plates on one net is dropped.

namespace eval merge_extracted {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable summed {w ad as pd ps}
}

proc merge_extracted::fail {message} {
    error "merge_extracted: $message"
}

# Value in SI units of a SPICE number with an optional scale suffix
proc merge_extracted::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        fail "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne {}} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# One device line: name, nets D G S B, model and its parameters
proc merge_extracted::device {line} {
    variable models
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        fail "device line '$line' has fewer than four nets and a model"
    }
    lassign $fields name drain gate source body model
    if {$model ni $models} {
        fail "device line '$line' names the model '$model', not one of [join $models {, }]"
    }
    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            fail "device line '$line' has the field '$field', not a key=value"
        }
        dict set parameters $key $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "device line '$line' has no $key"
        }
    }
    return [dict create name $name nets [list $drain $gate $source $body] \
        model $model parameters $parameters]
}

# The text of the merged netlist
proc merge_extracted::merge {text} {
    variable summed
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt\s}]
    set end [lsearch -regexp $lines {^\.ends}]
    if {$start < 0 || $end < $start} {
        fail "the netlist has no .subckt ... .ends"
    }

    # Devices by model, gate, body, length and unordered drain and source
    set order {}
    set groups [dict create]
    set others {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[string match +* $line]} {
            fail "continuation lines are not read, got '$line'"
        }
        if {![string match -nocase X* $line]} {
            lappend others $line
            continue
        }

        # MIM units stay as they are, shorted dummies aside
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 3] eq "cap_cmim"} {
            if {[lindex $fields 1] ne [lindex $fields 2]} {
                lappend others $line
            }
            continue
        }
        set entry [device $line]
        foreach key {m ng} {
            if {[dict exists $entry parameters $key] && [dict get $entry parameters $key] != 1} {
                fail "device line '$line' has $key = [dict get $entry parameters $key], not one finger"
            }
        }
        lassign [dict get $entry nets] drain gate source body
        if {$drain eq $gate && $gate eq $source && $source eq $body} {
            continue
        }
        set length [number [dict get $entry parameters l]]
        set key [list [dict get $entry model] $gate $body [format %.9g $length] \
            [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            lappend order $key
            set kept [dict remove [dict get $entry parameters] l ng {*}$summed]
            dict set groups $key [dict create nets [dict get $entry nets] \
                l [dict get $entry parameters l] count 0 kept $kept]
            foreach name $summed {
                dict set groups $key $name 0.0
            }
        }
        dict set groups $key count [expr {[dict get $groups $key count] + 1}]
        foreach name $summed {
            if {[dict exists $entry parameters $name]} {
                dict set groups $key $name [expr {[dict get $groups $key $name]
                    + [number [dict get $entry parameters $name]]}]
            }
        }
    }
    if {[llength $order] == 0} {
        fail "the netlist has no device but shorted dummies"
    }

    set result [lrange $lines 0 $start]
    set index 0
    foreach key $order {
        set group [dict get $groups $key]
        set line [format "XM%d %s %s" $index [join [dict get $group nets]] [lindex $key 0]]
        append line [format " w=%.6gu l=%s ng=%d" [expr {[dict get $group w] * 1e6}] \
            [dict get $group l] [dict get $group count]]
        append line [format " ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            [expr {[dict get $group ad] * 1e12}] [expr {[dict get $group as] * 1e12}] \
            [expr {[dict get $group pd] * 1e6}] [expr {[dict get $group ps] * 1e6}]]
        dict for {name value} [dict get $group kept] {
            append line " $name=$value"
        }
        lappend result $line
        incr index
    }
    lappend result {*}$others
    lappend result {*}[lrange $lines $end end]
    return [join $result \n]
}

proc merge_extracted::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh lib/dsm2/merge_extracted.tcl EXTRACTED MERGED"
        return 1
    }
    lassign $argv source target
    if {[catch {
        if {![file readable $source]} {
            fail "no extracted netlist $source"
        }
        set channel [open $source]
        set text [read $channel]
        close $channel
        set merged [merge $text]
        set channel [open $target.tmp w]
        puts -nonewline $channel $merged
        close $channel
        file rename -force $target.tmp $target
    } message]} {
        puts stderr $message
        return 1
    }
    puts "merge_extracted: wrote $target"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [merge_extracted::main $::argv]
}
