# ----------------------------------------------------------------------
# headroom.tcl: EKV headroom rule and device sizing
# ----------------------------------------------------------------------

package require Tcl 8.6

# The rule works in voltages normalised to U_T = kT/q. The sizing procs
# (ispec, slope, size) take and return SI units (A and m).
namespace eval headroom {
    namespace export epsilon qs r_from_alpha vdssat vdssat_r cg_gain \
        vdssat_approx ut ispec slope size corners model_gain

    variable dir [file dirname [file normalize [info script]]]

    # Corners of the tile rows, from the locked limits
    variable limits [file join [file dirname [file dirname $dir]] \
        signoff tiles.limits.toml]

    # Generated tables, each loaded on first use: the variable it sets,
    # what it holds, and the command that writes it
    variable ispec_table
    variable gain_table
    variable tables {
        ispec_table {what "I_spec" make "make ispec"}
        gain_table  {what "gain"   make "make gains"}
    }
    variable loaded {}

    # Exact SI constants
    variable k_boltzmann 1.380649e-23
    variable q_electron  1.602176634e-19
}

# ======================================================================
# Argument checks
# ======================================================================

# Finite double of a plain decimal literal (12, -3.5, 1e-6, .5, 5.), or
# empty. Hex, binary, octal and underscore forms, Inf, NaN and surrounding
# white space are refused; leading zeros read as decimal (010 is 10).
proc headroom::parse {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g d] != 1 || ![is_finite $d]} {
        return {}
    }
    return $d
}

# 1 when a double is finite; Inf times a half is Inf
proc headroom::is_finite {d} {
    return [expr {$d == 0.0 || $d * 0.5 != $d}]
}

# A computed value, or an error naming it when it is not finite
proc headroom::finite {what value} {
    if {![string is double -strict $value]
            || [catch {is_finite $value} ok] || !$ok} {
        error "headroom: $what is not a finite number ($value)"
    }
    return $value
}

proc headroom::number {what value} {
    set d [parse $value]
    if {$d eq {}} {
        error "headroom: $what must be a finite number, got '$value'"
    }
    return $d
}

proc headroom::positive {what value} {
    set d [parse $value]
    if {$d eq {} || $d <= 0.0} {
        error "headroom: $what must be a number above zero, got '$value'"
    }
    return $d
}

# Strictly between 0 and 1
proc headroom::open_unit {what value} {
    set d [parse $value]
    if {$d eq {} || $d <= 0.0 || $d >= 1.0} {
        error "headroom: $what must be a number in (0, 1), got '$value'"
    }
    return $d
}

# sqrt(4 x + 1) - 1 is written as 4 x / (sqrt(4 x + 1) + 1) to keep full
# precision deep in weak inversion (x down to 1e-300).
proc headroom::root_minus_one {x} {
    finite "4 IC + 1 at IC = $x" [expr {4.0 * $x + 1.0}]
    return [expr {4.0 * $x / (sqrt(4.0 * $x + 1.0) + 1.0)}]
}

# ======================================================================
# Headroom rule, normalised to U_T
# ======================================================================

# The formulas follow "Definition of the Saturation Voltage Using the
# EKV Model", section 2 (q_s, v_dssat in terms of alpha and r, the 4 U_T
# margin) and section 3 (the common-gate gain A = gms/gmd = 1/r and the
# approximation v_dssat = sqrt(4 IC + 1) + 3).

# Current error exp(-vwi), 1.832 % at 4 U_T
proc headroom::epsilon {{vwi 4}} {
    set v [positive "vwi" $vwi]
    return [expr {exp(-$v)}]
}

# q_s = (sqrt(4 IC + 1) - 1) / 2
proc headroom::qs {ic} {
    set c [positive "IC" $ic]
    return [expr {[root_minus_one $c] / 2.0}]
}

# r = q_d / q_s at alpha = i_r / i_f
proc headroom::r_from_alpha {ic alpha} {
    set c [positive "IC" $ic]
    set a [open_unit "alpha" $alpha]
    set den [root_minus_one $c]
    set r [expr {[root_minus_one [expr {$a * $c}]] / $den}]
    if {$r <= 0.0 || $r >= 1.0} {
        error "headroom: r at IC = $ic, alpha = $alpha rounds to $r, outside (0, 1)"
    }
    return $r
}

# v_dssat = 2 q_s (1 - r) - ln(r)
proc headroom::vdssat_r {ic r} {
    set c [positive "IC" $ic]
    set rr [open_unit "r" $r]
    return [expr {[root_minus_one $c] * (1.0 - $rr) - log($rr)}]
}

# v_dssat with r from alpha
proc headroom::vdssat {ic alpha} {
    set r [r_from_alpha $ic $alpha]
    return [vdssat_r $ic $r]
}

# Common-gate gain A = 1 / r
proc headroom::cg_gain {ic alpha} {
    set r [r_from_alpha $ic $alpha]
    return [finite "the common-gate gain 1/r at IC = $ic, alpha = $alpha" \
        [expr {1.0 / $r}]]
}

# v_dssat = sqrt(4 IC + 1) + 3
proc headroom::vdssat_approx {ic} {
    set c [positive "IC" $ic]
    finite "4 IC + 1 at IC = $ic" [expr {4.0 * $c + 1.0}]
    return [expr {sqrt(4.0 * $c + 1.0) + 3.0}]
}

# U_T in V, temperature in C
proc headroom::ut {temp_c} {
    variable k_boltzmann
    variable q_electron

    set t [number "temperature" $temp_c]
    if {$t <= -273.15} {
        error "headroom: temperature must be above -273.15 C, got '$temp_c'"
    }
    return [expr {$k_boltzmann * ($t + 273.15) / $q_electron}]
}

# ======================================================================
# Locked corners
# ======================================================================

# Reads the [[corner]] tables of a limits file into a dict of name ->
# {process vdd temp}. Only the lines of a corner table are parsed; any
# line there that is not KEY = VALUE stops the read.
proc headroom::corners {{path {}}} {
    variable limits
    if {$path eq {}} {
        set path $limits
    }
    if {![file readable $path]} {
        error "headroom: no limits file $path to read the corners from"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set result [dict create]
    set current {}
    set lineno 0
    foreach line [concat $lines [list {[[end]]}]] {
        incr lineno
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq {}} {
            continue
        }

        # A new table closes the corner being read
        if {[string index $text 0] eq "\["} {
            if {$current ne {}} {
                set name [corner_entry $path $current]
                if {[dict exists $result $name]} {
                    error "headroom: $path names corner '$name' twice"
                }
                dict set result $name [dict remove $current name line]
            }
            set current {}
            if {$text eq {[[corner]]}} {
                set current [dict create line $lineno]
            }
            continue
        }
        if {$current eq {}} {
            continue
        }

        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key value]} {
            error "headroom: $path line $lineno is not KEY = VALUE: '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        }
        dict set current $key $value
    }
    if {[dict size $result] == 0} {
        error "headroom: $path has no \[\[corner\]\] table"
    }
    return $result
}

# Name of one corner table, with its process, vdd and temp checked
proc headroom::corner_entry {path entry} {
    set where "$path corner at line [dict get $entry line]"
    foreach key {name process vdd temp} {
        if {![dict exists $entry $key]} {
            error "headroom: $where has no $key"
        }
    }
    if {[dict get $entry process] ni {tt ss ff sf fs}} {
        error "headroom: $where has process '[dict get $entry process]',\
            not one of tt ss ff sf fs"
    }
    positive "vdd of $where" [dict get $entry vdd]
    number "temp of $where" [dict get $entry temp]
    return [dict get $entry name]
}

# ======================================================================
# Sizing from the I_spec,sq table
# ======================================================================

proc headroom::load_table {name} {
    variable dir
    variable tables
    variable loaded
    variable $name
    if {$name in $loaded} {
        return
    }

    set what [dict get $tables $name what]
    set path [file join $dir $name.tcl]
    if {![file readable $path]} {
        error "headroom: the $what table $path is missing; generate it\
            with [dict get $tables $name make]"
    }
    if {[catch {uplevel #0 [list source $path]} msg]} {
        error "headroom: the $what table $path does not load: $msg"
    }
    if {![info exists $name] || [catch {dict size [set $name]}]} {
        error "headroom: the $what table $path sets no valid\
            headroom::$name dict"
    }
    lappend loaded $name
}

# The entry of one device, length and corner in a generated table.
# Lengths are matched with a relative tolerance of 1e-6, so that 2e-6,
# 2.0e-6 and 0.000002 all find the same row.
proc headroom::entry {device l corner {name ispec_table}} {
    variable tables
    variable $name
    set len [positive "L" $l]
    load_table $name
    set table [set $name]
    set what [dict get $tables $name what]

    if {![dict exists $table $device]} {
        error "headroom: no $what entry for device '$device' (L = $l m,\
            corner $corner); the table has:\
            [join [dict keys $table] {, }]"
    }

    set rows [dict get $table $device]
    set found {}
    dict for {key by_corner} $rows {
        if {abs($key - $len) <= 1e-6 * $len} {
            set found $by_corner
            break
        }
    }
    if {$found eq {}} {
        error "headroom: no $what entry for device '$device' at L = $l m\
            (corner $corner); the table has L =\
            [join [dict keys $rows] {, }] m"
    }

    if {![dict exists $found $corner]} {
        error "headroom: no $what entry for device '$device' at L = $l m\
            in corner '$corner'; the table has corners\
            [join [dict keys $found] {, }]"
    }
    return [dict get $found $corner]
}

# I_spec,sq in A
proc headroom::ispec {device l {corner tt}} {
    return [table_value $device $l $corner ispec]
}

# Slope factor n
proc headroom::slope {device l {corner tt}} {
    return [table_value $device $l $corner n]
}

# One positive number of the I_spec,sq table
proc headroom::table_value {device l corner key} {
    set e [entry $device $l $corner]
    if {![dict exists $e $key]} {
        error "headroom: the I_spec,sq table has no $key for device\
            '$device' at L = $l m in corner '$corner'; regenerate it\
            with make ispec"
    }
    set value [parse [dict get $e $key]]
    if {$value eq {} || $value <= 0.0} {
        error "headroom: the I_spec,sq table holds '[dict get $e $key]' as\
            $key for device '$device' at L = $l m in corner '$corner',\
            not a number above zero; regenerate it with make ispec"
    }
    return $value
}

# |VGS| in V at a given IC with the source at the bulk, from the table's
# vg1 at IC = 1 and the EKV pinch-off voltage v_p - v_s = 2 q_s + ln q_s,
# with n held at its weak-inversion value
proc headroom::vgs {device l ic {corner tt}} {
    set c [positive "IC" $ic]
    set e [entry $device $l $corner]
    foreach key {vg1 n} {
        if {![dict exists $e $key]} {
            error "headroom: the I_spec,sq table has no $key for device\
                '$device' at L = $l m in corner '$corner'; regenerate it\
                with make ispec"
        }
    }
    set temp [dict get [dict get [corners] $corner] temp]
    set q  [qs $c]
    set q1 [qs 1.0]
    set vp [expr {2.0 * ($q - $q1) + log($q / $q1)}]
    return [expr {[dict get $e vg1] + [dict get $e n] * [ut $temp] * $vp}]
}

# W/L = I_D / (IC I_spec,sq). The vdssat key holds vdssat_approx of IC,
# normalised to U_T.
proc headroom::size {device id ic l {corner tt}} {
    set i   [positive "I_D" $id]
    set c   [positive "IC" $ic]
    set len [positive "L" $l]

    set e   [entry $device $len $corner]
    set isq [dict get $e ispec]
    set wl  [expr {$i / ($c * $isq)}]
    finite "W/L for I_D = $id A at IC = $ic" $wl

    return [dict create \
        device $device id $i ic $c l $len \
        w [expr {$wl * $len}] wl $wl \
        ispec $isq n [dict get $e n] \
        vdssat [vdssat_approx $c]]
}

# ======================================================================
# Common-gate gain of the model
# ======================================================================

# gms/gds at VDS = U_T v_dssat(IC, alpha = exp(-4)), from the headroom
# study, interpolated linearly in ln(IC) between the study's points. Gain
# budgets take this figure in place of A = exp(4).
proc headroom::model_gain {device l ic {corner tt}} {
    set c [positive "IC" $ic]
    set gains [entry $device $l $corner gain_table]

    set points {}
    dict for {key gain} $gains {
        lappend points [list [positive "IC key of the gain table" $key] \
            [positive "gain in the gain table" $gain]]
    }
    set points [lsort -real -index 0 $points]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$c < $low * (1.0 - 1e-9) || $c > $high * (1.0 + 1e-9)} {
        error "headroom: IC $ic lies outside the study's range\
            [format %g $low] .. [format %g $high]\
            for device '$device' at L = $l m in corner '$corner'"
    }

    set previous [lindex $points 0]
    foreach point $points {
        lassign $point key gain
        if {$c <= $key * (1.0 + 1e-9)} {
            lassign $previous key0 gain0
            if {$key == $key0} {
                return $gain
            }
            set frac [expr {(log($c) - log($key0)) / (log($key) - log($key0))}]
            return [expr {$gain0 + $frac * ($gain - $gain0)}]
        }
        set previous $point
    }
}

package provide headroom 0.1
