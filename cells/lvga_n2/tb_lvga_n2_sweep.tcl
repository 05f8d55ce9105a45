# tb_lvga_n2_sweep: figures of the deck tb_lvga_n2_sweep.spice from its RESULT lines (flow/bench.tcl runs the deck
# and calls post), checked against the tb_lvga_n2_ac result of the same view and corner.
namespace eval tb_lvga_n2_sweep {
    variable extras {step_sweep_db sweep_gain_lo_db sweep_gain_hi_db vc10 vc90 n_falling_dc lindev_dc_db
                     curve_gain_db_vs_vc}
    # its end points are compared with these gains of tb_lvga_n2_ac (end_diff_db)
    variable reads tb_lvga_n2_ac
    variable reads_figures {gain_lo_db gain_hi_db}
}

# The AC curve (pt) gives the reported figures; the curve from DC op points (dcpt) goes through the same
# bench::curve_figures, and the differences judge the AC one (lvga_curve_xcheck, lvga_lindev_xcheck,
# lvga_mono_xcheck).
proc tb_lvga_n2_sweep::post {lines ref} {
    set f {}
    set n [expr {round(([spec::cond vc_hi] - [spec::cond vc_lo]) / [spec::cond vc_step]) + 1}]
    lassign [bench::curve_points $lines pt] xs ys
    if {[llength $xs] != $n} { return $f }
    set c [bench::curve_figures $xs $ys]
    foreach {from to} {n_falling n_falling step step_sweep_db first sweep_gain_lo_db last sweep_gain_hi_db
                       x10 vc10 x90 vc90 lindev lindev_db} {
        if {[dict exists $c $from]} { dict set f $to [dict get $c $from] }
    }
    set y0 [lindex $ys 0]
    # the first point is tb_lvga_n2_ac's vc_lo state, the last its vc_hi state: run backwards, both differ by the step
    catch {
        dict set f end_diff_db [expr {max(abs($y0 - [dict get $ref gain_lo_db]),
                                          abs([lindex $ys end] - [dict get $ref gain_hi_db]))}]
    }
    dict set f curve_gain_db_vs_vc [bench::curve_text $xs $ys %.3f]

    # The DC curve must cover the same Vc points in the same order (a hundredth of a step for the dc sweep's
    # accumulated rounding); otherwise the differences stay unmeasured.
    lassign [bench::curve_points $lines dcpt] xd yd
    if {[llength $xd] != $n} { return $f }
    set diff 0.0
    foreach x $xs y $ys a $xd b $yd {
        if {abs($x - $a) > 0.01 * [spec::cond vc_step]} { return $f }
        set diff [expr {max($diff, abs($b - $y))}]
    }
    dict set f curve_diff_db $diff
    set fd [bench::curve_figures $xd $yd]
    dict set f n_falling_dc [dict get $fd n_falling]
    dict set f mono_diff [expr {[dict get $fd n_falling] - [dict get $f n_falling]}]
    catch { dict set f lindev_dc_db [dict get $fd lindev] }
    catch { dict set f lindev_diff_db [expr {[dict get $fd lindev] - [dict get $f lindev_db]}] }
    return $f
}
