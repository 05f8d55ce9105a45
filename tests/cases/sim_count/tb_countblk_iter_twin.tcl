# tb_countblk_iter_twin: the operating point its deck echoed (a case of tests/test_sim_counts.tcl).
namespace eval tb_countblk_iter_twin {
    variable extras {vb}
}

proc tb_countblk_iter_twin::post {lines ref} {
    set f {}
    catch { dict set f vb [dict get [bench::raw_dict $lines] vb] }
    return $f
}
