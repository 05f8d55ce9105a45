# tb_vga_tran: figures of the deck tb_vga_tran.spice from its RESULT lines (flow/bench.tcl runs the deck and calls
# post), checked against the tb_vga_law result of the same view and corner; tokens writes the tones and the
# window staircase from that result.
namespace eval tb_vga_tran {
    variable extras {amp_rlo_mv amp_rhi_mv amp_top_mv tone_rlo_db tone_rhi_db tone_top_db idd_tran_rlo_ua
                     idd_tran_rhi_ua idd_tran_top_ua window_tran_mv}
    variable reads tb_vga_law
    variable reads_figures {vr0_v vr1_v vr2_v vr3_v vr4_v vr5_v vr6_v vcm_v vc_range_lo vc_range_hi vc_top
                            g1m_range_lo_db g1m_range_hi_db g1m_top_db idd_range_lo_ua idd_range_hi_ua idd_top_ua
                            idd_ua window_top_v window_mv}
    # the Vc points of the tones: name -> the tb_vga_law figures of its Vc and of its 1 MHz gain
    variable points {rlo {vc_range_lo g1m_range_lo_db} rhi {vc_range_hi g1m_range_hi_db} top {vc_top g1m_top_db}}
    # window staircase: level time, edge, the offsets about the window top, the averaging interval's length
    variable t_level 1e-6
    variable t_edge 10e-9
    variable t_avg 0.4e-6
    variable win_offset 0.005
}

proc tb_vga_tran::tokens {ref tokens} {
    variable points
    variable t_level
    variable t_edge
    variable t_avg
    variable win_offset
    set out [dict create vcm_b [dict get $ref vcm_v]]
    foreach k {0 1 2 3 4 5 6} { dict set out vr${k}_b [dict get $ref vr${k}_v] }
    set vcm [dict get $ref vcm_v]
    set s {}
    dict for {name keys} $points {
        lassign $keys vck gk
        set vc [dict get $ref $vck]
        set a [expr {[dict get $tokens vga_a_out] / 10 ** ([dict get $ref $gk] / 20.0)}]
        lappend s "alter @vc\[pwl\] = \[ 0 $vc 1 $vc \]" "alter @vip\[sin\] = \[ $vcm $a [dict get $tokens f_tone] \]" \
            "tran \$&tmax \$&tstop 0 \$&tmax" \
            "meas tran vmax max v(oip) from=\$&tfrom to=\$&tstop" "meas tran vmin min v(oip) from=\$&tfrom to=\$&tstop" \
            "let amp = (vmax - vmin) / 2" "echo RESULT amp_$name \$&amp" "echo RESULT ain_$name $a" \
            "meas tran isup avg i(vsup) from=\$&tfrom to=\$&tstop" "let idd = -isup" "echo RESULT idd_$name \$&idd" \
            "destroy all"
    }
    dict set out tones [join $s \n]
    # the staircase: vr6 and Vc at vdd, then vr6 at bias's VR6, window top -+ offset
    set vdd [dict get $tokens vdd]
    set top [dict get $ref window_top_v]
    set vcw [expr {$vdd - [dict get $tokens vga_win_vc]}]
    # the off level first: its op at t = 0 is exact, where turning the pair off at 1 us left the halves' tail
    # mirrors still discharging (201 against 180 uA at tt); turning on settles within the level
    set levels [list [list $vdd $vdd] [list [dict get $ref vr6_v] $vcw] [list [expr {$top - $win_offset}] $vcw] \
                    [list [expr {$top + $win_offset}] $vcw]]
    set pv {}
    set pc {}
    set m {}
    set k 0
    foreach lv $levels {
        lassign $lv v6 vc
        set t0 [expr {$k * $t_level}]
        set t1 [expr {($k + 1) * $t_level}]
        lappend pv [expr {$k == 0 ? 0 : $t0 + $t_edge}] $v6 $t1 $v6
        lappend pc [expr {$k == 0 ? 0 : $t0 + $t_edge}] $vc $t1 $vc
        lappend m "meas tran iw$k avg i(vsup) from=[expr {$t1 - $t_avg}] to=$t1" "let idd = -iw$k" "echo RESULT idd_w$k \$&idd"
        incr k
    }
    dict set out win_vr6_pwl [join $pv]
    dict set out win_vc_pwl [join $pc]
    dict set out win_tstop [expr {$k * $t_level}]
    dict set out win_means [join $m \n]
    return $out
}

proc tb_vga_tran::post {lines ref} {
    variable points
    variable win_offset
    set r [bench::raw_dict $lines]
    set f {}
    # tones: the gain by the tone minus the AC gain at the same Vc, the largest |difference| (signed)
    catch {
        set worst 0.0
        dict for {name keys} $points {
            set g [expr {20 * log10([dict get $r amp_$name] / [dict get $r ain_$name])}]
            dict set f amp_${name}_mv [expr {[dict get $r amp_$name] * 1e3}]
            dict set f tone_${name}_db $g
            set d [expr {$g - [dict get $ref [lindex $keys 1]]}]
            if {abs($d) > abs($worst)} { set worst $d }
        }
        dict set f tone_diff_db $worst
    }
    # supply current: each point's transient mean against tb_vga_law's dc sweep at the same Vc, and the reported
    # (largest over Vc) against the largest of the three means; the signed difference of the largest size, in %
    catch {
        set worst 0.0
        set trs {}
        foreach name {rlo rhi top} key {idd_range_lo_ua idd_range_hi_ua idd_top_ua} {
            set tr [expr {[dict get $r idd_$name] * 1e6}]
            dict set f idd_tran_${name}_ua $tr
            lappend trs $tr
            set d [expr {100.0 * ($tr / [dict get $ref $key] - 1)}]
            if {abs($d) > abs($worst)} { set worst $d }
        }
        set d [expr {100.0 * ([tcl::mathfunc::max {*}$trs] / [dict get $ref idd_ua] - 1)}]
        if {abs($d) > abs($worst)} { set worst $d }
        dict set f idd_diff_pct $worst
    }
    # window: the 1 % crossing interpolated between the two levels about the window top
    catch {
        set zero [dict get $r idd_w0]
        set i0 [expr {[dict get $r idd_w1] - $zero}]
        set f1 [expr {([dict get $r idd_w2] - $zero) / $i0}]
        set f2 [expr {([dict get $r idd_w3] - $zero) / $i0}]
        set top [dict get $ref window_top_v]
        set v1 [expr {$top - $win_offset}]
        set v2 [expr {$top + $win_offset}]
        set drop [spec::cond vga_win_drop]
        set x [expr {$v1 + (1 - $drop - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
        dict set f window_tran_mv [expr {($x - [dict get $ref vr6_v]) * 1e3}]
        dict set f window_diff_mv [expr {[dict get $f window_tran_mv] - [dict get $ref window_mv]}]
    }
    return $f
}
