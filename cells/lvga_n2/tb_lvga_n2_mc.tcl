# tb_lvga_n2_mc: figures of the Monte Carlo deck tb_lvga_n2_mc.spice from its per-sample RESULT lines
# (flow/bench.tcl runs the deck with mismatch on, seed mc_seed and `runs` samples, and calls post).
namespace eval tb_lvga_n2_mc {
    variable mc 1
    variable extras {vos_mean_mv vos_hi_sigma_mv vos_lo_sigma_mv vos_max_abs_mv step_mean_db step_open_sigma_db
                     step_open_mean_db step_sigma_dc_db samples_vos_hi_mv samples_vos_lo_mv samples_step_db}
}

proc tb_lvga_n2_mc::post {lines ref} {
    set cols {vos_hi vos_lo g_hi g_lo go_hi go_lo res_hi res_lo vdc_hi vdc_lo gdc_hi gdc_lo}
    foreach c $cols { set $c {} }
    foreach l $lines {
        if {[lindex $l 0] ne "sample" || [llength $l] != 14} continue
        set ok 1
        foreach v [lrange $l 2 end] { if {![bench::is_num $v]} { set ok 0 } }
        # a servo that hit its bound leaves out off its nominal level: that sample did not measure
        if {!$ok || abs([lindex $l 8]) > 1e-4 || abs([lindex $l 9]) > 1e-4} continue
        foreach c $cols v [lrange $l 2 end] { lappend $c $v }
    }
    set f {}
    set n [llength $g_hi]
    set r [bench::raw_dict $lines]
    # every sample must have measured: a lost sample would bias the sigma
    if {$n < 2 || ![dict exists $r runs] || $n != [dict get $r runs]} { return $f }
    set step {}
    set step_open {}
    foreach a $g_hi b $g_lo ao $go_hi bo $go_lo {
        lappend step [expr {$a - $b}]
        lappend step_open [expr {$ao - $bo}]
    }
    lassign [bench::mean_sigma $vos_hi] m_hi s_hi
    lassign [bench::mean_sigma $vos_lo] m_lo s_lo
    lassign [bench::mean_sigma $step] m_st s_st
    lassign [bench::mean_sigma $step_open] m_op s_op
    # identical samples mean the seed was re-applied at every re-source: a bench bug, not a perfect circuit
    if {$s_hi == 0 || $s_lo == 0 || $s_st == 0} {
        puts stderr "bench: tb_lvga_n2_mc: all samples equal (seeding bug)"
        return $f
    }
    dict set f vos_hi_sigma_mv [expr {$s_hi * 1e3}]
    dict set f vos_lo_sigma_mv [expr {$s_lo * 1e3}]
    dict set f vos_sigma_mv [expr {max($s_hi, $s_lo) * 1e3}]
    dict set f vos_mean_mv [expr {(abs($m_hi) > abs($m_lo) ? $m_hi : $m_lo) * 1e3}]
    dict set f step_sigma_db $s_st
    # the dc-sweep offset against the Newton one; and the largest offset, which a sigma must stay well below
    set diff 0.0
    set big 0.0
    foreach a $vos_hi b $vos_lo c $vdc_hi d $vdc_lo {
        set diff [expr {max($diff, abs($c - $a), abs($d - $b))}]
        set big [expr {max($big, abs($a), abs($b))}]
    }
    dict set f vos_diff_mv [expr {$diff * 1e3}]
    dict set f vos_max_abs_mv [expr {$big * 1e3}]
    dict set f step_mean_db $m_st
    dict set f step_open_sigma_db $s_op
    dict set f step_open_mean_db $m_op
    # The step again from the dc-op gains: per sample against the AC step, and its sigma by the pairwise form
    # (not mean_sigma), against the reported one: a max, a mean or another quantity's sigma reported shows there.
    set step_dc {}
    set diff 0.0
    foreach a $gdc_hi b $gdc_lo s $step {
        lappend step_dc [expr {$a - $b}]
        set diff [expr {max($diff, abs($a - $b - $s))}]
    }
    dict set f step_mc_diff_db $diff
    set s_dc [bench::sigma_pairs $step_dc]
    dict set f step_sigma_dc_db $s_dc
    dict set f step_sigma_diff_db [expr {$s_dc - [dict get $f step_sigma_db]}]
    # per sample, in sample order, for plots: the offset of each Vc state and the step whose sigma is reported
    dict set f samples_vos_hi_mv [bench::samples_text [lmap v $vos_hi {expr {$v * 1e3}}]]
    dict set f samples_vos_lo_mv [bench::samples_text [lmap v $vos_lo {expr {$v * 1e3}}]]
    dict set f samples_step_db [bench::samples_text $step]
    return $f
}
