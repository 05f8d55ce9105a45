# hand.tcl: the numbers of the detector's design note (docs/hand-analysis.md), computed and not typed.
#   tclsh hand/hand.tcl ?-out DIR? ?-model DIR?        (make hand; default DIR build/hand)
# 1. Device figures from the kit: hand/devices.spice at every spec corner and at tt -40 / 125 C (ngspice, ideal
#    sources around single devices: the models, not our circuits).
# 2. The gain law of the log VGA, the conveyor window, the slope and its spread, the squarer, the loop, ripple,
#    budgets, trim, mux and CI time, from those figures and the choices in hand::choice (the one place where the
#    design decisions of the note are written as numbers).
# 3. Writes DIR/figures.tsv (every figure: name, value, unit), DIR/model_params.tsv (the behavioural loop model's
#    parameters, hand/loop_model.tcl reads it) and, from the template hand/hand-analysis.md.in, DIR/hand-analysis.md
#    (make hand copies it to docs/). Tokens @name@ in the template are figures; @table:name@ are tables built here.
#    A token the script does not know stops it: the note cannot show a number nobody computed. @run_line@ is the
#    note's Run line (hand::run_line): the command, the commit of the sources, the form, the corners and the seed.
# 4. Prints `VERDICT hand <spec id> PASS|FAIL hand=<v> limit=<..>` for every spec row that has a hand figure
#    (hand::limits_map): the paper design must meet every limit it sets; exits 1 on a miss.
# Each result file appears only when the whole run succeeded (written under a temporary name, then renamed).
source [file join [file dirname [info script]] .. flow spec.tcl]
source [file join [file dirname [info script]] .. flow corners.tcl]
source [file join [file dirname [info script]] .. flow files.tcl]
source [file join [file dirname [info script]] .. flow ngspice.tcl]
# fit and log_range: the range-finding of section 2, shared with the VGA benches
source [file join [file dirname [info script]] .. flow loglaw.tcl]

namespace eval hand {
    namespace import ::loglaw::fit ::loglaw::log_range
    variable here [file normalize [file dirname [info script]]]
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable fig [dict create]
    variable tables [dict create]
    variable dev [dict create]
    # The design decisions (each is argued in the note; changing one here changes every number after it).
    variable choice {
        n_taps      8
        g0          16
        a_sq        0.125
        vr0         0.12
        vr_step     0.080
        vc_min      0.02
        i_s         5e-6
        i_tail      40e-6
        cc          0.42e-12
        fc_ac       160e3
        c_ac        1e-12
        f_loop      1e6
        c_loop      10e-12
        vsq_dev     0.2
        i_max       8e-6
        t_start     0.5e-6
        trim_bits   4
        trim_step_db 0.4
        f_tone      1e6
        i_ref       2e-6
        i_r         5e-6
        mux_ron     5e3
        c_pad       20e-12
        band_vga    1.0
        band        1.5
    }
    # Extra device conditions (beside the spec corners) for temperature coefficients at tt.
    variable extra_conditions {
        tt_m40 {fet tt rc tt temp -40 vdd 1.80}
        tt_125 {fet tt rc tt temp 125 vdd 1.80}
    }
    variable k_boltz 1.380649e-23
    variable q_e 1.602176634e-19
}

proc hand::c {name} { variable choice; return [dict get $choice $name] }

# A figure: value, the format it is printed with, unit and a short note (the note's tokens read the text).
proc hand::put {name value {fmt %.3g} {unit ""} {note ""}} {
    variable fig
    if {![string is double -strict $value]} { error "hand: figure $name is not a number: '$value'" }
    dict set fig $name [dict create value $value text [format $fmt $value] unit $unit note $note]
    return $value
}
proc hand::get {name} { variable fig; return [dict get $fig $name value] }
proc hand::get_text {name} { variable fig; return [dict get $fig $name text] }

proc hand::table {name header rows} {
    variable tables
    set out [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach r $rows { lappend out "| [join $r { | }] |" }
    dict set tables $name [join $out \n]
}

# ---- 1. device figures --------------------------------------------------------------------------------------

proc hand::conditions {} {
    variable extra_conditions
    set out {}
    foreach c [spec::corners] { lappend out [dict get $c id] $c }
    dict for {id c} $extra_conditions { lappend out $id [dict merge $c [dict create id $id]] }
    return $out
}

# A fresh run folder for one ngspice run: one thread, the kit's corner pieces of CORNER (a dict fet rc ...).
proc hand::run_folder {run corner} {
    file delete -force $run
    file mkdir $run
    ngspice::write_spiceinit $run
    corners::write_lib [file join $run corner.lib] $corner
}

proc hand::run_devices {outdir} {
    variable here
    variable dev
    set template [read [set fh [open [file join $here devices.spice]]]][close $fh]
    foreach {id c} [conditions] {
        set run [file join $outdir dev $id]
        run_folder $run $c
        files::write [file join $run devices.spice] \
            [ngspice::limit_deck [string map [list @temp@ [dict get $c temp] @vdd@ [dict get $c vdd]] $template]]
        set failed [catch {exec sh -c "cd '$run' && exec ngspice -b devices.spice < /dev/null > ngspice.log 2> ngspice.err"} msg]
        set hit [ngspice::limit_hit $run]
        if {$hit ne ""} { error "hand: [ngspice::limit_line "device run $id" $hit]" }
        if {$failed} { error "hand: ngspice failed at $id (see $run/ngspice.log)" }
        set d [dict create temp [dict get $c temp] vdd [dict get $c vdd]]
        foreach line [split [read [set fh [open [file join $run ngspice.log]]]][close $fh] \n] {
            if {[lindex $line 0] eq "RESULT" && [llength $line] == 3} { dict set d [lindex $line 1] [lindex $line 2] }
        }
        if {![dict exists $d done]} { error "hand: device run $id did not finish" }
        dict set dev $id $d
    }
}

proc hand::d {cid name} { variable dev; return [dict get $dev $cid $name] }

proc hand::ut {temp} {
    variable k_boltz
    variable q_e
    return [expr {$k_boltz * ($temp + 273.15) / $q_e}]
}

# ---- 2. the VGA's gain law ----------------------------------------------------------------------------------
# Conveyor as a cascade of logistic splits: stage j passes p_j = 1/(1 + exp(-(Vc - VR_j) / a)) of its tail on to
# stage j+1 and gives the rest to tap (n_taps - 1 - j); the last stage's pass-on feeds the full tap t0. The
# closed-loop gain is the tail-weighted mean of the taps (weights = each pair's share of the total gm; in the
# weak and moderate inversion of the pairs the gm follows the current to within the I^0.8 law, taken as I here).
proc hand::gain_db {vc vrs a g0} {
    set n [expr {[llength $vrs] + 1}]
    set rem 1.0
    set g 0.0
    set k 0
    foreach vr $vrs {
        set x [expr {($vc - $vr) / $a}]
        set p [expr {$x > 60 ? 1.0 : ($x < -60 ? 0.0 : 1.0 / (1.0 + exp(-$x)))}]
        set g [expr {$g + $rem * (1.0 - $p) * 2.0 ** (-($n - 1 - $k))}]
        set rem [expr {$rem * $p}]
        incr k
    }
    set g [expr {$g + $rem}]
    return [expr {20.0 * log10($g0 * $g)}]
}

proc hand::vr_list {vr0 step n_taps} {
    set out {}
    for {set k 0} {$k < $n_taps - 1} {incr k} { lappend out [expr {$vr0 + $k * $step}] }
    return $out
}

proc hand::law {vrs a g0 vc_min vc_max {step 0.002}} {
    set xs {}
    set ys {}
    for {set vc $vc_min} {$vc <= $vc_max + 1e-9} {set vc [expr {$vc + $step}]} {
        lappend xs $vc
        lappend ys [gain_db $vc $vrs $a $g0]
    }
    return [list $xs $ys]
}

# ---- the computations, section by section (the note follows the same order) ---------------------------------

proc hand::devices_section {} {
    set rows {}
    foreach {cid c} [conditions] {
        set temp [d $cid temp]
        set a [expr {[d $cid id_conv_half] / [d $cid gm_conv_half]}]
        put a_conv_$cid $a %.4f V "pair transition parameter Id/gm at balance"
        put n_p_$cid [expr {$a / [ut $temp]}] %.2f "" "pfet slope factor"
        # the highest VR for which the conveyor's tail source (Vsd >= vdsat) stays saturated when Vc >= VR
        put top_$cid [expr {[d $cid vdd] - [d $cid vdsat_tail] - [d $cid vsg_conv_full]}] %.3f V
        put ru_$cid [expr {0.1 / abs([d $cid i_res])}] %.0f Ohm
        lappend rows [list $cid [format %.3g $temp] [d $cid vdd] [format %.3f [d $cid vgs_ref1]] \
            [format %.1f [expr {($a) * 1e3}]] [format %.2f [get n_p_$cid]] [format %.3f [d $cid vsg_conv_full]] \
            [format %.3f [d $cid vsg_conv_full_bodyvdd]] [format %.3f [d $cid vdsat_tail]] [format %.3f [get top_$cid]] \
            [format %.1f [expr {[d $cid gm_seg] / [d $cid id_seg]}]] [format %.2f [expr {[get ru_$cid] / 1e3}]] \
            [format %.2f [expr {[d $cid c_mim_100um2] / 100e-15}]] \
            [format %.2g [expr {abs([d $cid i_leak_n]) / 10 * 1e12}]] [format %.2g [expr {abs([d $cid i_leak_p]) / 10 * 1e12}]]]
    }
    table devices {condition "T (C)" "vdd (V)" "Vgs ref (V)" "a (mV)" "n (pfet)" "Vsg pair, own well (V)" \
        "Vsg pair, well at vdd (V)" "vdsat tail (V)" "VR window top (V)" "gm/Id seg (1/V)" "R strip (kOhm)" \
        "MiM (fF/um2)" "nfet off (pA/um)" "pfet off (pA/um)"} $rows
    put sheet_tt [expr {[get ru_tt] * 0.69 / 10.0}] %.0f Ohm/sq
    put mim_density [expr {[d tt c_mim_100um2] / 100e-15}] %.2f fF/um2
    put own_well_gain [expr {([d tt vsg_conv_full_bodyvdd] - [d tt vsg_conv_full]) * 1e3}] %.0f mV
    set tops {}
    foreach c [spec::corners] { lappend tops [get top_[dict get $c id]] }
    put top_min [tcl::mathfunc::min {*}$tops] %.3f V
    set as {}
    foreach c [spec::corners] { lappend as [get a_conv_[dict get $c id]] }
    put a_min [tcl::mathfunc::min {*}$as] %.4f V
    put a_max [tcl::mathfunc::max {*}$as] %.4f V
    put a_tt [get a_conv_tt] %.4f V
}

# The reference behind the VR string: V_x = Vgs + alpha * dVgs, Vgs of one nfet diode (CTAT) plus alpha times the
# difference to eight in parallel at the same current (PTAT, weak inversion); alpha nulls the drift between -40
# and 125 C at tt. The string current is V_x / R_x, so the spacing I_R R_u = V_x R_u / R_x rests on a resistor
# ratio and on V_x alone.
proc hand::reference_section {} {
    set v1m [d tt_m40 vgs_ref1]; set v1h [d tt_125 vgs_ref1]
    set dm [expr {$v1m - [d tt_m40 vgs_ref8]}]; set dh [expr {$v1h - [d tt_125 vgs_ref8]}]
    set alpha [put ref_alpha [expr {-($v1h - $v1m) / ($dh - $dm)}] %.2f]
    put dvgs_tt [expr {([d tt vgs_ref1] - [d tt vgs_ref8]) * 1e3}] %.1f mV
    put vgs_tc_tt [expr {($v1h - $v1m) / 165.0 * 1e3}] %.2f mV/K
    set rows {}
    foreach {cid c} [conditions] {
        set vx [expr {[d $cid vgs_ref1] + $alpha * ([d $cid vgs_ref1] - [d $cid vgs_ref8])}]
        put vx_$cid $vx %.4f V
    }
    set spread 0.0
    foreach {cid c} [conditions] {
        set r [expr {[get vx_$cid] / [get vx_tt] - 1}]
        put vx_rel_$cid [expr {100 * $r}] %+.2f %
        if {$cid in [lmap c [spec::corners] {dict get $c id}]} { set spread [expr {max($spread, abs($r))}] }
        lappend rows [list $cid [format %.4f [d $cid vgs_ref1]] [format %.1f [expr {([d $cid vgs_ref1] - [d $cid vgs_ref8]) * 1e3}]] \
            [format %.4f [get vx_$cid]] [format %+.2f [get vx_rel_$cid]]]
    }
    put vx_spread [expr {100 * $spread}] %.1f % "largest |V_x / V_x(tt) - 1| over the spec corners"
    put vx_tc_plain [expr {100 * max(abs($v1m / [d tt vgs_ref1] - 1), abs($v1h / [d tt vgs_ref1] - 1))}] %.0f %
    table reference {condition "Vgs, 1 diode (V)" "dVgs 1 vs 8 (mV)" "V_x (V)" "V_x vs tt (%)"} $rows
}

proc hand::law_section {} {
    set nt [c n_taps]
    set g0 [c g0]
    put n_taps $nt %d
    put n_sections [expr {$nt - 1}] %d
    put g0 $g0 %g
    put g0_db [expr {20 * log10($g0)}] %.1f dB
    put gmin_db [expr {20 * log10($g0 / 2.0 ** ($nt - 1))}] %.1f dB
    put span_db [expr {20 * log10(2.0 ** ($nt - 1))}] %.1f dB
    put tap_db [expr {20 * log10(2.0)}] %.2f dB
    put vr0 [c vr0] %.3f V
    put vr_step [c vr_step] %.3f V
    put vr_top [expr {[c vr0] + ($nt - 2) * [c vr_step]}] %.3f V
    put slope_nom [expr {[c vr_step] / (20 * log10(2.0)) * 1e3}] %.2f mV/dB
    put width_tt [expr {2 * [get a_tt] * log(9.0) * 1e3}] %.0f mV
    put a_over_s_tt [expr {[get a_tt] / [c vr_step]}] %.2f

    put v_mid [expr {([c vr0] + [get vr_top]) / 2}] %.3f V
    put vc_min [c vc_min] %.2f V

    # N: the same VR window (vr0 .. vr_top) split among N-1 stages, at the narrowest and widest transitions
    set rows {}
    foreach n {6 7 8 9} {
        set s [expr {([get vr_top] - [c vr0]) / ($n - 2)}]
        set row [list $n [expr {$n - 1}] [format %.1f [expr {20 * log10(2.0 ** ($n - 1))}]] [format %.0f [expr {$s * 1e3}]]]
        foreach a [list [get a_min] [get a_max]] {
            lassign [law [vr_list [c vr0] $s $n] $a $g0 [c vc_min] 1.2] xs ys
            lappend row [format %.1f [dict get [log_range $xs $ys [c band_vga]] range_db]] \
                        [format %.1f [dict get [log_range $xs $ys [c band]] range_db]]
            if {$n == $nt && $a == [get a_max]} {
                put range_vga_hot_$n [dict get [log_range $xs $ys [c band_vga]] range_db] %.1f dB
            }
        }
        lappend rows $row
        if {$n == 7} {
            lassign [law [vr_list [c vr0] $s $n] [get a_max] $g0 [c vc_min] 1.2] xs ys
            put range7_vga_worst [dict get [log_range $xs $ys [c band_vga]] range_db] %.1f dB
        }
    }
    table n_choice {"taps N" sections "span (dB)" "VR step (mV)" "range +-1 dB, a min" "range +-1.5 dB, a min" \
        "range +-1 dB, a max" "range +-1.5 dB, a max"} $rows

    # per spec corner: references scale with V_x, transitions with a; Vc reaches vc_min .. vdd - 0.3 V
    set rows {}
    set slopes {}
    set ranges {}
    set ranges15 {}
    set errs {}
    foreach c [spec::corners] {
        set cid [dict get $c id]
        set k [expr {[get vx_$cid] / [get vx_tt]}]
        set vrs [vr_list [expr {[c vr0] * $k}] [expr {[c vr_step] * $k}] $nt]
        lassign [law $vrs [get a_conv_$cid] $g0 [c vc_min] [expr {[dict get $c vdd] - 0.3}]] xs ys
        set r1 [log_range $xs $ys [c band_vga]]
        set r15 [log_range $xs $ys [c band]]
        # the same law with the references held at tt: what the transition width alone does to the slope
        lassign [law [vr_list [c vr0] [c vr_step] $nt] [get a_conv_$cid] $g0 [c vc_min] [expr {[dict get $c vdd] - 0.3}]] xs0 ys0
        set slope [expr {1e3 / [dict get $r15 slope]}]
        put slope_$cid $slope %.2f mV/dB
        put slope_law_only_$cid [expr {1e3 / [dict get [log_range $xs0 $ys0 [c band]] slope]}] %.2f mV/dB
        put range_vga_$cid [dict get $r1 range_db] %.1f dB
        put range15_$cid [dict get $r15 range_db] %.1f dB
        put vc_lo_$cid [dict get $r15 lo] %.3f V
        put vc_hi_$cid [dict get $r15 hi] %.3f V
        lappend slopes $slope
        lappend ranges [dict get $r1 range_db]
        lappend ranges15 [dict get $r15 range_db]
        if {$cid eq "tt"} {
            variable law_tt [list $xs $ys]
            put gain_lo_tt [gain_db [dict get $r15 lo] $vrs [get a_conv_tt] $g0] %.1f dB
            put gain_hi_tt [gain_db [dict get $r15 hi] $vrs [get a_conv_tt] $g0] %.1f dB
        }
        lappend rows [list $cid [format %.1f [expr {[get a_conv_$cid] * 1e3}]] [format %.1f [expr {[c vr_step] * $k * 1e3}]] \
            [format %.1f [dict get $r1 range_db]] [format %.2f [dict get $r1 err]] [format %.1f [dict get $r15 range_db]] \
            [format %.3f [dict get $r15 lo]] [format %.3f [dict get $r15 hi]] [format %.2f $slope] \
            [format %.2f [get slope_law_only_$cid]]]
    }
    table law {corner "a (mV)" "VR step (mV)" "range +-1 dB (dB)" "err inside (dB)" "range +-1.5 dB (dB)" \
        "Vc lo (V)" "Vc hi (V)" "slope (mV/dB)" "slope, refs at tt (mV/dB)"} $rows
    put range_vga_min [tcl::mathfunc::min {*}$ranges] %.1f dB
    put range15_min [tcl::mathfunc::min {*}$ranges15] %.1f dB
    set var 0.0
    set var_law 0.0
    foreach c [spec::corners] {
        set cid [dict get $c id]
        set var [expr {max($var, abs([get slope_$cid] / [get slope_tt] - 1))}]
        set var_law [expr {max($var_law, abs([get slope_law_only_$cid] / [get slope_law_only_tt] - 1))}]
    }
    put slope_var [expr {100 * $var}] %.1f %
    put slope_var_law [expr {100 * $var_law}] %.1f %

    # mismatch inside the range: a comparator offset moves its transition (error = offset / step * 6.02 dB); the
    # tap ratio (hand analysis of lvga_n2: 0.04 dB); the conveyor pair pfet W/L 256/0.5 (W 128 um)
    set sig_vos [expr {sqrt(2.0) * 5.86e-3 / sqrt(128 * 0.5)}]
    put conv_vos_sigma [expr {$sig_vos * 1e3}] %.2f mV
    put conf_mm_sigma [expr {sqrt(($sig_vos / [c vr_step] * 20 * log10(2.0)) ** 2 + 0.04 ** 2)}] %.2f dB
    put conf_total_3s [expr {[c band_vga] + 3 * [get conf_mm_sigma]}] %.2f dB
    # the slope's mismatch share: a least-squares line over N-1 transitions, each moved by sigma: its slope moves by
    # sigma / (step * sqrt(sum of squared centred indices))
    set m [expr {$nt - 1}]
    set sxx 0.0
    for {set i 0} {$i < $m} {incr i} { set sxx [expr {$sxx + ($i - ($m - 1) / 2.0) ** 2}] }
    put slope_mm_sigma [expr {100 * $sig_vos / ([c vr_step] * sqrt($sxx))}] %.2f %
}

proc hand::dbv {v} { return [expr {20 * log10($v)}] }

proc hand::levels_section {} {
    set g0 [c g0]
    set a_sq [c a_sq]
    put a_sq $a_sq %.3f V
    put a_sq_half [expr {$a_sq / 2}] %.4f V
    # inputs at the two ends of the log range (tt) and at the extremes of the gain
    put ain_lo_range [expr {$a_sq / 10 ** ([get gain_hi_tt] / 20)}] %.4f V
    put ain_hi_range [expr {$a_sq / 10 ** ([get gain_lo_tt] / 20)}] %.3f V
    put ain_lo_range_dbv [dbv [get ain_lo_range]] %.1f dBV
    put ain_hi_range_dbv [dbv [get ain_hi_range]] %.1f dBV
    put ain_hi_range_half [expr {[get ain_hi_range] / 2}] %.3f V
    put ain_max_extreme [expr {$a_sq / 10 ** ([get gmin_db] / 20)}] %.3f V
    # core amplifier: GBW = gm1 / (2 pi Cc) with the full tail on one pair; the half's loop crosses at GBW / g0
    set gm1 [d tt gm_seg]
    put gm1 [expr {$gm1 * 1e6}] %.0f uS
    put cc [expr {[c cc] * 1e12}] %.2f pF
    set gbw [expr {$gm1 / (2 * acos(-1) * [c cc])}]
    put gbw [expr {$gbw / 1e6}] %.0f MHz
    set fcl [expr {$gbw / $g0}]
    put f_cl [expr {$fcl / 1e6}] %.1f MHz
    set f [c f_tone]
    put droop_db [expr {10 * log10(1 + ($f / $fcl) ** 2)}] %.3f dB
    put droop_deg [expr {atan($f / $fcl) * 180 / acos(-1)}] %.1f deg
    # in the middle of a transition two pairs share the tail: gm = 2 gm(I/2) > gm(I) in moderate inversion
    set gm_t [expr {2 * [d tt gm_seg_half]}]
    put gm_split_ratio [expr {$gm_t / $gm1}] %.2f
    set fcl_t [expr {$fcl * $gm_t / $gm1}]
    put droop_t_db [expr {10 * log10(1 + ($f / $fcl_t) ** 2)}] %.3f dB
    put droop_var_db [expr {[get droop_db] - [get droop_t_db]}] %.3f dB
    put droop_var_deg [expr {(atan($f / $fcl) - atan($f / $fcl_t)) * 180 / acos(-1)}] %.2f deg
    # worst corner: the slowest gm (the lowest gm of the five) with the Cc of the high-C corner
    set gms [lmap c [spec::corners] {d [dict get $c id] gm_seg}]
    set fcl_w [expr {[tcl::mathfunc::min {*}$gms] / (2 * acos(-1) * [c cc] * 1.11) / $g0}]
    put f_cl_worst [expr {$fcl_w / 1e6}] %.1f MHz
    put droop_worst_db [expr {10 * log10(1 + ($f / $fcl_w) ** 2)}] %.3f dB
    # output DC offset of a half: input-referred 2.8 mV sigma (lvga_n2 Monte Carlo) times g0
    put vos_in_sigma 2.8 %.1f mV
    put vos_out_sigma [expr {2.8 * $g0}] %.0f mV
    put vos_out_3s_plus_a [expr {3 * 2.8e-3 * $g0 + $a_sq / 2}] %.3f V
    # what an offset left at the squarer would do: relative ripple at f, r = 2 |V| / A for the two channels' offsets
    set v3 [expr {3.03 * sqrt(2.0) * 2.8e-3 * $g0}]
    put r_offset_dc [expr {100 * 2 * $v3 / $a_sq}] %.0f %
    # AC coupling: C_ac into the squarer gate, R_b to the squarer's common mode
    set rb [expr {1 / (2 * acos(-1) * [c fc_ac] * [c c_ac])}]
    put rb [expr {$rb / 1e3}] %.0f kOhm
    put rb_squares [expr {$rb / [get sheet_tt]}] %.0f
    put rb_length [expr {$rb / [get sheet_tt] * 0.35}] %.0f um
    put fc_ac [expr {[c fc_ac] / 1e3}] %.0f kHz
    put c_ac [expr {[c c_ac] * 1e12}] %.1f pF
    put ac_droop_db [expr {10 * log10(1 + ([c fc_ac] / $f) ** 2)}] %.2f dB
    put ac_tau_us [expr {$rb * [c c_ac] * 1e6}] %.2f us
}

proc hand::conveyor_section {} {
    set nt [c n_taps]
    put n_stages [expr {$nt - 1}] %d
    put i_s [expr {[c i_s] * 1e6}] %.1f uA
    put i_tail [expr {[c i_tail] * 1e6}] %.0f uA
    put tap_mirror [expr {[c i_tail] / ([c i_s] / 4.0)}] %.0f
    put conv_i_max [expr {($nt - 1) * 2 * [c i_s] * 1e6}] %.0f uA
    set rows {}
    foreach c [spec::corners] {
        set cid [dict get $c id]
        set a [get a_conv_$cid]
        set k [expr {[get vx_$cid] / [get vx_tt]}]
        set vr0 [expr {[c vr0] * $k}]
        set vtop [expr {$vr0 + ($nt - 2) * [c vr_step] * $k}]
        # low end: the pair's drains sit at the bn diodes; in the first transition (Vc = VR0, the tail split in
        # two) each side keeps Vsd = VR0 + Vsg(I_s / 2) - Vgs(bn), which must stay above a few Ut to saturate
        set vsd_low [expr {$vr0 + [d $cid vsg_conv_half] - [d $cid vgs_bn]}]
        lappend rows [list $cid [dict get $c vdd] [format %.0f [expr {2 * $a * log(9.0) * 1e3}]] \
            [format %.2f [expr {$a / ([c vr_step] * $k)}]] [format %.3f $vr0] [format %.3f $vtop] \
            [format %.3f [get top_$cid]] [format %.0f [expr {([get top_$cid] - $vtop) * 1e3}]] \
            [format %.2f $vsd_low] [format %.2f [expr {max(0, $vr0 - 3 * $a)}]] [format %.2f [expr {$vtop + 3 * $a}]]]
        put vsd_low_$cid $vsd_low %.2f V
        put top_margin_$cid [expr {([get top_$cid] - $vtop) * 1e3}] %.0f mV
    }
    table conveyor {corner "vdd (V)" "10-90 % width (mV)" "a / step" "VR0 (V)" "VR top (V)" "window top (V)" \
        "top margin (mV)" "Vsd at Vc = VR0 (V)" "Vc for the last tap alone (V; 0: below ground)" "Vc for the full tap alone (V)"} $rows
    put top_margin [tcl::mathfunc::min {*}[lmap c [spec::corners] {get top_margin_[dict get $c id]}]] %.0f mV
    put vsd_low_min [tcl::mathfunc::min {*}[lmap c [spec::corners] {get vsd_low_[dict get $c id]}]] %.2f V
}

proc hand::squarer_section {} {
    # Gilbert cell: lower pair (tail 2 I_u) converts y, each upper pair (tail I_u) steers by x:
    # dI_out = gm_l y (gm_u / I_u) x = K x y with K = gm_l gm_u / I_u; linear range 2 Id/gm of the pairs.
    set rows {}
    foreach c [spec::corners] {
        set cid [dict get $c id]
        set K [expr {[d $cid gm_sq_lower] * [d $cid gm_sq_upper] / (2 * [d $cid id_sq_upper])}]
        put ksq_$cid [expr {$K * 1e6}] %.1f uA/V2
        set vl [expr {2 * [d $cid id_sq_upper] / [d $cid gm_sq_upper]}]
        put vl_$cid $vl %.3f V
        put vll_$cid [expr {2 * [d $cid id_sq_lower] / [d $cid gm_sq_lower]}] %.3f V
        lappend rows [list $cid [format %.1f [expr {$K * 1e6}]] [format %.3f $vl] [format %.3f [expr {2 * [d $cid id_sq_lower] / [d $cid gm_sq_lower]}]]]
    }
    table squarer {corner "K (uA/V2)" "linear range, upper (V)" "linear range, lower (V)"} $rows
    set K [expr {[get ksq_tt] * 1e-6}]
    set a [c a_sq]
    put isq_total [expr {2 * $K * $a ** 2 * 1e6}] %.2f uA
    set rl [expr {[c vsq_dev] / (2 * $K * $a ** 2)}]
    put r_load [expr {$rl / 1e3}] %.0f kOhm
    put vsq_dev [c vsq_dev] %.2f V
    # compression: each factor tanh(u), u = A / V_L; the sum of four squares keeps a 4f term (1/6) u^2 of the
    # mean for the I, Q pair; the S, D pair has the same term at 180 degrees, so the quad cancels it
    # x goes through the upper pairs, y through the lower pair: two compressions
    set u [expr {$a / [get vl_tt]}]
    set ul [expr {$a / [get vll_tt]}]
    put u_sq $u %.2f
    put u_sq_lower $ul %.2f
    set u2 [expr {($u ** 2 + $ul ** 2) / 2}]
    put r4f_single [expr {100 * $u2 / 6}] %.2f %
    put r4f_quad [expr {100 * $u2 / 6 * 0.02}] %.3f %
    # law exponent: d ln(tanh u) / d ln u = 2u / sinh(2u) for each factor
    put sq_exponent [expr {2 * $u / sinh(2 * $u) + 2 * $ul / sinh(2 * $ul)}] %.2f
    # offsets: upper devices W/L 1/4, lower W/L 2/4 (nfet Avt 3.36 mV um); effective per cell (ox + oy) / 2
    set sig_u [expr {sqrt(2.0) * 3.36e-3 / sqrt(1 * 4.0)}]
    set sig_l [expr {sqrt(2.0) * 3.36e-3 / sqrt(2 * 4.0)}]
    set sig_cell [expr {sqrt(($sig_u / sqrt(2.0)) ** 2 + $sig_l ** 2) / 2}]
    put sq_os_cell [expr {$sig_cell * 1e3}] %.2f mV
    # relative ripple at f at 3 sigma (Rayleigh 0.99 point 3.03 sigma): I^2+Q^2 alone r = 2 |o| / A; the quad
    # averages four cells: r = sqrt(2) |o| / A
    put r_f_single [expr {100 * 2 * 3.03 * $sig_cell / $a}] %.1f %
    put r_f_quad [expr {100 * sqrt(2.0) * 3.03 * $sig_cell / $a}] %.1f %
    # intercept: v_sq = 2 K A^2 R_L is held at vref, so A^2 moves as 1 / (K R_L): the trim must cover this spread
    set worst 0.0
    set rows {}
    foreach c [spec::corners] {
        set cid [dict get $c id]
        set rel [expr {[get ksq_$cid] * [get ru_$cid] / ([get ksq_tt] * [get ru_tt])}]
        set db [expr {-10 * log10($rel)}]
        put intercept_$cid $db %+.2f dB
        set worst [expr {max($worst, abs($db))}]
    }
    put intercept_spread $worst %.2f dB
}

# Loop gain: integrator gm_l K / (s C) times the envelope transfer of the carrier path (AC coupling high-pass and
# the VGA's closed-loop pole: E(fm) = (H(f0 + fm) / H(f0) + conj(H(f0 - fm) / H(f0))) / 2) times the squarer pole.
proc hand::carrier {f} {
    # a real filter: H(-f) = conj(H(f)); high-pass fc_ac, low-pass f_cl
    set neg [expr {$f < 0}]
    set f [expr {abs($f)}]
    set x [expr {$f / [c fc_ac]}]
    # hp = jx / (1 + jx) = (x^2 + jx) / (1 + x^2)
    set hr [expr {$x * $x / (1 + $x * $x)}]
    set hi [expr {$x / (1 + $x * $x)}]
    set y [expr {$f / ([get f_cl] * 1e6)}]
    # lp = 1 / (1 + jy) = (1 - jy) / (1 + y^2)
    set lr [expr {1 / (1 + $y * $y)}]
    set li [expr {-$y / (1 + $y * $y)}]
    set r [expr {$hr * $lr - $hi * $li}]
    set i [expr {$hr * $li + $hi * $lr}]
    if {$neg} { set i [expr {-$i}] }
    return [list $r $i]
}
proc hand::cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc hand::cdiv {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br + $bi*$bi}]; list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}] }
proc hand::loop_gain {fm} {
    set f0 [c f_tone]
    set h0 [carrier $f0]
    lassign [cdiv [carrier [expr {$f0 + $fm}]] $h0] ur ui
    lassign [cdiv [carrier [expr {$f0 - $fm}]] $h0] lr li
    set e [list [expr {($ur + $lr) / 2}] [expr {($ui - $li) / 2}]]
    # integrator: gm K / (j 2 pi fm C) = -j * w_c / w
    set integ [list 0.0 [expr {-[get f_c_ideal] * 1e6 / $fm}]]
    set y [expr {$fm / ([get f_sq] * 1e6)}]
    set sq [list [expr {1 / (1 + $y * $y)}] [expr {-$y / (1 + $y * $y)}]]
    return [cmul [cmul $integ $e] $sq]
}
proc hand::cabs {z} { lassign $z r i; expr {hypot($r, $i)} }
proc hand::carg {z} { lassign $z r i; expr {atan2($i, $r) * 180 / acos(-1)} }

proc hand::loop_section {} {
    set slope_v [expr {[get slope_nom] * 1e-3}]
    # dv_sq / dVc: v_sq grows as A^2; one dB of gain is ln(10)/20 in ln A, one volt of Vc is 1 / slope dB
    set K [expr {2 * [c vsq_dev] * log(10.0) / 20 / $slope_v}]
    put k_loop $K %.2f V/V
    set gm [expr {2 * acos(-1) * [c f_loop] * [c c_loop] / $K}]
    put gm_l [expr {$gm * 1e6}] %.1f uS
    put f_c_ideal [expr {[c f_loop] / 1e6}] %.2f MHz
    put c_loop [expr {[c c_loop] * 1e12}] %.0f pF
    put mim_side [expr {sqrt([c c_loop] / ([get mim_density] * 1e-15))}] %.0f um
    put f_sq 20 %.0f MHz "squarer output pole, R_L with its load"
    put i_max [expr {[c i_max] * 1e6}] %.0f uA
    put slew [expr {[c i_max] / [c c_loop] / 1e6}] %.2f V/us
    put v_lin_in [expr {[c i_max] / $gm}] %.2f V "transconductor input for full current (degenerated pair)"
    set vlin [expr {[c i_max] / ($gm * $K)}]
    put v_lin $vlin %.3f V
    set tau [expr {[c c_loop] / ($gm * $K)}]
    put tau_loop [expr {$tau * 1e6}] %.3f us
    # crossover and phase margin of the full loop gain
    set prev ""
    set fc ""
    for {set e 4.0} {$e <= 7.5} {set e [expr {$e + 0.002}]} {
        set fm [expr {10 ** $e}]
        set l [loop_gain $fm]
        if {[cabs $l] < 1 && $prev ne ""} { set fc $fm; break }
        set prev $l
    }
    if {$fc eq ""} { error "hand: no loop crossover found" }
    put f_c [expr {$fc / 1e6}] %.2f MHz
    put pm [expr {180 + [carg [loop_gain $fc]]}] %.0f deg
    # A ripple line is a disturbance at the squarer's output: it reaches Vc through the integrator and the squarer
    # pole alone (L0), while the loop around it (L) carries the envelope factor of the carrier path: |L0 / (1 + L)|.
    foreach n {1 2 4} {
        set fm [expr {$n * [c f_tone]}]
        set l [loop_gain $fm]
        lassign $l lr li
        set y [expr {$fm / ([get f_sq] * 1e6)}]
        set l0 [expr {[get f_c_ideal] * 1e6 / $fm / sqrt(1 + $y * $y)}]
        put t_${n}f [expr {$l0 / [cabs [list [expr {1 + $lr}] $li]]}] %.2f
        put l_${n}f [cabs $l] %.2f
    }
    # settling from the mid-scale pre-charge to +-1 dB: slew while the transconductor is saturated, then the
    # loop's time constant (one dB of input is one slope of Vc)
    set vtol $slope_v
    put v_tol [expr {$vtol * 1e3}] %.1f mV
    foreach where {lo mid hi} vc [list [get vc_lo_tt] [get v_mid] [get vc_hi_tt]] {
        set dv [expr {abs($vc - [get v_mid])}]
        if {$where eq "mid"} { set dv [expr {[get v_tol] * 2e-3}] }
        set t [expr {[c t_start] + max(0, $dv - $vlin) / ([c i_max] / [c c_loop]) + $tau * log(max(min($dv, $vlin), $vtol) / $vtol)}]
        put settle_$where [expr {$t * 1e6}] %.2f us
        put dv_$where $dv %.3f V
    }
    put t_start [expr {[c t_start] * 1e6}] %.2f us
    put settle_max [expr {max([get settle_lo], [get settle_mid], [get settle_hi])}] %.2f us
}

proc hand::ripple_section {} {
    set slope_v [expr {[get slope_nom] * 1e-3}]
    # Vc ripple peak-to-peak from a relative power ripple r at a line: 2 r (10 / ln 10) slope |T|
    set k [expr {2 * 10 / log(10.0) * $slope_v * 1e3}]
    # 2f: I/Q gain mismatch (feedback ratio: R1 one strip against 15, 0.78 % per strip; tap ratio 0.5 %; tail
    # weights in a transition 0.5 %) and the squarer cells' gain mismatch (1 %, averaged by the quad)
    set r_fb [expr {sqrt(2.0) * 0.78 * 15.0 / 16}]
    set e_iq [expr {sqrt($r_fb ** 2 + 0.5 ** 2 + 0.5 ** 2 + (1.0 / sqrt(2.0)) ** 2)}]
    put eps_iq_sigma $e_iq %.2f %
    set r2 [expr {3 * $e_iq}]
    # I/Q phase: closed-loop bandwidth mismatch of the two channels (2 % gm, 0.5 % Cc) at f / f_cl
    set ph [expr {100 * [c f_tone] / ([get f_cl] * 1e6) * 0.021}]
    put phi_iq_sigma [expr {$ph / 100 * 180 / acos(-1)}] %.3f deg
    set r2 [expr {hypot($r2, 3 * $ph)}]
    set rows {}
    set total 0.0
    foreach {src line r} [list "squarer offsets (quad)" 1 [get r_f_quad] "I/Q gain and phase" 2 $r2 \
                             "squarer compression (quad residual)" 4 [get r4f_quad] "VGA HD3 0.5 %" 4 1.0] {
        set pp [expr {$k * $r / 100 * [get t_${line}f]}]
        set total [expr {$total + $pp}]
        lappend rows [list $src "${line}f" [format %.2f $r] [format %.2f [get t_${line}f]] [format %.2f $pp]]
    }
    table ripple {source line "r at 3 sigma (%)" "abs(L0/(1+L)) at the line" "Vc ripple (mV p-p)"} $rows
    put ripple_3s $total %.1f mV
    # without AC coupling the VGA offsets alone (3 sigma) would give
    put ripple_no_ac [expr {$k * [get r_offset_dc] / 100 * [get t_1f]}] %.0f mV
}

# Leakage of the kit's standard cells, from the Liberty file of the corner (cell_leakage_power, unit from the file).
proc hand::liberty_leakage {lib cells} {
    set text [read [set fh [open $lib]]][close $fh]
    regexp {leakage_power_unit\s*:\s*"1([num]?)W"} $text -> prefix
    set scale [dict get {n 1e-9 u 1e-6 m 1e-3 "" 1.0} $prefix]
    set out {}
    foreach cell $cells {
        set i [string first "cell (\"$cell\")" $text]
        if {$i < 0} { error "hand: no cell $cell in $lib" }
        if {![regexp -start $i {cell_leakage_power\s*:\s*([0-9.eE+-]+)} $text -> p]} { error "hand: no leakage of $cell" }
        dict set out $cell [expr {$p * $scale}]
    }
    return $out
}

# Off leakage per um of width at a condition: the larger of the nfet's and the pfet's (devices.spice: 10 um each).
proc hand::leak_per_um {cid} {
    return [expr {max(abs([d $cid i_leak_n]), abs([d $cid i_leak_p])) / 10.0}]
}

proc hand::budgets_section {} {
    # supply current per block (nominal, tt): what each block's issue may spend
    set vga_half [expr {[c i_tail] + 30e-6 + 10e-6}]
    set conv [expr {[get conv_i_max] * 1e-6 + [c i_r]}]
    set blocks [list \
        bias    [expr {2 * [c i_ref] + [c i_r] + 10e-6 + 20e-6}] "reference 2 x 2 uA, VR string 5 uA, Vref DAC 10 uA, vcm buffer 20 uA" \
        vga     [expr {4 * $vga_half + $conv}] "4 halves x (tail 40 + second stage 30 + bias 10 uA), conveyor up to [get_text conv_i_max] uA" \
        squarer [expr {4 * 2 * 5e-6 + 10e-6}] "4 cells x 10 uA, load and common mode 10 uA" \
        loop    [expr {[c i_max] + 2e-6}] "transconductor 8 uA (its tail is the slew current), bias 2 uA" \
        mux     20e-6 "unity buffer driving the pad" \
        trim    0.0 "static CMOS: leakage only"]
    set rows {}
    set total 0.0
    foreach {b i note} $blocks {
        put idd_$b [expr {$i * 1e6}] %.0f uA
        set total [expr {$total + $i}]
        lappend rows [list $b [format %.0f [expr {$i * 1e6}]] $note]
    }
    put idd_total [expr {$total * 1e3}] %.2f mA
    # worst corner: every bias current is V_x / R: V_x +-[get vx_spread] %, R -15 % (ll) -> +20 %; tails in mirrors +5 %
    put idd_worst [expr {$total * 1e3 * 1.26}] %.2f mA
    lappend rows [list total [format %.0f [expr {$total * 1e6}]] "worst corner x 1.26: [format %.2f [get idd_worst]] mA"]
    variable tables
    dict set tables current [join [list "| block | supply current, tt (uA) | what |" "|---|---|---|" \
        {*}[lmap r $rows {string cat "| " [join $r { | }] " |"}]] \n]

    # disabled: every current source gated; what remains is off leakage of the devices across the supply and the
    # register's standard cells (Liberty, tt 25 C). Device width across vdd estimated per block (um).
    set width 4000.0
    put width_off $width %.0f um
    foreach cid {tt ss_hot} {
        set leak [leak_per_um $cid]
        put leak_um_$cid [expr {$leak * 1e12}] %.3g pA/um
        put ioff_analog_$cid [expr {$leak * $width * 1e9}] %.3g nA
    }
    set lib [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}] libs.ref \
                 sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set leak [liberty_leakage $lib {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__inv_1}]
    # 6 register flops, 6 shift flops, 6 muxes, 10 small gates
    set p [expr {12 * [dict get $leak sky130_fd_sc_hd__dfrtp_1] + 6 * [dict get $leak sky130_fd_sc_hd__mux2_1] \
                 + 10 * [dict get $leak sky130_fd_sc_hd__inv_1]}]
    put ioff_digital [expr {$p / 1.8 * 1e9}] %.3g nA
    put ioff_total [expr {[get ioff_analog_tt] + [get ioff_digital]}] %.3g nA

    # area (um2), estimated from the drawn lvga_n2 (943 um2 for 2 taps) and element sizes
    set mim [expr {[c c_loop] / ([get mim_density] * 1e-15)}]
    set cac [expr {4 * [c c_ac] / ([get mim_density] * 1e-15)}]
    set rb [expr {4 * [get rb_length] * 1.1}]
    set half [expr {[c n_taps] * 380 + 900}]
    set parts [list \
        "loop capacitor 10 pF" [expr {$mim * 1.1}] \
        "VGA, 4 halves" [expr {4 * $half}] \
        "conveyor, [expr {[c n_taps] - 1}] stages" [expr {([c n_taps] - 1) * 250}] \
        "AC coupling, 4 x (C + R_b)" [expr {$cac * 1.1 + $rb}] \
        "squarer quad with ring" 900 \
        "bias, references, trim DAC" 2500 \
        "loop transconductor, pre-charge" 500 \
        "mux and buffer" 600 \
        "trim register (sky130_fd_sc_hd)" 900]
    set rows {}
    set sum 0.0
    foreach {what a} $parts {
        set sum [expr {$sum + $a}]
        lappend rows [list $what [format %.0f $a]]
    }
    put area_core [expr {$sum * 1.25 / 1e6}] %.4f mm2 "sum x 1.25 for routing, rings and spacing"
    lappend rows [list "total x 1.25 (routing, rings)" [format %.0f [expr {$sum * 1.25}]]]
    variable tables
    dict set tables area [join [list "| part | area (um2) |" "|---|---|" \
        {*}[lmap r $rows {string cat "| " [join $r { | }] " |"}]] \n]
}

proc hand::trim_section {} {
    put trim_codes [expr {2 ** [c trim_bits]}] %d
    put trim_step_db [c trim_step_db] %.2f dB
    put trim_range_db [expr {(2 ** [c trim_bits] - 1) * [c trim_step_db]}] %.1f dB
    put trim_half_range [expr {[get trim_range_db] / 2}] %.1f dB
    # Vref moves v_sq's set point: one step of intercept (power) is a ratio 10^(step/10) of vref
    put trim_vref_ratio [expr {100 * (10 ** ([c trim_step_db] / 10) - 1)}] %.2f %
    put trim_vref_lo [expr {[c vsq_dev] * 10 ** (-8 * [c trim_step_db] / 10)}] %.3f V
    put trim_vref_hi [expr {[c vsq_dev] * 10 ** (7 * [c trim_step_db] / 10)}] %.3f V
    put trim_residual [expr {[c trim_step_db] / 2}] %.2f dB
    put trim_cover [expr {[get trim_half_range] - [get intercept_spread]}] %.2f dB
}

proc hand::mux_section {} {
    put mux_ron [expr {[c mux_ron] / 1e3}] %.0f kOhm
    put c_pad [expr {[c c_pad] * 1e12}] %.0f pF
    # without a buffer the pad would hang on Vc: 10 pF more on the loop node halves the loop bandwidth
    put pad_on_vc_fc [expr {[c f_loop] * [c c_loop] / ([c c_loop] + [c c_pad]) / 1e6}] %.2f MHz
    put mux_tau [expr {[c mux_ron] * 50e-15 * 1e9}] %.2f ns
    put mux_leak_err [expr {1e-9 * [c mux_ron] * 1e6}] %.1f uV
}

# CI time. The speed of ngspice on our netlists is measured: a 10 us transient of the smallest signed-off cell (a
# 1 MHz tone, 5 ns steps) on its schematic and extracted views; seconds per (step x device) scales to the benches
# the detector will need. A run that cannot be measured (no netlist built yet) stops the script: make hand builds
# the views first.
proc hand::calibrate {outdir} {
    variable top
    set cells {}
    foreach f [glob -nocomplain -directory [file join $top build pex] *.spice] {
        set cell [file rootname [file tail $f]]
        if {[file exists [file join $top build netlist $cell.spice]]} { lappend cells [list [file size $f] $cell] }
    }
    if {![llength $cells]} { error "hand: no cell with both build/netlist and build/pex views to time ngspice on (make netlist pex)" }
    # the smallest such cell: the figure is per device and microsecond, and the largest (the extracted VGA) would
    # spend minutes of every make hand-check on the timing run alone
    set cell [lindex [lsort -integer -index 0 $cells] 0 1]
    foreach view {sch pex} file [list [file join $top build netlist $cell.spice] [file join $top build pex $cell.spice]] {
        set run [file join $outdir calib $view]
        run_folder $run [spec::corner tt]
        set text [read [set fh [open $file]]][close $fh]
        set text [regsub -all {\n\+} $text " "]
        set pins {}
        foreach line [split $text \n] {
            if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
                set pins [lsearch -all -inline -not -glob [lrange $line 2 end] *=*]
            }
        }
        set devs [llength [regexp -all -inline -line -nocase {^x\S*\s.*sky130_fd_pr__\S+} $text]]
        # every pin on a source: vin and the like get the tone, the rest sit at mid-supply through 10 kOhm
        set deck [list "* calibration: $cell $view" ".lib corner.lib corner" ".include [file normalize $file]" \
            "X1 $pins $cell" "Vsup vdd 0 1.8" "Vss vss 0 0"]
        foreach p $pins {
            if {$p in {vdd vss}} continue
            lappend deck "R_$p $p mid_$p 10k" "V_$p mid_$p 0 dc 0.5 sin(0.5 1m 1meg)"
        }
        lappend deck ".control" "tran 5n 10u" "echo RESULT done 1" ".endc" ".end"
        files::write [file join $run calib.spice] "[ngspice::limit_deck [join $deck \n]]\n"
        set t0 [clock milliseconds]
        catch {exec sh -c "cd '$run' && exec ngspice -b calib.spice < /dev/null > ngspice.log 2> ngspice.err"}
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set hit [ngspice::limit_hit $run]
        if {$hit ne ""} { error "hand: [ngspice::limit_line "calibration run $view" $hit]" }
        set log [read [set fh [open [file join $run ngspice.log]]]][close $fh]
        if {![regexp -line {^RESULT done 1} $log]} { error "hand: calibration run $view did not finish (see $run/ngspice.log)" }
        put calib_${view}_s $secs %.2f s
        put calib_${view}_devices $devs %d
    }
    # the extracted view counts every finger as a device: that is the device count of both views
    put calib_cell_devices [get calib_pex_devices] %d
    put calib_pex_ratio [expr {[get calib_pex_s] / [get calib_sch_s]}] %.1f
    # seconds per microsecond of transient at 5 ns steps, per device (finger)
    put speed [expr {[get calib_sch_s] / 10.0 / [get calib_cell_devices] * 1e3}] %.3f ms/(us*device)
    dict set ::hand::fig calib_cell [dict create value 0 text $cell unit "" note ""]
}

# The benches the detector will need: block bench devices transient-us-per-corner runs(MC) views; sim time per
# run = speed x devices x us (x pex ratio on pex), plus a 3 s model load per run. Full form at every spec corner;
# the short form is what CI runs.
variable hand::benches {
    bias     tb_bias_dc        40   0    1   {sch pex}  5 5   "op and dc sweeps of vdd, trim codes"
    bias     tb_bias_start     40   20   1   {sch pex}  5 5   "enable step, vdd ramp 0 to vdd in 10 us"
    bias     tb_bias_mc        40   0    30  {sch}      1 1   "30 runs, dc"
    trim     tb_trim_gl        0    0    1   {sch}      1 1   "gate-level read-back of 16 codes (iverilog)"
    trim     tb_trim_cq        20   0.05 1   {sch}      3 3   "clock-to-Q of the flop, kit transistor netlist"
    vga      tb_vga_law        360  0    1   {sch pex}  5 5   "ac at 161 Vc points (5 mV): counted as 2 us each"
    vga      tb_vga_tran       360  20   1   {sch pex}  5 5   "tone at the two ends of the range"
    vga      tb_vga_stab       360  0    1   {sch pex}  5 5   "loop-break probe, ac"
    vga      tb_vga_mc         360  4    30  {sch}      1 1   "30 runs: ac at ends + I/Q tone"
    squarer  tb_squarer_law    40   10   1   {sch pex}  5 5   "tone sweep of amplitude"
    loop     tb_loop_tran      25   20   1   {sch pex}  5 5   "pre-charge, slew, range"
    detector tb_detector_sweep 480  80   1   {sch}      5 3   "19 levels x 4 us (2 dB steps); short: 7 levels (6 dB)"
    detector tb_detector_enable 480 30   1   {sch}      5 3   "3 levels x 10 us"
    detector tb_detector_probe 480  40   1   {sch}      5 1   "4 injection frequencies x 10 us"
    detector tb_detector_mc    480  30   30  {sch}      1 1   "30 runs x 3 levels x 10 us; short: 10 runs"
}

proc hand::ci_section {} {
    variable benches
    set speed [expr {[get speed] * 1e-3}]
    set load 1.0
    set rows {}
    set full 0.0
    set short 0.0
    foreach {block bench devs us runs views cf cs what} $benches {
        # an ac or dc bench without a transient counts as 2 us of transient (its op points and ac sweeps)
        set t_us [expr {$us > 0 ? $us : 2.0}]
        set per [expr {$load + $speed * $devs * $t_us * $runs}]
        set run_short_runs [expr {$runs > 10 ? 10 : $runs}]
        if {$bench eq "tb_detector_sweep"} { set t_short [expr {$t_us * 7 / 19.0}] } else { set t_short $t_us }
        set per_short [expr {$load + $speed * $devs * $t_short * $run_short_runs}]
        set f 0.0
        set s 0.0
        foreach v $views {
            set m [expr {$v eq "pex" ? [get calib_pex_ratio] : 1.0}]
            set f [expr {$f + $cf * $per * $m}]
            set s [expr {$s + $cs * $per_short * $m}]
        }
        set full [expr {$full + $f}]
        set short [expr {$short + $s}]
        lappend rows [list $block $bench $devs [format %.0f $us] $runs [join $views ,] [format %.0f $per] \
            "$cf / $cs" [format %.0f $f] [format %.0f $s] $what]
    }
    table ci {block bench devices "tran (us)" runs views "s per run (sch)" "corners full / CI" "full (s)" "CI (s)" what} $rows
    put ci_sim_full [expr {$full / 60}] %.0f min "one core"
    put ci_sim_short [expr {$short / 60}] %.0f min "one core"
    # what CI spends besides simulation today (layout, DRC both decks, LVS, PEX, gate tests, faults) on 2 cores,
    # grown by the blocks to come (x4 cells, DRC and LVS scale with area)
    put ci_signoff_now 4 %.0f min
    put ci_signoff_future 16 %.0f min
    put ci_total_2core [expr {[get ci_sim_short] / 2 + [get ci_signoff_future] + 3}] %.0f min
}

# The behavioural loop model's parameters (hand/loop_model.tcl reads name value pairs).
proc hand::model_params {} {
    set k_sq [expr {[c vsq_dev] / (2 * [c a_sq] ** 2)}]
    set out [list \
        n_taps [c n_taps] count "taps of the R-2R ladder" \
        g0 [c g0] V/V "1 + R2/R1" \
        vr0 [c vr0] V "lowest conveyor reference" \
        vr_step [c vr_step] V "reference spacing" \
        a_conv [get a_tt] V "transition parameter Id/gm of the conveyor pair, tt" \
        f_vga [expr {[get f_cl] * 1e6}] Hz "closed-loop bandwidth of a VGA half" \
        fc_ac [c fc_ac] Hz "AC coupling corner" \
        v_l [get vl_tt] V "squarer linear range (tanh parameter)" \
        k_sq $k_sq 1/V "v_sq = k_sq x sum of the four squares" \
        f_sq [expr {[get f_sq] * 1e6}] Hz "squarer output pole" \
        vref [c vsq_dev] V "set point of v_sq" \
        gm_l [expr {[get gm_l] * 1e-6}] S "loop transconductance" \
        i_max [c i_max] A "transconductor output current limit" \
        c_loop [c c_loop] F "loop capacitor" \
        vc_min [c vc_min] V "Vc range" \
        vc_max 0.85 V "Vc clamp: the transconductor's output stops just above the range" \
        v_mid [get v_mid] V "pre-charge level" \
        t_en 0 s "enable" \
        t_start [c t_start] s "bias start-up" \
        f_tone [c f_tone] Hz "quadrature tone"]
    return $out
}

# Spec rows held against the hand figures: id -> figure names (each must meet the row's limit). Rows
# without a hand figure (a count of falling steps, a cross-check) are not listed.
variable hand::limits_map {
    log_range       range_vga_min
    log_conformance conf_total_3s
    settle_en       settle_worst
    ripple          ripple_3s
    idd_on          idd_worst
    idd_off         ioff_total_ua
    slope_var       slope_var_total
    log_range_x     range15_min
    settle_en_x     settle_worst
    area_x          area_core
    bias_vr_step    {vr_step_min_mv vr_step_max_mv}
    bias_vr0        {vr0_min vr0_max}
    bias_vmid       v_mid
    bias_trim_range trim_range_db
    bias_trim_step  trim_step_db
    bias_start      t_start
    bias_idd        idd_bias
    bias_vr_step_sigma vr_step_sigma
    vga_range       range_vga_min
    vga_slope       {slope_min slope_max}
    vga_slope_var   slope_var
    vga_gain_max    g0_db
    vga_bw          f_cl_worst
    vga_droop_var   droop_var_db
    vga_iq_gain_sigma iq_gain_sigma_db
    vga_iq_phase_sigma phi_iq_sigma
    vga_vos_out_sigma vos_out_sigma
    vga_window      top_margin
    vga_idd         idd_vga
    sq_intercept    intercept_spread
    sq_exponent     sq_exponent
    sq_ripple       r4f_quad
    sq_ripple_mc    r_f_quad
    sq_idd          idd_squarer
    loop_gm         gm_l
    loop_slew       slew
    loop_fc         f_c
    loop_pm         pm
    loop_idd        idd_loop
    trim_idd_off    ioff_digital
    mux_ron         mux_ron
    mux_idd         idd_mux
    det_fc          f_c
    det_pm          pm
    det_intercept   intercept_spread
    det_slope       {slope_min slope_max}
}

proc hand::extremes {} {
    set steps {}; set vr0s {}; set slopes {}
    foreach c [spec::corners] {
        set cid [dict get $c id]
        set k [expr {[get vx_$cid] / [get vx_tt]}]
        lappend steps [expr {[c vr_step] * $k * 1e3}]
        lappend vr0s [expr {[c vr0] * $k}]
        lappend slopes [get slope_$cid]
    }
    put vr_step_min_mv [tcl::mathfunc::min {*}$steps] %.1f mV
    put vr_step_max_mv [tcl::mathfunc::max {*}$steps] %.1f mV
    put vr0_min [tcl::mathfunc::min {*}$vr0s] %.3f V
    put vr0_max [tcl::mathfunc::max {*}$vr0s] %.3f V
    put slope_min [tcl::mathfunc::min {*}$slopes] %.2f mV/dB
    put slope_max [tcl::mathfunc::max {*}$slopes] %.2f mV/dB
    put slope_var_total [expr {[get slope_var] + 3 * [get slope_mm_sigma]}] %.1f %
    put ioff_total_ua [expr {[get ioff_total] * 1e-3}] %.3g uA
    # a VR step of 3 unit strips in a string of matched strips: 0.78 % per strip
    put vr_step_sigma [expr {0.78 / sqrt(3.0)}] %.2f %
    put iq_gain_sigma_db [expr {20 * log10(1 + [get eps_iq_sigma] / 100)}] %.3f dB
}

# settling: the hand formula leaves out the ringing the AC coupling adds; the model has it. The slowest level of the
# model, and the slower of the formula's and the model's.
proc hand::settle_worst {} {
    put settle_model_max [expr {max([get model_settle_us_lo], [get model_settle_us_mid], [get model_settle_us_hi])}] %.2f us
    put settle_worst [expr {max([get settle_max], [get settle_model_max])}] %.2f us
}

proc hand::read_model {dir} {
    set path [file join $dir figures.tsv]
    if {![file exists $path]} { error "hand: the loop model wrote no $path" }
    foreach line [split [read [set fh [open $path]]][close $fh] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] name value unit
        if {$name eq "name" || ![string is double -strict $value]} continue
        put model_$name $value %.3g $unit
    }
}

# The note's Run line: what made it, on which sources (files::commit: the commit, -dirty when a tracked file outside
# docs/ differs from it); the corners are those of spec/corners.tsv; the note draws no Monte Carlo sample (its
# mismatch figures are formulas and the model's fixed set), hence seed none.
proc hand::run_line {} {
    set corners [lmap c [spec::corners] {dict get $c id}]
    return "Run: `make hand` (full form), sources at commit [files::commit], corners [join $corners { }], seed none."
}

# Figures that are run times (ngspice on this machine) change from run to run: the note marks them, and the check
# of the committed note against a fresh one (hand::compare) leaves the marked spans out, and the note's Run line
# (its commit changes with every commit) with them.
proc hand::volatile {name} {
    return [regexp {^(calib_|speed|ci_|ci$|model_sim_s|model_run_s)} $name]
}

# The committed note against a fresh one, run times left out; returns the first differing line or "". Inside a
# marked span only the numbers are left out (each becomes ~): the span's words, lines and table cells must still
# be the fresh note's, so a line garbled or dropped inside a run-time table is a difference too.
proc hand::compare {a b} {
    set run {(?n)^Run: `make hand`.*$}
    set la [split [regsub -all $run [blank_spans $a] ~] \n]
    set lb [split [regsub -all $run [blank_spans $b] ~] \n]
    foreach x $la y $lb {
        if {$x ne $y} { return "committed: '$x' / fresh: '$y'" }
    }
    return ""
}

# TEXT with every number inside a <!--v--> .. <!--/v--> span replaced by ~.
proc hand::blank_spans {text} {
    set out ""
    set num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    while {[regexp -indices {<!--v-->(.*?)<!--/v-->} $text -> span]} {
        lassign $span i j
        append out [string range $text 0 [expr {$i - 1}]] [regsub -all $num [string range $text $i $j] ~]
        set text [string range $text [expr {$j + 1}] end]
    }
    return $out$text
}

# The stale-note check of make hand-check: the committed note COMMITTED (a path) against the fresh note's text;
# returns "" when they agree (hand::compare), else why not (no committed note, or the first difference).
proc hand::check_note {committed fresh} {
    if {![file exists $committed]} { return "no committed note $committed" }
    set text [read [set fh [open $committed]]][close $fh]
    if {[string trim $text] eq ""} { return "the committed note $committed is empty" }
    return [compare $text $fresh]
}

# The note: every @name@ of the template is a figure's text, @table:name@ a table; anything else stops the run.
proc hand::fill {template} {
    variable fig
    variable tables
    set text [read [set fh [open $template]]][close $fh]
    set map {}
    foreach tok [lsort -unique [regexp -all -inline {@[A-Za-z0-9_:]+@} $text]] {
        set name [string trim $tok @]
        if {$name eq "run_line"} {
            lappend map $tok [run_line]
        } elseif {[string match table:* $name]} {
            set t [string range $name 6 end]
            if {![dict exists $tables $t]} { error "hand: the note asks for table '$t', which nobody computed" }
            set value [dict get $tables $t]
            if {[volatile $t]} { set value "<!--v-->\n$value\n<!--/v-->" }
            lappend map $tok $value
        } else {
            if {![dict exists $fig $name]} { error "hand: the note asks for figure '$name', which nobody computed" }
            set value [dict get $fig $name text]
            if {[volatile $name]} { set value "<!--v-->$value<!--/v-->" }
            lappend map $tok $value
        }
    }
    return [string map $map $text]
}

# Every spec row with a hand figure: the paper design against the row's limit. Stretch rows print STRETCH.
proc hand::limits_check {} {
    variable limits_map
    set rows {}
    set fails 0
    set lines {}
    foreach {id names} $limits_map {
        if {[catch {spec::row $id} row]} {
            lappend lines "VERDICT hand $id FAIL no spec row '$id'"
            incr fails
            continue
        }
        set lo [dict get $row lo]
        set hi [dict get $row hi]
        set state PASS
        set vals {}
        foreach n $names {
            set v [get $n]
            lappend vals [dict get $hand::fig $n text]
            if {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi)} { set state FAIL }
        }
        set lim [expr {$lo ne "" && $hi ne "" ? "$lo .. $hi" : ($lo ne "" ? ">= $lo" : "<= $hi")}]
        if {[dict get $row kind] eq "stretch"} {
            lappend lines "STRETCH hand $id [expr {$state eq "PASS" ? "met" : "not-met"}] hand=[join $vals /] limit=$lim"
        } else {
            lappend lines "VERDICT hand $id $state hand=[join $vals /] limit=$lim"
            if {$state ne "PASS"} { incr fails }
        }
        lappend rows [list $id [dict get $row kind] "$lim [dict get $row unit]" "[join $vals { / }] [dict get $row unit]" \
            [expr {[dict get $row kind] eq "stretch" ? ($state eq "PASS" ? "met" : "not met") : [string tolower $state]}]]
    }
    table limits {"spec row" kind limit "hand figure" state} $rows
    return [list $fails $lines]
}

proc hand::main {argv} {
    variable top
    variable here
    set out [file join $top build hand]
    set check ""
    foreach {k v} $argv {
        switch -- $k {
            -out { set out [file normalize $v] }
            -check { set check [file normalize $v] }
            default { error "usage: hand.tcl ?-out DIR? ?-check COMMITTED_NOTE?" }
        }
    }
    file mkdir $out
    run_devices $out
    devices_section
    reference_section
    law_section
    levels_section
    conveyor_section
    squarer_section
    loop_section
    ripple_section
    budgets_section
    trim_section
    mux_section
    extremes
    calibrate $out
    ci_section
    # the behavioural model on the note's own parameters
    set p {}
    foreach {name value unit note} [model_params] { lappend p [join [list $name $value $unit $note] \t] }
    files::write [file join $out model_params.tsv] "# written by hand/hand.tcl\nname\tvalue\tunit\tnote\n[join $p \n]\n"
    set mdir [file join $out model]
    if {[catch {exec [info nameofexecutable] [file join $here loop_model.tcl] -params [file join $out model_params.tsv] \
                    -out $mdir 2>@1} mlog]} {
        puts $mlog
        error "hand: the loop model failed"
    }
    set fh [open [file join $out model.log] w]; puts $fh $mlog; close $fh
    read_model $mdir
    settle_worst
    lassign [limits_check] fails lines
    set rows {}
    dict for {name f} $hand::fig { lappend rows [join [list $name [dict get $f text] [dict get $f unit]] \t] }
    files::write [file join $out figures.tsv] "# written by hand/hand.tcl: every figure of docs/hand-analysis.md\nname\tvalue\tunit\n[join $rows \n]\n"
    files::write [file join $out hand-analysis.md] [fill [file join $here hand-analysis.md.in]]
    foreach l $lines { puts $l }
    if {$check ne ""} {
        set fresh [read [set fh [open [file join $out hand-analysis.md]]]][close $fh]
        set diff [check_note $check $fresh]
        if {$diff eq ""} {
            puts "VERDICT hand note PASS the committed note holds the numbers of a fresh run"
        } else {
            puts "VERDICT hand note FAIL stale note (make hand rewrites it): $diff"
            incr fails
        }
    }
    puts "hand: [dict size $hand::fig] figures, $fails miss(es); note in [file join $out hand-analysis.md]"
    return $fails
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} fails]} {
        puts stderr $fails
        puts "VERDICT hand run FAIL $fails"
        exit 1
    }
    exit [expr {$fails > 0}]
}
