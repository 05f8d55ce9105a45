# test_detector_post.tcl: the waveform arithmetic of the detector's benches on made-up waveforms (no simulator), so
# that a figure it reports cannot quietly take the wrong sample, sense or extreme.
#   tone_part      a sine of peak a on a straight drift d over a window of whole periods: the tone's peak-to-peak
#                  2a and the drift d T come back within 0.1 % (one period and two); without drift, the drift is 0;
#                  a window that is no whole number of periods is refused; the sine's phase does not move either.
#   enable post    three made-up levels (en_0 .. en_2) whose ripple, drift, settling and current differ: the bench
#                  reports the largest ripple, |drift|, settling and current, with the levels in both orders, so a
#                  min taken for the max fails; the drift row reads |drift| (a falling drift as large as a rising).
#   reduce post    the reduced and the full netlist's columns swapped: every difference changes its sign.
#   mc seeds       made-up Monte Carlo lines of two seeds, one with the wider intercept spread, the other with the
#                  largest ripple and conformance, in both orders: the bench reports each row's worst over the seeds
#                  and each seed's own figures; a seed whose samples fall short of its run count makes no figure;
#                  lines without a seed line (CI's one seed) are mc_seed's.
#   sweep window   log_conformance over the fixed window det_conf_width around det_lvl_nom (issue 25), on a made-up
#                  law: 13.6 mV/dB on the full form's 2 dB grid, the levels above -22 dBV reading a step low.
#                  sweep_window_figures: steps of 3, 4, 6 and 1 dB read the issue's 1.63, 2.29, 3.77 and 0.49 dB
#                  by the post and by loglaw::window_conformance with the levels rising and falling (the 3 dB step
#                  also fails log_range, as the issue found). sweep_window_band: a step of 2.8 dB (1.51 dB) fails
#                  the row's limit, one of 2.75 dB (1.48 dB) passes, by the post and by the proc in both orders.
#                  sweep_window_refused: a window reaching past the run's lowest level (the post with det_lvl_nom
#                  moved to -40 dBV) leaves conformance_db unmeasured and says why; the proc refuses a window off
#                  either end and one holding 2 points, each with its reason.
#   mc header      the verdicts ask the full form's result for every seed (seeds mc_seed and mc_seeds_other), CI's
#                  short form's for none; a result that left one seed out, or ran them in another order, is refused.
# Run:  tclsh tests/test_detector_post.tcl     (a step of make test; writes build/test/detector_post/)
# One VERDICT line per group (tests/lib.tcl); exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name detector_post
source [file join $top tests lib.tcl]
source [file join $top flow bench.tcl]
source [file join $top cells detector tb_detector_enable.tcl]
source [file join $top cells detector tb_detector_reduce.tcl]
source [file join $top cells detector tb_detector_mc.tcl]
source [file join $top cells detector tb_detector_sweep.tcl]
set work [file join $top build test detector_post]
file delete -force $work
file mkdir $work

set pi [expr {acos(-1)}]
set f [spec::cond f_tone]
set dt 5e-9

# A sine of peak a and phase ph on a drift d (V/s) from t0 over n samples after the first.
proc wave {t0 n a d ph} {
    global pi f dt
    set ts {}
    set ys {}
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$t0 + $i * $dt}]
        lappend ts $t
        lappend ys [expr {0.3 + $a * sin(2 * $pi * $f * $t + $ph) + $d * ($t - $t0)}]
    }
    return [list $ts $ys]
}
proc near {x want tol} { expr {abs($x - $want) <= $tol * max(abs($want), 1e-12)} }

set errs {}
set per [expr {round(1.0 / ($f * $dt))}]
foreach {case periods a d ph} {
    one_drift    1 1e-3  2e2  0.0
    two_drift    2 1e-3  2e2  0.0
    two_phase    2 1e-3  2e2  1.1
    two_falling  2 1e-3 -2e2  0.4
    two_flat     2 1e-3  0    0.0
    two_big      2 2e-2  5e2  2.0
} {
    lassign [wave 14e-6 [expr {$periods * $per}] $a $d $ph] ts ys
    lassign [tb_detector_enable::tone_part $ts $ys $f] pp drift rest
    set T [expr {$periods * $per * $dt}]
    if {![near $pp [expr {2 * $a}] 1e-3]} { lappend errs "$case: pp [format %.6g $pp], want [expr {2 * $a}]" }
    if {$d == 0} {
        if {abs($drift) > 1e-3 * $a} { lappend errs "$case: drift [format %.3g $drift], want 0" }
    } elseif {![near $drift [expr {$d * $T}] 1e-3]} {
        lappend errs "$case: drift [format %.6g $drift], want [expr {$d * $T}]"
    }
}
lassign [wave 14e-6 [expr {$per + $per / 2}] 1e-3 0 0] ts ys
if {![catch {tb_detector_enable::tone_part $ts $ys $f}]} { lappend errs "one and a half periods: not refused" }
group tone_part $errs

# Made-up enable runs: each level from enable at t_det_en settles (an exponential) to its final value and rides a
# sine of its ripple, with its drift across the final window only; vsq regulated at vref; its supply current a
# constant.
proc level_file {path fin tau ripple drift idd} {
    global pi f
    set t_en [spec::cond t_det_en]
    set t_end [spec::cond det_t_end]
    set t0 [expr {$t_end - [spec::cond det_t_final]}]
    set lines [list "time v(vc) v(vsq) idd v(vref)"]
    for {set i 0} {$i * 5e-9 <= $t_end + 1e-12} {incr i} {
        set t [expr {$i * 5e-9}]
        set v [expr {$t < $t_en ? 0.0 : $fin + (0.36 - $fin) * exp(-($t - $t_en) / $tau)}]
        set v [expr {$v + ($ripple / 2.0) * sin(2 * $pi * $f * $t) + ($t > $t0 ? $drift / ($t_end - $t0) * ($t - $t0) : 0)}]
        lappend lines [format "%.9e %.9e %.9e %.9e %.9e" $t $v 0.2 $idd 0.2]
    }
    write $path $lines
}
set errs {}
# level: final Vc, settling time constant, ripple pp, drift over the final window, current (A)
set levels {
    lo  {0.50 0.2e-6 0.4e-3  0.2e-3 4.4e-4}
    mid {0.35 0.8e-6 1.6e-3 -0.9e-3 4.6e-4}
    hi  {0.18 0.4e-6 0.8e-3  0.5e-3 4.5e-4}
}
set band [expr {[spec::cond vga_slope_nom] * 1e-3}]
foreach order {forward reversed} {
    set dir [file join $work enable_$order]
    file mkdir $dir
    set names [expr {$order eq "forward" ? {lo mid hi} : {hi mid lo}}]
    set k 0
    foreach name $names {
        lassign [dict get $levels $name] fin tau rip dr idd
        level_file [file join $dir en_$k] $fin $tau $rip $dr $idd
        incr k
    }
    set bench::context [dict create view sch corner tt rundir $dir netlist x block detector]
    set g [tb_detector_enable::post {} {}]
    if {![dict exists $g ripple_mv]} { lappend errs "$order: no figures ($g)"; continue }
    if {![near [dict get $g ripple_mv] 1.6 2e-3]} { lappend errs "$order: ripple_mv [dict get $g ripple_mv], want the largest, 1.6" }
    if {![near [dict get $g drift_db] [expr {0.9e-3 / $band}] 2e-3]} {
        lappend errs "$order: drift_db [dict get $g drift_db], want the largest |drift|, [expr {0.9e-3 / $band}]"
    }
    if {![near [dict get $g idd_ma] 0.46 1e-6]} { lappend errs "$order: idd_ma [dict get $g idd_ma], want the largest, 0.46" }
    # the slowest level: Vc within 1 dB (band) of its final value after tau ln(|0.36 - fin| / band) from enable
    set want 0
    foreach name {lo mid hi} {
        lassign [dict get $levels $name] fin tau
        set want [expr {max($want, $tau * log(abs(0.36 - $fin) / $band) * 1e6)}]
    }
    if {abs([dict get $g settle_us] - $want) > 0.02} { lappend errs "$order: settle_us [dict get $g settle_us], want the slowest, [format %.3f $want]" }
}
group enable_extremes $errs

# The reduce bench's differences take the reduced netlist less the full one: with the columns swapped, each changes
# its sign (and the current's ratio inverts).
set errs {}
set fig {}
foreach {order cols} {straight {a b} swapped {b a}} {
    set dir [file join $work reduce_$order]
    file mkdir $dir
    foreach which {a b} fin {0.19 0.20} rip {1.0e-3 2.0e-3} idd {4.2e-4 4.1e-4} {
        level_file [file join $dir $which] $fin 0.5e-6 $rip 0 $idd
    }
    lassign [lmap w $cols {tb_detector_enable::read_wave [file join $dir $w]}] wr wf
    set lines [list "time vc vsq idd vref vcf vsqf iddf vreff"]
    foreach t [lindex $wr 0] a [lindex $wr 1] b [lindex $wr 2] c [lindex $wr 3] d [lindex $wr 4] \
            e [lindex $wf 1] g [lindex $wf 2] h [lindex $wf 3] i [lindex $wf 4] {
        lappend lines "$t $a $b $c $d $e $g $h $i"
    }
    write [file join $dir red.txt] $lines
    set bench::context [dict create view pex corner tt rundir $dir netlist x block detector]
    dict set fig $order [tb_detector_reduce::post {} {}]
}
foreach key {reduce_vc_diff_db reduce_ripple_diff_mv} {
    set a [dict get $fig straight $key]
    set b [dict get $fig swapped $key]
    if {$a == 0 || abs($a + $b) > 1e-6 * abs($a)} { lappend errs "$key: $a straight, $b swapped: want opposite signs" }
}
if {[dict get $fig straight reduce_vc_diff_db] >= 0} { lappend errs "reduce_vc_diff_db: the reduced Vc is the lower, want < 0" }
set a [expr {1 + [dict get $fig straight reduce_idd_diff_pct] / 100}]
set b [expr {1 + [dict get $fig swapped reduce_idd_diff_pct] / 100}]
if {abs($a * $b - 1) > 1e-9 || $a <= 1} { lappend errs "reduce_idd_diff_pct: ratios $a and $b, want inverse, the first above 1" }
group reduce_sense $errs

# Monte Carlo lines of one seed: samples {vlo vmi vhi ripple_pp}, the ripple at the middle level (V).
proc mc_lines {seed samples {runs ""}} {
    set out [list [list seed $seed]]
    set k 0
    foreach s $samples {
        lassign $s vlo vmi vhi pp
        lappend out [list run $k $vlo $vmi $vhi 1e-4 $pp 1e-4]
        incr k
    }
    lappend out [list runs [expr {$runs eq "" ? $k : $runs}]] {done 1}
    return $out
}
# the input level at Vc = Vmid of one sample, from the bench's definition (linear in dB between the two levels
# around Vmid), and the sample sigma of a list
proc level_at_vmid {vlo vmi vhi} {
    set lo [spec::cond det_lvl_lo]; set mi [spec::cond det_lvl_mid]; set hi [spec::cond det_lvl_hi]
    set vmid [expr {[spec::cond vga_vr0] + 3 * [spec::cond vga_vr_step]}]
    if {$vmi <= $vmid} { return [expr {$lo + ($mi - $lo) * ($vlo - $vmid) / ($vlo - $vmi)}] }
    return [expr {$mi + ($hi - $mi) * ($vmi - $vmid) / ($vmi - $vhi)}]
}
proc sample_sigma {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [expr {sqrt($ss / ($n - 1))}]
}
set errs {}
set seed0 [spec::cond mc_seed]
# seed A: the whole law moved by -12 .. +12 mV (a wide intercept spread, the middle always on the ends' line),
# ripple at most 3 mV; seed B: a narrow spread, the largest ripple (9 mV) and one middle 9 mV off the ends' line
set sa {{0.488 0.338 0.188 2e-3} {0.512 0.362 0.212 3e-3} {0.50 0.35 0.20 1e-3} {0.494 0.344 0.194 2.5e-3}}
set sb {{0.50 0.351 0.20 9e-3} {0.50 0.349 0.20 4e-3} {0.50 0.350 0.20 5e-3} {0.506 0.362 0.20 6e-3}}
set want_sigma [sample_sigma [lmap s $sa {expr {[level_at_vmid {*}[lrange $s 0 2]] - [spec::cond det_lvl_nom]}}]]
set other_sigma [sample_sigma [lmap s $sb {expr {[level_at_vmid {*}[lrange $s 0 2]] - [spec::cond det_lvl_nom]}}]]
if {$other_sigma >= $want_sigma} { lappend errs "made-up seeds: seed B's spread is not the narrower" }
set slope_b [expr {(0.506 - 0.20) / ([spec::cond det_lvl_hi] - [spec::cond det_lvl_lo])}]
set want_conf [expr {abs(0.362 - (0.506 + 0.20) / 2) / $slope_b}]
foreach {order a b} [list ab $seed0 7 ba 7 $seed0] {
    set lines [expr {$order eq "ab" ? [concat [mc_lines $a $sa] [mc_lines $b $sb]] : [concat [mc_lines $a $sb] [mc_lines $b $sa]]}]
    set g [tb_detector_mc::post $lines {}]
    if {![dict exists $g ripple_max_mv]} { lappend errs "$order: no figures"; continue }
    if {![near [dict get $g ripple_max_mv] 9.0 1e-9]} { lappend errs "$order: ripple_max_mv [dict get $g ripple_max_mv], want the largest over the seeds, 9" }
    if {![near [dict get $g intercept_sigma_db] $want_sigma 1e-9]} {
        lappend errs "$order: intercept_sigma_db [dict get $g intercept_sigma_db], want the wider seed's [format %.6g $want_sigma]"
    }
    if {![near [dict get $g conformance_max_db] $want_conf 1e-9]} {
        lappend errs "$order: conformance_max_db [dict get $g conformance_max_db], want [format %.6g $want_conf]"
    }
    set sa_seed [expr {$order eq "ab" ? $a : $b}]
    set sb_seed [expr {$order eq "ab" ? $b : $a}]
    if {![near [dict get $g ripple_max_mv_s$sa_seed] 3.0 1e-9] || ![near [dict get $g ripple_max_mv_s$sb_seed] 9.0 1e-9]} {
        lappend errs "$order: each seed's ripple_max_mv_s<seed> is not its own"
    }
    if {![near [dict get $g intercept_sigma_db_s$sb_seed] $other_sigma 1e-9]} { lappend errs "$order: seed B's own sigma is not its own" }
    if {abs([dict get $g sigma_ratio] - 1) > 1e-9} { lappend errs "$order: sigma_ratio [dict get $g sigma_ratio], want 1" }
}
# a seed short of its run count: no figure at all
if {[dict size [tb_detector_mc::post [concat [mc_lines $seed0 $sa] [mc_lines 7 $sb 5]] {}]]} {
    lappend errs "a seed with 4 samples of 5 runs still made figures"
}
# CI's one seed: no seed line, the lines are mc_seed's
set g [tb_detector_mc::post [lrange [mc_lines $seed0 $sb] 1 end] {}]
if {![dict exists $g ripple_max_mv_s$seed0] || ![near [dict get $g ripple_max_mv] 9.0 1e-9]} {
    lappend errs "lines without a seed line are not mc_seed's ($g)"
}
# every sample alike (no spread): the sigma is 0 and the pairwise ratio has nothing to divide by; the post writes nan
# for it (which its row then fails), where an expr with "nan" in a branch would stop the post with a domain error
set same {{0.50 0.35 0.20 1e-3} {0.50 0.35 0.20 1e-3} {0.50 0.35 0.20 1e-3}}
if {[catch {tb_detector_mc::post [mc_lines $seed0 $same] {}} g]} {
    lappend errs "no spread: the post stopped ($g)"
} elseif {[dict get $g sigma_ratio] ne "nan" || [dict get $g intercept_sigma_db] != 0} {
    lappend errs "no spread: sigma_ratio [dict get $g sigma_ratio] (want nan), intercept_sigma_db [dict get $g intercept_sigma_db] (want 0)"
}
group mc_seeds $errs

# The issue's made-up law on the full form's grid: Vc = 0.36 V - 13.6 mV/dB x (level + 20.8 dB), the levels above
# -22 dBV reading STEP dB low (their Vc is that of STEP dB less input). Returns {levels vcs}, levels rising.
proc step_law {step} {
    set lv [tb_detector_sweep::levels 0]
    set vcs [lmap l $lv {expr {0.36 - 13.6e-3 * ($l - ($l > -22 ? $step : 0) + 20.8)}}]
    return [list $lv $vcs]
}
# A sweep run folder DIR holding that law as the bench writes it (sweep.txt: the levels stepping down from the
# highest, each with a tone of 1 mV pp over its final window) and the enable bench's figures on the same law.
# Returns the post's figures (full form's grid).
proc step_post {dir step} {
    global pi f
    lassign [step_law $step] lv vcs
    file mkdir $dir
    set win [spec::cond det_t_win]
    set ddt [expr {1.0 / ($f * 100)}]
    set npts [expr {round($win / $ddt)}]
    set nl [llength $lv]
    set rows [list "time vc vsq idd"]
    for {set k 0} {$k < $nl} {incr k} {
        set t1 [tb_detector_sweep::t_end $k]
        set v [lindex $vcs [expr {$nl - 1 - $k}]]
        for {set j 0} {$j <= $npts} {incr j} {
            set t [expr {$t1 - $win + $j * $ddt}]
            lappend rows [format "%.12e %.9e %.6e %.6e" $t [expr {$v + 0.5e-3 * sin(2 * $pi * $f * $t)}] 0.2 4.5e-4]
        }
    }
    write [file join $dir sweep.txt] $rows
    set enable [dict create idd_mid_ma 0.45]
    foreach name {lo mid hi} {
        dict set enable vc_${name}_v [lindex $vcs [lsearch -real $lv [spec::cond det_lvl_$name]]]
    }
    set bench::context [dict create view sch corner tt rundir $dir netlist x block detector]
    return [tb_detector_sweep::post {} $enable 0]
}
# loglaw::window_conformance on the law, its levels rising (forward) or falling (reversed): conf_db
proc step_window {step order} {
    lassign [step_law $step] lv vcs
    if {$order eq "reversed"} { set lv [lreverse $lv]; set vcs [lreverse $vcs] }
    return [dict get [loglaw::window_conformance $vcs $lv [spec::cond det_lvl_nom] [spec::cond det_conf_width]] conf_db]
}
set conf_row [spec::row log_conformance]
set range_row [spec::row log_range]

set errs {}
# the issue's figures (to two decimals)
foreach {step want} {3 1.63 4 2.29 6 3.77 1 0.49} {
    set g [step_post [file join $work window_$step] $step]
    if {![dict exists $g conformance_db]} { lappend errs "step $step dB: the post wrote no conformance_db"; continue }
    set got [format %.2f [dict get $g conformance_db]]
    if {$got ne $want} { lappend errs "step $step dB: the post reads $got dB, want $want" }
    foreach order {forward reversed} {
        set got [format %.2f [step_window $step $order]]
        if {$got ne $want} { lappend errs "step $step dB, levels $order: window_conformance reads $got dB, want $want" }
    }
    # the issue's case: the 3 dB step shrinks the range below log_range's limit
    if {$step == 3 && (![dict exists $g range_db] || [verdict::judge [dict get $g range_db] $range_row] ne "FAIL")} {
        lappend errs "step 3 dB: log_range does not fail ([expr {[dict exists $g range_db] ? [dict get $g range_db] : {none}}] dB)"
    }
}
group sweep_window_figures $errs

set errs {}
# a step just past the band and one just inside it, against the row's own limit
foreach {step want} {2.8 FAIL 2.75 PASS} {
    set g [step_post [file join $work band_$step] $step]
    set v [expr {[dict exists $g conformance_db] ? [dict get $g conformance_db] : "none"}]
    if {[verdict::judge $v $conf_row] ne $want} { lappend errs "step $step dB: the post's $v dB does not $want log_conformance" }
    foreach order {forward reversed} {
        set v [step_window $step $order]
        if {[verdict::judge $v $conf_row] ne $want} {
            lappend errs "step $step dB, levels $order: [format %.4f $v] dB does not $want log_conformance"
        }
    }
}
group sweep_window_band $errs

set errs {}
# the post with the window's centre at -40 dBV: its low end (-55 dBV) is below the run's lowest level; the figure
# is left out (the run then fails: not measured) and stderr says why
rename spec::cond spec::cond_saved
proc spec::cond {name} { expr {$name eq "det_lvl_nom" ? -40 : [spec::cond_saved $name]} }
rename puts puts_saved
set said {}
proc puts {args} {
    if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} { lappend ::said [lindex $args 1] } else { puts_saved {*}$args }
}
set code [catch {step_post [file join $work window_off] 1} g]
rename puts {}
rename puts_saved puts
rename spec::cond {}
rename spec::cond_saved spec::cond
if {$code} {
    lappend errs "window off the run: the post stopped ($g)"
} elseif {[dict exists $g conformance_db]} {
    lappend errs "window off the run: the post wrote conformance_db [dict get $g conformance_db]"
} elseif {![regexp {conformance_db not measured: .*window -55 \.\. -25 is not inside the curve's -50 \.\. 0} [join $said \n]]} {
    lappend errs "window off the run: no reason on stderr ([join $said {; }])"
} elseif {![dict exists $g range_db]} {
    lappend errs "window off the run: the other figures went with it"
}
# the proc: off the low end, off the high end (levels in both orders), and a window of 2 points
lassign [step_law 1] lv vcs
foreach {case centre width want} {
    low_end  -36 30 {window -51 .. -21 is not inside the curve's -50 .. 0}
    high_end  -5 30 {window -20 .. 10 is not inside the curve's -50 .. 0}
    two_points -21 3 {2 point(s) in the window -22.5 .. -19.5, 3 needed}
} {
    foreach order {forward reversed} {
        set xs [expr {$order eq "forward" ? $vcs : [lreverse $vcs]}]
        set ys [expr {$order eq "forward" ? $lv : [lreverse $lv]}]
        if {![catch {loglaw::window_conformance $xs $ys $centre $width} r]} {
            lappend errs "$case, $order: taken ([dict get $r conf_db] dB)"
        } elseif {[string first $want $r] < 0} {
            lappend errs "$case, $order: refused as '$r', want '$want'"
        }
    }
}
group sweep_window_refused $errs

set errs {}
set had_ci [info exists ::env(CI)]
if {$had_ci} { set ci_was $::env(CI) }
set ::env(CI) false
set full [verdict::want_header sch tb_detector_mc tt]
set ::env(CI) true
set short [verdict::want_header sch tb_detector_mc tt]
# the headers below are judged as the full form judges them
set ::env(CI) false
set all_seeds [join [concat [spec::cond mc_seed] [split [spec::cond mc_seeds_other] ,]] ,]
if {![dict exists $full seeds] || [dict get $full seeds] ne $all_seeds} { lappend errs "full form: want seeds $all_seeds, asked [expr {[dict exists $full seeds] ? [dict get $full seeds] : {none}}]" }
if {[dict exists $short seeds]} { lappend errs "short form: asks for seeds [dict get $short seeds]" }
set others [split [spec::cond mc_seeds_other] ,]
foreach {case got} [list one_left_out [join [lrange [split $all_seeds ,] 0 end-1] ,] \
                        reordered [join [concat [lindex $others 0] [spec::cond mc_seed] [lrange $others 1 end]] ,]] {
    if {![llength [verdict::header_errors [dict replace $full seeds $got] sch tb_detector_mc tt]]} {
        lappend errs "$case: a header with seeds $got was taken"
    }
}
if {[llength [verdict::header_errors $full sch tb_detector_mc tt]]} { lappend errs "the asked header itself is refused" }
if {$had_ci} { set ::env(CI) $ci_was } else { unset ::env(CI) }
group mc_header $errs

exit [expr {$misses > 0}]
