# tb_detector_mc: figures of the deck tb_detector_mc.spice (Monte Carlo of the detector, three levels per sample).
# make's full form runs it at mc_seed and at the further seeds of mc_seeds_other, mc_runs_full samples at each, in an
# ngspice per seed (flow/bench.tcl, `seeds`); CI's short form at mc_seed alone. The row figures are the worst over
# the seeds run (each seed's own figures are extras <figure>_s<seed> in the full form):
#   ripple_max_mv       the largest peak-to-peak ripple on Vc (its tone's part, drift taken out) over the samples
#                       and levels
#   intercept_sigma_db  sigma over a seed's samples of the input level at Vc = Vmid (0.36 V), read on the sample's
#                       own law between its two levels around it (linear in dB), in dB: the largest of the seeds'
#   conformance_max_db  the largest departure of the middle level from the line through the sample's two ends, in
#                       dB of input at the sample's own slope (the levels are 12 dB apart)
#   sigma_ratio         the intercept sigma by the pairwise formula (bench::sigma_pairs) over the reported one (the
#                       seed whose sigma is reported)
namespace eval tb_detector_mc {
    variable mc 1
    variable seeds mc_seeds_other
    variable extras {intercept_mean_db ripple_mean_mv conformance_mean_db slope_mean_mv_db samples_intercept_db
                     samples_ripple_mv}
    # each seed's own figures, in make's full form (the only form that runs the further seeds)
    if {![spec::short_form]} {
        foreach s [concat [spec::cond mc_seed] [split [spec::cond mc_seeds_other] ,]] {
            lappend extras ripple_max_mv_s$s intercept_sigma_db_s$s conformance_max_db_s$s
        }
    }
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

# The RESULT lines of each seed: a dict seed -> lines. Lines before any `seed` line (a run of one seed) belong to
# mc_seed.
proc tb_detector_mc::by_seed {lines} {
    set out [dict create]
    set s [spec::cond mc_seed]
    foreach l $lines {
        if {[lindex $l 0] eq "seed" && [llength $l] == 2} { set s [lindex $l 1]; dict set out $s {}; continue }
        dict lappend out $s $l
    }
    return $out
}

# The figures of one seed's samples ({vlo vmi vhi plo pmi phi} each): a dict icpt rip conf slopes (lists over the
# samples), or an empty dict when the samples are too few.
proc tb_detector_mc::sample_figures {samples} {
    if {[llength $samples] < 3} { return {} }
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
    return [dict create icpt $icpt rip $rip conf $conf slopes $slopes]
}

proc tb_detector_mc::post {lines ref} {
    set f {}
    set all [dict create icpt {} rip {} conf {} slopes {}]
    set worst_sigma ""
    dict for {seed sl} [by_seed $lines] {
        set r [bench::raw_dict $sl]
        set samples [lmap row [bench::rows $sl run 7 2] {lrange $row 1 end}]
        # a seed whose run count does not match its samples makes no figure at all
        if {![dict exists $r runs] || [llength $samples] != [dict get $r runs]} { return {} }
        set g [sample_figures $samples]
        if {![dict size $g]} { return {} }
        dict for {k v} $g { dict lappend all $k {*}$v }
        set sigma [lindex [bench::mean_sigma [dict get $g icpt]] 1]
        set rmax [tcl::mathfunc::max {*}[dict get $g rip]]
        set cmax [tcl::mathfunc::max {*}[dict get $g conf]]
        dict set f ripple_max_mv_s$seed $rmax
        dict set f intercept_sigma_db_s$seed $sigma
        dict set f conformance_max_db_s$seed $cmax
        if {$worst_sigma eq "" || $sigma > $worst_sigma} {
            set worst_sigma $sigma
            dict set f sigma_ratio [bench::ratio [bench::sigma_pairs [dict get $g icpt]] $sigma]
        }
        foreach {k v} [list ripple_max_mv $rmax conformance_max_db $cmax] {
            if {![dict exists $f $k] || $v > [dict get $f $k]} { dict set f $k $v }
        }
    }
    if {$worst_sigma eq ""} { return {} }
    dict set f intercept_sigma_db $worst_sigma
    dict set f intercept_mean_db [lindex [bench::mean_sigma [dict get $all icpt]] 0]
    dict set f ripple_mean_mv [lindex [bench::mean_sigma [dict get $all rip]] 0]
    dict set f conformance_mean_db [lindex [bench::mean_sigma [dict get $all conf]] 0]
    dict set f slope_mean_mv_db [lindex [bench::mean_sigma [dict get $all slopes]] 0]
    dict set f samples_intercept_db [bench::samples_text [dict get $all icpt]]
    dict set f samples_ripple_mv [bench::samples_text [dict get $all rip]]
    return $f
}
