# tb_squarer_quad_mc: figures of the Monte Carlo deck tb_squarer_quad_mc.spice from its per-sample RESULT lines and
# vsq files (flow/bench.tcl runs it with mismatch on, seed mc_seed and `runs` samples, and calls post). The DFT procs
# are tb_squarer_quad_law.tcl's.
source [file join [file dirname [info script]] tb_squarer_quad_law.tcl]
namespace eval tb_squarer_quad_mc {
    variable mc 1
    variable extras {ripple_f_rms_pct ripple_f_mean_pct ripple_f_max_pct ripple_2f_3s_pct ripple_4f_mean_pct
                     vsq_mean_v vsq_sigma_mv a_set_v samples_ripple_f_pct}
    # its amplitude: A_set of tb_squarer_quad_law, same view and corner
    variable reads tb_squarer_quad_law
    variable reads_figures {a_set_v}
    # the 0.99 point of a Rayleigh distribution in units of its component sigma, sqrt(-2 ln 0.01)
    variable rayleigh_99 [expr {sqrt(-2 * log(0.01))}]
}

proc tb_squarer_quad_mc::tokens {ref tokens} {
    return [dict create a_half [format %.6g [expr {[dict get $ref a_set_v] / 2}]]]
}

# The 2-D sigma of a set of lines given as {re im} pairs: sqrt(s_re^2 + s_im^2) about their mean, by the formula
# `proc` names (bench::mean_sigma or bench::sigma_pairs): the RMS distance of a sample's line from the mean line
proc tb_squarer_quad_mc::sigma2d {vs how} {
    set res [lmap v $vs {lindex $v 0}]
    set ims [lmap v $vs {lindex $v 1}]
    if {$how eq "pairs"} { return [expr {hypot([bench::sigma_pairs $res], [bench::sigma_pairs $ims])}] }
    return [expr {hypot([lindex [bench::mean_sigma $res] 1], [lindex [bench::mean_sigma $ims] 1])}]
}

proc tb_squarer_quad_mc::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    if {![dict exists $r runs]} { return $f }
    set runs [dict get $r runs]
    set means {}
    foreach l $lines {
        if {[lindex $l 0] eq "s" && [llength $l] == 4 && [bench::is_num [lindex $l 2]]} { lappend means [lindex $l 2] }
    }
    if {$runs < 2 || [llength $means] != $runs} { return $f }
    set rundir [dict get $bench::context rundir]
    set fr [spec::cond f_tone]
    # per sample the lines at f, 2f, 4f relative to the sample's mean, as {re im} (peak amplitude)
    foreach h {1 2 4} { set v($h) {} }
    for {set k 0} {$k < $runs} {incr k} {
        set file [file join $rundir vsq_$k.txt]
        if {![file exists $file]} { return {} }
        set ys [tb_squarer_quad_law::window $file [spec::cond sq_t_settle] $fr 2]
        if {[llength $ys] < 400} { return {} }
        lassign [tb_squarer_quad_law::lines_of $ys 2 {1 2 4}] mean ls
        foreach h {1 2 4} {
            lassign [dict get $ls $h] amp ph
            lappend v($h) [list [expr {$amp * cos($ph) / $mean}] [expr {$amp * sin($ph) / $mean}]]
        }
    }
    set s1 [sigma2d $v(1) std]
    if {$s1 == 0} { puts stderr "bench: tb_squarer_quad_mc: all samples equal (seeding bug)"; return {} }
    # the line at f at "3 sigma" as docs/hand-analysis.md section 6 takes it: the 0.99 point of a Rayleigh spread,
    # 3.03 times the sigma of one component, sigma_c = sqrt((s_re^2 + s_im^2) / 2)
    variable rayleigh_99
    dict set f ripple_f_3s_pct [expr {100 * $rayleigh_99 * $s1 / sqrt(2.0)}]
    dict set f ripple_f_sigma_ratio [expr {[sigma2d $v(1) pairs] / $s1}]
    set mags [lmap x $v(1) {expr {100 * hypot([lindex $x 0], [lindex $x 1])}}]
    set ss 0.0
    foreach m $mags { set ss [expr {$ss + $m * $m}] }
    dict set f ripple_f_rms_pct [expr {sqrt($ss / $runs)}]
    dict set f ripple_f_max_pct [tcl::mathfunc::max {*}$mags]
    set mre [expr {[tcl::mathop::+ {*}[lmap x $v(1) {lindex $x 0}]] / $runs}]
    set mim [expr {[tcl::mathop::+ {*}[lmap x $v(1) {lindex $x 1}]] / $runs}]
    dict set f ripple_f_mean_pct [expr {100 * hypot($mre, $mim)}]
    dict set f ripple_2f_3s_pct [expr {100 * $rayleigh_99 * [sigma2d $v(2) std] / sqrt(2.0)}]
    dict set f ripple_4f_mean_pct [expr {100 * [tcl::mathop::+ {*}[lmap x $v(4) {expr {hypot([lindex $x 0], [lindex $x 1])}}]] / $runs}]
    lassign [bench::mean_sigma $means] mm sm
    dict set f vsq_mean_v $mm
    dict set f vsq_sigma_mv [expr {$sm * 1e3}]
    dict set f a_set_v [dict get $ref a_set_v]
    dict set f samples_ripple_f_pct [bench::samples_text $mags]
    return $f
}
