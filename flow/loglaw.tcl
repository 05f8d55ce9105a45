# loglaw.tcl: the best straight line of a log law and the range it holds within a band: the method of
# docs/hand-analysis.md section 2, used by the design note (hand/hand.tcl) and by the benches that measure a law.
#   source [file join $top flow loglaw.tcl]
#   loglaw::fit XS YS              least-squares line: {slope intercept}
#   loglaw::log_range XS YS BAND   dict range_db slope lo hi err (and i_lo i_hi, the run's first and last index)
#   loglaw::window_conformance XS YS CENTRE WIDTH
#                                  dict conf_db slope intercept lo hi n: the largest |error| against the best line
#                                  of the points whose y lies in a fixed window CENTRE +- WIDTH/2
namespace eval loglaw {
    namespace export fit log_range window_conformance
}

# Least-squares line through points (xs, ys): {slope intercept}.
proc loglaw::fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    set m [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list $m [expr {($sy - $m * $sx) / $n}]]
}

# The log range of a curve (xs Vc in V, ys gain in dB) within +-band dB of its best straight line: start from a
# line through the middle 40 % of the gain span, take the contiguous run of points around the centre that stays within the
# band, refit the line on that run, repeat until the run no longer changes. Returns a dict: range_db (the gain
# span of the run), slope (dB/V), intercept (dB), lo hi (Vc ends), i_lo i_hi (their indices), err (largest
# |error| inside), range_x_db (the span between the interpolated band crossings beyond the run's ends).
proc loglaw::log_range {xs ys band} {
    set n [llength $xs]
    # the first line goes through the middle 40 % of the gain span (the curve is monotonic in Vc, rising or falling):
    # from the first point inside it to the last
    set ymin [tcl::mathfunc::min {*}$ys]
    set span [expr {[tcl::mathfunc::max {*}$ys] - $ymin}]
    set i0 -1
    set i1 -1
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {[lindex $ys $i] - $ymin}]
        if {$y >= 0.3 * $span && $y <= 0.7 * $span} {
            if {$i0 < 0} { set i0 $i }
            set i1 $i
        }
    }
    if {$i1 - $i0 < 2} { error "loglaw: log_range: no middle part in the curve" }
    set run {}
    for {set iter 0} {$iter < 20} {incr iter} {
        lassign [fit [lrange $xs $i0 $i1] [lrange $ys $i0 $i1]] m b
        set c [expr {($i0 + $i1) / 2}]
        set lo $c
        while {$lo > 0 && abs([lindex $ys [expr {$lo - 1}]] - ($m * [lindex $xs [expr {$lo - 1}]] + $b)) <= $band} { incr lo -1 }
        set hi $c
        while {$hi < $n - 1 && abs([lindex $ys [expr {$hi + 1}]] - ($m * [lindex $xs [expr {$hi + 1}]] + $b)) <= $band} { incr hi }
        if {[list $lo $hi] eq $run || $hi - $lo < 2} break
        set run [list $lo $hi]
        set i0 $lo
        set i1 $hi
    }
    set err 0.0
    for {set i $lo} {$i <= $hi} {incr i} {
        set err [expr {max($err, abs([lindex $ys $i] - ($m * [lindex $xs $i] + $b)))}]
    }
    # the run's ends moved to where the error reaches the band, linear between the last point inside and the first
    # outside: a range that does not jump by a whole grid step when the sampling is coarse
    set ylo [band_end $xs $ys $m $b $band $lo [expr {$lo - 1}]]
    set yhi [band_end $xs $ys $m $b $band $hi [expr {$hi + 1}]]
    return [dict create range_db [expr {abs([lindex $ys $hi] - [lindex $ys $lo])}] slope $m intercept $b \
                range_x_db [expr {abs($yhi - $ylo)}] \
                lo [lindex $xs $lo] hi [lindex $xs $hi] i_lo $lo i_hi $hi err $err]
}

# The conformance over a fixed window of y (a datasheet's error over a stated input range, not over a range the
# curve itself defines, which shrinks around a kink and so cannot show it): the points whose y lies within
# CENTRE +- WIDTH/2, their least-squares line (y on x), and the largest |y - line| among them. Returns a dict
# conf_db, slope, intercept, lo hi (the least and greatest y of those points) and n (their count). An error, with
# its reason, when the window reaches past the least or greatest y of the curve (the figure would be taken over
# less than the window) or holds fewer than 3 points (a line through two has no error).
proc loglaw::window_conformance {xs ys centre width} {
    if {[llength $xs] != [llength $ys] || ![llength $ys]} { error "loglaw: window_conformance: [llength $xs] x and [llength $ys] y values" }
    set wlo [expr {$centre - $width / 2.0}]
    set whi [expr {$centre + $width / 2.0}]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    # 1e-9: a window end on a grid point counts as inside
    if {$wlo < $ymin - 1e-9 || $whi > $ymax + 1e-9} {
        error "loglaw: window_conformance: the window [format %.6g $wlo] .. [format %.6g $whi] is not inside the curve's [format %.6g $ymin] .. [format %.6g $ymax]"
    }
    set cx {}
    set cy {}
    foreach x $xs y $ys {
        if {$y >= $wlo - 1e-9 && $y <= $whi + 1e-9} { lappend cx $x; lappend cy $y }
    }
    if {[llength $cy] < 3} {
        error "loglaw: window_conformance: [llength $cy] point(s) in the window [format %.6g $wlo] .. [format %.6g $whi], 3 needed"
    }
    lassign [fit $cx $cy] m b
    set conf 0.0
    foreach x $cx y $cy { set conf [expr {max($conf, abs($y - ($m * $x + $b)))}] }
    return [dict create conf_db $conf slope $m intercept $b lo [tcl::mathfunc::min {*}$cy] hi [tcl::mathfunc::max {*}$cy] \
                n [llength $cy]]
}

# y where the error against the line m x + b reaches +-band between point i (inside) and point o (outside, or no
# such point: then y at i)
proc loglaw::band_end {xs ys m b band i o} {
    set yi [lindex $ys $i]
    if {$o < 0 || $o >= [llength $xs]} { return $yi }
    set yo [lindex $ys $o]
    set ei [expr {$yi - ($m * [lindex $xs $i] + $b)}]
    set eo [expr {$yo - ($m * [lindex $xs $o] + $b)}]
    set edge [expr {$eo >= 0 ? $band : -$band}]
    if {$eo == $ei} { return $yi }
    set t [expr {($edge - $ei) / ($eo - $ei)}]
    return [expr {$yi + $t * ($yo - $yi)}]
}
