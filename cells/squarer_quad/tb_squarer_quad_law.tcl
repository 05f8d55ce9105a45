# tb_squarer_quad_law: figures of the deck tb_squarer_quad_law.spice (flow/bench.tcl runs it and calls post); tokens
# writes its amplitude runs. Its DFT procs (line, lines_of) also serve tb_squarer_quad_bw.tcl and tb_squarer_quad_mc.tcl.
namespace eval tb_squarer_quad_law {
    variable extras {a_set_v set_run_db vsq_set_v vsq_a0_v vsq_lo_v vsq_hi_v vsq_op_v line_f_pct line_2f_pct line_4f_pct
                     ripple_dft_pct idd_op_ua exponent_bracket a_set_pair_v curve_vsq_v_vs_a}
    # the runs, in order: tag and the amplitude A (differential peak of a channel) as a nutmeg expression of the set
    # variables of the runs before it (a_<tag>: its A, m_<tag>: its mean vsq)
    variable runs {
        a0  {@vga_a_sq@}
        a1  {@vga_a_sq@ * (@vref_nom@ / $m_a0) ^ (1 / 1.5) * 10 ^ (0.5 * ((@vref_nom@ gt $m_a0) - (@vref_nom@ lt $m_a0)) / 20)}
        set {$a_a0 * exp(ln(@vref_nom@ / $m_a0) * ln($a_a1 / $a_a0) / ln($m_a1 / $m_a0))}
        lo  {$a_set * 10 ^ (-1 / 20)}
        hi  {$a_set * 10 ^ (1 / 20)}
    }
    # harmonics of f_tone summed into the ripple from the DFT
    variable harmonics {1 2 3 4 5 6 7 8}
}

# The nutmeg lines of one tone run at amplitude expression `amp` (its at-sign tokens already filled), tag `tag`:
# the four sources as vcm +- A/2 cos / sin (phases 90, 270, 0, 180 of a sine), a transient over tstop, the mean,
# max and min of vsq and the mean supply current over [tfrom, tstop]; a_<tag> (A) and m_<tag> (the mean) are kept as
# set variables (vectors do not outlive the run's plot). Options:
#   -write FILE     the linearized vsq goes to FILE
#   -sources D      source -> {amplitude factor, phase} (default the quadrature tone above)
#   -freq F         the tone's frequency (default f_tone); with -steps N the run sets per, tmax = per / N and
#                   tstop = tfrom + 2 per itself
proc tb_squarer_quad_law::run_lines {tag amp tokens args} {
    set o [dict merge [dict create -write "" -sources {vip {1 90} vim {1 270} vqp {1 0} vqm {1 180}} \
                           -freq [dict get $tokens f_tone] -steps ""] $args]
    set vcm [dict get $tokens vcm]
    set f [dict get $o -freq]
    set l [list "* run $tag"]
    if {[dict get $o -steps] ne ""} {
        lappend l "let per = 1 / $f" "let tmax = per / [dict get $o -steps]" "let tstop = tfrom + 2 * per"
    }
    lappend l "let ah = ($amp) / 2" "set ah_s = \"\$&ah\""
    dict for {src kp} [dict get $o -sources] {
        lassign $kp k ph
        lappend l "let hv = \$ah_s * $k" "alter @$src\[sin\] = \[ $vcm \$&hv $f 0 0 $ph \]"
    }
    lappend l "tran \$&tmax \$&tstop 0 \$&tmax" \
        "meas tran m avg v(vsq) from=\$&tfrom to=\$&tstop" \
        "meas tran vmx max v(vsq) from=\$&tfrom to=\$&tstop" \
        "meas tran vmn min v(vsq) from=\$&tfrom to=\$&tstop" \
        "meas tran isup avg i(vsup) from=\$&tfrom to=\$&tstop" \
        "set m_$tag = \"\$&m\"" "let aa = 2 * \$ah_s" "set a_$tag = \"\$&aa\"" \
        "echo RESULT run $tag \$ah_s \$&m \$&vmx \$&vmn \$&isup"
    if {[dict get $o -write] ne ""} { lappend l "linearize v(vsq)" "wrdata [dict get $o -write] v(vsq)" }
    lappend l "destroy all"
    return [join $l \n]
}

proc tb_squarer_quad_law::fill {text tokens} {
    foreach name [lsort -unique [regexp -all -inline {@[a-z0-9_]+@} $text]] {
        lappend map $name [dict get $tokens [string trim $name @]]
    }
    return [expr {[info exists map] ? [string map $map $text] : $text}]
}

proc tb_squarer_quad_law::tokens {ref tokens} {
    variable runs
    set b {}
    foreach {tag amp} $runs {
        lappend b [run_lines $tag [fill $amp $tokens] $tokens -write [expr {$tag eq "set" ? "set_vsq.txt" : ""}]]
    }
    return [dict create runs_block [join $b \n]]
}

# The runs: dict tag -> {A mean max min isup}, only lines of numbers.
proc tb_squarer_quad_law::runs_of {lines} {
    set out {}
    foreach r [bench::rows $lines run 6 2] {
        dict set out [lindex $r 0] [list [expr {2 * [lindex $r 1]}] {*}[lrange $r 2 end]]
    }
    return $out
}

# One DFT line of equally spaced samples ys spanning whole periods: bin k (k periods of the line in the window);
# returns {amplitude phase_rad} (amplitude as the peak of the line).
proc tb_squarer_quad_law::line {ys k} {
    lassign [bench::dft_bin $ys $k] re im
    return [list [expr {2 * hypot($re, $im) / [llength $ys]}] [expr {atan2($im, $re)}]]
}

# The samples of the first column of a linearized wrdata file over [t0, t0 + nper / f): whole periods, each sample
# once (a grid point within a hundredth of a step of the window's end belongs to the next window).
proc tb_squarer_quad_law::window {file t0 f nper} {
    set t1 [expr {$t0 + $nper / double($f)}]
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set rows [lrange [split [string trim $text] \n] 1 end]
    set ts {}
    foreach r [lrange $rows 0 1] { lappend ts [lindex [regexp -all -inline {\S+} $r] 0] }
    set dt [expr {[lindex $ts 1] - [lindex $ts 0]}]
    set ys {}
    foreach r $rows {
        set w [regexp -all -inline {\S+} $r]
        set t [lindex $w 0]
        if {$t >= $t0 - 0.01 * $dt && $t < $t1 - 0.01 * $dt} { lappend ys [lindex $w 1] }
    }
    return $ys
}

# mean and harmonic lines (dict h -> {amplitude phase}) of a window of nper periods of f
proc tb_squarer_quad_law::lines_of {ys nper hs} {
    set mean [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
    set out [dict create]
    foreach h $hs { dict set out $h [line $ys [expr {$h * $nper}]] }
    return [list $mean $out]
}

proc tb_squarer_quad_law::post {lines ref} {
    variable harmonics
    set f {}
    set r [bench::raw_dict $lines]
    set runs [runs_of $lines]
    foreach t {a0 a1 set lo hi} { if {![dict exists $runs $t]} { return $f } }
    set vref [spec::cond vref_nom]
    foreach t {a0 a1 set lo hi} { lassign [dict get $runs $t] A($t) m($t) mx($t) mn($t) is($t) }
    dict set f vsq_set_v $m(set)
    dict set f vsq_a0_v $m(a0)
    dict set f vsq_lo_v $m(lo)
    dict set f vsq_hi_v $m(hi)
    # A_set: the log-log interpolation to vref_nom between the two runs closest in amplitude whose means bracket it
    set best ""
    foreach t {a0 a1 set lo hi} {
        foreach u {a0 a1 set lo hi} {
            if {$A($u) <= $A($t) || ($m($t) - $vref) * ($m($u) - $vref) > 0} continue
            if {$best eq "" || $A($u) / $A($t) < [lindex $best 2]} { set best [list $t $u [expr {$A($u) / $A($t)}]] }
        }
    }
    if {$best eq ""} { return $f }
    lassign $best t u
    set aset [expr {$A($t) * exp(log($vref / $m($t)) * log($A($u) / $A($t)) / log($m($u) / $m($t)))}]
    dict set f a_set_v $aset
    dict set f intercept_db [expr {abs(20 * log10($aset / [spec::cond vga_a_sq]))}]
    # the exponent from A_set -+ 1 dB
    dict set f exponent [expr {log($m(hi) / $m(lo)) / log($A(hi) / $A(lo))}]
    # (max - min) / (2 mean) over the two whole periods of the run at A_set (its first estimate, set_run_db from it)
    dict set f ripple_pct [expr {100 * ($mx(set) - $mn(set)) / (2 * $m(set))}]
    dict set f idd_ua [expr {-$is(set) * 1e6}]
    set order [lsort -real -index 1 [lmap t {a0 a1 set lo hi} {list $t $A($t)}]]
    dict set f curve_vsq_v_vs_a [bench::curve_text [lmap p $order {lindex $p 1}] [lmap p $order {set m([lindex $p 0])}] %.6g]
    # the run taken as A_set (the first estimate) from the interpolated A_set
    dict set f set_run_db [expr {20 * log10($A(set) / $aset)}]
    # cross-checks: A_set by the other pair (log-log interpolation of A_set -+ 1 dB to vref_nom), in dB from the
    # reported; the exponent of the bracketing pair a0, a1 minus the reported
    set a2 [expr {$A(lo) * exp(log($vref / $m(lo)) * log($A(hi) / $A(lo)) / log($m(hi) / $m(lo)))}]
    dict set f a_set_pair_v $a2
    dict set f intercept_diff_db [expr {20 * log10($a2 / $aset)}]
    set eb [expr {log($m(a1) / $m(a0)) / log($A(a1) / $A(a0))}]
    dict set f exponent_bracket $eb
    dict set f exponent_diff [expr {$eb - [dict get $f exponent]}]
    # supply current: the no-signal op over the transient mean at A_set, less 1, in %
    catch {
        dict set f idd_op_ua [expr {[dict get $r idd_op] * 1e6}]
        dict set f idd_diff_pct [expr {100 * ([dict get $f idd_op_ua] / [dict get $f idd_ua] - 1)}]
    }
    catch { dict set f vsq_op_v [dict get $r vsq_op] }
    # DFT of the same two periods at A_set: lines at f, 2f, 4f relative to the mean, and the ripple again from the
    # lines: the waveform rebuilt from the harmonics f .. 8f (amplitudes and phases) on the same samples, its
    # (max - min) / (2 mean), over the reported
    catch {
        set file [file join [dict get $bench::context rundir] set_vsq.txt]
        set ys [window $file [spec::cond sq_t_settle] [spec::cond f_tone] 2]
        if {[llength $ys] < 400} { error "short window" }
        lassign [lines_of $ys 2 $harmonics] mean ls
        foreach h {1 2 4} key {line_f_pct line_2f_pct line_4f_pct} {
            dict set f $key [expr {100 * [lindex [dict get $ls $h] 0] / $mean}]
        }
        set n [llength $ys]
        set lo ""
        set hi ""
        for {set i 0} {$i < $n} {incr i} {
            set y 0.0
            foreach h $harmonics {
                lassign [dict get $ls $h] a ph
                set y [expr {$y + $a * cos(2 * acos(-1) * $h * 2 * $i / $n + $ph)}]
            }
            if {$lo eq "" || $y < $lo} { set lo $y }
            if {$hi eq "" || $y > $hi} { set hi $y }
        }
        dict set f ripple_dft_pct [expr {100 * ($hi - $lo) / (2 * $mean)}]
        dict set f ripple_ratio [expr {[dict get $f ripple_dft_pct] / [dict get $f ripple_pct]}]
    }
    return $f
}
