# tb_bias_mc: figures of the Monte Carlo deck tb_bias_mc.spice from its per-sample RESULT lines (flow/bench.tcl runs
# it with mismatch on, seed mc_seed and `runs` samples, and calls post).
namespace eval tb_bias_mc {
    variable mc 1
    variable extras {vr_step_mean_mv vref_mean_v trim_step_sigma_code samples_vr_step_mv samples_vref_v}
}

proc tb_bias_mc::tokens {ref tokens} {
    set vdd [dict get $tokens vdd]
    set c {}
    for {set code 0} {$code < 16} {incr code} {
        foreach b {0 1 2 3} { lappend c "  alter vt$b dc=[expr {($code >> $b) & 1 ? $vdd : 0}]" }
        lappend c "  op" "  echo RESULT c \$k $code \$&v(vref)" "  destroy all"
        lappend c "  dc vsup $vdd $vdd 0.1" "  let a = v(vref)" "  echo RESULT e \$k $code \$&a" "  destroy all"
    }
    return [dict create code_loop [join $c \n]]
}

# per sample: {vr0 vr6} of tag s/d; {code vref} of tag c/e -> dicts keyed by sample
proc tb_bias_mc::collect {lines} {
    set out {}
    foreach l $lines {
        set tag [lindex $l 0]
        if {$tag in {s d} && [llength $l] == 4} { dict set out $tag [lindex $l 1] [lrange $l 2 3] }
        if {$tag in {c e} && [llength $l] == 4} { dict set out $tag [lindex $l 1] [lindex $l 2] [lindex $l 3] }
    }
    return $out
}

# the trim steps in dB of one sample's 16 codes
proc tb_bias_mc::steps {codes} {
    set out {}
    for {set c 0} {$c < 15} {incr c} {
        lappend out [expr {10 * log10([dict get $codes [expr {$c + 1}]] / [dict get $codes $c])}]
    }
    return $out
}

proc tb_bias_mc::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    set d [collect $lines]
    foreach t {s d c e} { if {![dict exists $d $t]} { return $f } }
    set n [dict size [dict get $d s]]
    if {$n < 2 || ![dict exists $r runs] || $n != [dict get $r runs]} { return $f }
    foreach t {d c e} { if {[dict size [dict get $d $t]] != $n} { return $f } }
    set step {}
    set step_dc {}
    set vref {}
    set vref_dc {}
    set st {}
    set st_dc {}
    dict for {k v} [dict get $d s] {
        lassign $v a b
        lappend step [expr {($b - $a) / 6 * 1e3}]
        lassign [dict get $d d $k] a b
        lappend step_dc [expr {($b - $a) / 6 * 1e3}]
        set codes [dict get $d c $k]
        set codes_dc [dict get $d e $k]
        if {[dict size $codes] != 16 || [dict size $codes_dc] != 16} { return $f }
        lappend vref [dict get $codes 8]
        lappend vref_dc [dict get $codes_dc 8]
        lappend st [steps $codes]
        lappend st_dc [steps $codes_dc]
    }
    lassign [bench::mean_sigma $step] m_step s_step
    lassign [bench::mean_sigma $vref] m_vref s_vref
    if {$s_step == 0 || $s_vref == 0} { puts stderr "bench: tb_bias_mc: all samples equal (seeding bug)"; return $f }
    dict set f vr_step_sigma_pct [expr {$s_step / $m_step * 100}]
    dict set f vr_step_mean_mv $m_step
    # Vref as intercept: 10 log10 of each sample against the mean
    set vref_db [lmap v $vref {expr {10 * log10($v / $m_vref)}}]
    dict set f vref_sigma_db [lindex [bench::mean_sigma $vref_db] 1]
    dict set f vref_mean_v $m_vref
    # the trim step: the largest sigma over the 15 steps
    set worst 0.0
    set worst_code 0
    for {set c 0} {$c < 15} {incr c} {
        set s [lindex [bench::mean_sigma [lmap x $st {lindex $x $c}]] 1]
        if {$s > $worst} { set worst $s; set worst_code $c }
    }
    dict set f trim_step_sigma_db $worst
    dict set f trim_step_sigma_code $worst_code
    # cross-checks: the same three sigmas from the dc-sweep samples, by the pairwise formula
    set m_dc [expr {[tcl::mathop::+ {*}$vref_dc] / double($n)}]
    dict set f vr_step_sigma_diff_pct [expr {[bench::sigma_pairs $step_dc] / $m_step * 100 - [dict get $f vr_step_sigma_pct]}]
    dict set f vref_sigma_diff_db [expr {[bench::sigma_pairs [lmap v $vref_dc {expr {10 * log10($v / $m_dc)}}]] - [dict get $f vref_sigma_db]}]
    set worst_dc 0.0
    for {set c 0} {$c < 15} {incr c} {
        set worst_dc [expr {max($worst_dc, [bench::sigma_pairs [lmap x $st_dc {lindex $x $c}]])}]
    }
    dict set f trim_step_sigma_diff_db [expr {$worst_dc - $worst}]
    dict set f samples_vr_step_mv [bench::samples_text $step]
    dict set f samples_vref_v [bench::samples_text $vref]
    return $f
}
