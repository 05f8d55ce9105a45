# tb_vga_thd: figures of the deck tb_vga_thd.spice: total harmonic distortion at the squarer level of each channel's
# differential output (the figure: what the squarer takes) and of each half (printed), by ngspice's fourier and by
# a DFT of the same run's samples here.
namespace eval tb_vga_thd {
    variable extras {thd_fourier_max_pct thd_dft_max_pct vc_thd hd2_max_pct hd3_max_pct a_in_max_v
                     thd_half_max_pct hd2_half_max_pct curve_thd_pct_vs_vc}
}

# Vc points: the ends of the log range at tt (VR0 - step / 2 and VR6 + step / 2: a tap centre beyond the first and
# the last reference), the middle of the transition at VR3 and the tap centre above it.
proc tb_vga_thd::tokens {ref tokens} {
    set vr0 [dict get $tokens vga_vr0]
    set s [dict get $tokens vga_vr_step]
    set top [expr {[dict get $tokens vga_taps] - 2 + 0.5}]
    return [dict create vc_list [join [lmap j [list -0.5 3 3.5 $top] {format %.4g [expr {$vr0 + $j * $s}]}]]]
}

# THD of ngspice's fourier per "vc half": the THD line that follows each marker in ngspice.log.
proc tb_vga_thd::fourier_thd {log} {
    set out {}
    set key ""
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "RESULT" && [lindex $line 1] eq "four" && [llength $line] == 4} {
            set key [lrange $line 2 3]
        } elseif {$key ne "" && [regexp {THD:\s*([-+0-9.eE]+)\s*%} $line -> thd]} {
            dict set out $key $thd
            set key ""
        }
    }
    return $out
}

# Harmonic magnitudes 1..nh of one period of samples ys (equally spaced, the period's end point excluded).
proc tb_vga_thd::dft {ys nh} {
    set n [llength $ys]
    set pi2 [expr {2 * acos(-1)}]
    set out {}
    for {set h 1} {$h <= $nh} {incr h} {
        set re 0.0
        set im 0.0
        set k 0
        foreach y $ys {
            set w [expr {$pi2 * $h * $k / $n}]
            set re [expr {$re + $y * cos($w)}]
            set im [expr {$im + $y * sin($w)}]
            incr k
        }
        lappend out [expr {2.0 * hypot($re, $im) / $n}]
    }
    return $out
}

proc tb_vga_thd::post {lines ref} {
    set f {}
    set c $bench::context
    set rundir [dict get $c rundir]
    set r [bench::raw_dict $lines]
    set amps {}
    foreach l $lines {
        if {[lindex $l 0] eq "amp" && [llength $l] == 4 && [bench::is_num [lindex $l 2]]} { lappend amps [lrange $l 1 end] }
    }
    set four [fourier_thd [files::read [file join $rundir ngspice.log]]]
    set per [expr {1.0 / [spec::cond f_tone]}]
    set worst_f 0.0
    set worst_d 0.0
    set worst_diff 0.0
    set hd2 0.0
    set hd3 0.0
    set worst_half 0.0
    set hd2_half 0.0
    set vcs {}
    set curve {}
    foreach a $amps {
        set vc [lindex $a 0]
        set file [file join $rundir thd_$vc.txt]
        if {![file exists $file]} { return {} }
        # columns: time and the four outputs; the last whole period [3, 4) periods
        set cols [bench::table_window $file [expr {3 * $per - 1e-13}] [expr {4 * $per - 1e-13}] 4]
        set here 0.0
        # the channels' differential outputs after the four halves
        lassign $cols yip yim yqp yqm
        lappend cols [lmap a $yip b $yim {expr {$a - $b}}] [lmap a $yqp b $yqm {expr {$a - $b}}]
        foreach h {ip im qp qm chi chq} ys $cols {
            if {[llength $ys] < 100 || ![dict exists $four [list $vc $h]]} { return {} }
            set m [dft $ys 9]
            set a1 [lindex $m 0]
            set ss 0.0
            foreach x [lrange $m 1 end] { set ss [expr {$ss + $x * $x}] }
            set thd_d [expr {100 * sqrt($ss) / $a1}]
            set thd_f [dict get $four [list $vc $h]]
            if {abs($thd_d - $thd_f) > abs($worst_diff)} { set worst_diff [expr {$thd_d - $thd_f}] }
            if {$h in {ip im qp qm}} {
                set worst_half [expr {max($worst_half, $thd_f)}]
                set hd2_half [expr {max($hd2_half, 100 * [lindex $m 1] / $a1)}]
                continue
            }
            set hd2 [expr {max($hd2, 100 * [lindex $m 1] / $a1)}]
            set hd3 [expr {max($hd3, 100 * [lindex $m 2] / $a1)}]
            if {$thd_f > $worst_f} { set worst_f $thd_f; dict set f vc_thd $vc }
            set worst_d [expr {max($worst_d, $thd_d)}]
            set here [expr {max($here, $thd_f)}]
        }
        lappend vcs $vc
        lappend curve $here
    }
    if {[llength $vcs] != 4} { return {} }
    dict set f thd_pct $worst_f
    dict set f thd_fourier_max_pct $worst_f
    dict set f thd_dft_max_pct $worst_d
    # the DFT of the samples less ngspice's fourier, the largest over Vc points and halves, in % of the first
    dict set f thd_diff_pct $worst_diff
    dict set f hd2_max_pct $hd2
    dict set f hd3_max_pct $hd3
    dict set f thd_half_max_pct $worst_half
    dict set f hd2_half_max_pct $hd2_half
    dict set f a_in_max_v [tcl::mathfunc::max {*}[lmap a $amps {lindex $a 1}]]
    dict set f curve_thd_pct_vs_vc [bench::curve_text $vcs $curve %.4g]
    return $f
}
