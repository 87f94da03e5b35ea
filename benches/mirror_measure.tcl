# ----------------------------------------------------------------------
# mirror_measure.tcl: figures of the cascode mirror bench
# ----------------------------------------------------------------------

package require Tcl 8.6

# headroom package from lib/headroom
apply {{} {
    set benches [file dirname [file normalize [info script]]]
    set lib [file join [file dirname $benches] lib headroom]
    if {$lib ni $::auto_path} {
        lappend ::auto_path $lib
    }
}}
package require headroom 0.1

namespace eval mirror_measure {
    namespace export read_sweep fit_upper compliance interp \
        conductance early_v ratio_error_pct ratio_signed_pct \
        compliance_ratio post

    # Fewest rows of a sweep
    variable min_rows 10
}

# ======================================================================
# Argument checks
# ======================================================================

# Finite double, or empty
proc mirror_measure::parse {value} {
    return [headroom::parse $value]
}

proc mirror_measure::number {what value} {
    set d [parse $value]
    if {$d eq {}} {
        error "mirror_measure: $what must be a finite number, got '$value'"
    }
    return $d
}

proc mirror_measure::positive {what value} {
    set d [parse $value]
    if {$d eq {} || $d <= 0.0} {
        error "mirror_measure: $what must be a number above zero,\
            got '$value'"
    }
    return $d
}

# List of finite doubles
proc mirror_measure::numbers {what values} {
    if {[catch {llength $values} count]} {
        error "mirror_measure: $what is not a list: '$values'"
    }
    set out {}
    set k 0
    foreach v $values {
        set d [parse $v]
        if {$d eq {}} {
            error "mirror_measure: $what element $k is not a finite number:\
                '$v'"
        }
        lappend out $d
        incr k
    }
    return $out
}

# Sweep pair, vout strictly increasing
proc mirror_measure::check_pair {vout y yname} {
    set v [numbers vout $vout]
    set w [numbers $yname $y]

    if {[llength $v] != [llength $w]} {
        error "mirror_measure: vout has [llength $v] values but $yname has\
            [llength $w]"
    }
    if {[llength $v] < 2} {
        error "mirror_measure: a sweep needs at least 2 points, got\
            [llength $v]"
    }
    for {set k 1} {$k < [llength $v]} {incr k} {
        if {[lindex $v $k] <= [lindex $v $k-1]} {
            error "mirror_measure: vout does not increase strictly at point\
                $k ([lindex $v $k-1] V then [lindex $v $k] V)"
        }
    }
    return [list $v $w]
}

# ======================================================================
# Sweep file
# ======================================================================

# The bench writes mirror.dat with wrdata (wr_singlescale, wr_vecnames),
# a header line of vector names followed by rows of
#   vout  sweep voltage (V)
#   iout  output current (A), positive into the mirror output
#   iin   input current (A)
proc mirror_measure::read_sweep {path} {
    variable min_rows
    if {![file exists $path]} {
        error "mirror_measure: no sweep file $path"
    }
    if {[catch {open $path r} f]} {
        error "mirror_measure: cannot read $path: $f"
    }
    set text [read $f]
    close $f

    set header {}
    set vout {}
    set iout {}
    set iin {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        # Comment lines are skipped above the header only. ngspice
        # writes none, but the generated test sweeps carry a note there.
        if {$header eq {} && [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        # Header of vector names
        if {$header eq {}} {
            if {[llength $fields] != 3} {
                error "mirror_measure: $path line $lineno: the header must\
                    name 3 vectors (sweep, iout, iin), got\
                    [llength $fields] fields: '$line'"
            }
            foreach x $fields {
                if {[parse $x] ne {}} {
                    error "mirror_measure: $path line $lineno: the header\
                        line of vector names is missing (got '$line')"
                }
            }
            set header $fields
            continue
        }

        # Data row
        if {[llength $fields] != 3} {
            error "mirror_measure: $path line $lineno: expected 3 fields\
                (vout iout iin), got [llength $fields]: '$line'"
        }
        set row {}
        foreach x $fields name {vout iout iin} {
            set d [parse $x]
            if {$d eq {}} {
                error "mirror_measure: $path line $lineno: $name field\
                    '$x' is not a number"
            }
            lappend row $d
        }
        lassign $row v io ii
        if {[llength $vout] && $v <= [lindex $vout end]} {
            error "mirror_measure: $path line $lineno: the sweep voltage\
                does not increase strictly ([lindex $vout end] V then $v V)"
        }
        lappend vout $v
        lappend iout $io
        lappend iin $ii
    }

    if {$header eq {}} {
        error "mirror_measure: $path is empty"
    }
    if {[llength $vout] == 0} {
        error "mirror_measure: $path has a header but no rows"
    }
    if {[llength $vout] < $min_rows} {
        error "mirror_measure: $path has [llength $vout] rows, fewer than\
            $min_rows"
    }
    return [dict create vout $vout iout $iout iin $iin]
}

# ======================================================================
# Measurements
# ======================================================================

# Line a + b V fitted to the upper half, indices n/2 .. n-1
proc mirror_measure::fit_upper {vout iout} {
    lassign [check_pair $vout $iout iout] v y
    set n [llength $v]
    set first [expr {$n / 2}]
    set m [expr {$n - $first}]
    if {$m < 2} {
        error "mirror_measure: the upper half of the sweep has $m point(s),\
            a line needs 2"
    }

    # Centred for a well-conditioned fit
    set sv 0.0
    set sy 0.0
    for {set k $first} {$k < $n} {incr k} {
        set sv [expr {$sv + [lindex $v $k]}]
        set sy [expr {$sy + [lindex $y $k]}]
    }
    set mv [expr {$sv / $m}]
    set my [expr {$sy / $m}]
    set sxx 0.0
    set sxy 0.0
    for {set k $first} {$k < $n} {incr k} {
        set dv [expr {[lindex $v $k] - $mv}]
        set sxx [expr {$sxx + $dv * $dv}]
        set sxy [expr {$sxy + $dv * ([lindex $y $k] - $my)}]
    }
    set b [expr {$sxy / $sxx}]
    set a [expr {$my - $b * $mv}]
    return [list $a $b]
}

# First crossing of iout >= (1 - eps) (a + b vout) going up the sweep,
# with the line from fit_upper. The default eps is exp(-4) (1.832 %).
proc mirror_measure::compliance {vout iout {eps {}}} {
    if {$eps eq {}} {
        set eps [headroom::epsilon 4]
    }
    set fraction [parse $eps]
    if {$fraction eq {} || $fraction <= 0.0 || $fraction >= 1.0} {
        error "mirror_measure: eps must be a number in (0, 1), got '$eps'"
    }

    lassign [check_pair $vout $iout iout] v y
    lassign [fit_upper $v $y] a b
    set n [llength $v]

    # Saturated current above zero
    foreach k [list [expr {$n / 2}] [expr {$n - 1}]] {
        set line [expr {$a + $b * [lindex $v $k]}]
        if {$line <= 0.0} {
            error "mirror_measure: the output current never reaches a\
                saturated value: the line fitted to the upper half is\
                $line A at [lindex $v $k] V (not positive)"
        }
    }

    # Crossing, interpolated linearly
    set prev {}
    for {set k 0} {$k < $n} {incr k} {
        set vk [lindex $v $k]
        set d [expr {[lindex $y $k] - (1.0 - $fraction) * ($a + $b * $vk)}]
        if {$d >= 0.0} {
            if {$k == 0} {
                error "mirror_measure: iout is already within eps of the\
                    fitted line at the first sweep point ($vk V): no\
                    crossing to measure"
            }
            set vp [lindex $v $k-1]
            return [expr {$vp + ($vk - $vp) * (-$prev) / ($d - $prev)}]
        }
        set prev $d
    }
    error "mirror_measure: the output current never reaches the target\
        (1 - $fraction) times the fitted line over the sweep"
}

# Linear interpolation at v0
proc mirror_measure::interp {vout y v0} {
    lassign [check_pair $vout $y y] v w
    set x [number v0 $v0]
    set n [llength $v]
    if {$x < [lindex $v 0] || $x > [lindex $v end]} {
        error "mirror_measure: $v0 V lies outside the sweep\
            [lindex $v 0] .. [lindex $v end] V"
    }
    for {set k 1} {$k < $n} {incr k} {
        if {$x <= [lindex $v $k]} {
            set v1 [lindex $v $k-1]
            set v2 [lindex $v $k]
            set y1 [lindex $w $k-1]
            set y2 [lindex $w $k]
            return [expr {$y1 + ($y2 - $y1) * ($x - $v1) / ($v2 - $v1)}]
        }
    }
    return [lindex $w end]
}

# Slope dI/dV at the sweep point nearest to v0, by central difference
# over its two neighbours (one-sided at either end of the sweep). A tie
# goes to the lower point.
proc mirror_measure::conductance {vout y v0} {
    lassign [check_pair $vout $y y] v w
    set x [number v0 $v0]
    set n [llength $v]
    if {$x < [lindex $v 0] || $x > [lindex $v end]} {
        error "mirror_measure: $v0 V lies outside the sweep\
            [lindex $v 0] .. [lindex $v end] V"
    }

    # Nearest point
    set nearest 0
    for {set k 1} {$k < $n} {incr k} {
        if {abs([lindex $v $k] - $x) < abs([lindex $v $nearest] - $x)} {
            set nearest $k
        }
    }

    set low  [expr {max($nearest - 1, 0)}]
    set high [expr {min($nearest + 1, $n - 1)}]
    return [expr {([lindex $w $high] - [lindex $w $low])
        / ([lindex $v $high] - [lindex $v $low])}]
}

# I_out / (dI_out/dV_out) at v0, in V
proc mirror_measure::early_v {vout iout v0} {
    set g [conductance $vout $iout $v0]
    set i [interp $vout $iout $v0]
    if {$i <= 0.0} {
        error "mirror_measure: the output current at $v0 V is $i A, not\
            positive"
    }
    if {$g <= 0.0} {
        error "mirror_measure: the output conductance at $v0 V is $g S,\
            not positive"
    }
    return [expr {$i / $g}]
}

# 100 (iout / (ratio iin) - 1)
proc mirror_measure::ratio_signed_pct {iout iin ratio} {
    set output [number iout $iout]
    set input  [positive iin $iin]
    set drawn  [positive ratio $ratio]
    return [expr {100.0 * ($output / ($drawn * $input) - 1.0)}]
}

# 100 |iout / (ratio iin) - 1|
proc mirror_measure::ratio_error_pct {iout iin ratio} {
    return [expr {abs([ratio_signed_pct $iout $iin $ratio])}]
}

# vcomp / (ut (vd_src + vd_cas)), v_dssat normalised to U_T
proc mirror_measure::compliance_ratio {vcomp ut vd_src vd_cas} {
    set voltage [positive vcomp $vcomp]
    set thermal [positive ut $ut]
    set source  [positive vd_src $vd_src]
    set cascode [positive vd_cas $vd_cas]
    return [expr {$voltage / ($thermal * ($source + $cascode))}]
}

# ======================================================================
# Bench run
# ======================================================================

# compliance_ratio divides the compliance voltage by U_T times the sum
# of the source and cascode v_dssat, each from sqrt(4 IC + 1) + 3
# ("Definition of the Saturation Voltage Using the EKV Model", section
# 3). early_v is taken at that sum, the rule's compliance, and both
# ratio figures at VOUT = VDD / 2.
proc mirror_measure::post {dir vdd temp sizing} {
    set supply [positive "VDD" $vdd]
    set ut     [headroom::ut $temp]

    # Sizing keys
    foreach key {ratio {src ic} {cas ic}} {
        if {[catch {dict exists $sizing {*}$key} has] || !$has} {
            error "mirror_measure: the sizing has no '$key': $sizing"
        }
    }
    set ratio  [positive "ratio" [dict get $sizing ratio]]
    set vd_src [headroom::vdssat_approx [dict get $sizing src ic]]
    set vd_cas [headroom::vdssat_approx [dict get $sizing cas ic]]

    set sweep [read_sweep [file join $dir mirror.dat]]
    set vout  [dict get $sweep vout]
    set iout  [dict get $sweep iout]
    set iin   [dict get $sweep iin]

    # Sweep end at VDD, 1 mV tolerance
    set top [lindex $vout end]
    if {abs($top - $supply) > 1e-3} {
        error "mirror_measure: the sweep ends at $top V, not at VDD =\
            $supply V"
    }

    set vcomp [compliance $vout $iout]
    set mid   [expr {$supply / 2.0}]
    set output_mid [interp $vout $iout $mid]
    set input_mid  [interp $vout $iin $mid]

    # Output resistance at the rule's compliance
    set vrule [expr {$ut * ($vd_src + $vd_cas)}]

    return [dict create \
        compliance_ratio [compliance_ratio $vcomp $ut $vd_src $vd_cas] \
        early_v [early_v $vout $iout $vrule] \
        ratio_error_pct [ratio_error_pct $output_mid $input_mid $ratio] \
        ratio_signed_pct [ratio_signed_pct $output_mid $input_mid $ratio] \
        vcomp $vcomp vrule $vrule ut $ut vd_src $vd_src vd_cas $vd_cas \
        iout_mid $output_mid iin_mid $input_mid]
}

package provide mirror_measure 0.1
