# tb_detector_probe: the loop gain of the detector from its probe (tb_detector_probe.spice), two ways.
# The phasor of a line: V = (2 / T) (integral v cos - j integral v sin) over the window T; the injection
# det_probe_i sin(wt) is -j det_probe_i. The transconductor drives Vc with i_ota = -gm vsq (gm of tb_loop_ac at the
# same view and corner: the loop's own bench, flat far beyond these frequencies), and KCL at Vc gives
# i_inj + i_ota = Y v(vc), Y the admittance of everything on Vc with the loop open.
#   reported: L = -i_ota / (i_inj + i_ota): the current the loop returns over the current that flows into the node
#             (needs gm and the measured vsq; nothing of the node).
#   second:   L' = i_inj / (Y v(vc)) - 1 with Y the loop filter (C in series with R_Z, tb_loop_ac's cap_pf and
#             r_z_kohm) plus the rest of the node, C_node, read at the highest probe frequency, where the loop
#             gain is small (C_node = Im(i_inj / v(vc) - Y_filter) / w there): the node's own impedance, not gm.
# fc_mhz: where |L| = 1 (log-log interpolation between the frequencies around it); pm_deg: 180 + the phase of L
# there (interpolated in log f). fc_ratio and pm_diff_deg: the second way against the first.
# the detector benches' library (the solver line by view)
source [file join [file dirname [info script]] tb_detector_enable.tcl]

namespace eval tb_detector_probe {
    variable extras {c_node_pf fc2_mhz pm2_deg l_mag_02 l_ph_02 curve_lmag_vs_f_mhz curve_lph_deg_vs_f_mhz}
    variable reads tb_loop_ac
    variable reads_figures {gm_us cap_pf r_z_kohm}
}

# the end of the window (meas takes numbers, not vectors, in its from/to)
proc tb_detector_probe::tokens {ref tokens} {
    return [dict create t_probe_end [format %.9g [expr {[spec::cond det_probe_t0] + [spec::cond det_probe_win]}]] \
        solver [tb_detector_enable::solver]]
}

proc tb_detector_probe::cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc tb_detector_probe::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc tb_detector_probe::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc tb_detector_probe::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc tb_detector_probe::cdeg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)} }

# The unity crossing of |L| over the frequencies (rising f): {fc pm}, or {} when |L| does not cross 1.
proc tb_detector_probe::crossing {fs ls} {
    for {set i 0} {$i < [llength $fs] - 1} {incr i} {
        set m0 [cabs [lindex $ls $i]]
        set m1 [cabs [lindex $ls [expr {$i + 1}]]]
        if {$m0 >= 1 && $m1 < 1} {
            set f0 [lindex $fs $i]
            set f1 [lindex $fs [expr {$i + 1}]]
            set t [expr {log($m0) / (log($m0) - log($m1))}]
            set fc [expr {exp(log($f0) + $t * (log($f1) - log($f0)))}]
            set p0 [cdeg [lindex $ls $i]]
            set p1 [cdeg [lindex $ls [expr {$i + 1}]]]
            if {$p1 - $p0 > 180} { set p1 [expr {$p1 - 360}] }
            if {$p0 - $p1 > 180} { set p1 [expr {$p1 + 360}] }
            set ph [expr {$p0 + $t * ($p1 - $p0)}]
            set pm [expr {180 + $ph}]
            while {$pm > 180} { set pm [expr {$pm - 360}] }
            return [list $fc $pm]
        }
    }
    return {}
}

# One probe frequency's raw line {f a1 a2 a3 a4} as {f w vc vsq L yf}: the phasors of Vc and vsq over the window,
# the reported loop gain L = -i_ota / (i_inj + i_ota) with i_ota = -gm vsq (gm in S), and the loop filter's
# admittance yf = 1 / (R_Z + 1/(jwC)) (c in F, rz in Ohm). tb_detector_mux takes its points here too.
proc tb_detector_probe::point {p gm c rz} {
    set win [spec::cond det_probe_win]
    set iinj [list 0.0 [expr {-[spec::cond det_probe_i]}]]
    lassign $p fr a1 a2 a3 a4
    set vc [list [expr {2 * $a1 / $win}] [expr {-2 * $a2 / $win}]]
    set vsq [list [expr {2 * $a3 / $win}] [expr {-2 * $a4 / $win}]]
    set w [expr {2 * acos(-1) * $fr}]
    set iota [list [expr {-$gm * [lindex $vsq 0]}] [expr {-$gm * [lindex $vsq 1]}]]
    set l [cdiv [list [expr {-[lindex $iota 0]}] [expr {-[lindex $iota 1]}]] [cadd $iinj $iota]]
    set yf [cdiv {1.0 0.0} [list $rz [expr {-1.0 / ($w * $c)}]]]
    return [list $fr $w $vc $vsq $l $yf]
}

# The node's own capacitance from a point far above the crossover (the highest probe frequency): Im(i_inj / v(vc)
# - yf) / w.
proc tb_detector_probe::node_cap {pt} {
    lassign $pt fr w vc vsq l yf
    set ymeas [cdiv [list 0.0 [expr {-[spec::cond det_probe_i]}]] $vc]
    return [expr {([lindex $ymeas 1] - [lindex $yf 1]) / $w}]
}

# The second way's loop gain at a point: L' = i_inj / (Y v(vc)) - 1, Y = yf + jw cnode.
proc tb_detector_probe::second {pt cnode} {
    lassign $pt fr w vc vsq l yf
    set y [cadd $yf [list 0.0 [expr {$w * $cnode}]]]
    set x [cdiv [list 0.0 [expr {-[spec::cond det_probe_i]}]] [cmul $y $vc]]
    return [list [expr {[lindex $x 0] - 1}] [lindex $x 1]]
}

proc tb_detector_probe::post {lines ref} {
    set f {}
    set gm [expr {[dict get $ref gm_us] * 1e-6}]
    set c [expr {[dict get $ref cap_pf] * 1e-12}]
    set rz [expr {[dict get $ref r_z_kohm] * 1e3}]
    set pts [bench::rows $lines pf 5]
    if {[llength $pts] != [llength [spec::cond det_probe_f]]} { return $f }
    set pts [lsort -real -index 0 $pts]
    set fs {}
    set l1 {}
    set data {}
    foreach p $pts {
        set pt [point $p $gm $c $rz]
        lappend fs [lindex $pt 0]
        lappend l1 [lindex $pt 4]
        lappend data $pt
    }
    # the node's own capacitance at the highest frequency
    set cnode [node_cap [lindex $data end]]
    dict set f c_node_pf [expr {$cnode * 1e12}]
    set l2 [lmap pt $data {second $pt $cnode}]
    set c1 [crossing $fs $l1]
    set c2 [crossing $fs $l2]
    if {![llength $c1] || ![llength $c2]} { return $f }
    dict set f fc_mhz [expr {[lindex $c1 0] / 1e6}]
    dict set f pm_deg [lindex $c1 1]
    dict set f fc2_mhz [expr {[lindex $c2 0] / 1e6}]
    dict set f pm2_deg [lindex $c2 1]
    dict set f fc_ratio [expr {[lindex $c2 0] / [lindex $c1 0]}]
    dict set f pm_diff_deg [expr {[lindex $c2 1] - [lindex $c1 1]}]
    dict set f l_mag_02 [cabs [lindex $l1 0]]
    dict set f l_ph_02 [cdeg [lindex $l1 0]]
    set fm [lmap x $fs {expr {$x / 1e6}}]
    dict set f curve_lmag_vs_f_mhz [bench::curve_text $fm [lmap l $l1 {cabs $l}] %.4g]
    dict set f curve_lph_deg_vs_f_mhz [bench::curve_text $fm [lmap l $l1 {cdeg $l}] %.4g]
    return $f
}
