# tb_detector_mc: figures of the deck tb_detector_mc.spice (Monte Carlo of the detector, three levels per sample).
#   ripple_max_mv       the largest peak-to-peak ripple on Vc (its tone's part, drift taken out) over the samples
#                       and levels
#   intercept_sigma_db  sigma over the samples of the input level at Vc = Vmid (0.36 V), read on the sample's own
#                       law between its two levels around it (linear in dB), in dB
#   conformance_max_db  the largest departure of the middle level from the line through the sample's two ends, in
#                       dB of input at the sample's own slope (the levels are 12 dB apart)
#   sigma_ratio         the intercept sigma by the pairwise formula (bench::sigma_pairs) over the reported one
namespace eval tb_detector_mc {
    variable mc 1
    variable extras {intercept_mean_db ripple_mean_mv conformance_mean_db slope_mean_mv_db samples_intercept_db
                     samples_ripple_mv}
}

proc tb_detector_mc::tokens {ref tokens} {
    set t1 [spec::cond det_t_first]
    set dt [spec::cond det_mc_t_lvl]
    set win [spec::cond det_t_win]
    set out {}
    foreach k {1 2 3} {
        set t [expr {$t1 + ($k - 1) * $dt}]
        dict set out t$k [format %.9g $t]
        dict set out w$k [format %.9g [expr {$t - $win}]]
    }
    return $out
}

proc tb_detector_mc::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    set samples [lmap row [bench::rows $lines run 7 2] {lrange $row 1 end}]
    if {![dict exists $r runs] || [llength $samples] != [dict get $r runs] || [llength $samples] < 3} { return $f }
    set lo [spec::cond det_lvl_lo]
    set mi [spec::cond det_lvl_mid]
    set hi [spec::cond det_lvl_hi]
    set vmid [expr {[spec::cond vga_vr0] + 3 * [spec::cond vga_vr_step]}]
    set icpt {}
    set rip {}
    set conf {}
    set slopes {}
    foreach s $samples {
        lassign $s vlo vmi vhi plo pmi phi
        # Vc falls as the level rises: between lo and mid, or mid and hi
        if {$vmid >= $vmi} {
            set l [expr {$lo + ($vlo - $vmid) / ($vlo - $vmi) * ($mi - $lo)}]
        } else {
            set l [expr {$mi + ($vmi - $vmid) / ($vmi - $vhi) * ($hi - $mi)}]
        }
        lappend icpt [expr {$l - [spec::cond det_lvl_nom]}]
        lappend rip [expr {max($plo, $pmi, $phi) * 1e3}]
        set slope [expr {($vlo - $vhi) / ($hi - $lo)}]
        lappend slopes [expr {$slope * 1e3}]
        lappend conf [expr {abs($vmi - ($vlo + $vhi) / 2) / $slope}]
    }
    lassign [bench::mean_sigma $icpt] m s
    dict set f intercept_mean_db $m
    dict set f intercept_sigma_db $s
    dict set f sigma_ratio [expr {$s > 0 ? [bench::sigma_pairs $icpt] / $s : "nan"}]
    dict set f ripple_max_mv [tcl::mathfunc::max {*}$rip]
    dict set f ripple_mean_mv [lindex [bench::mean_sigma $rip] 0]
    dict set f conformance_max_db [tcl::mathfunc::max {*}$conf]
    dict set f conformance_mean_db [lindex [bench::mean_sigma $conf] 0]
    dict set f slope_mean_mv_db [lindex [bench::mean_sigma $slopes] 0]
    dict set f samples_intercept_db [bench::samples_text $icpt]
    dict set f samples_ripple_mv [bench::samples_text $rip]
    return $f
}
