# tb_detector_enable: figures of the deck tb_detector_enable.spice (the detector from enable at three levels) from
# the waveforms it writes (en_<k> in the run folder). Also the library of the detector benches' waveform
# arithmetic (tb_detector_sweep, tb_detector_probe and tb_detector_mc use these procs: one copy).
#   settle: the last time Vc is more than 1 dB of input (vga_slope_nom x 1 dB) from its final value (the mean over
#           the last det_t_final), from the enable edge; the figure is the slowest of the three levels. A level
#           whose loop does not regulate at the end (the mean of vsq not within 1 dB of amplitude of Vref's,
#           x 0.794 .. x 1.259) has not settled at all: its settling is the whole run (a loop that runs the wrong way
#           rests on a rail, "settled" to its own wrong final value).
#   ripple: peak-to-peak of Vc over the last det_t_final (whole tone periods), the largest of the three.
#   idd: mean supply current over the same window, the largest.
# Cross-checks: the ripple again from the Vc spectrum (twice the sum of its lines at the tone's first eight
# harmonics, a DFT over the window) over the peak-to-peak, at the level of the reported ripple; the settling read on
# vsq (within -1 dB .. +1 dB of amplitude of its final value, x 0.794 .. x 1.259 since vsq goes as the square) over
# the settling read on Vc, at the level of the reported settling.
namespace eval tb_detector_enable {
    variable extras {vsq_vref_lo vsq_vref_mid vsq_vref_hi settle_lo_us settle_mid_us settle_hi_us ripple_lo_mv ripple_mid_mv ripple_hi_mv vc_lo_v vc_mid_v
                     vc_hi_v vsq_mid_v idd_mid_ma settle_vsq_us ripple_dft_mv curve_vc_v_vs_t_us}
    variable names {lo mid hi}
}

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

proc tb_detector_enable::post {lines ref} {
    variable names
    set f {}
    set dir [dict get $bench::context rundir]
    set t_en [spec::cond t_det_en]
    set t_end [spec::cond det_t_end]
    set t0 [expr {$t_end - [spec::cond det_t_final]}]
    set band [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set ftone [spec::cond f_tone]
    set settle {}
    set ripple {}
    set idd {}
    foreach k {0 1 2} name $names {
        set file [file join $dir en_$k]
        if {![file exists $file]} { return $f }
        lassign [read_wave $file] ts vc vsq id vref
        if {[llength $ts] < 100} { return $f }
        set wt [window $ts $ts $t0 $t_end]
        set wv [window $ts $vc $t0 $t_end]
        set fin [mean $wv]
        set s [expr {([last_outside $ts $vc [expr {$fin - $band}] [expr {$fin + $band}] $t_en] - $t_en) * 1e6}]
        set fq [mean [window $ts $vsq $t0 $t_end]]
        set regulated [expr {$fq / [mean [window $ts $vref $t0 $t_end]]}]
        if {$regulated < 0.794 || $regulated > 1.259} { set s [expr {($t_end - $t_en) * 1e6}] }
        dict set f vsq_vref_${name} $regulated
        set sq [expr {([last_outside $ts $vsq [expr {$fq * 0.794}] [expr {$fq * 1.259}] $t_en] - $t_en) * 1e6}]
        set r [expr {[pp $wv] * 1e3}]
        set dft 0.0
        for {set h 1} {$h <= 8} {incr h} { set dft [expr {$dft + [line $wt $wv [expr {$h * $ftone}]]}] }
        dict set f settle_${name}_us $s
        dict set f ripple_${name}_mv $r
        dict set f vc_${name}_v $fin
        set i [expr {[mean [window $ts $id $t0 $t_end]] * 1e3}]
        lappend settle [list $s $sq]
        lappend ripple [list $r [expr {2 * $dft * 1e3}]]
        lappend idd $i
        if {$name eq "mid"} {
            dict set f vsq_mid_v $fq
            dict set f idd_mid_ma $i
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
    dict set f settle_ratio [expr {[lindex $ws 0] > 0 ? [lindex $ws 1] / [lindex $ws 0] : "nan"}]
    set wr [lindex [lsort -real -index 0 $ripple] end]
    dict set f ripple_mv [lindex $wr 0]
    dict set f ripple_dft_mv [lindex $wr 1]
    dict set f ripple_ratio [expr {[lindex $wr 0] > 0 ? [lindex $wr 1] / [lindex $wr 0] : "nan"}]
    dict set f idd_ma [tcl::mathfunc::max {*}$idd]
    return $f
}
