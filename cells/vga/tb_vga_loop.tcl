# tb_vga_loop: figures of the deck tb_vga_loop.spice (closed-loop bandwidth and phase margin of each half over Vc)
# from its RESULT lines.
namespace eval tb_vga_loop {
    variable extras {pm_lo_deg pm_hi_deg fc_lo_mhz fc_hi_mhz pm_min_all_deg bw_lo_mhz bw_hi_mhz vc_bw bw_half
                     peak_max_db gain_lo_db gain_hi_db curve_bw_mhz_vs_vc curve_pm_deg_vs_vc}
}

# The Vc points: the lowest and highest gain, the middle of every transition (Vc = VRj, two taps share the tail)
# and every tap centre between two references, in rising order.
proc tb_vga_loop::vc_points {tokens} {
    set vr0 [dict get $tokens vga_vr0]
    set step [dict get $tokens vga_vr_step]
    set n [dict get $tokens vga_taps]
    set out [list [dict get $tokens vga_vc_min]]
    for {set j 0} {$j < $n - 1} {incr j} {
        lappend out [format %.4g [expr {$vr0 + $j * $step}]]
        if {$j < $n - 2} { lappend out [format %.4g [expr {$vr0 + ($j + 0.5) * $step}]] }
    }
    lappend out [dict get $tokens vga_vc_max]
    return $out
}

proc tb_vga_loop::tokens {ref tokens} {
    return [dict create vc_list [join [vc_points $tokens]]]
}

# the phase margin from the phase of T at its crossing, folded into (-180, 180]
proc tb_vga_loop::margin {ph} {
    set pm [expr {180.0 + $ph}]
    while {$pm > 180} { set pm [expr {$pm - 360}] }
    while {$pm <= -180} { set pm [expr {$pm + 360}] }
    return $pm
}

# Every Vc point's line per half: {vc half g0_db f3 peak fc pm}; a line with a non-number is dropped, so a point
# that did not measure leaves the count short and every figure unset.
proc tb_vga_loop::points {lines} {
    set out {}
    foreach l $lines {
        if {[lindex $l 0] ne "pt" || [llength $l] != 8} continue
        lassign $l - vc h g0 f3 pk fc ph
        set ok 1
        foreach v [list $vc $g0 $f3 $pk $fc $ph] { if {![bench::is_num $v]} { set ok 0 } }
        if {$ok} { lappend out [list $vc $h $g0 $f3 $pk $fc [margin $ph]] }
    }
    return $out
}

proc tb_vga_loop::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    set pts [points $lines]
    if {![dict exists $r points] || [llength $pts] != 4 * [dict get $r points]} { return $f }
    set vcs [lsort -real -unique [lmap p $pts {lindex $p 0}]]
    set vlo [lindex $vcs 0]
    set vhi [lindex $vcs end]
    set bw {}
    set pmv {}
    set worst ""
    foreach p $pts {
        lassign $p vc h g0 f3 pk fc pm
        if {$worst eq "" || $f3 < [lindex $worst 3]} { set worst $p }
    }
    # per Vc the worst half: the curves the datasheet plots
    foreach vc $vcs {
        set here [lsearch -all -inline -real -index 0 $pts $vc]
        lappend bw [tcl::mathfunc::min {*}[lmap p $here {expr {[lindex $p 3] / 1e6}}]]
        lappend pmv [tcl::mathfunc::min {*}[lmap p $here {lindex $p 6}]]
    }
    foreach {key vc} [list lo $vlo hi $vhi] {
        set here [lsearch -all -inline -real -index 0 $pts $vc]
        dict set f pm_${key}_deg [tcl::mathfunc::min {*}[lmap p $here {lindex $p 6}]]
        dict set f fc_${key}_mhz [expr {[tcl::mathfunc::min {*}[lmap p $here {lindex $p 5}]] / 1e6}]
        dict set f bw_${key}_mhz [expr {[tcl::mathfunc::min {*}[lmap p $here {lindex $p 3}]] / 1e6}]
        dict set f gain_${key}_db [tcl::mathfunc::min {*}[lmap p $here {lindex $p 2}]]
    }
    # the spec row asks for the lowest and the highest gain; the other Vc points are shown beside it
    dict set f pm_deg [expr {min([dict get $f pm_lo_deg], [dict get $f pm_hi_deg])}]
    dict set f pm_min_all_deg [tcl::mathfunc::min {*}$pmv]
    dict set f bw_mhz [tcl::mathfunc::min {*}$bw]
    dict set f vc_bw [lindex $worst 0]
    # the worst half as its index in the order ip im qp qm (figures are numbers)
    dict set f bw_half [lsearch {ip im qp qm} [lindex $worst 1]]
    dict set f peak_max_db [tcl::mathfunc::max {*}[lmap p $pts {lindex $p 4}]]
    dict set f curve_bw_mhz_vs_vc [bench::curve_text $vcs $bw %.4g]
    dict set f curve_pm_deg_vs_vc [bench::curve_text $vcs $pmv %.4g]
    return $f
}
