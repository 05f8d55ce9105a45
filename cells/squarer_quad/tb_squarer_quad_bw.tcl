# tb_squarer_quad_bw: figures of the deck tb_squarer_quad_bw.spice (flow/bench.tcl runs it and calls post); tokens
# writes its three tone runs with tb_squarer_quad_law.tcl's run_lines, and post takes the lines with its DFT procs.
source [file join [file dirname [info script]] tb_squarer_quad_law.tcl]
namespace eval tb_squarer_quad_bw {
    variable extras {bw_x_mhz r_lo r_hi r_x vsq_lo_v vsq_hi_v vsq_x_v}
    # tag -> condition of its tone frequency
    variable tones {lo f_tone hi sq_bw_f_hi x sq_bw_f_x}
    variable steps 200
}

proc tb_squarer_quad_bw::tokens {ref tokens} {
    variable tones
    variable steps
    set k [dict get $tokens sq_bw_q_ratio]
    set src [dict create vip {1 0} vim {1 180} vqp [list $k 90] vqm [list $k 270]]
    set b {}
    dict for {tag cond} $tones {
        lappend b [tb_squarer_quad_law::run_lines $tag [dict get $tokens vga_a_sq] $tokens -sources $src \
                       -freq [dict get $tokens $cond] -steps $steps -write vsq_$tag.txt]
    }
    return [dict create runs_block [join $b \n]]
}

# The single pole p with |H(2 f_hi)| / |H(2 f_lo)| = rho
proc tb_squarer_quad_bw::pole {flo fhi rho} {
    return [expr {2 * sqrt(($fhi ** 2 * $rho ** 2 - $flo ** 2) / (1 - $rho ** 2))}]
}

proc tb_squarer_quad_bw::post {lines ref} {
    variable tones
    set f {}
    set runs [tb_squarer_quad_law::runs_of $lines]
    set rundir [dict get $bench::context rundir]
    dict for {tag cond} $tones {
        if {![dict exists $runs $tag]} { return $f }
        set fr($tag) [spec::cond $cond]
        set ys [tb_squarer_quad_law::window [file join $rundir vsq_$tag.txt] [spec::cond sq_t_settle] $fr($tag) 2]
        if {[llength $ys] < 300} { return $f }
        lassign [tb_squarer_quad_law::lines_of $ys 2 {2}] mean ls
        set r($tag) [expr {[lindex [dict get $ls 2] 0] / $mean}]
        dict set f r_$tag $r($tag)
        dict set f vsq_${tag}_v $mean
    }
    catch { dict set f bw_mhz [expr {[pole $fr(lo) $fr(hi) [expr {$r(hi) / $r(lo)}]] / 1e6}] }
    catch {
        dict set f bw_x_mhz [expr {[pole $fr(lo) $fr(x) [expr {$r(x) / $r(lo)}]] / 1e6}]
        dict set f bw_ratio [expr {[dict get $f bw_x_mhz] / [dict get $f bw_mhz]}]
    }
    return $f
}
