# tb_detector_sweep: figures of the deck tb_detector_sweep.spice (Vc against the input level by a stepped tone) from
# the waveform it writes (sweep.txt in the run folder). At each level: the mean of Vc, of vsq and of the supply
# current, and the peak-to-peak of the tone's part of Vc (tb_detector_enable::tone_part: its drift taken out), over
# the last det_t_win of the level (whole tone periods).
# The law is read as the input level (dB) against Vc, as the note reads the VGA's gain against Vc (flow/loglaw.tcl):
#   range_db        the input span within +-1.5 dB of the law's best straight line, to the band crossings
#                   interpolated beyond the run's ends (log_range and log_range_x; +-1 dB printed beside it)
#   conformance_db  the largest departure of the law from its own best line over a fixed window of input level,
#                   det_conf_width centred on the nominal intercept det_lvl_nom (loglaw::window_conformance), not
#                   over the range: a kink shrinks the range around itself and would never show there. A window
#                   that reaches past the run's levels or holds fewer than 3 levels leaves it unmeasured (the run
#                   fails) and says why on stderr
#   slope_mv_db     1 / the line's slope, in mV of Vc per dB of input (Vc falls as the input rises)
#   slope_var_pct   |slope / vga_slope_nom - 1| x 100 (the note's nominal slope; its spread is the slope variation)
#   intercept_db    the input level at Vc = vga_vr0 + 3 vga_vr_step (Vmid, 0.36 V) minus det_lvl_nom
# Cross-checks against tb_detector_enable of the same view and corner (another run: each level from enable, not
# stepped): vc_diff_db, the largest |Vc here - Vc there| at its three levels (the levels sit on the sweep's grids;
# interpolation reads them there), in dB of input at the nominal slope; idd_diff_pct, the supply current at its middle level against the
# one here (interpolated likewise).
source [file join $::spec::top flow loglaw.tcl]
# the waveform arithmetic of the detector benches (one copy)
source [file join [file dirname [info script]] tb_detector_enable.tcl]

namespace eval tb_detector_sweep {
    variable extras {range1_db err15_db lvl_range_lo_dbv lvl_range_hi_dbv vc_range_lo_v vc_range_hi_v ripple_max_mv
                     idd_max_ma levels_n level_step_db curve_vc_v_vs_level_dbv}
    variable reads tb_detector_enable
    variable reads_figures {vc_lo_v vc_mid_v vc_hi_v idd_mid_ma}
}

# The levels (dBV) of a run: det_lvl_min to det_lvl_max in det_lvl_step, or det_lvl_step_ci in CI's short form
# (short: 1 or 0 forces one grid; empty: the form's).
proc tb_detector_sweep::levels {{short ""}} {
    if {$short eq ""} { set short [spec::short_form] }
    set step [spec::cond [expr {$short ? "det_lvl_step_ci" : "det_lvl_step"}]]
    set out {}
    for {set l [spec::cond det_lvl_min]} {$l <= [spec::cond det_lvl_max] + 1e-9} {set l [expr {$l + $step}]} {
        lappend out $l
    }
    return $out
}

# The end time of the k-th level in time (the first is held to det_t_first, the others det_t_level each).
proc tb_detector_sweep::t_end {k} {
    return [expr {[spec::cond det_t_first] + $k * [spec::cond det_t_level]}]
}

proc tb_detector_sweep::tokens {ref tokens {short ""}} {
    set lv [lreverse [levels $short]]
    # no tone until det_t_quiet after enable (see the condition's note)
    set tq [expr {[spec::cond t_det_en] + [spec::cond det_t_quiet]}]
    set pwl [list 0 0 [format %.9g $tq] 0]
    set k 0
    foreach l $lv {
        set a [format %.6g [expr {10 ** ($l / 20.0)}]]
        set t0 [expr {$k == 0 ? $tq : [t_end [expr {$k - 1}]]}]
        lappend pwl [format %.9g [expr {$t0 + 1e-12}]] $a
        lappend pwl [format %.9g [t_end $k]] $a
        incr k
    }
    return [dict create amp_of_t "pwl(time, [join $pwl {, }])" t_stop [format %.9g [t_end [expr {[llength $lv] - 1}]]] \
        n_levels [llength $lv] solver [tb_detector_enable::solver]]
}

# Linear interpolation of ys at x over a curve whose xs rise.
proc tb_detector_sweep::interp {xs ys x} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys $i]
            return [expr {$y0 + ($x - $x0) * ([lindex $ys [expr {$i + 1}]] - $y0) / ($x1 - $x0)}]
        }
    }
    error "interp: $x outside the curve"
}

proc tb_detector_sweep::post {lines ref {short ""}} {
    set f {}
    set file [file join [dict get $bench::context rundir] sweep.txt]
    if {![file exists $file]} { return $f }
    lassign [tb_detector_enable::read_wave $file] ts vc vsq id
    set lv [levels $short]
    set win [spec::cond det_t_win]
    # the run steps down from the highest level (time index k holds level end-k); the figures take them rising
    set vcs {}
    set idds {}
    set rip {}
    set k [expr {[llength $lv] - 1}]
    foreach l $lv {
        set t1 [t_end $k]
        set w [tb_detector_enable::window $ts $vc [expr {$t1 - $win}] $t1]
        if {[llength $w] < 10} { return $f }
        lappend vcs [tb_detector_enable::mean $w]
        set wt [tb_detector_enable::window $ts $ts [expr {$t1 - $win}] $t1]
        lappend rip [lindex [tb_detector_enable::tone_part $wt $w [spec::cond f_tone]] 0]
        lappend idds [tb_detector_enable::mean [tb_detector_enable::window $ts $id [expr {$t1 - $win}] $t1]]
        incr k -1
    }
    dict set f curve_vc_v_vs_level_dbv [bench::curve_text $lv $vcs %.5g]
    # the form's levels (the datasheet's run line names them)
    dict set f levels_n [llength $lv]
    dict set f level_step_db [expr {[lindex $lv 1] - [lindex $lv 0]}]
    dict set f ripple_max_mv [expr {[tcl::mathfunc::max {*}$rip] * 1e3}]
    dict set f idd_max_ma [expr {[tcl::mathfunc::max {*}$idds] * 1e3}]
    # the fixed window of input level, its own line (apart from the range: it needs none)
    if {[catch {loglaw::window_conformance $vcs $lv [spec::cond det_lvl_nom] [spec::cond det_conf_width]} wc]} {
        puts stderr "bench: tb_detector_sweep: conformance_db not measured: $wc"
    } else {
        dict set f conformance_db [dict get $wc conf_db]
    }
    if {[catch {
        set r15 [loglaw::log_range $vcs $lv 1.5]
        set r1 [loglaw::log_range $vcs $lv 1.0]
    }]} { return $f }
    set m [dict get $r15 slope]
    set b [dict get $r15 intercept]
    dict set f range_db [dict get $r15 range_x_db]
    dict set f range1_db [dict get $r1 range_x_db]
    dict set f err15_db [dict get $r15 err]
    set lo [lindex $lv [dict get $r15 i_lo]]
    set hi [lindex $lv [dict get $r15 i_hi]]
    dict set f lvl_range_lo_dbv $lo
    dict set f lvl_range_hi_dbv $hi
    dict set f vc_range_lo_v [dict get $r15 lo]
    dict set f vc_range_hi_v [dict get $r15 hi]
    set slope [expr {abs(1e3 / $m)}]
    dict set f slope_mv_db $slope
    dict set f slope_var_pct [expr {abs($slope / [spec::cond vga_slope_nom] - 1) * 100}]
    # the level at Vc = Vmid: Vc falls as the level rises, so read the curve with Vc rising
    set vmid [expr {[spec::cond vga_vr0] + 3 * [spec::cond vga_vr_step]}]
    dict set f intercept_db [expr {[interp [lreverse $vcs] [lreverse $lv] $vmid] - [spec::cond det_lvl_nom]}]
    # against the enable bench
    set d 0.0
    foreach name {lo mid hi} {
        set here [interp $lv $vcs [spec::cond det_lvl_$name]]
        set d [expr {max($d, abs($here - [dict get $ref vc_${name}_v]) / ([spec::cond vga_slope_nom] * 1e-3))}]
    }
    dict set f vc_diff_db $d
    set i_here [interp $lv $idds [spec::cond det_lvl_mid]]
    dict set f idd_diff_pct [expr {([dict get $ref idd_mid_ma] / ($i_here * 1e3) - 1) * 100}]
    return $f
}
