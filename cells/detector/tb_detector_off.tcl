# tb_detector_off: figures of the deck tb_detector_off.spice (the detector disabled): idd_off_ua, the supply current
# with en low at the corner; idd_off_diff_pct, the dc sweep's point against the operating point.
# the detector benches' library (the solver line by view)
source [file join [file dirname [info script]] tb_detector_enable.tcl]

namespace eval tb_detector_off {
    variable extras {idd_off_diff_pct}
}

proc tb_detector_off::tokens {ref tokens} { return [dict create solver [tb_detector_enable::solver]] }

proc tb_detector_off::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    foreach k {idd_off idd_off_dc} { if {![dict exists $r $k] || ![bench::is_num [dict get $r $k]]} { return $f } }
    dict set f idd_off_ua [expr {[dict get $r idd_off] * 1e6}]
    dict set f idd_off_diff_pct [expr {([dict get $r idd_off_dc] / [dict get $r idd_off] - 1) * 100}]
    return $f
}
