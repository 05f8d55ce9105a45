# loop_model.tcl: runs the behavioural loop model (hand/loop_model.spice) of the closed-loop RSSI power detector
# and writes its figures for the design note. A designer's model: it stays with the note, no block is signed off on it.
#   tclsh hand/loop_model.tcl ?-params FILE? ?-mismatch FILE? ?-out DIR?
#     -params    parameter file (name value unit note, tab separated), overlaid on hand/model_params_default.tsv;
#                the names it does not give are listed as taken from the default
#     -mismatch  mismatch set overlaid on the parameters for the mismatch ripple runs (default hand/model_mismatch.tsv)
#     -out       output folder (default build/hand/model/): one run folder per ngspice run, and figures.tsv
# Runs: a) static law (input stepped 2 dB at a time over the range plus 6 dB each side, one transient);
#       b) enable step at the low end, middle and high end of the log range (ideal set), c) the same with the
#       mismatch set; ripple and its lines come from the steady end of b) and c);
#       d) loop gain by a series probe at Vc at the middle level, with the AC coupling and without it.
# Prints one line per figure, then VERDICT model <check> ... lines (law, settledness, hand cross-checks); exits 1
# on any FAIL. figures.tsv is written under a temporary name and renamed once every figure is a finite number.

source [file join [file dirname [info script]] .. flow ngspice.tcl]

namespace eval model {
    variable here [file normalize [file dirname [info script]]]
    variable top [file dirname $here]
    variable deck [file join $here loop_model.spice]
    # Simulation controls (not design parameters). Max step: 200 points per period of the 1 MHz tone; waveforms
    # are linearised at tstep for the DFTs. The steady windows start late (26 us of the enable runs, 15 us of the
    # probe runs) because the AC coupling leaves a loop mode at f_tone that decays with about 1.5 us; the probe
    # window is 10 us, a whole number of periods of the tone and of every fm (multiples of 0.1 MHz).
    # noac_fc: the AC coupling moved to 1 Hz for the probe runs without it.
    variable sim {
        tmax 5e-9  tstep 1e-9  tstep_static 2e-9
        hold 5e-6  settle_stop 30e-6  window 4e-6
        probe_settle 15e-6  probe_window 10e-6  probe_vm 3e-3
        probe_fm {0.1e6 0.2e6 0.3e6 0.5e6 0.7e6 0.8e6 0.9e6 1.0e6 1.1e6 1.2e6 1.5e6 2e6 3e6 5e6}
        noac_fc 1.0
    }
    # Agreement a hand figure must reach: 30 % catches a factor of 2.
    variable tol 0.30
    variable figures {}
    variable fails 0
    variable sim_s 0.0
}

# ---------------------------------------------------------------------------------------------------------------
# Parameters

proc model::rel {path} {
    variable top
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} { return [string range $path [string length $top/] end] }
    return $path
}

# Rows of a name/value/unit/note file: dict name -> {value unit}. '#' lines and the header row are skipped.
proc model::read_tsv {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [split $line \t]
        lassign $f name value unit
        if {$name eq "name"} continue
        if {![string is double -strict $value]} { error "model: $path: '$name' has no number ('$value')" }
        dict set rows $name [list $value $unit]
    }
    return $rows
}

# The default set with FILE's rows on top. A row whose unit differs from the default's is refused: the deck reads
# every value in the default's unit. Names unknown to the model are ignored (a note's figures file holds others).
proc model::overlay {base path} {
    set rows [read_tsv $path]
    set given {}
    dict for {name vu} $base {
        if {![dict exists $rows $name]} continue
        lassign [dict get $rows $name] v u
        set want [lindex $vu 1]
        if {$u ne $want} { error "model: [rel $path]: $name in '$u', the model reads '$want'" }
        dict set base $name [list $v $want]
        lappend given $name
    }
    return [list $base $given]
}

proc model::values {rows} {
    set p {}
    dict for {name vu} $rows { dict set p $name [lindex $vu 0] }
    return $p
}

# ---------------------------------------------------------------------------------------------------------------
# The law in Tcl (the same equations as the deck): gain, squarer mean, settled Vc

# Nested form of G = g0 * sum_k w_k 2^-(n-1-k): g0 2^-(n-1) [(1-p0) + 2 p0 [(1-p1) + 2 p1 [...]]].
proc model::gain_expr {p} {
    set n [expr {int([dict get $p n_taps])}]
    set inner "2"
    for {set j [expr {$n - 2}]} {$j >= 0} {incr j -1} {
        set vr [format %.6g [expr {[dict get $p vr0] + $j * [dict get $p vr_step]}]]
        set pj "(1 / (1 + exp(-(V(vcv) - $vr) / [dict get $p a_conv])))"
        set inner "((1 - $pj) + $pj * $inner)"
        if {$j > 0} { set inner "2 * $inner" }
    }
    return "[dict get $p g0] * [expr {2.0 ** -($n - 1)}] * $inner"
}

proc model::gain {p vc} {
    set n [expr {int([dict get $p n_taps])}]
    set inner 2.0
    for {set j [expr {$n - 2}]} {$j >= 0} {incr j -1} {
        set vr [expr {[dict get $p vr0] + $j * [dict get $p vr_step]}]
        set pj [expr {1.0 / (1.0 + exp(-($vc - $vr) / [dict get $p a_conv]))}]
        set inner [expr {(1.0 - $pj) + $pj * $inner}]
        if {$j > 0} { set inner [expr {2.0 * $inner}] }
    }
    return [expr {[dict get $p g0] * 2.0 ** -($n - 1) * $inner}]
}

# Carrier transfer from the VGA core to the squarer at f_tone: the VGA pole and the AC coupling.
proc model::carrier_mag {p} {
    set x [expr {[dict get $p f_tone] / [dict get $p f_vga]}]
    set y [expr {[dict get $p f_tone] / [dict get $p fc_ac]}]
    return [expr {1.0 / sqrt(1.0 + $x * $x) * $y / sqrt(1.0 + $y * $y)}]
}

# Mean squarer output for a tone of peak a at every cell (ideal cells): 4 k_sq <(v_l tanh(a cos th / v_l))^2>.
proc model::sq_mean {p a} {
    set vl [dict get $p v_l]
    set n 256
    set s 0.0
    for {set i 0} {$i < $n} {incr i} {
        set f [expr {$vl * tanh($a * cos(6.283185307179586 * $i / $n) / $vl)}]
        set s [expr {$s + $f * $f}]
    }
    return [expr {4.0 * [dict get $p k_sq] * $s / $n}]
}

# Generic bisection of a monotonic rising function given as a command prefix.
proc model::bisect {cmd target lo hi} {
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[{*}$cmd $m] < $target} { set lo $m } else { set hi $m }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Tone peak at the squarer that the loop settles to (sq_mean = vref).
proc model::a_target {p} {
    return [bisect [list model::sq_mean $p] [dict get $p vref] 0.0 [expr {10.0 * [dict get $p v_l]}]]
}

# Settled Vc from the law: G(Vc) * A_in * |carrier| = a_target, within the transconductor's output range.
proc model::law_vc {p a_in} {
    set g [expr {[a_target $p] / ($a_in * [carrier_mag $p])}]
    if {$g >= [gain $p [dict get $p vc_max]]} { return [dict get $p vc_max] }
    if {$g <= [gain $p [dict get $p vc_min]]} { return [dict get $p vc_min] }
    return [bisect [list model::gain $p] $g [dict get $p vc_min] [dict get $p vc_max]]
}

# dv_sq/dVc of the law at a_in: the loop's detector gain with the compression and the local log slope.
proc model::law_k {p a_in} {
    set vc [law_vc $p $a_in]
    set h [expr {$a_in * [carrier_mag $p]}]
    set d 1e-4
    set up [sq_mean $p [expr {$h * [gain $p [expr {$vc + $d}]]}]]
    set dn [sq_mean $p [expr {$h * [gain $p [expr {$vc - $d}]]}]]
    return [expr {($up - $dn) / (2 * $d)}]
}

# Input levels (dBV, tone peak) on an even-dB grid: from the level that needs the full gain minus 6 dB to the
# level that needs the least gain plus 6 dB.
proc model::levels {p} {
    set a_full [expr {[a_target $p] / ([dict get $p g0] * [carrier_mag $p])}]
    set lo [expr {20 * log10($a_full) - 6}]
    set hi [expr {$lo + 12 + 6.0206 * ([dict get $p n_taps] - 1)}]
    set out {}
    for {set l [expr {2 * floor($lo / 2)}]} {$l <= 2 * ceil($hi / 2) + 1e-9} {set l [expr {$l + 2}]} {
        lappend out [expr {double(round($l))}]
    }
    return $out
}

proc model::dbv2v {l} { return [expr {10.0 ** ($l / 20.0)}] }

# ---------------------------------------------------------------------------------------------------------------
# Running ngspice

proc model::fill {tokens} {
    variable deck
    set fh [open $deck r]
    set text [read $fh]
    close $fh
    set map {}
    foreach name [lsort -unique [regexp -all -inline {@[a-z0-9_]+@} $text]] {
        set key [string trim $name @]
        if {![dict exists $tokens $key]} { error "model: loop_model.spice uses unknown token $name" }
        lappend map $name [dict get $tokens $key]
    }
    return [string map $map $text]
}

# Every token of a run: the parameters, the derived gain expression, the clamp and pre-charge conductances and the
# run's own (amplitude source, probe, times).
proc model::tokens {p run} {
    variable sim
    set t $p
    dict set t gain_expr [gain_expr $p]
    # past the range the transconductor's full current moves Vc by 1 mV only
    dict set t g_clamp [expr {[dict get $p i_max] / 1e-3}]
    dict set t g_pre 1e-3
    dict set t vm 0
    dict set t fm [dict get $p f_tone]
    dict set t tmax [dict get $sim tmax]
    dict set t tstep [dict get $sim tstep]
    return [dict merge $t $run]
}

# Runs one deck in DIR/NAME; returns the waveform dict (time vc vcv vsq ain, lists) and counts its time.
proc model::run {out name tokens} {
    variable sim_s
    set rundir [file join $out $name]
    file delete -force $rundir
    file mkdir $rundir
    ngspice::write_spiceinit $rundir
    # bounded by counts like every ngspice run (flow/ngspice.tcl)
    files::write [file join $rundir loop_model.spice] [ngspice::limit_deck [fill $tokens]]
    set t0 [clock milliseconds]
    set failed [catch {exec sh -c "cd '$rundir' && exec ngspice -b loop_model.spice < /dev/null > ngspice.log 2> ngspice.err"}]
    set sim_s [expr {$sim_s + ([clock milliseconds] - $t0) / 1000.0}]
    set hit [ngspice::limit_hit $rundir]
    if {$hit ne ""} { error "model: [ngspice::limit_line [rel $rundir] $hit]" }
    set fh [open [file join $rundir ngspice.log] r]
    set log [read $fh]
    close $fh
    if {$failed || ![regexp -line {^RESULT done 1} $log]} {
        error "model: ngspice failed in [rel $rundir] (see ngspice.log)"
    }
    return [read_wave [file join $rundir wave.dat]]
}

proc model::read_wave {path} {
    set fh [open $path r]
    gets $fh
    set cols {time vc vcv vsq ain}
    foreach c $cols { set $c {} }
    while {[gets $fh line] >= 0} {
        if {[llength $line] < 5} continue
        foreach c $cols v $line { lappend $c $v }
    }
    close $fh
    set w {}
    foreach c $cols { dict set w $c [set $c] }
    return $w
}

# ---------------------------------------------------------------------------------------------------------------
# Waveform measures (uniform samples from linearize)

# Index range [i0, i0 + n) covering [ta, tb) of the uniform time axis.
proc model::span {w ta tb} {
    set t [dict get $w time]
    set dt [expr {[lindex $t 1] - [lindex $t 0]}]
    set i0 [expr {int(round(($ta - [lindex $t 0]) / $dt))}]
    set n [expr {int(round(($tb - $ta) / $dt))}]
    if {$i0 < 0 || $i0 + $n > [llength $t]} { error "model: window $ta..$tb outside the run" }
    return [list $i0 $n]
}

proc model::mean {w key ta tb} {
    lassign [span $w $ta $tb] i0 n
    set s 0.0
    foreach x [lrange [dict get $w $key] $i0 [expr {$i0 + $n - 1}]] { set s [expr {$s + $x}] }
    return [expr {$s / $n}]
}

proc model::pkpk {w key ta tb} {
    lassign [span $w $ta $tb] i0 n
    set xs [lsort -real [lrange [dict get $w $key] $i0 [expr {$i0 + $n - 1}]]]
    return [expr {[lindex $xs end] - [lindex $xs 0]}]
}

# Phasor {re im} of KEY at f over [ta, tb) (a whole number of periods of f): x(t) ~ Re(X e^(j w t)), so |X| is the
# line's peak amplitude.
proc model::line {w key f ta tb} {
    lassign [span $w $ta $tb] i0 n
    set t [lrange [dict get $w time] $i0 [expr {$i0 + $n - 1}]]
    set x [lrange [dict get $w $key] $i0 [expr {$i0 + $n - 1}]]
    set re 0.0
    set im 0.0
    set wt [expr {6.283185307179586 * $f}]
    foreach ti $t xi $x {
        set re [expr {$re + $xi * cos($wt * $ti)}]
        set im [expr {$im - $xi * sin($wt * $ti)}]
    }
    return [list [expr {2.0 * $re / $n}] [expr {2.0 * $im / $n}]]
}

proc model::cabs {z} { return [expr {hypot([lindex $z 0], [lindex $z 1])}] }
proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc model::carg_deg {z} { return [expr {atan2([lindex $z 1], [lindex $z 0]) * 180 / 3.141592653589793}] }

# Time from enable until |vc - final| stays within band.
proc model::settle_time {w final band t_en} {
    set last $t_en
    foreach t [dict get $w time] v [dict get $w vc] {
        if {abs($v - $final) > $band} { set last $t }
    }
    return [expr {$last - $t_en}]
}

# ---------------------------------------------------------------------------------------------------------------
# Static law figures

# Least-squares line y = a + b x over xs[i..j].
proc model::fit {xs ys i j} {
    set n [expr {$j - $i + 1}]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x [lrange $xs $i $j] y [lrange $ys $i $j] {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}

# Largest error in dB of xs[i..j] to the line (Vc error over the line's slope).
proc model::fit_err_db {xs ys i j a b} {
    set e 0.0
    foreach x [lrange $xs $i $j] y [lrange $ys $i $j] {
        set e [expr {max($e, abs($y - $a - $b * $x) / abs($b))}]
    }
    return $e
}

# The longest contiguous run of levels whose error to the line fitted on that run stays within lim dB (ties: the
# smaller error). Returns {i j a b err_db}.
proc model::log_run {xs ys lim} {
    set best {}
    set n [llength $xs]
    for {set i 0} {$i < $n - 2} {incr i} {
        for {set j [expr {$i + 2}]} {$j < $n} {incr j} {
            lassign [fit $xs $ys $i $j] a b
            if {$b == 0} continue
            set e [fit_err_db $xs $ys $i $j $a $b]
            if {$e > $lim} continue
            if {$best eq "" || $j - $i > [lindex $best 1] - [lindex $best 0]
                    || ($j - $i == [lindex $best 1] - [lindex $best 0] && $e < [lindex $best 4])} {
                set best [list $i $j $a $b $e]
            }
        }
    }
    if {$best eq ""} { error "model: no run of three levels within $lim dB of a line" }
    return $best
}

# Input amplitude waveform of the static run: each level held for hold, 10 ns edges.
proc model::pwl {levels hold} {
    set pts {}
    set t 0.0
    foreach l $levels {
        set a [dbv2v $l]
        lappend pts [format "%.9g %.9g" [expr {$t == 0 ? 0 : $t + 10e-9}] $a]
        set t [expr {$t + $hold}]
        lappend pts [format "%.9g %.9g" $t $a]
    }
    set lines {}
    for {set i 0} {$i < [llength $pts]} {incr i 6} { lappend lines [join [lrange $pts $i [expr {$i + 5}]] "  "] }
    return "PWL([join $lines "\n+ "])"
}

# ---------------------------------------------------------------------------------------------------------------
# Figures and verdicts

proc model::fig {name value unit {note ""}} {
    variable figures
    dict set figures $name [list $value $unit $note]
    puts [format "FIGURE %-22s %12s %-6s %s" $name [fmt $value] $unit $note]
}

proc model::fmt {v} {
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

proc model::verdict {check subject ok text} {
    variable fails
    set v [expr {$ok ? "PASS" : "FAIL"}]
    if {!$ok} { incr fails }
    puts "VERDICT $check $subject $v $text"
}

# A model figure against its hand figure: PASS when within tol (relative).
proc model::agree {subject model hand unit} {
    variable tol
    set r [expr {$model / $hand}]
    verdict model $subject [expr {abs($r - 1) <= $tol}] \
        "model=[fmt $model] hand=[fmt $hand] $unit ratio=[format %.3f $r] (limit [expr {int($tol * 100)}] %)"
}

proc model::write_figures {out head} {
    variable figures
    set path [file join $out figures.tsv]
    set tmp $path.tmp
    set fh [open $tmp w]
    foreach h $head { puts $fh "# $h" }
    puts $fh "name\tvalue\tunit\tnote"
    dict for {name vun} $figures {
        lassign $vun v u n
        puts $fh "$name\t[fmt $v]\t$u\t$n"
    }
    close $fh
    dict for {name vun} $figures {
        set v [lindex $vun 0]
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            error "model: figure $name is not a number ($v): [rel $tmp] left unrenamed"
        }
    }
    file rename -force $tmp $path
    return $path
}

# ---------------------------------------------------------------------------------------------------------------
# The runs

# a) one transient over all levels, highest input first: Vc then enters the range from vc_min, where the gain still
# moves with Vc, and never has to come back from the vc_max clamp, where it does not (G saturated, the loop slow).
# Settled Vc = mean of the last 2 us of each hold (whole tone periods); drift = last 1 us against the one before.
proc model::static_law {p out} {
    variable sim
    set hold [dict get $sim hold]
    set lv [levels $p]
    set order [lreverse $lv]
    set run [dict create ain_wave [pwl $order $hold] tstop [expr {[llength $lv] * $hold}] \
                 tstep [dict get $sim tstep_static]]
    set w [run $out static [tokens $p $run]]
    set vcs {}
    set drifts {}
    set i 0
    foreach l $order {
        set tb [expr {($i + 1) * $hold}]
        lappend vcs [mean $w vc [expr {$tb - 2e-6}] $tb]
        lappend drifts [expr {abs([mean $w vc [expr {$tb - 1e-6}] $tb] \
                                  - [mean $w vc [expr {$tb - 2e-6}] [expr {$tb - 1e-6}]])}]
        incr i
    }
    return [dict create levels $lv vcs [lreverse $vcs] drifts [lreverse $drifts]]
}

proc model::clamped {p vc} {
    return [expr {$vc <= [dict get $p vc_min] || $vc >= [dict get $p vc_max]}]
}

# b, c) enable step at one level: Vc pre-charged at v_mid, the loop runs from t_en + t_start.
proc model::enable_run {p out name level} {
    variable sim
    set run [dict create ain_wave "DC [format %.9g [dbv2v $level]]" tstop [dict get $sim settle_stop]]
    return [run $out $name [tokens $p $run]]
}

# Steady-state ripple of an enable run: pk-pk and the lines at f, 2f, 4f, 8f (peak amplitudes), in the last window.
proc model::ripple {p w} {
    variable sim
    set tb [dict get $sim settle_stop]
    set ta [expr {$tb - [dict get $sim window]}]
    set f [dict get $p f_tone]
    set r [dict create pp [pkpk $w vc $ta $tb] mean [mean $w vc $ta $tb]]
    foreach h {1 2 4 8} {
        dict set r l$h [line $w vc [expr {$h * $f}] $ta $tb]
    }
    return $r
}

# d) loop gain at fm: L = -Vc(fm) / Vcv(fm) over whole periods of fm and of the tone.
proc model::probe_run {p out name level fm} {
    variable sim
    set ta [dict get $sim probe_settle]
    set tb [expr {$ta + [dict get $sim probe_window]}]
    set run [dict create ain_wave "DC [format %.9g [dbv2v $level]]" tstop $tb vm [dict get $sim probe_vm] fm $fm]
    set w [run $out $name [tokens $p $run]]
    set ret [line $w vc $fm $ta $tb]
    set inj [line $w vcv $fm $ta $tb]
    set l [cdiv $ret $inj]
    return [list [expr {-[lindex $l 0]}] [expr {-[lindex $l 1]}]]
}

# Crossover and phase margin from {fm L} pairs: the first fall of |L| through 1, log-interpolated.
proc model::crossover {pts} {
    for {set i 0} {$i < [llength $pts] - 1} {incr i} {
        lassign [lindex $pts $i] f1 l1
        lassign [lindex $pts [expr {$i + 1}]] f2 l2
        set m1 [cabs $l1]
        set m2 [cabs $l2]
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set x [expr {log($m1) / (log($m1) - log($m2))}]
            set fx [expr {exp(log($f1) + $x * (log($f2) - log($f1)))}]
            set ph [expr {[carg_deg $l1] + $x * ([carg_deg $l2] - [carg_deg $l1])}]
            return [list $fx [expr {180.0 + $ph}]]
        }
    }
    error "model: |L| does not cross 1 between the probe frequencies"
}

proc model::probe_set {p out tag level} {
    variable sim
    set pts {}
    foreach fm [dict get $sim probe_fm] {
        set name [format "probe_%s_%gMHz" $tag [expr {$fm / 1e6}]]
        set l [probe_run $p $out $name $level $fm]
        lappend pts [list $fm $l]
        puts [format "PROBE %-5s fm=%5.2f MHz |L|=%7.4f arg(L)=%8.2f deg" $tag [expr {$fm / 1e6}] [cabs $l] [carg_deg $l]]
    }
    return $pts
}

proc model::l_at {pts f} {
    foreach pt $pts { if {abs([lindex $pt 0] - $f) < 1.0} { return [lindex $pt 1] } }
    error "model: no probe at $f Hz"
}

# ---------------------------------------------------------------------------------------------------------------

# Relative power ripple at f from the cell offsets: the cross terms 2 os_x x(t) of the cells at 0, -90, -45 and
# +45 deg of the tone, over the mean power 2 A^2: r = |sum os_x e^(j phi_x)| / A. That is the single pair's
# 2 |o| / A with o the offset phasor of one pair, averaged over the two pairs.
proc model::r_offsets {pm a} {
    set c [expr {sqrt(0.5)}]
    set re [expr {[dict get $pm os_i] + $c * [dict get $pm os_s] + $c * [dict get $pm os_d]}]
    set im [expr {-[dict get $pm os_q] - $c * [dict get $pm os_s] + $c * [dict get $pm os_d]}]
    return [expr {hypot($re, $im) / $a}]
}

# Relative power ripple at 2f from the I/Q error: I^2 + Q'^2 = A^2 (1 + e - e cos 2wt + phi sin 2wt) to first
# order, the same in the S/D pair (S^2 + D^2 = I^2 + Q'^2), so the pairs do not cancel it.
proc model::r_iq {pm} {
    return [expr {hypot([dict get $pm eps_iq], [dict get $pm phi_iq] * 3.141592653589793 / 180)}]
}

# Vc ripple pk-pk from a relative power ripple r at a line where the loop gain is L (the probe's):
# Vc = -(gm / (j w c_loop)) d / (1 + L) with d = r vref. The disturbance reaches Vc through the integrator alone,
# L passes the AC coupling, which at fm = f_tone loses the lower sideband (at DC) and so half of K. Hence
# 2 r (10/ln10) slope |L0| / |1 + L| with L0 = gm K / (j w c_loop) = -j f_x,hand / f. The closed-loop form
# |L/(1+L)| with the probe's L counts that halving twice: it is printed beside, not judged.
proc model::vc_pp {r slope l0 l} {
    return [expr {2 * $r * 10 / log(10) * $slope * $l0 / [cabs [list [expr {1 + [lindex $l 0]}] [lindex $l 1]]]}]
}

proc model::options {argv} {
    variable here
    variable top
    set opt [dict create -params "" -mismatch [file join $here model_mismatch.tsv] \
                 -out [file join $top build hand model]]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "model: unknown option '$k' (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    return $opt
}

# Parameters (dict), mismatch parameters (dict) and the header lines of figures.tsv that name their files.
proc model::load {opt} {
    variable here
    set default [file join $here model_params_default.tsv]
    set base [read_tsv $default]
    set head [list "loop model figures (hand/loop_model.tcl, deck hand/loop_model.spice)"]
    if {[dict get $opt -params] ne ""} {
        lassign [overlay $base [dict get $opt -params]] base given
        set rest [lmap n [dict keys $base] { expr {$n in $given ? [continue] : $n} }]
        lappend head "parameters: [rel [dict get $opt -params]] over [rel $default]"
        puts "PARAMS [rel [dict get $opt -params]]: [llength $given] names; from [rel $default]: $rest"
    } else {
        lappend head "parameters: [rel $default]"
        puts "PARAMS [rel $default]"
    }
    lassign [overlay $base [dict get $opt -mismatch]] mmrows mmgiven
    lappend head "mismatch set: [rel [dict get $opt -mismatch]] ($mmgiven)"
    return [list [values $base] [values $mmrows] $head]
}

# The transient against the law, over the levels whose law Vc is inside the output range (the loop not clamped):
# {law_dev drift free}, the largest |Vc - law Vc| and the largest drift of those levels, and the levels (dBV); each
# level printed as a LAW line.
proc model::law_check {p lv vcs drifts} {
    set law_dev 0.0
    set drift 0.0
    set free {}
    foreach l $lv vc $vcs d $drifts {
        set vl [law_vc $p [dbv2v $l]]
        set c [clamped $p $vl]
        puts [format "LAW %6.1f dBV  Vc tran %.4f V  law %.4f V%s" $l $vc $vl [expr {$c ? "  (clamped)" : ""}]]
        if {$c} continue
        lappend free $l
        set law_dev [expr {max($law_dev, abs($vc - $vl))}]
        set drift [expr {max($drift, $d)}]
    }
    return [list $law_dev $drift $free]
}

# a) the static law and its figures; returns {slope_v levels-dict law_dev drift}.
proc model::stage_static {p out} {
    set st [static_law $p $out]
    set lv [dict get $st levels]
    set vcs [dict get $st vcs]
    lassign [log_run $lv $vcs 1.5] i j a b err
    set slope_v [expr {-$b}]
    fig log_range_db [expr {[lindex $lv $j] - [lindex $lv $i]}] dB \
        "levels [lindex $lv $i] .. [lindex $lv $j] dBV (tone peak), 2 dB steps"
    fig conformance_db $err dB "largest error to the line fitted on the log range"
    fig slope_mv_db [expr {1e3 * $slope_v}] mV/dB "Vc falls as the input rises"
    lassign [law_check $p $lv $vcs [dict get $st drifts]] law_dev drift free
    fig law_dev_mv [expr {1e3 * $law_dev}] mV "largest |transient - law| of the settled Vc, clamped levels left out"
    # levels of b) c) d): both ends and the middle of the log range, its clamped levels left out (a clamped loop
    # neither settles nor ripples: it reads within 1.5 dB only because the line passes near the clamp)
    set in [lmap l [lrange $lv $i $j] { expr {$l in $free ? $l : [continue]} }]
    fig log_range_free_db [expr {[lindex $in end] - [lindex $in 0]}] dB \
        "the log range without its clamped levels: [lindex $in 0] .. [lindex $in end] dBV"
    set lvl [dict create lo [lindex $in 0] mid [lindex $in [expr {([llength $in] - 1) / 2}]] hi [lindex $in end]]
    foreach s {lo mid hi} { fig lvl_${s}_dbv [dict get $lvl $s] dBV "input level (tone peak) of the $s runs" }
    return [list $slope_v $lvl $law_dev $drift]
}

# b) c) enable step and steady ripple at the three levels, ideal and with the mismatch set; returns the mismatch
# ripple dicts by level.
proc model::stage_enable {p pm out slope_v lvl} {
    set band [expr {1.0 * $slope_v}]
    foreach s {lo mid hi} {
        set w [enable_run $p $out enable_$s [dict get $lvl $s]]
        set ideal($s) [ripple $p $w]
        set final [dict get $ideal($s) mean]
        fig vc_$s $final V "settled Vc"
        fig settle_us_$s [expr {1e6 * [settle_time $w $final $band [dict get $p t_en]]}] us \
            "enable to |Vc - final| <= 1 dB x slope, t_start included"
        fig ripple_mv_$s [expr {1e3 * [dict get $ideal($s) pp]}] mV "Vc pk-pk in steady state, ideal"
        set mm($s) [ripple $pm [enable_run $pm $out mismatch_$s [dict get $lvl $s]]]
        fig ripple_mm_mv_$s [expr {1e3 * [dict get $mm($s) pp]}] mV "Vc pk-pk in steady state, mismatch set"
    }
    foreach set {ideal mm} tag {"" _mm} {
        foreach s {lo mid hi} {
            foreach h {1 2 4 8} hn {f 2f 4f 8f} {
                set z [dict get [set ${set}($s)] l$h]
                fig ripple${tag}_${hn}_mv_$s [expr {1e3 * [cabs $z]}] mVpk "Vc line at $hn"
            }
        }
    }
    return [array get mm]
}

# d) loop gain at the middle level, with the AC coupling and without it; returns {fx pts}.
proc model::stage_probe {p out lvl} {
    variable sim
    set f [dict get $p f_tone]
    set pts [probe_set $p $out ac [dict get $lvl mid]]
    lassign [crossover $pts] fx pm_deg
    fig crossover_mhz [expr {$fx / 1e6}] MHz "|L| = 1, middle level, AC coupling at fc_ac"
    fig phase_margin_deg $pm_deg deg "180 + arg L at the crossover"
    set pn [dict replace $p fc_ac [dict get $sim noac_fc]]
    set ptsn [probe_set $pn $out noac [dict get $lvl mid]]
    lassign [crossover $ptsn] fxn pmn
    fig crossover_noac_mhz [expr {$fxn / 1e6}] MHz "the same with the AC coupling at [dict get $sim noac_fc] Hz"
    fig phase_margin_noac_deg $pmn deg "the same with the AC coupling at [dict get $sim noac_fc] Hz"
    fig loop_gain_f [cabs [l_at $pts $f]] - "|L| at fm = f_tone with the AC coupling"
    fig loop_gain_f_noac [cabs [l_at $ptsn $f]] - "|L| at fm = f_tone without it"
    return [list $fx $fxn $pts]
}

# The hand cross-check: slope, crossover, ripple at f and 2f of the mismatch set (middle level).
proc model::stage_hand {p pm slope_v lvl fx fxn pts mmlist} {
    array set mm $mmlist
    set f [dict get $p f_tone]
    set slope_hand [expr {[dict get $p vr_step] / (20 * log10(2))}]
    set K [expr {2 * [dict get $p vref] * log(10) / 20 / $slope_v}]
    set fx_hand [expr {[dict get $p gm_l] * $K / (6.283185307179586 * [dict get $p c_loop])}]
    set klaw [law_k $p [dbv2v [dict get $lvl mid]]]
    set fx_law [expr {[dict get $p gm_l] * $klaw / (6.283185307179586 * [dict get $p c_loop])}]
    set a_hand [expr {sqrt([dict get $p vref] / (2 * [dict get $p k_sq]))}]
    set r_f [r_offsets $pm $a_hand]
    set r_2f [r_iq $pm]
    set l_f [l_at $pts $f]
    set rip_f [vc_pp $r_f $slope_v [expr {$fx_hand / $f}] $l_f]
    set rip_2f [vc_pp $r_2f $slope_v [expr {$fx_hand / (2 * $f)}] [l_at $pts [expr {2 * $f}]]]
    set rip_cl [expr {2 * $r_f * 10 / log(10) * $slope_v * [cabs [cdiv $l_f [list [expr {1 + [lindex $l_f 0]}] [lindex $l_f 1]]]]}]
    set mod_f [expr {2 * [cabs [dict get $mm(mid) l1]]}]
    set mod_2f [expr {2 * [cabs [dict get $mm(mid) l2]]}]
    fig slope_hand_mv_db [expr {1e3 * $slope_hand}] mV/dB "vr_step / 6.02 dB"
    fig k_hand $K V/V "dv_sq/dVc = 2 vref (ln10/20) / slope"
    fig k_law $klaw V/V "dv_sq/dVc of the law at the middle level (compression, local slope)"
    fig crossover_hand_mhz [expr {$fx_hand / 1e6}] MHz "gm_l K / (2 pi c_loop)"
    fig crossover_law_mhz [expr {$fx_law / 1e6}] MHz "gm_l K_law / (2 pi c_loop)"
    fig ripple_r_f $r_f - "relative power ripple at f from the offsets, |sum os e^(j phi)| / A"
    fig ripple_r_2f $r_2f - "relative power ripple at 2f from eps_iq and phi_iq"
    fig ripple_mm_f_pp_hand_mv [expr {1e3 * $rip_f}] mV "2 r (10/ln10) slope |L0| / |1+L| at f"
    fig ripple_mm_f_pp_cl_mv [expr {1e3 * $rip_cl}] mV "2 r (10/ln10) slope |L/(1+L)| at f: the closed-loop form"
    fig ripple_mm_f_pp_mv [expr {1e3 * $mod_f}] mV "model: 2 x the line at f, mismatch set, middle level"
    fig ripple_mm_2f_pp_hand_mv [expr {1e3 * $rip_2f}] mV "2 r (10/ln10) slope |L0| / |1+L| at 2f"
    fig ripple_mm_2f_pp_mv [expr {1e3 * $mod_2f}] mV "model: 2 x the line at 2f, mismatch set, middle level"

    puts "HAND slope        model [fmt [expr {1e3 * $slope_v}]] mV/dB   hand [fmt [expr {1e3 * $slope_hand}]] mV/dB"
    puts "HAND crossover    model [fmt [expr {$fx / 1e6}]] MHz (no AC coupling [fmt [expr {$fxn / 1e6}]])   hand [fmt [expr {$fx_hand / 1e6}]] MHz (law K [fmt [expr {$fx_law / 1e6}]])"
    puts "HAND ripple at f  model [fmt [expr {1e3 * $mod_f}]] mV pk-pk   hand [fmt [expr {1e3 * $rip_f}]] mV pk-pk (closed-loop form |L/(1+L)|: [fmt [expr {1e3 * $rip_cl}]] mV, model/closed-loop form [format %.2f [expr {$mod_f / $rip_cl}]])"
    puts "HAND ripple at 2f model [fmt [expr {1e3 * $mod_2f}]] mV pk-pk   hand [fmt [expr {1e3 * $rip_2f}]] mV pk-pk"
    agree slope [expr {1e3 * $slope_v}] [expr {1e3 * $slope_hand}] mV/dB
    agree crossover [expr {$fx / 1e6}] [expr {$fx_hand / 1e6}] MHz
    agree ripple_f [expr {1e3 * $mod_f}] [expr {1e3 * $rip_f}] mV
    agree ripple_2f [expr {1e3 * $mod_2f}] [expr {1e3 * $rip_2f}] mV
}

proc model::main {argv} {
    variable fails
    variable sim_s
    set t0 [clock milliseconds]
    set opt [options $argv]
    set out [file normalize [dict get $opt -out]]
    file mkdir $out
    lassign [load $opt] p pm head

    lassign [stage_static $p $out] slope_v lvl law_dev drift
    array set mm [stage_enable $p $pm $out $slope_v $lvl]
    lassign [stage_probe $p $out $lvl] fx fxn pts
    stage_hand $p $pm $slope_v $lvl $fx $fxn $pts [array get mm]
    # the transient must sit on the law (0.1 dB of Vc) and each level must have settled (0.05 dB over 1 us)
    verdict model law [expr {$law_dev <= 0.1 * $slope_v}] \
        "largest |transient - law| [fmt [expr {1e3 * $law_dev}]] mV (limit 0.1 dB = [fmt [expr {1e2 * $slope_v}]] mV)"
    verdict model static_settled [expr {$drift <= 0.05 * $slope_v}] \
        "largest drift over the last 1 us of a hold [fmt [expr {1e3 * $drift}]] mV, clamped levels left out (limit 0.05 dB)"
    fig sim_s $sim_s s "ngspice time, all runs"
    fig run_s [expr {([clock milliseconds] - $t0) / 1000.0}] s "driver time, all runs"
    puts "WROTE [rel [write_figures $out $head]]"
    return [expr {$fails > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} rc]} {
        puts stderr $rc
        exit 2
    }
    exit $rc
}
