# tb_mux_mc: figures of the Monte Carlo deck tb_mux_mc.spice from its per-sample RESULT lines (flow/bench.tcl runs
# it with mismatch on, seed mc_seed and `runs` samples, and calls post).
#   offset_sigma_mv   the largest sigma of the offset over the three levels (which pair works differs among them)
#   offset_sigma_diff_mv  the same from the dc-sweep samples by the pairwise formula, minus it
namespace eval tb_mux_mc {
    variable mc 1
    variable extras {offset_sigma_level offset_mean_mv offset_max_abs_mv samples_offset_mv}
}

proc tb_mux_mc::levels {tokens} {
    return [list [dict get $tokens mux_off_lo] [dict get $tokens mux_route_vc] [dict get $tokens mux_vin_hi]]
}

proc tb_mux_mc::tokens {ref tokens} {
    set c {}
    set j 0
    foreach v [levels $tokens] {
        lappend c "  alter vvc dc=$v" "  op" "  let o = v(aout) - $v" "  echo RESULT s \$k $j \$&o" "  destroy all" \
            "  dc vvc $v $v 0.1" "  let o = v(aout) - $v" "  echo RESULT d \$k $j \$&o" "  destroy all"
        incr j
    }
    return [dict create level_loop [join $c \n]]
}

proc tb_mux_mc::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    # tag,level -> list of offsets in mV, in sample order
    set d {}
    set count {}
    foreach l $lines {
        if {[lindex $l 0] in {s d} && [llength $l] == 4} {
            lassign $l tag k j o
            dict lappend d $tag,$j [expr {$o * 1e3}]
            dict set count $tag $j $k 1
        }
    }
    if {![dict exists $r runs]} { return $f }
    set n [dict get $r runs]
    foreach tag {s d} {
        foreach j {0 1 2} {
            if {![dict exists $count $tag $j] || [dict size [dict get $count $tag $j]] != $n} { return $f }
        }
    }
    if {$n < 2} { return $f }
    set worst -1.0
    set wj 0
    foreach j {0 1 2} {
        lassign [bench::mean_sigma [dict get $d s,$j]] m s
        if {$s > $worst} { set worst $s; set wj $j; set wm $m }
    }
    if {$worst == 0} { puts stderr "bench: tb_mux_mc: all samples equal (seeding bug)"; return $f }
    set lv [levels [dict create mux_off_lo [spec::cond mux_off_lo] mux_route_vc [spec::cond mux_route_vc] \
                        mux_vin_hi [spec::cond mux_vin_hi]]]
    dict set f offset_sigma_mv $worst
    dict set f offset_sigma_level [lindex $lv $wj]
    dict set f offset_mean_mv $wm
    set all [concat {*}[lmap j {0 1 2} {dict get $d s,$j}]]
    dict set f offset_max_abs_mv [tcl::mathfunc::max {*}[lmap x $all {expr {abs($x)}}]]
    set worst_dc 0.0
    foreach j {0 1 2} { set worst_dc [expr {max($worst_dc, [bench::sigma_pairs [dict get $d d,$j]])}] }
    dict set f offset_sigma_diff_mv [expr {$worst_dc - $worst}]
    dict set f samples_offset_mv [bench::samples_text [dict get $d s,$wj]]
    return $f
}
