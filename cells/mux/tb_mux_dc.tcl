# tb_mux_dc: figures of the deck tb_mux_dc.spice from its RESULT lines (flow/bench.tcl runs the deck and calls post);
# tokens writes the deck's msel slots, vc levels and per-level blocks.
#   ron_kohm      the largest on-resistance over the three switches and every level mux_vin_lo .. mux_vin_hi
#   offset_mv     the largest |aout - input| over the three inputs and every level mux_off_lo .. mux_vin_hi
#   route_errors  msel settings whose aout is not within mux_route_tol of the selected input (vss when parked)
#   idd_ua        supply current, the largest over the level ops (every select and level); idd_route_ua: at msel 0
#                 with the inputs at their route levels (the cross-check's point)
#   idd_off_na    supply current with en low
namespace eval tb_mux_dc {
    variable extras {ron_vc_kohm ron_vref_kohm ron_vsq_kohm ron_worst_v offset_worst_v offset_signed_mv
                     idd_route_ua curve_ron_kohm_vs_v}
    # select k: its input source in the deck, its input net, {m1 m0}
    variable selects {0 {vvc vc 0 0} 1 {vvr vref 0 1} 2 {vsq vsq 1 0} 3 {- vss 1 1}}
}

# the levels lo, lo + step .. hi (rounded to the step's grid)
proc tb_mux_dc::levels {lo hi step} {
    set out {}
    set n [expr {int(round(($hi - $lo) / $step))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [format %.4g [expr {$lo + $i * $step}]] }
    return $out
}

proc tb_mux_dc::tokens {ref tokens} {
    variable selects
    set vdd [dict get $tokens vdd]
    set slot [dict get $tokens mux_t_slot]
    set lv [levels [dict get $tokens mux_vin_lo] [dict get $tokens mux_vin_hi] [dict get $tokens mux_vin_step]]
    set offl [lmap v $lv {expr {$v >= [dict get $tokens mux_off_lo] - 1e-9 ? $v : [continue]}}]
    # transient: msel 0..3, then msel 0 with vc at each offset level; 1 ns edges at each slot's start
    set m0 {}
    set m1 {}
    set vc {}
    set s {}
    set nslot [expr {4 + [llength $offl]}]
    for {set j 0} {$j < $nslot} {incr j} {
        set t0 [expr {$j == 0 ? 0 : $j * $slot + 1e-9}]
        set t1 [expr {($j + 1) * $slot}]
        if {$j < 4} {
            lassign [dict get $selects $j] - - b1 b0
            set v [dict get $tokens mux_route_vc]
        } else {
            set b1 0
            set b0 0
            set v [lindex $offl [expr {$j - 4}]]
        }
        lappend m0 $t0 [expr {$b0 * $vdd}] $t1 [expr {$b0 * $vdd}]
        lappend m1 $t0 [expr {$b1 * $vdd}] $t1 [expr {$b1 * $vdd}]
        lappend vc $t0 $v $t1 $v
        set ts [expr {$t1 - 5e-9}]
        if {$j < 4} {
            lappend s "meas tran tr$j find v(aout) at=$ts" "echo RESULT troute $j \$&tr$j"
        } else {
            lappend s "meas tran to$j find v(aout) at=$ts" "echo RESULT toff $v \$&to$j"
        }
    }
    # the supply current over the first slot's second half, as a mean: a source current in a transient carries the
    # integrator's step-to-step noise where node voltages are steady
    lappend s "meas tran tr_idd avg i(vsup) from=[expr {0.5 * $slot}] to=[expr {$slot - 5e-9}]" \
        "let tr_idd = -tr_idd" "echo RESULT tr_idd \$&tr_idd"
    set out [dict create t_total [expr {$nslot * $slot}] tran_samples [join $s \n] \
                 m0_pwl "pwl([join $m0 { }])" m1_pwl "pwl([join $m1 { }])" vc_pwl "pwl([join $vc { }])"]
    # ops per msel setting
    set r {}
    foreach k {0 1 2 3} {
        lassign [dict get $selects $k] - - b1 b0
        lappend r "alter vm0 dc=[expr {$b0 * $vdd}]" "alter vm1 dc=[expr {$b1 * $vdd}]" op \
            "echo RESULT route $k \$&v(aout)" "destroy all"
    }
    dict set out route_ops [join $r \n]
    # per select and level: op (offset), dc sweep of the test current (on-resistance), AC (its cross-check)
    set b {}
    set i [dict get $tokens mux_i_test]
    set f [dict get $tokens mux_f_ron]
    foreach k {0 1 2} {
        lassign [dict get $selects $k] src - b1 b0
        lappend b "alter vm0 dc=[expr {$b0 * $vdd}]" "alter vm1 dc=[expr {$b1 * $vdd}]"
        foreach v $lv {
            lappend b "alter $src dc=$v" op "echo RESULT off $k $v \$&v(aout)" "let idd = -i(vsup)" \
                "echo RESULT iop $k $v \$&idd" "destroy all" \
                "dc ii [expr {-$i}] $i [expr {2 * $i}]" \
                "let ron = (v(xdut.bi)\[1\] - v(xdut.bi)\[0\]) / [expr {2 * $i}]" "echo RESULT ron $k $v \$&ron" \
                "destroy all" "alter ii ac=1" "ac lin 1 $f $f" "let zr = real(v(xdut.bi))" \
                "echo RESULT zac $k $v \$&zr" "destroy all" "alter ii ac=0"
        }
        set rl [dict get $tokens mux_route_[lindex [dict get $selects $k] 1]]
        lappend b "alter $src dc=$rl"
    }
    dict set out level_blocks [join $b \n]
    return $out
}

# the value of xs farthest from 0 (signed), and its index
proc tb_mux_dc::worst_abs {xs} {
    set w [lindex $xs 0]
    set at 0
    set i 0
    foreach x $xs {
        if {abs($x) > abs($w)} { set w $x; set at $i }
        incr i
    }
    return [list $w $at]
}

# wrong routes among {k aout} pairs: aout away from the selected input's level (vss when parked) by more than tol
proc tb_mux_dc::route_count {outs want tol} {
    set n 0
    dict for {k a} $outs {
        if {abs($a - [dict get $want $k]) > $tol} { incr n }
    }
    return $n
}

proc tb_mux_dc::post {lines ref} {
    variable selects
    set r [bench::raw_dict $lines]
    set f {}
    set route {}
    set troute {}
    set toff {}
    set off {}
    set ron {}
    set zac {}
    set iop {}
    foreach l $lines {
        switch -- [lindex $l 0] {
            route  { if {[llength $l] == 3} { dict set route [lindex $l 1] [lindex $l 2] } }
            troute { if {[llength $l] == 3} { dict set troute [lindex $l 1] [lindex $l 2] } }
            toff   { if {[llength $l] == 3} { dict set toff [lindex $l 1] [lindex $l 2] } }
            off    { if {[llength $l] == 4} { dict set off [lindex $l 1] [lindex $l 2] [lindex $l 3] } }
            ron    { if {[llength $l] == 4} { dict set ron [lindex $l 1] [lindex $l 2] [lindex $l 3] } }
            zac    { if {[llength $l] == 4} { dict set zac [lindex $l 1] [lindex $l 2] [lindex $l 3] } }
            iop    { if {[llength $l] == 4} { lappend iop [lindex $l 3] } }
        }
    }
    set lo [spec::cond mux_off_lo]
    set want [dict create 0 [spec::cond mux_route_vc] 1 [spec::cond mux_route_vref] 2 [spec::cond mux_route_vsq] 3 0.0]
    set tol [spec::cond mux_route_tol]
    if {[dict size $route] == 4} {
        dict set f route_errors [route_count $route $want $tol]
        if {[dict size $troute] == 4} {
            dict set f route_tran_diff [expr {[route_count $troute $want $tol] - [dict get $f route_errors]}]
        }
    }
    # on-resistance: every switch at every level, the largest; its AC twin the same way
    if {[dict size $ron] == 3 && [dict size $zac] == 3} {
        set all {}
        set allac {}
        set where {}
        foreach k {0 1 2} name {vc vref vsq} {
            set xs [lmap {v x} [dict get $ron $k] {expr {$x / 1e3}}]
            dict set f ron_${name}_kohm [tcl::mathfunc::max {*}$xs]
            lappend all {*}$xs
            lappend where {*}[dict keys [dict get $ron $k]]
            lappend allac {*}[lmap {v x} [dict get $zac $k] {expr {$x / 1e3}}]
        }
        set m [tcl::mathfunc::max {*}$all]
        dict set f ron_kohm $m
        dict set f ron_worst_v [lindex $where [lsearch -exact -real $all $m]]
        dict set f ron_ac_diff_pct [expr {([tcl::mathfunc::max {*}$allac] / $m - 1) * 100}]
        dict set f curve_ron_kohm_vs_v [bench::curve_text [dict keys [dict get $ron 0]] \
            [lmap k [dict keys [dict get $ron 0]] {expr {max([dict get $ron 0 $k], [dict get $ron 1 $k], [dict get $ron 2 $k]) / 1e3}}] %.4f]
    }
    # offset: aout minus the input over the levels at and above mux_off_lo, every input
    if {[dict size $off] == 3} {
        set ds {}
        set at {}
        foreach k {0 1 2} {
            dict for {v a} [dict get $off $k] {
                if {$v < $lo - 1e-9} continue
                lappend ds [expr {($a - $v) * 1e3}]
                lappend at $v
            }
        }
        lassign [worst_abs $ds] w i
        dict set f offset_mv [expr {abs($w)}]
        dict set f offset_signed_mv $w
        dict set f offset_worst_v [lindex $at $i]
        # the transient's settled levels (msel 0) against the op's at the same vc
        if {[dict size $toff]} {
            set d 0.0
            dict for {v a} $toff {
                set key [lsearch -inline -real -exact [dict keys [dict get $off 0]] $v]
                if {$key eq ""} { set d nan; break }
                set d [expr {max($d, abs($a - [dict get $off 0 $key]) * 1e3)}]
            }
            dict set f offset_tran_diff_mv $d
        }
    }
    # the current: the largest over every level op; its cross-check at the route levels (msel 0), op against the
    # transient's mean
    if {[llength $iop]} { dict set f idd_ua [expr {[tcl::mathfunc::max {*}$iop] * 1e6}] }
    catch {
        dict set f idd_route_ua [expr {[dict get $r idd] * 1e6}]
        dict set f idd_tran_diff_pct [expr {([dict get $r idd] / [dict get $r tr_idd] - 1) * 100}]
    }
    catch { dict set f idd_off_na [expr {[dict get $r idd_off] * 1e9}] }
    catch { dict set f idd_off_dc_diff_na [expr {([dict get $r dc_idd_off] - [dict get $r idd_off]) * 1e9}] }
    return $f
}
