# tb_bias_dc: figures of the deck tb_bias_dc.spice from its RESULT lines (flow/bench.tcl runs the deck and calls
# post); tokens writes the trim-code parts of the deck.
namespace eval tb_bias_dc {
    variable extras {vr1_v vr2_v vr3_v vr4_v vr5_v vr6_v vref8_v step_min_mv step_max_mv iref_min_ua iref_max_ua
                     trim_step_min_db trim_step_max_db idd_off_all_na vref0_v vref15_v curve_vref_v_vs_code
                     vdd_sens_vr0_pct vdd_sens_vmid_pct vdd_sens_vref_pct vdd_sens_vcm_pct vdd_sens_iref_pct}
}

# code k -> its four bits, t0 the LSB
proc tb_bias_dc::bits {k} { return [lmap b {0 1 2 3} {expr {($k >> $b) & 1}}] }

proc tb_bias_dc::tokens {ref tokens} {
    set vdd [dict get $tokens vdd]
    set slot [dict get $tokens t_code]
    set tol [dict get $tokens vdd_tol]
    set out [dict create t_total [expr {16 * $slot}] vdd_lo [expr {$vdd * (1 - $tol)}] \
                 vdd_hi [expr {$vdd * (1 + $tol)}] vdd_step [expr {$vdd * $tol}]]
    # PWL sources for the transient: bit b of code k held over slot k (1 ns edges), as the deck's dc values
    foreach b {0 1 2 3} {
        set pts {}
        for {set k 0} {$k < 16} {incr k} {
            set v [expr {[lindex [bits $k] $b] ? $vdd : 0}]
            set t0 [expr {$k * $slot}]
            lappend pts [expr {$k == 0 ? 0 : $t0 + 1e-9}] $v [expr {($k + 1) * $slot}] $v
        }
        dict set out t${b}_dc "pwl([join $pts { }])"
    }
    # samples at the end of each slot (5 ns before the next edge)
    set s {}
    for {set k 0} {$k < 16} {incr k} {
        set t [expr {($k + 1) * $slot - 5e-9}]
        lappend s "meas tran vref$k find v(vref) at=$t" "echo RESULT tcode $k \$&vref$k"
    }
    set t8 [expr {9 * $slot - 5e-9}]
    foreach n {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vcm} {
        lappend s "meas tran tr_$n find v($n) at=$t8" "echo RESULT tr_$n \$&tr_$n"
    }
    # currents as the mean over the slot's second half: a source current in a transient carries the integrator's
    # step-to-step noise (+-1 % seen on idd at 5 ns steps) where the node voltages are steady
    set a8 [expr {8.5 * $slot}]
    foreach i {0 1 2 3} {
        lappend s "meas tran tr_ib$i avg i(vib$i) from=$a8 to=$t8" "echo RESULT tr_ib$i \$&tr_ib$i"
    }
    lappend s "meas tran tr_idd avg i(vsup) from=$a8 to=$t8" "let tr_idd = -tr_idd" "echo RESULT tr_idd \$&tr_idd"
    dict set out tran_samples [join $s \n]
    set d {}
    foreach b {0 1 2 3} { lappend d "alter vt$b dc=[expr {$b == 3 ? $vdd : 0}]" }
    dict set out dc_sources [join $d \n]
    set c {}
    for {set k 0} {$k < 16} {incr k} {
        foreach b {0 1 2 3} bit [bits $k] { lappend c "alter vt$b dc=[expr {$bit ? $vdd : 0}]" }
        lappend c op "echo RESULT code $k \$&v(vref)" "destroy all"
    }
    dict set out code_ops [join $c \n]
    return $out
}

# the value of xs farthest from nominal: a band around the nominal holds every value exactly when it holds this one
proc tb_bias_dc::worst_about {xs nominal} {
    set w [lindex $xs 0]
    foreach x $xs { if {abs($x - $nominal) > abs($w - $nominal)} { set w $x } }
    return $w
}

proc tb_bias_dc::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    set op {}
    set tr {}
    foreach l $lines {
        if {[lindex $l 0] eq "code" && [llength $l] == 3} { dict set op [lindex $l 1] [lindex $l 2] }
        if {[lindex $l 0] eq "tcode" && [llength $l] == 3} { dict set tr [lindex $l 1] [lindex $l 2] }
    }
    catch {
        foreach n {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vcm} { dict set f ${n}_v [dict get $r $n] }
        dict set f vref8_v [dict get $r vref]
        set steps {}
        for {set j 0} {$j < 6} {incr j} { lappend steps [expr {([dict get $r vr[expr {$j + 1}]] - [dict get $r vr$j]) * 1e3}] }
        # the spacing the slope rests on: the mean over the string, (VR6 - VR0) / 6
        dict set f vr_step_mv [expr {([dict get $r vr6] - [dict get $r vr0]) / 6 * 1e3}]
        dict set f step_min_mv [tcl::mathfunc::min {*}$steps]
        dict set f step_max_mv [tcl::mathfunc::max {*}$steps]
        set ib [lmap i {0 1 2 3} {expr {[dict get $r ib$i] * 1e6}}]
        dict set f iref_ua [worst_about $ib [expr {[spec::cond iref_nom] * 1e6}]]
        dict set f iref_min_ua [tcl::mathfunc::min {*}$ib]
        dict set f iref_max_ua [tcl::mathfunc::max {*}$ib]
        dict set f idd_ua [expr {[dict get $r idd] * 1e6}]
    }
    catch { dict set f idd_off_na [expr {[dict get $r idd_off] * 1e9}] }
    catch { dict set f idd_off_all_na [dict get $f idd_off_na] }
    # the trim: 16 codes by op
    if {[dict size $op] == 16} {
        set v [lmap k [lsort -integer [dict keys $op]] {dict get $op $k}]
        set st {}
        set wrong 0
        for {set k 0} {$k < 15} {incr k} {
            set a [lindex $v $k]
            set b [lindex $v [expr {$k + 1}]]
            if {$b <= $a} { incr wrong; lappend st 0.0 } else { lappend st [expr {10 * log10($b / $a)}] }
        }
        dict set f trim_mono $wrong
        dict set f trim_step_db [worst_about $st [spec::cond trim_step_nom]]
        dict set f trim_step_min_db [tcl::mathfunc::min {*}$st]
        dict set f trim_step_max_db [tcl::mathfunc::max {*}$st]
        catch { dict set f trim_range_db [expr {10 * log10([lindex $v 15] / [lindex $v 0])}] }
        dict set f trim_mid_db [expr {10 * log10([lindex $v 8] / [spec::cond vref_nom])}]
        dict set f vref0_v [lindex $v 0]
        dict set f vref15_v [lindex $v 15]
        dict set f curve_vref_v_vs_code [bench::curve_text [lsort -integer [dict keys $op]] $v %.6f]
        # cross-check: the same 16 codes held in a transient; and the range the deck computed from those samples
        if {[dict size $tr] == 16} {
            set d 0.0
            foreach k [dict keys $op] { set d [expr {max($d, abs([dict get $tr $k] - [dict get $op $k]))}] }
            dict set f vref_tran_diff_mv [expr {$d * 1e3}]
        }
        catch { dict set f trim_range_diff_db [expr {[dict get $r tr_range] - [dict get $f trim_range_db]}] }
    }
    # supply: the spacing at vdd (1 -+ vdd_tol) against nominal, the larger change in %
    catch {
        set s0 [expr {[dict get $r vr6] - [dict get $r vr0]}]
        set slo [expr {[dict get $r vlo_vr6] - [dict get $r vlo_vr0]}]
        set shi [expr {[dict get $r vhi_vr6] - [dict get $r vhi_vr0]}]
        dict set f vdd_sens_pct [expr {max(abs($slo / $s0 - 1), abs($shi / $s0 - 1)) * 100}]
        # the same from the two ends of a dc sweep of vdd, whose middle point is the nominal
        set dlo [expr {[dict get $r dc_vr6_lo] - [dict get $r dc_vr0_lo]}]
        set dhi [expr {[dict get $r dc_vr6_hi] - [dict get $r dc_vr0_hi]}]
        set dc_sens [expr {max(abs($dlo / $s0 - 1), abs($dhi / $s0 - 1)) * 100}]
        dict set f vdd_sens_diff_pct [expr {$dc_sens - [dict get $f vdd_sens_pct]}]
    }
    # every other reference over the same supply change, printed (the limit is on the spacing)
    foreach {x key} {vr0 vr0 vmid vmid vref vref vcm vcm ib0 iref} {
        catch {
            set x0 [dict get $r [expr {$x eq "vref" ? "vref" : $x}]]
            dict set f vdd_sens_${key}_pct [expr {max(abs([dict get $r vlo_$x] / $x0 - 1), abs([dict get $r vhi_$x] / $x0 - 1)) * 100}]
        }
    }
    # cross-checks of the op figures against the transient at the end of the code-8 slot
    catch {
        set d 0.0
        foreach n {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vcm} { set d [expr {max($d, abs([dict get $r tr_$n] - [dict get $r $n]))}] }
        dict set f refs_tran_diff_mv [expr {$d * 1e3}]
        dict set f vr_step_tran_diff_mv [expr {(([dict get $r tr_vr6] - [dict get $r tr_vr0]) / 6 * 1e3) - [dict get $f vr_step_mv]}]
        set ibt [lmap i {0 1 2 3} {expr {[dict get $r tr_ib$i] * 1e6}}]
        dict set f iref_tran_diff_pct [expr {([worst_about $ibt [expr {[spec::cond iref_nom] * 1e6}]] / [dict get $f iref_ua] - 1) * 100}]
        dict set f idd_tran_diff_pct [expr {([dict get $r tr_idd] / [dict get $r idd] - 1) * 100}]
    }
    catch { dict set f idd_off_dc_diff_na [expr {([dict get $r dc_idd_off] - [dict get $r idd_off]) * 1e9}] }
    return $f
}
