# tb_loop_probe: figures of the deck tb_loop_probe.spice (flow/bench.tcl runs it and calls post). The hand's figures
# beside them (docs/hand-analysis.md section 7, T = gm K (R_Z + 1 / (j w C)) / (1 + j f / f_p), f_p = vga_ctl_pole,
# with this bench's K and tb_loop_ac's gm, C and R_Z of the same view and corner): fc_int_mhz, the integrator's
# crossing gm K / (2 pi C); t_hf, gm K R_Z, the level |T| would keep above the zero without the pole (near 1: the
# crossing then ill-conditioned); fc_formula_mhz, the formula's crossing; pm_formula_deg, its margin at the measured
# crossing.
namespace eval tb_loop_probe {
    variable extras {t_1mhz k_model fc_int_mhz t_hf fc_formula_mhz pm_formula_deg fc_tran_mhz pm_tran_deg op_vc_v
                     op_vsq_v}
    variable reads tb_loop_ac
    variable reads_figures {gm_us cap_pf r_z_kohm}
    # the resistor of the control pole (its capacitor follows from vga_ctl_pole)
    variable r_pole 1e6
}

proc tb_loop_probe::tokens {ref tokens} {
    variable r_pole
    return [dict create slope_v [expr {[dict get $tokens vga_slope_nom] * 1e-3}] r_pole $r_pole \
                c_pole [expr {1 / (2 * acos(-1) * [dict get $tokens vga_ctl_pole] * $r_pole)}]]
}


# T = -V(vc) / V(vcp) at f from the last nper periods of inj_<k>.txt: {|T| phase_deg}
proc tb_loop_probe::t_of {file f nper} {
    set fh [open $file r]
    set rows [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    set tend [lindex [regexp -all -inline {\S+} [lindex $rows end]] 0]
    set t0 [expr {$tend - $nper / double($f)}]
    set dt [expr {[lindex [regexp -all -inline {\S+} [lindex $rows 1]] 0] - [lindex [regexp -all -inline {\S+} [lindex $rows 0]] 0]}]
    set a {}
    set b {}
    foreach r $rows {
        set w [regexp -all -inline {\S+} $r]
        # whole periods ending at the last sample: (t0, tend]
        if {[lindex $w 0] > $t0 + 0.5 * $dt} { lappend a [lindex $w 1]; lappend b [lindex $w 2] }
    }
    lassign [bench::dft_bin $a $nper] ar ai
    lassign [bench::dft_bin $b $nper] br bi
    # -a / b
    set d [expr {$br * $br + $bi * $bi}]
    set tr [expr {-($ar * $br + $ai * $bi) / $d}]
    set ti [expr {-($ai * $br - $ar * $bi) / $d}]
    return [list [expr {hypot($tr, $ti)}] [expr {atan2($ti, $tr) * 180 / acos(-1)}]]
}

proc tb_loop_probe::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    foreach k {fc ph_fc t_1m op_pre op_vc op_vsq} { if {![dict exists $r $k] || ![bench::is_num [dict get $r $k]]} { return $f } }
    # the enabled state: pre low
    if {[dict get $r op_pre] > 0.1} { return $f }
    set fc [dict get $r fc]
    set pm [expr {180 + [dict get $r ph_fc]}]
    # the margin folded into (-180, 180]
    while {$pm > 180} { set pm [expr {$pm - 360}] }
    while {$pm <= -180} { set pm [expr {$pm + 360}] }
    dict set f fc_mhz [expr {$fc / 1e6}]
    dict set f pm_deg $pm
    dict set f t_1mhz [dict get $r t_1m]
    dict set f op_vc_v [dict get $r op_vc]
    dict set f op_vsq_v [dict get $r op_vsq]
    # the hand's formula with tb_loop_ac's parts
    set slope [expr {[spec::cond vga_slope_nom] * 1e-3}]
    set kk [expr {[spec::cond vref_nom] * log(10.0) / (10 * $slope)}]
    dict set f k_model $kk
    set gm [expr {[dict get $ref gm_us] * 1e-6}]
    set c [expr {[dict get $ref cap_pf] * 1e-12}]
    set rz [expr {[dict get $ref r_z_kohm] * 1e3}]
    dict set f fc_int_mhz [expr {$gm * $kk / (2 * acos(-1) * $c) / 1e6}]
    dict set f t_hf [expr {$gm * $kk * $rz}]
    set fp [spec::cond vga_ctl_pole]
    # the formula's crossing: |T| falls with f, bisection in log f between 1 kHz and 1 GHz
    set lo [expr {log(1e3)}]
    set hi [expr {log(1e9)}]
    for {set k 0} {$k < 80} {incr k} {
        set m [expr {($lo + $hi) / 2}]
        set w [expr {2 * acos(-1) * exp($m)}]
        set tm [expr {$gm * $kk * hypot($rz, 1 / ($w * $c)) / hypot(1, exp($m) / $fp)}]
        if {$tm > 1} { set lo $m } else { set hi $m }
    }
    dict set f fc_formula_mhz [expr {exp(($lo + $hi) / 2) / 1e6}]
    # arg(gm K (R_Z - j / (w C)) / (1 + j f / f_p)) at fc
    dict set f pm_formula_deg [expr {180 + (atan2(-1 / (2 * acos(-1) * $fc * $c), $rz) - atan($fc / $fp)) \
                                         * 180 / acos(-1)}]
    # the transient injections: T at each frequency, the crossing by interpolation of ln|T| and the phase in ln f
    # between the two that bracket |T| = 1
    catch {
        set pts {}
        foreach l $lines {
            if {[lindex $l 0] ne "inj" || [llength $l] != 3} continue
            lassign $l - k fi
            set k [expr {int(round($k))}]
            lappend pts [list $fi {*}[t_of [file join [dict get $bench::context rundir] inj_$k.txt] $fi 10]]
        }
        set pts [lsort -real -index 0 $pts]
        set found 0
        for {set i 0} {$i < [llength $pts] - 1} {incr i} {
            lassign [lindex $pts $i] f1 m1 p1
            lassign [lindex $pts [expr {$i + 1}]] f2 m2 p2
            if {$m1 >= 1 && $m2 < 1} {
                set x [expr {log($m1) / (log($m1) - log($m2))}]
                set ftr [expr {exp(log($f1) + $x * (log($f2) - log($f1)))}]
                set dp [expr {$p2 - $p1}]
                while {$dp > 180} { set dp [expr {$dp - 360}] }
                while {$dp < -180} { set dp [expr {$dp + 360}] }
                set ptr [expr {180 + $p1 + $x * $dp}]
                while {$ptr > 180} { set ptr [expr {$ptr - 360}] }
                while {$ptr <= -180} { set ptr [expr {$ptr + 360}] }
                set found 1
                break
            }
        }
        if {$found} {
            dict set f fc_tran_mhz [expr {$ftr / 1e6}]
            dict set f pm_tran_deg $ptr
            dict set f fc_ratio [expr {$ftr / $fc}]
            dict set f pm_diff_deg [expr {$ptr - $pm}]
        }
    }
    return $f
}
