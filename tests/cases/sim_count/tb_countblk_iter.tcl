# tb_countblk_iter: the operating point its deck echoed (a case of tests/test_sim_counts.tcl).
namespace eval tb_countblk_iter {
    variable extras {vb}
}

proc tb_countblk_iter::post {lines ref} {
    set f {}
    catch { dict set f vb [dict get [bench::raw_dict $lines] vb] }
    return $f
}
