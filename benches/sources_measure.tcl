# ----------------------------------------------------------------------
# sources_measure.tcl: figures of the cascode sources bench
# ----------------------------------------------------------------------

package require Tcl 8.6
package require headroom
package require mirror_measure 0.1
package provide sources_measure 0.1

namespace eval sources_measure {}

# ======================================================================
# Sweep file
# ======================================================================

# sources.dat as {vout i1 i2}: a header naming v-sweep, i1 and i2 and
# the rows that mirror_measure reads, the swept voltage rising from the
# rail of the tile's sources
proc sources_measure::read_sweep {path} {
    if {![file readable $path]} {
        error "sources_measure: no sweep file $path"
    }
    set channel [open $path]
    set first [gets $channel]
    close $channel
    set header [regexp -all -inline {\S+} $first]
    if {$header ne {v-sweep i1 i2}} {
        error "sources_measure: $path has the header '[join $header]', not 'v-sweep i1 i2'"
    }
    set sweep [mirror_measure::read_sweep $path]
    return [list [dict get $sweep vout] [dict get $sweep iout] [dict get $sweep iin]]
}

# ======================================================================
# Figures
# ======================================================================

# The lower of two branch figures, as {value branch}; a tie goes to
# branch 1
proc sources_measure::worse {first second} {
    if {$second < $first} {
        return [list $second 2]
    }
    return [list $first 1]
}

# early_v of each branch at the rule's compliance U_T (vd_src + vd_cas),
# the worse of the two, and the signed error of i2 / i1 against the
# ratio at VDD / 2
proc sources_measure::post {dir vdd temp vd_src vd_cas ratio} {
    lassign [read_sweep [file join $dir sources.dat]] vout i1 i2
    if {abs([lindex $vout end] - $vdd) > 1e-3} {
        error "sources_measure: the sweep ends at [lindex $vout end] V, not at VDD = $vdd V"
    }
    set ut [headroom::ut $temp]
    set vrule [expr {$ut * ($vd_src + $vd_cas)}]
    set early_1 [mirror_measure::early_v $vout $i1 $vrule]
    set early_2 [mirror_measure::early_v $vout $i2 $vrule]
    lassign [worse $early_1 $early_2] early branch

    set mid [expr {$vdd / 2.0}]
    set signed [mirror_measure::ratio_signed_pct \
        [mirror_measure::interp $vout $i2 $mid] \
        [mirror_measure::interp $vout $i1 $mid] $ratio]
    return [dict create early_v $early early_branch $branch \
        early_v_1 $early_1 early_v_2 $early_2 vrule $vrule \
        ratio_signed_pct $signed]
}
