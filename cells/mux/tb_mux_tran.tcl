# tb_mux_tran: figures of the deck tb_mux_tran.spice (flow/bench.tcl runs it and calls post); tokens writes its
# times. settle_us, the row's figure: the slower of the two steps (settle_up_us, settle_dn_us), each the time from
# the step to the last instant aout is outside +-mux_settle_tol of its level at the end of the hold (the trapezoidal
# run); the gear run's the same way, for the cross-check.
# gain_f1_db, gain_f2_db, gain_f4_db: the buffer's closed-loop gain (vc to aout into c_pad, AC at mux_step_lo) at
# f_tone and at 2 and 4 f_tone, the lines of the ripple a lab reads through the pad (docs/measurement-plan.md divides
# the pad's lines by them); bw_mhz its -3 dB bandwidth; gain_tran_diff_db: the gain at f_tone from the transient's
# tone (DFT bin of aout over that of vc, the last half of the tone's periods) minus the AC figure.
namespace eval tb_mux_tran {
    variable extras {settle_up_us settle_dn_us settle_gear_us gain_f1_db gain_f2_db gain_f4_db bw_mhz gain_tran_db}
}

proc tb_mux_tran::tokens {ref tokens} {
    # the step up after 2 us at the low level (the op starts there), then a hold each way
    set hold [dict get $tokens mux_t_hold]
    set tup 2e-6
    set tdn [expr {$tup + $hold}]
    set tend [expr {$tdn + $hold}]
    set f [dict get $tokens f_tone]
    return [dict create t_up $tup t_up1 [expr {$tup + 1e-9}] t_dn $tdn t_dn1 [expr {$tdn + 1e-9}] \
                t_end $tend t_last [expr {$tend - 5e-9}] t_fin [expr {$tend + [dict get $tokens mux_ac_periods] / $f}] \
                f_tone2 [expr {2 * $f}] f_tone4 [expr {4 * $f}]]
}

# two columns of a wrdata file (first line: the names) as {ts vs}
proc tb_mux_tran::columns {file} {
    set fh [open $file r]
    set rows [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    set ts {}
    set vs {}
    foreach row $rows {
        set w [regexp -all -inline {\S+} $row]
        if {[llength $w] != 2} { error "tb_mux_tran: $file: line '$row'" }
        lappend ts [expr {double([lindex $w 0])}]
        lappend vs [expr {double([lindex $w 1])}]
    }
    return [list $ts $vs]
}

# the settling of the step at t0 (held to t1) to within tol of final: the time from t0 to the last sample in
# [t0, t1] outside the band, plus one sample (the first inside after it)
proc tb_mux_tran::settle {ts vs t0 t1 final tol} {
    set last $t0
    set dt 0.0
    set prev ""
    foreach t $ts v $vs {
        if {$t < $t0 || $t > $t1} { set prev $t; continue }
        if {$prev ne "" && $dt == 0.0} { set dt [expr {$t - $prev}] }
        if {abs($v - $final) > $tol} { set last $t }
        set prev $t
    }
    return [expr {$last + $dt - $t0}]
}

proc tb_mux_tran::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    set rundir [dict get $bench::context rundir]
    set tok [tokens {} [dict create mux_t_hold [spec::cond mux_t_hold] f_tone [spec::cond f_tone] \
                            mux_ac_periods [spec::cond mux_ac_periods]]]
    set tol [spec::cond mux_settle_tol]
    foreach {run tag} {trap "" gear g_} {
        set file [file join $rundir aout_$run.txt]
        if {![file exists $file]} continue
        lassign [columns $file] ts vs
        set up [settle $ts $vs [dict get $tok t_up] [dict get $tok t_dn] [dict get $r ${tag}up_end] $tol]
        set dn [settle $ts $vs [dict get $tok t_dn] [dict get $tok t_end] [dict get $r ${tag}dn_end] $tol]
        dict set f ${run}_up_us [expr {$up * 1e6}]
        dict set f ${run}_dn_us [expr {$dn * 1e6}]
    }
    catch {
        dict set f settle_up_us [dict get $f trap_up_us]
        dict set f settle_dn_us [dict get $f trap_dn_us]
        dict set f settle_us [expr {max([dict get $f trap_up_us], [dict get $f trap_dn_us])}]
        dict set f settle_gear_us [expr {max([dict get $f gear_up_us], [dict get $f gear_dn_us])}]
        dict set f settle_gear_diff_pct [expr {([dict get $f settle_gear_us] / [dict get $f settle_us] - 1) * 100}]
    }
    # the closed-loop response
    catch {
        dict set f gain_f1_db [dict get $r ac_f1]
        dict set f gain_f2_db [dict get $r ac_f2]
        dict set f gain_f4_db [dict get $r ac_f4]
        dict set f bw_mhz [expr {[dict get $r ac_bw] / 1e6}]
    }
    set file [file join $rundir sine.txt]
    if {[file exists $file]} {
        # the last half of the tone's periods: whole periods, the buffer's start of the tone long gone
        set np [expr {int([spec::cond mux_ac_periods]) / 2}]
        set t1 [dict get $tok t_fin]
        set t0 [expr {$t1 - $np / [spec::cond f_tone]}]
        lassign [bench::table_window $file [expr {$t0 + 1e-12}] [expr {$t1 + 1e-12}] 2] ya yc
        if {[llength $ya] > 10} {
            lassign [bench::dft_bin $ya $np] ar ai
            lassign [bench::dft_bin $yc $np] cr ci
            dict set f gain_tran_db [expr {20 * log10(hypot($ar, $ai) / hypot($cr, $ci))}]
            catch { dict set f gain_tran_diff_db [expr {[dict get $f gain_tran_db] - [dict get $f gain_f1_db]}] }
        }
    }
    dict unset f trap_up_us
    dict unset f trap_dn_us
    dict unset f gear_up_us
    dict unset f gear_dn_us
    return $f
}
