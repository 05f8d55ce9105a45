# tb_loop_tran: figures of the deck tb_loop_tran.spice (flow/bench.tcl runs it and calls post); tokens writes its
# times. The slew's cross-check reads C and R_Z from tb_loop_ac (same view and corner).
# slew_v_us, the row's figure: the smaller of the two rates of the large differential step (slew_fall_v_us down,
# slew_rise_v_us up), both over the range from the clamp in use (vc_max_v) to Vc's lowest (vc_min_v);
# rise_in_use_v_us: the rate of the pull-up in use (vsq = 0, vref = vref_nom), at most
# gm x Vref / C, the rising rate the detector has.
namespace eval tb_loop_tran {
    variable extras {slew_rise_v_us slew_fall_v_us rise_in_use_v_us slew_pred_rise_v_us slew_pred_fall_v_us
                     pred_in_use_v_us vc_max_dc_v vc_up_end_v t_pre_us vc_pre_v vc_post_pre_v idd_off_tran_na
                     idd_op_ua vc_op_v vc_err_v}
    variable reads tb_loop_ac
    variable reads_figures {cap_pf r_z_kohm}
}

proc tb_loop_tran::tokens {ref tokens} {
    set ten [dict get $tokens loop_t_en]
    set terr [expr {$ten + [dict get $tokens loop_t_err]}]
    set tfall [expr {$terr + [dict get $tokens loop_t_rise]}]
    set tup [expr {$tfall + [dict get $tokens loop_t_fall]}]
    set tend [expr {$tup + [dict get $tokens loop_t_up]}]
    set tib [expr {$ten + [dict get $tokens loop_t_ib]}]
    return [dict create t_on [expr {$ten + 1e-9}] t_ib0 $tib t_ib1 [expr {$tib + 10e-9}] t_err $terr \
                t_err1 [expr {$terr + 1e-9}] t_q0 [expr {$terr - [dict get $tokens loop_t_quiet]}] t_fall $tfall \
                t_fall1 [expr {$tfall + 1e-9}] t_up $tup t_up1 [expr {$tup + 1e-9}] t_end $tend \
                t_last [expr {$tend - 1e-9}] \
                vsq_hi [expr {[dict get $tokens vref_nom] + [dict get $tokens loop_slew_step]}]]
}

# two columns of a wrdata file (first line: the names) as {xs ys}
proc tb_loop_tran::columns {file} {
    set fh [open $file r]
    set rows [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    set xs {}
    set ys {}
    foreach r $rows {
        set w [regexp -all -inline {\S+} $r]
        lappend xs [expr {double([lindex $w 0])}]
        lappend ys [expr {double([lindex $w 1])}]
    }
    return [list $xs $ys]
}

# y at x on a sampled curve, linear between samples (xs rising, x inside)
proc tb_loop_tran::at {xs ys x} {
    set n [llength $xs]
    for {set k 0} {$k < $n - 1} {incr k} {
        set x1 [lindex $xs [expr {$k + 1}]]
        if {$x <= $x1 || $k == $n - 2} {
            set x0 [lindex $xs $k]
            set y0 [lindex $ys $k]
            return [expr {$y0 + ($x - $x0) * ([lindex $ys [expr {$k + 1}]] - $y0) / ($x1 - $x0)}]
        }
    }
}

# The first crossing of level lv after t0 on a sampled curve (ts vs), linear between samples
proc tb_loop_tran::crossing_time {ts vs t0 lv} {
    for {set k 0} {$k < [llength $ts] - 1} {incr k} {
        set ta [lindex $ts $k]
        if {$ta < $t0} continue
        set a [lindex $vs $k]
        set b [lindex $vs [expr {$k + 1}]]
        if {$a != $b && ($a - $lv) * ($b - $lv) <= 0} {
            return [expr {$ta + ($lv - $a) * ([lindex $ts [expr {$k + 1}]] - $ta) / ($b - $a)}]
        }
    }
    error "no crossing of $lv"
}

# The slope of Vc between levels la and lb, crossed first after t0; V/us
proc tb_loop_tran::level_slope {ts vs t0 la lb} {
    set ta [crossing_time $ts $vs $t0 $la]
    set tb [crossing_time $ts $vs $t0 $lb]
    return [expr {abs($lb - $la) / ($tb - $ta) / 1e6}]
}

# The slope of one swing of Vc: from v0 (at t0) to v1 (the value at the end of the swing), between its 20 % and 80 %
# levels, crossed first after t0; V/us
proc tb_loop_tran::swing_slope {ts vs t0 v0 v1} {
    return [level_slope $ts $vs $t0 [expr {$v0 + 0.2 * ($v1 - $v0)}] [expr {$v0 + 0.8 * ($v1 - $v0)}]]
}

# The quasi-static swing from the dc output current I(V) of the new vsq (xs ys), C and R_Z: the capacitor's voltage
# V - R_Z I(V) is continuous at the step (before it the current of the old vsq, i0), so Vc first jumps to vj (between
# v0 and the end value v1; V - R_Z I(V) rises with V: I falls with V); then dV/dt = I / (C (1 - R_Z I')), i.e.
# t(V) = C (integral from vj to V of dv / I - R_Z ln(I(V) / I(vj))).
proc tb_loop_tran::jump {xs ys v0 i0 v1 rz} {
    set vc0 [expr {$v0 - $rz * $i0}]
    set a $v0
    set b $v1
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {($a + $b) / 2}]
        set g [expr {$m - $rz * [at $xs $ys $m] - $vc0}]
        if {($g < 0) == ($v1 > $v0)} { set a $m } else { set b $m }
    }
    return [expr {($a + $b) / 2}]
}

# t(lv) after the step by the formula above; 0 for a level the jump passes (lv between v0 and vj)
proc tb_loop_tran::pred_time {xs ys v0 vj lv c rz} {
    if {($lv - $vj) * ($vj - $v0) <= 0} { return 0.0 }
    set n 400
    set h [expr {($lv - $vj) / $n}]
    set s 0.0
    for {set k 0} {$k < $n} {incr k} { set s [expr {$s + $h / [at $xs $ys [expr {$vj + ($k + 0.5) * $h}]]}] }
    return [expr {$c * ($s - $rz * log([at $xs $ys $lv] / [at $xs $ys $vj]))}]
}

# The 20-80 % slope of a swing predicted quasi-statically (V/us)
proc tb_loop_tran::swing_pred {xs ys v0 i0 v1 c rz} {
    set vj [jump $xs $ys $v0 $i0 $v1 $rz]
    set t20 [pred_time $xs $ys $v0 $vj [expr {$v0 + 0.2 * ($v1 - $v0)}] $c $rz]
    set t80 [pred_time $xs $ys $v0 $vj [expr {$v0 + 0.8 * ($v1 - $v0)}] $c $rz]
    return [expr {0.6 * abs($v1 - $v0) / ($t80 - $t20) / 1e6}]
}

# The cross-check of one swing: {predicted transient} slopes (V/us) between the same two levels, its 20 % and 80 %
# levels, the lower one taken at least 10 % of the swing past the jump vj. The quasi-static jump is instantaneous;
# the transconductor takes tens of ns to switch (longer on the extracted view), and the transient rounds off the
# jump's end, where a swing of the large step has its 20 % level (I R_Z, about 0.17 V, against 20 % of 0.82 V): a
# crossing there is timed by that rounding, which no quasi-static model gives. On the ramp past it the transient
# runs the prediction's course a constant delay later.
proc tb_loop_tran::swing_check {ts vs t0 xs ys v0 i0 v1 c rz} {
    set vj [jump $xs $ys $v0 $i0 $v1 $rz]
    set la [expr {$v0 + 0.2 * ($v1 - $v0)}]
    set lb [expr {$v0 + 0.8 * ($v1 - $v0)}]
    set lj [expr {$vj + 0.1 * ($v1 - $v0)}]
    if {($la - $lj) * ($v1 - $v0) < 0} { set la $lj }
    set tp [expr {[pred_time $xs $ys $v0 $vj $lb $c $rz] - [pred_time $xs $ys $v0 $vj $la $c $rz]}]
    return [list [expr {abs($lb - $la) / $tp / 1e6}] [level_slope $ts $vs $t0 $la $lb]]
}

proc tb_loop_tran::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    set rundir [dict get $bench::context rundir]
    catch { dict set f idd_off_na [expr {[dict get $r idd_off] * 1e9}] }
    catch { dict set f idd_off_tran_na [expr {[dict get $r idd_off_tran] * 1e9}] }
    set ten [spec::cond loop_t_en]
    set terr [expr {$ten + [spec::cond loop_t_err]}]
    set tfall [expr {$terr + [spec::cond loop_t_rise]}]
    set tup [expr {$tfall + [spec::cond loop_t_fall]}]
    # the pre-charge: pre rises at the enable and falls before vsq leaves vref; its level is Vc as preb starts to
    # rise (the deck's header)
    catch {
        set tr [dict get $r t_pre_r]
        set tf [dict get $r t_pre_f]
        if {$tr > $ten - 1e-9 && $tf > $tr && $tf < $terr} {
            dict set f t_pre_us [expr {($tf - $ten) * 1e6}]
            dict set f vc_pre_v [dict get $r vc_pre]
            dict set f precharge_mv [expr {abs([dict get $r vc_pre] - [spec::cond vmid_nom]) * 1e3}]
            dict set f vc_post_pre_v [dict get $r vc_post]
        }
    }
    catch { dict set f idd_ua [expr {[dict get $r idd_q] * 1e6}] }
    catch { dict set f vc_max_v [dict get $r vc_rise_end] }
    catch { dict set f vc_min_v [dict get $r vc_fall_end] }
    catch { dict set f vc_up_end_v [dict get $r vc_up_end] }
    catch { dict set f vc_err_v [dict get $r vc_err] }
    catch {
        dict set f idd_op_ua [expr {[dict get $r idd_op] * 1e6}]
        dict set f vc_op_v [dict get $r vc_op]
        dict set f idd_diff_pct [expr {100 * ([dict get $r idd_op] / [dict get $r idd_q] - 1)}]
    }
    # slopes of the three swings from the transient: the pull-up in use, then the large step down and up
    catch {
        lassign [columns [file join $rundir vc.txt]] ts vs
        set v0 [dict get $r vc_err]
        set v1 [dict get $r vc_rise_end]
        set v2 [dict get $r vc_fall_end]
        dict set f rise_in_use_v_us [swing_slope $ts $vs $terr $v0 $v1]
        set sf [swing_slope $ts $vs $tfall $v1 $v2]
        # up: the same swing as down, the range from Vc's lowest to the clamp in use (past the clamp this step,
        # which leaves no pull-down, lets Vc creep on towards vc_up_end)
        set sr [swing_slope $ts $vs $tup $v2 $v1]
        dict set f slew_fall_v_us $sf
        dict set f slew_rise_v_us $sr
        dict set f slew_v_us [expr {min($sr, $sf)}]
    }
    # dc: the clamp where the pull-up current in use (vsq = 0) crosses zero, against the transient's end value (mV)
    catch {
        lassign [columns [file join $rundir iv_lo.txt]] xlo ilo
        set vx [bench::crossing $xlo $ilo 0.0]
        dict set f vc_max_dc_v $vx
        dict set f vcmax_diff_mv [expr {([dict get $f vc_max_v] - $vx) * 1e3}]
    }
    # the slopes again, quasi-statically from the dc currents with tb_loop_ac's C and R_Z, each swing starting
    # from the current of the vsq before its step (the large step's two and the pull-up in use, 20-80 %); the
    # cross-check: the smaller of the large step's two predicted over the smaller of the transient's, each between
    # the same two levels (swing_check: past the step's jump)
    catch {
        lassign [columns [file join $rundir iv_ref.txt]] xref iref
        lassign [columns [file join $rundir iv_hi.txt]] xhi ihi
        lassign [columns [file join $rundir iv_up.txt]] xup iup
        set c [expr {[dict get $ref cap_pf] * 1e-12}]
        set rz [expr {[dict get $ref r_z_kohm] * 1e3}]
        set v0 [dict get $r vc_err]
        set v1 [dict get $r vc_rise_end]
        set v2 [dict get $r vc_fall_end]
        dict set f pred_in_use_v_us [swing_pred $xlo $ilo $v0 [at $xref $iref $v0] $v1 $c $rz]
        set pf [swing_pred $xhi $ihi $v1 [at $xlo $ilo $v1] $v2 $c $rz]
        set pr [swing_pred $xup $iup $v2 [at $xhi $ihi $v2] $v1 $c $rz]
        dict set f slew_pred_rise_v_us $pr
        dict set f slew_pred_fall_v_us $pf
        lassign [columns [file join $rundir vc.txt]] ts vs
        lassign [swing_check $ts $vs $tfall $xhi $ihi $v1 [at $xlo $ilo $v1] $v2 $c $rz] cpf ctf
        lassign [swing_check $ts $vs $tup $xup $iup $v2 [at $xhi $ihi $v2] $v1 $c $rz] cpr ctr
        dict set f slew_ratio [expr {min($cpf, $cpr) / min($ctf, $ctr)}]
    }
    return $f
}
