# tb_vga_step: transient cross-checks of tb_vga_loop: the bandwidth by a tone at its -3 dB frequency, and the phase
# margin by the same asymptotic-gain relation evaluated from tones (DFT here) instead of the ac analysis.
namespace eval tb_vga_step {
    variable extras {pm_tran_lo_deg pm_tran_hi_deg bw_tran_db f_bw_mhz}
    variable reads tb_vga_loop
    variable reads_figures {bw_mhz vc_bw fc_lo_mhz fc_hi_mhz pm_lo_deg pm_hi_deg gain_lo_db gain_hi_db}
}

# The tones: {name vc f a}; lo and hi at the crossing and at 1 kHz, bw at the bandwidth and at 1 kHz.
proc tb_vga_step::tones {ref tokens} {
    set a0 [dict get $tokens a_tone]
    set ghi [dict get $ref gain_hi_db]
    set out {}
    foreach key {lo hi} vc [list [dict get $tokens vga_vc_min] [dict get $tokens vga_vc_max]] {
        set a [expr {$a0 * 10 ** (($ghi - [dict get $ref gain_${key}_db]) / 20.0)}]
        lappend out [list ${key}_fc $vc [expr {[dict get $ref fc_${key}_mhz] * 1e6}] $a] [list ${key}_ref $vc 1e3 $a]
    }
    # at the worst Vc for bandwidth the gain is between the extremes: the larger input keeps the output above 16 mV
    set vb [dict get $ref vc_bw]
    set a [expr {$a0 * 10 ** (($ghi - [dict get $ref gain_lo_db]) / 20.0)}]
    set a [expr {min($a, 0.02)}]
    lappend out [list bw_f $vb [expr {[dict get $ref bw_mhz] * 1e6}] $a] [list bw_ref $vb 1e3 $a]
    return $out
}

proc tb_vga_step::tokens {ref tokens} {
    set vcm [dict get $tokens vcm]
    set text {}
    set i 0
    foreach t [tones $ref $tokens] {
        lassign $t name vc f a
        set np [expr {$f < 1e4 ? 2 : 8}]
        set per [expr {1.0 / $f}]
        set dt [format %.6g [expr {$per / 200}]]
        lappend text "alter vc dc=$vc"
        foreach src {vip vim vqp vqm} ph {0 180 90 270} {
            lappend text "alter @$src\[sin\] \[ $vcm [format %.6g $a] [format %.6g $f] 0 0 $ph \]"
        }
        lappend text "tran $dt [format %.6g [expr {$np * $per}]] 0 $dt" "linearize v(vip) v(oip)" \
            "wrdata tone_$i.txt v(vip) v(oip)" "echo RESULT tone $i $name $vc $f $np" "destroy all"
        incr i
    }
    return [dict create runs_deck [join $text \n]]
}

# First harmonic {re im} of vip and of oip over the last whole period of a tone file.
proc tb_vga_step::harmonic {file f np} {
    set per [expr {1.0 / $f}]
    set t0 [expr {($np - 1) * $per}]
    lassign [bench::table_window $file [expr {$t0 - $per * 1e-6}] [expr {$np * $per - $per * 1e-6}] 2] xs ys
    set n [llength $xs]
    if {$n < 100} { error "tb_vga_step: $n samples in [file tail $file]" }
    return [list [bench::first_harmonic $xs] [bench::first_harmonic $ys]]
}

# complex G = out / in of a tone
proc tb_vga_step::gain {file f np} {
    lassign [harmonic $file $f $np] in out
    lassign $in ar ai
    lassign $out br bi
    set d [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {($br * $ar + $bi * $ai) / $d}] [expr {($bi * $ar - $br * $ai) / $d}]]
}

proc tb_vga_step::post {lines ref} {
    set f {}
    set rundir [dict get $bench::context rundir]
    set g {}
    foreach l $lines {
        if {[lindex $l 0] ne "tone" || [llength $l] != 6} continue
        lassign $l - i name vc fr np
        set file [file join $rundir tone_$i.txt]
        if {![file exists $file] || [catch {gain $file $fr $np} gg]} { return {} }
        dict set g $name $gg
    }
    if {[dict size $g] != 6} { return {} }
    set worst 0.0
    foreach key {lo hi} {
        # x = G(fc) / |G(1 kHz)|, T = x / (1 - x): tb_vga_loop's relation on the tones
        lassign [dict get $g ${key}_fc] gr gi
        lassign [dict get $g ${key}_ref] rr ri
        set m [expr {hypot($rr, $ri)}]
        set xr [expr {$gr / $m}]
        set xi [expr {$gi / $m}]
        set dr [expr {1 - $xr}]
        set di [expr {-$xi}]
        set d [expr {$dr * $dr + $di * $di}]
        set tr [expr {($xr * $dr + $xi * $di) / $d}]
        set ti [expr {($xi * $dr - $xr * $di) / $d}]
        set pm [expr {180 + 180 / acos(-1) * atan2($ti, $tr)}]
        if {$pm > 180} { set pm [expr {$pm - 360}] }
        dict set f pm_tran_${key}_deg $pm
        set diff [expr {$pm - [dict get $ref pm_${key}_deg]}]
        if {abs($diff) > abs($worst)} { set worst $diff }
    }
    dict set f pm_tran_diff_deg $worst
    lassign [dict get $g bw_f] ar ai
    lassign [dict get $g bw_ref] br bi
    dict set f bw_tran_db [expr {20 * log10(hypot($ar, $ai) / hypot($br, $bi))}]
    # the tone at tb_vga_loop's -3 dB frequency over the 1 kHz tone, less the -3 dB it should be
    dict set f bw_dev_db [expr {[dict get $f bw_tran_db] + 3}]
    dict set f f_bw_mhz [dict get $ref bw_mhz]
    return $f
}
