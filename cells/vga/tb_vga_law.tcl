# tb_vga_law: figures of the deck tb_vga_law.spice from its RESULT lines (flow/bench.tcl runs the deck and calls
# post); tokens sets the deck's vcm and references from the tb_bias_dc result of the same view and corner.
source [file join $::spec::top flow loglaw.tcl]

namespace eval tb_vga_law {
    variable extras {range15_db err1_db vc_range_lo vc_range_hi gain_range_lo_db gain_range_hi_db
                     g1m_range_lo_db g1m_range_hi_db g1m_top_db vc_top slope_mv_db_1db vr0_v vr_step_mv vcm_v
                     vr1_v vr2_v vr3_v vr4_v vr5_v vr6_v idd_vc_v idd_lo_ua idd_range_lo_ua idd_range_hi_ua
                     idd_top_ua idd_zero_ua idd_vr6_ua window_top_v droop_min_db droop_max_db
                     curve_gain_db_vs_vc}
    # the references and vcm bias makes at this view and corner
    variable reads tb_bias_dc
    variable reads_figures {vr0_v vr1_v vr2_v vr3_v vr4_v vr5_v vr6_v vr_step_mv vcm_v}
}

proc tb_vga_law::tokens {ref tokens} {
    set out [dict create vcm_b [dict get $ref vcm_v]]
    foreach k {0 1 2 3 4 5 6} { dict set out vr${k}_b [dict get $ref vr${k}_v] }
    set vdd [dict get $tokens vdd]
    dict set out vc_win [expr {$vdd - [dict get $tokens vga_win_vc]}]
    dict set out vr6_win_end [expr {[dict get $ref vr6_v] + [dict get $tokens vga_win_span]}]
    # The extracted vga costs 12 ms a Newton iteration, 15 s an operating point (the schematic 0.3 s): on the pex
    # view the law is sampled at vga_vc_step_pex and the window at vga_win_step_pex (in CI's short form at the _ci
    # steps), and the second dc sweep of the law (the method's cross-check, judged on the schematic) is left out.
    set pex [expr {[dict get $bench::context view] eq "pex"}]
    set step [vc_step [dict get $bench::context view]]
    dict set out vc_step $step
    dict set out win_step [spec::cond [step_name win [dict get $bench::context view]]]
    set m {}
    if {!$pex} {
        set m [join [list {alter vip dc=$&vm} "dc vc 0 [dict get $tokens vga_vc_max] $step" \
            {let gdc = db((v(oip) - {$plot_p}.v(oip)) / (v(vip) - {$plot_p}.v(vip)))} {let k = 0} \
            {while k < length(gdc)} {  let x = v(vc)[k]} {  let y = gdc[k]} {  echo RESULT dcpt $&x $&y} \
            {  let k = k + 1} end] \n]
    }
    dict set out dc_law_m $m
    return $out
}

# The Vc step of the law in a view (see tokens).
proc tb_vga_law::vc_step {view} { return [spec::cond [step_name vc $view]] }

# The condition naming a step of the law (vc) or of the window sweep (win) in a view: the schematic's, the extracted
# view's, or in CI's short form (spec::short_form) the extracted view's coarser one.
proc tb_vga_law::step_name {what view} {
    if {$view ne "pex"} { return vga_${what}_step }
    return [expr {[spec::short_form] ? "vga_${what}_step_ci" : "vga_${what}_step_pex"}]
}

# The figures of one sampled law (xs Vc, ys gain in dB): the +-1 dB range (to the band crossings interpolated
# beyond the run's ends: a 20 mV grid would otherwise cut up to 1.4 dB a side) and its line, the conformance over the
# central 30 dB of the law (the points whose gain is within 15 dB of the middle of its span, against that line), the
# +-1.5 dB range and the slope of its line (the note's fit, section 2), falling steps. Used on the reported 1 MHz law
# and on the dc law alike, so their differences compare like with like.
proc tb_vga_law::law_figures {xs ys} {
    set f {}
    set r1 [loglaw::log_range $xs $ys 1.0]
    set r15 [loglaw::log_range $xs $ys 1.5]
    dict set f range_db [dict get $r1 range_x_db]
    dict set f range15_db [dict get $r15 range_x_db]
    dict set f err1_db [dict get $r1 err]
    dict set f r1 $r1
    set m [dict get $r1 slope]
    set b [dict get $r1 intercept]
    # the central 30 dB of the law's whole span (not of the range, which a kink would shrink around itself)
    set mid [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
    set conf 0.0
    foreach x $xs y $ys {
        if {abs($y - $mid) <= 15.0} { set conf [expr {max($conf, abs($y - ($m * $x + $b)))}] }
    }
    dict set f conformance_db $conf
    # dB/V -> mV/dB
    dict set f slope_mv_db [expr {1e3 / [dict get $r15 slope]}]
    dict set f slope_mv_db_1db [expr {1e3 / $m}]
    dict set f n_falling [dict get [bench::curve_figures $xs $ys] n_falling]
    return $f
}

proc tb_vga_law::slope_var {slope} {
    return [expr {abs($slope / [spec::cond vga_slope_nom] - 1) * 100}]
}

# droop over Vc: low-frequency law minus the 1 MHz law, its spread max - min
proc tb_vga_law::droop_var {glo g1m} {
    set d [lmap a $glo b $g1m {expr {$a - $b}}]
    return [list [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}] \
                [tcl::mathfunc::min {*}$d] [tcl::mathfunc::max {*}$d]]
}

# the value of a sampled curve at x (the sample nearest it: the curves share one Vc grid)
proc tb_vga_law::at {xs ys x} {
    set best 0
    for {set i 0} {$i < [llength $xs]} {incr i} {
        if {abs([lindex $xs $i] - $x) < abs([lindex $xs $best] - $x)} { set best $i }
    }
    return [lindex $ys $best]
}

# Where the top stage's share of the supply current, (idd - idd_zero) over its value at the first point (vr6 at
# bias's value), falls below 1 - drop while vr6 rises: the top of the window, linear between the samples.
proc tb_vga_law::window_top {xs ids zero drop} {
    set i0 [expr {[lindex $ids 0] - $zero}]
    set fs [lmap i $ids {expr {($i - $zero) / $i0}}]
    return [bench::crossing $xs $fs [expr {1 - $drop}]]
}

proc tb_vga_law::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    set xs {}
    set glo {}
    set g1m {}
    foreach l $lines {
        if {[lindex $l 0] eq "pt" && [llength $l] == 4 && [bench::is_num [lindex $l 2]] && [bench::is_num [lindex $l 3]]} {
            lappend xs [lindex $l 1]
            lappend glo [lindex $l 2]
            lappend g1m [lindex $l 3]
        }
    }
    lassign [bench::curve_points $lines dcpt] dxs gdc
    lassign [bench::curve_points $lines iddpt] ixs idds
    lassign [bench::curve_points $lines winpt] wxs wids
    foreach k {vr0_v vr1_v vr2_v vr3_v vr4_v vr5_v vr6_v vr_step_mv vcm_v} { catch { dict set f $k [dict get $ref $k] } }
    set nstep [expr {round([spec::cond vga_vc_max] / [vc_step [dict get $bench::context view]])}]
    catch {
        if {[llength $xs] != $nstep + 1} { error "law: [llength $xs] points" }
        set lf [law_figures $xs $g1m]
        set r1 [dict get $lf r1]
        foreach k {range_db range15_db err1_db conformance_db slope_mv_db slope_mv_db_1db n_falling} {
            dict set f $k [dict get $lf $k]
        }
        dict set f slope_var_pct [slope_var [dict get $lf slope_mv_db]]
        dict set f vc_range_lo [dict get $r1 lo]
        dict set f vc_range_hi [dict get $r1 hi]
        dict set f gain_range_lo_db [lindex $glo [dict get $r1 i_lo]]
        dict set f gain_range_hi_db [lindex $glo [dict get $r1 i_hi]]
        dict set f g1m_range_lo_db [lindex $g1m [dict get $r1 i_lo]]
        dict set f g1m_range_hi_db [lindex $g1m [dict get $r1 i_hi]]
        # the full tap: at the top of the sweep every stage passes its tail on, the last one to t0
        dict set f vc_top [lindex $xs end]
        dict set f gain_max_db [lindex $glo end]
        dict set f g1m_top_db [lindex $g1m end]
        lassign [droop_var $glo $g1m] dv dmin dmax
        dict set f droop_var_db $dv
        dict set f droop_min_db $dmin
        dict set f droop_max_db $dmax
        dict set f curve_gain_db_vs_vc [bench::curve_text $xs $g1m %.4g]
    }
    # the dc law (op points): the same figures by the same procedures, and their differences
    catch {
        if {[llength $dxs] != [llength $xs]} { error "dc law: [llength $dxs] points" }
        set d 0.0
        foreach a $glo b $gdc { set d [expr {max($d, abs($a - $b))}] }
        dict set f curve_diff_db $d
        set lf [law_figures $dxs $gdc]
        dict set f range_diff_db [expr {[dict get $lf range_db] - [dict get $f range_db]}]
        dict set f conformance_diff_db [expr {[dict get $lf conformance_db] - [dict get $f conformance_db]}]
        dict set f slope_diff_pct [expr {([dict get $lf slope_mv_db] / [dict get $f slope_mv_db] - 1) * 100}]
        dict set f slope_var_diff_pct [expr {[slope_var [dict get $lf slope_mv_db]] - [dict get $f slope_var_pct]}]
        dict set f mono_diff [expr {[dict get $lf n_falling] - [dict get $f n_falling]}]
        dict set f gain_max_diff_db [expr {[lindex $gdc end] - [dict get $f gain_max_db]}]
        dict set f droop_var_diff_db [expr {[lindex [droop_var $gdc $g1m] 0] - [dict get $f droop_var_db]}]
    }
    # supply current over Vc: the largest, where, and the values the transient cross-check compares with
    catch {
        if {[llength $ixs] != [llength $xs]} { error "idd: [llength $ixs] points" }
        set imax [tcl::mathfunc::max {*}$idds]
        dict set f idd_ua [expr {$imax * 1e6}]
        dict set f idd_vc_v [lindex $ixs [lsearch -exact $idds $imax]]
        dict set f idd_lo_ua [expr {[lindex $idds 0] * 1e6}]
        dict set f idd_top_ua [expr {[lindex $idds end] * 1e6}]
        dict set f idd_range_lo_ua [expr {[at $ixs $idds [dict get $f vc_range_lo]] * 1e6}]
        dict set f idd_range_hi_ua [expr {[at $ixs $idds [dict get $f vc_range_hi]] * 1e6}]
    }
    catch {
        set zero [dict get $r idd_zero]
        dict set f idd_zero_ua [expr {$zero * 1e6}]
        dict set f idd_vr6_ua [expr {[lindex $wids 0] * 1e6}]
        set top [window_top $wxs $wids $zero [spec::cond vga_win_drop]]
        dict set f window_top_v $top
        dict set f window_mv [expr {($top - [lindex $wxs 0]) * 1e3}]
    }
    catch { dict set f idd_off_na [expr {[dict get $r idd_off] * 1e9}] }
    catch { dict set f idd_off_diff_na [expr {([dict get $r idd_off_dc] - [dict get $r idd_off]) * 1e9}] }
    return $f
}
