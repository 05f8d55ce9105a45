# test_minmax.tcl: every worst, least or greatest value the project judges, reports or gates, fed unequal made-up
# inputs in both orders (and with the extreme in the middle of a longer list); and, for each, a planted copy of its
# source with min and max swapped (or the comparison turned round) that the same case catches.
#   tclsh tests/test_minmax.tcl     (a step of make test; no tool, no kit, no simulation; writes build/test/minmax/;
#                                    about 17 s on one core, most of it the planted copies' child runs)
# One VERDICT line per reducer (its id is the first word after `minmax`; the ids are in the table at the end, lines
# `reducer` and `held`): PASS when its case passes on the product and every planted copy of it fails the case; the
# line names each planted copy and the first miss it made there (the evidence that the case bites). A planted bug is
# a patch applied to a copy of the source file under build/test/minmax/planted/<name>/, whose first line says it is
# a deliberate test bug; a child tclsh runs the case with the copy's procs in place of the product's (each `source`
# of the product file is followed by the copy's proc definitions). A copy that is never loaded, a text to replace
# that is not in its file exactly once, a child that does not finish, or a planted copy the case passes is a miss.
# Cases already written elsewhere are not written again: the planted copy runs that test and must fail its group
# (tests/test_detector_post.tcl: enable_extremes, tone_part, mc_seeds; a planted copy that stops the test with an
# error inside the group counts as caught, as it fails the step).
#
# The reducers (file, proc: what it reduces -> where it is judged or reported), with the cases that feed them:
#   flow/datasheet.tcl       datasheet::spread, values: min / typ / max of a view over the corners -> docs/datasheet.md
#                            datasheet::margin: the worst (least) distance to either limit -> docs/datasheet.md
#   flow/xcheck_report.tcl   xcheck_report::span: min / max of a view over the corners -> docs/xcheck.md
#   flow/unmet.tcl           unmet::stretch_text: least .. greatest value of a stretch row -> the unmet list
#   flow/record.tcl          record::past (record::worse): the larger distance past either limit -> make verdicts
#                            (a listed miss grown worse than its record fails)
#   flow/sta.tcl             sta::slack_figures: the least setup / hold slack and the three least endpoints ->
#                            trim_setup_slack, trim_hold_slack; sta::cq_diff_pct: the clock-to-Q difference of largest
#                            size, signed -> trim_cq_sta_xcheck
#   flow/loglaw.tcl          loglaw::log_range: least and greatest gain (its first line), the largest error inside
#                            the range -> vga_range, vga_conformance, log_range, the note's ranges;
#                            loglaw::window_conformance: the curve's least and greatest y (the window must lie
#                            between), the largest error in the window, the least and greatest y inside ->
#                            log_conformance
#   flow/bench.tcl           bench::curve_figures: lindev (largest departure from the chord) over min(x10, x90) ..
#                            max(x10, x90) -> lvga_lindev, lvga_lindev_xcheck
#   flow/plot.tcl            plot::bins: the least and greatest sample (the histogram's span) -> docs/plots
#   hand/hand.tcl            devices_section: top_min, a_min, a_max; reference_section: vx_spread (largest
#                            |V_x / V_x(tt) - 1|), vx_tc_plain; law_section: range_vga_min, range15_min, slope_var,
#                            slope_var_law; levels_section: f_cl_worst (the lowest gm); conveyor_section: top_margin,
#                            vsd_low_min; squarer_section: intercept_spread (largest |intercept|); loop_section:
#                            settle_max (the slowest level); settle_worst: the model's slowest level, the slower of
#                            model and formula; leak_per_um: the larger of nfet and pfet leakage; extremes:
#                            vr_step_min/max, vr0_min/max, slope_min/max; limits_check: a row of several figures
#                            fails when any one is outside -> the note and `make hand-check`'s gates (log_range,
#                            vga_range, vga_slope_var, vga_bw, vga_window, sq_intercept, settle_en, idd_off,
#                            bias_vr_step, bias_vr0, vga_slope, det_slope ...)
#   hand/loop_model.tcl      model::pkpk, model::fit_err_db (largest error), model::log_run (the longest run, a tie to
#                            the smaller error), model::settle_time (the last time outside the band), model::law_check
#                            (largest deviation from the law and largest drift of the free levels) -> the note's
#                            model figures and the model's VERDICT law / static_settled
#   hand/ripple_split.tcl    rs::report: pp max, the worst sample, the largest pp over the levels of a sample, the
#                            three worst -> its summary (quoted in docs/detector.md)
#   cells/bias/tb_bias_dc.tcl          worst_about (farthest from nominal: iref_ua, trim_step_db, iref_tran_diff_pct),
#                                      step_min/max, iref_min/max, trim_step_min/max, vref_tran_diff_mv,
#                                      refs_tran_diff_mv, vdd_sens_pct, its dc twin, vdd_sens_<ref>_pct
#   cells/bias/tb_bias_mc.tcl          trim_step_sigma_db (largest sigma of the 15 steps) and its code, the dc twin
#   cells/bias/tb_bias_start.tcl       settling: the slowest reference (start_us; tb_bias_ramp's start_ramp_us), gear
#   cells/detector/tb_detector_enable.tcl  settle (slowest), ripple, idd, |drift| (largest), pp  [test_detector_post]
#   cells/detector/tb_detector_mc.tcl      per-sample ripple over the levels, ripple and conformance over samples and
#                                          seeds, the widest seed's sigma  [test_detector_post]
#   cells/detector/tb_detector_sweep.tcl   ripple_max_mv, idd_max_ma, conformance_db (loglaw::window_conformance's
#                                          largest error over the fixed window), vc_diff_db (largest of three levels)
#   cells/lvga_n2/tb_lvga_n2_ac.tcl        bw_mhz (the smaller state), idd_ua (the larger)
#   cells/lvga_n2/tb_lvga_n2_mc.tcl        vos_sigma_mv (larger of two), vos_mean_mv, vos_diff_mv, vos_max_abs_mv,
#                                          step_mc_diff_db
#   cells/lvga_n2/tb_lvga_n2_sweep.tcl     end_diff_db (larger end), curve_diff_db (largest point)
#   cells/lvga_n2/tb_lvga_n2_tran.tcl      idd_diff_pct (signed, of largest size; the larger state), tokens: vc_bw (the
#                                          state of the smaller bandwidth)
#   cells/loop/tb_loop_tran.tcl            slew_v_us (the slower swing), slew_ratio (slower over slower)
#   cells/squarer_quad/tb_squarer_quad_law.tcl  the bracketing pair closest in amplitude (a_set_v, intercept_db), the
#                                          rebuilt waveform's least and greatest (ripple_dft_pct, sq_ripple_xcheck)
#   cells/squarer_quad/tb_squarer_quad_mc.tcl   ripple_f_max_pct
#   cells/mux/tb_mux_dc.tcl                ron_kohm and each switch's (largest), ron_ac_diff_pct (the AC twin's largest),
#                                          worst_abs (offset_mv: largest |offset|), offset_tran_diff_mv, idd_ua (largest
#                                          level op), route_count (outside the tolerance)
#   cells/mux/tb_mux_tran.tcl              settle (the last time outside the band), settle_us (slower step), its gear twin
#   cells/mux/tb_mux_mc.tcl                offset_sigma_mv (widest level), its dc twin, offset_max_abs_mv
#   cells/detector/tb_detector_mux.tcl     margin (the nearer limit), frac_<row>_s<msel> (largest over levels),
#                                          mux_shift and worst_msel (largest over rows and selections), the enable
#                                          runs' level (the reference's slowest)
#   cells/vga/tb_vga_law.tcl               conformance_db (largest error), droop_var_db (max - min) and its ends,
#                                          curve_diff_db, idd_ua and its Vc; the law's middle (min + max) / 2 is
#                                          symmetric in min and max, so a swap there changes nothing and has no case
#   cells/vga/tb_vga_loop.tcl              pm_deg, bw_mhz (least over Vc and halves), the worst point's Vc and half,
#                                          pm / fc / bw / gain at each end, pm_min_all_deg, peak_max_db
#   cells/vga/tb_vga_mb.tcl                pm_diff_deg (signed, of largest size)
#   cells/vga/tb_vga_mc.tcl                iq_gain_sigma_db, iq_phase_sigma_deg (largest over Vc), vos_out_max_abs_mv,
#                                          vos_diff_mv, iq_gain_tran_diff_db, iq_phase_tran_diff_deg
#   cells/vga/tb_vga_step.tcl              pm_tran_diff_deg (signed, of largest size)
#   cells/vga/tb_vga_thd.tcl               thd_pct and vc_thd (the worst channel), thd_diff_pct (signed, of largest
#                                          size), hd2 / hd3 max, the halves' worst, a_in_max_v
#   cells/vga/tb_vga_tran.tcl              tone_diff_db, idd_diff_pct (signed, of largest size; the largest mean)
# Not reducers of a judged or reported figure, so not here: the fault planter's largest rectangle and the fault
# runner's least-loaded worker (flow/faults.tcl), the layout's geometry (flow/magic_build.tcl, flow/schgen.tcl,
# flow/digital.tcl), sorts by frequency or name (tb_loop_probe, tb_detector_probe, the plots), bounds on an index, a
# count or a stimulus (tb_vga_mc's sample index, tb_vga_step's tone amplitude, the enable curve's decimation, the
# histogram's bin count, the clamps inside the note's settling formula), the SDC check's tolerance (flow/sdc.tcl),
# ripple_split's -selftest. Held elsewhere: the clock-to-Q benches' rise / fall order (timing::cq_figures:
# tests/test_sdc.tcl, cq_cases, with the kit). Not reachable without a simulator: the max and min that ngspice's
# `meas` takes inside the decks (tb_squarer_quad_law's vmx / vmn, tb_vga_tran's vmax / vmin).
set top [file normalize [file join [file dirname [info script]] ..]]
# the figures are judged in the full form (every corner of both views): CI's short form would judge fewer
unset -nocomplain env(CI)

# ---- the child form: -planted {ORIG COPY ...} -work DIR (-case NAME | -script FILE) --------------------------------
# Every `source` of ORIG is followed by the proc definitions of COPY (evaluated at the global level), so the case
# runs on the product with the planted procs in place; each overlay prints a line MINMAX-OVERLAY <file>.
set minmax_case ""
if {[lindex $argv 0] eq "-planted"} {
    set minmax_planted [dict create]
    foreach {orig copy} [lindex $argv 1] { dict set minmax_planted [file normalize $orig] $copy }
    rename source minmax_source
    proc source {args} {
        set f [file normalize [lindex $args end]]
        set r [uplevel 1 [list minmax_source {*}$args]]
        if {[dict exists $::minmax_planted $f]} { minmax_overlay [dict get $::minmax_planted $f] }
        return $r
    }
    proc minmax_overlay {copy} {
        set fh [open $copy r]
        set text [read $fh]
        close $fh
        set cmd ""
        set n 0
        foreach line [split $text \n] {
            append cmd $line \n
            if {![info complete $cmd]} continue
            if {[regexp {^\s*proc\s} $cmd]} { uplevel #0 $cmd; incr n }
            set cmd ""
        }
        puts "MINMAX-OVERLAY $copy ($n procs)"
    }
    set minmax_work [lindex $argv 3]
    lassign [lrange $argv 4 5] how what
    if {$how eq "-script"} {
        set argv {}
        source $what
        exit 0
    }
    set minmax_case $what
}

set test_name minmax
source [file join $top tests lib.tcl]
source [file join $top flow bench.tcl]
source [file join $top flow datasheet.tcl]
source [file join $top flow xcheck_report.tcl]
source [file join $top flow record.tcl]
source [file join $top flow loglaw.tcl]
source [file join $top flow plot.tcl]
source [file join $top flow sta.tcl]
source [file join $top hand hand.tcl]
source [file join $top hand loop_model.tcl]
source [file join $top hand ripple_split.tcl]
foreach b {bias/tb_bias_dc bias/tb_bias_mc bias/tb_bias_start bias/tb_bias_ramp detector/tb_detector_sweep
           lvga_n2/tb_lvga_n2_ac lvga_n2/tb_lvga_n2_mc lvga_n2/tb_lvga_n2_sweep lvga_n2/tb_lvga_n2_tran
           loop/tb_loop_tran squarer_quad/tb_squarer_quad_law squarer_quad/tb_squarer_quad_mc vga/tb_vga_law
           vga/tb_vga_loop vga/tb_vga_mb vga/tb_vga_mc vga/tb_vga_step vga/tb_vga_thd vga/tb_vga_tran
           mux/tb_mux_dc mux/tb_mux_tran mux/tb_mux_mc detector/tb_detector_mux} {
    source [file join $top cells $b.tcl]
}

set work [expr {$minmax_case ne "" ? $minmax_work : [file join $top build test minmax]}]
file delete -force $work
file mkdir $work

# ---- helpers --------------------------------------------------------------------------------------------------
proc near {x want {tol 1e-9}} {
    expr {[string is double -strict $x] && abs($x - $want) <= $tol * max(abs($want), 1e-12)}
}
# errs of one figure of a dict against its want (relative tolerance)
proc want {where d key value {tol 1e-9}} {
    if {![dict exists $d $key]} { return [list "$where: no $key"] }
    if {![near [dict get $d $key] $value $tol]} { return [list "$where: $key [dict get $d $key], want $value"] }
    return {}
}
proc maxof {xs} { lindex [lsort -real $xs] end }
proc minof {xs} { lindex [lsort -real $xs] 0 }
# a case's folder, fresh
proc case_dir {name} {
    set d [file join $::work $name]
    file delete -force $d
    file mkdir $d
    return $d
}
proc context {dir {view sch}} {
    set bench::context [dict create view $view corner tt rundir $dir netlist x block x]
}
proc result_lines {pairs} { lmap {k v} $pairs {list $k $v} }
# script evaluated in the caller with what it prints to stdout written to channel ch instead (model::law_check
# prints a line per level)
proc quiet {ch script} {
    set ::minmax_quiet $ch
    rename ::puts ::minmax_puts_saved
    proc ::puts {args} {
        if {[llength $args] == 1} { ::minmax_puts_saved $::minmax_quiet [lindex $args 0] } else { ::minmax_puts_saved {*}$args }
    }
    set code [catch {uplevel 1 $script} r opts]
    rename ::puts {}
    rename ::minmax_puts_saved ::puts
    return -options $opts $r
}
set corners [lmap c [spec::corners] {dict get $c id}]

# ---- the cases: each returns its misses ------------------------------------------------------------------------
namespace eval case {}

# datasheet::spread: "min / typ / max" of a view; the lowest and highest among four corners, the extreme first, last
# and in the middle.
proc case::datasheet_spread {} {
    set errs {}
    foreach values {{2.0 5.0 1.0 3.0} {3.0 1.0 5.0 2.0} {1.0 3.0 2.0 5.0} {5.0 2.0 3.0 1.0}} {
        set checks {}
        foreach c {tt ss_hot ff_cold sf_hl} v $values { lappend checks [dict create view sch corner $c value $v] }
        lappend checks [dict create view pex corner tt value 9.0] [dict create view sch corner fs_lh value nan]
        set got [datasheet::spread $checks sch]
        set typ [datasheet::num [lindex $values 0]]
        if {$got ne "1 / $typ / 5"} { lappend errs "values $values: '$got', want '1 / $typ / 5'" }
    }
    return $errs
}

# datasheet::margin: the least distance to either limit over every value; inside and outside, both orders.
proc case::datasheet_margin {} {
    set errs {}
    set row [dict create lo 1.0 hi 10.0 unit dB]
    foreach {values want} {{2.0 9.5 5.0} 0.5 {5.0 9.5 2.0} 0.5 {9.5 1.25 5.0} 0.25 {5.0 11.0 0.5} -1 {0.5 11.0 5.0} -1} {
        set checks [lmap v $values {dict create view sch corner tt value $v}]
        set got [datasheet::margin $row $checks]
        if {$got ne "[format %.3g $want] dB"} { lappend errs "values $values: '$got', want '[format %.3g $want] dB'" }
    }
    return $errs
}

proc case::xcheck_span {} {
    set errs {}
    foreach values {{0.2 -0.4 0.1} {0.1 0.2 -0.4} {-0.4 0.1 0.2}} {
        set checks {}
        foreach c {tt ss_hot ff_cold} v $values { lappend checks [dict create view pex corner $c value $v] }
        set got [xcheck_report::span $checks pex]
        if {$got ne "-0.4 / 0.2"} { lappend errs "values $values: '$got', want '-0.4 / 0.2'" }
    }
    return $errs
}

# unmet::stretch_text on a results tree of the stretch row log_range_x: every (view, corner) written, the least and
# greatest at different corners in the two orders.
proc case::unmet_stretch {} {
    set errs {}
    set row [spec::row log_range_x]
    set keys {}
    foreach view [spec::row_views $row] {
        foreach c [spec::view_corners $row $view] { lappend keys [list $view $c] }
    }
    set n [llength $keys]
    # 37, 37.25, ... with the least (33.5) fourth and the greatest (41.5) third from the end
    set base {}
    for {set i 0} {$i < $n} {incr i} { lappend base [expr {37.0 + 0.25 * $i}] }
    lset base 3 33.5
    lset base [expr {$n - 3}] 41.5
    foreach order {forward reversed} {
        set dir [case_dir stretch_$order]
        set vals [expr {$order eq "forward" ? $base : [lreverse $base]}]
        foreach k $keys v $vals { write_result $dir [lindex $k 0] [dict get $row bench] [lindex $k 1] [list range_db $v] }
        set got [unmet::stretch_text $row $dir]
        if {$got ne "not met, 33.5 .. 41.5 dB"} { lappend errs "$order: '$got', want 'not met, 33.5 .. 41.5 dB'" }
    }
    return $errs
}

# record::worse (record::past): a listed miss past its upper or its lower limit by more than its record is worse,
# by less is not; a row with both limits.
proc case::record_worse {} {
    set errs {}
    foreach {lo hi figure value want} {
        ""  1.0 1.2 1.5 1   ""  1.0 1.2 1.1 0
        1.0 ""  0.8 0.5 1   1.0 ""  0.8 0.9 0
        1.0 2.0 2.3 2.6 1   1.0 2.0 2.3 2.1 0
        1.0 2.0 0.7 0.4 1   1.0 2.0 0.7 0.9 0
    } {
        set row [dict create lo $lo hi $hi]
        set got [record::worse $row [dict create figure $figure] $value]
        if {$got != $want} { lappend errs "limits '$lo'..'$hi', recorded $figure, now $value: worse=$got, want $want" }
    }
    return $errs
}

# sta::slack_figures: the least slack of each kind and its three least endpoints, least first; negative slacks too.
proc case::sta_slack {} {
    set errs {}
    set max {{max a/D 2.5 setup} {max b/D 0.7 setup} {max c/D 1.9 recovery} {max d/D 3.1 setup} {max e/D 1.2 setup}}
    set min {{min a/D 0.3 hold} {min b/D -0.05 hold} {min c/D 0.12 removal} {min d/D 0.9 hold}}
    foreach order {forward reversed mixed} {
        switch $order {
            forward  { set paths [concat $max $min] }
            reversed { set paths [lreverse [concat $max $min]] }
            mixed    { set paths [concat [lrange $min 2 end] [lrange $max 3 end] [lrange $min 0 1] [lrange $max 0 2]] }
        }
        set f [sta::slack_figures $paths]
        lappend errs {*}[want $order $f setup_slack_ns 0.7] {*}[want $order $f hold_slack_ns -0.05]
        foreach {k w} {setup_endpoints b/D:0.7000,e/D:1.2000,c/D:1.9000 hold_endpoints b/D:-0.0500,c/D:0.1200,a/D:0.3000} {
            if {![dict exists $f $k] || [dict get $f $k] ne $w} { lappend errs "$order: $k '[expr {[dict exists $f $k] ? [dict get $f $k] : {}}]', want '$w'" }
        }
    }
    return $errs
}

# sta::cq_diff_pct: the difference of largest size, with its sign, over cells and edges in both orders.
proc case::sta_cq_diff {} {
    set errs {}
    # cell -> {sta rise fall} {lib rise fall}: differences -9.09 +5.26 / +50 -16.7 / +2 -30 %
    set cells {a {1.0 2.0} {1.1 1.9} b {1.5 1.0} {1.0 1.2} c {1.02 0.7} {1.0 1.0}}
    foreach {order want} {forward 50.0 reversed 50.0 negative -30.0} {
        set sta [dict create]
        set lib [dict create]
        set list [expr {$order eq "reversed" ? [lreverse [lmap {c s l} $cells {list $c $s $l}]] : [lmap {c s l} $cells {list $c $s $l}]}]
        foreach e $list {
            lassign $e c s l
            if {$order eq "negative" && $c eq "b"} continue
            dict set sta $c $s
            dict set lib $c $l
        }
        set got [sta::cq_diff_pct $sta $lib]
        if {![near $got $want 1e-9]} { lappend errs "$order: $got %, want $want %" }
    }
    return $errs
}

# loglaw::window_conformance on a falling law (-50 .. 0 dBV in 2 dB, 13.6 mV/dB) with errors of unequal size in the
# window -35.8 .. -5.8 dBV, the largest at its first, a middle or its last point, and a 3 dB one outside it; the
# points in the order given, reversed, and with x turned round (a rising law). conf_db is the largest |error| to
# the line of the window's points, lo / hi their least and greatest level, n their count.
proc case::loglaw_window {} {
    set errs {}
    foreach {where bumps} {
        first  {-34 -0.9 -20 0.4 -8 0.6 -40 3.0}
        middle {-34 0.3 -20 -0.9 -8 0.6 -40 3.0}
        last   {-34 0.3 -20 0.4 -6 -0.9 -40 3.0}
    } {
        set lv {}
        set vc {}
        for {set l -50} {$l <= 0} {incr l 2} {
            set e [expr {[dict exists $bumps $l] ? [dict get $bumps $l] : 0.0}]
            lappend lv $l
            lappend vc [expr {0.36 - 13.6e-3 * ($l + $e + 20.8)}]
        }
        foreach {order xs ys} [list given $vc $lv reversed [lreverse $vc] [lreverse $lv] \
                                   rising [lmap v $vc {expr {-$v}}] $lv] {
            if {[catch {loglaw::window_conformance $xs $ys -20.8 30} r]} { lappend errs "$where $order: $r"; continue }
            set cx {}
            set cy {}
            foreach x $xs y $ys { if {$y >= -35.8 && $y <= -5.8} { lappend cx $x; lappend cy $y } }
            lassign [loglaw::fit $cx $cy] m b
            set conf 0.0
            foreach x $cx y $cy { if {abs($y - ($m * $x + $b)) > $conf} { set conf [expr {abs($y - ($m * $x + $b))}] } }
            lappend errs {*}[want "$where $order" $r conf_db $conf 1e-9] {*}[want "$where $order" $r lo -34] \
                {*}[want "$where $order" $r hi -6] {*}[want "$where $order" $r n 15]
            if {$conf < 0.5} { lappend errs "$where $order: the case's error ($conf dB) is too small to tell" }
        }
    }
    return $errs
}

# loglaw::log_range on the design note's law of the conveyor (hand::law: eight taps, saturating at both ends) with
# a bump of 0.6 dB inside: rising, falling, and with the points in reverse order. The run must hold the middle of
# the gain span, every point inside within the band, both points beyond it outside, err the largest error inside.
proc case::loglaw_range {} {
    set errs {}
    lassign [hand::law [hand::vr_list 0.12 0.08 8] 0.056 16 0.02 0.84 0.02] xs base
    lset base 20 [expr {[lindex $base 20] + 0.6}]
    foreach {case ys xs_} [list rising $base $xs falling [lmap y $base {expr {-$y}}] $xs \
                               reversed [lreverse $base] [lreverse $xs]] {
        if {[catch {loglaw::log_range $xs_ $ys 1.0} r]} { lappend errs "$case: $r"; continue }
        lassign [list [dict get $r i_lo] [dict get $r i_hi] [dict get $r slope] [dict get $r intercept]] lo hi m b
        set ymin [minof $ys]
        set ymax [maxof $ys]
        # the point nearest the middle of the gain span
        set mid 0
        for {set i 0} {$i < [llength $ys]} {incr i} {
            if {abs([lindex $ys $i] - ($ymin + $ymax) / 2) < abs([lindex $ys $mid] - ($ymin + $ymax) / 2)} { set mid $i }
        }
        if {$mid < $lo || $mid > $hi} { lappend errs "$case: the run $lo..$hi leaves out the middle of the gain span ($mid)" }
        if {$hi - $lo < 20} { lappend errs "$case: the run $lo..$hi is short" }
        set err 0.0
        for {set i $lo} {$i <= $hi} {incr i} {
            set e [expr {abs([lindex $ys $i] - ($m * [lindex $xs_ $i] + $b))}]
            if {$e > 1.0} { lappend errs "$case: point $i inside the run, error $e" }
            if {$e > $err} { set err $e }
        }
        foreach o [list [expr {$lo - 1}] [expr {$hi + 1}]] {
            if {$o >= 0 && $o < [llength $ys] && abs([lindex $ys $o] - ($m * [lindex $xs_ $o] + $b)) <= 1.0} {
                lappend errs "$case: point $o beyond the run is inside the band"
            }
        }
        if {![near [dict get $r err] $err 1e-9]} { lappend errs "$case: err [dict get $r err], want the largest, $err" }
        if {$err < 0.3} { lappend errs "$case: the bump is not inside the run (err $err)" }
    }
    return $errs
}

# bench::curve_figures: lindev is the largest departure from the chord x10..x90; the curve rising, falling, and
# sampled from its high end down (x10 above x90).
proc case::curve_lindev {} {
    set errs {}
    set xs {}
    set ys {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend xs $i
        lappend ys [expr {$i == 3 ? 3.25 : ($i == 6 ? 5.4 : double($i))}]
    }
    foreach {case x y} [list rising $xs $ys falling $xs [lmap v $ys {expr {10 - $v}}] \
                            downward [lreverse $xs] [lreverse $ys]] {
        set f [bench::curve_figures $x $y]
        lappend errs {*}[want $case $f lindev 0.6 1e-9]
    }
    return $errs
}

# plot::bins: the bins span the least to the greatest sample, centres rising, every sample counted once.
proc case::plot_bins {} {
    set errs {}
    set xs {3.0 -1.0 7.5 2.0 0.5 6.0 4.0 1.0 5.5 2.5 3.5}
    foreach {case s} [list forward $xs reversed [lreverse $xs]] {
        lassign [plot::bins $s] w bins
        set centres [lmap {c n} $bins {set c}]
        set n [tcl::mathop::+ {*}[lmap {c n} $bins {set n}]]
        # 11 samples: 10 bins (at least ten)
        if {![near $w 0.85 1e-9]} { lappend errs "$case: width $w, want 0.85" }
        if {![near [lindex $centres 0] [expr {-1.0 + $w / 2}] 1e-9]} { lappend errs "$case: first centre [lindex $centres 0]" }
        if {![near [lindex $centres end] [expr {7.5 - $w / 2}] 1e-9]} { lappend errs "$case: last centre [lindex $centres end]" }
        if {$n != [llength $s] || [lindex $bins 1] != 1 || [lindex $bins end] != 1} { lappend errs "$case: counts $bins" }
    }
    return $errs
}

# ---- the design note (hand/hand.tcl) on a made-up device table -----------------------------------------------------
# The figures of one device run at tt (about those of the kit's models), and each spec corner's factor: the corners
# differ in every figure a reducer takes over them. Order forward gives the corners the factors in turn, reversed
# from the other end; the two extra conditions (tt_m40, tt_125) carry the reference's temperature figures, the larger
# excursion below tt in one order and above it in the other.
set hand_base {
    vgs_ref1 0.6647 vgs_ref8 0.5505 vsg_conv_half 0.8308 vsg_conv_full 0.8700 vsg_conv_full_bodyvdd 1.0418
    gm_conv_half 4.4476e-5 id_conv_half 2.5e-6 vdsat_tail 0.1767 vgs_bn 0.6698 gm_seg 3.28845e-4 id_seg 1.97506e-5
    gm_seg_half 1.88884e-4 id_seg_half 9.922e-6 gm_sq_lower 3.29318e-5 id_sq_lower 5.04959e-6 gm_sq_upper 1.58414e-5
    id_sq_upper 2.52302e-6 i_res -1.91005e-5 i_leak_n -2.70173e-12 i_leak_p 2.09461e-12 c_mim_100um2 2.06045e-13
}
set hand_factors {1.00 0.94 1.07 0.97 1.03}
# the keys each factor moves (as f, or as 1 + share (f - 1))
set hand_moved {id_conv_half 1 vdsat_tail 1 gm_seg 1 gm_sq_upper 1 i_res 1 vsg_conv_half 0.2 vgs_bn -0.3 vgs_ref1 0.3
                vgs_ref8 0.5}

proc hand_seed {order} {
    global hand_base hand_factors hand_moved corners
    set fs [expr {$order eq "forward" ? $hand_factors : [lreverse $hand_factors]}]
    set hand::dev [dict create]
    set hand::fig [dict create]
    set hand::tables [dict create]
    foreach {id c} [hand::conditions] {
        set d [dict merge $hand_base [dict create temp [dict get $c temp] vdd [dict get $c vdd]]]
        set k [lsearch $corners $id]
        if {$k >= 0} {
            set f [lindex $fs $k]
            dict for {key share} $hand_moved { dict set d $key [expr {[dict get $d $key] * (1 + $share * ($f - 1))}] }
        }
        dict set hand::dev $id $d
    }
    # the reference over temperature: CTAT Vgs, PTAT difference
    lassign [expr {$order eq "forward" ? {0.760 0.600} : {0.720 0.530}}] v1m v1h
    dict set hand::dev tt_m40 vgs_ref1 $v1m
    dict set hand::dev tt_m40 vgs_ref8 [expr {$v1m - 0.090}]
    dict set hand::dev tt_125 vgs_ref1 $v1h
    dict set hand::dev tt_125 vgs_ref8 [expr {$v1h - 0.130}]
}

proc hv {name} { return [dict get $hand::fig $name value] }
# an aggregate against the extreme of the per-corner figures the same section put (which must differ)
proc hand_agg {where name how keys {scale 1.0} {abs 0}} {
    set vals [lmap k $keys {expr {$abs ? abs([hv $k]) : [hv $k]}}]
    if {[minof $vals] == [maxof $vals]} { return [list "$where: $keys are all equal: the case cannot tell min from max"] }
    set w [expr {$scale * [expr {$how eq "max" ? [maxof $vals] : [minof $vals]}]}]
    if {![near [hv $name] $w 1e-12]} { return [list "$where: $name [hv $name], want the $how of [join $keys {, }], $w"] }
    return {}
}

# The sections in the note's order on the made-up table; every aggregate over the corners against its own
# per-corner figures.
proc case::hand_sections {} {
    global corners
    set errs {}
    foreach order {forward reversed} {
        hand_seed $order
        if {[catch {
            hand::devices_section
            hand::reference_section
            hand::law_section
            hand::levels_section
            hand::conveyor_section
            hand::squarer_section
            hand::loop_section
        } e]} { lappend errs "$order: $e"; continue }
        lappend errs {*}[hand_agg $order top_min min [lmap c $corners {string cat top_ $c}]]
        lappend errs {*}[hand_agg $order a_min min [lmap c $corners {string cat a_conv_ $c}]]
        lappend errs {*}[hand_agg $order a_max max [lmap c $corners {string cat a_conv_ $c}]]
        lappend errs {*}[hand_agg $order vx_spread max [lmap c $corners {string cat vx_rel_ $c}] 1.0 1]
        set v1 [hand::d tt vgs_ref1]
        set tc [maxof [list [expr {abs([hand::d tt_m40 vgs_ref1] / $v1 - 1)}] [expr {abs([hand::d tt_125 vgs_ref1] / $v1 - 1)}]]]
        if {![near [hv vx_tc_plain] [expr {100 * $tc}] 1e-12]} { lappend errs "$order: vx_tc_plain [hv vx_tc_plain], want [expr {100 * $tc}]" }
        lappend errs {*}[hand_agg $order range_vga_min min [lmap c $corners {string cat range_vga_ $c}]]
        lappend errs {*}[hand_agg $order range15_min min [lmap c $corners {string cat range15_ $c}]]
        foreach {name key} {slope_var slope_ slope_var_law slope_law_only_} {
            set vals [lmap c $corners {expr {abs([hv $key$c] / [hv ${key}tt] - 1)}}]
            if {![near [hv $name] [expr {100 * [maxof $vals]}] 1e-12]} { lappend errs "$order: $name [hv $name], want [expr {100 * [maxof $vals]}]" }
        }
        set gms [lmap c $corners {hand::d $c gm_seg}]
        set w [expr {[minof $gms] / (2 * acos(-1) * [hand::c cc] * 1.11) / [hand::c g0] / 1e6}]
        if {![near [hv f_cl_worst] $w 1e-12]} { lappend errs "$order: f_cl_worst [hv f_cl_worst], want the lowest gm's, $w" }
        lappend errs {*}[hand_agg $order top_margin min [lmap c $corners {string cat top_margin_ $c}]]
        lappend errs {*}[hand_agg $order vsd_low_min min [lmap c $corners {string cat vsd_low_ $c}]]
        lappend errs {*}[hand_agg $order intercept_spread max [lmap c $corners {string cat intercept_ $c}] 1.0 1]
        lappend errs {*}[hand_agg $order settle_max max {settle_lo settle_mid settle_hi}]
    }
    return $errs
}

# hand::extremes: the least and greatest VR step, VR0 and slope over the corners (the section figures it reads are
# made up here, the extreme corner first, in the middle and last).
proc case::hand_extremes {} {
    global corners
    set errs {}
    foreach vx {{1.00 0.95 1.08 0.99 1.02} {1.08 1.00 0.95 1.02 0.99} {0.99 1.02 1.00 1.08 0.95}} \
            sl {{14.3 13.9 14.8 14.0 14.5} {14.8 14.3 13.9 14.5 14.0} {14.0 14.5 14.3 13.9 14.8}} {
        set hand::fig [dict create]
        foreach c $corners v $vx s $sl { hand::put vx_$c $v; hand::put slope_$c $s }
        foreach n {slope_var slope_mm_sigma ioff_total eps_iq_sigma} { hand::put $n 1.0 }
        hand::extremes
        set k [lmap v $vx {expr {$v / [lindex $vx 0]}}]
        set steps [lmap x $k {expr {[hand::c vr_step] * $x * 1e3}}]
        set vr0s [lmap x $k {expr {[hand::c vr0] * $x}}]
        foreach {name want} [list vr_step_min_mv [minof $steps] vr_step_max_mv [maxof $steps] vr0_min [minof $vr0s] \
                                 vr0_max [maxof $vr0s] slope_min [minof $sl] slope_max [maxof $sl]] {
            if {![near [hv $name] $want 1e-12]} { lappend errs "vx $vx: $name [hv $name], want $want" }
        }
    }
    return $errs
}

# hand::settle_worst and hand::leak_per_um: the slowest level and the slower of model and formula; the larger of the
# two leakages, either one the larger.
proc case::hand_settle_leak {} {
    set errs {}
    foreach {lo mid hi formula} {1.5 2.7 2.2 3.1  3.3 1.2 2.9 2.0  1.0 1.1 4.0 0.5} {
        set hand::fig [dict create]
        hand::put model_settle_us_lo $lo
        hand::put model_settle_us_mid $mid
        hand::put model_settle_us_hi $hi
        hand::put settle_max $formula
        hand::settle_worst
        set m [maxof [list $lo $mid $hi]]
        if {![near [hv settle_model_max] $m]} { lappend errs "$lo $mid $hi: settle_model_max [hv settle_model_max], want $m" }
        if {![near [hv settle_worst] [maxof [list $m $formula]]]} { lappend errs "$lo $mid $hi / $formula: settle_worst [hv settle_worst]" }
    }
    foreach {n p} {-2.7e-12 2.1e-12 1.0e-12 -3.0e-12} {
        set hand::dev [dict create tt [dict create i_leak_n $n i_leak_p $p]]
        set w [expr {[maxof [list [expr {abs($n)}] [expr {abs($p)}]]] / 10.0}]
        if {![near [hand::leak_per_um tt] $w]} { lappend errs "leak n $n p $p: [hand::leak_per_um tt], want $w" }
    }
    return $errs
}

# hand::limits_check on a row of two figures (vga_slope, min and max): either one outside fails the row, first or
# last; both inside pass.
proc case::hand_limits {} {
    set errs {}
    set row [spec::row vga_slope]
    set in [expr {([dict get $row lo] + [dict get $row hi]) / 2.0}]
    set out [expr {[dict get $row hi] + 1.0}]
    set low [expr {[dict get $row lo] - 1.0}]
    set saved $hand::limits_map
    foreach {a b want} [list $in $out FAIL $out $in FAIL $low $in FAIL $in $low FAIL $in $in PASS] {
        set hand::fig [dict create]
        hand::put f_a $a
        hand::put f_b $b
        set hand::limits_map {vga_slope {f_a f_b}}
        lassign [hand::limits_check] fails lines
        set got [expr {$fails ? "FAIL" : "PASS"}]
        if {$got ne $want} { lappend errs "$a / $b: $got, want $want" }
    }
    set hand::limits_map $saved
    return $errs
}

# ---- the behavioural loop model (hand/loop_model.tcl) ----------------------------------------------------------
proc case::model_procs {} {
    set errs {}
    # pkpk over a window: the greatest less the least, wherever they fall
    foreach vs {{0.1 0.5 -0.2 0.3 0.0 0.2} {0.2 0.0 0.3 -0.2 0.5 0.1}} {
        set w [dict create time {0 1 2 3 4 5 6 7} v [concat 9 $vs 9]]
        set got [model::pkpk $w v 1 7]
        if {![near $got 0.7]} { lappend errs "pkpk $vs: $got, want 0.7" }
    }
    # fit_err_db: the largest error over the run, in dB (error / |slope|)
    foreach ys {{0 1 2.3 3 4} {4 3 2.3 1 0}} {
        set b [expr {[lindex $ys 0] == 0 ? 1.0 : -1.0}]
        set a [expr {[lindex $ys 0] == 0 ? 0.0 : 4.0}]
        set got [model::fit_err_db {0 1 2 3 4} [lmap y $ys {expr {double($y)}}] 0 4 $a $b]
        if {![near $got 0.3]} { lappend errs "fit_err_db $ys: $got, want 0.3" }
    }
    # log_run: the longest run within the limit; a run of six on a line and one of four, the long one first and last
    set line6 {0 1 2 3 4 5}
    foreach {case xs ys want} [list long_first {0 1 2 3 4 5 6 7 8 9} {0 1 2 3 4 5 9 14 19 24} {0 5} \
                                   long_last {0 1 2 3 4 5 6 7 8 9} {0 5 10 15 20 21 22 23 24 25} {4 9}] {
        lassign [model::log_run $xs $ys 0.01] i j
        if {[list $i $j] ne $want} { lappend errs "log_run $case: $i..$j, want [join $want ..]" }
    }
    # settle_time: the last time outside the band, counted from the enable
    foreach vc {{0.0 0.5 0.31 0.29 0.30 0.30} {0.0 0.1 0.2 0.25 0.291 0.30}} want {3 4} {
        set w [dict create time {0 1 2 3 4 5} vc $vc]
        set got [model::settle_time $w 0.30 0.005 1]
        if {![near $got [expr {$want - 1}]]} { lappend errs "settle_time $vc: $got, want [expr {$want - 1}]" }
    }
    return $errs
}

# ---- hand/ripple_split.tcl's report: made-up samples of two groups at three levels --------------------------------
proc case::ripple_report {} {
    set errs {}
    foreach order {forward reversed} {
        set out [case_dir ripple_$order]
        # sample k: pp at the levels lo mid hi; sample 2 of `all` has the largest pp (at mid), sample 0 of `vga`
        # the largest of its group (at hi); the line at f is largest in another sample than the pp
        set pp {all {{1.0 2.0 1.5} {1.2 1.1 1.3} {0.9 4.0 1.0} {2.5 1.0 0.8}} vga {{0.5 0.6 3.0} {0.7 0.4 0.2}}}
        set samples [dict create]
        dict for {g rows} $pp {
            set list {}
            set k 0
            foreach r $rows {
                foreach l {lo mid hi} p $r {
                    set vcmv [list [expr {$p / 3.0}] 0.1 0.05 [expr {$k == 1 ? 0.9 : 0.02}]]
                    set d [dict create pp_mv $p drift_mv 0.1 vc_v 0.3 vsq_v 0.2 vc_mv $vcmv vsq_pct {0.1 0.2 0.3 0.4}]
                    # the deck's Vc of the level falls with the level, as the detector's does (the summary's intercept
                    # section interpolates between the levels)
                    set vcl [expr {[dict get {lo 0.5 mid 0.35 hi 0.2} $l] + 0.002 * $k}]
                    lappend list [list $k $l $d [list $vcl 0.001]]
                }
                incr k
            }
            dict set samples $g [expr {$order eq "forward" ? $list : [lreverse $list]}]
        }
        if {[catch {rs::report $out $samples {all vga} {lo mid hi} "# made up\n"} md]} { lappend errs "$order: $md"; continue }
        set fh [open [file join $out report.tsv]]
        set rows [lmap l [split [string trim [read $fh]] \n] {if {[string index $l 0] eq "#"} continue; split $l \t}]
        close $fh
        set head [lindex $rows 0]
        set want {all,mid {4 2 0.9} all,hi {1.5 0 0.9} vga,hi {3 0 0.9} vga,lo {0.7 1 0.9}}
        foreach r [lrange $rows 1 end] {
            set key [lindex $r 0],[lindex $r 1]
            if {![dict exists $want $key]} continue
            lassign [dict get $want $key] ppmax worst f4max
            set got [list [lindex $r [lsearch $head pp_max_mv]] [lindex $r [lsearch $head worst_sample]] [lindex $r [lsearch $head vc_4f_max_mv]]]
            if {![near [lindex $got 0] $ppmax 1e-3] || [lindex $got 1] != $worst || ![near [lindex $got 2] $f4max 1e-3]} {
                lappend errs "$order $key: pp max, worst sample, 4f max $got; want $ppmax $worst $f4max"
            }
        }
        # the largest pp over the levels per sample: all's max 4 at sample 2 (mid), vga's 3 at sample 0 (hi)
        foreach {g line} {all {| all | 2.45 | 4 | 2 | mid |} vga {| vga | 1.85 | 3 | 0 | hi |}} {
            if {[string first $line $md] < 0} { lappend errs "$order: no line '$line' in the summary" }
        }
        # the three worst of all: samples 2, 3, 0 in that order
        set i [string first "three worst samples" $md]
        set tail [string range $md $i end]
        set seen [lmap {- k} [regexp -all -inline -line {^\| (\d+) \| lo \|} $tail] {set k}]
        if {$seen ne {2 3 0}} { lappend errs "$order: the three worst of all are $seen, want 2 3 0" }
    }
    return $errs
}

# ---- the bench posts: made-up RESULT lines and waveform files ------------------------------------------------------

# tb_bias_dc: references, currents, trim codes and supply changes whose extremes sit first, in the middle and last.
proc case::bias_dc {} {
    set errs {}
    set nom_i [expr {[spec::cond iref_nom] * 1e6}]
    set nom_t [spec::cond trim_step_nom]
    foreach order {forward reversed high} {
        # VR steps (mV), the four reference currents (uA), the 15 trim steps (dB), the code whose transient differs
        # most, the reference that does, and the supply's relative changes of the spacing {lo hi} and of the dc
        # sweep's {lo hi}
        switch $order {
            forward  { set steps {80 78 83 79 81 77.5}; set ib {2.04 1.91 2.02 2.06}; set worst_i 1.91; set code 5; set ref vr2
                       set sens {0.002 -0.005}; set dcs {0.003 -0.001} }
            reversed { set steps {77.5 81 79 83 78 80}; set ib {2.06 2.02 1.91 2.04}; set worst_i 1.91; set code 10; set ref vmid
                       set sens {-0.005 0.002}; set dcs {-0.001 0.003} }
            high     { set steps {79 83 80 77.5 81 78}; set ib {1.97 2.08 2.01 1.95}; set worst_i 2.08; set code 0; set ref vr6
                       set sens {0.001 0.005}; set dcs {-0.003 0.0} }
        }
        set st [lrepeat 15 $nom_t]
        lset st [expr {$order eq "reversed" ? 2 : 11}] [expr {$nom_t + 0.07}]
        lset st [expr {$order eq "reversed" ? 12 : 4}] [expr {$nom_t - 0.05}]
        set r [dict create vmid 0.36 vcm 0.9 vref 0.2 idd 50e-6 idd_off 10e-9 dc_idd_off 10e-9]
        set v 0.12
        dict set r vr0 $v
        set k 1
        foreach s $steps { set v [expr {$v + $s * 1e-3}]; dict set r vr$k $v; incr k }
        foreach i {0 1 2 3} x $ib { dict set r ib$i [expr {$x * 1e-6}]; dict set r tr_ib$i [expr {$x * 1e-6 * ($x == $worst_i ? 1.001 : 1.0)}] }
        dict set r tr_idd 50e-6
        set s0 [expr {[dict get $r vr6] - [dict get $r vr0]}]
        lassign $sens slo shi
        lassign $dcs dlo dhi
        foreach {key x} [list vlo_vr0 0.12 vhi_vr0 0.12 dc_vr0_lo 0.12 dc_vr0_hi 0.12] { dict set r $key $x }
        dict set r vlo_vr6 [expr {0.12 + $s0 * (1 + $slo)}]
        dict set r vhi_vr6 [expr {0.12 + $s0 * (1 + $shi)}]
        dict set r dc_vr6_lo [expr {0.12 + $s0 * (1 + $dlo)}]
        dict set r dc_vr6_hi [expr {0.12 + $s0 * (1 + $dhi)}]
        # each other reference over the supply: the same two changes (vr0's, vmid's ... as the spacing's)
        foreach x {vmid vref vcm ib0} {
            dict set r vlo_$x [expr {[dict get $r $x] * (1 + $slo)}]
            dict set r vhi_$x [expr {[dict get $r $x] * (1 + $shi)}]
        }
        foreach n {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vcm} {
            dict set r tr_$n [expr {[dict get $r $n] + ($n eq $ref ? -0.2e-3 : 0.05e-3)}]
        }
        set lines {}
        dict for {key x} $r { lappend lines [list $key $x] }
        set vr [expr {0.2 * 10 ** (-8 * $nom_t / 10)}]
        set codes {}
        for {set c 0} {$c < 16} {incr c} {
            if {$c > 0} { set vr [expr {$vr * 10 ** ([lindex $st [expr {$c - 1}]] / 10)}] }
            lappend codes $vr
        }
        dict set r tr_range [expr {10 * log10([lindex $codes 15] / [lindex $codes 0])}]
        lappend lines [list tr_range [dict get $r tr_range]]
        # the transient's codes: 0.1 mV off, the one code 0.3 mV below (the lines from the last code down)
        for {set c 15} {$c >= 0} {incr c -1} {
            set x [lindex $codes $c]
            lappend lines [list code $c $x] [list tcode $c [expr {$x + ($c == $code ? -0.3e-3 : 0.1e-3)}]]
        }
        set f [tb_bias_dc::post $lines {}]
        set fst $st
        set worst_t [expr {$order eq "reversed" ? [lindex $st 2] : [lindex $st 11]}]
        set sens_w [expr {100 * [maxof [list [expr {abs($slo)}] [expr {abs($shi)}]]]}]
        set dc_w [expr {100 * [maxof [list [expr {abs($dlo)}] [expr {abs($dhi)}]]]}]
        foreach {key w tol} [list iref_ua $worst_i 1e-9 iref_min_ua [minof $ib] 1e-9 iref_max_ua [maxof $ib] 1e-9 \
                step_min_mv [minof $steps] 1e-6 step_max_mv [maxof $steps] 1e-6 trim_step_db $worst_t 1e-6 \
                trim_step_min_db [minof $fst] 1e-6 trim_step_max_db [maxof $fst] 1e-6 vref_tran_diff_mv 0.3 1e-6 \
                refs_tran_diff_mv 0.2 1e-6 vdd_sens_pct $sens_w 1e-6 vdd_sens_diff_pct [expr {$dc_w - $sens_w}] 1e-6 \
                iref_tran_diff_pct 0.1 1e-6] {
            lappend errs {*}[want $order $f $key $w $tol]
        }
        foreach x {vmid vref vcm iref} { lappend errs {*}[want $order $f vdd_sens_${x}_pct $sens_w 1e-6] }
    }
    return $errs
}

# tb_bias_mc: four samples of the 16 codes; one step's sigma the largest (by op and by the dc sweep), at another
# code in each order.
proc case::bias_mc {} {
    set errs {}
    foreach {order big big_dc} {forward 3 9 reversed 11 1} {
        set n 4
        set lines [list [list runs $n]]
        set st {}
        set st_dc {}
        for {set k 0} {$k < $n} {incr k} {
            lappend lines [list s $k 0.12 [expr {0.6 + 0.001 * $k}]] [list d $k 0.12 [expr {0.6 + 0.0011 * $k}]]
            # step c of sample k: 0.4 dB plus a spread that grows with c, the big code's wider still
            set v 0.15
            set vd 0.15
            set ss {}
            set sd {}
            for {set c 0} {$c < 16} {incr c} {
                if {$c > 0} {
                    set j [expr {$c - 1}]
                    set e [expr {(($k % 2) ? 1 : -1) * 0.001 * ($j == $big ? 20 : 1 + $j % 3) * ($k + 1)}]
                    set ed [expr {(($k % 2) ? 1 : -1) * 0.001 * ($j == $big_dc ? 25 : 1 + $j % 3) * ($k + 1)}]
                    set v [expr {$v * 10 ** ((0.4 + $e) / 10)}]
                    set vd [expr {$vd * 10 ** ((0.4 + $ed) / 10)}]
                }
                lappend lines [list c $k $c $v] [list e $k $c $vd]
            }
        }
        set f [tb_bias_mc::post $lines {}]
        # the sigmas by the bench's own definitions of a sample's steps
        set d [tb_bias_mc::collect $lines]
        set sig {}
        set sig_dc {}
        for {set c 0} {$c < 15} {incr c} {
            lappend sig [lindex [bench::mean_sigma [lmap k {0 1 2 3} {lindex [tb_bias_mc::steps [dict get $d c $k]] $c}]] 1]
            lappend sig_dc [bench::sigma_pairs [lmap k {0 1 2 3} {lindex [tb_bias_mc::steps [dict get $d e $k]] $c}]]
        }
        lappend errs {*}[want $order $f trim_step_sigma_db [maxof $sig] 1e-9] {*}[want $order $f trim_step_sigma_code $big 1e-9]
        lappend errs {*}[want $order $f trim_step_sigma_diff_db [expr {[maxof $sig_dc] - [maxof $sig]}] 1e-9]
        if {[lsearch $sig [maxof $sig]] != $big || [lsearch $sig_dc [maxof $sig_dc]] != $big_dc} { lappend errs "$order: the made-up widest steps are not where meant" }
    }
    return $errs
}

# tb_bias_start and tb_bias_ramp: the slowest reference of each integration, first, in the middle or last.
proc case::bias_start {} {
    set errs {}
    set refs $tb_bias_start::refs
    foreach {order slow slow_g} {forward 0 9 middle 4 6 reversed 9 0} {
        set lines [list {t_en 1e-6} {t90 0.8e-6}]
        set k 0
        foreach n $refs {
            lappend lines [list st $n [expr {1e-6 + ($k == $slow ? 0.45e-6 : 0.1e-6 + 0.01e-6 * $k)}]]
            lappend lines [list sg $n [expr {1e-6 + ($k == $slow_g ? 0.5e-6 : 0.12e-6 + 0.01e-6 * $k)}]]
            incr k
        }
        set f [tb_bias_start::post $lines {}]
        lappend errs {*}[want $order $f start_us 0.45 1e-6] {*}[want $order $f start_gear_us 0.5 1e-6]
        set g [tb_bias_ramp::post $lines {}]
        lappend errs {*}[want "$order ramp" $g start_ramp_us 0.65 1e-6] {*}[want "$order ramp" $g ramp_gear_us 0.7 1e-6]
    }
    return $errs
}

# tb_detector_sweep on CI's grid (-50 .. -2 dBV in 6 dB): Vc on a straight law with a bump of 0.3 dB at a central
# level and one of 1 dB at -44 dBV (inside the range, outside the conformance's window det_conf_width around
# det_lvl_nom), a tone of a different
# peak-to-peak and a different current at each level, the largest in the middle; the enable run it reads off by
# 1, 3 and 2 mV at its three levels (the largest at another level in each order).
proc case::detector_sweep {} {
    set errs {}
    set lv [tb_detector_sweep::levels 1]
    set nl [llength $lv]
    set slope [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set f [spec::cond f_tone]
    set win [spec::cond det_t_win]
    set dt [expr {1.0 / ($f * 100)}]
    set npts [expr {round($win / $dt)}]
    set pi [expr {acos(-1)}]
    foreach {order pps idds offs} {
        forward  {0.4 0.5 0.3 0.6 1.9 0.2 0.8 0.5 0.3} {0.40 0.41 0.43 0.45 0.47 0.44 0.42 0.41 0.40} {1 3 2}
        reversed {0.3 0.5 0.8 0.2 1.9 0.6 0.3 0.5 0.4} {0.40 0.41 0.42 0.44 0.47 0.45 0.43 0.41 0.40} {3 2 1}
    } {
        set dir [case_dir sweep_$order]
        # Vc of level l: the law, its bumps (in dB of input: Vc falls by slope a dB)
        set vc_of [dict create]
        foreach l $lv {
            set bump [expr {$l == -44 ? 1.0 : ($l == -26 ? 0.3 : 0.0)}]
            dict set vc_of $l [expr {0.36 - $slope * ($l + 20.8 + $bump)}]
        }
        set rows [list "time vc vsq idd"]
        # the run steps down from the highest level: time index k holds level end-k
        for {set k 0} {$k < $nl} {incr k} {
            set i [expr {$nl - 1 - $k}]
            set l [lindex $lv $i]
            set t1 [tb_detector_sweep::t_end $k]
            for {set j 0} {$j <= $npts} {incr j} {
                set t [expr {$t1 - $win + $j * $dt}]
                set v [expr {[dict get $vc_of $l] + [lindex $pps $i] * 0.5e-3 * sin(2 * $pi * $f * $t)}]
                lappend rows [format "%.12e %.9e %.6e %.6e" $t $v 0.2 [expr {[lindex $idds $i] * 1e-3}]]
            }
        }
        write [file join $dir sweep.txt] $rows
        set enable [dict create idd_mid_ma 0.44]
        foreach name {lo mid hi} off $offs {
            dict set enable vc_${name}_v [expr {[dict get $vc_of [spec::cond det_lvl_$name]] + $off * 1e-3}]
        }
        context $dir
        # the short form's grid (1), the enable run's figures
        set g [tb_detector_sweep::post {} $enable 1]
        lappend errs {*}[want $order $g ripple_max_mv 1.9 1e-3] {*}[want $order $g idd_max_ma 0.47 1e-9]
        lappend errs {*}[want $order $g vc_diff_db [expr {3e-3 / $slope}] 1e-6]
        # the largest error over the fixed window, by its own line: the bump at -44 dBV is inside the range, outside
        # the window
        if {![dict exists $g lvl_range_lo_dbv]} { lappend errs "$order: no range ($g)"; continue }
        set lo [dict get $g lvl_range_lo_dbv]
        set hi [dict get $g lvl_range_hi_dbv]
        if {$hi - $lo <= 30 || $lo > -44} { lappend errs "$order: range $lo .. $hi dBV: the case needs more than 30 dB, -44 inside" }
        set mid [spec::cond det_lvl_nom]
        set half [expr {[spec::cond det_conf_width] / 2.0}]
        if {-44 >= $mid - $half} { lappend errs "$order: the case needs -44 dBV outside the window" }
        set cx {}
        set cy {}
        foreach l $lv { if {abs($l - $mid) <= $half + 1e-9} { lappend cx [dict get $vc_of $l]; lappend cy $l } }
        lassign [loglaw::fit $cx $cy] m b
        set conf 0.0
        foreach x $cx y $cy { if {abs($y - ($m * $x + $b)) > $conf} { set conf [expr {abs($y - ($m * $x + $b))}] } }
        lappend errs {*}[want $order $g conformance_db $conf 1e-6]
    }
    return $errs
}

# tb_lvga_n2_ac: the smaller bandwidth and the larger current of the two Vc states, either state the extreme.
proc case::lvga_ac {} {
    set errs {}
    foreach {bh bl ih il} {8e6 6e6 60e-6 62e-6 6e6 8e6 62e-6 60e-6} {
        set f [tb_lvga_n2_ac::post [result_lines [list gain_hi 20 gain_lo 14 bw_hi $bh bw_lo $bl idd_hi $ih idd_lo $il]] {}]
        lappend errs {*}[want "bw $bh/$bl" $f bw_mhz 6.0] {*}[want "idd $ih/$il" $f idd_ua 62.0]
    }
    return $errs
}

# tb_lvga_n2_mc: five samples; the wider offset spread in one Vc state, then in the other; the largest offset, the
# largest dc-sweep difference and the largest step difference at different samples.
proc case::lvga_mc {} {
    set errs {}
    set a {1.0e-3 -2.5e-3 0.4e-3 1.8e-3 -0.9e-3}
    set b {0.5e-3 -0.8e-3 0.2e-3 0.9e-3 -0.3e-3}
    foreach order {hi_wider lo_wider} {
        lassign [expr {$order eq "hi_wider" ? [list $a $b] : [list $b $a]}] vhi vlo
        set lines [list {runs 5}]
        set k 0
        foreach h $vhi l $vlo {
            # the dc sweep's offsets 1 uV off, sample 3's hi one 7 uV; the dc step 0.002 dB off, sample 1's 0.009
            set dh [expr {$h + ($k == 3 ? 7e-6 : 1e-6)}]
            set dl [expr {$l - 1e-6}]
            set g [expr {6.0 + 0.01 * $k}]
            lappend lines [list sample $k $h $l 20.0 [expr {20.0 - $g}] 21.0 [expr {21.0 - $g}] 0 0 $dh $dl 20.0 \
                               [expr {20.0 - $g - ($k == 1 ? 0.009 : 0.002)}]]
            incr k
        }
        set f [tb_lvga_n2_mc::post $lines {}]
        set sa [lindex [bench::mean_sigma $a] 1]
        set big [maxof [lmap x [concat $a $b] {expr {abs($x)}}]]
        # the larger |mean|: b's (0.1 mV) against a's (-0.04 mV), in either state
        set ma [lindex [bench::mean_sigma $b] 0]
        lappend errs {*}[want $order $f vos_sigma_mv [expr {$sa * 1e3}] 1e-9] {*}[want $order $f vos_max_abs_mv [expr {$big * 1e3}] 1e-9]
        lappend errs {*}[want $order $f vos_diff_mv 7e-3 1e-6] {*}[want $order $f step_mc_diff_db 0.009 1e-6]
        lappend errs {*}[want $order $f vos_mean_mv [expr {$ma * 1e3}] 1e-9]
    }
    return $errs
}

# tb_lvga_n2_sweep: the larger of the two ends' differences (either end), the largest point difference of the dc
# curve (at another point in each order).
proc case::lvga_sweep {} {
    set errs {}
    set n [expr {round(([spec::cond vc_hi] - [spec::cond vc_lo]) / [spec::cond vc_step]) + 1}]
    foreach {order elo ehi at} {forward 0.01 0.03 20 reversed 0.03 0.01 50} {
        set lines {}
        set ys {}
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {[spec::cond vc_lo] + $i * [spec::cond vc_step]}]
            set y [expr {14.0 + 6.0 / (1 + exp(-($x - 0.35) / 0.05))}]
            lappend ys $y
            lappend lines [list pt $x $y] [list dcpt $x [expr {$y + ($i == $at ? -0.04 : 0.005)}]]
        }
        set ref [dict create gain_lo_db [expr {[lindex $ys 0] + $elo}] gain_hi_db [expr {[lindex $ys end] - $ehi}]]
        set f [tb_lvga_n2_sweep::post $lines $ref]
        lappend errs {*}[want $order $f end_diff_db 0.03 1e-6] {*}[want $order $f curve_diff_db 0.04 1e-6]
    }
    return $errs
}

# tb_lvga_n2_tran: the signed difference of largest size of the three current comparisons (the larger state's
# against the larger mean among them), either state the larger difference; tokens: the state of the smaller
# bandwidth.
proc case::lvga_tran {} {
    set errs {}
    set ref [dict create idd_lo_ua 60.0 idd_hi_ua 62.0 idd_ua 62.0]
    foreach {tlo thi want} {60.06 61.814 -0.3 59.82 62.062 -0.3 60.3 62.0 0.5} {
        set f [tb_lvga_n2_tran::post [result_lines [list idd_tran_lo [expr {$tlo * 1e-6}] idd_tran_hi [expr {$thi * 1e-6}]]] $ref]
        lappend errs {*}[want "tran $tlo/$thi" $f idd_diff_pct $want 1e-6]
    }
    foreach {blo bhi vc} {6 8 0.0 8 6 0.7} {
        set t [tb_lvga_n2_tran::tokens [dict create bw_lo_mhz $blo bw_hi_mhz $bhi bw_mhz [minof [list $blo $bhi]]] {vc_lo 0.0 vc_hi 0.7}]
        if {[dict get $t vc_bw] != $vc || ![near [dict get $t f_bw] 6e6]} { lappend errs "tokens bw $blo/$bhi: vc_bw [dict get $t vc_bw], want $vc" }
    }
    return $errs
}

# tb_vga_tran: the signed difference of largest size of the tones against the law, and of the currents (the largest
# mean against the law's largest), the largest at each point in turn.
proc case::vga_tran {} {
    set errs {}
    set ref [dict create g1m_range_lo_db 10.0 g1m_range_hi_db 20.0 g1m_top_db 24.0 idd_range_lo_ua 300.0 \
        idd_range_hi_ua 320.0 idd_top_ua 310.0 idd_ua 320.5]
    # the largest of the three means against the law's largest: 319.36 / 320.5 (-0.356 %) in the first, the points
    # in the others
    foreach {dg di wg wi} [list \
        {0.02 -0.15 0.05} {0.1 -0.2 0.3} -0.15 [expr {100 * (319.36 / 320.5 - 1)}] \
        {-0.15 0.05 0.02} {0.3 0.1 -0.2} -0.15 0.3 \
        {0.05 0.02 0.12} {-0.9 0.1 0.2} 0.12 -0.9] {
        set lines {}
        foreach name {rlo rhi top} key {g1m_range_lo_db g1m_range_hi_db g1m_top_db} d $dg \
                ikey {idd_range_lo_ua idd_range_hi_ua idd_top_ua} e $di {
            lappend lines [list amp_$name [expr {0.01 * 10 ** (([dict get $ref $key] + $d) / 20)}]] [list ain_$name 0.01]
            lappend lines [list idd_$name [expr {[dict get $ref $ikey] * (1 + $e / 100) * 1e-6}]]
        }
        set f [tb_vga_tran::post $lines $ref]
        lappend errs {*}[want "tones $dg" $f tone_diff_db $wg 1e-6] {*}[want "currents $di" $f idd_diff_pct $wi 1e-6]
    }
    return $errs
}

# tb_vga_loop: three Vc points of four halves; the narrowest bandwidth at a middle point in one half, the least
# phase margin at an end in another half, the largest peak elsewhere; the lines in both orders.
proc case::vga_loop {} {
    set errs {}
    set pts {}
    foreach vc {0.0 0.36 0.84} {
        foreach h {ip im qp qm} {
            set f3 [expr {$vc == 0.36 && $h eq "qp" ? 4.2e6 : ($vc == 0.0 ? 9e6 : 7e6) + 0.1e6 * [lsearch {ip im qp qm} $h]}]
            set ph [expr {$vc == 0.84 && $h eq "im" ? -121.0 : ($vc == 0.0 && $h eq "qm" ? -115.0 : -110.0 - 0.5 * [lsearch {ip im qp qm} $h])}]
            set pk [expr {$vc == 0.0 && $h eq "ip" ? 1.5 : 0.2}]
            set g0 [expr {$vc == 0.84 ? 24.0 - 0.01 * [lsearch {ip im qp qm} $h] : 6.0 + 0.01 * [lsearch {ip im qp qm} $h]}]
            lappend pts [list pt $vc $h $g0 $f3 $pk [expr {$f3 * 1.5}] $ph]
        }
    }
    foreach {order lines} [list forward [concat {{points 3}} $pts] reversed [concat [lreverse $pts] {{points 3}}]] {
        set f [tb_vga_loop::post $lines {}]
        lappend errs {*}[want $order $f bw_mhz 4.2] {*}[want $order $f vc_bw 0.36] {*}[want $order $f bw_half 2]
        lappend errs {*}[want $order $f pm_hi_deg 59.0] {*}[want $order $f pm_lo_deg 65.0] {*}[want $order $f pm_deg 59.0]
        lappend errs {*}[want $order $f pm_min_all_deg 59.0] {*}[want $order $f peak_max_db 1.5]
        lappend errs {*}[want $order $f bw_lo_mhz 9.0] {*}[want $order $f fc_hi_mhz 10.5] {*}[want $order $f gain_hi_db 23.97]
        lappend errs {*}[want $order $f gain_lo_db 6.0]
    }
    return $errs
}

# tb_vga_mb: the signed difference of largest size between the pin's and the true margin, at either Vc state.
proc case::vga_mb {} {
    set errs {}
    foreach {lines want} {
        {{pt 0.0 5e6 -115.0 5e6 -112.5 10.0} {pt 0.84 5e6 -118.0 5e6 -118.4 10.0}} -2.5
        {{pt 0.84 5e6 -118.0 5e6 -112.5 10.0} {pt 0.0 5e6 -115.0 5e6 -115.4 10.0}} -5.5
        {{pt 0.0 5e6 -115.0 5e6 -115.3 10.0} {pt 0.84 5e6 -118.0 5e6 -119.1 10.0}} 1.1
    } {
        set f [tb_vga_mb::post $lines {}]
        lappend errs {*}[want "lines [join $lines]" $f pm_diff_deg $want 1e-9]
    }
    return $errs
}

# tb_loop_tran: Vc's swings as straight ramps (the fall at sf, the rise at sr, the slower of the two in turn) and
# constant dc currents (the quasi-static prediction of each swing is |I| / C); slew_v_us the slower swing,
# slew_ratio the slower prediction over the slower transient.
proc case::loop_tran {} {
    set errs {}
    set ten [spec::cond loop_t_en]
    set terr [expr {$ten + [spec::cond loop_t_err]}]
    set tfall [expr {$terr + [spec::cond loop_t_rise]}]
    set tup [expr {$tfall + [spec::cond loop_t_fall]}]
    set c 10e-12
    lassign {0.36 0.85 0.03} v0 v1 v2
    foreach {order sf sr ihi iup} {slow_fall 0.8 1.2 -7.6e-6 12.6e-6 slow_rise 1.2 0.8 -12.6e-6 7.6e-6} {
        set dir [case_dir loop_$order]
        set t1 [expr {$terr + ($v1 - $v0) / 0.5e6}]
        set t2 [expr {$tfall + ($v1 - $v2) / ($sf * 1e6)}]
        set t3 [expr {$tup + ($v1 - $v2) / ($sr * 1e6)}]
        set rows [list "time vc"]
        foreach {t v} [list 0 $v0 $terr $v0 $t1 $v1 $tfall $v1 $t2 $v2 $tup $v2 $t3 $v1 [expr {$t3 + 2e-6}] $v1] {
            lappend rows [format "%.12e %.9f" $t $v]
        }
        write [file join $dir vc.txt] $rows
        foreach {name i} [list iv_lo 5e-6 iv_ref 0.5e-6 iv_hi $ihi iv_up $iup] {
            write [file join $dir $name.txt] [concat [list "v i"] [lmap k {0 1 2 3 4 5 6 7 8 9 10} {format "%.2f %.6e" [expr {0.1 * $k}] $i}]]
        }
        context $dir
        set f [tb_loop_tran::post [result_lines [list vc_err $v0 vc_rise_end $v1 vc_fall_end $v2 idd_q 10e-6]] \
                   [dict create cap_pf [expr {$c * 1e12}] r_z_kohm 20.0]]
        lappend errs {*}[want $order $f slew_v_us 0.8 1e-6]
        lappend errs {*}[want $order $f slew_ratio [expr {7.6e-6 / $c / 1e6 / 0.8}] 1e-6]
    }
    return $errs
}

# tb_squarer_quad_law: five runs on a law whose exponent changes with the amplitude, so the interpolated A_set
# depends on the pair: the bracketing pair closest in amplitude is (a0, set) in one case and (set, a1) in the other;
# and the waveform at A_set (two harmonics) whose least and greatest give the ripple.
proc case::squarer_law {} {
    set errs {}
    set vref [spec::cond vref_nom]
    set as 0.1275
    set pi [expr {acos(-1)}]
    foreach {case amps} {below {a0 0.125 a1 0.135 set 0.128} above {a0 0.12 a1 0.13 set 0.1265}} {
        set dir [case_dir squarer_$case]
        dict set amps lo [expr {[dict get $amps set] * 10 ** (-1 / 20.0)}]
        dict set amps hi [expr {[dict get $amps set] * 10 ** (1 / 20.0)}]
        set m [dict create]
        dict for {t a} $amps { dict set m $t [expr {$vref * ($a / $as) ** (2 + 3 * ($a - $as) / $as)}] }
        # the run at A_set: mean, lines at f and 2f
        set ms [dict get $m set]
        set f [spec::cond f_tone]
        set t0 [spec::cond sq_t_settle]
        set n 400
        set rows [list "time v(vsq)"]
        set lo ""
        set hi ""
        for {set i 0} {$i < $n + 10} {incr i} {
            set t [expr {$t0 + $i * 2.0 / ($f * $n)}]
            set y [expr {$ms + 0.004 * $ms * cos(2 * $pi * $f * $t + 0.3) + 0.003 * $ms * cos(4 * $pi * $f * $t + 1.1)}]
            lappend rows [format "%.12e %.12e" $t $y]
            if {$i < $n} {
                if {$lo eq "" || $y < $lo} { set lo $y }
                if {$hi eq "" || $y > $hi} { set hi $y }
            }
        }
        write [file join $dir set_vsq.txt] $rows
        set lines {}
        dict for {t a} $amps {
            set mm [dict get $m $t]
            set mx [expr {$t eq "set" ? $hi : $mm * 1.01}]
            set mn [expr {$t eq "set" ? $lo : $mm * 0.99}]
            lappend lines [list run $t [expr {$a / 2}] $mm $mx $mn -40e-6]
        }
        context $dir
        set g [tb_squarer_quad_law::post $lines {}]
        # the pair closest in amplitude whose means bracket vref, and the other pairs' A_set
        set pairs {}
        foreach t [dict keys $amps] {
            foreach u [dict keys $amps] {
                set at [dict get $amps $t]; set au [dict get $amps $u]
                if {$au <= $at || ([dict get $m $t] - $vref) * ([dict get $m $u] - $vref) > 0} continue
                set aset [expr {$at * exp(log($vref / [dict get $m $t]) * log($au / $at) / log([dict get $m $u] / [dict get $m $t]))}]
                lappend pairs [list [expr {$au / $at}] $aset "$t,$u"]
            }
        }
        set pairs [lsort -real -index 0 $pairs]
        lassign [lindex $pairs 0] - want_aset name
        if {abs([lindex $pairs end 1] / $want_aset - 1) < 1e-4} { lappend errs "$case: the pairs give the same A_set: the case cannot tell them apart" }
        lappend errs {*}[want "$case ($name)" $g a_set_v $want_aset 1e-9]
        lappend errs {*}[want $case $g intercept_db [expr {abs(20 * log10($want_aset / [spec::cond vga_a_sq]))}] 1e-9]
        lappend errs {*}[want $case $g ripple_dft_pct [expr {100 * ($hi - $lo) / (2 * $ms)}] 1e-3]
    }
    return $errs
}

# tb_squarer_quad_mc: three samples whose line at f differs; the largest in the middle, then first.
proc case::squarer_mc {} {
    set errs {}
    set pi [expr {acos(-1)}]
    set f [spec::cond f_tone]
    set t0 [spec::cond sq_t_settle]
    foreach {order amps} {middle {0.002 0.007 0.004} first {0.007 0.004 0.002}} {
        set dir [case_dir squarer_mc_$order]
        set lines [list {runs 3}]
        set k 0
        foreach a $amps {
            set rows [list "time v(vsq)"]
            for {set i 0} {$i < 410} {incr i} {
                set t [expr {$t0 + $i * 2.0 / ($f * 400)}]
                lappend rows [format "%.12e %.12e" $t [expr {0.2 * (1 + $a * cos(2 * $pi * $f * $t + $k) + 0.001 * $k * cos(4 * $pi * $f * $t))}]]
            }
            write [file join $dir vsq_$k.txt] $rows
            lappend lines [list s $k 0.2 0]
            incr k
        }
        context $dir
        set g [tb_squarer_quad_mc::post $lines [dict create a_set_v 0.125]]
        lappend errs {*}[want $order $g ripple_f_max_pct 0.7 1e-6]
    }
    return $errs
}

# tb_vga_law on the design note's law (hand::law) at 1 MHz with a droop that varies over Vc (its greatest and least
# at other points in each order), a dc law off by 0.005 dB but at one point by 0.03 dB, and a supply current with
# its peak at one Vc.
proc case::vga_law {} {
    set errs {}
    set step [tb_vga_law::vc_step sch]
    lassign [hand::law [hand::vr_list 0.12 0.08 8] 0.056 16 0.0 [spec::cond vga_vc_max] $step] xs glo
    set n [llength $xs]
    foreach {order dmax dmin cd ip} {forward 10 30 5 12 reversed 30 10 37 40} {
        set lines {}
        set g1m {}
        set idds {}
        for {set i 0} {$i < $n} {incr i} {
            set x [lindex $xs $i]
            set y [lindex $glo $i]
            set droop [expr {$i == $dmax ? 0.09 : ($i == $dmin ? 0.01 : 0.03 + 0.0005 * ($i % 7))}]
            lappend g1m [expr {$y - $droop}]
            set idd [expr {($i == $ip ? 380.0 : 300.0 + $i) * 1e-6}]
            lappend idds $idd
            lappend lines [list pt $x $y [expr {$y - $droop}]] [list dcpt $x [expr {$y + ($i == $cd ? 0.03 : 0.005)}]] \
                [list iddpt $x $idd]
        }
        context [case_dir vga_law_$order]
        set f [tb_vga_law::post $lines {}]
        # conformance: the largest error to the +-1 dB range's line over the points within 15 dB of the middle of
        # the law's span
        set r1 [loglaw::log_range $xs $g1m 1.0]
        set mid [expr {([minof $g1m] + [maxof $g1m]) / 2}]
        set conf 0.0
        foreach x $xs y $g1m {
            set e [expr {abs($y - ([dict get $r1 slope] * $x + [dict get $r1 intercept]))}]
            if {abs($y - $mid) <= 15.0 && $e > $conf} { set conf $e }
        }
        lappend errs {*}[want $order $f conformance_db $conf 1e-9]
        lappend errs {*}[want $order $f droop_var_db 0.08 1e-6] {*}[want $order $f droop_min_db 0.01 1e-6] {*}[want $order $f droop_max_db 0.09 1e-6]
        lappend errs {*}[want $order $f curve_diff_db 0.03 1e-6] {*}[want $order $f idd_ua 380.0 1e-9]
        lappend errs {*}[want $order $f idd_vc_v [lindex $xs $ip] 1e-9]
    }
    return $errs
}

# tb_vga_mc: four samples at three Vc points; the widest I/Q gain spread at the middle in one order and at the low
# end in the other (the phase's elsewhere); the largest output offset negative in one order, positive in the
# other; the first three samples' dc sweeps and tones off their own figures by different amounts.
proc case::vga_mc {} {
    set errs {}
    set vcm [spec::cond vcm]
    set pi [expr {acos(-1)}]
    set per [expr {1.0 / [spec::cond f_tone]}]
    set vcs {0.0 0.36 0.84}
    foreach {order gs ps vos e dg dp} {
        forward  {0.02 0.06 0.03} {0.2 0.1 0.5} {1e-3 -30e-3 12e-3 -4e-3} {0.1 0.4 0.2} {0.001 0.004 0.002} {0.01 -0.03 0.02}
        reversed {0.06 0.03 0.02} {0.1 0.5 0.2} {-4e-3 12e-3 -1e-3 31e-3} {0.4 0.2 0.1} {0.004 0.002 0.001} {-0.03 0.02 0.01}
    } {
        set dir [case_dir vga_mc_$order]
        set runs 4
        set lines [list [list runs $runs]]
        set mid_g {}
        set mid_p {}
        for {set k 0} {$k < $runs} {incr k} {
            set sgn [expr {$k % 2 ? 1 : -1}]
            foreach vc $vcs g $gs p $ps {
                # spreads g, p: each sample +-g (k + 1) / 2.5
                set x [expr {0.05 + $sgn * $g * ($k + 1) / 2.5}]
                set y [expr {0.3 + $sgn * $p * ($k + 1) / 2.5}]
                lappend lines [list iq $k $vc $x $y]
                if {$vc == 0.36} { lappend mid_g $x; lappend mid_p $y }
            }
            set off [expr {(1 + $k) * 0.2e-3 * $sgn}]
            set v1 [expr {-$off * 16 + ($k < 3 ? [lindex $e $k] * 1e-3 : 0)}]
            lappend lines [list sample $k $v1 [lindex $vos $k] [expr {0.5e-3 * $k}] [expr {-0.5e-3 * $k}]]
            if {$k < 3} {
                set ys [lmap i {0 1 2 3 4 5 6 7 8} {expr {$vcm + 16 * ($vcm - 10e-3 + $i * 2.5e-3 - $vcm - $off)}}]
                lappend lines [concat sweep $k $ys]
                # the tone: I against Q by the sample's middle gain and phase, plus the made-up differences
                set ai [expr {0.1 * 10 ** (([lindex $mid_g $k] + [lindex $dg $k]) / 20)}]
                set phi [expr {([lindex $mid_p $k] + [lindex $dp $k]) * $pi / 180}]
                set rows [list "time oip oim oqp oqm"]
                for {set i 0} {$i < 200} {incr i} {
                    set t [expr {3 * $per + $i * $per / 200}]
                    set w [expr {2 * $pi * $i / 200}]
                    set iv [expr {$ai * cos($w + $phi + 0.4)}]
                    set qv [expr {0.1 * cos($w + 0.4)}]
                    lappend rows [format "%.12e %.12e %.12e %.12e %.12e" $t [expr {$vcm + $iv / 2}] [expr {$vcm - $iv / 2}] \
                                      [expr {$vcm + $qv / 2}] [expr {$vcm - $qv / 2}]]
                }
                write [file join $dir tone_$k.txt] $rows
            }
        }
        context $dir
        set f [tb_vga_mc::post $lines {}]
        set sg [lmap g $gs {lindex [bench::mean_sigma [lmap k {0 1 2 3} {expr {0.05 + ($k % 2 ? 1 : -1) * $g * ($k + 1) / 2.5}}]] 1}]
        set sp [lmap p $ps {lindex [bench::mean_sigma [lmap k {0 1 2 3} {expr {0.3 + ($k % 2 ? 1 : -1) * $p * ($k + 1) / 2.5}}]] 1}]
        lappend errs {*}[want $order $f iq_gain_sigma_db [maxof $sg] 1e-9] {*}[want $order $f iq_phase_sigma_deg [maxof $sp] 1e-9]
        set all {}
        foreach l $lines { if {[lindex $l 0] eq "sample"} { lappend all {*}[lrange $l 2 5] } }
        lappend errs {*}[want $order $f vos_out_max_abs_mv [expr {1e3 * [maxof [lmap v $all {expr {abs($v)}}]]}] 1e-9]
        lappend errs {*}[want $order $f vos_diff_mv 0.4 1e-6]
        lappend errs {*}[want $order $f iq_gain_tran_diff_db 0.004 1e-6] {*}[want $order $f iq_phase_tran_diff_deg 0.03 1e-6]
    }
    return $errs
}

# tb_vga_step: tones whose loop gain T at the crossover has the phase margin of tb_vga_loop plus a made-up
# difference at each end, the larger one at either end, of either sign.
proc case::vga_step {} {
    set errs {}
    set pi [expr {acos(-1)}]
    foreach {dlo dhi want} {0.3 -0.7 -0.7 -0.7 0.3 -0.7 0.9 -0.2 0.9} {
        set dir [case_dir vga_step_[string map {- m . p} $dlo]]
        set ref [dict create pm_lo_deg [expr {62.0 - $dlo}] pm_hi_deg [expr {58.0 - $dhi}] bw_mhz 5.0]
        set lines {}
        set i 0
        foreach {name f pm} {lo_fc 4e6 62.0 lo_ref 1e3 {} hi_fc 3e6 58.0 hi_ref 1e3 {} bw_f 5e6 {} bw_ref 1e3 {}} {
            set np [expr {$f < 1e4 ? 2 : 8}]
            set per [expr {1.0 / $f}]
            # G: 16 at the reference; at the crossover 16 x with x = T / (1 + T), |T| = 1 at the phase pm - 180
            if {$pm ne ""} {
                set th [expr {($pm - 180) * $pi / 180}]
                set tr [expr {cos($th)}]; set ti [expr {sin($th)}]
                set dr [expr {1 + $tr}]; set d [expr {$dr * $dr + $ti * $ti}]
                set xr [expr {($tr * $dr + $ti * $ti) / $d}]; set xi [expr {($ti * $dr - $tr * $ti) / $d}]
                set mag [expr {16 * hypot($xr, $xi)}]; set arg [expr {atan2($xi, $xr)}]
            } else {
                set mag [expr {$name eq "bw_f" ? 11.3 : 16.0}]; set arg 0.0
            }
            set rows [list "time vip oip"]
            for {set k 0} {$k < 200} {incr k} {
                set t [expr {($np - 1) * $per + $k * $per / 200}]
                set w [expr {2 * $pi * $k / 200}]
                lappend rows [format "%.12e %.12e %.12e" $t [expr {0.9 + 0.01 * cos($w)}] [expr {0.9 + 0.01 * $mag * cos($w + $arg)}]]
            }
            write [file join $dir tone_$i.txt] $rows
            lappend lines [list tone $i $name 0.0 $f $np]
            incr i
        }
        context $dir
        set g [tb_vga_step::post $lines $ref]
        lappend errs {*}[want "$dlo/$dhi" $g pm_tran_diff_deg $want 1e-6]
    }
    return $errs
}

# tb_vga_thd: four Vc points of four halves and two channels with second and third harmonics of their own; the
# worst channel at another Vc in each order, ngspice's fourier off the DFT by 0.001 % but once by 0.03 % (of
# either sign).
proc case::vga_thd {} {
    set errs {}
    set pi [expr {acos(-1)}]
    set vcm [spec::cond vcm]
    set per [expr {1.0 / [spec::cond f_tone]}]
    set vcs {0.08 0.36 0.4 0.64}
    set a 0.1
    foreach {order spike_vc spike_ch big_vc big_key big} {forward 1 q 2 chi -0.03 reversed 3 i 0 qp 0.03} {
        set dir [case_dir vga_thd_$order]
        set log {}
        set lines {}
        set thd {}
        set hd2 {}
        set hd3 {}
        set halves {}
        set hd2_halves {}
        set diffs {}
        set j 0
        foreach vc $vcs {
            # harmonics 2 and 3 of each half
            set hh [dict create]
            foreach h {ip im qp qm} hi {0 1 2 3} {
                set h2 [expr {0.001 * (1 + ($j * 7 + $hi * 3) % 5)}]
                set h3 [expr {0.0005 * (1 + ($j * 5 + $hi * 2) % 4)}]
                if {$j == $spike_vc && $h eq "${spike_ch}p"} { set h3 0.004 }
                dict set hh $h [list $h2 $h3]
            }
            set rows [list "time ip im qp qm"]
            for {set k 0} {$k < 200} {incr k} {
                set th [expr {2 * $pi * $k / 200}]
                set row [format %.12e [expr {3 * $per + $k * $per / 200}]]
                foreach h {ip im qp qm} s {1 -1 1 -1} {
                    lassign [dict get $hh $h] h2 h3
                    append row [format " %.12e" [expr {$vcm + $s * $a * cos($th) + $h2 * cos(2 * $th) + $s * $h3 * cos(3 * $th)}]]
                }
                lappend rows $row
            }
            write [file join $dir thd_$vc.txt] $rows
            # the exact THD (%) and HD2, HD3 of each half and channel
            foreach h {ip im qp qm chi chq} {
                if {$h in {chi chq}} {
                    set p [expr {$h eq "chi" ? "i" : "q"}]
                    lassign [dict get $hh ${p}p] a2 a3
                    lassign [dict get $hh ${p}m] b2 b3
                    set m1 [expr {2 * $a}]; set m2 [expr {abs($a2 - $b2)}]; set m3 [expr {$a3 + $b3}]
                } else {
                    lassign [dict get $hh $h] m2 m3
                    set m1 $a
                }
                set exact [expr {100 * hypot($m2, $m3) / $m1}]
                set delta [expr {$j == $big_vc && $h eq $big_key ? $big : (($j + [string length $h]) % 2 ? 0.001 : -0.001)}]
                set four [expr {$exact + $delta}]
                lappend log "RESULT four $vc $h" "Fourier analysis ..." "THD: [format %.9f $four] %"
                lappend diffs [expr {-$delta}]
                if {$h in {chi chq}} {
                    lappend thd $four
                    lappend hd2 [expr {100 * $m2 / $m1}]
                    lappend hd3 [expr {100 * $m3 / $m1}]
                } else {
                    lappend halves $four
                    lappend hd2_halves [expr {100 * $m2 / $m1}]
                }
            }
            lappend lines [list amp $vc [expr {0.01 * (1 + $j)}] 0]
            incr j
        }
        write [file join $dir ngspice.log] $log
        context $dir
        set f [tb_vga_thd::post $lines {}]
        lappend errs {*}[want $order $f thd_pct [maxof $thd] 1e-6] {*}[want $order $f thd_diff_pct [expr {-$big}] 1e-3]
        lappend errs {*}[want $order $f hd2_max_pct [maxof $hd2] 1e-6] {*}[want $order $f hd3_max_pct [maxof $hd3] 1e-6]
        lappend errs {*}[want $order $f thd_half_max_pct [maxof $halves] 1e-6] {*}[want $order $f hd2_half_max_pct [maxof $hd2_halves] 1e-6]
        lappend errs {*}[want $order $f a_in_max_v 0.04 1e-9]
        set k [lsearch $thd [maxof $thd]]
        lappend errs {*}[want $order $f vc_thd [lindex $vcs [expr {$k / 2}]] 1e-9]
    }
    return $errs
}

# model::law_check: the largest deviation from the law and the largest drift over the levels whose law Vc is not at
# a clamp, the largest of each at another free level in each order, a larger one at a clamped level left out.
proc case::model_law_check {} {
    global top
    set errs {}
    set p [model::values [model::read_tsv [file join $top hand model_params_default.tsv]]]
    set lv {}
    for {set l -60} {$l <= 4} {incr l 4} { lappend lv $l }
    # the law's Vc of each level (a bisection each: once)
    set law [lmap l $lv {model::law_vc $p [model::dbv2v $l]}]
    set free [lmap l $lv v $law {expr {[model::clamped $p $v] ? [continue] : $l}}]
    set clamped [lmap l $lv {expr {$l in $free ? [continue] : $l}}]
    if {[llength $free] < 5 || ![llength $clamped]} { return [list "the made-up levels: [llength $free] free, [llength $clamped] clamped"] }
    foreach {order at_dev at_drift} [list first [lindex $free 1] [lindex $free end-1] last [lindex $free end-1] [lindex $free 1]] {
        set vcs {}
        set drifts {}
        foreach l $lv v $law {
            set off [expr {$l == $at_dev ? -0.9e-3 : ($l in $clamped ? 5e-3 : 0.1e-3)}]
            lappend vcs [expr {$v + $off}]
            lappend drifts [expr {$l == $at_drift ? 0.4e-3 : ($l in $clamped ? 2e-3 : 0.05e-3)}]
        }
        set ch [open [file join $::work model_law_$order.log] w]
        lassign [quiet $ch {model::law_check $p $lv $vcs $drifts}] dev drift got_free
        close $ch
        if {![near $dev 0.9e-3 1e-6]} { lappend errs "$order: law_dev $dev, want 0.9e-3" }
        if {![near $drift 0.4e-3 1e-9]} { lappend errs "$order: drift $drift, want 0.4e-3" }
        if {$got_free ne $free} { lappend errs "$order: free levels $got_free" }
    }
    return $errs
}

# tb_mux_dc: made-up raw lines of three switches over a few levels; the largest on-resistance at a different switch
# and level in each order (the AC twin's largest elsewhere), the offset's largest |value| negative in one order and
# positive in the other, the transient's worst level, the largest current at another select, and one wrong route.
proc case::mux_dc {} {
    set errs {}
    set lv {0.05 0.5 1.0}
    set vc [spec::cond mux_route_vc]
    set vr [spec::cond mux_route_vref]
    set vq [spec::cond mux_route_vsq]
    set tol [spec::cond mux_route_tol]
    foreach {order rk rv ak av ok ov osign ik bad} {forward 0 1.0 2 0.05 1 0.5 -1 2 1 reversed 2 0.05 0 1.0 2 1.0 1 0 3} {
        set lines {}
        foreach k {0 1 2} {
            foreach v $lv {
                set ron [expr {($k == $rk && $v == $rv) ? 4200.0 : 1000.0 + 100 * $k + 1000 * $v}]
                set zac [expr {($k == $ak && $v == $av) ? 4300.0 : $ron}]
                set off [expr {($k == $ok && $v == $ov) ? $osign * 2.5e-3 : 0.4e-3 - 0.3e-3 * $k}]
                lappend lines [list ron $k $v $ron] [list zac $k $v $zac] [list off $k $v [expr {$v + $off}]] \
                    [list iop $k $v [expr {$k == $ik && $v == 0.5 ? 27e-6 : 20e-6 + 1e-6 * $k}]]
            }
        }
        # routes: msel `bad` 3 tol off; the transient's the same but msel 0 wrong too
        set want [list 0 $vc 1 $vr 2 $vq 3 0.0]
        foreach {k w} $want {
            lappend lines [list route $k [expr {$w + ($k == $bad ? 3 * $tol : 0.1 * $tol)}]]
            lappend lines [list troute $k [expr {$w + (($k == $bad || $k == 0) ? 3 * $tol : 0.1 * $tol)}]]
        }
        # the transient's levels: off 0.02 mV from the op but 0.07 mV at one
        foreach v $lv {
            set op [expr {$v + (($ok == 0 && $v == $ov) ? $osign * 2.5e-3 : 0.4e-3)}]
            lappend lines [list toff $v [expr {$op + ($v == [lindex $lv [expr {$order eq "forward" ? 0 : 2}]] ? 0.07e-3 : 0.02e-3)}]]
        }
        lappend lines {idd 20e-6} {tr_idd 20.1e-6} {idd_off 1e-9} {dc_idd_off 1.002e-9}
        set f [tb_mux_dc::post $lines {}]
        lappend errs {*}[want $order $f ron_kohm 4.2 1e-9] {*}[want $order $f ron_worst_v $rv 1e-9] \
            {*}[want $order $f ron_ac_diff_pct [expr {(4.3 / 4.2 - 1) * 100}] 1e-6] \
            {*}[want $order $f offset_mv 2.5 1e-6] {*}[want $order $f offset_signed_mv [expr {$osign * 2.5}] 1e-6] \
            {*}[want $order $f offset_tran_diff_mv 0.07 1e-6] {*}[want $order $f idd_ua 27 1e-9] \
            {*}[want $order $f route_errors 1] {*}[want $order $f route_tran_diff 1]
        foreach k {0 1 2} name {vc vref vsq} {
            set m [expr {$k == $rk ? 4.2 : (1000.0 + 100 * $k + 1000) / 1e3}]
            lappend errs {*}[want $order $f ron_${name}_kohm $m 1e-9]
        }
    }
    return $errs
}

# tb_mux_tran: made-up waveforms of the two steps, the slower one up in one order and down in the other, the gear
# run's slower elsewhere; each step first far off, then just outside the band until its settling (the last time
# outside the band counts, not the first).
proc case::mux_tran {} {
    set errs {}
    set tok [tb_mux_tran::tokens {} [dict create mux_t_hold [spec::cond mux_t_hold] f_tone [spec::cond f_tone] \
                                         mux_ac_periods [spec::cond mux_ac_periods]]]
    set tup [dict get $tok t_up]
    set tdn [dict get $tok t_dn]
    set tend [dict get $tok t_end]
    set tol [spec::cond mux_settle_tol]
    foreach {order up dn gup gdn} {forward 3e-6 1e-6 2e-6 2.5e-6 reversed 1e-6 3e-6 2.6e-6 2e-6} {
        set dir [case_dir mux_tran_$order]
        context $dir
        foreach {run u d} [list trap $up $dn gear $gup $gdn] {
            set fh [open [file join $dir aout_$run.txt] w]
            puts $fh "time v(aout)"
            for {set i 0} {$i * 5e-9 <= $tend + 1e-12} {incr i} {
                set t [expr {$i * 5e-9}]
                if {$t < $tup} { set v 0.1
                } elseif {$t < $tdn} {
                    # outside the band until t_up + u, with an excursion inside the band before it
                    set v [expr {$t < $tup + $u ? ($t < $tup + 0.5 * $u ? 0.5 : 0.9 + 2 * $tol) : 0.9}]
                } else {
                    set v [expr {$t < $tdn + $d ? 0.1 - 3 * $tol : 0.1}]
                }
                puts $fh "$t $v"
            }
            close $fh
        }
        set lines {{up_end 0.9} {dn_end 0.1} {g_up_end 0.9} {g_dn_end 0.1}}
        set f [tb_mux_tran::post $lines {}]
        set worst [maxof [list $up $dn]]
        set gworst [maxof [list $gup $gdn]]
        lappend errs {*}[want $order $f settle_us [expr {$worst * 1e6}] 0.01] \
            {*}[want $order $f settle_up_us [expr {$up * 1e6}] 0.01] {*}[want $order $f settle_dn_us [expr {$dn * 1e6}] 0.01] \
            {*}[want $order $f settle_gear_us [expr {$gworst * 1e6}] 0.01]
    }
    return $errs
}

# tb_mux_mc: four samples at three levels, the widest level a different one in each order (by op and by the dc
# sweep apart), and the largest |offset| at yet another sample.
proc case::mux_mc {} {
    set errs {}
    foreach {order wide wide_dc} {forward 0 2 reversed 2 0} {
        set lines {{runs 4}}
        set base {-1.0 0.5 1.0 -0.5}
        for {set k 0} {$k < 4} {incr k} {
            foreach j {0 1 2} {
                set x [expr {[lindex $base $k] * ($j == $wide ? 2.0 : 1.0) * 1e-3}]
                set y [expr {[lindex $base $k] * ($j == $wide_dc ? 2.2 : 1.0) * 1e-3}]
                lappend lines [list s $k $j $x] [list d $k $j $y]
            }
        }
        set f [tb_mux_mc::post $lines {}]
        set sig [lindex [bench::mean_sigma [lmap b $base {expr {2.0 * $b}}]] 1]
        set sig_dc [bench::sigma_pairs [lmap b $base {expr {2.2 * $b}}]]
        lappend errs {*}[want $order $f offset_sigma_mv $sig 1e-9] {*}[want $order $f offset_sigma_diff_mv [expr {$sig_dc - $sig}] 1e-6] \
            {*}[want $order $f offset_max_abs_mv 2.0 1e-9]
        set lvl [lindex [list [spec::cond mux_off_lo] [spec::cond mux_route_vc] [spec::cond mux_vin_hi]] $wide]
        lappend errs {*}[want $order $f offset_sigma_level $lvl 1e-9]
    }
    return $errs
}

# tb_detector_mux: made-up runs of the detector with the mux (every selection at every level, two probed
# selections), against made-up references: Vc moves most at one selection and level, the crossover at another; in
# one order the largest change is Vc's, in the other the crossover's. The crossover's margin is its distance to the
# nearer limit (0.5 MHz, not 2). The enable runs' level is the reference's slowest, in either order.
proc case::detector_mux {} {
    set errs {}
    set slope [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set fs [lsort -real [spec::cond det_probe_f]]
    # the reference's |L| crosses 1 between its third and fourth frequencies
    set mags {3.0 1.6 1.05 0.65 0.36 0.15}
    set fa [lindex $fs 2]
    set fb [lindex $fs 3]
    set fc_ref 0.6
    set conf 0.5
    set en [dict create settle_us 3.0 ripple_mv 0.5 idd_ma 0.5 vsq_mid_v 0.2 vsq_vref_mid 1.0]
    foreach n {lo mid hi} v {0.5 0.35 0.18} {
        dict set en settle_${n}_us 0.0
        dict set en ripple_${n}_mv 0.0
        dict set en idd_${n}_ma 0.5
        dict set en vc_${n}_v $v
    }
    set pr [dict create fc_mhz $fc_ref c_node_pf 0.6 \
        curve_lmag_vs_f_mhz [join [lmap f $fs m $mags {string cat [expr {$f / 1e6}] : $m}] ,] \
        curve_lph_deg_vs_f_mhz [join [lmap f $fs {string cat [expr {$f / 1e6}] : -120}] ,]]
    set ref [dict create tb_detector_enable $en tb_detector_probe $pr tb_detector_sweep [dict create conformance_db $conf] \
        tb_loop_ac [dict create gm_us 14 cap_pf 10 r_z_kohm 30]]
    set tenth_vc [expr {(1.5 - $conf) / 10}]
    set tenth_fc [expr {($fc_ref - 0.5) / 10}]
    # fractions of a tenth: Vc's per selection and level, the crossover's per probed selection
    foreach {order vcf fcf worst wsel} {
        forward  {0 {lo 0.2 mid 0.1 hi 0.05} 1 {lo 0.1 mid 0.9 hi 0.3} 2 {lo 0.1 mid 0.2 hi 0.3}} {0 0.5 2 0.6} 0.9 1
        reversed {0 {lo 0.3 mid 0.1 hi 0.2} 1 {lo 0.05 mid 0.2 hi 0.1} 2 {lo 0.4 mid 0.1 hi 0.2}} {0 1.2 2 0.5} 1.2 0
    } {
        set dir [case_dir detector_mux_$order]
        context $dir
        set lines {}
        set k 0
        set t_end [spec::cond det_t_end]
        set t0 [expr {$t_end - [spec::cond det_t_final]}]
        foreach sel {0 1 2} {
            foreach n {lo mid hi} {
                # Vc steady, its change (of either sign) the fraction asked of a tenth of the conformance's margin
                set dv [expr {([dict get $vcf $sel $n] * $tenth_vc * $slope) * ($k % 2 ? 1 : -1)}]
                set vc [expr {[dict get $en vc_${n}_v] + $dv}]
                set aout [lindex [list $vc 0.2 0.2] $sel]
                set fh [open [file join $dir wave_$k] w]
                puts $fh "time v(vc) v(vsq) idd v(vref) v(aout)"
                for {set t 0.0} {$t < $t0 - 1e-12} {set t [expr {$t + 0.5e-6}]} { puts $fh "$t $vc 0.2 0.0005 0.2 $aout" }
                for {set i 0} {$i <= 400} {incr i} { puts $fh "[expr {$t0 + $i * 5e-9}] $vc 0.2 0.0005 0.2 $aout" }
                close $fh
                lappend lines [list en $k $sel [spec::cond det_lvl_$n]]
                incr k
            }
        }
        # the probed selections' loop gain: |L| = (fc / f)^1.5 at -120 deg, crossing 1 at fc; vsq from L
        set win [spec::cond det_probe_win]
        set iinj [list 0.0 [expr {-[spec::cond det_probe_i]}]]
        foreach {sel frac} $fcf {
            set fc [expr {($fc_ref + ($sel == 0 ? -1 : 1) * $frac * $tenth_fc) * 1e6}]
            foreach f [list $fa $fb] {
                set m [expr {($fc / $f) ** 1.5}]
                set l [list [expr {$m * cos(-120 * acos(-1) / 180)}] [expr {$m * sin(-120 * acos(-1) / 180)}]]
                # i_ota = -L i_inj / (1 + L), vsq = -i_ota / gm
                set x [tb_detector_probe::cdiv [tb_detector_probe::cmul $l $iinj] [list [expr {1 + [lindex $l 0]}] [lindex $l 1]]]
                set vsq [list [expr {[lindex $x 0] / 14e-6}] [expr {[lindex $x 1] / 14e-6}]]
                lappend lines [list pf $sel $f 1e-9 1e-9 [expr {[lindex $vsq 0] * $win / 2}] [expr {-[lindex $vsq 1] * $win / 2}]]
            }
        }
        foreach f [list $fa $fb] { lappend lines [list yx $f 0.0 [expr {2 * acos(-1) * $f * [spec::cond c_det_out]}]] }
        # the set these lines hold: every level, the probe at msel 0 and 2 (the bench's own set depends on the form)
        set keep [list $tb_detector_mux::en_levels $tb_detector_mux::probe_sels]
        set tb_detector_mux::en_levels {lo mid hi}
        set tb_detector_mux::probe_sels {0 2}
        set c [catch {tb_detector_mux::post $lines $ref} f]
        lassign $keep tb_detector_mux::en_levels tb_detector_mux::probe_sels
        if {$c} { lappend errs "$order: post failed: $f"; continue }
        lappend errs {*}[want $order $f tenth_det_fc $tenth_fc 1e-9] {*}[want $order $f tenth_log_conformance $tenth_vc 1e-9]
        foreach sel {0 1 2} {
            set m [maxof [dict values [dict get $vcf $sel]]]
            lappend errs {*}[want "$order msel $sel" $f frac_log_conformance_s$sel $m 1e-6]
        }
        foreach {sel frac} $fcf { lappend errs {*}[want "$order msel $sel" $f frac_det_fc_s$sel $frac 1e-6] }
        lappend errs {*}[want $order $f mux_shift $worst 1e-6] {*}[want $order $f worst_msel $wsel]
    }
    # the enable runs' level: the reference's slowest, whichever it is
    set keep $tb_detector_mux::en_levels
    set tb_detector_mux::en_levels {}
    foreach {order lo mid hi want} {lo_slowest 4.0 3.0 3.5 lo mid_slowest 2.8 3.3 3.1 mid} {
        set got [tb_detector_mux::levels_run [dict create settle_lo_us $lo settle_mid_us $mid settle_hi_us $hi]]
        if {$got ne [list $want]} { lappend errs "$order: the enable runs' level $got, want $want" }
    }
    set tb_detector_mux::en_levels $keep
    return $errs
}

# ---- the reducers: each with its case (or the group of another test that holds it) and its planted copies ----------
set reducer_ids {}
# reducer ID CASE: its case is case::CASE of this file
proc reducer {id case} { lappend ::reducer_ids $id; dict set ::reducer_of $id [list case $case] }
# held ID SCRIPT GROUP: its case is the group GROUP of the test SCRIPT
proc held {id script group} { lappend ::reducer_ids $id; dict set ::reducer_of $id [list script $script $group] }
# plant ID NAME FILE OLD NEW WHAT: a planted copy of FILE with the one occurrence of OLD replaced by NEW; WHAT says
# what the copy does wrong (its first line)
set plants [dict create]
proc plant {id name file old new what} { dict lappend ::plants $id [list $name $file $old $new $what] }

reducer datasheet_spread datasheet_spread
# Deliberate test bug: the datasheet's min / typ / max written greatest first.
plant datasheet_spread spread_swapped flow/datasheet.tcl \
    {"[num [lindex $values 0]] / $typ / [num [lindex $values end]]"} \
    {"[num [lindex $values end]] / $typ / [num [lindex $values 0]]"} \
    "datasheet::spread prints the greatest value as min and the least as max"
# Deliberate test bug: the values sorted from the greatest down.
plant datasheet_spread values_decreasing flow/datasheet.tcl \
    {return [list [lsort -real $values] $typ]} {return [list [lsort -real -decreasing $values] $typ]} \
    "datasheet::values sorts the values greatest first"

reducer datasheet_margin datasheet_margin
# Deliberate test bug: the datasheet's margin takes the best distance to the limit instead of the worst.
plant datasheet_margin margin_best flow/datasheet.tcl \
    {if {$worst eq "" || $m < $worst} { set worst $m }} {if {$worst eq "" || $m > $worst} { set worst $m }} \
    "datasheet::margin keeps the greatest distance to the limit"

reducer xcheck_span xcheck_span
# Deliberate test bug: the cross-check report's min / max written greatest first.
plant xcheck_span span_swapped flow/xcheck_report.tcl \
    {"[datasheet::num [lindex $values 0]] / [datasheet::num [lindex $values end]]"} \
    {"[datasheet::num [lindex $values end]] / [datasheet::num [lindex $values 0]]"} \
    "xcheck_report::span prints the greatest value first"

reducer unmet_stretch unmet_stretch
# Deliberate test bug: the unmet list's stretch text sorted greatest first.
plant unmet_stretch stretch_decreasing flow/unmet.tcl \
    {set values [lsort -real $values]} {set values [lsort -real -decreasing $values]} \
    "unmet::stretch_text prints greatest .. least"

reducer record_worse record_worse
# Deliberate test bug: the distance past the limits takes the smaller of the two.
plant record_worse past_min flow/record.tcl \
    {set d [expr {max($d, $value - $hi)}]} {set d [expr {min($d, $value - $hi)}]} \
    "record::past takes min(d, value - hi): a figure past its upper limit is never worse than its record"

reducer sta_slack sta_slack
# Deliberate test bug: the slacks sorted greatest first: the best slack reported as the worst.
plant sta_slack slack_decreasing flow/sta.tcl \
    {set these [lsort -real -index 2 $these]} {set these [lsort -real -decreasing -index 2 $these]} \
    "sta::slack_figures reports the greatest slack and the three greatest endpoints"

reducer sta_cq_diff sta_cq_diff
# Deliberate test bug: the clock-to-Q difference of least size kept.
plant sta_cq_diff cq_least flow/sta.tcl \
    {if {$worst eq "" || abs($diff) > abs($worst)} { set worst $diff }} \
    {if {$worst eq "" || abs($diff) < abs($worst)} { set worst $diff }} \
    "sta::cq_diff_pct keeps the difference of least size"

reducer loglaw_range loglaw_range
# Deliberate test bug: the log law's first line from the greatest and least gain swapped.
plant loglaw_range ymin_swapped flow/loglaw.tcl \
    {set ymin [tcl::mathfunc::min {*}$ys]
    set span [expr {[tcl::mathfunc::max {*}$ys] - $ymin}]} \
    {set ymin [tcl::mathfunc::max {*}$ys]
    set span [expr {[tcl::mathfunc::min {*}$ys] - $ymin}]} \
    "loglaw::log_range starts from the greatest gain and a negative span"
# Deliberate test bug: the least error inside the range reported as its error.
plant loglaw_range err_min flow/loglaw.tcl \
    {set err [expr {max($err, abs([lindex $ys $i] - ($m * [lindex $xs $i] + $b)))}]} \
    {set err [expr {min($err, abs([lindex $ys $i] - ($m * [lindex $xs $i] + $b)))}]} \
    "loglaw::log_range reports min(err, |error|) (0) as the range's error"

reducer loglaw_window loglaw_window
# Deliberate test bug: the least error in the window reported as its conformance.
plant loglaw_window window_conf_min flow/loglaw.tcl \
    {set conf [expr {max($conf, abs($y - ($m * $x + $b)))}]} {set conf [expr {min($conf, abs($y - ($m * $x + $b)))}]} \
    "loglaw::window_conformance keeps min(conf, error) (0)"
# Deliberate test bug: the window's points' greatest level reported as lo, the least as hi.
plant loglaw_window window_ends_swapped flow/loglaw.tcl \
    {lo [tcl::mathfunc::min {*}$cy] hi [tcl::mathfunc::max {*}$cy]} {lo [tcl::mathfunc::max {*}$cy] hi [tcl::mathfunc::min {*}$cy]} \
    "loglaw::window_conformance reports the greatest level in the window as lo and the least as hi"
# Deliberate test bug: the curve's ends swapped: every window lies outside [greatest, least].
plant loglaw_window window_run_ends_swapped flow/loglaw.tcl \
    {set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]} {set ymin [tcl::mathfunc::max {*}$ys]
    set ymax [tcl::mathfunc::min {*}$ys]} \
    "loglaw::window_conformance takes the curve's greatest y as its least and the least as its greatest"

reducer curve_lindev curve_lindev
# Deliberate test bug: lindev the least departure from the chord.
plant curve_lindev lindev_min flow/bench.tcl \
    {set dev [expr {max($dev, abs($y - $line))}]} {set dev [expr {min($dev, abs($y - $line))}]} \
    "bench::curve_figures reports min(dev, |departure|) (0) as lindev"
# Deliberate test bug: the chord's window with min and max swapped.
plant curve_lindev window_swapped flow/bench.tcl \
    {if {$x < min($x10, $x90) || $x > max($x10, $x90)} continue} \
    {if {$x < max($x10, $x90) || $x > min($x10, $x90)} continue} \
    "bench::curve_figures keeps no point between x10 and x90"

reducer plot_bins plot_bins
# Deliberate test bug: the histogram's span from the greatest to the least sample.
plant plot_bins bins_swapped flow/plot.tcl \
    {set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]} \
    {set lo [tcl::mathfunc::max {*}$xs]
    set hi [tcl::mathfunc::min {*}$xs]} \
    "plot::bins spans the samples from the greatest to the least"

# the design note: one reducer a line, all on the made-up device table (case hand_sections)
foreach {id name old new what} {
    hand_top_min top_max {put top_min [tcl::mathfunc::min {*}$tops]} {put top_min [tcl::mathfunc::max {*}$tops]}
        "devices_section puts the highest window top as top_min"
    hand_a_extremes a_min_max {put a_min [tcl::mathfunc::min {*}$as]} {put a_min [tcl::mathfunc::max {*}$as]}
        "devices_section puts the widest transition as a_min"
    hand_vx_spread vx_spread_min {set spread [expr {max($spread, abs($r))}]} {set spread [expr {min($spread, abs($r))}]}
        "reference_section keeps min(spread, |r|) (0) as the spread of V_x"
    hand_vx_tc vx_tc_min {max(abs($v1m / [d tt vgs_ref1] - 1), abs($v1h / [d tt vgs_ref1] - 1))} {min(abs($v1m / [d tt vgs_ref1] - 1), abs($v1h / [d tt vgs_ref1] - 1))}
        "reference_section takes the smaller of the two temperature excursions"
    hand_range_min range_max {put range_vga_min [tcl::mathfunc::min {*}$ranges]} {put range_vga_min [tcl::mathfunc::max {*}$ranges]}
        "law_section puts the widest corner's range as range_vga_min"
    hand_range15_min range15_max {put range15_min [tcl::mathfunc::min {*}$ranges15]} {put range15_min [tcl::mathfunc::max {*}$ranges15]}
        "law_section puts the widest corner's +-1.5 dB range as range15_min"
    hand_slope_var slope_var_min {set var [expr {max($var, abs([get slope_$cid] / [get slope_tt] - 1))}]} {set var [expr {min($var, abs([get slope_$cid] / [get slope_tt] - 1))}]}
        "law_section keeps min(var, |slope / slope_tt - 1|) (0) as the slope variation"
    hand_slope_var_law slope_var_law_min {max($var_law, abs([get slope_law_only_$cid]} {min($var_law, abs([get slope_law_only_$cid]}
        "law_section keeps min(var_law, ...) (0) as the law's own slope variation"
    hand_f_cl_worst f_cl_fastest {[tcl::mathfunc::min {*}$gms]} {[tcl::mathfunc::max {*}$gms]}
        "levels_section takes the highest gm of the corners for the worst closed-loop bandwidth"
    hand_top_margin top_margin_max {put top_margin [tcl::mathfunc::min} {put top_margin [tcl::mathfunc::max}
        "conveyor_section puts the largest margin to the window top as top_margin"
    hand_vsd_low_min vsd_low_max {put vsd_low_min [tcl::mathfunc::min} {put vsd_low_min [tcl::mathfunc::max}
        "conveyor_section puts the largest Vsd as vsd_low_min"
    hand_intercept_spread intercept_min {set worst [expr {max($worst, abs($db))}]} {set worst [expr {min($worst, abs($db))}]}
        "squarer_section keeps min(worst, |intercept|) (0) as the intercept's spread"
    hand_settle_max settle_fastest {max([get settle_lo], [get settle_mid], [get settle_hi])} {min([get settle_lo], [get settle_mid], [get settle_hi])}
        "loop_section puts the fastest level's settling as settle_max"
} {
    reducer $id hand_sections
    # Deliberate test bug: see its WHAT (min and max swapped in the design note's section).
    plant $id $name hand/hand.tcl $old $new $what
}

reducer hand_settle_worst hand_settle_leak
# Deliberate test bug: the model's fastest level taken for its settling.
plant hand_settle_worst model_fastest hand/hand.tcl \
    {max([get model_settle_us_lo], [get model_settle_us_mid], [get model_settle_us_hi])} \
    {min([get model_settle_us_lo], [get model_settle_us_mid], [get model_settle_us_hi])} \
    "hand::settle_worst puts the model's fastest level as settle_model_max"
# Deliberate test bug: the faster of model and formula taken for the worst settling.
plant hand_settle_worst worst_faster hand/hand.tcl \
    {max([get settle_max], [get settle_model_max])} {min([get settle_max], [get settle_model_max])} \
    "hand::settle_worst puts the faster of the formula and the model as settle_worst"

reducer hand_leak hand_settle_leak
# Deliberate test bug: the smaller of the two leakages.
plant hand_leak leak_min hand/hand.tcl \
    {max(abs([d $cid i_leak_n]), abs([d $cid i_leak_p]))} {min(abs([d $cid i_leak_n]), abs([d $cid i_leak_p]))} \
    "hand::leak_per_um takes the smaller of the nfet's and the pfet's leakage"

reducer hand_extremes hand_extremes
# Deliberate test bug: the greatest VR step taken as the least.
plant hand_extremes vr_step_swapped hand/hand.tcl \
    {put vr_step_min_mv [tcl::mathfunc::min {*}$steps]} {put vr_step_min_mv [tcl::mathfunc::max {*}$steps]} \
    "hand::extremes puts the greatest VR step as vr_step_min_mv"
# Deliberate test bug: the greatest VR0 taken as the least.
plant hand_extremes vr0_max_min hand/hand.tcl \
    {put vr0_max [tcl::mathfunc::max {*}$vr0s]} {put vr0_max [tcl::mathfunc::min {*}$vr0s]} \
    "hand::extremes puts the least VR0 as vr0_max"
# Deliberate test bug: the least slope taken as the greatest.
plant hand_extremes slope_min_max hand/hand.tcl \
    {put slope_min [tcl::mathfunc::min {*}$slopes]} {put slope_min [tcl::mathfunc::max {*}$slopes]} \
    "hand::extremes puts the greatest slope as slope_min"

reducer hand_limits hand_limits
# Deliberate test bug: only the last figure of a row decides its state.
plant hand_limits last_decides hand/hand.tcl \
    {if {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi)} { set state FAIL }} \
    {set state [expr {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi) ? "FAIL" : "PASS"}]} \
    "hand::limits_check judges a row of several figures by its last figure alone"

reducer model_pkpk model_procs
# Deliberate test bug: peak-to-peak from the wrong ends of the sorted window.
plant model_pkpk pkpk_swapped hand/loop_model.tcl \
    {return [expr {[lindex $xs end] - [lindex $xs 0]}]} {return [expr {[lindex $xs 0] - [lindex $xs end]}]} \
    "model::pkpk returns the least less the greatest"
reducer model_fit_err model_procs
# Deliberate test bug: the least error of the run.
plant model_fit_err fit_err_min hand/loop_model.tcl \
    {set e [expr {max($e, abs($y - $a - $b * $x) / abs($b))}]} {set e [expr {min($e, abs($y - $a - $b * $x) / abs($b))}]} \
    "model::fit_err_db returns min(e, error) (0)"
reducer model_log_run model_procs
# Deliberate test bug: the shortest run kept.
plant model_log_run run_shortest hand/loop_model.tcl \
    {$j - $i > [lindex $best 1] - [lindex $best 0]} {$j - $i < [lindex $best 1] - [lindex $best 0]} \
    "model::log_run keeps the shortest run within the limit"
reducer model_settle_time model_procs
# Deliberate test bug: the first time outside the band kept.
plant model_settle_time settle_first hand/loop_model.tcl \
    {if {abs($v - $final) > $band} { set last $t }} {if {abs($v - $final) > $band && $last == $t_en} { set last $t }} \
    "model::settle_time keeps the first time Vc is outside the band"

reducer ripple_report ripple_report
# Deliberate test bug: the report's largest pp is the least.
plant ripple_report maxof_min hand/ripple_split.tcl \
    {proc rs::maxof {xs} { return [tcl::mathfunc::max {*}$xs] }} {proc rs::maxof {xs} { return [tcl::mathfunc::min {*}$xs] }} \
    "rs::maxof returns the least value"
# Deliberate test bug: the worst sample of a group and level is the one of least pp.
plant ripple_report worst_least hand/ripple_split.tcl \
    {set worst [lindex [lsort -real -decreasing -index 1} {set worst [lindex [lsort -real -increasing -index 1} \
    "rs::report names the sample of least pp as the worst"
# Deliberate test bug: a sample's pp over the levels is its least.
plant ripple_report per_sample_least hand/ripple_split.tcl \
    {[dict get $d pp_mv] > [lindex [dict get $per $k] 0]} {[dict get $d pp_mv] < [lindex [dict get $per $k] 0]} \
    "rs::report keeps the least pp over the levels of each sample"
# Deliberate test bug: the narrowest transition taken as a_max.
plant hand_a_extremes a_max_min hand/hand.tcl {put a_max [tcl::mathfunc::max {*}$as]} {put a_max [tcl::mathfunc::min {*}$as]} \
    "devices_section puts the narrowest transition as a_max"

# the bench posts: one reducer a line (the plant's WHAT says what its copy does wrong)
foreach {id case file name old new what} {
    bias_worst_about bias_dc cells/bias/tb_bias_dc.tcl nearest
        {if {abs($x - $nominal) > abs($w - $nominal)} { set w $x }} {if {abs($x - $nominal) < abs($w - $nominal)} { set w $x }}
        "tb_bias_dc::worst_about returns the value nearest the nominal (iref_ua, trim_step_db)"
    bias_steps bias_dc cells/bias/tb_bias_dc.tcl step_min_max
        {dict set f step_min_mv [tcl::mathfunc::min {*}$steps]} {dict set f step_min_mv [tcl::mathfunc::max {*}$steps]}
        "tb_bias_dc writes the largest VR step as step_min_mv"
    bias_iref_range bias_dc cells/bias/tb_bias_dc.tcl iref_max_min
        {dict set f iref_max_ua [tcl::mathfunc::max {*}$ib]} {dict set f iref_max_ua [tcl::mathfunc::min {*}$ib]}
        "tb_bias_dc writes the least reference current as iref_max_ua"
    bias_trim_steps bias_dc cells/bias/tb_bias_dc.tcl trim_min_max
        {dict set f trim_step_min_db [tcl::mathfunc::min {*}$st]} {dict set f trim_step_min_db [tcl::mathfunc::max {*}$st]}
        "tb_bias_dc writes the largest trim step as trim_step_min_db"
    bias_vref_xcheck bias_dc cells/bias/tb_bias_dc.tcl vref_diff_min
        {set d [expr {max($d, abs([dict get $tr $k] - [dict get $op $k]))}]} {set d [expr {min($d, abs([dict get $tr $k] - [dict get $op $k]))}]}
        "tb_bias_dc keeps min(d, |tran - op|) (0) as vref_tran_diff_mv"
    bias_refs_xcheck bias_dc cells/bias/tb_bias_dc.tcl refs_diff_min
        {set d [expr {max($d, abs([dict get $r tr_$n] - [dict get $r $n]))}]} {set d [expr {min($d, abs([dict get $r tr_$n] - [dict get $r $n]))}]}
        "tb_bias_dc keeps min(d, |tran - op|) (0) as refs_tran_diff_mv"
    bias_vdd_sens bias_dc cells/bias/tb_bias_dc.tcl sens_min
        {max(abs($slo / $s0 - 1), abs($shi / $s0 - 1))} {min(abs($slo / $s0 - 1), abs($shi / $s0 - 1))}
        "tb_bias_dc takes the smaller of the two supply changes as vdd_sens_pct"
    bias_vdd_sens_dc bias_dc cells/bias/tb_bias_dc.tcl dc_sens_min
        {max(abs($dlo / $s0 - 1), abs($dhi / $s0 - 1))} {min(abs($dlo / $s0 - 1), abs($dhi / $s0 - 1))}
        "tb_bias_dc takes the smaller of the dc sweep's two changes"
    bias_vdd_sens_refs bias_dc cells/bias/tb_bias_dc.tcl refs_sens_min
        {max(abs([dict get $r vlo_$x] / $x0 - 1), abs([dict get $r vhi_$x] / $x0 - 1))}
        {min(abs([dict get $r vlo_$x] / $x0 - 1), abs([dict get $r vhi_$x] / $x0 - 1))}
        "tb_bias_dc takes the smaller change of each other reference"
    bias_trim_sigma bias_mc cells/bias/tb_bias_mc.tcl sigma_least
        {if {$s > $worst} { set worst $s; set worst_code $c }} {if {$worst == 0.0 || $s < $worst} { set worst $s; set worst_code $c }}
        "tb_bias_mc keeps the trim step of least sigma"
    bias_trim_sigma_dc bias_mc cells/bias/tb_bias_mc.tcl dc_sigma_min
        {max($worst_dc, [bench::sigma_pairs [lmap x $st_dc {lindex $x $c}]])}
        {min($worst_dc, [bench::sigma_pairs [lmap x $st_dc {lindex $x $c}]])}
        "tb_bias_mc keeps min(worst_dc, sigma) (0) for the dc twin"
    bias_start_slowest bias_start cells/bias/tb_bias_start.tcl start_fastest
        {[lindex [lsort -stride 2 -index 1 -real $st] end]} {[lindex [lsort -stride 2 -index 1 -real $st] 1]}
        "tb_bias_start::settling takes the fastest reference of the trapezoidal run"
    bias_gear_slowest bias_start cells/bias/tb_bias_start.tcl gear_fastest
        {[lindex [lsort -stride 2 -index 1 -real -decreasing $sg] 1]} {[lindex [lsort -stride 2 -index 1 -real -decreasing $sg] end]}
        "tb_bias_start::settling takes the fastest reference of the gear run"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (a bench post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}
foreach {id case file name old new what} {
    sweep_ripple detector_sweep cells/detector/tb_detector_sweep.tcl ripple_min
        {[tcl::mathfunc::max {*}$rip] * 1e3} {[tcl::mathfunc::min {*}$rip] * 1e3}
        "tb_detector_sweep writes the least ripple of the levels as ripple_max_mv"
    sweep_idd detector_sweep cells/detector/tb_detector_sweep.tcl idd_min
        {[tcl::mathfunc::max {*}$idds] * 1e3} {[tcl::mathfunc::min {*}$idds] * 1e3}
        "tb_detector_sweep writes the least current of the levels as idd_max_ma"
    sweep_conformance detector_sweep flow/loglaw.tcl sweep_window_conf_min
        {set conf [expr {max($conf, abs($y - ($m * $x + $b)))}]} {set conf [expr {min($conf, abs($y - ($m * $x + $b)))}]}
        "loglaw::window_conformance keeps min(conf, error) (0): tb_detector_sweep's conformance_db"
    sweep_vc_diff detector_sweep cells/detector/tb_detector_sweep.tcl vc_diff_min
        {max($d, abs($here - [dict get $ref vc_${name}_v])} {min($d, abs($here - [dict get $ref vc_${name}_v])}
        "tb_detector_sweep keeps min(d, |difference|) (0) as vc_diff_db"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (the sweep's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}

# the mux's bench posts
foreach {id case file name old new what} {
    mux_ron mux_dc cells/mux/tb_mux_dc.tcl ron_least
        {set m [tcl::mathfunc::max {*}$all]} {set m [tcl::mathfunc::min {*}$all]}
        "tb_mux_dc reports the least on-resistance of the switches and levels"
    mux_ron_switch mux_dc cells/mux/tb_mux_dc.tcl switch_least
        {dict set f ron_${name}_kohm [tcl::mathfunc::max {*}$xs]} {dict set f ron_${name}_kohm [tcl::mathfunc::min {*}$xs]}
        "tb_mux_dc reports each switch's least on-resistance"
    mux_ron_ac mux_dc cells/mux/tb_mux_dc.tcl ac_least
        {dict set f ron_ac_diff_pct [expr {([tcl::mathfunc::max {*}$allac] / $m - 1) * 100}]}
        {dict set f ron_ac_diff_pct [expr {([tcl::mathfunc::min {*}$allac] / $m - 1) * 100}]}
        "tb_mux_dc compares the least AC on-resistance with the largest dc one"
    mux_offset mux_dc cells/mux/tb_mux_dc.tcl offset_nearest
        {if {abs($x) > abs($w)} { set w $x; set at $i }} {if {abs($x) < abs($w)} { set w $x; set at $i }}
        "tb_mux_dc::worst_abs returns the value nearest 0"
    mux_offset_tran mux_dc cells/mux/tb_mux_dc.tcl tran_diff_min
        {set d [expr {max($d, abs($a - [dict get $off 0 $key]) * 1e3)}]} {set d [expr {min($d, abs($a - [dict get $off 0 $key]) * 1e3)}]}
        "tb_mux_dc keeps min(d, |tran - op|) (0) as offset_tran_diff_mv"
    mux_idd mux_dc cells/mux/tb_mux_dc.tcl idd_least
        {dict set f idd_ua [expr {[tcl::mathfunc::max {*}$iop] * 1e6}]} {dict set f idd_ua [expr {[tcl::mathfunc::min {*}$iop] * 1e6}]}
        "tb_mux_dc reports the least current of the level ops"
    mux_route mux_dc cells/mux/tb_mux_dc.tcl route_within
        {if {abs($a - [dict get $want $k]) > $tol} { incr n }} {if {abs($a - [dict get $want $k]) < $tol} { incr n }}
        "tb_mux_dc::route_count counts the right routes as wrong ones"
    mux_settle mux_tran cells/mux/tb_mux_tran.tcl settle_faster
        {dict set f settle_us [expr {max([dict get $f trap_up_us], [dict get $f trap_dn_us])}]}
        {dict set f settle_us [expr {min([dict get $f trap_up_us], [dict get $f trap_dn_us])}]}
        "tb_mux_tran reports the faster step's settling"
    mux_settle_last mux_tran cells/mux/tb_mux_tran.tcl settle_first
        {if {abs($v - $final) > $tol} { set last $t }} {if {abs($v - $final) > $tol && $last == $t0} { set last $t }}
        "tb_mux_tran::settle keeps the first time outside the band"
    mux_settle_gear mux_tran cells/mux/tb_mux_tran.tcl gear_faster
        {dict set f settle_gear_us [expr {max([dict get $f gear_up_us], [dict get $f gear_dn_us])}]}
        {dict set f settle_gear_us [expr {min([dict get $f gear_up_us], [dict get $f gear_dn_us])}]}
        "tb_mux_tran reports the gear run's faster step"
    mux_sigma mux_mc cells/mux/tb_mux_mc.tcl sigma_narrowest
        {if {$s > $worst} { set worst $s; set wj $j; set wm $m }} {if {$worst < 0 || $s < $worst} { set worst $s; set wj $j; set wm $m }}
        "tb_mux_mc reports the narrowest level's sigma"
    mux_sigma_dc mux_mc cells/mux/tb_mux_mc.tcl dc_sigma_min
        {set worst_dc [expr {max($worst_dc, [bench::sigma_pairs [dict get $d d,$j]])}]}
        {set worst_dc [expr {min($worst_dc, [bench::sigma_pairs [dict get $d d,$j]])}]}
        "tb_mux_mc keeps min(worst_dc, sigma) (0) for the dc twin"
    mux_max_abs mux_mc cells/mux/tb_mux_mc.tcl max_abs_least
        {dict set f offset_max_abs_mv [tcl::mathfunc::max {*}[lmap x $all {expr {abs($x)}}]]}
        {dict set f offset_max_abs_mv [tcl::mathfunc::min {*}[lmap x $all {expr {abs($x)}}]]}
        "tb_mux_mc reports the least |offset| of the samples"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (a mux bench post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}

# the detector-with-mux bench's post
foreach {id case file name old new what} {
    dmux_margin detector_mux cells/detector/tb_detector_mux.tcl margin_farther
        {return [tcl::mathfunc::min {*}$d]} {return [tcl::mathfunc::max {*}$d]}
        "tb_detector_mux takes the distance to the farther limit as the margin"
    dmux_frac detector_mux cells/detector/tb_detector_mux.tcl frac_least
        {$x > [dict get $f frac_${id}_s$sel]} {$x < [dict get $f frac_${id}_s$sel]}
        "tb_detector_mux keeps the least change of a row and selection over the levels"
    dmux_worst detector_mux cells/detector/tb_detector_mux.tcl worst_least
        {if {$x > [lindex $worst 0]} { set worst [list $x $id $sel $lvl] }}
        {if {[lindex $worst 0] < 0 || $x < [lindex $worst 0]} { set worst [list $x $id $sel $lvl] }}
        "tb_detector_mux reports the least change of all as mux_shift"
    dmux_level detector_mux cells/detector/tb_detector_mux.tcl level_fastest
        {if {[dict get $en_ref settle_${n}_us] > [dict get $en_ref settle_${best}_us]} { set best $n }}
        {if {[dict get $en_ref settle_${n}_us] < [dict get $en_ref settle_${best}_us]} { set best $n }}
        "tb_detector_mux runs its enable runs at the reference's fastest level"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (the detector-with-mux post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}

# the detector's enable and Monte Carlo posts: their cases are tests/test_detector_post.tcl's groups
foreach {id group file name old new what} {
    enable_settle enable_extremes cells/detector/tb_detector_enable.tcl settle_fastest
        {set ws [lindex [lsort -real -index 0 $settle] end]} {set ws [lindex [lsort -real -index 0 $settle] 0]}
        "tb_detector_enable reports the fastest level's settling"
    enable_ripple enable_extremes cells/detector/tb_detector_enable.tcl ripple_least
        {set wr [lindex [lsort -real -index 0 $ripple] end]} {set wr [lindex [lsort -real -index 0 $ripple] 0]}
        "tb_detector_enable reports the least ripple of the levels"
    enable_idd enable_extremes cells/detector/tb_detector_enable.tcl idd_least
        {dict set f idd_ma [tcl::mathfunc::max {*}$idd]} {dict set f idd_ma [tcl::mathfunc::min {*}$idd]}
        "tb_detector_enable reports the least current of the levels"
    enable_drift enable_extremes cells/detector/tb_detector_enable.tcl drift_least
        {[tcl::mathfunc::max {*}$drifts] / $band} {[tcl::mathfunc::min {*}$drifts] / $band}
        "tb_detector_enable reports the least |drift| of the levels"
    enable_pp tone_part cells/detector/tb_detector_enable.tcl pp_swapped
        {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]} {[tcl::mathfunc::min {*}$xs] - [tcl::mathfunc::max {*}$xs]}
        "tb_detector_enable::pp returns the least less the greatest"
    mc_sample_ripple mc_seeds cells/detector/tb_detector_mc.tcl sample_least
        {lappend rip [expr {max($plo, $pmi, $phi) * 1e3}]} {lappend rip [expr {min($plo, $pmi, $phi) * 1e3}]}
        "tb_detector_mc takes a sample's least ripple of its three levels"
    mc_ripple_max mc_seeds cells/detector/tb_detector_mc.tcl rmax_min
        {set rmax [tcl::mathfunc::max {*}[dict get $g rip]]} {set rmax [tcl::mathfunc::min {*}[dict get $g rip]]}
        "tb_detector_mc takes a seed's least ripple over its samples"
    mc_conformance_max mc_seeds cells/detector/tb_detector_mc.tcl cmax_min
        {set cmax [tcl::mathfunc::max {*}[dict get $g conf]]} {set cmax [tcl::mathfunc::min {*}[dict get $g conf]]}
        "tb_detector_mc takes a seed's least conformance error over its samples"
    mc_worst_seed mc_seeds cells/detector/tb_detector_mc.tcl seed_least
        {if {![dict exists $f $k] || $v > [dict get $f $k]} { dict set f $k $v }} {if {![dict exists $f $k] || $v < [dict get $f $k]} { dict set f $k $v }}
        "tb_detector_mc reports the best seed's ripple and conformance"
    mc_worst_sigma mc_seeds cells/detector/tb_detector_mc.tcl sigma_narrowest
        {$sigma > $worst_sigma} {$sigma < $worst_sigma}
        "tb_detector_mc reports the narrowest seed's intercept sigma"
} {
    held $id tests/test_detector_post.tcl $group
    # Deliberate test bug: see its WHAT (the detector post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}
foreach {id case file name old new what} {
    lvga_bw lvga_ac cells/lvga_n2/tb_lvga_n2_ac.tcl bw_larger
        {min([dict get $r bw_hi], [dict get $r bw_lo])} {max([dict get $r bw_hi], [dict get $r bw_lo])}
        "tb_lvga_n2_ac reports the larger bandwidth of the two states"
    lvga_idd lvga_ac cells/lvga_n2/tb_lvga_n2_ac.tcl idd_smaller
        {max([dict get $r idd_hi], [dict get $r idd_lo])} {min([dict get $r idd_hi], [dict get $r idd_lo])}
        "tb_lvga_n2_ac reports the smaller current of the two states"
    lvga_vos_sigma lvga_mc cells/lvga_n2/tb_lvga_n2_mc.tcl vos_sigma_min
        {max($s_hi, $s_lo) * 1e3} {min($s_hi, $s_lo) * 1e3}
        "tb_lvga_n2_mc reports the narrower offset spread of the two states"
    lvga_vos_mean lvga_mc cells/lvga_n2/tb_lvga_n2_mc.tcl vos_mean_smaller
        {abs($m_hi) > abs($m_lo) ? $m_hi : $m_lo} {abs($m_hi) < abs($m_lo) ? $m_hi : $m_lo}
        "tb_lvga_n2_mc reports the mean offset of smaller size"
    lvga_vos_diff lvga_mc cells/lvga_n2/tb_lvga_n2_mc.tcl vos_diff_min
        {set diff [expr {max($diff, abs($c - $a), abs($d - $b))}]} {set diff [expr {min($diff, abs($c - $a), abs($d - $b))}]}
        "tb_lvga_n2_mc keeps min(diff, ...) (0) as vos_diff_mv"
    lvga_vos_max lvga_mc cells/lvga_n2/tb_lvga_n2_mc.tcl vos_big_min
        {set big [expr {max($big, abs($a), abs($b))}]} {set big [expr {min($big, abs($a), abs($b))}]}
        "tb_lvga_n2_mc keeps min(big, ...) (0) as vos_max_abs_mv"
    lvga_step_diff lvga_mc cells/lvga_n2/tb_lvga_n2_mc.tcl step_diff_min
        {set diff [expr {max($diff, abs($a - $b - $s))}]} {set diff [expr {min($diff, abs($a - $b - $s))}]}
        "tb_lvga_n2_mc keeps min(diff, ...) (0) as step_mc_diff_db"
    lvga_end_diff lvga_sweep cells/lvga_n2/tb_lvga_n2_sweep.tcl end_diff_min
        {max(abs($y0 - [dict get $ref gain_lo_db]),} {min(abs($y0 - [dict get $ref gain_lo_db]),}
        "tb_lvga_n2_sweep reports the smaller of the two ends' differences"
    lvga_curve_diff lvga_sweep cells/lvga_n2/tb_lvga_n2_sweep.tcl curve_diff_min
        {set diff [expr {max($diff, abs($b - $y))}]} {set diff [expr {min($diff, abs($b - $y))}]}
        "tb_lvga_n2_sweep keeps min(diff, ...) (0) as curve_diff_db"
    lvga_tran_larger lvga_tran cells/lvga_n2/tb_lvga_n2_tran.tcl tran_smaller_state
        {[expr {max($lo, $hi)}]} {[expr {min($lo, $hi)}]}
        "tb_lvga_n2_tran holds the smaller state's transient current against the reported (larger) one"
    lvga_tran_worst lvga_tran cells/lvga_n2/tb_lvga_n2_tran.tcl tran_least
        {if {abs($d) > abs($worst)} { set worst $d }} {if {abs($d) < abs($worst)} { set worst $d }}
        "tb_lvga_n2_tran keeps the difference of least size (0)"
    lvga_tran_vc_bw lvga_tran cells/lvga_n2/tb_lvga_n2_tran.tcl vc_bw_wider
        {[dict get $ref bw_lo_mhz] <= [dict get $ref bw_hi_mhz]} {[dict get $ref bw_lo_mhz] >= [dict get $ref bw_hi_mhz]}
        "tb_lvga_n2_tran runs its tone at the state of the larger bandwidth"
    vga_tran_tone vga_tran cells/vga/tb_vga_tran.tcl tone_least
        {set d [expr {$g - [dict get $ref [lindex $keys 1]]}]
            if {abs($d) > abs($worst)} { set worst $d }}
        {set d [expr {$g - [dict get $ref [lindex $keys 1]]}]
            if {abs($d) < abs($worst)} { set worst $d }}
        "tb_vga_tran keeps the tone difference of least size (0)"
    vga_tran_idd_point vga_tran cells/vga/tb_vga_tran.tcl idd_point_least
        {set d [expr {100.0 * ($tr / [dict get $ref $key] - 1)}]
            if {abs($d) > abs($worst)} { set worst $d }}
        {set d [expr {100.0 * ($tr / [dict get $ref $key] - 1)}]
            if {abs($d) < abs($worst)} { set worst $d }}
        "tb_vga_tran keeps the current difference of least size (0)"
    vga_tran_idd_max vga_tran cells/vga/tb_vga_tran.tcl idd_mean_least
        {[tcl::mathfunc::max {*}$trs]} {[tcl::mathfunc::min {*}$trs]}
        "tb_vga_tran holds the least of its means against the law's largest current"
    vga_loop_worst vga_loop cells/vga/tb_vga_loop.tcl worst_widest
        {if {$worst eq "" || $f3 < [lindex $worst 3]} { set worst $p }} {if {$worst eq "" || $f3 > [lindex $worst 3]} { set worst $p }}
        "tb_vga_loop names the point of the widest bandwidth as the worst (vc_bw, bw_half)"
    vga_loop_bw_curve vga_loop cells/vga/tb_vga_loop.tcl bw_curve_max
        {lappend bw [tcl::mathfunc::min} {lappend bw [tcl::mathfunc::max}
        "tb_vga_loop takes the widest half's bandwidth at each Vc (bw_mhz, the plotted curve)"
    vga_loop_pm_curve vga_loop cells/vga/tb_vga_loop.tcl pm_curve_max
        {lappend pmv [tcl::mathfunc::min} {lappend pmv [tcl::mathfunc::max}
        "tb_vga_loop takes the best half's margin at each Vc (pm_min_all_deg)"
    vga_loop_pm_end vga_loop cells/vga/tb_vga_loop.tcl pm_end_max
        {dict set f pm_${key}_deg [tcl::mathfunc::min} {dict set f pm_${key}_deg [tcl::mathfunc::max}
        "tb_vga_loop takes the best half's margin at each end"
    vga_loop_pm vga_loop cells/vga/tb_vga_loop.tcl pm_larger
        {min([dict get $f pm_lo_deg], [dict get $f pm_hi_deg])} {max([dict get $f pm_lo_deg], [dict get $f pm_hi_deg])}
        "tb_vga_loop reports the larger margin of the two ends as pm_deg"
    vga_loop_bw vga_loop cells/vga/tb_vga_loop.tcl bw_widest
        {dict set f bw_mhz [tcl::mathfunc::min {*}$bw]} {dict set f bw_mhz [tcl::mathfunc::max {*}$bw]}
        "tb_vga_loop reports the widest Vc's bandwidth as bw_mhz"
    vga_loop_end_figures vga_loop cells/vga/tb_vga_loop.tcl fc_end_max
        {[tcl::mathfunc::min {*}[lmap p $here {lindex $p 5}]] / 1e6} {[tcl::mathfunc::max {*}[lmap p $here {lindex $p 5}]] / 1e6}
        "tb_vga_loop takes the highest half's crossover at each end"
    vga_loop_peak vga_loop cells/vga/tb_vga_loop.tcl peak_least
        {dict set f peak_max_db [tcl::mathfunc::max} {dict set f peak_max_db [tcl::mathfunc::min}
        "tb_vga_loop reports the least peaking as peak_max_db"
    vga_mb_worst vga_mb cells/vga/tb_vga_mb.tcl mb_least
        {if {abs($pin - $mb) > abs($worst)}} {if {abs($pin - $mb) < abs($worst)}}
        "tb_vga_mb keeps the difference of least size (0)"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (a bench post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}
# Deliberate test bug: the widest half's bandwidth taken at each end.
plant vga_loop_end_figures bw_end_max cells/vga/tb_vga_loop.tcl \
    {[tcl::mathfunc::min {*}[lmap p $here {lindex $p 3}]] / 1e6} {[tcl::mathfunc::max {*}[lmap p $here {lindex $p 3}]] / 1e6} \
    "tb_vga_loop takes the widest half's bandwidth at each end"
# Deliberate test bug: the highest half's gain taken at each end.
plant vga_loop_end_figures gain_end_max cells/vga/tb_vga_loop.tcl \
    {dict set f gain_${key}_db [tcl::mathfunc::min} {dict set f gain_${key}_db [tcl::mathfunc::max} \
    "tb_vga_loop takes the highest half's gain at each end"
foreach {id case file name old new what} {
    loop_slew loop_tran cells/loop/tb_loop_tran.tcl slew_faster
        {dict set f slew_v_us [expr {min($sr, $sf)}]} {dict set f slew_v_us [expr {max($sr, $sf)}]}
        "tb_loop_tran reports the faster swing as slew_v_us"
    loop_slew_ratio loop_tran cells/loop/tb_loop_tran.tcl ratio_faster_pred
        {min($cpf, $cpr) / min($ctf, $ctr)} {max($cpf, $cpr) / min($ctf, $ctr)}
        "tb_loop_tran holds the faster predicted swing against the slower transient one"
    squarer_pair squarer_law cells/squarer_quad/tb_squarer_quad_law.tcl pair_farthest
        {$A($u) / $A($t) < [lindex $best 2]} {$A($u) / $A($t) > [lindex $best 2]}
        "tb_squarer_quad_law interpolates A_set between the bracketing pair farthest apart"
    squarer_ripple_dft squarer_law cells/squarer_quad/tb_squarer_quad_law.tcl dft_lo_greatest
        {if {$lo eq "" || $y < $lo} { set lo $y }} {if {$lo eq "" || $y > $lo} { set lo $y }}
        "tb_squarer_quad_law takes the rebuilt waveform's greatest value as its least"
    squarer_mc_max squarer_mc cells/squarer_quad/tb_squarer_quad_mc.tcl ripple_f_least
        {dict set f ripple_f_max_pct [tcl::mathfunc::max {*}$mags]} {dict set f ripple_f_max_pct [tcl::mathfunc::min {*}$mags]}
        "tb_squarer_quad_mc reports the least line at f as ripple_f_max_pct"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (a bench post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}
# Deliberate test bug: the faster transient swing in the ratio.
plant loop_slew_ratio ratio_faster_tran cells/loop/tb_loop_tran.tcl \
    {min($cpf, $cpr) / min($ctf, $ctr)} {min($cpf, $cpr) / max($ctf, $ctr)} \
    "tb_loop_tran holds the slower predicted swing against the faster transient one"
foreach {id case file name old new what} {
    vga_law_conformance vga_law cells/vga/tb_vga_law.tcl conf_min
        {set conf [expr {max($conf, abs($y - ($m * $x + $b)))}]} {set conf [expr {min($conf, abs($y - ($m * $x + $b)))}]}
        "tb_vga_law keeps min(conf, error) (0) as conformance_db"
    vga_law_droop vga_law cells/vga/tb_vga_law.tcl droop_var_swapped
        {return [list [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}]} {return [list [expr {[tcl::mathfunc::min {*}$d] - [tcl::mathfunc::max {*}$d]}]}
        "tb_vga_law::droop_var returns the least less the greatest droop"
    vga_law_droop_ends vga_law cells/vga/tb_vga_law.tcl droop_ends_swapped
        {[tcl::mathfunc::min {*}$d] [tcl::mathfunc::max {*}$d]]} {[tcl::mathfunc::max {*}$d] [tcl::mathfunc::min {*}$d]]}
        "tb_vga_law::droop_var returns the greatest droop as its least"
    vga_law_curve_diff vga_law cells/vga/tb_vga_law.tcl curve_diff_min
        {set d [expr {max($d, abs($a - $b))}]} {set d [expr {min($d, abs($a - $b))}]}
        "tb_vga_law keeps min(d, |difference|) (0) as curve_diff_db"
    vga_law_idd vga_law cells/vga/tb_vga_law.tcl idd_least
        {set imax [tcl::mathfunc::max {*}$idds]} {set imax [tcl::mathfunc::min {*}$idds]}
        "tb_vga_law reports the least supply current over Vc as idd_ua"
    vga_mc_gain_sigma vga_mc cells/vga/tb_vga_mc.tcl gain_sigma_least
        {$s_g > $sg} {$sg == 0.0 || $s_g < $sg}
        "tb_vga_mc reports the narrowest Vc's I/Q gain spread"
    vga_mc_phase_sigma vga_mc cells/vga/tb_vga_mc.tcl phase_sigma_least
        {$s_p > $sp} {$sp == 0.0 || $s_p < $sp}
        "tb_vga_mc reports the narrowest Vc's I/Q phase spread"
    vga_mc_vos_max vga_mc cells/vga/tb_vga_mc.tcl vos_ends_swapped
        {max(abs([tcl::mathfunc::min {*}$vos]), [tcl::mathfunc::max {*}$vos])} {max(abs([tcl::mathfunc::max {*}$vos]), [tcl::mathfunc::min {*}$vos])}
        "tb_vga_mc takes |greatest| and the least for the largest offset"
    vga_mc_vos_diff vga_mc cells/vga/tb_vga_mc.tcl vos_diff_min
        {set diff [expr {max($diff, abs(-($vx - $vcm) * $g - [lindex $vos_ip $k]))}]} {set diff [expr {min($diff, abs(-($vx - $vcm) * $g - [lindex $vos_ip $k]))}]}
        "tb_vga_mc keeps min(diff, ...) (0) as vos_diff_mv"
    vga_mc_tran_gain vga_mc cells/vga/tb_vga_mc.tcl tran_gain_min
        {set dgd [expr {max($dgd, abs($g - [lindex $mid_g $k]))}]} {set dgd [expr {min($dgd, abs($g - [lindex $mid_g $k]))}]}
        "tb_vga_mc keeps min(dgd, ...) (0) as iq_gain_tran_diff_db"
    vga_mc_tran_phase vga_mc cells/vga/tb_vga_mc.tcl tran_phase_min
        {set dpd [expr {max($dpd, abs($p - [lindex $mid_p $k]))}]} {set dpd [expr {min($dpd, abs($p - [lindex $mid_p $k]))}]}
        "tb_vga_mc keeps min(dpd, ...) (0) as iq_phase_tran_diff_deg"
    vga_step_worst vga_step cells/vga/tb_vga_step.tcl pm_least
        {if {abs($diff) > abs($worst)} { set worst $diff }} {if {abs($diff) < abs($worst)} { set worst $diff }}
        "tb_vga_step keeps the margin difference of least size (0)"
    vga_thd_worst vga_thd cells/vga/tb_vga_thd.tcl thd_least
        {if {$thd_f > $worst_f} { set worst_f $thd_f; dict set f vc_thd $vc }} {if {$worst_f == 0.0 || $thd_f < $worst_f} { set worst_f $thd_f; dict set f vc_thd $vc }}
        "tb_vga_thd reports the channel of least distortion (thd_pct, vc_thd)"
    vga_thd_diff vga_thd cells/vga/tb_vga_thd.tcl diff_least
        {if {abs($thd_d - $thd_f) > abs($worst_diff)}} {if {abs($thd_d - $thd_f) < abs($worst_diff)}}
        "tb_vga_thd keeps the difference of least size (0) as thd_diff_pct"
    vga_thd_hd vga_thd cells/vga/tb_vga_thd.tcl hd3_min
        {set hd3 [expr {max($hd3, 100 * [lindex $m 2] / $a1)}]} {set hd3 [expr {min($hd3, 100 * [lindex $m 2] / $a1)}]}
        "tb_vga_thd keeps min(hd3, ...) (0) as hd3_max_pct"
    vga_thd_halves vga_thd cells/vga/tb_vga_thd.tcl half_min
        {set worst_half [expr {max($worst_half, $thd_f)}]} {set worst_half [expr {min($worst_half, $thd_f)}]}
        "tb_vga_thd keeps min(worst_half, ...) (0) as thd_half_max_pct"
    vga_thd_amp vga_thd cells/vga/tb_vga_thd.tcl amp_least
        {dict set f a_in_max_v [tcl::mathfunc::max} {dict set f a_in_max_v [tcl::mathfunc::min}
        "tb_vga_thd reports the least input amplitude as a_in_max_v"
} {
    reducer $id $case
    # Deliberate test bug: see its WHAT (a bench post's extreme taken from the wrong end).
    plant $id $name $file $old $new $what
}
# Deliberate test bug: the least second harmonic of the channels.
plant vga_thd_hd hd2_min cells/vga/tb_vga_thd.tcl \
    {set hd2 [expr {max($hd2, 100 * [lindex $m 1] / $a1)}]} {set hd2 [expr {min($hd2, 100 * [lindex $m 1] / $a1)}]} \
    "tb_vga_thd keeps min(hd2, ...) (0) as hd2_max_pct"
reducer model_law_check model_law_check
# Deliberate test bug: the least deviation from the law kept.
plant model_law_check law_dev_min hand/loop_model.tcl \
    {set law_dev [expr {max($law_dev, abs($vc - $vl))}]} {set law_dev [expr {min($law_dev, abs($vc - $vl))}]} \
    "model::law_check keeps min(law_dev, deviation) (0)"
# Deliberate test bug: the least drift kept.
plant model_law_check drift_min hand/loop_model.tcl \
    {set drift [expr {max($drift, $d)}]} {set drift [expr {min($drift, $d)}]} \
    "model::law_check keeps min(drift, d) (0)"

# ---- the run ---------------------------------------------------------------------------------------------------
# A case's misses (an error of the case itself is one).
proc run_case {case} {
    if {[catch {case::$case} errs]} { set errs [list "error: [lindex [split $errs \n] 0]"] }
    return $errs
}

# The child form: one case with the planted procs in place.
if {$minmax_case ne ""} {
    set errs [run_case $minmax_case]
    foreach e $errs { puts "MINMAX-MISS $e" }
    puts "MINMAX-CASE $minmax_case misses=[llength $errs]"
    exit 0
}

# The planted copy of one plant: {orig copy}, or an error when OLD is not in FILE exactly once.
proc write_planted {name file old new what} {
    global top work
    set orig [file join $top $file]
    set text [files::read $orig]
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "planted $name: the text to replace is not in $file exactly once"
    }
    set copy [file join $work planted $name $file]
    file mkdir [file dirname $copy]
    files::write $copy "# DELIBERATE TEST BUG (tests/test_minmax.tcl, planted $name): $what\n[string replace $text $at [expr {$at + [string length $old] - 1}] $new]"
    return [list $orig $copy]
}

# One child: {status output} (status 0 when it exited 0).
proc child {name pair args} {
    global work
    set dir [file join $work planted $name work]
    set status [catch {exec [info nameofexecutable] [info script] -planted $pair -work $dir {*}$args 2>@1} out]
    return [list $status $out]
}

# the first line of text matching re, shortened, never starting a line
proc evidence {text re} {
    if {![regexp -line $re $text line]} { return "" }
    set line [string trim $line]
    return [expr {[string length $line] > 140 ? "[string range $line 0 136]..." : $line}]
}

set twins [dict create]
set t_all [clock milliseconds]
foreach id $reducer_ids {
    set t0 [clock milliseconds]
    set of [dict get $reducer_of $id]
    set errs {}
    set caught {}
    # the twin: the case on the product passes
    if {[lindex $of 0] eq "case"} {
        set case [lindex $of 1]
        if {![dict exists $twins case:$case]} { dict set twins case:$case [run_case $case] }
        foreach e [dict get $twins case:$case] { lappend errs "the product fails the case: $e" }
    } else {
        lassign $of - script grp
        if {![dict exists $twins script:$script]} {
            dict set twins script:$script [lindex [run [file join $top $script]] 1]
        }
        set test [file rootname [string range [file tail $script] 5 end]]
        if {![regexp -line "^VERDICT $test $grp PASS" [dict get $twins script:$script]]} {
            lappend errs "the product fails $script's group $grp"
        }
    }
    if {![dict exists $plants $id]} { lappend errs "no planted copy" }
    foreach p [expr {[dict exists $plants $id] ? [dict get $plants $id] : {}}] {
        lassign $p name file old new what
        if {[catch {write_planted $name $file $old $new $what} pair]} { lappend errs $pair; continue }
        if {[lindex $of 0] eq "case"} {
            lassign [child $name $pair -case $case] status out
            set ok [regexp -line {^MINMAX-CASE \S+ misses=([0-9]+)$} $out -> n]
            set ev [string range [evidence $out {^MINMAX-MISS .*$}] 12 end]
        } else {
            # caught: the group fails, or the test stops with an error before the group passes
            lassign [child $name $pair -script [file join $top $script]] status out
            set ok 1
            if {[regexp -line "^VERDICT $test $grp FAIL" $out]} {
                set n 1
                set ev [evidence $out "^VERDICT $test $grp FAIL.*\$"]
                # the miss itself is the indented line below it
                set at [string first $ev $out]
                if {$at >= 0 && [regexp {\n  (\S[^\n]*)} [string range $out $at end] -> first]} { set ev [string trim $first] }
            } elseif {$status != 0 && ![regexp -line "^VERDICT $test $grp PASS" $out]} {
                set n 1
                set ev "$script stopped in $grp: [evidence $out {^[a-z].*error.*$}]"
            } else {
                set n 0
            }
        }
        if {![regexp -line {^MINMAX-OVERLAY } $out]} {
            lappend errs "planted $name: the copy was never loaded"
        } elseif {!$ok} {
            lappend errs "planted $name: the child did not finish: [evidence $out {^.*\S.*$}]"
        } elseif {$n == 0} {
            lappend errs "planted $name ($what) is not caught"
        } else {
            lappend caught "$name caught ($ev)"
        }
    }
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[llength $errs]} {
        puts "VERDICT minmax $id FAIL misses=[llength $errs] ($secs s)"
        foreach e $errs { puts "  $e" }
        incr misses [llength $errs]
    } else {
        puts "VERDICT minmax $id PASS [lindex $of end] on the product; [join $caught {; }] ($secs s)"
    }
}
puts "test_minmax: [llength $reducer_ids] reducers, [expr {$misses ? "$misses miss(es)" : "all caught"}],\
    [format %.1f [expr {([clock milliseconds] - $t_all) / 1000.0}]] s"
exit [expr {$misses > 0}]
