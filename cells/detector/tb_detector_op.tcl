# tb_detector_op: figures of the deck tb_detector_op.spice (one operating point of the enabled detector, no tone, on
# the DUT's view with the schematic beside it in the same run): idd_op_diff_pct, the DUT's supply current over the
# schematic's, minus 1; and, printed, both currents and Vc, Vref, vcm of both.
namespace eval tb_detector_op {
    variable beside sch
    variable extras {idd_op_ua idd_op_sch_ua vc_op_v vc_op_sch_v vref_op_v vref_op_sch_v vcm_op_v vcm_op_sch_v}
}

proc tb_detector_op::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    foreach k {idd idd_sch vc vc_sch vref vref_sch vcm vcm_sch} {
        if {![dict exists $r $k] || ![bench::is_num [dict get $r $k]]} { return $f }
    }
    dict set f idd_op_ua [expr {[dict get $r idd] * 1e6}]
    dict set f idd_op_sch_ua [expr {[dict get $r idd_sch] * 1e6}]
    dict set f idd_op_diff_pct [expr {([dict get $r idd] / [dict get $r idd_sch] - 1) * 100}]
    foreach k {vc vref vcm} {
        dict set f ${k}_op_v [dict get $r $k]
        dict set f ${k}_op_sch_v [dict get $r ${k}_sch]
    }
    return $f
}
