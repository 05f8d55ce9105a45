# tb_countblk_points: the count of time points its deck echoed (a case of tests/test_sim_counts.tcl).
namespace eval tb_countblk_points {
    variable extras {npts}
}

proc tb_countblk_points::post {lines ref} {
    set f {}
    catch { dict set f npts [dict get [bench::raw_dict $lines] npts] }
    return $f
}
