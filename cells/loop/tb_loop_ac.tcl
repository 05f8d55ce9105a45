# tb_loop_ac: figures of the deck tb_loop_ac.spice (flow/bench.tcl runs it and calls post).
namespace eval tb_loop_ac {
    variable extras {r_z_kohm gm_dc_us gm_f3_mhz g_out_us cap_x_pf iout_op_na op_pre_v}
}

# the {f re im} of RESULT lines tagged tag (f as written)
proc tb_loop_ac::points {lines tag} {
    set out {}
    foreach l $lines {
        if {[lindex $l 0] ne $tag || [llength $l] != 4} continue
        if {[bench::is_num [lindex $l 2]] && [bench::is_num [lindex $l 3]]} { lappend out [lrange $l 1 3] }
    }
    return $out
}

# complex helpers on {re im}
proc tb_loop_ac::cinv {z} {
    lassign $z r i
    # numbers as written may be integers: divide as doubles
    set r [expr {double($r)}]
    set d [expr {$r * $r + double($i) * $i}]
    return [list [expr {$r / $d}] [expr {-$i / $d}]]
}

proc tb_loop_ac::tokens {ref tokens} {
    set v [dict get $tokens vref_nom]
    return [dict create sweep_lo [expr {$v - 10e-3}] sweep_hi [expr {$v + 10.001e-3}]]
}

proc tb_loop_ac::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    # the state: the op must be enabled with the pre-charge over (pre low, preb high)
    if {![dict exists $r op_pre] || ![dict exists $r op_preb]} { return $f }
    dict set f op_pre_v [dict get $r op_pre]
    if {[dict get $r op_pre] > 0.1 || [dict get $r op_preb] < 1.0} { return $f }
    catch { dict set f iout_op_na [expr {[dict get $r op_iout] * 1e9}] }
    set gm [points $lines gm]
    if {[llength $gm] == 1} {
        lassign [lindex $gm 0] - gre gim
        dict set f gm_us [expr {hypot($gre, $gim) * 1e6}]
    }
    catch { dict set f gm_f3_mhz [expr {[dict get $r gm_f3] / 1e6}] }
    # dc transconductance: the slope of the swept current at vref_nom (central difference), signed like gre
    set sw {}
    foreach l $lines {
        if {[lindex $l 0] eq "sweep" && [llength $l] == 3 && [bench::is_num [lindex $l 1]] && [bench::is_num [lindex $l 2]]} {
            lappend sw [lrange $l 1 2]
        }
    }
    if {[llength $sw] == 5 && [info exists gre]} {
        lassign [lindex $sw 1] v1 i1
        lassign [lindex $sw 3] v3 i3
        set gdc [expr {($i3 - $i1) / ($v3 - $v1)}]
        dict set f gm_dc_us [expr {abs($gdc) * 1e6}]
        # signed ratio: a swapped sense between the two analyses reads -1
        dict set f gm_ratio [expr {$gdc / $gre}]
    }
    # capacitor: Y of the DUT at vc = 1 / Z less the inductor's admittance 1 / (j w L); its output conductance g0
    # = Re Y at 10 Hz; the filter branch is 1 / (Y - g0) = R_Z + 1 / (j w C)
    set zs [points $lines z]
    if {[llength $zs] == 3} {
        set lh [spec::cond loop_l_hold]
        set ys {}
        foreach p $zs {
            lassign $p fz zr zi
            lassign [cinv [list $zr $zi]] yr yi
            set w [expr {2 * acos(-1) * $fz}]
            lappend ys [list $fz $yr [expr {$yi + 1 / ($w * $lh)}]]
        }
        set g0 [lindex $ys 0 1]
        dict set f g_out_us [expr {$g0 * 1e6}]
        foreach p [lrange $ys 1 end] key {x main} {
            lassign $p fz yr yi
            set w [expr {2 * acos(-1) * $fz}]
            lassign [cinv [list [expr {$yr - $g0}] $yi]] br bi
            set c($key) [expr {-1 / ($w * $bi)}]
            set rz($key) $br
        }
        dict set f cap_pf [expr {$c(main) * 1e12}]
        dict set f cap_x_pf [expr {$c(x) * 1e12}]
        dict set f cap_ratio [expr {$c(x) / $c(main)}]
        dict set f r_z_kohm [expr {$rz(main) / 1e3}]
    }
    return $f
}
