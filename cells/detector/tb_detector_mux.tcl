# tb_detector_mux: figures of the deck tb_detector_mux.spice (the detector with the mux on vc, vref and vsq), held
# against the detector's own figures without it at the same view and corner: tb_detector_enable's (settling, ripple,
# supply current and final Vc per level), tb_detector_probe's crossover, tb_detector_sweep's conformance (the margin
# of Vc's law) and tb_loop_ac's gm, C and R_Z (the probe's arithmetic needs them).
# Each change is read as a fraction of a tenth of its row's margin, the margin being the distance of the reference
# figure (the row's figure as its bench reports it) to the row's nearer limit (spec/spec.tsv through spec::row). At
# a corner where the reference already misses its limit (det_fc at ss_hot, listed in spec/misses.tsv) that distance
# is how far it misses: the mux must not move the figure by a tenth of it either way.
#   settle_en        settling to +-1 dB against the enable bench's at the same level (settle_<lvl>_us)
#   ripple           ripple against ripple_<lvl>_mv
#   idd_on           the detector's supply current against idd_<lvl>_ma (the mux on a supply of its own)
#   log_conformance  final Vc against vc_<lvl>_v, in dB of input at the nominal slope vga_slope_nom: the static
#                    law that log_range, log_conformance and slope_var rest on. Its margin is the conformance's
#                    (tb_detector_sweep's conformance_db): the tightest of the three in dB of input (slope_var's 10 %
#                    is about 1.5 dB across the 30 dB range, log_range's margin some dB)
#   det_fc           the loop's crossover by tb_detector_probe's method (the reported way: the current the loop
#                    returns over the current into the node, gm of tb_loop_ac) against fc_mhz; where |L| crosses 1 on
#                    the log-log line through the two probe frequencies around the reference's crossover, as the
#                    probe interpolates (extended past them if the mux moved it out: a move of more than a tenth of
#                    any margin)
# mux_shift: the largest fraction over figures and selections (limit 1: every change within a tenth of its row's
# margin). Extras: the largest fraction per row and selection (frac_<row>_s<msel>), the worst selection
# (worst_msel), the crossover and phase margin per probed selection, the tenth of each margin in the row's unit
# (tenth_<row>), the level of the enable runs, aout's largest distance from the selected node (route_err_mv: a
# run whose aout is further than mux_route_tol from it gives no figure: the mux was not passing its node), and the
# mux's input capacitance at vc at the crossover (c_mux_vc_ff); the run folder's shift.txt names every change and
# the worst figure and selection.
#
# Which runs. The mux adds capacitance only: the selected input sees its transmission gate and the buffer's input
# pairs (the pairs' gates only partly bootstrapped by the buffer; c_mux_vc_ff reports it at the crossover), the
# two others their open gates' junctions and overlaps (a few fF, as the stand-in c_det_out); there is no dc path
# (the buffer's inputs are gates), so a final value moves only through what that capacitance does to the loop's
# dynamics (vsq's ripple, filtered by the load, moves the transconductor's mean current a little).
# make's full form runs the whole set: every selection at each of the three levels, and the probe at every
# selection. CI's short form (spec::short_form) runs the part that binds, to keep the bench within CI's hour:
#   en_sels {0 1 2}, one level: the enable bench's slowest (its settle_en figure), the level that sets settle_en.
#                    Vc's law is then read as the shift at that level
#   probe_sels {0 2} the selections that load a node of the loop: Vc, and vsq (the squarer's output pole); Vref is no
#                    node of the loop's small-signal path (the transconductor compares vsq with it, the bias holds
#                    it); two frequencies each, the reference's around its crossover
# What the whole set gave per figure, selection and corner, and so whether the short form's part is the one that
# binds, is in docs/detector.md ('The mux on the observed nodes'), with its run. The extracted view stands pending
# (spec/unbuilt.tsv, tb_detector_mux.pex: its cost).
# Cross-check (det_mux_fc_xcheck): the crossover's shift at msel 0 predicted from the mux alone: its input
# admittance at vc (AC, the ac run of the deck) less the stand-in c_det_out, added to the node's admittance of the
# reference loop (tb_loop_ac's filter, C in series with R_Z, and the probe's c_node_pf), which divides the
# reference's loop gain (its |L| and phase at the two frequencies: L = gm K / Y); the predicted shift over the one
# the injection measured, signed. Another kind of simulation (AC of the mux alone, no detector, no transient) and the
# reference's own loop: a factor of 2 or a swapped sense in the measured shift, a mux not selecting Vc (no shift) or
# not there reads far from 1.
# the detector benches' library: the waveform arithmetic and the solver line (tb_detector_enable), the probe's loop
# gain (tb_detector_probe)
source [file join [file dirname [info script]] tb_detector_enable.tcl]
source [file join [file dirname [info script]] tb_detector_probe.tcl]

namespace eval tb_detector_mux {
    variable reads {tb_detector_enable tb_detector_probe tb_detector_sweep tb_loop_ac}
    variable reads_figures {
        tb_detector_enable {settle_lo_us settle_mid_us settle_hi_us ripple_lo_mv ripple_mid_mv ripple_hi_mv
                            idd_lo_ma idd_mid_ma idd_hi_ma vc_lo_v vc_mid_v vc_hi_v settle_us ripple_mv idd_ma
                            vsq_mid_v vsq_vref_mid}
        tb_detector_probe {fc_mhz c_node_pf}
        tb_detector_sweep {conformance_db}
        tb_loop_ac {gm_us cap_pf r_z_kohm}
    }
    # the mux of the same view, its supply on a source of its own
    variable with {mux {vdd vdd_mux}}
    # the runs (see above): the selections of the enable runs, their levels (names of det_lvl_<name>; empty: the
    # enable bench's slowest alone) and the selections of the probe; make's full form runs the whole set, CI's
    # short form the part that binds
    variable en_sels {0 1 2}
    variable en_levels [expr {[spec::short_form] ? {} : {lo mid hi}}]
    variable probe_sels [expr {[spec::short_form] ? {0 2} : {0 1 2}}]
    # row id -> the reference bench and figure whose distance to the row's limit is the margin
    variable rows {
        settle_en       {tb_detector_enable settle_us}
        ripple          {tb_detector_enable ripple_mv}
        idd_on          {tb_detector_enable idd_ma}
        log_conformance {tb_detector_sweep conformance_db}
        det_fc          {tb_detector_probe fc_mhz}
    }
    variable extras {worst_msel en_level_dbv route_err_mv c_mux_vc_ff fc_shift_meas_pct fc_shift_pred_pct}
    foreach {id -} $rows {
        lappend extras tenth_$id
        foreach s [expr {$id eq "det_fc" ? $probe_sels : $en_sels}] { lappend extras frac_${id}_s$s }
    }
    foreach s $probe_sels { lappend extras fc_s${s}_mhz pm_s${s}_deg }
}

# The enable runs' levels, as names: en_levels, or the enable bench's slowest (the level of its settle_en figure;
# a tie goes to the higher level, where the ripple is largest).
proc tb_detector_mux::levels_run {en_ref} {
    variable en_levels
    if {[llength $en_levels]} { return $en_levels }
    set best hi
    foreach n {hi mid lo} {
        if {[dict get $en_ref settle_${n}_us] > [dict get $en_ref settle_${best}_us]} { set best $n }
    }
    return [list $best]
}

# The reference's two probe frequencies around its crossover (|L| >= 1 at the first, < 1 at the second), from its
# |L| curve (the probe's frequencies in rising order), as the words of det_probe_f; with the reference's L at each
# (from its |L| and phase curves): {f0 f1 {re im} {re im}}.
proc tb_detector_mux::bracket {probe_ref} {
    set fs [lsort -real [spec::cond det_probe_f]]
    foreach {key var} {curve_lmag_vs_f_mhz mags curve_lph_deg_vs_f_mhz phs} {
        if {![dict exists $probe_ref $key]} { error "tb_detector_mux: the probe's result has no $key" }
        set $var [lmap p [split [dict get $probe_ref $key] ,] {lindex [split $p :] 1}]
        if {[llength [set $var]] != [llength $fs]} { error "tb_detector_mux: the probe's $key has no point per det_probe_f" }
    }
    set rad [expr {acos(-1) / 180}]
    for {set i 0} {$i < [llength $fs] - 1} {incr i} {
        if {[lindex $mags $i] >= 1 && [lindex $mags [expr {$i + 1}]] < 1} {
            set out [lrange $fs $i [expr {$i + 1}]]
            foreach j [list $i [expr {$i + 1}]] {
                set m [lindex $mags $j]
                set p [expr {[lindex $phs $j] * $rad}]
                lappend out [list [expr {$m * cos($p)}] [expr {$m * sin($p)}]]
            }
            return $out
        }
    }
    error "tb_detector_mux: the probe's |L| does not cross 1"
}

proc tb_detector_mux::tokens {ref tokens} {
    variable en_sels
    variable probe_sels
    set en [dict get $ref tb_detector_enable]
    set fs [lrange [bracket [dict get $ref tb_detector_probe]] 0 1]
    return [dict create solver [tb_detector_enable::solver] en_sels [join $en_sels] \
        en_levels [join [lmap n [levels_run $en] {spec::cond det_lvl_$n}]] probe_sels [join $probe_sels] probe_freqs [join $fs] \
        t_probe_end [format %.9g [expr {[spec::cond det_probe_t0] + [spec::cond det_probe_win]}]] \
        xc_freqs [join $fs] vc_x [dict get $en vc_mid_v] vsq_x [dict get $en vsq_mid_v] \
        vref_x [format %.6g [expr {[dict get $en vsq_mid_v] / [dict get $en vsq_vref_mid]}]]]
}

# Distance of a reference figure to its row's nearer limit.
proc tb_detector_mux::margin {id value} {
    set r [spec::row $id]
    set d {}
    foreach k {lo hi} { if {[dict get $r $k] ne ""} { lappend d [expr {abs($value - [dict get $r $k])}] } }
    return [tcl::mathfunc::min {*}$d]
}

# Where |L| crosses 1 on the log-log line through two points {f L} (between them, or past them), and the phase
# margin there (180 + the phase, interpolated in log f as tb_detector_probe::crossing does): {fc pm}.
proc tb_detector_mux::unity {p0 p1} {
    lassign $p0 f0 l0
    lassign $p1 f1 l1
    set m0 [tb_detector_probe::cabs $l0]
    set m1 [tb_detector_probe::cabs $l1]
    if {$m0 == $m1} { return {nan nan} }
    set t [expr {log($m0) / (log($m0) - log($m1))}]
    set p0 [tb_detector_probe::cdeg $l0]
    set p1 [tb_detector_probe::cdeg $l1]
    if {$p1 - $p0 > 180} { set p1 [expr {$p1 - 360}] }
    if {$p0 - $p1 > 180} { set p1 [expr {$p1 + 360}] }
    set pm [expr {180 + $p0 + $t * ($p1 - $p0)}]
    while {$pm > 180} { set pm [expr {$pm - 360}] }
    return [list [expr {exp(log($f0) + $t * (log($f1) - log($f0)))}] $pm]
}

proc tb_detector_mux::post {lines ref} {
    variable rows
    variable en_sels
    variable probe_sels
    set f {}
    set dir [dict get $bench::context rundir]
    set en [dict get $ref tb_detector_enable]
    set pr [dict get $ref tb_detector_probe]
    set ac [dict get $ref tb_loop_ac]
    foreach {id spec} $rows {
        set tenth($id) [expr {[margin $id [dict get $ref {*}$spec]] / 10.0}]
        dict set f tenth_$id $tenth($id)
    }
    # every change: {row msel level with without}
    set changes {}
    set slope [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set t0 [expr {[spec::cond det_t_end] - [spec::cond det_t_final]}]
    set names {}
    foreach n [levels_run $en] { dict set names [format %g [spec::cond det_lvl_$n]] $n }
    dict set f en_level_dbv [spec::cond det_lvl_[lindex [levels_run $en] 0]]
    set ens [bench::rows $lines en 3]
    if {[llength $ens] != [llength $en_sels] * [dict size $names]} { return $f }
    set route 0.0
    foreach e $ens {
        lassign $e k sel lvl
        if {$sel ni $en_sels || ![dict exists $names [format %g $lvl]]} { return $f }
        set name [dict get $names [format %g $lvl]]
        set file [file join $dir wave_$k]
        if {![file exists $file]} { return $f }
        lassign [tb_detector_enable::read_wave $file] ts vc vsq id vref aout
        if {[llength $ts] < 100 || ![llength $aout]} { return $f }
        set g [tb_detector_enable::level $ts $vc $vsq $id $vref]
        # the mux must pass the selected node: aout's mean over the final window against that node's
        set t1 [lindex $ts end]
        set node [lindex [list $vc $vref $vsq] $sel]
        set err [expr {abs([tb_detector_enable::mean [tb_detector_enable::window $ts $aout $t0 $t1]]
                           - [tb_detector_enable::mean [tb_detector_enable::window $ts $node $t0 $t1]])}]
        set route [expr {max($route, $err)}]
        lappend changes [list settle_en $sel $name [dict get $g settle_us] [dict get $en settle_${name}_us]]
        lappend changes [list ripple $sel $name [dict get $g ripple_mv] [dict get $en ripple_${name}_mv]]
        lappend changes [list idd_on $sel $name [dict get $g idd_ma] [dict get $en idd_${name}_ma]]
        # Vc in dB of input at the nominal slope
        lappend changes [list log_conformance $sel $name [expr {[dict get $g vc_v] / $slope}] \
            [expr {[dict get $en vc_${name}_v] / $slope}]]
    }
    dict set f route_err_mv [expr {$route * 1e3}]
    if {$route > [spec::cond mux_route_tol]} { return $f }
    # the probe: per selection the reference's two frequencies around its crossover
    set gm [expr {[dict get $ac gm_us] * 1e-6}]
    set c [expr {[dict get $ac cap_pf] * 1e-12}]
    set rz [expr {[dict get $ac r_z_kohm] * 1e3}]
    lassign [bracket $pr] fa fb la lb
    set pts {}
    foreach p [bench::rows $lines pf 6] { dict set pts [lindex $p 0] [format %g [lindex $p 1]] [lrange $p 1 end] }
    foreach s $probe_sels {
        set got {}
        foreach fr [list $fa $fb] {
            if {![dict exists $pts $s [format %g $fr]]} { return $f }
            set pt [tb_detector_probe::point [dict get $pts $s [format %g $fr]] $gm $c $rz]
            lappend got [list [lindex $pt 0] [lindex $pt 4]]
        }
        lassign [unity {*}$got] fc pm
        dict set f fc_s${s}_mhz [expr {$fc / 1e6}]
        dict set f pm_s${s}_deg $pm
        lappend changes [list det_fc $s - [expr {$fc / 1e6}] [dict get $pr fc_mhz]]
    }
    # each change as a fraction of the tenth of its row's margin; the largest
    set worst {-1}
    set report {}
    foreach ch $changes {
        lassign $ch id sel lvl v r
        set x [expr {abs($v - $r) / $tenth($id)}]
        if {![dict exists $f frac_${id}_s$sel] || $x > [dict get $f frac_${id}_s$sel]} { dict set f frac_${id}_s$sel $x }
        lappend report [format "%-16s msel %d level %-3s with the mux %.6g, without %.6g: %.4f of a tenth" $id $sel $lvl $v $r $x]
        if {$x > [lindex $worst 0]} { set worst [list $x $id $sel $lvl] }
    }
    lassign $worst x wid wsel wlvl
    dict set f mux_shift $x
    dict set f worst_msel $wsel
    files::write [file join $dir shift.txt] \
        "worst: $wid msel $wsel level $wlvl, [format %.4f $x] of a tenth of its margin\n[join $report \n]\n"
    # the cross-check: the mux alone's admittance at vc (less the stand-in it replaces) added to the reference
    # node's, which divides the reference's loop gain; the crossover so predicted against the reference's by the
    # same line, over the measured shift at msel 0
    set yx {}
    foreach p [bench::rows $lines yx 3] { dict set yx [format %g [lindex $p 0]] [lrange $p 1 2] }
    set cnode [expr {[dict get $pr c_node_pf] * 1e-12}]
    set cstand [spec::cond c_det_out]
    set new {}
    foreach fr [list $fa $fb] l [list $la $lb] {
        if {![dict exists $yx [format %g $fr]]} { return $f }
        lassign [dict get $yx [format %g $fr]] yr yi
        set w [expr {2 * acos(-1) * $fr}]
        set yf [tb_detector_probe::cdiv {1.0 0.0} [list $rz [expr {-1.0 / ($w * $c)}]]]
        set y [tb_detector_probe::cadd $yf [list 0.0 [expr {$w * $cnode}]]]
        set ym [tb_detector_probe::cadd $y [list $yr [expr {$yi - $w * $cstand}]]]
        lappend new [list $fr [tb_detector_probe::cmul $l [tb_detector_probe::cdiv $y $ym]]]
        if {$fr == $fa} { dict set f c_mux_vc_ff [expr {$yi / $w * 1e15}] }
    }
    set f_ref [lindex [unity [list $fa $la] [list $fb $lb]] 0]
    set f_new [lindex [unity {*}$new] 0]
    set pred [expr {$f_new / $f_ref - 1}]
    set meas [expr {[dict get $f fc_s0_mhz] / [dict get $pr fc_mhz] - 1}]
    dict set f fc_shift_pred_pct [expr {$pred * 100}]
    dict set f fc_shift_meas_pct [expr {$meas * 100}]
    dict set f fc_shift_ratio [bench::ratio $pred $meas]
    return $f
}
