# tb_detector_enable: figures of the deck tb_detector_enable.spice (the detector from enable at three levels) from
# the waveforms it writes (en_<k> in the run folder). Also the library of the detector benches' waveform
# arithmetic (tb_detector_sweep, tb_detector_probe and tb_detector_mc use these procs: one copy).
#   settle: the last time Vc is more than 1 dB of input (vga_slope_nom x 1 dB) from its final value (the mean over
#           the last det_t_final), from the enable edge; the figure is the slowest of the three levels. A level
#           whose loop does not regulate at the end (the mean of vsq not within 1 dB of amplitude of Vref's,
#           x 0.794 .. x 1.259) has not settled at all: its settling is the whole run (a loop that runs the wrong way
#           rests on a rail, "settled" to its own wrong final value).
#   ripple: peak-to-peak of the tone's part of Vc over the last det_t_final (whole tone periods), the largest of the
#           three: Vc less its drift (the straight line through the means of the window's first and last tone
#           periods, which a periodic part moves alike), folded onto one tone period and averaged: what is left is
#           the tone's lines (f_tone and its harmonics), not the slow creep that goes on after the loop has settled
#           (at the top of the range Vc creeps about 5 mV from 8 to 14 us as the VGA's high-gain taps' tails decay).
#   drift_db: that drift across the final window, the largest of the three levels, in dB of input at the nominal
#           slope: the final value (the mean over the window) is taken where the creep has ended when it is small.
#   idd: mean supply current over the same window, the largest (each level's: idd_<lvl>_ma).
# Cross-checks: the ripple again from the spectrum of Vc less its drift (twice the sum of its lines at the tone's
# first eight harmonics, a DFT over the window) over the peak-to-peak, at the level of the reported ripple; the
# settling read on vsq (within -1 dB .. +1 dB of amplitude of its final value, x 0.794 .. x 1.259 since vsq goes as
# the square) over the settling read on Vc, at the level of the reported settling.
namespace eval tb_detector_enable {
    variable extras {vsq_vref_lo vsq_vref_mid vsq_vref_hi settle_lo_us settle_mid_us settle_hi_us ripple_lo_mv ripple_mid_mv ripple_hi_mv vc_lo_v vc_mid_v
                     vc_hi_v vsq_mid_v idd_lo_ma idd_mid_ma idd_hi_ma settle_vsq_us ripple_dft_mv drift_lo_mv drift_mid_mv drift_hi_mv
                     curve_vc_v_vs_t_us}
    variable names {lo mid hi}
}

# The deck's solver line (token solver) for the view it runs: KLU on the extracted view, the default on the
# schematic (the decks say why).
proc tb_detector_enable::solver {} {
    if {[dict get $bench::context view] eq "pex"} { return ".option klu" }
    return "* the default solver"
}

proc tb_detector_enable::tokens {ref tokens} { return [dict create solver [solver]] }

# Columns of a waveform file the deck wrote (time first) as lists: {t c1 c2 ...}.
proc tb_detector_enable::read_wave {file} {
    set cols {}
    foreach line [lrange [split [string trim [files::read $file]] \n] 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $cols]} { set cols [lrepeat [llength $w] {}] }
        set i 0
        foreach v $w { lset cols $i end+1 $v; incr i }
    }
    return $cols
}

# The samples of column ys with t0 <= t <= t1.
proc tb_detector_enable::window {ts ys t0 t1} {
    set out {}
    foreach t $ts y $ys { if {$t >= $t0 - 1e-12 && $t <= $t1 + 1e-12} { lappend out $y } }
    return $out
}

proc tb_detector_enable::mean {xs} { return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] }
proc tb_detector_enable::pp {xs} { return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] }

# The last time ys leaves [lo, hi] (the sample after it is the first inside for good); t0 when it never leaves.
proc tb_detector_enable::last_outside {ts ys lo hi t0} {
    set last $t0
    foreach t $ts y $ys { if {$t > $t0 && ($y < $lo || $y > $hi)} { set last $t } }
    return $last
}

# Amplitude of the line at frequency f in evenly sampled ys over a window of whole periods of f (ts its times, the
# last sample left out so the window does not count its end twice): bench::dft_bin's bin f x window.
proc tb_detector_enable::line {ts ys f} {
    set k [expr {round($f * ([lindex $ts end] - [lindex $ts 0]))}]
    set ys [lrange $ys 0 end-1]
    lassign [bench::dft_bin $ys $k] re im
    return [expr {2 * hypot($re, $im) / [llength $ys]}]
}

# The tone's part of evenly sampled ys over a window of whole periods of f (ts its times, both ends included):
# {pp drift rest}: the drift is the straight line through the means of the first and the last period (a periodic
# part adds the same to every period's mean), or through the end points when the window is one period; rest is ys
# less that line; pp the peak-to-peak of rest folded onto one period and averaged over the periods (the lines at f
# and its harmonics); drift is the line's rise across the window.
proc tb_detector_enable::tone_part {ts ys f} {
    set n [expr {[llength $ts] - 1}]
    set t0 [lindex $ts 0]
    set dt [expr {([lindex $ts end] - $t0) / double($n)}]
    set per [expr {round(1.0 / ($f * $dt))}]
    set np [expr {$n / $per}]
    if {$per < 10 || $np < 1 || $np * $per != $n} {
        error "tone_part: $n steps of [format %.3g $dt] s are no whole number of periods of $f Hz"
    }
    if {$np >= 2} {
        set m0 [mean [lrange $ys 0 [expr {$per - 1}]]]
        set m1 [mean [lrange $ys [expr {($np - 1) * $per}] [expr {$np * $per - 1}]]]
        set slope [expr {($m1 - $m0) / (($np - 1) * $per * $dt)}]
    } else {
        set slope [expr {([lindex $ys end] - [lindex $ys 0]) / ($n * $dt)}]
    }
    set rest [lmap t $ts y $ys {expr {$y - $slope * ($t - $t0)}}]
    set fold {}
    for {set j 0} {$j < $per} {incr j} {
        set sum 0.0
        for {set p 0} {$p < $np} {incr p} { set sum [expr {$sum + [lindex $rest [expr {$p * $per + $j}]]}] }
        lappend fold [expr {$sum / $np}]
    }
    return [list [pp $fold] [expr {$slope * $n * $dt}] $rest]
}

# The figures of one level's waveform (ts and its columns Vc, vsq, the supply current, Vref) from enable at
# t_det_en to det_t_end: dict settle_us settle_vsq_us regulated ripple_mv ripple_dft_mv drift_v vc_v vsq_v idd_ma.
proc tb_detector_enable::level {ts vc vsq id vref} {
    set t_en [spec::cond t_det_en]
    set t_end [spec::cond det_t_end]
    set t0 [expr {$t_end - [spec::cond det_t_final]}]
    set band [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set ftone [spec::cond f_tone]
    set wt [window $ts $ts $t0 $t_end]
    set wv [window $ts $vc $t0 $t_end]
    set fin [mean $wv]
    set s [expr {([last_outside $ts $vc [expr {$fin - $band}] [expr {$fin + $band}] $t_en] - $t_en) * 1e6}]
    set fq [mean [window $ts $vsq $t0 $t_end]]
    set regulated [expr {$fq / [mean [window $ts $vref $t0 $t_end]]}]
    if {$regulated < 0.794 || $regulated > 1.259} { set s [expr {($t_end - $t_en) * 1e6}] }
    set sq [expr {([last_outside $ts $vsq [expr {$fq * 0.794}] [expr {$fq * 1.259}] $t_en] - $t_en) * 1e6}]
    lassign [tone_part $wt $wv $ftone] r drift rest
    set dft 0.0
    for {set h 1} {$h <= 8} {incr h} { set dft [expr {$dft + [line $wt $rest [expr {$h * $ftone}]]}] }
    return [dict create settle_us $s settle_vsq_us $sq regulated $regulated ripple_mv [expr {$r * 1e3}] \
        ripple_dft_mv [expr {2 * $dft * 1e3}] drift_v $drift vc_v $fin vsq_v $fq \
        vref_v [mean [window $ts $vref $t0 $t_end]] idd_ma [expr {[mean [window $ts $id $t0 $t_end]] * 1e3}]]
}

proc tb_detector_enable::post {lines ref} {
    variable names
    set f {}
    set dir [dict get $bench::context rundir]
    set band [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set settle {}
    set ripple {}
    set idd {}
    set drifts {}
    foreach k {0 1 2} name $names {
        set file [file join $dir en_$k]
        if {![file exists $file]} { return $f }
        lassign [read_wave $file] ts vc vsq id vref
        if {[llength $ts] < 100} { return $f }
        set g [level $ts $vc $vsq $id $vref]
        dict set f vsq_vref_${name} [dict get $g regulated]
        dict set f settle_${name}_us [dict get $g settle_us]
        dict set f ripple_${name}_mv [dict get $g ripple_mv]
        dict set f drift_${name}_mv [expr {[dict get $g drift_v] * 1e3}]
        dict set f vc_${name}_v [dict get $g vc_v]
        dict set f idd_${name}_ma [dict get $g idd_ma]
        lappend drifts [expr {abs([dict get $g drift_v])}]
        lappend settle [list [dict get $g settle_us] [dict get $g settle_vsq_us]]
        lappend ripple [list [dict get $g ripple_mv] [dict get $g ripple_dft_mv]]
        lappend idd [dict get $g idd_ma]
        if {$name eq "mid"} {
            dict set f vsq_mid_v [dict get $g vsq_v]
            set step [expr {max(1, [llength $ts] / 400)}]
            set xs {}
            set ys {}
            for {set j 0} {$j < [llength $ts]} {incr j $step} {
                lappend xs [expr {[lindex $ts $j] * 1e6}]
                lappend ys [lindex $vc $j]
            }
            dict set f curve_vc_v_vs_t_us [bench::curve_text $xs $ys %.4g]
        }
    }
    set ws [lindex [lsort -real -index 0 $settle] end]
    dict set f settle_us [lindex $ws 0]
    dict set f settle_vsq_us [lindex $ws 1]
    dict set f settle_ratio [bench::ratio [lindex $ws 1] [lindex $ws 0]]
    set wr [lindex [lsort -real -index 0 $ripple] end]
    dict set f ripple_mv [lindex $wr 0]
    dict set f ripple_dft_mv [lindex $wr 1]
    dict set f ripple_ratio [bench::ratio [lindex $wr 1] [lindex $wr 0]]
    dict set f idd_ma [tcl::mathfunc::max {*}$idd]
    dict set f drift_db [expr {[tcl::mathfunc::max {*}$drifts] / $band}]
    return $f
}
