# tb_vga_mc: figures of the Monte Carlo deck tb_vga_mc.spice from its per-sample RESULT lines and tone files.
namespace eval tb_vga_mc {
    variable mc 1
    variable extras {iq_gain_sigma_lo_db iq_gain_sigma_mid_db iq_gain_sigma_hi_db iq_phase_sigma_lo_deg
                     iq_phase_sigma_mid_deg iq_phase_sigma_hi_deg iq_gain_mean_db iq_phase_mean_deg vos_out_mean_mv
                     vos_out_max_abs_mv iq_gain_sigma_pairs_db iq_phase_sigma_pairs_deg vos_out_sigma_pairs_mv
                     ripple_iq_mv ripple_vos_mv samples_iq_gain_mid_db samples_iq_phase_mid_deg samples_vos_ip_mv}
    # samples that also run the dc sweep and the transient tone (the cross-checks' subset)
    variable n_sub 3
    # docs/hand-analysis.md section 8: |L0 / (1 + L)| of the loop at f and at 2f (figures t_1f, t_2f)
    variable t_1f 1.00
    variable t_2f 0.50
}

proc tb_vga_mc::tokens {ref tokens} {
    variable n_sub
    set vr3 [expr {[dict get $tokens vga_vr0] + 3 * [dict get $tokens vga_vr_step]}]
    return [dict create n_sub $n_sub \
                vc_list [join [list [dict get $tokens vga_vc_min] [format %.4g $vr3] [dict get $tokens vga_vc_max]]]]
}

proc tb_vga_mc::post {lines ref} {
    variable n_sub
    variable t_1f
    variable t_2f
    set f {}
    set r [bench::raw_dict $lines]
    if {![dict exists $r runs]} { return $f }
    set runs [dict get $r runs]
    set vos {}
    set vos_ip {}
    set sweep {}
    set iq {}
    foreach l $lines {
        set ok 1
        foreach v [lrange $l 1 end] { if {![bench::is_num $v]} { set ok 0 } }
        if {!$ok} continue
        switch -- [lindex $l 0] {
            sample { if {[llength $l] == 6} { lappend vos {*}[lrange $l 2 5]; lappend vos_ip [lindex $l 2] } }
            sweep { dict set sweep [lindex $l 1] [lrange $l 2 end] }
            iq { if {[llength $l] == 5} { dict lappend iq [lindex $l 2] [lrange $l 3 4] } }
        }
    }
    set vcs [lsort -real [dict keys $iq]]
    # every sample must have measured: a lost sample would bias the sigma
    if {[llength $vos_ip] != $runs || $runs < 2 || [llength $vcs] != 3} { return $f }
    foreach vc $vcs { if {[llength [dict get $iq $vc]] != $runs} { return $f } }
    set sg 0.0
    set sp 0.0
    foreach vc $vcs key {lo mid hi} {
        set dg [lmap p [dict get $iq $vc] {lindex $p 0}]
        set dp [lmap p [dict get $iq $vc] {lindex $p 1}]
        lassign [bench::mean_sigma $dg] mg s_g
        lassign [bench::mean_sigma $dp] mp s_p
        if {$s_g == 0} { puts stderr "bench: tb_vga_mc: all samples equal (seeding bug)"; return {} }
        dict set f iq_gain_sigma_${key}_db $s_g
        dict set f iq_phase_sigma_${key}_deg $s_p
        if {$s_g > $sg} { set sg $s_g; set gvals $dg; dict set f iq_gain_mean_db $mg }
        if {$s_p > $sp} { set sp $s_p; set pvals $dp; dict set f iq_phase_mean_deg $mp }
        if {$key eq "mid"} { set mid_g $dg; set mid_p $dp }
    }
    dict set f iq_gain_sigma_db $sg
    dict set f iq_phase_sigma_deg $sp
    # the four halves pooled: each is one draw of the same distribution
    lassign [bench::mean_sigma $vos] mv sv
    dict set f vos_out_sigma_mv [expr {$sv * 1e3}]
    dict set f vos_out_mean_mv [expr {$mv * 1e3}]
    dict set f vos_out_max_abs_mv [expr {1e3 * max(abs([tcl::mathfunc::min {*}$vos]), [tcl::mathfunc::max {*}$vos])}]
    # the reported sigmas again by the pairwise form (bench::sigma_pairs), as a check of what is reported
    dict set f iq_gain_sigma_pairs_db [bench::sigma_pairs $gvals]
    dict set f iq_phase_sigma_pairs_deg [bench::sigma_pairs $pvals]
    dict set f vos_out_sigma_pairs_mv [expr {1e3 * [bench::sigma_pairs $vos]}]
    # offset of half ip seen from its input: where the dc sweep (vcm -+ 10 mV, 1 mV steps) crosses vcm, times the
    # sweep's slope at the crossing, against the op-point offset; largest |difference| over samples
    set vcm [spec::cond vcm]
    set diff 0.0
    for {set k 0} {$k < min($n_sub, $runs)} {incr k} {
        if {![dict exists $sweep $k] || [llength [dict get $sweep $k]] != 9} { return {} }
        set ys [dict get $sweep $k]
        set xs {}
        for {set i 0} {$i <= 8} {incr i} { lappend xs [expr {$vcm - 10e-3 + $i * 2.5e-3}] }
        if {[catch {bench::crossing $xs $ys $vcm} vx]} { return {} }
        set i [expr {min(7, max(0, int(floor(($vx - [lindex $xs 0]) / 2.5e-3))))}]
        set g [expr {([lindex $ys [expr {$i + 1}]] - [lindex $ys $i]) / 2.5e-3}]
        set diff [expr {max($diff, abs(-($vx - $vcm) * $g - [lindex $vos_ip $k]))}]
    }
    dict set f vos_diff_mv [expr {$diff * 1e3}]
    # the I/Q match at VR3 again from the transient tones (first n_sub samples), against the ac of the same sample
    set per [expr {1.0 / [spec::cond f_tone]}]
    set dgd 0.0
    set dpd 0.0
    set rundir [dict get $bench::context rundir]
    for {set k 0} {$k < min($n_sub, $runs)} {incr k} {
        set file [file join $rundir tone_$k.txt]
        if {![file exists $file]} { return {} }
        # one period (the last of 4) of each output
        lassign [bench::table_window $file [expr {3 * $per - 1e-13}] [expr {4 * $per - 1e-13}] 4] a b c d
        if {[llength $a] < 100} { return {} }
        lassign [bench::first_harmonic [lmap x $a y $b {expr {$x - $y}}]] ir ii
        lassign [bench::first_harmonic [lmap x $c y $d {expr {$x - $y}}]] qr qi
        set g [expr {20 * log10(hypot($ir, $ii) / hypot($qr, $qi))}]
        set p [expr {180 / acos(-1) * (atan2($ii, $ir) - atan2($qi, $qr))}]
        if {$p > 180} { set p [expr {$p - 360}] }
        if {$p < -180} { set p [expr {$p + 360}] }
        set dgd [expr {max($dgd, abs($g - [lindex $mid_g $k]))}]
        set dpd [expr {max($dpd, abs($p - [lindex $mid_p $k]))}]
    }
    dict set f iq_gain_tran_diff_db $dgd
    dict set f iq_phase_tran_diff_deg $dpd
    # Vc ripple by docs/hand-analysis.md section 8: 2 r (10 / ln 10) slope |L0 / (1 + L)|, slope = VR step over the
    # 6.02 dB of a tap; 2f from the I/Q errors at 3 sigma (r = 3 sqrt(eps^2 + phi^2)); f from the two channels'
    # offsets at 3.03 sigma (Rayleigh) had the squarer no AC coupling (r = 2 |V| / A, V = sqrt(2) sigma per channel)
    set slope_mv [expr {[spec::cond vga_vr_step] / (20 * log10(2.0)) * 1e3}]
    set kk [expr {2 * 10 / log(10.0) * $slope_mv}]
    set eps [expr {10 ** ($sg / 20) - 1}]
    set phi [expr {$sp * acos(-1) / 180}]
    dict set f ripple_iq_mv [expr {$kk * 3 * hypot($eps, $phi) * $t_2f}]
    set rf [expr {2 * 3.03 * sqrt(2.0) * $sv / [spec::cond vga_a_sq]}]
    dict set f ripple_vos_mv [expr {$kk * $rf * $t_1f}]
    dict set f samples_iq_gain_mid_db [bench::samples_text $mid_g]
    dict set f samples_iq_phase_mid_deg [bench::samples_text $mid_p]
    dict set f samples_vos_ip_mv [bench::samples_text [lmap v $vos_ip {expr {$v * 1e3}}]]
    return $f
}
